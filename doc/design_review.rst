Design review
=============

We reviewed the plan before the first circuit existed (R1 to R8, by hand calculation only),
and a second reading of the plan added S1. The first landed circuit was then reviewed with
its failing conversions re-run and read edge by edge (D1 to D8). Each line below gives the
failing case, its severity, the fix, and the test or run that covers it. Unless a line says
otherwise, figures come from the signoff run that the README's results table names.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 25 20 13

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
     - State
   * - R1
     - One-sided binary trim capacitors give 3.6 mV steps at 35 mV of range, and the load
       changes 2.4 times with the word
     - trim rows missed, decision time moves with the word
     - 31 graded elements, each steered between integ_p and integ_n (constant load), decoded
       from the word; sizes fitted from an all-32-word sweep (tools/gen_cmp_trim.py)
     - ``trim_sweep`` (trim_step, trim_range at typical; steps at slow and fast printed);
       ``cmp_resolve`` at words -16, 0 and +15
     - closed: on the drawn core, with every kit cell extracted, trim_step reads 2.486 mV and trim_range 36.17 mV; the step margin is inside the scatter of single trip reads (doc/failures/trim-step-refit.md), so a change in the front end needs the sweep again
   * - R2
     - A die with +40 mV offset pins the search at +15 and passes trim with about 5 mV left
     - bad dies shipped
     - trim fails (non-zero exit) when the residual exceeds 1 LSB or the search ends at -16
       or +15 without a sign change
     - tests/test_trim.py: planted offsets of either sign inside the range, plus and minus
       (range + 5 mV), a residual over 1 LSB, a missing and a garbled reading
     - closed
   * - R3
     - A die with 30 mV untrimmed offset, trimmed at 27 C, keeps about 4.3 mV at 70 C
     - trimmed offset over 1 LSB when hot
     - untrimmed sigma budgeted at 4 mV or less (input pair W·L = 24 um2); the drift is stated
       in the datasheet
     - ``trim`` bench: offset_untrimmed_sigma and offset_trimmed_corners printed
     - closed: untrimmed sigma and the corner offsets are printed, the dies trimmed at 27 C stay within 1 LSB at slow and fast, and doc/datasheet.md states the drift
   * - R4
     - Slow corner, code 480 sampled after code 32: the switch's PMOS is off and a long-L
       NMOS gives about 24 LSB of error
     - dc_codes missed at slow
     - NMOS W/L 67 and a low-Vt PMOS; Ron at most 10 kohm over the input range at slow;
       ``convert`` starts every conversion with X at the far end
     - ``switch`` (switch_ron at slow, switch_leakage at fast); ``convert`` at slow and fast
     - closed: the switch rows are met, and dc_codes is met at all three corners with X starting at the far end
   * - R5
     - pd = 1 with the clock running: the registers keep toggling, and an opened mirror diode
       leaves the bias source with no DC path
     - pd current far over its figure, false operating point
     - kit clock gate at the clock root enabled by synchronised NOT pd; pd opens the ibias pin
       and clamps nbias; the bench's bias source is a PMOS mirror with real compliance; power
       counts the ibias pin
     - ``pd_current`` with the clock running (project row pd_current at typical, fast
       printed); ``function`` starts in pd and converts after release
     - closed: pd_current row met at typical, fast printed, and stated in doc/datasheet.md
   * - R6
     - PMOS reset devices on an active-high rst would be off in precharge and on in evaluation
     - every code 0 or 511
     - the signal is rst_n, low in idle and precharge, high in evaluation, low again after le
       falls
     - ``cmp_resolve`` prints latch_p_precharge_v and latch_n_precharge_v (both at vdd);
       function_typical
     - closed on the drawn core
   * - R7
     - With start held high the counter restarts at cycle 15, giving 75 us a conversion
     - 7 % power error, wrong rate
     - 4-bit cycle counter that wraps at 16; start is examined only at the wrap
     - ``power`` withholds its figure unless conversions are exactly 80 us apart; the ``logic``
       bench checks 80 us between conversions with start held high (logic_bench), and the
       planted fault logic_restart_before_wrap (70 us) must fail it
     - closed
   * - R8
     - 24 whole-ADC conversions with kit-cell logic plus 60 trim samples overrun the CI budget
     - CI over 60 minutes
     - step limits set on every deck; trim and trim_sweep on the front end in one ngspice
       session a sample; power over one settling and one measured conversion
     - CPU time per bench in the README
     - closed: the clean-clone ``.ci/run`` of 344ebeb took 21.2 minutes on eight cores, 230 CPU-minutes of simulation; the conversion's own CPU time stays open under D6
   * - S1
     - At slow, a switch with 50 kohm at VDD/2 lags a full-scale tone by an input-dependent
       time, about -45 dB of distortion that a model sampling vin exactly would not show
     - SNDR over-stated by the model
     - Ron held to 10 kohm or less over 0.045 to 0.855 V at slow (project row switch_ron),
       leakage under its 150 pA row; the model must apply the switch's measured tau(vin)
     - ``switch`` (switch_ron, switch_leakage); ``model`` (sndr at slow, 10 samples) with
       tau(vin) from sar_switch's Ron measured in the bench's own block simulations
     - closed: the model samples through (rsrc + Ron(vin))·C_top with Ron(vin) from the run's
       block simulation (model/caudal_sar.sv, tools/model_params.py)
   * - D1
     - Typical, code 64: the kit transparent latch behind the comparator jumps from 0 to 1
       after le falls, 3 ns before the reset, and the code reads 257
     - gross code errors, wrong trim reads
     - an le-gated set/reset latch of kit NAND2 cells replaces the transparent latch and its
       dummy (spice/sar_cmp.spice); each buffer drives one NAND2 input
     - ``cmp_resolve`` holds its flop's 0 past the next clock edge with X 300 mV and 1 mV
       below the trip point at words -16, 0 and +15, every corner (a failure sets the slack to
       -9999); the D2 reference
     - closed on the drawn core; the plain kit NAND2 cells of the schematic needed the comparator decks' numerical settings (doc/failures/cmp-sr-latch-numerical-flip.md)
   * - D2
     - The controller's kit flip-flops lose state in the whole-ADC transient (counter restarts,
       clock gate opens a cycle early)
     - conversions that do not finish, wrong codes
     - ``function`` and ``convert`` run the synthesised controller in Icarus through d_cosim,
       its outputs driving the analog blocks through kit-cell drivers; ``power`` and
       ``pd_current`` keep the kit-cell logic and assert the code and the 80 us period
     - ``convert`` and ``function`` equal to the reference record; the power bench's
       assertions
     - closed: function and convert run the controller in d_cosim; the kit-cell controller, now simulated from its cells' extracted layouts, converted code 341 at a 2 ns limit in the reference, and power withholds its figure on a wrong code or period
   * - D3
     - The trim search takes single reads and reads one end of each bracket, so one misread
       passes a die on a word eight steps off
     - trimmed offsets of many LSB reported as passes
     - both ends of every bracket read; majority of three in the word search; the bracket
       around vref must span 0.5 to 2 nominal steps, else one retry, then a failure
     - tests/test_trim.py: a device that misreads one 0 as 1, a seeded noisy device at
       150 uV rms, the bracket-gap check
     - closed
   * - D4
     - The typical trimmed offset is the procedure's own residual, which D3 can fake; a die that
       fails trim is printed as a trimmed offset
     - the only limited offset row cannot see a wrong word
     - the ``trim`` bench re-measures the chosen word with an independent two-sided bracket; a
       failed trim prints trim_passed = 0 and a figure that fails the row
     - ``trim`` (offset_trimmed at typical, 20 samples); tests/test_trim_bench.py
     - closed
   * - D5
     - Code 341 read 343 between runs that differed only in solver settings; the whole-ADC decks
       had no reference
     - numerical uncertainty as large as the limits
     - reference conversions at a 2 ns step limit (``make reference``), recorded; CI's codes
       must equal them
     - doc/reference_codes.md; project row reference_agree on ``function`` and ``convert``
     - closed: doc/reference_codes.md records 27 conversions at a 2 ns step limit, all within 1 LSB of the transfer and with no wrong decision, and CI's rows reference_convert and reference_function hold every code to it. CI runs the same decks at a 20 ns limit with reltol 1e-4, after a flip of the output latch at the default reltol was traced (doc/failures/cmp-output-latch-long-step.md)
   * - D6
     - The signoff run took 67 minutes on 8 cores; trim sweeps ran within 2 minutes of their
       30-minute limit
     - CI over its budget
     - d_cosim controller; shorter front-end reads with no repeated operating points
     - run-time table in the README, measured side by side against 58870f6
     - open: side by side, a conversion costs 0.6 of its CPU time at 58870f6 (2.8 against 4.7 CPU-minutes), not a third; a trim sweep and a trim sample ran at 0.35 and 0.49 to 0.56 of theirs (signoff/pending, conversion_time)
   * - D7
     - Every kit cell was simulated from the kit's netlist, with no junction areas or wiring
     - schematics not simulated as the specification requires
     - a [[cell]] entry with parasitics = "c" for every kit cell used (tools/kit_cells.py checks
       the list in ``make test``); the drawn core is simulated from its own extraction
     - the run's cells.spice files
     - closed: sar_delay is an included level like the controller, so its kit cells reach every run extracted, as do the drawn core's and the bench drivers'
   * - D8
     - The review table and failure notes lived under docs/ instead of doc/
     - documents not where the specification puts them
     - documents moved to doc/; this table is doc/design_review.rst
     - this file
     - closed
