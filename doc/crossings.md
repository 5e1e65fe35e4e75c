# Crossings

Written by tools/crossings.py (`make crossings`) at commit 35406df, 2026-12-26.
The blocks as signoff/caudal_sar.toml lists them at that commit: those with a layout
(sar_switch, sar_dac, sar_core) from their extracted layouts, the rest from their
schematics; no mismatch. Limits are the sign-off rows' where a row exists; elsewhere the
figure is printed. A range a..b covers a bench's several runs.

| crossing | process, supply, temperature, passives | bench | figures | state |
|---|---|---|---|---|
| ss_1v98_70c | ss, 1.98 V, 70 C, res low, cap low | switch | ron_max_kohm = 0.23039; leak_pa = 7.9958 | ron_max_kohm met, leak_pa met |
| ss_1v98_70c | ss, 1.98 V, 70 C, res low, cap low | cmp_resolve | slack_ns = 408.46..466; trip_mv_w0 = -5.2002 | slack_ns met |
| ss_1v98_70c | ss, 1.98 V, 70 C, res low, cap low | cmp_noise | noise_uv = 127.65 | noise_uv met |
| ss_1v98_70c | ss, 1.98 V, 70 C, res low, cap low | function | code_expected = 341; code_read = 341; code_err_lsb = 0 | code_err_lsb met |
| ss_1v62_0c_passives_low | ss, 1.62 V, 0 C, res low, cap low | switch | ron_max_kohm = 2.3484; leak_pa = 0.057109 | ron_max_kohm met, leak_pa met |
| ss_1v62_0c_passives_low | ss, 1.62 V, 0 C, res low, cap low | cmp_resolve | slack_ns = 487.42..571.95; trip_mv_w0 = -3.794 | slack_ns met |
| ss_1v62_0c_passives_low | ss, 1.62 V, 0 C, res low, cap low | cmp_noise | noise_uv = 93.145 | noise_uv met |
| ss_1v62_0c_passives_low | ss, 1.62 V, 0 C, res low, cap low | function | code_expected = 341; code_read = 341; code_err_lsb = 0 | code_err_lsb met |
| ff_1v62_0c | ff, 1.62 V, 0 C, res high, cap high | switch | ron_max_kohm = 0.90055; leak_pa = 0.018232 | ron_max_kohm met, leak_pa met |
| ff_1v62_0c | ff, 1.62 V, 0 C, res high, cap high | cmp_resolve | slack_ns = 648.05..688.24; trip_mv_w0 = -4.2041 | slack_ns met |
| ff_1v62_0c | ff, 1.62 V, 0 C, res high, cap high | cmp_noise | noise_uv = 102.88 | noise_uv met |
| ff_1v62_0c | ff, 1.62 V, 0 C, res high, cap high | function | code_expected = 341; code_read = 341; code_err_lsb = 0 | code_err_lsb met |
| ff_1v62_70c | ff, 1.62 V, 70 C, res high, cap high | switch | ron_max_kohm = 0.76808; leak_pa = 4.6602 | ron_max_kohm met, leak_pa met |
| ff_1v62_70c | ff, 1.62 V, 70 C, res high, cap high | cmp_resolve | slack_ns = 527.83..552.54; trip_mv_w0 = -4.9658 | slack_ns met |
| ff_1v62_70c | ff, 1.62 V, 70 C, res high, cap high | cmp_noise | noise_uv = 141.67 | noise_uv met |
| ff_1v62_70c | ff, 1.62 V, 70 C, res high, cap high | function | code_expected = 341; code_read = 341; code_err_lsb = 0 | code_err_lsb met |
| ff_1v98_70c_passives_high | ff, 1.98 V, 70 C, res high, cap high | switch | ron_max_kohm = 0.16087; leak_pa = 5.5433 | ron_max_kohm met, leak_pa met |
| ff_1v98_70c_passives_high | ff, 1.98 V, 70 C, res high, cap high | cmp_resolve | slack_ns = 397.87..450.2; trip_mv_w0 = -4.79 | slack_ns met |
| ff_1v98_70c_passives_high | ff, 1.98 V, 70 C, res high, cap high | cmp_noise | noise_uv = 142.33 | noise_uv met |
| ff_1v98_70c_passives_high | ff, 1.98 V, 70 C, res high, cap high | function | code_expected = 341; code_read = 335; code_err_lsb = 6 | code_err_lsb missed |

1 figures missed, absent or not run.
