# Power deck: KLU on the split-supply copy needed 34 Newton iterations a time point

The power deck runs on the copy of the top level whose blocks draw their supply through
zero-volt sources (tools/split_supplies.py). In the clean-clone CI run at ef0d258 signoff
stopped it at its 30-minute limit, and run alone it had used 25.7 CPU-minutes without
finishing; at 015a38e, with the DAC and the switch still schematics, it had taken 19.5.

The deck of that CI run, copied and cut to its first 0.15 us (power-down held, no clock edge),
with `rusage all` after the transient, run by hand with one thread and without signoff's
start-up file (which adds ngbehavior=hsa), on this machine beside other runs:

| deck | solver | transient iterations | time points (rejected) | analysis |
|---|---|---|---|---|
| split copy | KLU | 11,507 | 256 (82) | 150 s |
| split copy, abstol 1e-10 | KLU | 1,534 | 41 (9) | 11.6 s |
| same blocks, supplies not split | KLU | 30 | 16 (0) | 0.9 s |
| split copy | ngspice's sparse | 30 | 16 (0) | 1.0 s |

Cause: numerical. With the six zero-volt branches in series with the block supplies, ngspice's
KLU path reuses its factorisation's pivots from one iteration to the next, and its solves were
not accurate enough for Newton to meet reltol 1e-4 and abstol on those branch currents, which
are nanoamperes in power-down: 34 iterations a time point, and ten times as many points. The
same circuit with its supplies joined, or the same copy with the sparse solver, needs 2. The
whole-ADC and comparator decks without series supply branches showed no such thing (convert:
3.3 iterations a point; cmp_resolve, KLU against sparse on one read: 3,778 against 3,780
iterations).

Fix: the power deck leaves out `klu` (benches/power.sp); the tolerances stay as they were. The
whole deck then ran in 745 CPU-seconds of ngspice (13,092 accepted and 4,179 rejected points,
78,646 iterations), read code 255 in both conversions, equal to the 2 ns reference, 80 us apart,
and 1.1295 uW: 1.0390 from vdd and 0.0905 at the bias pin; DAC drivers 0.4375, controller
0.3436, core 0.1551, window timer 0.1018 (sar_core, sar_dac and sar_switch extracted, the deck
of ef0d258 with only its solver changed).

In the clean-clone CI run at d30788f, with signoff's own settings and beside the other runs,
the power deck read 255 twice and 1.1303 uW in 28 CPU-minutes.
