"""Bandgap loop check tests"""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from bandgap_loop_check import margins  # noqa: E402
from spillway.measure import MeasureError  # noqa: E402

CHECK = ROOT / "benches" / "bandgap_loop_check.py"
FREQUENCY = np.logspace(0, 9, 721)


def two_pole(gain, first, second, sign=1.0):
    """Return gain in dB and continuous phase in degrees of sign * gain / ((1 + jf/first)(1 + jf/second))."""
    loop = sign * gain / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))
    return 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def run_check(folder, gain_db, phase_deg):
    rows = "\n".join(f"{f:.9e} {g:.9e} {p:.9e}" for f, g, p in zip(FREQUENCY, gain_db, phase_deg))
    (folder / "loop.txt").write_text(" frequency loop_db loop_deg\n" + rows + "\n")
    return subprocess.run([sys.executable, str(CHECK)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_two_pole_loop_gives_its_margin():
    # 91 / ((1 + jf/159 kHz)(1 + jf/1.75 MHz)) crosses unity near 4.9 MHz at about 21.6 deg
    gain, phase = two_pole(91.0, 159e3, 1.75e6)
    pm, crossover, peak = margins(FREQUENCY, gain, phase)
    f0 = np.sqrt((np.sqrt(((159e3 ** 2 + 1.75e6 ** 2) ** 2) + 4 * (91 ** 2 - 1) * (159e3 * 1.75e6) ** 2)
                  - (159e3 ** 2 + 1.75e6 ** 2)) / 2)
    expected = 180 - np.degrees(np.arctan(f0 / 159e3) + np.arctan(f0 / 1.75e6))
    assert abs(crossover / f0 - 1) < 0.01
    assert abs(pm - expected) < 0.3
    assert abs(peak - 20 * np.log10(91)) < 0.01


def test_loop_below_unity_has_no_crossover():
    gain, phase = two_pole(0.34, 30e3, 1e6, sign=-1.0)
    pm, crossover, peak = margins(FREQUENCY, gain, phase)
    assert (pm, crossover) == (180.0, 0.0)
    assert abs(peak - 20 * np.log10(0.34)) < 0.01


def test_positive_feedback_at_unity_has_no_margin():
    gain, phase = two_pole(1.2, 30e3, 1e6, sign=-1.0)
    pm, _, _ = margins(FREQUENCY, gain, phase)
    assert pm == 0


def test_smallest_margin_is_taken_in_both_orders():
    gain, phase = two_pole(91.0, 159e3, 1.75e6)
    low = np.where(FREQUENCY < 10, 1.0, gain)
    _, crossover, _ = margins(FREQUENCY, np.where(FREQUENCY < 3, -1.0, low), phase)
    pm_one, _, _ = margins(FREQUENCY, gain, phase)
    pm_two, _, _ = margins(FREQUENCY, np.where(FREQUENCY < 3, -1.0, low), phase)
    assert pm_two <= pm_one + 1e-9
    assert crossover > 1e6


def test_script_prints_its_figures(tmp_path):
    gain, phase = two_pole(91.0, 159e3, 1.75e6)
    result = run_check(tmp_path, gain, phase)
    assert result.returncode == 0
    pm = float(result.stdout.split("pm_deg = ")[1].split()[0])
    assert 20 < pm < 23


def test_garbled_record_fails(tmp_path):
    gain, phase = two_pole(91.0, 159e3, 1.75e6)
    gain[10] = np.nan
    result = run_check(tmp_path, gain, phase)
    assert result.returncode != 0
    with pytest.raises(MeasureError):
        margins(FREQUENCY[:1], gain[:1], phase[:1])


def test_missing_record_fails(tmp_path):
    result = subprocess.run([sys.executable, str(CHECK)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
