comparator decision at trip +-0.9 mV against the evaluation window, trim words -16, 0, +15
.include spice/sar_core.spice
.include spice/sar_delay.spice

* SUPPLIES
Vcmp vdd_cmp 0 {vdd}
Vdly vdd_delay 0 {vdd}
Vlog vdd_logic 0 {vdd}

* BIAS SOURCE
* pmos mirror from vdd carrying ibias, as the chip's reference would deliver it
Vsrc vdd_source 0 {vdd}
Iref mirror_gate 0 {ibias}
XMsd mirror_gate mirror_gate vdd_source vdd_source sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMso mirror_out mirror_gate vdd_source vdd_source sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vib mirror_out ibias 0
Xtie 0 0 vdd_logic vdd_logic hi lo sky130_fd_sc_hd__conb_1
Xpd lo 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_1

* CLOCK AND ENABLE
* The run opens late in the high half of a cycle, and clk falls at about 50 ns.
Vclk clk_source 0 pulse(0 {vdd} -2.45u 2n 2n {0.5/fclk-2n} {1/fclk})
Xclk clk_source 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__clkbuf_2
Xen hi 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_1
Xdly vdd_delay 0 clk en nbias gate_n rst_n latch_enable sar_delay

* INPUTS
* inp carries the DAC's 20 pF, inn the 2 pF reference decoupling
Vinp source_p 0 {vref}
Rp source_p inp {rsrc}
XCp inp 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Vinn source_n 0 {vref}
Rn source_n inn {rsrc}
XCn inn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* TRIM WORD
Vt4 level4 0 0
Vt3 level3 0 0
Vt2 level2 0 0
Vt1 level1 0 0
Vt0 level0 0 0
Rt4 level4 trim4 10k
Rt3 level3 trim3 10k
Rt2 level2 trim2 10k
Rt1 level1 trim1 10k
Rt0 level0 trim0 10k

* COMPARATOR AND ITS LOAD
Xcore vdd_cmp 0 inp inn ibias pd gate_n rst_n latch_enable trim4 trim3 trim2 trim1 trim0 dec nbias sar_core
Xff clk dec 0 0 vdd_logic vdd_logic flop_q sky130_fd_sc_hd__dfxtp_1

* The output latch holds an arbitrary state at the operating point.
.nodeset v(dec)=0
* Long steps across the fast le and gate_n edges upset the output latch, so trtol = 1,
* reltol = 1e-4 and a 0.1 fF shunt on every node, as in the whole-ADC decks, and every
* transient runs at a 5 ns step limit (doc/failures/cmp-sr-latch-numerical-flip.md). Bypass
* stays off: it can land the output latch on the wrong state as le closes
* (doc/failures/whole-adc-bypass-latch.md).
.options klu method=gear trtol=1 reltol=1e-4 cshunt=1e-16 bypass=0
.save v(vdd_cmp) v(inn) v(dec) v(clk) v(flop_q) v(rst_n) v(gate_n) v(latch_enable) v(xcore.xcmp_latch_p) v(xcore.xcmp_latch_n)
+ v(xcore.xcmp_out_p) v(xcore.xcmp_out_n)

.control
op
set vdd_str = $&v(vdd_cmp)
set vref_str = $&v(inn)
setplot const
destroy all
let vv = $vdd_str
let vr = $vref_str
let half = vv/2
let high = 0.9*vv
let low = 0.1*vv
let first = 1

