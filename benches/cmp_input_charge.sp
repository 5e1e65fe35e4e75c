comparator input charge on X between windows, as transfer error against a linear capacitance
.include spice/sar_core.spice

* SUPPLY AND BIAS
Vcmp vdd_cmp 0 {vdd}
Vsrc vdd_source 0 {vdd}
Iref mirror_gate 0 {ibias}
XMsd mirror_gate mirror_gate vdd_source vdd_source sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMso mirror_out mirror_gate vdd_source vdd_source sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vib mirror_out ibias 0

* IDLE CONTROLS
* Supply cut and reset held, as between windows and through sampling.
Vgate gate_src 0 {vdd}
Rgate gate_src gate_n 10k
Vrst rst_src 0 0
Rrst rst_src rst_n 10k
Vle le_src 0 0
Rle le_src le 10k
Vpd pd_src 0 0
Rpd pd_src pd 10k

* INPUT RAMP
* 0 to 0.9 V in 1 ms through the source impedance, so the input current is capacitive only
* and the resistor drops under a microvolt.
Vramp ramp_src 0 pwl(0 0 1m 0.9)
Rramp ramp_src inp {rsrc}
Vinn source_n 0 {vref}
Rn source_n inn {rsrc}
XCn inn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Xcore vdd_cmp 0 inp inn ibias pd gate_n rst_n le 0 0 0 0 0 dec nbias sar_core

.options method=gear
.csparam vdd_c={vdd}
.csparam vref_c={vref}
.save v(inp) i(vramp)

.control
tran 1u 1m 0 1u
let q = integ(-i(vramp))
let v = v(inp)
* Charge against a capacitance linear about vref, in LSB of a 1024-unit array of 19.8 fF.
meas tran q_ref find q when v(inp)=$&vref_c
let cu = 19.8e-15
let lsb = vdd_c/1024
let v_hi = vref_c + 1e-3
let v_lo = vref_c - 1e-3
meas tran q_hi find q when v(inp)=$&v_hi
meas tran q_lo find q when v(inp)=$&v_lo
let c_ref = (q_hi - q_lo)/2e-3
let c_ref_ff = c_ref*1e15
echo "c_at_vref_ff = $&c_ref_ff"
foreach code 32 480
  let vin = vref_c - vdd_c/4 + ($code + 0.5)*lsb
  meas tran q_in find q when v(inp)=$&vin
  let err = ((q_in - q_ref) - c_ref*(vin - vref_c))/(1024*cu)/lsb
  echo "err_lsb_code$code = $&err"
end
* RUN TIME
shell python3 $ROOT/tools/run_cpu.py --ancestor ngspice
.endc
.end
