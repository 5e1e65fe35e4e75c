# DAC: gain error from the parasitic on X

With a 512-unit shunt, the whole-ADC conversions at typical read 482 for 480, 385 for 384 and
62 for 64 (schematic, `convert` through `signoff sim`, codes at mid-bin). The codes spread
away from mid-scale by 0.95 %.

Cause: the parasitic capacitance on X, about 10 units (roughly 195 fF, mostly the gate of the
comparator's W·L = 24 um2 input device, with the switch and the wire), is charged at sampling
but never switched, so each DAC step moves X by Cu/(1024 Cu + Cp) instead of Cu/1024 Cu. The
plan's 30 fF budget for Cp did not include the input pair.

Fix: the shunt is 502 units (tools/gen_dac.py), so that array plus parasitic is again 1024
units. The input pair's gate capacitance is not constant over X, which leaves a low-end error
at slow (cmp-input-capacitance.md).
