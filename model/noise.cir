* Comparator held in precharge for the model's .noise estimate (tools/model_params.py), as in
* benches/core_noise.sp: supply and reset on, so that the pair carries the tail current as at
* the start of integration. The inputs see the DAC's and the reference's source impedances,
* and Vnoise refers the noise to the input.

* SIMULATOR
* KLU would break .noise, so the default solver stays.
.options method=gear

* SUPPLIES AND BIAS
Vdd_pre vdd_pre 0 {vdd}
Vdd_tb vdd_tb 0 {vdd}
Iref_pre pdiode_pre 0 {ibias}
* the host's PMOS mirror, as in benches/adc_fixture.cir; long L for a high output resistance
XMref_pre pdiode_pre pdiode_pre vdd_tb vdd_tb sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMout_pre ibias_pre pdiode_pre vdd_tb vdd_tb sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUTS
Vp_pre p_src 0 {vref}
Rp_pre p_src p_node {rsrc}
* about 20 pF, the top plate's array and shunt as the input pair sees them
XCp_pre p_node 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Vnoise p_node inp_pre dc 0 ac 1
Vn_pre n_src 0 {vref}
Rn_pre n_src inn_pre {rsrc}
* about 2.1 pF, C_ref of spice/caudal_sar.spice
XCn_pre inn_pre 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* CORE
Xlow_pre 0 0 0 vdd_tb vdd_tb held_low sky130_fd_sc_hd__buf_1
Vpd_pre pd_pre 0 0
Xpre vdd_pre 0 inp_pre inn_pre ibias_pre pd_pre held_low held_low held_low held_low held_low held_low
+ held_low held_low dec_pre nbias_pre sar_core
Xldec dec_pre 0 0 vdd_tb vdd_tb ldec sky130_fd_sc_hd__inv_1

* The output latch holds an arbitrary state at the operating point.
.nodeset v(dec_pre)=0