compose words values (-16) 0 15
let iw = 0
while iw < 3
  let word = words[iw]

  * two's complement bits onto the pins
  let code = word + 32*(word lt 0)
  let b4 = floor(code/16)
  let rest = code - 16*b4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let b1 = floor(rest/2)
  let b0 = rest - 2*b1
  let lv = b4*vv
  alter vt4 dc = $&lv
  let lv = b3*vv
  alter vt3 dc = $&lv
  let lv = b2*vv
  alter vt2 dc = $&lv
  let lv = b1*vv
  alter vt1 dc = $&lv
  let lv = b0*vv
  alter vt0 dc = $&lv

  * BISECTION: dec read while the output latch is still transparent
  let lo = -60e-3
  let hi = 60e-3
  let k = 0
  while k < 12
    let mid = (lo + hi)/2
    let vp = vr + mid
    alter vinp dc = $&vp
    tran 1n 1u 0 5n
    meas tran dq find v(dec) at=0.98u
    set dq_str = $&dq
    setplot const
    destroy all
    let dqv = $dq_str
    if dqv > half
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let trip = (lo + hi)/2
  let trip_mv = trip*1000
  let mag = abs(word)
  if word < 0
    echo "trip_mv_wm$&mag = $&trip_mv"
  else
    echo "trip_mv_w$&mag = $&trip_mv"
  end
  let bad = 0
  if abs(trip) > 59e-3
    let bad = 1
    echo "trip point not inside the search range, word $&word"
  end

  * TRIP +- 0.9 mV OVER THE WHOLE WINDOW
  let worst = 1e9
  let pol = 1
  while pol > -2
    let vp = vr + trip + pol*0.9e-3
    alter vinp dc = $&vp
    tran 1n 1.8u 0 5n
    meas tran rst_max max v(rst_n) from=0 to=1.8u
    if rst_max < high
      let bad = 1
      echo "no window opened, word $&word"
    else
      meas tran trst when v(rst_n)=$&half rise=1
      meas tran le_min min v(latch_enable) from=$&trst to=1.8u
      if le_min > low
        let bad = 1
        echo "le never fell, word $&word"
      else
        meas tran tle when v(latch_enable)=$&half fall=1 td=$&trst
        meas tran dec_end find v(dec) at=$&tle
        if pol > 0
          meas tran node_min min v(xcore.xcmp_latch_p) from=$&trst to=$&tle
          meas tran out_max max v(xcore.xcmp_out_p) from=$&trst to=$&tle
        else
          meas tran node_min min v(xcore.xcmp_latch_n) from=$&trst to=$&tle
          meas tran out_max max v(xcore.xcmp_out_n) from=$&trst to=$&tle
        end
        let right = (pol gt 0)*(dec_end gt high) + (pol lt 0)*(dec_end lt low)
        if right < 1
          let bad = 1
          echo "wrong or late decision, word $&word, polarity $&pol"
        else
          if node_min > half
            let bad = 1
            echo "latch node not settled, word $&word"
          else
            if out_max < high
              let bad = 1
              echo "output not settled, word $&word"
            else
              if pol > 0
                meas tran tnode when v(xcore.xcmp_latch_p)=$&half fall=1 td=$&trst
                meas tran tout when v(xcore.xcmp_out_p)=$&high rise=1 td=$&trst
              else
                meas tran tnode when v(xcore.xcmp_latch_n)=$&half fall=1 td=$&trst
                meas tran tout when v(xcore.xcmp_out_n)=$&high rise=1 td=$&trst
              end
              let tdec = tnode
              if tout > tnode
                let tdec = tout
              end
              let decision_ns = (tdec - trst)*1e9
              let eval_ns = (tle - trst)*1e9
              let slack_pol = eval_ns - decision_ns
              if slack_pol < worst
                let worst = slack_pol
              end
              if pol > 0
                if word < 0
                  echo "decision_pos_ns_wm$&mag = $&decision_ns"
                else
                  echo "decision_pos_ns_w$&mag = $&decision_ns"
                end
              else
                if word < 0
                  echo "decision_neg_ns_wm$&mag = $&decision_ns"
                else
                  echo "decision_neg_ns_w$&mag = $&decision_ns"
                end
              end
              if first > 0
                * both latch nodes at vdd at the end of precharge
                let tpe = trst - 2e-9
                meas tran la_pre find v(xcore.xcmp_latch_p) at=$&tpe
                meas tran lb_pre find v(xcore.xcmp_latch_n) at=$&tpe
                echo "latch_p_precharge_v = $&la_pre"
                echo "latch_n_precharge_v = $&lb_pre"
                echo "eval_window_ns = $&eval_ns"
                let first = 0
              end
            end
          end
        end
      end
    end
    set worst_str = $&worst
    set bad_str = $&bad
    set first_str = $&first
    setplot const
    destroy all
    let worst = $worst_str
    let bad = $bad_str
    let first = $first_str
    let pol = pol - 2
  end

  * HELD ZERO PAST THE NEXT CLOCK EDGE
  * X 300 mV and 1 mV below the trip point: dec must be 0 at le's fall, through the reset
  * and supply cut that follow, and in the flop after the next clk rise (2.55 us).
  let below = 300e-3
  while below > 0.5e-3
    let vp = vr + trip - below
    alter vinp dc = $&vp
    tran 1n 2.8u 0 5n
    meas tran trst when v(rst_n)=$&half rise=1
    meas tran tle when v(latch_enable)=$&half fall=1 td=$&trst
    meas tran tclk when v(clk)=$&half rise=1 td=$&tle
    meas tran dec_max max v(dec) from=$&tle to=2.8u
    let t_after = tclk + 0.2e-6
    meas tran q_after find v(flop_q) at=$&t_after
    let mv = below*1000
    if dec_max > half
      let bad = 1
      echo "dec lost its 0 after the window, word $&word, $&mv mV below the trip point"
    end
    if q_after > half
      let bad = 1
      echo "flop read 1 at the next clock edge, word $&word, $&mv mV below the trip point"
    end
    set bad_str = $&bad
    set below_str = $&below
    setplot const
    destroy all
    let bad = $bad_str
    let below = $below_str
    if below > 2e-3
      let below = 1e-3
    else
      let below = 0
    end
  end

  if bad > 0
    let worst = -9999
  end
  echo "slack_ns = $&worst"
  let iw = iw + 1
end
* RUN TIME
shell python3 $ROOT/tools/run_cpu.py --ancestor ngspice
.endc
.end
