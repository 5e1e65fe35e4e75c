# Drawn core: integrating nodes loaded by the routing channels

The first full layout of sar_core (one channel of metal3 tracks above each row, trim elements
and their decoder cells interleaved in four rows) passed DRC and LVS, but the extracted core
integrated 3.7 times longer than the schematic: cmp_noise at typical gave t_int = 771 ns
(schematic 207 ns), and at slow no latch node crossed 0.9 vdd within the bench's 1 us, so the
row printed no figure. Extracted wiring on xcmp_integ_p was 192 fF (integ_n 179 fF), against
the nodes' own 27 fF plus 11.9 fF fixed share in the schematic.

Cause: integ_p and integ_n ran on tracks about 110 um long in six channels, crossed by every
other column of their rows, and the decoder cells between the elements made the rows long.

Fix: the elements stand in three compact rows next to the pair, the decoder (whose selects
are static) in rows further out; integ_p, integ_n, latch_p and latch_n run on buses below their
rows, which only their own columns reach, and each element's own node (elem_j) on a short bus
between its three devices, which had carried about 7 fF of channel wiring against its 2 fF
capacitor. Extracted wiring is now 70 fF on integ_p, 69 fF on integ_n, 15 fF on each latch
node and 2 fF on each elem_j; cmp_noise gives t_int = 289 ns at typical, 376 ns at slow and
238 ns at fast (schematic 207, 247 and 179 ns).

Still open: the integrating nodes carry about 2.5 times the schematic's own capacitance in
wiring, so the trim's steps are to be refit on the extracted core.
