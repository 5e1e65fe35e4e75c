caudal_sar function: one conversion at code 341 after power-down release, typical
.include spice/sar_switch.spice
.include spice/sar_dac.spice
.include spice/sar_cmp.spice
.include spice/sar_bias.spice
.include spice/sar_delay.spice
.include build/sar_logic.spice
.include spice/caudal_sar.spice

* INPUT
* Mid-bin of the code from code = floor((vin - vref + VDD/4)*1024/VDD) at this VDD.
.param code=341
.param vin={vref - vdd/4 + (code + 0.5)*vdd/1024}
.param t_pd=0.2u
.param start_level={vdd}
.include benches/trim_word.cir
.include benches/adc_fixture.cir

* The last sample of another channel left X at the far end of the range.
.ic v(xadc.x)=0

.include benches/adc_convert.cir
.end
