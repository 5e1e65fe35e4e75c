* Whole-ADC bench fixture: supplies, bias source, drivers and loads around the macro Xadc.
* The deck sets vin, t_pd (power-down release), start_level and trim_word, places Xadc and
* chooses the simulator options.

* SUPPLIES
* The macro's supply is measured alone; the bench's drivers and loads have their own.
Vdd_adc vdd_adc 0 {vdd}
Vdd_tb vdd_tb 0 {vdd}

* BIAS SOURCE
* A PMOS mirror output from vdd, as the host chip would supply it: in power-down the pin
* opens and the mirror falls into triode, so its current falls to leakage.
Iref pdiode 0 {ibias}
XMref pdiode pdiode vdd_tb vdd_tb sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMout ibias_src pdiode vdd_tb vdd_tb sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vibias ibias_src ibias 0

* ANALOG INPUTS
Vvin vin_src 0 {vin}
Rvin vin_src vin {rsrc}
Vvref vref_src 0 {vref}
Rvref vref_src vref {rsrc}

* DIGITAL DRIVERS
* Clock rises at 0.5 us and every period after; the kit buffers give real edges. After pd
* falls, the clock gate opens at the third rising edge (10.5 us), and start, held high, passes
* its two flip-flops on the next two, so a conversion starts at 20.5 us and done rises at
* 85.5 us.
Vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n {0.5/fclk-5n} {1/fclk})
Xbclk clk_src 0 0 vdd_tb vdd_tb clk sky130_fd_sc_hd__buf_2
Vpd pd_src 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd+5n} 0)
Xbpd pd_src 0 0 vdd_tb vdd_tb pd sky130_fd_sc_hd__buf_1
Vstart start_src 0 {start_level}
Xbstart start_src 0 0 vdd_tb vdd_tb start sky130_fd_sc_hd__buf_1

* TRIM WORD
* Two's complement of trim_word, one tester pin a bit.
.param trim_u={trim_word + 32*(trim_word < 0)}
Vt4 t4 0 {vdd*(floor(trim_u/16) - 2*floor(trim_u/32))}
Vt3 t3 0 {vdd*(floor(trim_u/8) - 2*floor(trim_u/16))}
Vt2 t2 0 {vdd*(floor(trim_u/4) - 2*floor(trim_u/8))}
Vt1 t1 0 {vdd*(floor(trim_u/2) - 2*floor(trim_u/4))}
Vt0 t0 0 {vdd*(trim_u - 2*floor(trim_u/2))}
Xbt4 t4 0 0 vdd_tb vdd_tb trim4 sky130_fd_sc_hd__buf_1
Xbt3 t3 0 0 vdd_tb vdd_tb trim3 sky130_fd_sc_hd__buf_1
Xbt2 t2 0 0 vdd_tb vdd_tb trim2 sky130_fd_sc_hd__buf_1
Xbt1 t1 0 0 vdd_tb vdd_tb trim1 sky130_fd_sc_hd__buf_1
Xbt0 t0 0 0 vdd_tb vdd_tb trim0 sky130_fd_sc_hd__buf_1

* LOADS
* Each output drives one gate of the host's logic.
Xl8 code8 0 0 vdd_tb vdd_tb l8 sky130_fd_sc_hd__inv_1
Xl7 code7 0 0 vdd_tb vdd_tb l7 sky130_fd_sc_hd__inv_1
Xl6 code6 0 0 vdd_tb vdd_tb l6 sky130_fd_sc_hd__inv_1
Xl5 code5 0 0 vdd_tb vdd_tb l5 sky130_fd_sc_hd__inv_1
Xl4 code4 0 0 vdd_tb vdd_tb l4 sky130_fd_sc_hd__inv_1
Xl3 code3 0 0 vdd_tb vdd_tb l3 sky130_fd_sc_hd__inv_1
Xl2 code2 0 0 vdd_tb vdd_tb l2 sky130_fd_sc_hd__inv_1
Xl1 code1 0 0 vdd_tb vdd_tb l1 sky130_fd_sc_hd__inv_1
Xl0 code0 0 0 vdd_tb vdd_tb l0 sky130_fd_sc_hd__inv_1
Xldone done 0 0 vdd_tb vdd_tb ldone sky130_fd_sc_hd__inv_1
Xlcmp cmp_out 0 0 vdd_tb vdd_tb lcmp sky130_fd_sc_hd__inv_1
