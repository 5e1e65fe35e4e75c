# Drawn core: integrating nodes loaded by the routing channels

The first full layout of sar_core (one channel of metal3 tracks above each row, trim elements
and their decoder cells interleaved in four rows) passed DRC and LVS, but the extracted core
integrated 3.7 times longer than the schematic: cmp_noise at typical gave t_int = 771 ns
(schematic 207 ns), and at slow no latch node crossed 0.9 vdd within the bench's 1 us, so the
row printed no figure. Extracted wiring on xcmp_integ_p was 192 fF (integ_n 179 fF), against
the nodes' own 27 fF plus 11.9 fF fixed share in the schematic.

Cause: integ_p and integ_n ran on tracks about 110 um long in six channels, crossed by every
other column of their rows, and the decoder cells between the elements made the rows long.

First fix: the elements in three compact rows next to the pair (element j beside 32-j, each
element's capacitor and two switches side by side), the decoder further out, integ_p,
integ_n, latch_p and latch_n on buses below their rows. Both integ buses still ran the
whole width of all three rows (about 60 um each) and of the pair's row, side by side.

Second fix: the trim array stands in three rows stacked above the pair, one slot an
element (2.6 um pitch, 1 at the left to 31 at the right, so j and 32-j mirror about the
pair's axis): the 31 integ_p switches, the 31 capacitors, the 31 integ_n switches. The
integ_p row stands upside down, so the two switch rows mirror each other about the
capacitors; integ_p's bus runs above its row and integ_n's below its own, each along its
own 31 switches only, crossed by no select or well column (these leave outwards). Each
element's node is one straight metal2 column through its slot. The switch rows' n-wells
are joined into one piece (the slots leave them closer than the well spacing). The decoder
slices stand in slot order, odd elements in one row and even in the other.

Figures, extracted layout (`make layout`, then `signoff extract signoff/sar_core.toml
sar_core`; wiring is the sum of the extracted netlist's Cw capacitors on the node), and
cmp_noise from `signoff run signoff/sar_core.toml`, before and after the second fix, on
the same netlists:

| | before | after |
|---|---|---|
| wiring on xcmp_integ_p | 70.4 fF | 43.7 fF |
| wiring on xcmp_integ_n | 69.4 fF | 45.3 fF |
| wiring on xcmp_latch_p / latch_n | 15.4 / 15.7 fF | 15.4 / 15.7 fF |
| wiring on each xcmp_elem_j | 2.0 to 3.0 fF | 2.1 to 2.3 fF |
| t_int typical / slow / fast | 289 / 376 / 238 ns | 268 / 348 / 218 ns |
| noise_uv typical / slow / fast | 106 / 87 / 133 uV | 110 / 91 / 139 uV |
| area | 13,941 um2 | 10,359 um2 |

The schematic gave t_int = 207, 247 and 179 ns (earlier run, not repeated on these netlists).

Still open: 44 to 45 fF a node, not the 30 fF aimed at. What remains on integ_p (integ_n
alike), by coupling partner in the extracted netlist; where on the layout is read from the
drawing, not measured: 12 fF to vss and 7 fF to vdd, mostly each switch's own guard ring
and the pair's row; 11 fF to the elements' nodes (each switch's source beside its drain,
and each element column crossing both buses); 4 fF to the static selects (the gate stub
passes the drain); about 7 fF in the pair's row (tail, inp, latch nodes). A further cut
needs switches without a ring each (one well and tap strip for each switch row), or a
narrower slot than the capacitor's own ring allows.
