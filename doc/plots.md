# Datasheet plots

Written by tools/plots.py (`make plots`) at commit b7769c3; the runs named here made the data, and each names the tree it ran on.

## doc/trim_sweep.png

`signoff sim signoff/caudal_sar.toml trim_sweep --corner typical --samples 0` (an earlier run, /tmp/tsB/build/ts/spec/trim_sweep/typical), 2026-12-25 19:44 UTC, tree at 7218f2d. The front end (switch, DAC, sar_core, sar_delay) on transistors: sar_switch, sar_dac and sar_core extracted, the window timer schematic.

- offset at word -16 (mV): 33.64
- offset at word 0 (mV): -4.751
- offset at word +15 (mV): -40.99
- largest step (mV): 2.486

## doc/model_linearity.png

Real-number model (model/caudal_sar.sv), slow ramp at each corner without mismatch, parameters from the `model` bench's block simulations at that corner (sar_switch, sar_dac and sar_core extracted, the window timer schematic): `make linearity` (build/linearity), 2026-12-25 19:01 UTC, tree at e5af9b5 with uncommitted changes.

- DNL at typical (LSB): 0.3506
- INL at typical (LSB): 0.8866
- DNL at slow (LSB): 0.3022
- INL at slow (LSB): 0.6793
- DNL at fast (LSB): 0.2022
- INL at fast (LSB): 0.7191

## doc/model_spectrum.png

Real-number model, coherent 1019/2048 tone, 2048 conversions at the slow corner without mismatch, from the `model` bench run of `make linearity` (build/linearity/slow/spec/model/slow/codes.txt), 2026-12-25 18:56 UTC, tree at e5af9b5 with uncommitted changes. The sndr row itself is judged on 10 mismatch samples.

- SNDR (dB): 53.52
- SFDR (dB): 59.99
- ENOB (bits): 8.597

## doc/power_split.png

Energy per conversion and power at 12.5 kS/s of each analog block, from the parameter file of the `model` bench run of `make linearity` at typical without mismatch (build/linearity/typical/spec/model/typical/model.params, 2026-12-25 18:52 UTC, tree at e5af9b5 with uncommitted changes): block simulations with sar_switch, sar_dac and sar_core extracted, the window timer schematic. The controller is not included. Comparator and window timer: 9 decisions of e_decision_j. DAC drivers: the plate edges of each of the record's 2047 conversions after the first (codes.txt), each after the one before it, averaged; the mean over all codes is given beside it. Bias pin: vdd × ibias at the corner's nominal 50 nA; static, other: the rest of p_static_w (mirror, idle comparator, window timer, DAC and switch). The sum is checked against the model's own energy_per_conversion_pj, which also counts the record's first, unrecorded conversion.

- bias pin (pJ per conversion): 7.2
- comparator and window timer (pJ per conversion): 14.41
- DAC drivers (pJ per conversion): 22.76
- static, other (pJ per conversion): 0.7046
- bias pin (nW at 12.5 kS/s): 90
- comparator and window timer (nW at 12.5 kS/s): 180.2
- DAC drivers (nW at 12.5 kS/s): 284.5
- static, other (nW at 12.5 kS/s): 8.808
- sum (pJ per conversion): 45.07
- model's energy_per_conversion_pj: 45.07
- DAC drivers, mean over all codes (pJ): 22.75
