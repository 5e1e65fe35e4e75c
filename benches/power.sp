caudal_sar power: start held high, one settling conversion and one measured, 12.5 kS/s
.include spice/sar_switch.spice
.include spice/sar_dac.spice
.include spice/sar_cmp.spice
.include spice/sar_bias.spice
.include spice/sar_delay.spice
.include build/sar_logic.spice
.include spice/caudal_sar.spice

* INPUT
* Mid-scale code 255 exercises every bit's trial.
.param vin={vref - vdd/4 + 255.5*vdd/1024}
.param t_pd=0.2u
.param start_level={vdd}
.include benches/trim_word.cir
.include benches/adc_fixture.cir

.save v(done) i(vdd_adc) i(vibias)
.csparam vdd_c={vdd}

.control
tran 5n 157u 0 50n
let half = vdd_c/2
meas tran t_done1 when v(done)=half rise=1
meas tran t_done2 when v(done)=half rise=2
let period_us = (t_done2 - t_done1)*1e6
echo "period_us = $&period_us"

* Supply current into the macro plus the bias pin current, both from vdd. The figure is
* withheld unless conversions come exactly 80 us apart, so a wrong period fails the row.
meas tran q_vdd integ i(vdd_adc) from=t_done1 to=t_done2
meas tran q_bias integ i(vibias) from=t_done1 to=t_done2
let avg_uw = vdd_c*(-q_vdd + q_bias)/(t_done2 - t_done1)*1e6
let vdd_uw = -vdd_c*q_vdd/(t_done2 - t_done1)*1e6
let bias_uw = vdd_c*q_bias/(t_done2 - t_done1)*1e6
echo "vdd_uw = $&vdd_uw"
echo "bias_uw = $&bias_uw"
if abs(period_us - 80) < 0.01
  echo "avg_uw = $&avg_uw"
else
  echo "power: conversions are not 80 us apart"
end
.endc
.end
