* The macro of spice/caudal_sar.spice with its controller run as the synthesised netlist in
* Icarus (build/sar_ctrl_cosim.vvp, make logic). The analog blocks, C_ref and the wire
* estimates are copied unchanged; tests/test_cosim_top.py holds them equal.
.subckt caudal_sar_cosim vdd vss vin vref ibias clk start pd trim4 trim3 trim2 trim1 trim0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 done cmp_out

* SAMPLING AND DAC
Xswitch vdd vss vin x smp sar_switch
Xdac vdd vss x d8 d7 d6 d5 d4 d3 d2 d1 d0 sar_dac

* COMPARATOR, BIAS, WINDOW
Xcore vdd vss x vref ibias pd gate_n rst_n le trim4 trim3 trim2 trim1 trim0 dec nbias sar_core
Xdelay vdd vss gclk en nbias gate_n rst_n le sar_delay

* CONVERSION CONTROL
* Input loads: one kit inverter for each gate input that the pin drives in the synthesised
* netlist (clk 3, start 1, pd 1, dec 9).
Xlclk1 clk vss vss vdd vdd lclk1 sky130_fd_sc_hd__inv_1
Xlclk2 clk vss vss vdd vdd lclk2 sky130_fd_sc_hd__inv_1
Xlclk3 clk vss vss vdd vdd lclk3 sky130_fd_sc_hd__inv_1
Xlstart1 start vss vss vdd vdd lstart1 sky130_fd_sc_hd__inv_1
Xlpd pd vss vss vdd vdd lpd sky130_fd_sc_hd__inv_1
Xldec1 dec vss vss vdd vdd ldec1 sky130_fd_sc_hd__inv_1
Xldec2 dec vss vss vdd vdd ldec2 sky130_fd_sc_hd__inv_1
Xldec3 dec vss vss vdd vdd ldec3 sky130_fd_sc_hd__inv_1
Xldec4 dec vss vss vdd vdd ldec4 sky130_fd_sc_hd__inv_1
Xldec5 dec vss vss vdd vdd ldec5 sky130_fd_sc_hd__inv_1
Xldec6 dec vss vss vdd vdd ldec6 sky130_fd_sc_hd__inv_1
Xldec7 dec vss vss vdd vdd ldec7 sky130_fd_sc_hd__inv_1
Xldec8 dec vss vss vdd vdd ldec8 sky130_fd_sc_hd__inv_1
Xldec9 dec vss vss vdd vdd ldec9 sky130_fd_sc_hd__inv_1

* Threshold at half the supply with no band: a band gives x while an edge crosses it, and the
* kit's flip-flop models keep that x. 10 ps stands for the input gate's own delay.
Aread [clk start pd dec] [clk_l start_l pd_l dec_l] read_pins
.model read_pins adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* Each flip-flop of the kit's models switches 1 ns after its clock (UNIT_DELAY).
Actrl [clk_l start_l pd_l dec_l]
+ [d8_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l smp_l en_l gclk_l
+  code8_l code7_l code6_l code5_l code4_l code3_l code2_l code1_l code0_l done_l] sar_ctrl_vvp
.model sar_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_ctrl_cosim.vvp"]

* OUTPUT DRIVERS
* Each output leaves through a kit buf_1, the drive of the flip-flops and gates that drive
* it in the synthesised netlist; the bridge's 0.5 ns edges only reach the buffers' gates.
Awrite [d8_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l smp_l en_l gclk_l
+ code8_l code7_l code6_l code5_l code4_l code3_l code2_l code1_l code0_l done_l]
+ [d8_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a smp_a en_a gclk_a
+  code8_a code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a done_a] write_pins
.model write_pins dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n)
Xo_d8 d8_a vss vss vdd vdd d8 sky130_fd_sc_hd__buf_1
Xo_d7 d7_a vss vss vdd vdd d7 sky130_fd_sc_hd__buf_1
Xo_d6 d6_a vss vss vdd vdd d6 sky130_fd_sc_hd__buf_1
Xo_d5 d5_a vss vss vdd vdd d5 sky130_fd_sc_hd__buf_1
Xo_d4 d4_a vss vss vdd vdd d4 sky130_fd_sc_hd__buf_1
Xo_d3 d3_a vss vss vdd vdd d3 sky130_fd_sc_hd__buf_1
Xo_d2 d2_a vss vss vdd vdd d2 sky130_fd_sc_hd__buf_1
Xo_d1 d1_a vss vss vdd vdd d1 sky130_fd_sc_hd__buf_1
Xo_d0 d0_a vss vss vdd vdd d0 sky130_fd_sc_hd__buf_1
Xo_smp smp_a vss vss vdd vdd smp sky130_fd_sc_hd__buf_1
Xo_en en_a vss vss vdd vdd en sky130_fd_sc_hd__buf_1
Xo_gclk gclk_a vss vss vdd vdd gclk sky130_fd_sc_hd__buf_1
Xo_code8 code8_a vss vss vdd vdd code8 sky130_fd_sc_hd__buf_1
Xo_code7 code7_a vss vss vdd vdd code7 sky130_fd_sc_hd__buf_1
Xo_code6 code6_a vss vss vdd vdd code6 sky130_fd_sc_hd__buf_1
Xo_code5 code5_a vss vss vdd vdd code5 sky130_fd_sc_hd__buf_1
Xo_code4 code4_a vss vss vdd vdd code4 sky130_fd_sc_hd__buf_1
Xo_code3 code3_a vss vss vdd vdd code3 sky130_fd_sc_hd__buf_1
Xo_code2 code2_a vss vss vdd vdd code2 sky130_fd_sc_hd__buf_1
Xo_code1 code1_a vss vss vdd vdd code1 sky130_fd_sc_hd__buf_1
Xo_code0 code0_a vss vss vdd vdd code0 sky130_fd_sc_hd__buf_1
Xo_done done_a vss vss vdd vdd done sky130_fd_sc_hd__buf_1

* TEST PIN DRIVER
Xtestbuf dec vss vss vdd vdd cmp_out sky130_fd_sc_hd__buf_2

* REFERENCE DECOUPLING
* Four 0.52 pF units give C_ref = 2.1 pF; the reference pin sees each window's kickback.
Xcref1 vref vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xcref2 vref vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xcref3 vref vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xcref4 vref vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* WIRE ESTIMATES
* Routing between the blocks, about 0.1 fF/um of metal 2 over the macro's 150 um span.
Cw_smp smp vss 8f
Cw_gclk gclk vss 10f
Cw_en en vss 6f
Cw_gate gate_n vss 6f
Cw_rst rst_n vss 6f
Cw_le le vss 6f
Cw_nbias nbias vss 10f
Cw_dec dec vss 10f
Cw_vref vref vss 15f
Cw_d8 d8 vss 8f
Cw_d7 d7 vss 8f
Cw_d6 d6 vss 8f
Cw_d5 d5 vss 8f
Cw_d4 d4 vss 8f
Cw_d3 d3 vss 8f
Cw_d2 d2 vss 8f
Cw_d1 d1 vss 8f
Cw_d0 d0 vss 8f
.ends caudal_sar_cosim
