# Drawn core: trim capacitor lengths off by 5 nm

LVS of the first layout of sar_core failed on six trim capacitors: XCe3 was drawn L = 0.22 um
for 0.215 um in the schematic, and likewise XCe5, XCe7 to XCe10 (more than the 1% allowed).

Cause: the kit's device generator centres the gate on the origin, so a length of an odd
number of 5 nm steps has edges on half steps, and Magic rounds both outwards.

Fix: layout/sar_core.tcl draws such a device one step long and then trims one 5 nm column of
gate and poly from its drain side, in the generated cell. Any length on the 5 nm grid now
draws as written.
