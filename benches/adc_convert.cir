* One conversion read back at done and compared with the transfer at this VDD, with the
* decisions checked against X and the code against the committed reference.
* The deck sets tmax (step limit) and ref_code (benches/reference_codes.cir, -1 for none).
.save v(done) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.save v(xadc.x) v(xadc.le) v(vref)

.csparam vdd_c={vdd}
.csparam vin_c={vin}
.csparam vref_c={vref}
.csparam tmax_c={tmax}
.csparam ref_c={ref_code}
.csparam t_pd_c={t_pd}

.control
set step_limit = $&tmax_c
tran 5n 87u 0 $step_limit
let tmax_ns = tmax_c*1e9
echo "tmax_ns = $&tmax_ns"
let half = vdd_c/2

* CODE
* Under d_cosim the outputs are undefined (mid-supply) until the first clock edge, so edges
* count from 1 us after power-down is released.
let t_from = t_pd_c + 1u
meas tran t_done when v(done)=half rise=1 td=$&t_from
let t_read = t_done + 1u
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
let want = floor((vin_c - vref_c + vdd_c/4)*1024/vdd_c)
let err = abs(got - want)
echo "code_expected = $&want"
echo "code_read = $&got"
echo "code_err_lsb = $&err"

* REFERENCE
if ref_c < 0
  echo "reference: no recorded code for this code and corner"
else
  * The recorded code reaches the deck through parameter arithmetic, so it is rounded to
  * the integer it stands for.
  let ref_n = floor(ref_c + 0.5)
  let rdiff = abs(got - ref_n)
  echo "reference_code = $&ref_n"
  echo "reference_diff = $&rdiff"
end

* DECISIONS
* Window k decides bit 9 - k, taken as 1 when X is above vref as le falls. A decision counts
* as wrong when X lies more than 5 mV on the other side.
let wrong = 0
let nle = 0
let k = 1
while k le 9
  let t_le = -1
  meas tran t_le when v(xadc.le)=half fall=$&k td=$&t_from
  if t_le > 0
    let nle = nle + 1
    meas tran x_le find v(xadc.x) at=t_le
    meas tran r_le find v(vref) at=t_le
    let bit = 9 - k
    let taken = floor(got/2^bit) - 2*floor(got/2^(bit + 1))
    let margin = x_le - r_le
    if (margin > 5e-3) and (taken < 0.5)
      let wrong = wrong + 1
    end
    if (margin < -5e-3) and (taken > 0.5)
      let wrong = wrong + 1
    end
  end
  let k = k + 1
end
if nle = 9
  echo "wrong_decisions = $&wrong"
else
  echo "decisions: le fell $&nle times before the read, not 9"
end
* RUN TIME
shell python3 $ROOT/tools/run_cpu.py --ancestor ngspice
.endc
