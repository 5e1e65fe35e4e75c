.subckt caudal_sar vdd vss vin vref ibias clk start pd trim4 trim3 trim2 trim1 trim0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 done cmp_out

* SAMPLING AND DAC
Xswitch vdd vss vin x smp sar_switch
Xdac vdd vss x d8 d7 d6 d5 d4 d3 d2 d1 d0 sar_dac

* COMPARATOR, BIAS, WINDOW
Xcore vdd vss x vref ibias pd gate_n rst_n le trim4 trim3 trim2 trim1 trim0 dec nbias sar_core
Xdelay vdd vss gclk en nbias gate_n rst_n le sar_delay

* CONVERSION CONTROL
Xlogic vdd vss clk start pd dec d8 d7 d6 d5 d4 d3 d2 d1 d0 smp en gclk
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 done sar_logic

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
.ends caudal_sar
