comparator supply current over one conversion, gated and held on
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
Xtie 0 0 vdd_logic vdd_logic hi lo sky130_fd_sc_hd__conb_1
Xpd lo 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_1

* CLOCK AND ENABLE
* Cycle k starts at the clk rise at k*5 us. en comes from a flop, high for cycles 4 to 12.
Vclk clk_source 0 pulse(0 {vdd} 10n 2n 2n {0.5/fclk-2n} {1/fclk})
Xclk clk_source 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__clkbuf_2
Ven en_source 0 pwl(0 0 {3.5/fclk} 0 {3.5/fclk+2n} {vdd} {12.5/fclk} {vdd} {12.5/fclk+2n} 0)
Xenb en_source 0 0 vdd_logic vdd_logic en_data sky130_fd_sc_hd__buf_1
Xenf clk en_data 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__dfxtp_1
Xdly vdd_delay 0 clk en nbias gate_delay rst_n latch_enable sar_delay

* GATING OR HELD ON
* The delay line drives gate_n through Rsel, or Rhold ties gate_n to vss.
Rsel gate_delay gate_n 1
Rhold gate_n 0 1e12

* INPUTS
* A trial that alternates by 8 mV about vref each cycle, so both latch sides decide.
Vinp source_p 0 pulse({vref-8m} {vref+8m} 10n 10n 10n {1/fclk-10n} {2/fclk})
Rp source_p inp {rsrc}
XCp inp 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Vinn source_n 0 {vref}
Rn source_n inn {rsrc}
XCn inn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* TRIM WORD 0
Rt4 trim4 0 10k
Rt3 trim3 0 10k
Rt2 trim2 0 10k
Rt1 trim1 0 10k
Rt0 trim0 0 10k

* COMPARATOR AND ITS LOAD
Xcore vdd_cmp 0 inp inn ibias pd gate_n rst_n latch_enable trim4 trim3 trim2 trim1 trim0 dec nbias sar_core
Xff clk dec 0 0 vdd_logic vdd_logic flop_q sky130_fd_sc_hd__dfxtp_1

* The output latch holds an arbitrary state at the operating point.
.nodeset v(dec)=0
* Long steps across the fast le and gate_n edges upset the output latch, so trtol = 1,
* reltol = 1e-4 and a 0.1 fF shunt on every node, as in the whole-ADC decks.
.options klu method=gear trtol=1 reltol=1e-4 cshunt=1e-16
.save v(vdd_cmp) v(latch_enable) v(dec) i(vcmp) i(vdly) i(vib)

.control
set tmax = 20n

* GATED
tran 10n 80.02u 0 $tmax
set vv_str = $&v(vdd_cmp)[0]
meas tran icmp avg i(vcmp) from=0 to=80u
meas tran idly avg i(vdly) from=0 to=80u
meas tran ipin avg i(vib) from=0 to=80u
let above = v(latch_enable) gt v(vdd_cmp)[0]/2
let npts = length(above)
let edges = above[1,npts-1] - above[0,npts-2]
let rising = edges gt 0
let windows = mean(rising)*length(rising)
let gated_na = -icmp*1e9
let bias_delay_uw = v(vdd_cmp)[0]*(ipin - idly)*1e6
set gated_str = $&gated_na
set windows_str = $&windows
set bias_delay_str = $&bias_delay_uw

* HELD ON
alter rsel = 1e12
alter rhold = 1
tran 10n 80.02u 0 $tmax
meas tran icmp_held avg i(vcmp) from=0 to=80u
let above = v(latch_enable) gt v(vdd_cmp)[0]/2
let npts = length(above)
let edges = above[1,npts-1] - above[0,npts-2]
let rising = edges gt 0
let windows_held = mean(rising)*length(rising)
let held_na = -icmp_held*1e9
set held_str = $&held_na
set windows_held_str = $&windows_held

setplot const
let gated_na = $gated_str
let held_na = $held_str
let windows = $windows_str
let windows_held = $windows_held_str
echo "windows = $&windows"
echo "windows_held = $&windows_held"
echo "bias_delay_uw = $bias_delay_str"
if abs(windows - 9) < 0.5
  if abs(windows_held - 9) < 0.5
    if held_na > 0
      let ratio = gated_na/held_na
      echo "i_gated_na = $&gated_na"
      echo "i_held_na = $&held_na"
      echo "ratio = $&ratio"
    else
      echo "held-on current not positive, no ratio"
    end
  else
    echo "held-on run did not see nine windows, no ratio"
  end
else
  echo "gated run did not see nine windows, no ratio"
end
* RUN TIME
shell python3 $ROOT/tools/run_cpu.py --ancestor ngspice
.endc
.end
