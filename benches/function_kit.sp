caudal_sar function_kit: the function conversion with the controller as kit cells at transistor level
.include spice/sar_switch.spice
.include spice/sar_dac.spice
.include spice/sar_core.spice
.include spice/sar_delay.spice
.include build/sar_logic.spice
.include spice/caudal_sar.spice

* Run by make reference only (tools/reference.py) at a 2 ns step limit, beside the d_cosim
* runs: it shows whether the kit flip-flops keep their state when the steps are short.

* INPUT
* Mid-bin of the code from code = floor((vin - vref + VDD/4)*1024/VDD) at this VDD.
.param code=341
.param vin={vref - vdd/4 + (code + 0.5)*vdd/1024}
.param t_pd=0.2u
.param start_level={vdd}
.include benches/trim_word.cir
.include benches/adc_fixture.cir
.include benches/reference_codes.cir

* SIMULATOR
* The settings of the power bench, whose controller is the same kit-cell netlist.
.param tmax=2n
.options reltol=1e-4 klu cshunt=1e-16

* MACRO
Xadc vdd_adc 0 vin vref ibias clk start pd trim4 trim3 trim2 trim1 trim0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 done cmp_out caudal_sar

* The last sample of another channel left X at the far end of the range.
.ic v(xadc.x)=0

.include benches/adc_convert.cir
.end
