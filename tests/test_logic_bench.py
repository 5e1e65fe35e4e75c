import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import logic_bench  # noqa: E402


def params_with(tmp_path, **changes):
    lines = []
    for line in logic_bench.PARAMS.read_text().splitlines():
        name = line.partition(" = ")[0]
        lines.append(f"{name} = {changes.pop(name)}" if name in changes else line)
    assert not changes, f"no such keys: {changes}"
    path = tmp_path / "bench.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def rtl_with(tmp_path, *changes):
    text = logic_bench.RTL.read_text()
    for old, new in changes:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / "sar_ctrl.sv"
    path.write_text(text)
    return path


def test_ideal_model_passes(tmp_path):
    failures, output = logic_bench.model_bench(tmp_path)
    assert failures == 0, output
    assert "codes_checked = 936" in output
    assert "periods_checked = 832" in output
    # start passes two flip-flops, then the edge that opens the conversion
    low = float(logic_bench.re.search(r"start_latency_min_periods = (\S+)", output).group(1))
    high = float(logic_bench.re.search(r"start_latency_max_periods = (\S+)", output).group(1))
    assert 2.0 < low < 2.001 and 2.999 < high <= 3.0


def test_offset_of_six_tenths_lsb_fails_the_ramp(tmp_path):
    lsb = 1.8 / 1024
    failures, output = logic_bench.model_bench(tmp_path, params=params_with(tmp_path, offset_v=0.6 * lsb))
    assert failures >= 500, output


def test_doubled_full_scale_fails(tmp_path):
    failures, output = logic_bench.model_bench(tmp_path, params=params_with(tmp_path, vdd=3.6))
    assert failures >= 500, output


def test_inverted_decision_fails(tmp_path):
    rtl = rtl_with(tmp_path, ("if (cycle == 4'(12 - i)) d[i] <= dec;", "if (cycle == 4'(12 - i)) d[i] <= !dec;"))
    failures, output = logic_bench.model_bench(tmp_path, rtl=rtl)
    assert failures >= 500, output


# Review R7's failing case: start examined at the edge that opens cycle 15 restarts the
# counter there, 75 us after the last conversion.
def test_restart_before_the_wrap_fails(tmp_path):
    rtl = rtl_with(tmp_path, ("assign go = cycle == 4'd15 && start_s;", "assign go = cycle >= 4'd14 && start_s;"),
                   ("if (cycle != 4'd15 || start_s) cycle <= cycle + 4'd1;",
                    "if (go) cycle <= 4'd0; else if (cycle != 4'd15) cycle <= cycle + 4'd1;"))
    failures, output = logic_bench.model_bench(tmp_path, rtl=rtl)
    assert failures > 0
    assert "conversion restarted 75.000 us after the last one" in output


# Review E2's failing case: start straight into the sequence, with no synchroniser. At the
# bench's edges the split between registers cannot show in RTL, but the sampling edge then
# comes less than two periods after start rises.
def test_unsynchronised_start_fails(tmp_path):
    rtl = rtl_with(tmp_path, ("assign go = cycle == 4'd15 && start_s;", "assign go = cycle == 4'd15 && start;"),
                   ("if (cycle != 4'd15 || start_s)", "if (cycle != 4'd15 || start)"))
    failures, output = logic_bench.model_bench(tmp_path, rtl=rtl)
    assert failures >= 40, output
    assert "start reached the counter before its second flip-flop" in output
    assert "sampling began 0.0000 periods later" in output


def test_one_flip_flop_synchroniser_fails(tmp_path):
    rtl = rtl_with(tmp_path, ("assign start_s = start_sync[1];", "assign start_s = start_sync[0];"))
    failures, output = logic_bench.model_bench(tmp_path, rtl=rtl)
    assert failures >= 40, output
    assert "sampling began 1.0000 periods later" in output


def test_missing_parameter_file_cannot_run(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="missing parameter file"):
        logic_bench.model_bench(tmp_path, params=tmp_path / "absent.params")


def test_garbled_parameter_file_cannot_run(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="stopped"):
        logic_bench.model_bench(tmp_path, params=params_with(tmp_path, vdd="one point eight"))


def test_missing_rtl_cannot_run(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="missing source"):
        logic_bench.model_bench(tmp_path, rtl=tmp_path / "absent.sv")


def test_command_exits_non_zero_when_a_bench_cannot_run(tmp_path, capsys):
    assert logic_bench.main(["--only", "model", "--params", str(tmp_path / "absent.params")]) == 1
    assert "failures =" not in capsys.readouterr().out
