* Block fixtures for the model's parameters (tools/model_params.py). The front end is the
* switch, the DAC with its drivers, the comparator with its bias and the window, loaded as in
* the macro, each block on a supply of its own. Reads of the trip point stop by 2.5 us; the
* long transient then toggles each DAC bit in turn with the switch open. A second switch
* gives Ron(vin) from a DC sweep. Sources named v* are the ones that the script alters.
* The .noise fixture is model/noise.cir: a core held in precharge here made every read
* 2.5 times slower.

* SIMULATOR
* KLU takes a third off each read; this circuit runs no .noise.
.options klu

* SUPPLIES
Vdd_sw vdd_sw 0 {vdd}
Vdd_dac vdd_dac 0 {vdd}
Vdd_core vdd_core 0 {vdd}
Vdd_delay vdd_delay 0 {vdd}
Vdd_tb vdd_tb 0 {vdd}

* BIAS SOURCE
* A PMOS mirror output from vdd, as the host chip supplies it (long L for a high output
* resistance); Vibias reads the pin current.
Iref pdiode 0 {ibias}
XMref pdiode pdiode vdd_tb vdd_tb sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMout ibias_src pdiode vdd_tb vdd_tb sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vibias ibias_src ibias 0

* ANALOG INPUTS
* The AC term on the input gives the top plate's capacitance and time constant.
Vvin vin_src 0 dc {vref} ac 1
Rvin vin_src vin {rsrc}
Vvref vref_src 0 {vref}
Rvref vref_src vref {rsrc}

