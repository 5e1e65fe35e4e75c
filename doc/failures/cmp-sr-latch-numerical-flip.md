# Comparator: set/reset output latch flipped in the simulator

With the D1 output stage (an le-gated set/reset latch of kit NAND2 cells) in place, the new
held-zero part of `cmp_resolve` failed (schematic, `signoff sim ... cmp_resolve`):

- typical, word -16, X 300 mV below the trip point: dec was 0 through the window and turned to
  1 as le fell, and the flop read 1 at the next clock edge;
- slow, word 15: in one run dec read 0.82 V at le's fall with 0.9 mV above the trip point,
  and in a rerun with a 0.1 fF node shunt dec turned to 1 at the next clock rise with X 300 mV
  below the trip point.

Cause: numerical. Once le falls the NAND pair is bistable, and one long time step across an
edge elsewhere let Newton settle on the other state, although the latch has no path to it
(dec_n stays high while dec is low). The kit NAND2 cells inside the comparator are supplied
from the kit's plain netlist (signoff/pending, kit_cells_extracted), so their inner nodes
carry no junction capacitance. The same slow-corner deck held its states with any one of a
1 ns step limit, reltol = 1e-4, or the default sparse solver in place of KLU; all three gave
a slack of 886 to 887 ns at word 15.

Fix: the comparator decks run with reltol = 1e-4 and a 0.1 fF node shunt, the settings of the
whole-ADC decks, and `cmp_resolve` runs every transient at a 1 ns step limit. With the first
two alone the slow corner still flipped once, at the next clock rise with X 1 mV below the
trip point (word 0). With the step limit the whole bench held every state at slow, in
4.6 CPU-minutes against about 2 at a 5 ns limit. The latch itself is not changed.

With sar_core drawn (its NAND2 cells extracted with the core) and sar_delay an included level
(its kit cells extracted too), the bench held every state at a 5 ns step limit with `bypass=1`:
slack 484 ns at slow, and 392 to 589 ns at typical and fast, with the held-zero reads right at
every word (`signoff sim ... cmp_resolve`, sar_core extracted). A run takes about 4.5
CPU-minutes at slow, against 10 at the 1 ns limit in the CI run at e8746e4.
