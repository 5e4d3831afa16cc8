#!/usr/bin/env python3
"""Brown-out with the logic supply absent"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from spillway import measure  # noqa: E402
from spillway.measure import MeasureError  # noqa: E402
from spillway.waveform import read_table  # noqa: E402

# Phase times of the deck's sources, in seconds
POWER_UP = (20e-6, 330e-6)
FIRST_DIP = (340e-6, 520e-6)
FIRST_LOW = (525e-6, 540e-6)
RECOVERY = (560e-6, 850e-6)
LOGIC_RAMP = (850e-6, 900e-6)
SECOND_DIP = (910e-6, 1090e-6)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_table(folder / "logic_supply.txt", ["time", "v(vdd)", "v(vddd)", "v(reset_n)", "v(bor)"])
    time, vdd, reset_n, bor = wave["time"], wave["v(vdd)"], wave["v(reset_n)"], wave["v(bor)"]
    errors = []

    def check(name, passed, detail):
        print(f"logic_supply: {name}: {'ok' if passed else 'MISSED'} ({detail})", file=sys.stderr)
        if not passed:
            errors.append(name)

    def released(start, stop):
        half = measure.value_at(time, vdd, stop) / 2
        try:
            return measure.first_crossing(time, reset_n, half, "rise", start) < stop
        except MeasureError:
            return False

    # Release with VDDD absent
    check("release_without_logic_supply", released(*POWER_UP), "RESET_N rose after power-up")

    # Flag the first dip and hold reset in it
    try:
        vth_absent = measure.threshold_from_ramp(time, vdd, bor, 1.45, "rise", FIRST_DIP[0])
    except MeasureError as error:
        vth_absent = None
        check("brown_out_without_logic_supply", False, str(error))
    if vth_absent is not None:
        low_reset = float(measure.window(time, reset_n, *FIRST_LOW).max())
        check("brown_out_without_logic_supply", vth_absent > 2.78 and low_reset < 0.3,
              f"BOR rose at {vth_absent:.4f} V, RESET_N at most {low_reset:.3f} V")

    # Release again, then raise VDDD without a glitch
    check("release_after_dip", released(*RECOVERY), "RESET_N rose after the recovery")
    quiet_reset = float(measure.window(time, reset_n, *LOGIC_RAMP).min())
    quiet_bor = float(measure.window(time, bor, *LOGIC_RAMP).max())
    high = measure.value_at(time, vdd, LOGIC_RAMP[0])
    print(f"reset_n_logic_ramp_v = {quiet_reset:.4f}")
    print(f"bor_logic_ramp_v = {quiet_bor:.4f}")
    check("quiet_logic_supply_ramp", quiet_reset > 0.9 * high and quiet_bor < 0.1 * high,
          f"RESET_N at least {quiet_reset:.3f} V, BOR at most {quiet_bor:.3f} V")

    # Flag the second dip at the same threshold
    try:
        vth_present = measure.threshold_from_ramp(time, vdd, bor, 1.45, "rise", SECOND_DIP[0])
    except MeasureError as error:
        vth_present = None
        check("brown_out_with_logic_supply", False, str(error))
    if vth_present is not None:
        check("brown_out_with_logic_supply", vth_present > 2.78, f"BOR rose at {vth_present:.4f} V")

    if vth_absent is not None and vth_present is not None:
        shift = abs(vth_present - vth_absent) * 1e3
        print(f"vth_absent_v = {vth_absent:.5f}")
        print(f"vth_present_v = {vth_present:.5f}")
        print(f"vth_shift_mv = {shift:.4f}")
    print(f"errors = {len(errors)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"logic_supply: {error}", file=sys.stderr)
        sys.exit(1)
