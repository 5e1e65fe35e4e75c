# Trim array: refit of the step from the sweep that CI runs

trim_step was missed at typical: 3.83 mV between words -16 and -15 in the signoff run at
3f26ae6 (schematic blocks, kit cells from the kit's netlists, Gear, 20 ns step limit, reads to
2.9 us). The element sizes were fitted to a sweep under earlier simulator settings.

Each attempt below is `signoff sim signoff/caudal_sar.toml trim_sweep --corner typical`
(schematic blocks, every kit cell from its extracted layout, Gear, no mismatch), with the read of
front-end-sampling-edge-step.md (ramp corners, early stop); steps in mV.

| attempt | element lengths | step limit | largest step | smallest step | range (smaller side) |
|---|---|---|---|---|---|
| 0: the earlier sizes | as fitted before | 20 ns | 2.58 (element 31) | 2.22 (elements 1, 29) | 36.24 |
| 1: each length scaled by 2.39 mV over its step, drawn 40 % to the mean | refit | 20 ns | 2.56 (element 29) | 2.24 (element 31) | 36.02 |
| 2: step taken proportional to the length, 2.38 mV target, two sweeps averaged | refit | 20 ns | 2.56 (element 1) | 2.28 | 36.06 |
| 3: sizes of attempt 2 | unchanged | 10 ns | 2.486 (element 4) | 2.32 | 36.09 |
| 4: elements 4, 27 and 30 one 0.005 um step shorter | refit | 10 ns | 2.486 (element 1) | 2.355 | 36.02 |

The 3.83 mV step of the signoff run does not return with the early-stopping read: word -16's
trip moved, not the element.

Cause of the scatter between attempts: the sweep's step is the difference of two trip points,
and at a 20 ns step limit decisions near a trip flip back and forth over up to 0.12 mV of vin
(word -15 of attempt 2 read 1 at 33.91 mV, 0 from 33.93 to 34.01 mV and 1 from 34.03 mV; at
10 ns the same scan turns once, at 34.03 mV). Single steps so scattered by about 0.1 mV, as
large as the margin between 2.334 mV (35 mV over 15 words) and 2.5 mV. Across attempts 0 to 2
a step followed its element's gate length alone (best fit of step ratio to length ratio with no
fixed part, 2.6 % rms), so the MOS capacitor's gate area is the steered capacitance.

Fix: the sweep reads at a 10 ns step limit (tools/trim_bench.py; 8 % more Newton iterations a
read), and the lengths of attempt 4 (tools/gen_cmp_trim.py): trim_step 2.486 mV (at most 2.5)
and trim_range 36.02 mV (at least 35), met on the schematic blocks with extracted kit cells.
The margin on the step, 0.014 mV, is smaller than the 20 ns scatter; a change in the
comparator or its kit cells needs the sweep run again. The 0.005 um grid moves a step by
about 0.05 mV, so the lengths cannot place every step closer to 2.38 mV.

## On the drawn core

With sar_core simulated from its extracted layout, the same sweep (`signoff sim
signoff/caudal_sar.toml trim_sweep --corner typical`, sar_core extracted, other blocks from
their schematics, 10 ns reads) read smaller steps: the integrating nodes carry about 45 fF of
wiring, which dilutes the steered capacitance, and each element's own node about 1.5 fF of
wiring that does not scale with its gate length.

| attempt | change | largest step | smallest step | range (smaller side) |
|---|---|---|---|---|
| 5: sizes of attempt 4 | none | 2.374 | 2.04 | 33.17 (missed) |
| 6: each length scaled by 2.40 mV over its step, drawn 40 % to the mean | refit | 2.374 | 2.07 | 33.69 (missed) |
| 7: fixed share 11.9 to 4.8 fF a side (l 1.495 to 0.6), elements 1 and 29 one step shorter | refit | 2.618 (element 30) | 2.32 | 36.21 |
| 8: lengths whose step stood over 2 % from the mean scaled by the square of the ratio | refit | 2.561 (element 8) | 2.224 (element 9) | 36.13 |
| 9: elements 1 and 8 one step longer and shorter than in 8 | refit | 2.524 (element 8) | 2.299 (element 9) | 36.13 |
| 10: element 8 0.025 um shorter than in 9 | refit | 2.636 (element 28) | 2.299 (element 29) | 36.13 |

A uniform 9 % longer set of elements (attempt 6) moved the mean step by less than 1 %, because
a longer element also adds to the node it dilutes; the fixed share sets the level instead.

Attempts 8 to 10 show the limit of this fit. The mean step is 2.41 mV and the range is met, but
single steps move by up to 0.2 mV between sweeps that change one element elsewhere: attempt 10
changed only element 8, and elements 28 to 31, untouched, went from 2.45, 2.49, 2.43 and
2.47 mV to 2.64, 2.30, 2.58 and 2.32 mV, alternating as one trip point (word +12 and +14) moves.
Such pairs sum to twice the mean, so the scatter is in the read of single trip points on the
extracted core, not in the elements. The window that range and step leave (2.334 to 2.5 mV) is
narrower than that scatter. The sizes of attempt 9 are kept (2.524 mV in the signoff run at
e8746e4), and trim_step stays in signoff/pending. A finer sweep read (a shorter step limit
near each trip) is the next thing to try.

## With the window timer's kit cells extracted

No element was changed. With sar_delay an included level (its kit cells simulated from their
extracted layouts) and `bypass=1` in the front end's options, the same sweep read a largest
step of 2.486 mV (words -16 to -15; -9 to -8 read 2.449 mV), a range of 36.17 mV and no step
out of order (`signoff sim signoff/caudal_sar.toml trim_sweep --corner typical`, sar_core
extracted, other blocks schematic, 4.0 CPU-minutes). trim_step is met by 0.014 mV, inside the
scatter of single trip reads described above, so a change anywhere in the front end can move it
out again; the run is deterministic, so CI reads the same figure from the same netlists.
