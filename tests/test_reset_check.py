"""Reset check tests"""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

from reset_check import measure_power_up, measure_reset  # noqa: E402
from spillway.measure import MeasureError  # noqa: E402

CHECK = pathlib.Path(__file__).resolve().parent.parent / "benches" / "reset_check.py"

# Record of the deck's shape: a 10 us ramp to 3.3 V, a dip to 2.7 V at 330 us and a slow rise
# from 2.84 to 3.08 V at 0.5 mV/us from 380 us
RAMP = 10e-6
DIP = 330e-6
RISE = 380e-6
VTH_FALL = 2.87
VTH_RISE = 2.95
DELAY = 180e-6


def supply(time):
    """Return the deck's supply at each time."""
    return np.interp(time, [0, RAMP, DIP, DIP + 20e-6, DIP + 40e-6, RISE, RISE + 480e-6],
                     [0, 3.3, 3.3, 2.7, 2.7, 2.84, 3.08])


def record(release_after=DELAY, bor_edge="fall", reset_level=0.012):
    """Return time, VDD, RESET_N and BOR of a supervisor with known thresholds and delay."""
    time = np.linspace(0, RISE + 480e-6, 17201)
    vdd = supply(time)
    crossed = RAMP * VTH_RISE / 3.3
    released = crossed + release_after
    fell = DIP + 20e-6 * (3.3 - VTH_FALL) / 0.6
    slow = RISE + (VTH_RISE - 2.84) / 0.5e3

    # BOR high below the rising threshold on the ramp and from the dip's crossing to the slow one
    bor_high = (time < crossed) | ((time > fell) & (time < slow))
    if bor_edge == "rise":
        bor_high = ~bor_high
    bor = np.where(bor_high, vdd, 0.0)

    # RESET_N low from power-up to release and again from the dip on
    reset_high = (time > released) & (time < fell)
    reset_n = np.where(reset_high, vdd, np.minimum(vdd, reset_level))
    return time, vdd, reset_n, bor


def write_record(folder, columns, header=" time v(vdd) v(reset_n) v(bor)"):
    """Write columns as the deck's wrdata table."""
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    (folder / "reset.txt").write_text(header + "\n" + rows + "\n")


def run_check(folder, phases="2"):
    """Run the check script on the record in folder."""
    return subprocess.run([sys.executable, str(CHECK)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_PHASES": phases})


def power_up(record_columns):
    """Return the columns of a record cut at the dip, as a power-up-alone run writes it."""
    keep = record_columns[0] < DIP
    return tuple(column[keep] for column in record_columns)


def test_known_record_gives_its_threshold_delay_and_level():
    result = measure_reset(*record())
    assert abs(result["vth_rise_v"] - VTH_RISE) < 0.001
    assert abs(result["delay_us"] - DELAY * 1e6) < 0.1
    assert abs(result["vol_v"] - 0.012) < 1e-6


def test_script_prints_the_figures(tmp_path):
    write_record(tmp_path, record())
    result = run_check(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert abs(float(figures["delay_us"]) - 180.0) < 0.1
    assert abs(float(figures["vth_rise_v"]) - VTH_RISE) < 0.001
    assert abs(float(figures["vol_v"]) - 0.012) < 1e-5


def test_swapped_bor_edge_fails():
    with pytest.raises(MeasureError):
        measure_reset(*record(bor_edge="rise"))


def test_release_before_the_threshold_fails():
    with pytest.raises(MeasureError):
        measure_reset(*record(release_after=-3e-6))


def test_release_after_the_dip_fails():
    with pytest.raises(MeasureError):
        measure_reset(*record(release_after=DIP))


def test_reset_not_asserted_in_the_dip_fails():
    time, vdd, reset_n, bor = record()
    released = RAMP * VTH_RISE / 3.3 + DELAY
    reset_n = np.where(time > released, vdd, reset_n)
    with pytest.raises(MeasureError):
        measure_reset(time, vdd, reset_n, bor)


def test_missing_record_fails(tmp_path):
    result = run_check(tmp_path)
    assert result.returncode != 0
    assert "delay_us" not in result.stdout


def test_missing_vector_fails(tmp_path):
    time, vdd, reset_n, _ = record()
    write_record(tmp_path, (time, vdd, reset_n), header=" time v(vdd) v(reset_n)")
    result = run_check(tmp_path)
    assert result.returncode != 0


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path, record())
    text = (tmp_path / "reset.txt").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "reset.txt").write_text("\n".join(text) + "\n")
    result = run_check(tmp_path)
    assert result.returncode != 0
    assert "delay_us" not in result.stdout


def test_not_finite_record_fails(tmp_path):
    time, vdd, reset_n, bor = record()
    vdd = vdd.copy()
    vdd[4000] = np.nan
    write_record(tmp_path, (time, vdd, reset_n, bor))
    result = run_check(tmp_path)
    assert result.returncode != 0


def test_power_up_alone_times_the_delay_from_the_middle_of_the_range():
    time, vdd, reset_n, _ = power_up(record())
    result = measure_power_up(time, vdd, reset_n)

    # Expect the known delay, less the ramp's time from the threshold to the middle of the range
    middle = (0.97 * 2.90 + 0.040 + 1.03 * 2.90 + 0.100) / 2
    expected = DELAY - RAMP * (middle - VTH_RISE) / 3.3
    assert abs(result["delay_us"] - expected * 1e6) < 0.05
    assert abs(result["delay_us"] - DELAY * 1e6) < 0.4
    assert abs(result["vol_v"] - 0.012) < 1e-6


def test_power_up_alone_on_a_slow_ramp_fails():
    time = np.linspace(0, 1.3e-3, 13001)
    vdd = np.interp(time, [0, 1e-3, 1.3e-3], [0, 3.3, 3.3])
    reset_n = np.where(time > 1.1e-3, vdd, 0.01)
    with pytest.raises(MeasureError):
        measure_power_up(time, vdd, reset_n)


def test_power_up_alone_released_early_fails():
    time, vdd, reset_n, _ = power_up(record(release_after=-3e-6))
    with pytest.raises(MeasureError):
        measure_power_up(time, vdd, reset_n)


def test_script_prints_the_power_up_figures(tmp_path):
    write_record(tmp_path, power_up(record()))
    result = run_check(tmp_path, phases="1")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"delay_us", "vol_v"}
    assert abs(float(figures["delay_us"]) - 180.0) < 0.4


def test_power_up_record_read_as_a_whole_one_fails(tmp_path):
    write_record(tmp_path, power_up(record()))
    result = run_check(tmp_path)
    assert result.returncode != 0
    assert "delay_us" not in result.stdout
