# Design review table

The plan was reviewed before the first circuit, by hand calculation only (R1 to R8), and a
second reading of the plan added S1. Each line gives the failing case, how severe it is, what
the design does about it, and the test or run that shows it. Figures are from the schematic and
come from the signoff run that the README's results table names, unless a line says otherwise.

| id | failing case | severity | fix | shown by | state |
|---|---|---|---|---|---|
| R1 | One-sided binary trim caps give 3.6 mV steps at 35 mV of range, and the load changes 2.4 times with the word | trim rows missed, decision time moves with the word | 31 graded elements, each steered between integ_p and integ_n (constant load), decoded from the word; sizes fitted from an all-32-word sweep (tools/gen_cmp_trim.py) | `trim_sweep` (trim_step, trim_range at typical; steps at slow and fast printed); `cmp_resolve` at words -16, 0, +15 | open: trim_range is met and cmp_resolve holds at all three words, but trim_step reads 3.83 mV at the -16 end of the Gear sweep and the elements need refitting (pending) |
| R2 | A die with +40 mV offset pins the search at +15 and passes trim with about 5 mV left | bad dies shipped | trim fails (non-zero exit) when the residual exceeds 1 LSB or the search ends at -16 or +15 without a sign change | tests/test_trim.py: `test_beyond_positive_end_fails`, `test_beyond_negative_end_fails`, `test_residual_over_one_lsb_fails`, `test_offset_found` (both signs, just inside the range), `test_missing_reading_fails`, `test_garbled_reading_fails` | closed |
| R3 | A die with 30 mV untrimmed offset, trimmed at 27 C, keeps about 4.3 mV at 70 C | trimmed offset over 1 LSB at hot | untrimmed sigma budgeted at 4 mV or less (input pair W·L = 24 um2); the drift goes in the datasheet | `trim` bench: offset_untrimmed_sigma and offset_trimmed_corners printed | open: the corner offsets after trim are far larger than this drift (offset_trimmed pending), and the datasheet line is not written yet |
| R4 | Slow corner, code 480 sampled after code 32: the switch's PMOS is off and a long-L NMOS gives about 24 LSB of error | dc_codes missed at slow | NMOS W/L 67 and a low-Vt PMOS; Ron at most 10 kohm over the input range at slow (S1 tightens the plan's 50 kohm); `convert` starts every conversion with X at the far end | `switch` bench (switch_ron at slow, switch_leakage at fast); `convert` at slow and fast | switch closed; dc_codes open (pending): codes 32 and 480 convert within 2 LSB at slow after the shunt correction, but other conversions still take wrong decisions |
| R5 | pd = 1 with the clock running: the registers keep toggling, and an opened mirror diode leaves the bias source with no DC path | pd current far over its figure, false operating point | kit clock gate at the clock root enabled by synchronised NOT pd; pd opens the ibias pin and clamps nbias; the bench's bias source is a PMOS mirror with real compliance; power counts the ibias pin | `pd_current` bench (clock running): 7.1 nA at typical in a `signoff sim` run, not run by signoff since it has no row (pending); `function` starts in pd and converts after release (met) | half closed |
| R6 | PMOS reset devices on an active-high rst would be off in precharge and on in evaluation | every code 0 or 511 | the signal is rst_n, low in idle and precharge, high in evaluation, low again after le falls | `cmp_resolve` prints latch_p_precharge_v and latch_n_precharge_v (both at vdd); `function_typical` | closed on the schematic |
| R7 | With start held high the counter restarts at cycle 15, giving 75 us a conversion | 7 % power error, wrong rate | 4-bit cycle counter that wraps at 16; start is examined only at the wrap | `power` bench asserts 80 us between done edges (period_us); the logic bench is not built yet | half closed: the logic bench is pending |
| R8 | 24 whole-ADC conversions with kit-cell logic plus 60 trim samples overrun the CI budget | CI over 60 min | tstep and tmax set on every whole-ADC deck; trim and trim_sweep run on the front end in one ngspice session a sample; power over one settling and one measured conversion | CPU time per bench in the README | see the README |
| S1 | At slow, a switch with 50 kohm at VDD/2 lags a 6.22 kHz full-scale tone by an input-dependent time, giving about -45 dB of distortion that a model sampling vin exactly would not show | SNDR over-stated by the model | Ron held to 10 kohm or less over 0.045 to 0.855 V at slow (project row switch_ron), leakage kept under its 150 pA row; the model must apply the switch's measured tau(vin) to its sampled input | `switch` bench (switch_ron, switch_leakage) | switch part closed; the model part is not built yet (pending) |
