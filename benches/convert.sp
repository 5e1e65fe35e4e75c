caudal_sar convert: one DC conversion at the row's code, X starting at the far end
.include spice/sar_switch.spice
.include spice/sar_dac.spice
.include spice/sar_core.spice
.include spice/sar_delay.spice
.include benches/adc_cosim.cir

* INPUT
* Mid-bin of the code from code = floor((vin - vref + VDD/4)*1024/VDD) at this VDD.
.param vin={vref - vdd/4 + (code + 0.5)*vdd/1024}
.param t_pd=0.2u
.param start_level={vdd}
.include benches/trim_word.cir
.include benches/adc_fixture.cir
.include benches/reference_codes.cir

* SIMULATOR
* Step limit 20 ns; the reference runs (make reference) take the same deck at 2 ns. With the
* default reltol one long step flipped the comparator's set/reset latch while the window
* timer's hold ramp switched (doc/failures/cmp-output-latch-long-step.md), so reltol is 1e-4
* with a 0.1 fF node shunt, as in the other whole-ADC decks. Bypass stays off: it can land the
* output latch on the wrong state as le closes (doc/failures/whole-adc-bypass-latch.md).
.param tmax=20n
.options klu reltol=1e-4 cshunt=1e-16 bypass=0

* MACRO
* The controller runs in Icarus (benches/adc_cosim.cir): kit flip-flops at transistor level
* lose their state in long steps (doc/failures/logic-flops-transistor-level.md).
Xadc vdd_adc 0 vin vref ibias clk start pd trim4 trim3 trim2 trim1 trim0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 done cmp_out caudal_sar_cosim

* The last sample of another channel left X at the far end of the range.
.param x_far={(code < 256)*vdd/2}
.ic v(xadc.x)={x_far}

.include benches/adc_convert.cir
.end
