# Crossings

Written by tools/crossings.py from `make crossings` at commit 344ebeb, 2026-12-25.
sar_core from its extracted layout, the other blocks from their schematics (as listed in
signoff/caudal_sar.toml at that commit), no mismatch. Limits are the sign-off rows' where a
row exists; elsewhere the figure is printed. A range a..b covers a bench's several runs.

| crossing | process, supply, temperature, passives | bench | figures | state |
|---|---|---|---|---|
| ss_1v98_70c | ss, 1.98 V, 70 C, res low, cap low | switch | ron_max_kohm = 0.22968; leak_pa = 7.8311 | ron_max_kohm met, leak_pa met |
| ss_1v98_70c | ss, 1.98 V, 70 C, res low, cap low | cmp_resolve | slack_ns = 404.32..461.46; trip_mv_w0 = -5.1709 | slack_ns met |
| ss_1v98_70c | ss, 1.98 V, 70 C, res low, cap low | cmp_noise | noise_uv = 127.65 | noise_uv met |
| ss_1v98_70c | ss, 1.98 V, 70 C, res low, cap low | function | code_expected = 341; code_read = 341; code_err_lsb = 0 | code_err_lsb met |
| ss_1v62_0c_passives_low | ss, 1.62 V, 0 C, res low, cap low | switch | ron_max_kohm = 2.2915; leak_pa = 0.032224 | ron_max_kohm met, leak_pa met |
| ss_1v62_0c_passives_low | ss, 1.62 V, 0 C, res low, cap low | cmp_resolve | slack_ns = 483.8..567.85; trip_mv_w0 = -3.794 | slack_ns met |
| ss_1v62_0c_passives_low | ss, 1.62 V, 0 C, res low, cap low | cmp_noise | noise_uv = 93.145 | noise_uv met |
| ss_1v62_0c_passives_low | ss, 1.62 V, 0 C, res low, cap low | function | code_expected = 341; code_read = 341; code_err_lsb = 0 | code_err_lsb met |
| ff_1v62_0c | ff, 1.62 V, 0 C, res high, cap high | switch | ron_max_kohm = 0.88574; leak_pa = 0.018215 | ron_max_kohm met, leak_pa met |
| ff_1v62_0c | ff, 1.62 V, 0 C, res high, cap high | cmp_resolve | slack_ns = 646.07..686.12; trip_mv_w0 = -4.2041 | slack_ns met |
| ff_1v62_0c | ff, 1.62 V, 0 C, res high, cap high | cmp_noise | noise_uv = 102.88 | noise_uv met |
| ff_1v62_0c | ff, 1.62 V, 0 C, res high, cap high | function | code_expected = 341; code_read = 341; code_err_lsb = 0 | code_err_lsb met |
| ff_1v62_70c | ff, 1.62 V, 70 C, res high, cap high | switch | ron_max_kohm = 0.75634; leak_pa = 4.4562 | ron_max_kohm met, leak_pa met |
| ff_1v62_70c | ff, 1.62 V, 70 C, res high, cap high | cmp_resolve | slack_ns = 525.7..549.3; trip_mv_w0 = -4.9365 | slack_ns met |
| ff_1v62_70c | ff, 1.62 V, 70 C, res high, cap high | cmp_noise | noise_uv = 141.67 | noise_uv met |
| ff_1v62_70c | ff, 1.62 V, 70 C, res high, cap high | function | code_expected = 341; code_read = 341; code_err_lsb = 0 | code_err_lsb met |
| ff_1v98_70c_passives_high | ff, 1.98 V, 70 C, res high, cap high | switch | ron_max_kohm = 0.16041; leak_pa = 5.4103 | ron_max_kohm met, leak_pa met |
| ff_1v98_70c_passives_high | ff, 1.98 V, 70 C, res high, cap high | cmp_resolve | slack_ns = 393.34..444.99; trip_mv_w0 = -4.79 | slack_ns met |
| ff_1v98_70c_passives_high | ff, 1.98 V, 70 C, res high, cap high | cmp_noise | noise_uv = 142.33 | noise_uv met |
| ff_1v98_70c_passives_high | ff, 1.98 V, 70 C, res high, cap high | function | code_expected = 341; code_read = 341; code_err_lsb = 0 | code_err_lsb met |

0 figures missed, absent or not run.
