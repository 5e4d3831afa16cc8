#!/usr/bin/env python3
"""Whole-circuit checkpoints"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from spillway import measure  # noqa: E402
from spillway.measure import MeasureError  # noqa: E402
from spillway.waveform import read_table  # noqa: E402

# Phase times of the deck's sources, in seconds
TRIM_RISE = 250e-6
TRIM_FALL = 710e-6
PAUSE = (750e-6, 1150e-6)
TOP_RAMP = 1150e-6
EN_RISE = 1550e-6
SENSE = (1750e-6, 1840e-6)
DIP = (1850e-6, 2080e-6)
DIP_LOW = (2090e-6, 2150e-6)
END = 2550e-6

LOAD = 60e-3
TARGET = 2.90


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_table(folder / "top.txt", ["time", "v(vdd)", "v(reset_n)", "v(bor)", "v(vout)",
                                          "i(vpin)", "v(done)", "v(trim)"])
    time = wave["time"]
    vdd, reset_n, bor = wave["v(vdd)"], wave["v(reset_n)"], wave["v(bor)"]
    vddd = max(wave["v(done)"].max(), 0.5)
    errors = []

    def check(name, passed, detail):
        print(f"top: {name}: {'ok' if passed else 'MISSED'} ({detail})", file=sys.stderr)
        if not passed:
            errors.append(name)

    def level(signal, moment):
        return measure.value_at(time, signal, moment)

    def highest(signal, start, stop):
        return float(measure.window(time, signal, start, stop).max())

    def lowest(signal, start, stop):
        return float(measure.window(time, signal, start, stop).min())

    # Finish the search
    try:
        done_at = measure.first_crossing(time, wave["v(done)"], vddd / 2, "rise", TRIM_RISE)
    except MeasureError:
        done_at = None
    check("search_done", done_at is not None and done_at < TRIM_FALL,
          f"DONE at {done_at * 1e6:.1f} us" if done_at else "DONE never rose")
    moment = done_at + 10e-6 if done_at else TRIM_FALL
    fuse_code = sum(int(level(wave[f"v(code{bit})"], moment) > vddd / 2) << bit for bit in range(6))
    dac_code = fuse_code ^ 0b100000
    print(f"code = {fuse_code}")
    print(f"dac_code = {dac_code}")
    check("code_inside_range", 0 < dac_code < 63, f"DAC code {dac_code}")

    # Hold reset through the search
    reset_trim = highest(reset_n, 30e-6, TRIM_FALL + 20e-6)
    print(f"reset_n_trim_v = {reset_trim:.4f}")
    print(f"bor_trim_v = {lowest(bor, 30e-6, TRIM_FALL):.4f}")
    check("reset_low_in_search", reset_trim < 0.3, f"RESET_N at most {reset_trim:.3f} V")

    # Hold reset between the thresholds
    reset_pause = highest(reset_n, *PAUSE)
    bor_pause = lowest(bor, *PAUSE)
    print(f"reset_n_pause_v = {reset_pause:.4f}")
    print(f"bor_pause_v = {bor_pause:.4f}")
    check("reset_low_in_pause", reset_pause < 0.3, f"RESET_N at most {reset_pause:.3f} V")
    check("bor_high_in_pause", bor_pause > 0.8 * level(vdd, PAUSE[1]), f"BOR at least {bor_pause:.3f} V")

    # Release after the rising threshold
    try:
        half = level(vdd, TOP_RAMP + 20e-6) / 2
        vth_rise = measure.threshold_from_ramp(time, vdd, bor, half, "fall", TOP_RAMP - 5e-6)
        delay = measure.edge_delay(time, bor, half, "fall", reset_n, half, "rise", TOP_RAMP - 5e-6)
        print(f"vth_rise_v = {vth_rise:.4f}")
        print(f"delay_us = {delay * 1e6:.2f}")
        check("release_delay", 50e-6 <= delay <= 300e-6, f"{delay * 1e6:.1f} us after BOR fell")
    except MeasureError as error:
        check("release_delay", False, str(error))

    # Switch and sense 60 mA
    reset_on = lowest(reset_n, EN_RISE, DIP[0])
    bor_on = highest(bor, EN_RISE, DIP[0])
    print(f"reset_n_on_v = {reset_on:.4f}")
    print(f"bor_on_v = {bor_on:.4f}")
    check("released_while_on", reset_on > 0.8 * level(vdd, EN_RISE) and bor_on < 0.3,
          f"RESET_N at least {reset_on:.3f} V, BOR at most {bor_on:.3f} V")
    isense = measure.average(time, wave["i(vpin)"], *SENSE)
    sense_error = measure.ratio_error_pct(isense, LOAD, 100)
    drop = measure.average(time, vdd - wave["v(vout)"], *SENSE)
    print(f"isense_ma = {isense * 1e3:.4f}")
    print(f"sense_error_pct = {sense_error:.3f}")
    print(f"drop_mv = {drop * 1e3:.3f}")
    check("sense_60ma", abs(sense_error) <= 10, f"{sense_error:.2f} %")
    check("switch_on", drop <= 0.05, f"{drop * 1e3:.1f} mV drop")

    # Flag the dip at the fused threshold
    try:
        vth_fall = measure.threshold_from_ramp(time, vdd, bor, 1.45, "rise", DIP[0])
        print(f"vth_fall_v = {vth_fall:.4f}")
        check("fused_threshold", abs(vth_fall - TARGET) <= 0.015, f"{vth_fall:.4f} V with TRIM low")
    except MeasureError as error:
        check("fused_threshold", False, str(error))
    reset_dip = highest(reset_n, *DIP_LOW)
    bor_dip = lowest(bor, *DIP_LOW)
    print(f"reset_n_dip_v = {reset_dip:.4f}")
    print(f"bor_dip_v = {bor_dip:.4f}")
    check("reset_in_dip", reset_dip < 0.3 and bor_dip > 0.8 * level(vdd, DIP_LOW[1]),
          f"RESET_N at most {reset_dip:.3f} V, BOR at least {bor_dip:.3f} V")

    # Recover
    reset_end = level(reset_n, END - 1e-6)
    bor_end = level(bor, END - 1e-6)
    print(f"reset_n_end_v = {reset_end:.4f}")
    print(f"bor_end_v = {bor_end:.4f}")
    check("recovered", reset_end > 0.8 * level(vdd, END - 1e-6) and bor_end < 0.3,
          f"RESET_N {reset_end:.3f} V, BOR {bor_end:.3f} V")

    print(f"errors = {len(errors)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"top: {error}", file=sys.stderr)
        sys.exit(1)
