import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "core_noise_devices.py"


def test_core_noise_devices_own_test():
    result = subprocess.run([sys.executable, str(SCRIPT), "--test"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
