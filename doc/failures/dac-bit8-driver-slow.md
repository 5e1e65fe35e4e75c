# DAC: minimum-size bit-8 driver too slow at the slow corner

A minimum-size inverter on bit 8 took 85 ns to reach 63 % of the plate swing at the slow
corner (schematic, block bench), close to the 100 ns that the plan allows.

Cause: 256 units of bottom plate on a 0.42 um PMOS.

Fix: PMOS 3x and NMOS 1.5x minimum on bit 8, PMOS 2x on bit 7: 39 and 35 ns.
