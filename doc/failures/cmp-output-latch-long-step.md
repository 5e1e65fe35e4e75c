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

## Cause found, and a longer step limit

With sar_delay an included level (its kit cells now come from their extracted layouts, as do
the core's inside the drawn sar_core), `convert` at typical with a 10 ns limit still read code
32 as 48 and 480 as 447, one wrong decision each (`signoff sim`, extracted core, schematic
switch, DAC and timer). A rerun of code 32 with the latch's nodes saved showed the window of
bit 4 decide 0 correctly (X 27 mV below vref, reset_n low, dec 0), le fall, set_n and reset_n
both return high, and then dec turn to 1 in one step 107 ns later, with nothing at the latch's
inputs moving. That step is where the window timer's hold ramp switches (late and late_n, just
before rst_n falls), a step with many Newton iterations elsewhere in the matrix; the bistable
pair converged to its other state. These decks ran at the default reltol of 1e-3, unlike every
other deck with kit latches.

Fix: `convert` and `function` run with reltol 1e-4 and the 0.1 fF node shunt of the other
whole-ADC decks. Codes 32 and 480 then read exactly at 10 ns and at 20 ns. The decks now run
at a 20 ns limit with `bypass=1` (devices whose terminals did not move are not evaluated
again, most of them the trim decoder's 300 transistors): 2.7 minutes a conversion at typical
against 6.8 minutes for the same deck at 2 ns, which is what `make reference` runs.
