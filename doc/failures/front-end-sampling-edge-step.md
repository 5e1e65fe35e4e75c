# Front end: trip points moved with the time step across the sampling edge

With the set/reset output latch and the kit cells taken from their extracted layouts, the
front end's trip points under the earlier read settings (Gear, 20 ns step limit, smp falling at
0.3 us, the window at 0.5 us, dec read at 2.9 us) were 0.12 to 0.21 mV away from a 1 ns
reference (schematic blocks, extracted kit cells, typical, no mismatch):

| read | word 0 | word -16 | word +15 |
|---|---|---|---|
| reference: 1 ns step limit, smp at 0.3 us, window at 0.5 us, read at 2.9 us | -1.920 | +36.668 | -38.175 |
| earlier settings: 20 ns, same timing | -2.129 | +36.552 | -38.334 |
| 20 ns, smp at 20 ns, window at 60 ns, read stopped at the latch's decision | -2.142 | +36.533 | -38.422 |
| as above, ramp corners at 22.5 and 23.5 ns (CI's trim read) | -1.923 | +36.727 | -38.209 |
| 10 ns, with the ramp corners (CI's sweep read) | -1.929 | +36.665 | -38.165 |
| 50 ns, with the ramp corners | -2.085 | +36.846 | -38.453 |
| 20 ns, corners every 1 ns, bypass | -2.023 | +36.840 | -38.340 |
| 20 ns, corners every 1 ns, reltol 2e-3 and bypass | -1.935 | +36.808 | -38.059 |

(mV from vref, bisected to 10 uV; the 20 ns, corner and early-stop rows are tools/trim.py's
NgspiceDevice on benches/front_end.cir.)

Cause: numerical. Extra time points from 20 to 30 ns alone (the sampling switch opening) moved
word 0 to -1.945 mV, and extra points from 60 to 190 ns (clock edge, precharge) or 25 to 35 ns
moved nothing: steps taken across the switch's turn-off misplace its channel charge on X. The
same settings with a 1 ns limit and the short timing read -1.917 mV, so the shorter lead-in and
the early stop change nothing at this resolution. Decisions near a trip are not monotonic in vin
over about 40 uV (deterministic, independent of the previous read), which sets the agreement
that can be expected.

Fix: the smp source's falling ramp carries corners at 22.5 and 23.5 ns on its own straight line
(benches/front_end.cir), which hold the time step short while the switch opens; the step limit
stays at 20 ns, needed while the comparator integrates (50 ns moved trips by 0.17 to 0.28 mV).
The read agrees with the reference within 0.06 mV at words 0, -16 and +15 at 20 ns and within
0.01 mV at 10 ns. At 20 ns some decisions still flip back and forth near a trip, over up to
0.12 mV (trim-step-refit.md), so the sweep, whose steps are differences of trips, reads at
10 ns. Looser tolerances (reltol 2e-3, bypass) were tried and rejected at 0.14 to 0.17 mV.
Checked at typical only.
