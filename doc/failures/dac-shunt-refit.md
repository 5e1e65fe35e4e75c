# DAC: shunt refit on the extracted array

The schematic at 3a98cd4 had the 511-unit array and its dummy, a shunt of 502 units and a
20 fF estimate of X's wiring (Cw_top), with estimates on the plates; with the comparator's
input and the switch on X that made 1024 units at typical, where the gain was fit. The drawn
array has a ring of 100 units and shunt strips instead, and X's wiring extracted.

Figures (kit model at typical, `signoff sim signoff/sar_dac.toml dac_weights --corner typical
--samples 0`, benches/dac_weights.sp with tools/dac_dnl.py; the old schematic through a copy
of the configuration that lists it): Cu 19.845 fF, strip (1.48 x 46.5 um) 152.08 fF, trim
strip (1.55 x 21 um) 71.91 fF. X's extracted wiring 249.5 fF against the 20 fF estimate:
115.7 fF to the units' own plates (0.226 fF a unit, from its contact and strap) and 133.9 fF
to vss (strap fringe about 87 fF, spine and strip contacts 24.4 fF, the ring's units 22.8 fF).

| | schematic at 3a98cd4 | drawn array |
|---|---|---|
| shunt | 502 units, 9962.2 fF | ring 100 units + 52 strips + trim, 9964.5 fF (502.1 Cu) |
| wiring on X | 20 fF (estimate) | 249.5 fF (extracted) |
| gain, typical | 1.001268 | 1.001249 |
| gain, slow / fast | 1.002853 / 0.999264 | 1.003095 / 0.999615 |
| Ctot on the switch bench, typical | 20.175 pF | 20.158 pF schematic, 20.415 pF extracted |

The gain is the sum of the nine weights over 511 LSB of VDD/1024; it moved by -0.002 % at
typical, +0.024 % at slow and +0.035 % at fast, under 0.1 LSB at code 480.

Trap: sizing the shunt so that shunt plus X's extracted wiring equals 502 Cu + 20 fF, as
first planned, leaves it 232 fF short. The 0.226 fF that each unit's contact and strap couple
to its own plate steps with the unit, so it adds to every weight as well as to Ctot: the
count that holds the gain is 1024 units of Cu + 0.226 fF (1024 x 0.226 = 231 fF). By the
bench's slope between two shunt sizes (-0.0049 % of gain per fF, 7856 and 7980 fF of
strips), the planned count would have read a gain of 1.0126, -2.5 LSB at code 480.

Fix: the shunt is set to the old schematic's gain on the bench: 52 strips and the trim
(tools/gen_dac.py, with the figures). The schematic alone no longer carries any wire load on
X: 17 fF below the old Ctot on the switch bench; the models configuration reads the gain
of the drawn array only once it lists the layout.
