# Comparator: set/reset output latch flipped at le's fall in the simulator

With the D1 output stage (an le-gated set/reset latch of kit NAND2 cells) in place, the new
held-zero part of `cmp_resolve` failed at typical, word -16, with X 300 mV below the trip
point: dec was 0 through the window and turned to 1 as le fell (between 1.38 and 1.40 us),
and the flop read 1 at the next clock edge (schematic, `signoff sim ... cmp_resolve --corner
typical`). The same deck run without the sign-off command's ngspice settings held its 0.

Cause: numerical. When le falls, reset_n is released and the NAND pair becomes bistable. One
long time step across that edge let Newton settle on the other state, although the latch has
no path to it (dec_n stays high while dec is low). The kit NAND2 cells inside the comparator
are supplied from the kit's plain netlist (see signoff/pending, kit_cells_extracted), so their
nodes carry only gate capacitance.

Fix: the comparator decks add a 0.1 fF shunt on every node (`cshunt=1e-16`), as the
whole-ADC decks do. The same run then held its 0 at every word, and the slack moved from
933 to 922 ns at word -16 on the extra capacitance. The real latch is not changed.
