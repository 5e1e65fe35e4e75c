switch bench
.include spice/sar_switch.spice
.include spice/sar_dac.spice
.csparam rsrc_c={rsrc}
* gmin sits across every junction: at 1e-12 S it would read as pA of leakage
.options abstol=1e-15 gmin=1e-16
Vdd vdd 0 {vdd}

* SOURCE THROUGH RSRC
* 0-57 us: 19 levels 0.045 ... 0.855 V, each held 2 us, then stepped down 20 mV for Ron
* 57-69 us: held at 0.045, 0.45, 0.855 V for the step left at smp fall
* 69-139 us: X held at 0 with in at VDD/2, then X at VDD/2 with in at 0, for leakage
Vin vin 0 pwl(
+ 0u 0.045 2u 0.045 2.001u 0.025 3u 0.025 3.01u 0.09 5u 0.09 5.001u 0.07 6u 0.07 6.01u 0.135
+ 8u 0.135 8.001u 0.115 9u 0.115 9.01u 0.18 11u 0.18 11.001u 0.16 12u 0.16 12.01u 0.225
+ 14u 0.225 14.001u 0.205 15u 0.205 15.01u 0.27 17u 0.27 17.001u 0.25 18u 0.25 18.01u 0.315
+ 20u 0.315 20.001u 0.295 21u 0.295 21.01u 0.36 23u 0.36 23.001u 0.34 24u 0.34 24.01u 0.405
+ 26u 0.405 26.001u 0.385 27u 0.385 27.01u 0.45 29u 0.45 29.001u 0.43 30u 0.43 30.01u 0.495
+ 32u 0.495 32.001u 0.475 33u 0.475 33.01u 0.54 35u 0.54 35.001u 0.52 36u 0.52 36.01u 0.585
+ 38u 0.585 38.001u 0.565 39u 0.565 39.01u 0.63 41u 0.63 41.001u 0.61 42u 0.61 42.01u 0.675
+ 44u 0.675 44.001u 0.655 45u 0.655 45.01u 0.72 47u 0.72 47.001u 0.7 48u 0.7 48.01u 0.765
+ 50u 0.765 50.001u 0.745 51u 0.745 51.01u 0.81 53u 0.81 53.001u 0.79 54u 0.79 54.01u 0.855
+ 56u 0.855 56.001u 0.835 57u 0.835 57.01u 0.045 61u 0.045 61.01u 0.45 65u 0.45 65.01u 0.855
+ 69u 0.855 69.01u 0 72.5u 0 72.6u {vdd/2} 107.5u {vdd/2} 107.6u 0)
Rs vin vin_r {rsrc}
Vam vin_r in 0
* SMP FROM A KIT BUFFER
Vsmp smp_s 0 pwl(0 {vdd} 60u {vdd} 60.001u 0 61u 0 61.001u {vdd} 64u {vdd} 64.001u 0
+ 65u 0 65.001u {vdd} 68u {vdd} 68.001u 0 69u 0 69.001u {vdd} 72u {vdd} 72.001u 0
+ 104u 0 104.001u {vdd} 107u {vdd} 107.001u 0)
Xsmp smp_s 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
* DAC AT MID-CODE FROM KIT INVERTERS
Xhigh 0 0 0 vdd vdd dhigh sky130_fd_sc_hd__inv_1
Xlow vdd 0 0 vdd vdd dlow sky130_fd_sc_hd__inv_1
Xswitch vdd 0 in x on sar_switch
Xdac vdd 0 x dhigh dlow dlow dlow dlow dlow dlow dlow dlow sar_dac
.save v(vin) v(in) v(x) v(on) i(vam)

