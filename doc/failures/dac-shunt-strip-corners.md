# DAC: shunt capacitors apart from the unit over the corners

The plan put the shunt beyond the ring of units into a few larger MIMs. By the kit's model
(the combined library that signoff loads: C = ca (w + dw)(l + dw), ca 1.78 to 2.23 fF/um2,
dw 0.055 to 0.245 um over the corners) a 30 um square is 91.6 units at typical, 86.9 at slow
and 96.8 at fast: 400 units of shunt in such squares would move the gain by about 2 %, some
4 LSB at code 480 (arithmetic, not simulated). Strips of the unit's perimeter-to-area ratio
(1.55 x 46.5 um, 2/w + 2/l = 4/3 per um) were drawn instead, and `benches/dac_weights.sp`
(`signoff sim signoff/sar_dac.toml dac_weights --samples 0`, extracted array) read gains of
1.003982 at slow and 0.998643 at fast, against 1.002853 and 0.999264 on the schematic at
3a98cd4: +0.113 % and -0.062 %, +0.25 and -0.14 LSB at code 480.

Cause: an equal perimeter-to-area ratio cancels the dw (w + l) term but not dw^2, which a
strip of eight units' area holds once against the units' eight times; its ratio to the unit
went from 7.992 at typical to 7.968 at slow and 8.006 at fast.

Fix: strips with w l = 1.425 (w + l) + 0.45 um2, whose ratio to the unit is flat in dw at
typical: 1.48 x 46.5 um, 7.663, 7.658 and 7.657 units at typical, slow and fast, and a trim
strip of 1.55 x 21 um on the same rule. Gains 1.001249, 1.003095 and 0.999615 at typical,
slow and fast (old schematic 1.001268, 1.002853, 0.999264).
