# CI over its 30 minutes on eight cores

CI is aimed at 30 minutes of wall time on eight cores (review M3). With the DAC and the switch
drawn and bypass off in every deck where a latch closes (review E7), it takes close to twice that.

## Attempts
1. ef0d258: the four configurations started at once, the longest first (tools/signoff_all.sh),
   the drawn blocks' extractions in seconds. 71.5 minutes of wall time, 390 CPU-minutes of
   simulation without the power run, which signoff stopped at its 30-minute limit; for about
   40 minutes the machine also ran nine 2 ns reference conversions.
2. The queue, read from that run's folders: signoff starts a configuration's runs in the order
   of its rows, the locked rows first, eight at a time (pd_current, whose bench comes fourth in
   signoff/caudal_sar.toml but whose row is one of the project's, began last). The power row is
   third, behind function and dc_codes' 24 conversions, so the power run, the longest single
   run, began 38 minutes in; the locked rows' order is not the project's to change, and with
   the work spread over eight cores the order would move the end by a few minutes at most (an
   estimate from the runs' CPU times, not tried).
3. d30788f: the power deck on ngspice's sparse solver in place of KLU, which on the split-supply
   copy had needed 34 Newton iterations a time point (doc/failures/power-deck-klu-split-
   supplies.md): the power run finished in 28 CPU-minutes where it had been stopped at 30 wall
   minutes. The clean-clone `.ci/run` with an empty HOME passed in 54.4 minutes (caudal_sar.toml
   53.6), 399 CPU-minutes of simulation: convert 182, trim 79, trim_sweep 34, cmp_resolve 29,
   power 28, model 23, the rest 24. The power run began 23 minutes in and ended last, 52
   minutes in; the faults took the last two.

## Cause
The work itself, measured on this machine:
- One whole-ADC conversion (convert, typical, code 255, 20 ns step limit, the CI run's deck run
  by hand with one thread) takes 175 CPU-seconds of ngspice on an otherwise idle machine:
  13,805 accepted and 4,193 rejected time points, 59,308 Newton iterations, 116 of its 165
  seconds of analysis in device evaluation. About half the points of a decision cycle fall
  within 100 ns of the clock's two edges (about 270 and 300 in the cycle from 45 to 50 us),
  where the steps fall to a few picoseconds. The controller runs in
  Icarus; the deck has 688 MOSFETs, 428 of them in the extracted sar_core, and about 360 of
  those are the trim word's thermometer decoder (73 kit cells) and its switches, which hold
  still through every conversion but are evaluated at every iteration without bypass.
- Eight runs at once are each about 1.5 times slower than one beside a single other run (the
  same 18 us deck: 21.2 s of analysis, 26.6 to 37.4 s with eight at once, mean 32.5 s): the
  eight virtual cores give about five cores' worth of ngspice.
- The rows fix the number of runs: 24 conversions (dc_codes, model_agree), 61 trims
  (offset_trimmed at three corners with 20 samples, and the nominal die), 11 model runs (sndr
  at slow with 10 samples, sndr_typical), 3 trim sweeps, 3 cmp_resolve runs and the power run,
  which alone takes about 12 CPU-minutes of ngspice for its two conversions with the
  controller as kit cells (28 in CI).
The 399 CPU-minutes of CI are about 260 of one core running alone, so about 50 minutes of this
machine however the runs are ordered.

## What would fix it
Fewer devices evaluated at each step of the front-end decks. The trim decoder is more than half
of the MOSFETs in every front-end deck and every whole-ADC deck whose controller runs in
Icarus, and does nothing between trims; a trim array whose word drives its switches without a
decoder of kit cells, or one with far fewer gates, would take about half of the device
evaluation, which is about 70 % of a run, out of every such deck (an estimate from the device
counts, not a measurement). That is a change to the drawn core, whose redraw by intent (review
E6) is the next step; until then ci_time stays in signoff/pending.
