"""Code read-back of the whole-ADC decks (benches/adc_convert.cir) on known output waveforms."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
READBACK = ROOT / "benches" / "adc_convert.cir"
VDD, VREF = 1.8, 0.45

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")


def mid_bin(code, vdd=VDD):
    return VREF - vdd / 4 + (code + 0.5) * vdd / 1024


def deck(bits, vin, vdd=VDD, done_rises=True):
    """Code pins hold `bits` from 60 us; done rises at 70 us, or stays low."""
    lines = ["* read-back test", f".param vdd={vdd} vin={vin} vref={VREF}"]
    done_level = vdd if done_rises else 0
    lines.append(f"Vdone done 0 pwl(0 0 70u 0 70.01u {done_level})")
    lines.append("Rdone done 0 1meg")
    for bit in range(9):
        level = vdd if (bits >> bit) & 1 else 0
        lines.append(f"Vc{bit} code{bit} 0 pwl(0 {vdd - level} 60u {vdd - level} 60.01u {level})")
        lines.append(f"Rc{bit} code{bit} 0 1meg")
    lines += [f".include {READBACK}", ".end"]
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    path = tmp_path / "readback.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^(code_\w+) = ([-+0-9.eE]+)\s*$", output, flags=re.M)}
    return figures, output


def test_reads_code_and_zero_error(tmp_path):
    # 300 = 1 0010 1100 reads 105 with the bit order swapped
    figures, _ = run(tmp_path, deck(300, mid_bin(300)))
    assert figures["code_read"] == 300
    assert figures["code_expected"] == 300
    assert figures["code_err_lsb"] == 0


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
