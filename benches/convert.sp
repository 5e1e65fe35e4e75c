caudal_sar convert: one DC conversion at the row's code, X starting at the far end
.include spice/sar_switch.spice
.include spice/sar_dac.spice
.include spice/sar_cmp.spice
.include spice/sar_bias.spice
.include spice/sar_delay.spice
.include build/sar_logic.spice
.include spice/caudal_sar.spice

* INPUT
* Mid-bin of the code from code = floor((vin - vref + VDD/4)*1024/VDD) at this VDD.
.param vin={vref - vdd/4 + (code + 0.5)*vdd/1024}
.param t_pd=0.2u
.param start_level={vdd}
.include benches/trim_word.cir
.include benches/adc_fixture.cir

* The last sample of another channel left X at the far end of the range.
.param x_far={(code < 256)*vdd/2}
.ic v(xadc.x)={x_far}

.include benches/adc_convert.cir
.end
