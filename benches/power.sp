caudal_sar power: start held high, one settling conversion and one measured, 12.5 kS/s
.include spice/sar_switch.spice
.include spice/sar_dac.spice
.include spice/sar_core.spice
.include spice/sar_delay.spice
.include build/sar_logic.spice
* The top level as a copy whose blocks draw their supply through their own zero-volt branches
* (tools/split_supplies.py); the same circuit as spice/caudal_sar.spice.
.include build/caudal_sar_split.spice

* INPUT
* Mid-scale code 255 exercises every bit's trial.
.param code=255
.param vin={vref - vdd/4 + (code + 0.5)*vdd/1024}
.param t_pd=0.2u
.param start_level={vdd}
.include benches/trim_word.cir
.include benches/reference_codes.cir
.include benches/adc_fixture.cir

* SIMULATOR
* The kit's flip-flops and latches have almost no capacitance on their internal nodes, and in
* a long step across another block's fast edge they can flip. reltol 1e-4 and a 0.1 fF shunt
* on every node (cshunt) keep them; the shunt is far below any real node's capacitance.
* Bypass stays off: it can land the output latch on the wrong state as le closes
* (doc/failures/whole-adc-bypass-latch.md).
* The matrix is solved by ngspice's own sparse solver, not KLU: on this copy, whose block
* supplies pass through zero-volt sources, KLU needed 34 Newton iterations a time point and
* 150 s for the first 0.15 us, the sparse solver 2 and 1 s; the whole deck then took
* 12 CPU-minutes run alone and 28 beside the other CI runs
* (doc/failures/power-deck-klu-split-supplies.md).
.options reltol=1e-4 cshunt=1e-16 bypass=0

* MACRO
* The controller as kit cells at transistor level, so that its energy is counted.
Xadc vdd_adc 0 vin vref ibias clk start pd trim4 trim3 trim2 trim1 trim0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 done cmp_out caudal_sar

.save v(done) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.save i(vdd_adc) i(vibias)
.save i(v.xadc.vsupply_switch) i(v.xadc.vsupply_dac) i(v.xadc.vsupply_core)
.save i(v.xadc.vsupply_delay) i(v.xadc.vsupply_logic) i(v.xadc.vsupply_testbuf)
.csparam ref_code_c={ref_code}
.csparam vdd_c={vdd}
.csparam vin_c={vin}
.csparam vref_c={vref}

.control
tran 5n 167u 0 50n
let half = vdd_c/2
meas tran t_done1 when v(done)=half rise=1
meas tran t_done2 when v(done)=half rise=2
let period_us = (t_done2 - t_done1)*1e6
echo "period_us = $&period_us"

* CODES
* Both conversions are read 1 us after done rises; a lost flip-flop state shows here.
let want = floor((vin_c - vref_c + vdd_c/4)*1024/vdd_c)
let right = 0
let ref_diff = 0
let n = 1
while n le 2
  if n = 1
    let t_read = t_done1 + 1u
  else
    let t_read = t_done2 + 1u
  end
  meas tran b8 find v(code8) at=t_read
  meas tran b7 find v(code7) at=t_read
  meas tran b6 find v(code6) at=t_read
  meas tran b5 find v(code5) at=t_read
  meas tran b4 find v(code4) at=t_read
  meas tran b3 find v(code3) at=t_read
  meas tran b2 find v(code2) at=t_read
  meas tran b1 find v(code1) at=t_read
  meas tran b0 find v(code0) at=t_read
  let got = 256*(b8 gt half) + 128*(b7 gt half) + 64*(b6 gt half) + 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
  echo "code_read_$&n = $&got"
  if got = want
    let right = right + 1
  end
  if abs(got - floor(ref_code_c + 0.5)) > ref_diff
    let ref_diff = abs(got - floor(ref_code_c + 0.5))
  end
  let n = n + 1
end
echo "code_expected = $&want"
* Both codes against the committed short-step reference at the same input (make reference).
if ref_code_c ge 0
  echo "reference_diff = $&ref_diff"
else
  echo "power: no reference code recorded at this corner"
end

* Supply current into the macro plus the bias pin current, both from vdd, over the second
* conversion. The figure is withheld unless both codes are right and the conversions come
* exactly 80 us apart, so a lost state or a wrong period fails the row.
meas tran q_vdd integ i(vdd_adc) from=t_done1 to=t_done2
meas tran q_bias integ i(vibias) from=t_done1 to=t_done2
let avg_uw = vdd_c*(-q_vdd + q_bias)/(t_done2 - t_done1)*1e6
let vdd_uw = -vdd_c*q_vdd/(t_done2 - t_done1)*1e6
let bias_uw = vdd_c*q_bias/(t_done2 - t_done1)*1e6
echo "vdd_uw = $&vdd_uw"
echo "bias_uw = $&bias_uw"

* BY BLOCK
* Each supply branch over the same conversion; the bias pin's share is bias_uw.
foreach block switch dac core delay logic testbuf
  meas tran q_block integ i(v.xadc.vsupply_$block) from=t_done1 to=t_done2
  let block_uw = vdd_c*q_block/(t_done2 - t_done1)*1e6
  echo "power_uw_$block = $&block_uw"
  unlet q_block
end
if (abs(period_us - 80) < 0.01) and (right = 2)
  echo "avg_uw = $&avg_uw"
else
  echo "power: a code is wrong or the conversions are not 80 us apart"
end
* RUN TIME
shell python3 $ROOT/tools/run_cpu.py --ancestor ngspice
.endc
.end
