# The acceptance of the conversion fit: ideal switches give 2/pi, and the DFT agrees with the fit

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from surfbaseband.measure import conv

ROOT = Path(__file__).resolve().parents[1]


def test_ideal_switches_give_two_over_pi(tmp_path):
    shutil.copy(ROOT / "benches" / "ideal_switch.sp", tmp_path / "run.sp")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print("ngspice benches/ideal_switch.sp, 6.5 us at 20 ps")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-800:] + done.stderr[-800:]
    found = dict(conv.measure_ideal(tmp_path)[0])
    print(found)
    assert found["gain_db"] == pytest.approx(20 * math.log10(2 / math.pi), abs=0.1)
    # the fit from 0.8 us and the one-bin DFT over one IF period after 1.4 us, at one point
    assert found["dft_gain_db"] - found["gain_db"] == pytest.approx(0, abs=0.01)
    assert found["dft_phase_error_deg"] == pytest.approx(0, abs=0.5)
