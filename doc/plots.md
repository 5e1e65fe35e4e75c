# Datasheet plots

Written by tools/plots.py (`make plots`) at commit 344ebeb; the runs named here made the data, and each names the tree it ran on.

## doc/trim_sweep.png

`signoff sim signoff/caudal_sar.toml trim_sweep --corner typical --samples 0` (an earlier run, /tmp/D/trim/spec/trim_sweep/typical), 2026-12-25 13:53 UTC, tree at 344ebeb. The front end (switch, DAC, sar_core, sar_delay) on transistors: sar_core from its extracted layout, the other blocks from their schematics.

- offset at word -16 (mV): 33.88
- offset at word 0 (mV): -4.666
- offset at word +15 (mV): -40.84
- largest step (mV): 2.486

## doc/model_linearity.png

Real-number model (model/caudal_sar.sv), slow ramp at each corner without mismatch, parameters from the `model` bench's block simulations at that corner (sar_core extracted, the other blocks schematic): `make linearity` (build/linearity), 2026-12-25 13:53 UTC, tree at 344ebeb.

- DNL at typical (LSB): 0.3506
- INL at typical (LSB): 0.3955
- DNL at slow (LSB): 0.2522
- INL at slow (LSB): 0.326
- DNL at fast (LSB): 0.2982
- INL at fast (LSB): 0.3679

## doc/model_spectrum.png

Real-number model, coherent 1019/2048 tone, 2048 conversions at the slow corner without mismatch, from the `model` bench run of `make linearity` (build/linearity/slow/spec/model/slow/codes.txt), 2026-12-25 13:52 UTC, tree at 344ebeb. The sndr row itself is judged on 10 mismatch samples.

- SNDR (dB): 54.34
- SFDR (dB): 72.1
- ENOB (bits): 8.734

## doc/power_split.png

Energy per conversion and power at 12.5 kS/s of each analog block, from the parameter file of the `model` bench run of `make linearity` at typical without mismatch (build/linearity/typical/spec/model/typical/model.params, 2026-12-25 13:51 UTC, tree at 344ebeb): block simulations with sar_core extracted, other blocks schematic. The controller is not included. Comparator and window timer: 9 decisions of e_decision_j. DAC drivers: the plate edges of each of the record's 2047 conversions after the first (codes.txt), each after the one before it, averaged; the mean over all codes is given beside it. Bias pin: vdd × ibias at the corner's nominal 50 nA; static, other: the rest of p_static_w (mirror, idle comparator, window timer, DAC and switch). The sum is checked against the model's own energy_per_conversion_pj, which also counts the record's first, unrecorded conversion.

- bias pin (pJ per conversion): 7.2
- comparator and window timer (pJ per conversion): 14.41
- DAC drivers (pJ per conversion): 21.6
- static, other (pJ per conversion): 0.704
- bias pin (nW at 12.5 kS/s): 90
- comparator and window timer (nW at 12.5 kS/s): 180.2
- DAC drivers (nW at 12.5 kS/s): 270.1
- static, other (nW at 12.5 kS/s): 8.8
- sum (pJ per conversion): 43.92
- model's energy_per_conversion_pj: 43.92
- DAC drivers, mean over all codes (pJ): 21.6
