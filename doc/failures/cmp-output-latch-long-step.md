# Whole-ADC convert: the comparator's output latch flips in long steps

`convert` at typical (schematic blocks, controller under d_cosim, default reltol, KLU, Gear)
with a 50 ns step limit read code 64 as 128, 128 as 256, 255 as 191 and 384 as 448, each with
one wrong decision (`wrong_decisions` = 1); with a 10 ns limit, 32 read 34 and 480 read 496.
At a 2 ns limit all nine typical codes, code 341 included, read exactly.

Cause: the set/reset latch of kit NAND2 cells in sar_cmp flips as le falls. In a rerun of
code 64 with the latch's nodes saved, the last window decided out_n (X 0.6 mV below vref,
reset_n low from 73.342 us) and dec stayed 0 until le fell at 74.324 us; le went from 1.8 V to
0 in one 14 ns step, set_n and reset_n rose together in that step, and the storage pair came
out with dec = 1. The NAND2 cells inside sar_cmp and sar_delay reach the run as the kit's
cell netlists, without the junction areas and wiring of their extracted layouts (cells.spice
of each run: only cells that the deck itself instantiates are "extracted by Magic"), so the
storage nodes have almost no capacitance and the loop is algebraic within a long step, as in
logic-flops-transistor-level.md.

Fix: `function` and `convert` run at a 2 ns step limit, equal to the reference runs
(doc/reference_codes.md), at about 3.5 CPU-minutes a conversion. Open: with the latch cells
simulated from their extracted layouts, or with capacitance on the storage nodes, a longer step
limit may hold; each change needs `make reference` again.

The 9 LSB error of slow code 32 in cmp-input-capacitance.md does not appear in these runs:
at a 2 ns limit slow code 32 reads 33, with no wrong decision. That figure came from a run with
the kit-cell controller and a 50 ns limit; its cause was not traced further here.
