"""Supply step check tests"""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from bandgap_step_check import step_response  # noqa: E402
from spillway.measure import MeasureError  # noqa: E402

CHECK = ROOT / "benches" / "bandgap_step_check.py"
TIME = np.linspace(0, 350e-6, 35001)


def response(kind, amplitude, tau):
    """Return VBG of 1.2 V with an edge response at 150 and 250 us."""
    vbg = np.full(TIME.shape, 1.2)
    for edge, sign in ((150e-6, -1.0), (250e-6, 1.0)):
        after = np.clip(TIME - edge, 0, None)
        shape = np.exp(-after / tau)
        if kind == "ring":
            shape = shape * np.cos(2 * np.pi * after / (2 * tau))
        vbg += np.where(TIME >= edge, sign * amplitude * shape, 0.0)
    return vbg


def test_overdamped_edge_has_no_reversal():
    peak, settle, reversals = step_response(TIME, response("decay", 5e-3, 2e-6), 150e-6, 99e-6)
    assert abs(peak - 5.0) < 0.05
    # 5 mV decays to 1 mV after 2 us * ln 5 = 3.2 us
    assert abs(settle - 3.22) < 0.1
    assert reversals == 0


def test_ringing_edge_is_counted():
    _, _, reversals = step_response(TIME, response("ring", 5e-3, 4e-6), 150e-6, 99e-6)
    assert reversals >= 2


def test_script_takes_the_worse_edge(tmp_path):
    vbg = response("decay", 5e-3, 2e-6)
    vbg += np.where(TIME >= 250e-6, 3e-3 * np.exp(-np.clip(TIME - 250e-6, 0, None) / 6e-6), 0.0)
    rows = "\n".join(f"{t:.9e} 3.3 {v:.9e}" for t, v in zip(TIME, vbg))
    (tmp_path / "step.txt").write_text(" time v(vdd) v(vbg)\n" + rows + "\n")
    result = subprocess.run([sys.executable, str(CHECK)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0
    settle = float(result.stdout.split("step_settle_us = ")[1].split()[0])
    # second edge: 5 mV exp(-t / 2 us) + 3 mV exp(-t / 6 us) falls to 1 mV at 7.39 us, later than the first
    assert abs(settle - 7.39) < 0.1


def test_garbled_or_missing_record_fails(tmp_path):
    vbg = response("decay", 5e-3, 2e-6)
    vbg[15005] = np.nan
    with pytest.raises(MeasureError):
        step_response(TIME, vbg, 150e-6, 99e-6)
    result = subprocess.run([sys.executable, str(CHECK)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
