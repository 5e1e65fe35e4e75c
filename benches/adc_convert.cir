* One conversion read back at done and compared with the transfer at this VDD.
.save v(done) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.csparam vdd_c={vdd}
.csparam vin_c={vin}
.csparam vref_c={vref}

.control
tran 5n 77u 0 50n
let half = vdd_c/2
meas tran t_done when v(done)=half rise=1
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
.endc
