#!/usr/bin/env python3
"""Trim search and threshold ramps"""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from spillway import measure, spice  # noqa: E402
from spillway.waveform import read_table  # noqa: E402

TARGET = 2.90
LSB = 7.5e-3
TRIM_VOLTAGE = TARGET - LSB / 2
TRIM_TEMP = 27
TEMPS = [-20, 27, 85]
MIDSCALE = 32

# Supply corners of the ramps: (time in us, VDD)
# The supply holds 3.2 V for 230 us, until the DAC reference has settled at every corner, then falls
# 250 mV in 15 us, so that a fast fall shows any false BELOW pulse. The search leaves the trimmed
# threshold within half an LSB of the target at 27 C, so each trimmed threshold is crossed at
# 0.2 mV/us inside a window of 35 mV either side of where it is expected. That is wider than its
# drift with temperature and mismatch, which kept every trimmed threshold of the last clean-clone
# CI run within 26 mV of the target. The untrimmed one, at the trim temperature only, is crossed at
# 0.6 mV/us within 60 mV of where the found code puts it, and the sweep then goes on faster to -10%
# of the target.
FAST_FALL = 250
FALL = FAST_FALL + 25
FALL_WINDOW = (2.935, 2.865)
RISE_WINDOW = (2.935, 3.025)
SLOW_RATE = 0.2e-3
FALL_END = FALL + round((FALL_WINDOW[0] - FALL_WINDOW[1]) / SLOW_RATE)
RISE = FALL_END + 55
RISE_END = RISE + 15 + round((RISE_WINDOW[1] - RISE_WINDOW[0]) / SLOW_RATE)
FALLING = [(0, 0), (20, 3.2), (FAST_FALL, 3.2), (FAST_FALL + 15, 2.95), (FALL, FALL_WINDOW[0]),
           (FALL_END, FALL_WINDOW[1]), (FALL_END + 15, 2.75)]
RISING = [(RISE, 2.75), (RISE + 15, RISE_WINDOW[0]), (RISE_END, RISE_WINDOW[1]), (RISE_END + 15, 3.2)]
UNTRIMMED_WINDOW = 0.06

BENCH = """
* bandgap and threshold core
Xreference vdd 0 vbg ready ib_cmp ib_dac ib_dly ib_sns bandgap
Xcore vdd 0 vbg ib_cmp ib_dac d0 d1 d2 d3 d4 d5 rstn hold below bor_core

* next-stage loads of the unused outputs
XMdelay_load ib_dly ib_dly 0 0 sg13_hv_nmos w=1u l=4u
XMsense_load ib_sns ib_sns 0 0 sg13_hv_nmos w=1u l=4u
Cready ready 0 20f
Cbelow below 0 20f

* supply
Vsupply vdd 0 {supply}

* code, tap select and hold at VDD level through 10 kOhm
{drivers}
"""


def driver(name, control):
    """Return a VDD-level driver of one input from a 0 to 1 control source."""
    return (f"V{name}_control {name}_control 0 {control}\n"
            f"B{name} {name}_source 0 v=v(vdd)*v({name}_control)\n"
            f"R{name} {name}_source {name} 10k\n")


def step(start_us, before, after):
    """Return a PWL control that moves from before to after at start_us."""
    return f"pwl(0 {before} {start_us}u {before} {start_us + 0.01}u {after})"


def deck(header, netlist, temp, supply, drivers, stop_us, control):
    """Return one deck at temp with the given supply and input drivers, run to stop_us."""
    header = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", header)
    body = BENCH.replace("{supply}", supply).replace("{drivers}", drivers)
    # Print every 2 us; the configuration's largest step sets the finer steps
    transient = f".tran 2u {stop_us}u 0 {{tmax}}"
    return (f"trim bench at {temp} C\n{header}\n{netlist}\n{body}\n{transient}\n"
            f".control\n{control}\n.endc\n.end\n")