* CONTROL AS THE LOGIC DRIVES IT
* Sampling ends at 20 ns and the window fires on the clock fall at 60 ns, as in the trim
* reads (benches/front_end.cir has the reason for the ramp's corners).
Vsmp smp_src 0 pwl(0 {vdd} 20n {vdd} 22.5n {0.5*vdd} 23.5n {0.3*vdd} 25n 0)
Xbsmp smp_src 0 0 vdd_tb vdd_tb smp sky130_fd_sc_hd__buf_1
Vclk clk_src 0 pwl(0 {vdd} 60n {vdd} 65n 0)
Xbclk clk_src 0 0 vdd_tb vdd_tb clk sky130_fd_sc_hd__buf_2
Ven en_src 0 {vdd}
Xben en_src 0 0 vdd_tb vdd_tb en sky130_fd_sc_hd__buf_1

* DAC CODE
* Mid-code through the window. From 3 us the plates move in steps of 0.5 us with the switch
* open, around vref as in a conversion when vin is sampled at vref - VDD/8: plate 8 up, down
* and up again (X from vref - VDD/8 to vref + VDD/8), plate 7 down (X to vref), plates 6 to 0
* each down and back up, then plate 7 up.
.param t_bits=3u t_half=0.5u t_edge=5n
Vd8 d8_src 0 pwl(0 {vdd} {t_bits} {vdd} {t_bits+t_edge} 0 {t_bits+t_half} 0 {t_bits+t_half+t_edge} {vdd}
+ {t_bits+2*t_half} {vdd} {t_bits+2*t_half+t_edge} 0)
Vd7 d7_src 0 pwl(0 0 {t_bits+3*t_half} 0 {t_bits+3*t_half+t_edge} {vdd} {t_bits+18*t_half} {vdd} {t_bits+18*t_half+t_edge} 0)
Vd6 d6_src 0 pwl(0 0 {t_bits+4*t_half} 0 {t_bits+4*t_half+t_edge} {vdd} {t_bits+5*t_half} {vdd} {t_bits+5*t_half+t_edge} 0)
Vd5 d5_src 0 pwl(0 0 {t_bits+6*t_half} 0 {t_bits+6*t_half+t_edge} {vdd} {t_bits+7*t_half} {vdd} {t_bits+7*t_half+t_edge} 0)
Vd4 d4_src 0 pwl(0 0 {t_bits+8*t_half} 0 {t_bits+8*t_half+t_edge} {vdd} {t_bits+9*t_half} {vdd} {t_bits+9*t_half+t_edge} 0)
Vd3 d3_src 0 pwl(0 0 {t_bits+10*t_half} 0 {t_bits+10*t_half+t_edge} {vdd} {t_bits+11*t_half} {vdd} {t_bits+11*t_half+t_edge} 0)
Vd2 d2_src 0 pwl(0 0 {t_bits+12*t_half} 0 {t_bits+12*t_half+t_edge} {vdd} {t_bits+13*t_half} {vdd} {t_bits+13*t_half+t_edge} 0)
Vd1 d1_src 0 pwl(0 0 {t_bits+14*t_half} 0 {t_bits+14*t_half+t_edge} {vdd} {t_bits+15*t_half} {vdd} {t_bits+15*t_half+t_edge} 0)
Vd0 d0_src 0 pwl(0 0 {t_bits+16*t_half} 0 {t_bits+16*t_half+t_edge} {vdd} {t_bits+17*t_half} {vdd} {t_bits+17*t_half+t_edge} 0)
Xbd8 d8_src 0 0 vdd_tb vdd_tb d8 sky130_fd_sc_hd__buf_1
Xbd7 d7_src 0 0 vdd_tb vdd_tb d7 sky130_fd_sc_hd__buf_1
Xbd6 d6_src 0 0 vdd_tb vdd_tb d6 sky130_fd_sc_hd__buf_1
Xbd5 d5_src 0 0 vdd_tb vdd_tb d5 sky130_fd_sc_hd__buf_1
Xbd4 d4_src 0 0 vdd_tb vdd_tb d4 sky130_fd_sc_hd__buf_1
Xbd3 d3_src 0 0 vdd_tb vdd_tb d3 sky130_fd_sc_hd__buf_1
Xbd2 d2_src 0 0 vdd_tb vdd_tb d2 sky130_fd_sc_hd__buf_1
Xbd1 d1_src 0 0 vdd_tb vdd_tb d1 sky130_fd_sc_hd__buf_1
Xbd0 d0_src 0 0 vdd_tb vdd_tb d0 sky130_fd_sc_hd__buf_1

* TRIM PINS
Vtrim4 t4 0 dc 0
Vtrim3 t3 0 dc 0
Vtrim2 t2 0 dc 0
Vtrim1 t1 0 dc 0
Vtrim0 t0 0 dc 0
Xbt4 t4 0 0 vdd_tb vdd_tb trim4 sky130_fd_sc_hd__buf_1
Xbt3 t3 0 0 vdd_tb vdd_tb trim3 sky130_fd_sc_hd__buf_1
Xbt2 t2 0 0 vdd_tb vdd_tb trim2 sky130_fd_sc_hd__buf_1
Xbt1 t1 0 0 vdd_tb vdd_tb trim1 sky130_fd_sc_hd__buf_1
Xbt0 t0 0 0 vdd_tb vdd_tb trim0 sky130_fd_sc_hd__buf_1

* FRONT END
Xswitch vdd_sw 0 vin x smp sar_switch
Xdac vdd_dac 0 x d8 d7 d6 d5 d4 d3 d2 d1 d0 sar_dac
Xcore vdd_core 0 x vref ibias pd gate_n rst_n le trim4 trim3 trim2 trim1 trim0 dec nbias sar_core
Xdelay vdd_delay 0 clk en nbias gate_n rst_n le sar_delay
Xcref1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xcref2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xcref3 vref 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xcref4 vref 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Vpd pd 0 0

* LOADS AND WIRES
* dec drives nine gate inputs of the controller and the test-pin buffer; wire estimates as in
* spice/caudal_sar.spice for the nets between blocks. clk and en come straight from the
* fixture's kit buffers here, without the macro's 10 fF and 6 fF estimates on gclk and en.
Xldec1 dec 0 0 vdd_tb vdd_tb ldec1 sky130_fd_sc_hd__inv_1
Xldec2 dec 0 0 vdd_tb vdd_tb ldec2 sky130_fd_sc_hd__inv_1
Xldec3 dec 0 0 vdd_tb vdd_tb ldec3 sky130_fd_sc_hd__inv_1
Xldec4 dec 0 0 vdd_tb vdd_tb ldec4 sky130_fd_sc_hd__inv_1
Xldec5 dec 0 0 vdd_tb vdd_tb ldec5 sky130_fd_sc_hd__inv_1
Xldec6 dec 0 0 vdd_tb vdd_tb ldec6 sky130_fd_sc_hd__inv_1
Xldec7 dec 0 0 vdd_tb vdd_tb ldec7 sky130_fd_sc_hd__inv_1
Xldec8 dec 0 0 vdd_tb vdd_tb ldec8 sky130_fd_sc_hd__inv_1
Xldec9 dec 0 0 vdd_tb vdd_tb ldec9 sky130_fd_sc_hd__inv_1
Xtestbuf dec 0 0 vdd_tb vdd_tb cmp_out sky130_fd_sc_hd__buf_2
Cw_smp smp 0 8f
Cw_gate gate_n 0 6f
Cw_rst rst_n 0 6f
Cw_le le 0 6f
Cw_nbias nbias 0 10f
Cw_dec dec 0 10f
Cw_vref vref 0 15f
Cw_d8 d8 0 8f
Cw_d7 d7 0 8f
Cw_d6 d6 0 8f
Cw_d5 d5 0 8f
Cw_d4 d4 0 8f
Cw_d3 d3 0 8f
Cw_d2 d2 0 8f
Cw_d1 d1 0 8f
Cw_d0 d0 0 8f

* SWITCH RESISTANCE
* A second switch, held on, with 1 mV across it; Vron_in sets its level.
Vdd_ron vdd_ron 0 {vdd}
Xbon vdd_tb 0 0 vdd_tb vdd_tb ron_on sky130_fd_sc_hd__buf_1
Vron_in ron_in 0 dc 0
Vron_drop ron_out ron_in dc 1m
Xswitch_ron vdd_ron 0 ron_in ron_out ron_on sar_switch

* The output latch holds an arbitrary state at the operating point.
.nodeset v(dec)=0
