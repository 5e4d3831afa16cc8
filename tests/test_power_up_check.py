"""Power-up check tests"""

import os
import pathlib
import subprocess
import sys

import numpy as np

CHECK = pathlib.Path(__file__).resolve().parent.parent / "benches" / "power_up_check.py"
HEADER = " time v(vdd) v(reset_n) v(en) v(vout) i(vpin) i(vload)\n"


def record(vhigh=3.3, release=220e-6, error=0.02, enable_inverted=False, reset_inverted=False,
           sense_delay=0.0, vout_rise=0.0):
    """Return the columns of a power-up record with a known answer."""
    time = np.linspace(0, 480e-6, 4801)
    vdd = np.minimum(time / 20e-6, 1.0) * vhigh

    # Release RESET_N, or keep it low
    released = np.zeros_like(time, dtype=bool) if release is None else time >= release
    reset_n = np.where(released, vdd, 0.01)
    if reset_inverted:
        reset_n = np.where(released, 0.01, vdd)

    # EN high from 40 to 240 us and from 290 us on
    enable_high = ((time >= 40e-6) & (time < 240e-6)) | (time >= 290e-6)
    if enable_inverted:
        enable_high = ~enable_high & (time >= 40e-6)
    enable = np.where(enable_high, vdd, 0.0)

    # VOUT follows VDD while on and decays with 5.5 us while off
    vout = np.where(enable_high, vdd - 0.02, 0.0)
    off = (time >= 240e-6) & (time < 290e-6)
    vout[off] = (vhigh - 0.02) * np.exp(-(time[off] - 240e-6) / 5.5e-6)

    # VOUT ramps up over vout_rise after EN's second rise, from exactly 0 V
    if vout_rise > 0:
        vout[off] = 0.0
        rising = (time >= 290e-6) & (time < 290e-6 + vout_rise)
        vout[rising] *= (time[rising] - 290e-6) / vout_rise

    # 60 mA from 160 us, sensed at 1/100 with a known error while on
    iload = np.where(time >= 160e-6, vout / 55.0, 0.0)
    isense = np.where(enable_high, iload / 100 * (1 + error), 0.0)

    # ISENSE blind for sense_delay after EN's second rise
    isense[(time >= 290e-6) & (time < 290e-6 + sense_delay)] = 0.0
    return time, vdd, reset_n, enable, vout, isense, iload


def write(folder, columns, garble=False):
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    if garble:
        rows[100] = rows[100].replace(rows[100].split()[3], "nan", 1)
    (folder / "power_up.txt").write_text(HEADER + "\n".join(rows) + "\n")


def run_check(folder):
    return subprocess.run([sys.executable, str(CHECK)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def figure(result, name):
    return float(result.stdout.split(f"{name} = ")[1].split()[0])


def test_good_power_up_meets_every_checkpoint(tmp_path):
    write(tmp_path, record())
    result = run_check(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result, "errors") == 0
    # 2% sense error, and release 220 us less the 2.85 V crossing at 17.27 us
    assert abs(figure(result, "ratio_err_pct") - 2.0) < 0.05
    assert abs(figure(result, "release_us") - (220 - 2.85 / 3.3 * 20)) < 0.1


def test_sense_error_beyond_ten_percent_is_missed_twice(tmp_path):
    write(tmp_path, record(error=0.12))
    result = run_check(tmp_path)
    assert result.returncode == 0
    assert figure(result, "errors") == 2


def test_sense_after_enable_is_timed_from_the_second_rise(tmp_path):
    write(tmp_path, record(sense_delay=50e-6))
    result = run_check(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result, "errors") == 0
    # EN crosses half of VDD between the samples at 289.9 and 290 us
    assert abs(figure(result, "sense_enable_us") - 50.0) < 0.2


def test_sense_at_once_after_enable_times_zero(tmp_path):
    write(tmp_path, record())
    result = run_check(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result, "sense_enable_us") < 0.1


def test_sense_that_follows_a_load_rising_from_zero_times_zero(tmp_path):
    write(tmp_path, record(vout_rise=20e-6))
    result = run_check(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result, "sense_enable_us") < 0.1


def test_sense_that_never_settles_after_enable_prints_no_time(tmp_path):
    write(tmp_path, record(sense_delay=200e-6))
    result = run_check(tmp_path)
    assert result.returncode == 0, result.stderr
    # sense_again misses, and the sense time is left out rather than printed
    assert figure(result, "errors") == 1
    assert "sense_enable_us" not in result.stdout
    assert "sense_enable: no figure" in result.stderr


def test_late_release_is_missed(tmp_path):
    write(tmp_path, record(release=330e-6))
    result = run_check(tmp_path)
    assert result.returncode == 0
    assert figure(result, "errors") == 1


def test_reset_held_below_the_threshold_passes(tmp_path):
    write(tmp_path, record(vhigh=2.7, release=None))
    result = run_check(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result, "errors") == 0


def test_release_below_the_threshold_is_missed(tmp_path):
    write(tmp_path, record(vhigh=2.7))
    result = run_check(tmp_path)
    assert result.returncode == 0
    assert figure(result, "errors") == 1


def test_swapped_reset_edge_is_missed(tmp_path):
    write(tmp_path, record(reset_inverted=True))
    result = run_check(tmp_path)
    assert result.returncode != 0 or figure(result, "errors") >= 2


def test_swapped_enable_edges_fail(tmp_path):
    write(tmp_path, record(enable_inverted=True))
    result = run_check(tmp_path)
    assert result.returncode != 0
    assert "errors" not in result.stdout


def test_missing_record_fails(tmp_path):
    result = run_check(tmp_path)
    assert result.returncode != 0


def test_missing_vector_fails(tmp_path):
    columns = record()
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns[:-1])]
    (tmp_path / "power_up.txt").write_text(" time v(vdd) v(reset_n) v(en) v(vout) i(vpin)\n" + "\n".join(rows) + "\n")
    result = run_check(tmp_path)
    assert result.returncode != 0


def test_garbled_record_fails(tmp_path):
    write(tmp_path, record(), garble=True)
    result = run_check(tmp_path)
    assert result.returncode != 0