def code_drivers(code, later=None, at_us=None):
    """Return drivers of D0..D5, switching to a later code at at_us when given."""
    text = ""
    for bit in range(6):
        now = (code >> bit) & 1
        if later is None:
            text += driver(f"d{bit}", f"dc {now}")
        else:
            text += driver(f"d{bit}", step(at_us, now, (later >> bit) & 1))
    return text


SEARCH = """
* trim logic in Verilator, released from reset at {release}u and clocked at 1 MHz
* The clock reaches only the logic model, so it adds no analog time points.
.model tester_clock d_osc(cntl_array=[-1 1] freq_array=[1meg 1meg] duty_cycle=0.5 init_phase=180)
Aclock 0 clock_digital tester_clock
.model supply_level adc_bridge(in_low={low} in_high={high})
.model unit_level adc_bridge(in_low=0.3 in_high=0.7)
.model to_unit dac_bridge(out_low=0 out_high=1 t_rise=20n t_fall=20n)
.model trim_logic d_cosim simulation="{library}"
Vreset_control reset_control 0 pwl(0 0 {release}u 0 {release_end}u 1)
Abelow [below] [below_digital] supply_level
Areset [reset_control] [reset_digital] unit_level
Alogic [below_digital reset_digital clock_digital]
+ [done_digital hold_digital code_digital5 code_digital4 code_digital3 code_digital2 code_digital1 code_digital0]
+ trim_logic
Aout [code_digital0 code_digital1 code_digital2 code_digital3 code_digital4 code_digital5 done_digital]
+ [code0 code1 code2 code3 code4 code5 done] to_unit
"""
LIBRARY = pathlib.Path(__file__).resolve().parent.parent / "build" / "trim_fsm_cosim.so"
RELEASE = 250
SEARCH_END = 670


def search(header, netlist, folder):
    """Run the trim logic's own search at the trim voltage and return the DAC code that it finds."""
    if not LIBRARY.exists():
        raise spice.SimulationError(f"{LIBRARY} is missing: run make first")
    logic = (SEARCH.replace("{release}", str(RELEASE)).replace("{release_end}", str(RELEASE + 0.01))
             .replace("{low}", f"{0.3 * TRIM_VOLTAGE:.4f}").replace("{high}", f"{0.7 * TRIM_VOLTAGE:.4f}")
             .replace("{library}", str(LIBRARY)))

    # Drive the DAC from CODE with its MSB inverted, as trim_interface does
    drivers = logic
    for bit in range(6):
        level = f"(1 - v(code{bit}))" if bit == 5 else f"v(code{bit})"
        drivers += f"Bd{bit} d{bit}_source 0 v=v(vdd)*{level}\nRd{bit} d{bit}_source d{bit} 10k\n"
    drivers += driver("rstn", "dc 0") + driver("hold", "dc 1")
    supply = f"pwl(0 0 20u {TRIM_VOLTAGE})"
    moment = SEARCH_END - 1
    control = (f"save v(below) v(done) {' '.join(f'v(code{bit})' for bit in range(6))}\n"
               "run\n"
               f"meas tran done_end find v(done) at={moment}u\n"
               + "".join(f"meas tran code{bit}_end find v(code{bit}) at={moment}u\n" for bit in range(6)))
    output = spice.run(deck(header, netlist, TRIM_TEMP, supply, drivers, SEARCH_END, control), folder, "search")
    values = spice.figures(output)
    if values["done_end"] < 0.5:
        raise measure.MeasureError(f"the search had not finished at {SEARCH_END} us")
    fuse_code = sum(int(values[f"code{bit}_end"] > 0.5) << bit for bit in range(6))
    code = fuse_code ^ MIDSCALE
    print(f"trim: search found fuse code {fuse_code}, DAC code {code}", file=sys.stderr)
    return code


def untrimmed_supply(start, code):
    """Return the supply corners of the mid-scale sweep from start, centred where code puts the mid-scale threshold."""
    expected = TARGET - (MIDSCALE - code) * LSB
    slow_end = start + 70 + round(2 * UNTRIMMED_WINDOW / 0.6e-3)
    return [(start + 70, round(expected + UNTRIMMED_WINDOW, 4)), (slow_end, round(expected - UNTRIMMED_WINDOW, 4)),
            (slow_end + 100, round(0.9 * TARGET, 4))]


