Design review
=============

We reviewed the plan before the first circuit existed (R1 to R8, by hand calculation only),
and a second reading of the plan added S1. The first landed circuit was then reviewed with
its failing conversions re-run and read edge by edge (D1 to D8). The ADC that first met every
row was reviewed by reading and by seeded scripts (E1 to E7), and the plan for the drawn macro
by reading and arithmetic (M1 to M5). Each line below gives the failing case, its severity,
the fix, and the test or run that covers it. Unless a line says otherwise, figures come from
the signoff runs that the README's results table names.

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
   * - E1
     - The trim procedure's defaults (20 uV bisection, 40 uV guard) fail 117 of 200 good dies
       once 110 uV rms of comparator noise is in the reads
     - good dies rejected on the tester
     - defaults of ``trim()`` and the command line: 50 uV resolution, read noise 150 uV rms
       (``--noise``), guard three times the read noise (450 uV), majority of three reads
     - tests/test_trim.py calls the defaults on 200 seeded noisy dies at 0, 110 and 150 uV rms
       and prints the counts
     - closed: no good die fails at any of the three levels and none passes more than one word
       off (0, 2 and 3 pass one word off); the old defaults fail 137 and 140 of the same dies
       at 110 and 150 uV
   * - E2
     - start within a few tenths of a nanosecond of the gated-clock edge that ends cycle 15
       splits go: the counter starts and the register, smp and done do not
     - about one conversion in 10^4 from the last result, with done high through it
     - start through two flip-flops on the gated clock, cleared in pd; go from the second; the
       flow's constraints take start as asynchronous (false path into the first flop)
     - ``logic`` (48 start rises at seeded phases, a third within 1 ns after and a third within
       1 ns before a rising edge); tests/test_logic_reset.py checks the synchroniser's netlist
     - closed: the bench reads 0 failures over 936 codes; the RTL without the synchroniser
       fails it 84 times and a one-flop synchroniser 72 times; reset test and pd_current met;
       flow slack unchanged (0.593 ns slow, 0.108 ns fast); start's latency is in
       doc/datasheet.md (doc/failures/logic-start-unsynchronised.md)
   * - E3
     - X's only wiring term is a 20 fF estimate, where the array's straps alone carry about
       115 fF; the gain rises 1.1 LSB per 100 fF at code 480
     - dc_codes at fast code 480 could read 482 or 483 on silicon
     - the DAC drawn (layout/sar_dac.tcl) and simulated extracted in every bench; the shunt
       refit on the extracted array to the old gain
     - ``dac_weights`` in signoff/sar_dac.toml (DNL of 20 samples, X's wiring printed);
       ``convert`` (dc_codes, model_agree) with the DAC extracted
     - closed: X's extracted wiring is 249.5 fF, of which 133.9 fF to vss and 115.7 fF from
       each unit's contact to its own plate, which steps with the unit and is part of its
       weight; the shunt is 502.1 Cu and the gain moved under 0.1 LSB at code 480 at every
       corner (doc/failures/dac-shunt-refit.md); DNL 0.25 LSB worst of 20 samples; the
       2 ns reference rerun on the drawn front end read the same 27 codes as on the schematic
       (doc/reference_codes.md)
   * - E4
     - The README's run-time table sums wall times of runs that shared eight cores and calls
       them CPU times
     - CI's budget misread by about half
     - every run prints its processes' own CPU time (tools/run_cpu.py, user and system from
       the kernel); each configuration's wall time and the core count kept apart
       (tools/signoff_all.sh)
     - the README's run-time table, written by tools/results_table.py from one clean-clone run
     - closed
   * - E5
     - The model leaves out the bend of the comparator input's charge on X, 0.31 to 0.41 LSB
       at codes 32 and 480
     - the datasheet's INL understated; model_agree at its 1 LSB limit
     - the model keeps the charge on X at every plate move with the bend table that its block
       simulations measure at the run's corner (model/input_charge.cir)
     - ``make transitions``: the inputs of four code transitions bisected on the transistors
       and on the model (doc/transitions.md)
     - closed: the four transitions on the transistors lie within 0.25 LSB of the model's
       (worst -0.242 LSB at 255 to 256, doc/transitions.md, typical, DAC, switch and core
       extracted); the model's INL with the bend is -0.05 to +0.89 LSB at typical
       (doc/model_linearity.md, doc/failures/model-input-charge.md)
   * - E6
     - layout/sar_core.tcl reads the netlist and routes by a channel algorithm; integ_p and
       integ_n differ by 1.6 fF and nbias couples 1.09 fF into integ_n against 0.28 fF into
       integ_p
     - systematic offset spent from the trim range; a layout nobody drew
     - the core redrawn by intent, each net by name, matched nodes routed as mirror images
     - sar_core.toml DRC, LVS and noise; the matched pairs' capacitances side by side
     - open: the core's redraw is the next step; the DAC and switch scripts drawn here read no
       netlist and route nothing
   * - E7
     - With bypass on, the power deck on a copy of the top level with split supplies read
       codes 255 and 251
     - any change to the matrix can flip a code that CI does not see
     - no bypass in any deck where a latch closes (function, convert, power, cmp_resolve, the
       front end); the power deck runs on the split copy and its codes must equal the reference
     - project row reference_power; the rerun at 015a38e (doc/failures/whole-adc-bypass-latch.md)
     - closed: at 015a38e the split copy read 255 and 251 with bypass and 255 twice without it
       (1.0815 uW, the figure of the unsplit deck); with the DAC and switch drawn the split
       copy needed ngspice's sparse solver in place of KLU to finish
       (doc/failures/power-deck-klu-split-supplies.md)
   * - M1
     - CTS puts a root buffer on clk, which toggles in power-down once the routed netlist is in
       the pd_current bench
     - pd current about 38 nA against 20 nA
     - the clock tree starts at the clock gate's output; the routed netlist checked for cells
       on clk
     - ``pd_current`` on the routed netlist
     - open: the routed controller enters the transistor benches in the next step
   * - M2
     - Zero-volt sources for the power split inside spice/caudal_sar.spice would fail the
       macro's LVS
     - no LVS of the macro
     - the power deck simulates a copy written by tools/split_supplies.py;
       spice/caudal_sar.spice stays free of sources
     - tests/test_split_supplies.py (the copy equals the top level apart from its sources);
       ``power`` prints each block's share
     - closed for the split; the macro's LVS on the unchanged netlist comes with the top level
   * - M3
     - At Magic's stated 2 to 3 minutes per 256 MIM units, the DAC's extraction would add 8 to
       12 minutes before every whole-ADC bench, and the configurations ran one after another
     - CI past 30 minutes
     - Magic timed on the drawn array first; one ring of unit dummies and the rest of the shunt
       in 52 strips (665 MIM devices); the configurations started at once, the longest first
     - the README's run-time table: each configuration's wall time and the longest chain
     - closed: Magic extracted a 612-unit trial array in 2.2 s and signoff's whole DAC check
       takes under a minute, so the chain is the slowest whole-ADC run; CI's wall time is in
       the README. CI itself is still over 30 minutes (54.4 at d30788f: signoff/pending,
       ci_time, doc/failures/ci-time-30-minutes.md)
   * - M4
     - The flow sizes the controller's die by utilisation and places pins freely, so fixed
       segments in the top level end on nothing after any RTL change
     - the macro's LVS breaks with every synthesis
     - DIE_AREA, CORE_AREA and a pin-constraints file in the flow's configuration
     - the macro's LVS after a change to the RTL
     - open: the top level is drawn in a later step
   * - M5
     - The LEF obstructs only the layers drawn, so metal5 can be routed over X's metal4 straps
       (9.2 fF from one crossing wire, 0.46 LSB for each of its edges)
     - codes moved by the integrator's routing
     - the LEF obstructs every routing layer, metal5 included, over the analog blocks; the
       datasheet states the keep-out
     - the LEF's OBS on met5
     - open: the LEF comes with the top level in a later step
