"""Model tests"""

import importlib.util
import os
import pathlib

import numpy as np
import pytest

from model import circuit, mismatch, noise, sense, threshold, trim
from model import yield_ as population
from spillway.measure import MeasureError
from spillway.waveform import read_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def load_bench():
    """Import benches/model.py as a module."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def hand_threshold():
    """Return parameters worked by hand: 1 mV per LSB at the tap, k_F 0.4, R_par 1 MOhm."""
    return threshold.Threshold(temp=27, vbg=1.2, offset=1e-3, offset_rise=1e-3, k_fall=0.4, k_rise=0.39,
                               r_par=1e6, bit_volts=np.array([1, 2, 4, 8, 16, 32]) * 1e-3, rise_share=0.98)


KIT = mismatch.Coefficients(nmos_vth=7e-3, nmos_mobility=5e-3, nmos_width=3e-9, nmos_length=3e-9,
                            pmos_vth=4.5e-3, pmos_mobility=4e-3, pmos_width=3e-9, pmos_length=3e-9,
                            rhigh_sheet=0.05, rhigh_width=0.01, rhigh_length=0.01, npn_area=0.1)


# Threshold equation
def test_falling_threshold_by_hand():
    # (1.2 + 0.001 - 5 mV) / 0.4 at code 5
    assert threshold.falling(hand_threshold(), 5) == pytest.approx(2.99)


def test_more_code_lowers_the_threshold():
    p = hand_threshold()
    assert threshold.falling(p, 32) < threshold.falling(p, 31)
    assert threshold.falling(p, 0) == pytest.approx(1.201 / 0.4)


def test_rising_threshold_and_hysteresis_by_hand():
    p = hand_threshold()
    rise = (1.201 - 0.98 * 5e-3) / 0.39
    assert threshold.rising(p, 5) == pytest.approx(rise)
    assert threshold.hysteresis(p, 5) == pytest.approx(rise - 2.99)


def test_lsb_and_weights_by_hand():
    p = hand_threshold()
    assert p.lsb_current == pytest.approx(1e-9)
    assert p.lsb == pytest.approx(2.5e-3)
    assert p.weights == pytest.approx([1, 2, 4, 8, 16, 32])


def test_codes_outside_the_range_are_refused():
    with pytest.raises(ValueError):
        threshold.falling(hand_threshold(), 64)
    with pytest.raises(ValueError):
        threshold.code_bits(-1)


def test_fit_by_hand():
    # 1 to 32 nA per bit into 1.2 MOhm, k_F 0.4 and k_R 0.39 at 2.9 V, rising tap at 98% of the DAC voltage
    currents = np.array([1, 2, 4, 8, 16, 32]) * 1e-9
    dac = 63e-9 * 1.2e6
    taps = [1.16, 1.16 + dac, 1.131, 1.131 + 0.98 * dac]
    p = threshold.fit(27, 2.9, 1.2, taps, currents, (2.9, 1.2005, 1.2))
    assert p.k_fall == pytest.approx(0.4)
    assert p.k_rise == pytest.approx(0.39)
    assert p.r_par == pytest.approx(1.2e6)
    assert p.bit_volts == pytest.approx(currents * 1.2e6)
    assert p.rise_share == pytest.approx(0.98)
    assert p.offset == pytest.approx(0.5e-3)
    assert p.offset_rise == pytest.approx(0.5e-3)


@pytest.mark.parametrize("taps, currents", [
    ([1.16, np.nan, 1.131, 1.2], [1e-9] * 6),
    ([1.16, 1.2, 1.131, 1.2], [1e-9] * 5),
    ([1.16, 1.2, 1.17, 1.2], [1e-9] * 6),
    ([1.16, 1.15, 1.131, 1.14], [1e-9] * 6),
])
def test_fit_refuses_garbled_block_results(taps, currents):
    with pytest.raises(threshold.FitError):
        threshold.fit(27, 2.9, 1.2, taps, currents, (2.9, 1.2, 1.2))


def test_quadratic_through_three_temperatures():
    a, b, c = threshold.quadratic([-20, 27, 85], [1.0 + 2e-3 * (-47) + 1e-5 * 47 ** 2, 1.0,
                                                 1.0 + 2e-3 * 58 + 1e-5 * 58 ** 2])
    assert (a, b, c) == pytest.approx((1.0, 2e-3, 1e-5))
    with pytest.raises(threshold.FitError):
        threshold.quadratic([27, 27, 85], [1, 1, 1])


# Mismatch coefficients
def test_mos_sigmas_by_hand():
    # 10 by 10 um NMOS: 0.7 mV, and beta from 0.05%, 0.03% and 0.03%
    vth, beta = mismatch.mos_sigmas(KIT, "nmos", 10e-6, 10e-6)
    assert vth == pytest.approx(0.7e-3)
    assert beta == pytest.approx(np.sqrt(5e-4 ** 2 + 3e-4 ** 2 + 3e-4 ** 2))


def test_rhigh_sigma_by_hand():
    # 1 by 28 um drawn, 0.96 um wide in the kit: 5% / sqrt(26.88), 0.01 / sqrt(28) / 0.96, 0.01 / sqrt(0.96) / 28
    expected = np.sqrt((0.05 / np.sqrt(0.96 * 28)) ** 2 + (0.01 / np.sqrt(28) / 0.96) ** 2
                       + (0.01 / np.sqrt(0.96) / 28) ** 2)
    assert mismatch.rhigh_sigma(KIT, 1e-6, 28e-6) == pytest.approx(expected)
    assert 0.0095 < expected < 0.0100


def test_kit_coefficients_are_read():
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not models.exists():
        pytest.fail(f"the kit's models are not at {models}")
    kit = mismatch.read(models)
    assert kit.nmos_vth == pytest.approx(7e-3)
    assert kit.pmos_vth == pytest.approx(4.5e-3)
    assert kit.rhigh_sheet == pytest.approx(0.05)
    assert kit.npn_area == pytest.approx(0.1)


def test_garbled_kit_library_fails():
    with pytest.raises(mismatch.KitError):
        mismatch.read(CASES / "model_garbled_kit")
    with pytest.raises(mismatch.KitError):
        mismatch.read(CASES / "no_such_folder")


def test_gate_equivalent_by_hand():
    # a 1% beta error at gm/Id of 20 is 0.5 mV on the gate
    assert mismatch.gate_equivalent(1e-3, 0.01, 20) == pytest.approx(1.5e-3)
    assert mismatch.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)


# Trim search
def linear_die(code, lsb=7.4e-3):
    """Return a threshold function whose search ends at code: above the forced supply up to code, below it after."""
    top = trim.FORCED_SUPPLY + (code + 0.5) * lsb
    return lambda trial: top - np.asarray(trial) * lsb


@pytest.mark.parametrize("code, left", [(0, 0), (20, 20), (40, 23), (63, 0)])
def test_search_finds_known_codes(code, left):
    rng = np.random.default_rng(1)
    found = trim.search(linear_die(code), 1, rng, 0.0)
    assert found[0] == code
    assert trim.spare(found, linear_die(code))[0] == left


def test_die_beyond_the_range_has_no_spare():
    rng = np.random.default_rng(1)
    high = linear_die(64.2)
    found = trim.search(high, 1, rng, 0.0)
    assert found[0] == 63
    assert trim.spare(found, high)[0] == -1
    low = linear_die(-0.6)
    found = trim.search(low, 1, rng, 0.0)
    assert found[0] == 0
    assert trim.spare(found, low)[0] == -1


def test_search_takes_the_majority_of_three():
    # A threshold exactly at the forced supply on the last bit splits the votes evenly over many dies
    rng = np.random.default_rng(2)
    dies = 4000
    found = trim.search(lambda trial: trim.FORCED_SUPPLY + 20.5 * 7.4e-3 - trial * 7.4e-3 + 3.7e-3 * (trial % 2 == 1),
                        dies, rng, 1e-3)
    assert set(np.unique(found)) <= {20, 21}
    assert 0.4 < np.mean(found == 21) < 0.6


def test_search_with_noise_stays_within_one_code():
    rng = np.random.default_rng(3)
    found = trim.search(linear_die(33), 2000, rng, 0.3e-3)
    assert np.all(np.abs(found - 33) <= 1)


# Dies and yield
def test_nominal_population_follows_the_equation():
    p = hand_threshold()
    dies = population.Population([p], [], KIT, dies=3)
    assert dies.falling(np.array([0, 5, 63]), 27) == pytest.approx(threshold.falling(p, np.array([0, 5, 63])))


def test_population_spread_by_hand():
    # One 10 by 10 um NMOS moving VBG one to one: sigma 0.7 mV of Vth, beta 0.066% at gm/Id 10
    p = hand_threshold()
    device = population.Contribution("pair", "nmos", 1, 10e-6, 10e-6, {"vbg": {27: 1.0}}, gm_over_id={27: 10.0})
    dies = population.Population([p], [device], KIT, dies=40000, seed=5)
    vth, beta = mismatch.mos_sigmas(KIT, "nmos", 10e-6, 10e-6)
    expected = np.sqrt(vth ** 2 + (beta / 10) ** 2) / 0.4
    assert np.std(dies.falling(np.full(40000, 5), 27)) == pytest.approx(expected, rel=0.03)


def test_divider_mismatch_moves_the_ratio():
    # A top section 1% high lowers k_F from 0.4 to 0.4 / (0.4 + 0.6 * 1.01)
    p = hand_threshold()
    dies = population.Population([p], [], KIT, dies=1)
    dies.shifts[27]["top"][:] = 0.01
    k = 0.4 / (0.4 + 0.6 * 1.01)
    r_ratio = 1.01 / (0.4 + 0.6 * 1.01)
    assert dies.falling(np.array([5]), 27)[0] == pytest.approx((1.201 - 5e-3 * r_ratio) / k)


def test_unknown_output_is_refused():
    device = population.Contribution("stray", "nmos", 1, 1e-6, 1e-6, {"nowhere": {27: 1.0}}, gm_over_id={27: 10.0})
    with pytest.raises(ValueError):
        population.Population([hand_threshold()], [device], KIT, dies=2)


def test_yield_counts_dies_inside_the_window():
    thresholds = np.array([[2.9, 2.9, 2.9], [2.9, 2.96, 2.9], [2.843, 2.957, 2.9], [2.84, 2.9, 2.9]])
    assert population.yield_pct(thresholds) == pytest.approx(50.0)


def test_spread_by_hand():
    mean, three_sigma = population.spread_pct([2.871, 2.929])
    assert mean == pytest.approx(0.0, abs=1e-9)
    assert three_sigma == pytest.approx(3.0)


# Noise
def test_flat_noise_integrates_to_its_bandwidth():
    frequency = np.linspace(0, 100, 1001)
    assert noise.integrate(frequency, np.full(1001, 1e-6)) == pytest.approx(1e-5)


def test_threshold_noise_adds_the_reference_over_k_fall():
    frequency = np.linspace(0, 100, 101)
    core = np.full(101, 3e-6)
    reference = np.full(101, 1.6e-6)
    total = noise.threshold_rms(frequency, core, core * 50, reference, 0.4)
    assert total == pytest.approx(np.sqrt(3e-6 ** 2 + 4e-6 ** 2) * 10)


def test_comparator_response_limits_the_band():
    # A single pole at 10 Hz passes about 10 * pi / 2 Hz of white noise
    frequency = np.logspace(-2, 5, 7001)
    gain = 1 / np.sqrt(1 + (frequency / 10) ** 2)
    total = noise.threshold_rms(frequency, np.ones_like(frequency), gain, np.zeros_like(frequency), 0.4)
    assert total == pytest.approx(np.sqrt(10 * np.pi / 2), rel=0.01)
    assert noise.bandwidth(frequency, np.ones_like(frequency), gain) == pytest.approx(10, rel=0.01)


@pytest.mark.parametrize("density", [[1.0, np.nan, 1.0], [1.0, -1.0, 1.0], [1.0, 1.0]])
def test_garbled_noise_fails(density):
    with pytest.raises(noise.NoiseError):
        noise.integrate([1.0, 2.0, 3.0], density)


# Sense
def test_sense_error_by_hand():
    assert sense.error_pct(0.6e-3, 60e-3) == pytest.approx(0.0)
    assert sense.error_pct(0.594e-3, 60e-3) == pytest.approx(-1.0)
    point = sense.SensePoint(60e-3, 0.6e-3, 18e-3, 2e-6)
    assert point.three_sigma_pct == pytest.approx(1.0)
    assert point.on_resistance == pytest.approx(0.3)


def test_isense_sigma_by_hand():
    # Two pair halves of 200 by 25 um, 10 uA per volt each: sigma_Vth 0.099 mV
    vth, beta = mismatch.mos_sigmas(KIT, "nmos", 200e-6, 25e-6)
    groups = [("nmos", 1, 200e-6, 25e-6, 10e-6, 20.0), ("nmos", 1, 200e-6, 25e-6, -10e-6, 20.0)]
    expected = np.sqrt(2) * 10e-6 * np.sqrt(vth ** 2 + (beta / 20) ** 2)
    assert sense.isense_sigma(KIT, groups) == pytest.approx(expected)


def test_sense_curve_by_hand():
    # Three sigma of 8% at 15 mA and 2% at 60 mA: a + b / I with b = 0.12 %A and a = 0
    low = sense.SensePoint(15e-3, 15e-3 / 100 * 1.01, 4e-3, 0.08 / 3 * 15e-3 / 100)
    high = sense.SensePoint(60e-3, 60e-3 / 100 * 0.99, 16e-3, 0.02 / 3 * 60e-3 / 100)
    error, spread = sense.curve([high, low], [5e-3, 15e-3, 30e-3, 60e-3], 10e-3)
    assert error == pytest.approx([-100.0, 1.0, 1.0 - 2.0 / 3, -1.0])
    assert spread == pytest.approx([0.0, 8.0, 4.0, 2.0])
    with pytest.raises(ValueError):
        sense.curve([high], [30e-3], 10e-3)


def test_detector_threshold_in_either_order():
    loads = np.array([0, 2e-3, 4e-3, 6e-3, 8e-3])
    isense = np.array([0, 0, 1e-9, 59e-6, 80e-6])
    drops = loads * 0.3
    for order in (slice(None), slice(None, None, -1)):
        drop, load = sense.detector_threshold(loads[order], isense[order], drops[order])
        assert (drop, load) == pytest.approx((1.8e-3, 6e-3))
    with pytest.raises(ValueError):
        sense.detector_threshold(loads, np.zeros(5), drops)


# Netlist
def test_flatten_and_groups():
    devices = circuit.flatten((CASES / "model_divider.spice").read_text(), "tiny")
    assert [d.path for d in devices if d.kind == "rhigh"] == ["xu1.xr", "xu2.xr", "xu3.xr", "xr4"]
    chain = circuit.divider_chain(devices)
    top, bottom = circuit.split_divider(chain)
    assert (len(top), len(bottom)) == (2, 2)
    sizes = sorted(len(group) for group in circuit.groups(devices))
    assert sizes == [1, 1, 1, 1, 1, 1, 2]


def flat_divider():
    """Return the small core with its divider units written in place."""
    text = (CASES / "model_divider.spice").read_text()
    return (text.replace("XU1 VDD n1 unit", "XR1 VDD n1 VSS rhigh w=1u l=28u")
            .replace("XU2 n1 fall unit", "XR2 n1 fall VSS rhigh w=1u l=28u")
            .replace("XU3 fall n2 unit", "XR3 fall n2 VSS rhigh w=1u l=28u"))


def test_perturbed_copy_moves_one_device_per_group():
    copy, found = circuit.perturbed(flat_divider(), "tiny")
    assert len(found) == 7
    assert "XMP1 out perturb_node_" in copy
    assert "XMP2 out out VDD" in copy
    assert copy.count("Bperturb_") == 7
    assert ".subckt tiny VDD VSS VBG IB_DAC perturb_index" in copy


def test_an_instance_with_m_counts_as_its_units():
    flat = flat_divider().replace("XMP1 out out VDD VDD sg13_hv_pmos w=2u l=1u",
                                  "XMP1 out out VDD VDD sg13_hv_pmos w=2u l=1u m=3")
    devices = circuit.flatten(flat, "tiny")
    assert [d.path for d in devices if d.kind == "pmos"] == ["xmp1#0", "xmp1#1", "xmp1#2", "xmp2"]
    assert circuit.instance_path(devices[5], "xcore") == "n.xcore.xmp1.nsg13_hv_pmos"
    copy, found = circuit.perturbed(flat, "tiny")
    assert sorted(len(group) for group in found) == [1, 1, 1, 1, 1, 1, 4]
    assert "XMP1 out out VDD VDD sg13_hv_pmos w=2u l=1u m=2" in copy
    assert "XMP1_unit out perturb_node_6 VDD VDD sg13_hv_pmos w=2u l=1u" in copy
    with pytest.raises(circuit.CircuitError):
        circuit.flatten(flat.replace("m=3", "m=2.5"), "tiny")


def test_perturbed_refuses_a_hierarchical_cell():
    with pytest.raises(circuit.CircuitError):
        circuit.perturbed((CASES / "model_divider.spice").read_text(), "tiny")


def test_bor_core_parts_are_found():
    text = "".join((ROOT / "blocks" / f"{name}.spice").read_text()
                   for name in ("bor_core", "divider", "trim_dac", "comparator"))
    devices = circuit.flatten(text, "bor_core")
    top, bottom = circuit.split_divider(circuit.divider_chain(devices))
    assert (len(top), len(bottom)) == (74, 46)
    dac = circuit.find_dac(devices)
    assert [len(bit) for bit in dac.bits] == [1, 2, 4, 8, 16, 32]
    assert len(dac.diodes) == 16
    assert len(dac.steering) == 6
    comparator = circuit.find_comparator(devices)
    assert comparator.first == "xcmp.first"
    assert [d.path for d in comparator.plus] == ["xcmp.xm1"]


def test_missing_cell_fails():
    with pytest.raises(circuit.CircuitError):
        circuit.flatten("* empty\n", "bor_core")
    with pytest.raises(circuit.CircuitError):
        circuit.value("1.2x3")


# Bench parsers
def trip_table(below):
    supply = np.linspace(2.92, 2.88, len(below))
    return {"v(vdd)": supply, "v(below)": np.asarray(below, dtype=float) * supply,
            "v(xcore.tap)": 0.4 * supply, "v(vbg)": np.full(len(below), 1.16)}


def test_bench_trip_is_interpolated():
    bench = load_bench()
    supply, tap, vbg, index = bench.trip_point(trip_table([0, 0, 0.25, 0.75, 1, 1]), "rise")
    assert index == 2
    assert supply == pytest.approx(2.92 - 2.5 * 0.008, abs=1e-4)
    assert tap == pytest.approx(0.4 * supply, abs=1e-6)


@pytest.mark.parametrize("below", [[0, 0, 0, 0, 0, 0], [0, 1, 0, 1, 0, 1], [1, 1, 0.5, 0, 0, 0]])
def test_bench_trip_without_one_edge_fails(below):
    bench = load_bench()
    with pytest.raises(bench.BenchError):
        bench.trip_point(trip_table(below), "rise")


def test_bench_garbled_block_output_fails(tmp_path):
    bench = load_bench()
    with pytest.raises(MeasureError):
        read_table(CASES / "model_garbled_trip.txt", ["v-sweep", "v(below)"])
    with pytest.raises(MeasureError):
        bench.node_state(tmp_path / "missing.txt")
    few = tmp_path / "few.txt"
    few.write_text("time vbg\n0 1.1\n1 1.2\n")
    with pytest.raises(bench.BenchError):
        bench.node_state(few)


# Transistor check window
def check_ramp(edge_time):
    time = np.linspace(0, 100e-6, 101)
    supply = 2.95 - 1e3 * time
    below = np.where(time >= edge_time, 3.0, 0.0)
    return time, supply, below


def test_window_threshold_inside():
    bench = load_bench()
    time, supply, below = check_ramp(40.5e-6)
    assert bench.window_threshold(time, supply, below, 10e-6, 90e-6) == pytest.approx(2.9095, abs=1e-3)


@pytest.mark.parametrize("edge_time", [5e-6, 95e-6])
def test_window_threshold_outside_is_none(edge_time):
    bench = load_bench()
    time, supply, below = check_ramp(edge_time)
    assert bench.window_threshold(time, supply, below, 10e-6, 90e-6) is None


def test_window_threshold_garbled_fails():
    bench = load_bench()
    time, supply, below = check_ramp(40.5e-6)
    below[3] = np.nan
    with pytest.raises(MeasureError):
        bench.window_threshold(time, supply, below, 10e-6, 90e-6)