def inside(threshold, window, name):
    """Raise unless a threshold lies inside the slow window that crossed it."""
    if not min(window) < threshold < max(window):
        raise measure.MeasureError(f"{name} threshold {threshold:.4f} V lies outside its window {window}")


def ramps(header, netlist, folder, temp, code, rising=True, untrimmed=False):
    """Return the falling threshold, the rising one when asked, the false BELOW pulses on the fast fall and
    the falling threshold at mid-scale when asked."""
    corners = FALLING + (RISING if rising else [])
    untrimmed_start = corners[-1][0]
    if untrimmed:
        corners += untrimmed_supply(untrimmed_start, code)
    supply = "pwl(" + " ".join(f"{moment}u {level}" for moment, level in corners) + ")"
    drivers = (code_drivers(code, MIDSCALE, untrimmed_start + 20)
               + driver("rstn", f"pwl(0 1 {FALL_END + 25}u 1 {FALL_END + 25.01}u 0 "
                                f"{untrimmed_start + 20}u 0 {untrimmed_start + 20.01}u 1)")
               + driver("hold", "dc 0"))
    control = ("save v(vdd) v(below)\nrun\n"
               "set wr_vecnames\nset wr_singlescale\n"
               f"wrdata ramp_{temp}.txt v(vdd) v(below)\n")
    name = f"ramp_{temp}".replace("-", "m")
    spice.run(deck(header, netlist, temp, supply, drivers, corners[-1][0], control), folder, name)
    wave = read_table(folder / f"ramp_{temp}.txt", ["time", "v(vdd)", "v(below)"])
    time, vdd, below = wave["time"], wave["v(vdd)"], wave["v(below)"]
    level = TARGET / 2

    # Count BELOW's rising edges from the fast fall until the slow window
    pulses = len(measure.crossings(time[(time >= FAST_FALL * 1e-6) & (time <= FALL * 1e-6)],
                                   below[(time >= FAST_FALL * 1e-6) & (time <= FALL * 1e-6)], level, "rise"))
    fall = measure.threshold_from_ramp(time, vdd, below, level, "rise", FALL * 1e-6)
    rise = measure.threshold_from_ramp(time, vdd, below, level, "fall", RISE * 1e-6) if rising else None
    inside(fall, FALL_WINDOW, "falling")
    if rising:
        inside(rise, RISE_WINDOW, "rising")
    mid = (measure.threshold_from_ramp(time, vdd, below, level, "rise", (untrimmed_start + 80) * 1e-6)
           if untrimmed else None)
    return fall, rise, pulses, mid


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    print(f"trim: corner {os.environ.get('SIGNOFF_CORNER')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}",
          file=sys.stderr)

    # Search at 27 C
    code = search(header, netlist, folder)
    print(f"code = {code}")
    print(f"fuse_code = {code ^ MIDSCALE}")

    # Ramp at each temperature with that code
    # A mismatch die gives its falling thresholds alone: no row takes its hysteresis.
    rising = not os.environ.get("SIGNOFF_SEED")
    for temp in TEMPS:
        fall, rise, pulses, untrimmed = ramps(header, netlist, folder, temp, code, rising, temp == TRIM_TEMP)
        print(f"trim: {temp} C: falling {fall:.4f} V" + (f", rising {rise:.4f} V" if rising else "")
              + f", {pulses} false BELOW pulses on the fast fall", file=sys.stderr)
        print(f"vth_fall_v = {fall:.5f}")
        print(f"fall_pulses = {pulses}")
        if rising:
            print(f"hyst_mv = {(rise - fall) * 1e3:.3f}")

        # Give the untrimmed error once a die, at the trim temperature
        if untrimmed is not None:
            print(f"trim: untrimmed {untrimmed:.4f} V", file=sys.stderr)
            print(f"untrim_err_pct = {measure.ratio_error_pct(untrimmed, TARGET, 1):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
