caudal_sar pd_current: the macro in power-down with the clock running
.include spice/sar_switch.spice
.include spice/sar_dac.spice
.include spice/sar_core.spice
.include spice/sar_delay.spice
.include build/sar_logic.spice
.include spice/caudal_sar.spice

* INPUT
* Power-down is never released; start is held high to show that it is ignored.
.param vin={vref}
.param t_pd=1
.param start_level={vdd}
.include benches/trim_word.cir
.include benches/adc_fixture.cir

* SIMULATOR
* The kit's flip-flops and latches have almost no capacitance on their internal nodes, and in
* a long step across another block's fast edge they can flip. reltol 1e-4 and a 0.1 fF shunt
* on every node (cshunt) keep them; the shunt is far below any real node's capacitance.
.options reltol=1e-4 klu cshunt=1e-16

* MACRO
* The controller as kit cells at transistor level, so that its energy is counted.
Xadc vdd_adc 0 vin vref ibias clk start pd trim4 trim3 trim2 trim1 trim0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 done cmp_out caudal_sar

.save i(vdd_adc) i(vibias)

.control
tran 5n 45u 0 50n
meas tran i_vdd avg i(vdd_adc) from=20u to=40u
meas tran i_bias avg i(vibias) from=20u to=40u
let pd_na = (-i_vdd + i_bias)*1e9
echo "pd_na = $&pd_na"
* RUN TIME
shell python3 $ROOT/tools/run_cpu.py --ancestor ngspice
.endc
.end
