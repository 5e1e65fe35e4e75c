# Drawn DAC: metal4 straps over the MIMs read as 1.1 pF on X

The first layout of sar_dac contacted each unit's top plate over a 1.2 um square and joined
the contacts by a 1.5 um metal4 strap along each unit row, into a vertical spine. DRC and LVS
passed, but the extracted netlist put 1.11 pF of wiring on X against the 150 fF budget:
437.6 fF to the bit plates (0.844 fF a unit on every bit: plate8 216.0 fF for 256 units,
plate0 1.13 fF) and 675.4 fF to vss.

Cause: Magic's sky130 rules give capm a height of 2.47 um, below metal3 at 2.79 um, and
treat nothing between metal4 and metal3 as a shield, so metal4 over a MIM extracts as
coupling to its bottom plate. A 1.3 um metal4 pad over one unit read 0.382 fF to the plate
with the MIM and 0.382 fF without it; the row strap, 0.781 fF. On silicon the top plate
lies between the two. The signoff simulates Magic's netlist, so the shunt refit and every
bench would have carried it.

Fix: no metal4 over any MIM. Each unit's one contact sits at the plate edge facing a 0.3 um
metal4 strap in the column gap; the columns pair up, one strap a pair, so every unit has a
strap on one side and a clear gap on the other. The straps rise into one spine in a channel
clear of metal3 above the ring, and each shunt strip is contacted at its foot from the spine.
X's wiring, extracted (tools/dac_dnl.py on the netlist of `signoff sim signoff/sar_dac.toml
dac_weights`): 249.5 fF, of which 115.7 fF to the plates (0.226 fF a unit, stepping with it)
and 133.9 fF to vss; spine and strip contacts 24.4 fF of it, the straps' fringe to the
substrate about 87 fF.
