# Front end: a read whose window ended without a decision

In the 20-sample `trim` run at typical (schematic blocks, kit cells from their extracted layouts,
Gear, 20 ns step limit), four samples had a read that ran to the end of the window with neither
side of the output latch set, so dec kept the value of the read before. Sample 2 read 0 at word 0
with vin 0.11 mV above vref, where its trip lies at -0.19 mV; the bracket check then sent the
search to its whole windows (22 transients instead of 15).

Cause: numerical. A read of the same input at a 2 ns step limit decided 1 within the window.
Implicit integration with steps much longer than the latch's regeneration time can hold the
cross-coupled pair on its balance point; the tie of the inputs in front-end-input-tie.md is the
extreme case.

Fix: the simulated die (tools/trim.py, NgspiceDevice) reads again at a 2 ns step limit when a
transient reaches the end of the window without a decision, and the bench prints how many reads
it took again (reads_again_at_2ns) and how many stayed undecided (reads_undecided). Sample 2
then trims to word 0 in 15 transients, one of them at 2 ns.
