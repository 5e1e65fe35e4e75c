* Comparator input charge for the model (tools/model_params.py), as in benches/cmp_input_charge.sp:
* the core idle between windows (supply cut, reset held), its input ramped through the source
* impedance, so that the source's current integrates to the charge that the input pair takes,
* read against the input node itself. Over 40 us the pair's 0.15 pF draws a few nA, far above
* its leakage.
* The ramp runs down, from q_high to q_low. Below about 0.25 V the pair is off and its drains
* float, so the charge there depends on their history: started high, they begin drained, as
* after every window of a conversion. A ramp up from an operating point at q_low starts them
* at the gated supply's 0.38 V instead, and read 0.1 LSB less bend at code 32 (typical).

* SIMULATOR
.options klu

* SUPPLY AND BIAS
Vdd_q vdd_q 0 {vdd}
Vdd_qsrc vdd_qsrc 0 {vdd}
Iref_q pdiode_q 0 {ibias}
* the host's PMOS mirror, as in benches/adc_fixture.cir; long L for a high output resistance
XMref_q pdiode_q pdiode_q vdd_qsrc vdd_qsrc sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMout_q ibias_q pdiode_q vdd_qsrc vdd_qsrc sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IDLE CONTROLS
Vgate_q gate_q_src 0 {vdd}
Rgate_q gate_q_src gate_q 10k
Vrst_q rst_q_src 0 0
Rrst_q rst_q_src rst_q 10k
Vle_q le_q_src 0 0
Rle_q le_q_src le_q 10k
Vpd_q pd_q 0 0

* INPUT RAMP
* q_low, q_high and q_ramp (the ramp's duration) come from the script.
Vramp_q ramp_q 0 pwl(0 {q_high} 2u {q_high} {2u + q_ramp} {q_low})
Rramp_q ramp_q inp_q {rsrc}
Vinn_q inn_q_src 0 {vref}
Rinn_q inn_q_src inn_q {rsrc}
* about 2.1 pF, C_ref of spice/caudal_sar.spice
XCinn_q inn_q 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* CORE
Xq vdd_q 0 inp_q inn_q ibias_q pd_q gate_q rst_q le_q 0 0 0 0 0 dec_q nbias_q sar_core
Xldec_q dec_q 0 0 vdd_qsrc vdd_qsrc ldec_q sky130_fd_sc_hd__inv_1

* The output latch holds an arbitrary state at the operating point.
.nodeset v(dec_q)=0