.control
tran 2n 139.5u
let rs = rsrc_c
* Ron = rsrc*(v(in)-v(x))/(v(vin)-v(in)), 30 ns after each 20 mV step: the step's
* current flows through rsrc and the switch into the array, so the ratio needs no Ctot
let vsw = v(in) - v(x)
let vrs = v(vin) - v(in)
let nlev = 19
let ron = vector(19)*0 - 1
let vlev = 0.045 + 0.045*vector(19)
let k = 0
while k < nlev
  let tm = 3e-6*k + 2.031e-6
  meas tran a_sw find vsw at=tm
  meas tran a_rs find vrs at=tm
  let ron[k] = rs*a_sw/a_rs
  unlet a_sw
  unlet a_rs
  let k = k + 1
end
* Ctot = charge through rsrc over the step to 0.495 V / the step on X
meas tran q_c integ i(vam) from=30e-6 to=32e-6
meas tran x_c0 find v(x) at=30e-6
meas tran x_c1 find v(x) at=32e-6
let ctot = -1
let ctot = q_c/(x_c1 - x_c0)
* STEP AT SMP FALL: X 1 us after minus X 10 ns before
meas tran x_b1 find v(x) at=59.99e-6
meas tran x_a1 find v(x) at=61e-6
meas tran x_b2 find v(x) at=63.99e-6
meas tran x_a2 find v(x) at=65e-6
meas tran x_b3 find v(x) at=67.99e-6
meas tran x_a3 find v(x) at=69e-6
let inj = vector(3)*0 + 1e9
let inj[0] = (x_a1 - x_b1)*1e3
let inj[1] = (x_a2 - x_b2)*1e3
let inj[2] = (x_a3 - x_b3)*1e3
* LEAKAGE: droop over 30 us times Ctot, current into X positive
meas tran x_l1 find v(x) at=74e-6
meas tran x_l2 find v(x) at=104e-6
meas tran x_h1 find v(x) at=109e-6
meas tran x_h2 find v(x) at=139e-6
let leak = vector(2)*0 + 1e9
let leak[0] = ctot*(x_l2 - x_l1)/30e-6*1e12
let leak[1] = ctot*(x_h2 - x_h1)/30e-6*1e12

* tau = (rsrc + Ron)*Ctot at the worst and best level
if vecmin(ron) > 0
  let ron_max_kohm = vecmax(ron)/1e3
  let ron_min_kohm = vecmin(ron)/1e3
  echo "ron_max_kohm = $&ron_max_kohm"
  echo "ron_min_kohm = $&ron_min_kohm"
  let k = 0
  while k < nlev
    let vk = vlev[k]
    let rk = ron[k]
    echo "* vin $&vk V: ron $&rk ohm"
    let k = k + 1
  end
  if ctot > 0
    let tau_max_us = (rs + vecmax(ron))*ctot*1e6
    let tau_min_us = (rs + vecmin(ron))*ctot*1e6
    echo "tau_max_us = $&tau_max_us"
    echo "tau_min_us = $&tau_min_us"
  end
else
  echo "error: a Ron measure failed"
end
if ctot > 0
  let ctot_pf = ctot*1e12
  echo "ctot_pf = $&ctot_pf"
  if vecmax(abs(leak)) < 1e9
    let leak_pa = vecmax(abs(leak))
    let leak_x_low_pa = leak[0]
    let leak_x_high_pa = leak[1]
    echo "leak_pa = $&leak_pa"
    echo "leak_x_low_pa = $&leak_x_low_pa"
    echo "leak_x_high_pa = $&leak_x_high_pa"
  else
    echo "error: a leakage measure failed"
  end
else
  echo "error: the Ctot measure failed"
end
if vecmax(abs(inj)) < 1e9
  let step_low_mv = inj[0]
  let step_mid_mv = inj[1]
  let step_high_mv = inj[2]
  echo "step_low_mv = $&step_low_mv"
  echo "step_mid_mv = $&step_mid_mv"
  echo "step_high_mv = $&step_high_mv"
else
  echo "error: a step measure failed"
end
* RUN TIME
shell python3 $ROOT/tools/run_cpu.py --ancestor ngspice
.endc
.end
