# Front end: an input equal to vref left the comparator undecided

`signoff sim signoff/caudal_sar.toml trim --corner typical` (schematic blocks, kit cells from
their extracted layouts, 20 mismatch samples): sample 6 failed trim with "words -2 and -1: trip
points +3.44 and +0.93 mV from vref do not bracket it (after 2 searches)". Word -1 read 1 at
vin = vref although its trip point lies 0.93 mV above vref; four other samples had reads that
ran to the end of the window without a decision.

Cause: numerical. With vin's source at exactly vref's value (0.45 V), neither side of the output
latch was set in the window (set_n and reset_n stayed at 1.79 V), both latch nodes ended at 0 V
and dec kept its operating-point value, 1.8 V, although X stood 0.70 mV above vref when le rose.
At vref + 1 uV and vref - 1 uV the same die decided 0 within 250 ns of le. Only the word search
and the first bisection point of a window centred on vref read at exactly vref. The procedure's
bracket check caught the wrong word, as review D3 asks, so the die failed rather than passing.

Fix: the simulated die (tools/trim.py, NgspiceDevice) reads an input within 1 nV of the deck's
vref at vref + 1 uV, far below the 0.2 mV resolution of any search. Sample 6 then trims to
word -1 with 0.88 mV (0.50 LSB) and no read runs to the end of the window.
