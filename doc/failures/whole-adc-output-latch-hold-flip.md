# Whole ADC: the output latch flipped in its hold state at one crossing, 20 ns step limit

`make crossings` on the drawn front end (doc/crossings.md, commit 35406df) read code 335 for
341 in the function bench at ff_1v98_70c_passives_high (ff, 1.98 V, 70 C, res and cap high),
with one wrong decision: in the fifth window X stood 11 mV above vref and bit 4 came out 0. The
same bench at that crossing at a 2 ns step limit (`signoff sim
crossings/caudal_sar_crossings.toml function --corner ff_1v98_70c_passives_high --samples 0
--at tmax=2e-9`) read 341 with no wrong decision; at 344ebeb, before the DAC and the switch
were drawn, the 20 ns run had read 341 too.

The deck of that run, rerun with the same start-up file and more nodes saved (it prints no
code, only the waveforms), lost the fifth decision in the same way. The fifth window decided
right: the comparator's out_p rose, set_n fell and dec rose to 1.98, and le fell at 63.857 us
with dec at 1.98 and both set_n and reset_n back at 1.98, the latch holding. At 64.0014 us,
with no input of the latch moving (set_n 1.98, reset_n 1.98, le 0, the comparator's out_p at
1.98 and out_n at 0), dec fell to 0.60 V in one 0.5 ns step and went on to 0 V; the controller
took 0 at the next clock edge, with dec still at 0 V when clk rose at 65.5 us, and X stayed
above vref for the rest of the conversion. A kit NAND2 pair whose inputs are both high cannot
leave its state in silicon; Newton found the other state in that step, as with the kit latches
of doc/failures/cmp-output-latch-lost-state.md and logic-flops-transistor-level.md.

Cause: numerical, at the whole-ADC decks' 20 ns step limit with reltol 1e-4 and the default
trtol. The run with a 2 ns limit holds the state. Rerunning the unchanged deck without
signoff's start-up file (which sets ngbehavior=hsa) read 341: the flip depends on the step
sequence, not on the circuit.

Where it stands: CI's convert, function and power decks hold every code to the 2 ns reference
at the three sign-off corners (reference_convert, reference_function, reference_power), so a
flip there fails CI. The crossings run outside CI at 20 ns and listed this one as a miss. The
comparator decks already run with trtol=1 for this reason; giving the whole-ADC decks the same
would change their step sequence, so it needs new 2 ns reference runs, and about doubles their
time steps, against a CI that is already over its time (doc/failures/ci-time-30-minutes.md).
