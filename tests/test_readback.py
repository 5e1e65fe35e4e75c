"""Code read-back of the whole-ADC decks (benches/adc_convert.cir) on known output waveforms."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
READBACK = ROOT / "benches" / "adc_convert.cir"
VDD, VREF = 1.8, 0.45
T_LE = [20e-6 + 5e-6 * k for k in range(9)]  # window k+1 decides bit 8-k

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")


def mid_bin(code, vdd=VDD):
    return VREF - vdd / 4 + (code + 0.5) * vdd / 1024


def x_levels(bits, flip=(), small=()):
    """X at each le fall: 100 mV on the side of the bit taken, or on the other side for the
    bits in flip (by 50 mV) and in small (by 3 mV)."""
    levels = []
    for k in range(9):
        bit = 8 - k
        side = 1 if (bits >> bit) & 1 else -1
        if bit in flip:
            levels.append(VREF - side * 0.05)
        elif bit in small:
            levels.append(VREF - side * 0.003)
        else:
            levels.append(VREF + side * 0.1)
    return levels


def deck(bits, vin, vdd=VDD, done_rises=True, ref_code=-1, x=None, windows=9):
    """Code pins hold `bits` from 60 us; done rises at 70 us, or stays low. A stand-in for the
    macro (Xadc) holds X and le: le falls at T_LE, X steps to each level 1 us before."""
    x = x if x is not None else x_levels(bits)
    lines = ["* read-back test",
             f".param vdd={vdd} vin={vin} vref={VREF} tmax=50n ref_code={ref_code} t_pd=0.2u"]
    done_level = vdd if done_rises else 0
    lines.append(f"Vdone done 0 pwl(0 0 70u 0 70.01u {done_level})")
    lines.append("Rdone done 0 1meg")
    for bit in range(9):
        level = vdd if (bits >> bit) & 1 else 0
        lines.append(f"Vc{bit} code{bit} 0 pwl(0 {vdd - level} 60u {vdd - level} 60.01u {level})")
        lines.append(f"Rc{bit} code{bit} 0 1meg")
    lines.append(f"Vvref vref 0 {VREF}")
    le, xs = ["0 0"], [f"0 {VREF}"]
    for t, level in zip(T_LE[:windows], x):
        le += [f"{t - 2e-6:.9g} 0", f"{t - 2e-6 + 1e-8:.9g} {vdd}", f"{t:.9g} {vdd}",
               f"{t + 1e-8:.9g} 0"]
        xs += [f"{t - 1e-6:.9g} {xs[-1].split()[1]}", f"{t - 1e-6 + 1e-8:.9g} {level}"]
    lines += [".subckt stand_in",
              f"Vle le 0 pwl({' '.join(le)})", "Rle le 0 1meg",
              f"Vx x 0 pwl({' '.join(xs)})", "Rx x 0 1meg",
              ".ends stand_in", "Xadc stand_in"]
    lines += [f".include {READBACK}", ".end"]
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    path = tmp_path / "readback.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^(code_\w+|reference_\w+|wrong_decisions|tmax_ns) = ([-+0-9.eE]+)\s*$",
                          output, flags=re.M)}
    return figures, output


def test_reads_code_and_zero_error(tmp_path):
    # 300 = 1 0010 1100 reads 105 with the bit order swapped
    figures, _ = run(tmp_path, deck(300, mid_bin(300)))
    assert figures["code_read"] == 300
    assert figures["code_expected"] == 300
    assert figures["code_err_lsb"] == 0
    assert figures["tmax_ns"] == 50


@pytest.mark.parametrize("read, expected", [(300, 297), (297, 300)])
def test_error_either_side(tmp_path, read, expected):
    figures, _ = run(tmp_path, deck(read, mid_bin(expected)))
    assert figures["code_expected"] == expected
    assert figures["code_err_lsb"] == 3


def test_expected_code_follows_supply(tmp_path):
    # 0.2 V is code 113 at 1.8 V and code 97 at 1.62 V, where the zero moves up by 45 mV.
    figures, _ = run(tmp_path, deck(97, 0.2, vdd=1.62))
    assert figures["code_expected"] == 97
    assert figures["code_err_lsb"] == 0


def test_missing_done_fails(tmp_path):
    figures, output = run(tmp_path, deck(300, mid_bin(300), done_rises=False))
    assert "code_err_lsb" not in figures
    assert "t_done" in output and "failed" in output


@pytest.mark.parametrize("ref_code, diff", [(300, 0), (297, 3), (302, 2)])
def test_reference_diff(tmp_path, ref_code, diff):
    figures, _ = run(tmp_path, deck(300, mid_bin(300), ref_code=ref_code))
    assert figures["reference_code"] == ref_code
    assert figures["reference_diff"] == diff


def test_missing_reference_fails(tmp_path):
    figures, output = run(tmp_path, deck(300, mid_bin(300), ref_code=-1))
    assert "reference_diff" not in figures
    assert "no recorded code" in output


def test_right_decisions(tmp_path):
    figures, _ = run(tmp_path, deck(300, mid_bin(300)))
    assert figures["wrong_decisions"] == 0


def test_wrong_decisions_counted(tmp_path):
    # bit 8 taken 1 with X 50 mV below vref, bit 4 taken 0 with X 50 mV above; bit 0's 3 mV
    # lies inside the 5 mV band
    x = x_levels(300, flip=(8, 4), small=(0,))
    figures, _ = run(tmp_path, deck(300, mid_bin(300), x=x))
    assert figures["wrong_decisions"] == 2


def test_missing_window_fails(tmp_path):
    figures, output = run(tmp_path, deck(300, mid_bin(300), windows=8))
    assert "wrong_decisions" not in figures
    assert "le fell 8 times" in output
