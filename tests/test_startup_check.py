"""Start-up check tests"""

import os
import pathlib
import subprocess
import sys

import numpy as np

CHECK = pathlib.Path(__file__).resolve().parent.parent / "benches" / "startup_check.py"


def run_check(folder, vbg_final, ready_high=True, tramp=10e-6, ready_after=30e-6):
    """Write a start-up record with a known answer and run the check on it."""
    time = np.linspace(0, tramp + 200e-6, 4001)
    vdd = np.minimum(time / tramp, 1.0) * 3.3
    vbg = vbg_final * (1 - np.exp(-np.maximum(time - tramp, 0) / 4e-6)) * (time > tramp)
    ready = np.where((time > tramp + ready_after) & ready_high, vdd, 0.0)
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(time, vdd, vbg, ready))
    (folder / "startup.txt").write_text(" time v(vdd) v(vbg) v(ready)\n" + rows + "\n")
    return subprocess.run([sys.executable, str(CHECK)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_started_core_gives_its_settling_time(tmp_path):
    result = run_check(tmp_path, 1.195)
    assert result.returncode == 0
    settle = float(result.stdout.split("settle_us = ")[1].split()[0])
    # 4 us * ln(100) = 18.4 us after the ramp
    assert abs(settle - 18.42) < 0.2


def test_core_stuck_low_fails(tmp_path):
    result = run_check(tmp_path, 0.5)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def test_missing_ready_fails(tmp_path):
    result = run_check(tmp_path, 1.195, ready_high=False)
    assert result.returncode != 0


def test_missing_record_fails(tmp_path):
    result = subprocess.run([sys.executable, str(CHECK)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0


def test_ready_after_settling_gives_a_small_error(tmp_path):
    result = run_check(tmp_path, 1.195)
    assert result.returncode == 0
    error = float(result.stdout.split("ready_err_pct = ")[1].split()[0])
    # exp(-30 us / 4 us) = 0.055%
    assert abs(error - 0.0553) < 0.01


def test_early_ready_gives_the_vbg_error(tmp_path):
    result = run_check(tmp_path, 1.195, ready_after=8e-6)
    assert result.returncode == 0
    error = float(result.stdout.split("ready_err_pct = ")[1].split()[0])
    # exp(-8 us / 4 us) = 13.5%
    assert abs(error - 13.53) < 0.3


def run_dip_check(folder, ready_during_dip):
    """Write a record of a dip to 1.5 V with VBG 2% low during it, and run the check on it."""
    time = np.linspace(0, 700e-6, 7001)
    vdd = np.interp(time, [0, 10e-6, 200e-6, 300e-6, 500e-6, 510e-6, 700e-6], [0, 3.3, 3.3, 1.5, 1.5, 3.3, 3.3])
    vbg = np.where((time > 300e-6) & (time < 510e-6), 1.195 * 0.98, 1.195) * (time > 10e-6)
    ready = np.where(time > 40e-6, vdd, 0.0)
    if not ready_during_dip:
        ready = np.where((time > 300e-6) & (time < 530e-6), 0.0, ready)
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(time, vdd, vbg, ready))
    (folder / "startup.txt").write_text(" time v(vdd) v(vbg) v(ready)\n" + rows + "\n")
    return subprocess.run([sys.executable, str(CHECK)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_ready_is_judged_from_the_return_out_of_a_shallow_dip(tmp_path):
    # VDD never falls below 1.2 V, so READY is judged from the last rise through 1.6 V
    result = run_dip_check(tmp_path, ready_during_dip=False)
    assert result.returncode == 0
    assert float(result.stdout.split("ready_err_pct = ")[1].split()[0]) < 0.01


def test_ready_high_through_a_dip_with_vbg_low_gives_its_error(tmp_path):
    result = run_dip_check(tmp_path, ready_during_dip=True)
    assert result.returncode == 0
    # VBG is 2% low at the end of the dip while READY stays high through the return
    assert abs(float(result.stdout.split("ready_err_pct = ")[1].split()[0]) - 2.0) < 0.05
