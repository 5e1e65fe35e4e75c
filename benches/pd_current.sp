caudal_sar pd_current: the macro in power-down with the clock running
.include spice/sar_switch.spice
.include spice/sar_dac.spice
.include spice/sar_cmp.spice
.include spice/sar_bias.spice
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

.save i(vdd_adc) i(vibias)

.control
tran 5n 45u 0 50n
meas tran i_vdd avg i(vdd_adc) from=20u to=40u
meas tran i_bias avg i(vibias) from=20u to=40u
let pd_na = (-i_vdd + i_bias)*1e9
echo "pd_na = $&pd_na"
.endc
.end
