"""Measurement tests"""

import numpy as np
import pytest

from spillway import measure
from spillway.measure import MeasureError
from spillway.waveform import read_table


def ramp_and_trip(start, stop, trip):
    """Return a supply ramp and an output that switches where the supply passes trip."""
    time = np.linspace(0.0, 1e-3, 1001)
    supply = start + (stop - start) * time / time[-1]
    if stop < start:
        output = np.where(supply < trip, supply, 0.0)
    else:
        output = np.where(supply > trip, 0.0, supply)
    return time, supply, output


def test_falling_threshold_on_a_falling_ramp():
    # BOR rises when VDD falls through 2.90 V
    time, supply, bor = ramp_and_trip(3.2, 2.6, 2.90)
    assert measure.threshold_from_ramp(time, supply, bor, 1.3, "rise") == pytest.approx(2.90, abs=1e-3)


def test_rising_threshold_on_a_rising_ramp():
    # BOR falls when VDD rises through 2.97 V
    time, supply, bor = ramp_and_trip(2.6, 3.2, 2.97)
    assert measure.threshold_from_ramp(time, supply, bor, 1.3, "fall") == pytest.approx(2.97, abs=1e-3)


def test_swapped_edge_is_not_found():
    time, supply, bor = ramp_and_trip(3.2, 2.6, 2.90)
    with pytest.raises(MeasureError):
        measure.threshold_from_ramp(time, supply, bor, 1.3, "fall")


def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 0.0, 2.0])
    assert measure.crossings(time, signal, 0.5, "rise") == pytest.approx([1.25])
    assert measure.crossings(time, signal, 0.5, "fall").size == 0


def test_edge_delay_counts_from_first_to_second():
    time = np.linspace(0, 500e-6, 5001)
    start = np.where(time > 100e-6, 3.3, 0.0)
    release = np.where(time > 240e-6, 3.3, 0.0)
    delay = measure.edge_delay(time, start, 1.65, "rise", release, 1.65, "rise")
    assert delay == pytest.approx(140e-6, abs=0.2e-6)

    # Swap the two: the release has no later start edge
    with pytest.raises(MeasureError):
        measure.edge_delay(time, release, 1.65, "rise", start, 1.65, "rise")


def test_edge_delay_ignores_edges_before_the_start():
    time = np.linspace(0, 1e-3, 10001)
    start = np.where(time > 500e-6, 3.3, 0.0)
    second = np.where((time > 100e-6) & (time < 200e-6) | (time > 700e-6), 3.3, 0.0)
    delay = measure.edge_delay(time, start, 1.65, "rise", second, 1.65, "rise")
    assert delay == pytest.approx(200e-6, abs=0.2e-6)


def test_average_of_a_known_waveform():
    time = np.linspace(0, 1.0, 101)
    current = 10e-6 + 2e-6 * np.sin(2 * np.pi * 5 * time)
    assert measure.average(time, current, 0.0, 1.0) == pytest.approx(10e-6, rel=1e-3)
    assert measure.average(time, 2 * current, 0.0, 1.0) == pytest.approx(20e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.average(time, current, 0.5, 1.5)


def test_ratio_error_sign_and_scale():
    assert measure.ratio_error_pct(0.66e-3, 60e-3, 100) == pytest.approx(10.0)
    assert measure.ratio_error_pct(0.54e-3, 60e-3, 100) == pytest.approx(-10.0)
    assert measure.ratio_error_pct(0.3e-3, 60e-3, 100) == pytest.approx(-50.0)
    with pytest.raises(MeasureError):
        measure.ratio_error_pct(0.6e-3, 0.0, 100)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([2.0, -5.0], 0.0) == -5.0
    assert measure.worst([-5.0, 2.0], 0.0) == -5.0
    assert measure.worst([2.95, 2.88], 2.90) == 2.95
    assert measure.worst([2.88, 2.95], 2.90) == 2.95
    with pytest.raises(MeasureError):
        measure.worst([], 0.0)


def test_value_outside_record_fails():
    with pytest.raises(MeasureError):
        measure.value_at([0.0, 1.0], [0.0, 1.0], 2.0)


def test_garbled_waveforms_fail():
    with pytest.raises(MeasureError):
        measure.crossings([0.0], [1.0], 0.5, "rise")
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise")
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, float("nan")], 0.5, "rise")
    with pytest.raises(MeasureError):
        measure.crossings([1.0, 0.0], [0.0, 1.0], 0.5, "rise")
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_table_reads_named_vectors(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(vdd) v(bor)\n 0 0 0\n 1e-6 1.5 1.5\n 2e-6 3.3 0\n")
    table = read_table(path, ["time", "v(bor)"])
    assert table["v(vdd)"].tolist() == [0.0, 1.5, 3.3]


def test_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")
    path = tmp_path / "wave.txt"
    path.write_text(" time v(vdd)\n 0 0\n 1e-6 abc\n 2e-6 3.3\n")
    with pytest.raises(MeasureError):
        read_table(path)
    path.write_text(" time v(vdd)\n 0 0\n 1e-6 1.5\n 2e-6 3.3\n")
    with pytest.raises(MeasureError):
        read_table(path, ["v(bor)"])


def test_settle_time_after_a_ramp():
    time = np.linspace(0, 100e-6, 10001)
    vbg = 1.2 * (1 - np.exp(-time / 5e-6))
    # 1% of final is reached at 5 us * ln(100) = 23.03 us
    assert measure.settle_time(time, vbg, 1.2, 0.01, 10e-6) == pytest.approx(13.03e-6, abs=0.05e-6)
    assert measure.settle_time(time, vbg, 1.2, 0.02, 10e-6) == pytest.approx(9.56e-6, abs=0.05e-6)


def test_settle_time_is_zero_when_already_settled():
    time = np.linspace(0, 100e-6, 1001)
    vbg = np.where(time < 20e-6, 0.0, 1.2)
    assert measure.settle_time(time, vbg, 1.2, 0.01, 50e-6) == 0.0


def test_settle_time_of_a_signal_still_moving_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasureError):
        measure.settle_time(time, 1.2 * time / time[-1] + 0.5, 1.2, 0.01, 10e-6)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.full_like(time, 1.2), 0.0, 0.01, 10e-6)
