* Front end of caudal-sar for offset work: switch, DAC held at mid-code, comparator, bias and
* window, as the first decision of a conversion sees them. One read is one transient: X is
* sampled at the operating point with the switch on, smp falls at 20 ns, the window fires at
* the clock fall at 60 ns and dec is read by 2.5 us, after the longest window, or as soon as
* the output latch has taken the decision (tools/trim.py). Sources named v* are the tester's
* pins.

* SIMULATOR
* KLU takes about a fifth off each read; the front end runs no .noise. Bypass stays off, since
* the output latch closes in every read (doc/failures/whole-adc-bypass-latch.md).
.options klu bypass=0

* SUPPLIES
Vdd_fe vdd_fe 0 {vdd}
Vdd_tb vdd_tb 0 {vdd}

* BIAS SOURCE
Iref pdiode 0 {ibias}
XMref pdiode pdiode vdd_tb vdd_tb sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMout ibias pdiode vdd_tb vdd_tb sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ANALOG INPUTS
Vvin vin_src 0 dc 0.45
Rvin vin_src vin {rsrc}
Vvref vref_src 0 {vref}
Rvref vref_src vref {rsrc}

* CONTROL AS THE LOGIC DRIVES IT
* Sampling and window start 40 ns apart: the switch's charge has settled within the edge, and
* a quiet lead-in would only cost time steps. The ramp's corners at 22.5 and 23.5 ns, on the
* straight line, hold the time step short while the switch opens: longer steps across its
* charge split moved the trip points by 0.2 mV (doc/failures/front-end-sampling-edge-step.md).
Vsmp smp_src 0 pwl(0 {vdd} 20n {vdd} 22.5n {0.5*vdd} 23.5n {0.3*vdd} 25n 0)
Xbsmp smp_src 0 0 vdd_tb vdd_tb smp sky130_fd_sc_hd__buf_1
Vclk clk_src 0 pwl(0 {vdd} 60n {vdd} 65n 0)
Xbclk clk_src 0 0 vdd_tb vdd_tb clk sky130_fd_sc_hd__buf_2
Ven en_src 0 {vdd}
Xben en_src 0 0 vdd_tb vdd_tb en sky130_fd_sc_hd__buf_1
Vmid mid_src 0 {vdd}
Xbd8 mid_src 0 0 vdd_tb vdd_tb d8 sky130_fd_sc_hd__buf_1
Xbd7 0 0 0 vdd_tb vdd_tb d7 sky130_fd_sc_hd__buf_1
Xbd6 0 0 0 vdd_tb vdd_tb d6 sky130_fd_sc_hd__buf_1
Xbd5 0 0 0 vdd_tb vdd_tb d5 sky130_fd_sc_hd__buf_1
Xbd4 0 0 0 vdd_tb vdd_tb d4 sky130_fd_sc_hd__buf_1
Xbd3 0 0 0 vdd_tb vdd_tb d3 sky130_fd_sc_hd__buf_1
Xbd2 0 0 0 vdd_tb vdd_tb d2 sky130_fd_sc_hd__buf_1
Xbd1 0 0 0 vdd_tb vdd_tb d1 sky130_fd_sc_hd__buf_1
Xbd0 0 0 0 vdd_tb vdd_tb d0 sky130_fd_sc_hd__buf_1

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

* BLOCKS
Xswitch vdd_fe 0 vin x smp sar_switch
Xdac vdd_fe 0 x d8 d7 d6 d5 d4 d3 d2 d1 d0 sar_dac
Xcore vdd_fe 0 x vref ibias pd gate_n rst_n le trim4 trim3 trim2 trim1 trim0 dec nbias sar_core
Xdelay vdd_fe 0 clk en nbias gate_n rst_n le sar_delay
Xcref1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xcref2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xcref3 vref 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xcref4 vref 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Vpd pd 0 0

* LOADS
Xldec dec 0 0 vdd_tb vdd_tb ldec sky130_fd_sc_hd__inv_1
Rtemp_probe vdd_tb tprobe 1meg
Rtemp_load tprobe 0 1meg
