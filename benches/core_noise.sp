drawn core: comparator input-referred noise, .noise estimate over the integration bandwidth
.include spice/sar_core.spice
.include spice/sar_delay.spice

* SUPPLIES
Vcmp vdd_cmp 0 {vdd}
Vdly vdd_delay 0 {vdd}
Vlog vdd_logic 0 {vdd}

* BIAS SOURCE
Vsrc vdd_source 0 {vdd}
Iref mirror_gate 0 {ibias}
XMsd mirror_gate mirror_gate vdd_source vdd_source sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMso mirror_out mirror_gate vdd_source vdd_source sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vib mirror_out ibias 0
XMso2 mirror_out2 mirror_gate vdd_source vdd_source sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vib2 mirror_out2 ibias2 0
Xtie 0 0 vdd_logic vdd_logic hi lo sky130_fd_sc_hd__conb_1
Xpd lo 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_1

* CLOCK AND ENABLE
Vclk clk_source 0 pulse(0 {vdd} -2.45u 2n 2n {0.5/fclk-2n} {1/fclk})
Xclk clk_source 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__clkbuf_2
Xen hi 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_1
Xdly vdd_delay 0 clk en nbias gate_n rst_n latch_enable sar_delay

* CLOCKED COMPARATOR, for the integration time
Vinp source_p 0 {vref}
Rp source_p inp {rsrc}
XCp inp 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Vinn source_n 0 {vref}
Rn source_n inn {rsrc}
XCn inn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Xcore vdd_cmp 0 inp inn ibias pd gate_n rst_n latch_enable lo lo lo lo lo dec nbias sar_core
Xff clk dec 0 0 vdd_logic vdd_logic flop_q sky130_fd_sc_hd__dfxtp_1

* SAME COMPARATOR HELD IN PRECHARGE, for .noise
* Supply and reset on, so the pair carries the tail current as at the start of integration.
* Vnoise refers the noise to the inp pin.
Vinp2 source_p2 0 {vref}
Rp2 source_p2 inp2_source {rsrc}
XCp2 inp2_source 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Vnoise inp2_source inp2 dc 0 ac 1
Vinn2 source_n2 0 {vref}
Rn2 source_n2 inn2 {rsrc}
XCn2 inn2 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Xlow lo 0 0 vdd_logic vdd_logic held_low sky130_fd_sc_hd__buf_1
Xpre vdd_cmp 0 inp2 inn2 ibias2 pd held_low held_low held_low lo lo lo lo lo dec2 nbias2 sar_core
Xff2 clk dec2 0 0 vdd_logic vdd_logic flop_q2 sky130_fd_sc_hd__dfxtp_1

* Noise below the conversion rate only moves the offset between conversions,
* so the analysis starts there.
Vfs noise_start 0 {fclk/16}

* The output latch holds an arbitrary state at the operating point.
.nodeset v(dec)=0
* KLU would break .noise, so the default solver stays.
.options method=gear trtol=1

.control
* Probes take the extracted core's flat names (xcmp/latch_p is xcmp_latch_p), so this deck
* runs on the layout only.
* INTEGRATION TIME
* The pair integrates on integ_p and integ_n from rst_n rising until a latch node leaves
* vdd (0.9 vdd), where regeneration takes over.
tran 2n 1u 0 5n
let vv = v(vdd_cmp)[0]
let half = vv/2
let high = 0.9*vv
meas tran rst_max max v(rst_n) from=0 to=1u
set tint_str = -1
if rst_max > high
  meas tran trst when v(rst_n)=$&half rise=1
  meas tran la_min min v(xcore.xcmp_latch_p) from=$&trst to=1u
  meas tran lb_min min v(xcore.xcmp_latch_n) from=$&trst to=1u
  let t_a = 1
  let t_b = 1
  if la_min < high
    meas tran t_a when v(xcore.xcmp_latch_p)=$&high fall=1 td=$&trst
  end
  if lb_min < high
    meas tran t_b when v(xcore.xcmp_latch_n)=$&high fall=1 td=$&trst
  end
  let t_reg = t_a
  if t_b < t_a
    let t_reg = t_b
  end
  if t_reg < 1
    let tint = t_reg - trst
    set tint_str = $&tint
  end
end
setplot const
let tint = $tint_str

if tint > 0
  * NOISE AT THE PRECHARGE POINT
  op
  echo "precharge_integ_v = $&v(xpre.xcmp_integ_p)"
  echo "precharge_tail_v = $&v(xpre.xcmp_tail)"
  set fstart_str = $&v(noise_start)
  noise v(xpre.xcmp_integ_p, xpre.xcmp_integ_n) vnoise dec 20 $fstart_str 10g 1
  setplot noise1
  * Reset and supply switches are off while the pair integrates, and the bench's
  * resistors belong to the source, so their noise is removed.
  * The extracted netlist numbers its devices, so the switches and the pair are named by
  * their connections (benches/core_noise_devices.py), from the two netlists that signoff
  * writes in this run's folder.
  shell rm -f core_noise_devices.ngs
  shell python3 $ROOT/benches/core_noise_devices.py cells.spice run.sp xpre core_noise_devices.ngs
  source core_noise_devices.ngs
  let off2 = off2 + onoise_rp2^2 + onoise_rn2^2
  let gain2 = (onoise_spectrum/inoise_spectrum)^2
  let s_int = (onoise_spectrum^2 - off2)/gain2
  let s_pair = pair2/gain2
  let s_all = inoise_spectrum^2

  * Sampled integration over T_int: v^2 = integral of S_in(f) sinc^2(pi f T_int) df,
  * which is S_in/(2 T_int) for white noise (noise bandwidth 1/(2 T_int)).
  let f = real(frequency)
  let x = pi*f*tint
  let w = (sin(x)/x)^2
  let n = length(f)
  let df = f[1,n-1] - f[0,n-2]
  let y = s_int*w
  let v_int = mean((y[1,n-1] + y[0,n-2])/2*df)*(n-1)
  let y = s_pair*w
  let v_pair = mean((y[1,n-1] + y[0,n-2])/2*df)*(n-1)
  let y = s_all*w
  let v_all = mean((y[1,n-1] + y[0,n-2])/2*df)*(n-1)
  let noise_uv = sqrt(v_int)*1e6
  let noise_pair_uv = sqrt(v_pair)*1e6
  let noise_all_devices_uv = sqrt(v_all)*1e6
  let t_int_ns = tint*1e9
  let enbw_mhz = 1/(2*tint)/1e6
  echo "t_int_ns = $&t_int_ns"
  echo "enbw_mhz = $&enbw_mhz"
  echo "noise_pair_uv = $&noise_pair_uv"
  echo "noise_all_devices_uv = $&noise_all_devices_uv"
  * four reset and two supply switches, or no figure
  if found_off = 6
    echo "noise_uv = $&noise_uv"
  else
    echo "switches found: $&found_off of 6, no noise figure"
  end
  echo "noise_uv is a .noise estimate: the spectrum at the precharge bias point, integrated over the integration bandwidth"
else
  echo "no decision in the clocked run: integration time unknown, no noise figure"
end
* RUN TIME
shell python3 $ROOT/tools/run_cpu.py --ancestor ngspice
.endc
.end
