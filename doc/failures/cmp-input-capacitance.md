# Comparator: input capacitance that follows X

At the slow corner, code 32 converted to 23 (9 LSB low), while codes 127 to 384 were within
1 LSB (schematic, `convert`, 512-unit shunt, first circuit). At typical, code 32 read 29.

First explanation: the input device (lvt, W·L = 24 um2) sits on X, and its gate capacitance
depends on X between windows, so charge conservation on X bends the low end.

Measured since: `cmp_input_charge` ramps X slowly with the comparator idle (supply cut, reset
held) and compares the charge drawn with a capacitance linear about vref. The bend is
0.36 LSB at code 32 and 0.35 LSB at code 480 at slow, 0.41 and 0.31 LSB at typical
(schematic, `signoff sim signoff/caudal_sar.toml cmp_input_charge`, commit 2765c80). On the
drawn core, with the ramp fed through {rsrc}, slow reads 0.33 and 0.35 LSB (extracted, the
commit that adds the source resistor).
The input pair cannot explain 9 LSB, so the explanation above was wrong and the input pair
stays as it is. The low-end errors of the first circuit are followed up with the trusted
whole-ADC transient and its short-step reference (design review D2 and D5).
