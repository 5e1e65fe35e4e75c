dac weights: each plate stepped in turn on the held top plate
.include spice/sar_switch.spice
.include spice/sar_dac.spice
.csparam vdd_c={vdd}
* X floats for 50 us: tight tolerances hold its charge to a few microvolts, and gmin across
* the switch's junctions would read as leakage
.options reltol=1e-5 abstol=1e-15 gmin=1e-16
Vdd vdd 0 {vdd}

* SOURCE THROUGH RSRC
* X sampled at vref - VDD/8, so that bit 8 moves it to vref + VDD/8 and the rest about vref,
* as in a conversion
Vin vin 0 {vref - vdd/8}
Rs vin in {rsrc}

* SAMPLING SWITCH FROM A KIT BUFFER, OPEN AT 10 US
Vsmp smp_s 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
Xsmp smp_s 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
Xswitch vdd 0 in x on sar_switch

* COMPARATOR INPUT DEVICE AT ITS IDLE BIAS
* sar_cmp's XM1; between windows the tail holds its source and drain near vss
XMin 0 x 0 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* DAC FROM MID-CODE, EACH BIT FROM A KIT BUFFER
* d8 falls at 12.5 us (plate 8 up), d7 rises at 15.5 us (plate 7 down to vref), then d6 to
* d0 each rise and fall 3 us apart from 18.5 us
Vs8 s8 0 pwl(0 {vdd} 12.5u {vdd} 12.501u 0)
Vs7 s7 0 pwl(0 0 15.5u 0 15.501u {vdd})
Vs6 s6 0 pwl(0 0 18.5u 0 18.501u {vdd} 21.5u {vdd} 21.501u 0)
Vs5 s5 0 pwl(0 0 24.5u 0 24.501u {vdd} 27.5u {vdd} 27.501u 0)
Vs4 s4 0 pwl(0 0 30.5u 0 30.501u {vdd} 33.5u {vdd} 33.501u 0)
Vs3 s3 0 pwl(0 0 36.5u 0 36.501u {vdd} 39.5u {vdd} 39.501u 0)
Vs2 s2 0 pwl(0 0 42.5u 0 42.501u {vdd} 45.5u {vdd} 45.501u 0)
Vs1 s1 0 pwl(0 0 48.5u 0 48.501u {vdd} 51.5u {vdd} 51.501u 0)
Vs0 s0 0 pwl(0 0 54.5u 0 54.501u {vdd} 57.5u {vdd} 57.501u 0)
Xb8 s8 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_1
Xb7 s7 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_1
Xb6 s6 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_1
Xb5 s5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_1
Xb4 s4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_1
Xb3 s3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_1
Xb2 s2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_1
Xb1 s1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_1
Xb0 s0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_1
Xdac vdd 0 x d8 d7 d6 d5 d4 d3 d2 d1 d0 sar_dac

* KIT MIM REFERENCES
* A unit, a shunt strip and the trim strip of spice/sar_dac.spice, alone, each on a ramp of
* 10 mV/us: C = I/(dV/dt).
Vru ru 0 pwl(0 0 60.5u 0.605)
Vrs rs 0 pwl(0 0 60.5u 0.605)
Vrt rt 0 pwl(0 0 60.5u 0.605)
XCru ru 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCrs rs 0 sky130_fd_pr__cap_mim_m3_1 w=1.48 l=46.5
XCrt rt 0 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=21.0
.save v(x) i(vru) i(vrs) i(vrt) v(d8) v(d7) v(d6) v(xdac.plate8) v(xdac.plate7) v(xdac.plate6)

.control
tran 10n 60.5u 0 50n
* X 0.1 us before each edge and at the end
let nx = 17
let xv = vector(17)
let k = 0
while k < nx
  let tm = 12.4e-6 + 3e-6*k
  meas tran xm find v(x) at=$&tm
  let xv[k] = xm
  unlet xm
  let k = k + 1
end
* WEIGHTS IN LSB OF VDD/1024
* bits 8 and 7 from one step each, bits 6 to 0 the mean of their fall and rise
let lsb = vdd_c/1024
let w8 = (xv[1] - xv[0])/lsb
let w7 = (xv[1] - xv[2])/lsb
let w6 = (2*xv[3] - xv[2] - xv[4])/(-2*lsb)
let w5 = (2*xv[5] - xv[4] - xv[6])/(-2*lsb)
let w4 = (2*xv[7] - xv[6] - xv[8])/(-2*lsb)
let w3 = (2*xv[9] - xv[8] - xv[10])/(-2*lsb)
let w2 = (2*xv[11] - xv[10] - xv[12])/(-2*lsb)
let w1 = (2*xv[13] - xv[12] - xv[14])/(-2*lsb)
let w0 = (2*xv[15] - xv[14] - xv[16])/(-2*lsb)
echo "w8_lsb = $&w8"
echo "w7_lsb = $&w7"
echo "w6_lsb = $&w6"
echo "w5_lsb = $&w5"
echo "w4_lsb = $&w4"
echo "w3_lsb = $&w3"
echo "w2_lsb = $&w2"
echo "w1_lsb = $&w1"
echo "w0_lsb = $&w0"
* PLATE EDGES
* from the driver's input at half swing to 63 % of the plate's swing
let v63 = 0.63*vdd_c
let v37 = 0.37*vdd_c
let vh = 0.5*vdd_c
meas tran t8r trig v(d8) val=$&vh fall=1 targ v(xdac.plate8) val=$&v63 rise=1
meas tran t7f trig v(d7) val=$&vh rise=1 targ v(xdac.plate7) val=$&v37 fall=1
meas tran t6f trig v(d6) val=$&vh rise=1 targ v(xdac.plate6) val=$&v37 fall=1
meas tran t6r trig v(d6) val=$&vh fall=1 targ v(xdac.plate6) val=$&v63 rise=1
let plate8_rise_ns = t8r*1e9
let plate7_fall_ns = t7f*1e9
let plate6_fall_ns = t6f*1e9
let plate6_rise_ns = t6r*1e9
echo "plate8_rise_ns = $&plate8_rise_ns"
echo "plate7_fall_ns = $&plate7_fall_ns"
echo "plate6_fall_ns = $&plate6_fall_ns"
echo "plate6_rise_ns = $&plate6_rise_ns"
meas tran iu avg i(vru) from=20u to=60u
meas tran is avg i(vrs) from=20u to=60u
meas tran it avg i(vrt) from=20u to=60u
let cu_ff = -iu/1e4*1e15
let strip_ff = -is/1e4*1e15
let trim_ff = -it/1e4*1e15
echo "cu_ff = $&cu_ff"
echo "strip_ff = $&strip_ff"
echo "trim_ff = $&trim_ff"
let x_sampled = xv[0]
echo "x_sampled_v = $&x_sampled"
* RUN TIME
shell python3 $ROOT/tools/run_cpu.py --ancestor ngspice
.endc
.end
