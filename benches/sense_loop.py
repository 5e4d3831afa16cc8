#!/usr/bin/env python3
"""Sense loop stability"""

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from spillway import loop, measure, spice  # noqa: E402
from spillway.waveform import read_table  # noqa: E402

LOADS_MA = [1, 15, 60]
PINS = {"held_0v": (0.0, "1m"), "held_1v5": (1.5, "1m"), "resistive": (0.0, "2.5k")}
CLOSED_DROP_MV = 2.5
STEP_LOW_MA = 1
STEP_HIGH_MA = 60
RINGING_BAND = 0.01

# The loop is broken at the gate of the sense cascode, the one wire through which the amplifier
# drives the replica current. Every return path passes through it: the replica drain and, over
# the shared source bus, the Kelvin tap on VOUT. The series probe sits in that wire and the
# shunt probe at the amplifier output, so both sides keep their real loading.
BREAK = re.compile(r"^(XMS1\s+\S+\s+)amplifier_out(\s)", re.MULTILINE)

BENCH = """
* supply
Vsupply vdd 0 {supply}

* reference with its next-stage loads
Xreference vdd 0 vbg ready ib_cmp ib_dac ib_dly ib_sns bandgap
XMcomparator_bias ib_cmp ib_cmp 0 0 sg13_hv_nmos w=3u l=24u
XMdac_bias ib_dac ib_dac 0 0 sg13_hv_nmos w=1.5u l=48u
XMdelay_bias ib_dly ib_dly 0 0 sg13_hv_nmos w=2u l=8u
Cvbg vbg 0 50f
Cready ready 0 20f

* enable through 10 kOhm
Venable enable_drive 0 {enable}
Renable enable_drive enable 10k

* load
Iload vout 0 {load}
Cload vout 0 100n

* sense pin: a source through 1 mOhm, or 2.5 kOhm to ground, with 10 pF
Rpin isense pin_drive {pin_resistance}
Vpin pin_drive 0 {pin_voltage}
Cpin isense 0 10p

Xdut vdd 0 enable vout isense ib_sns switch_sense
"""

PROBES = """
* loop probes
Vprobe xdut.loop_input xdut.amplifier_out dc 0 ac 0
Iprobe 0 xdut.amplifier_out dc 0 ac 0
"""


def broken_netlist(netlist):
    """Return the netlist with the sense cascode's gate moved to the probe node."""
    start = netlist.find(".subckt switch_sense")
    end = netlist.find(".ends", start)
    if start < 0 or end < 0:
        raise SystemExit("sense_loop: the netlist has no switch_sense subcircuit")
    block, count = BREAK.subn(r"\1loop_input\2", netlist[start:end])
    if count != 1:
        raise SystemExit(f"sense_loop: expected one sense cascode on the amplifier output, found {count}")
    return netlist[:start] + block + netlist[end:]


def loop_control(supply):
    """Return the control lines that break and measure the loop at every load and pin."""
    half = supply / 2
    lines = ["set wr_vecnames", "set wr_singlescale"]

    # Check the hold at the lowest load and place the lowest closed load above the threshold
    # Scale the drop at 1 mA, because an op near the threshold costs tens of seconds.
    lines += [
        "echo \"sense_loop: detector at the lowest load\"",
        f"alter Iload dc = {LOADS_MA[0]}m",
        "op",
        f"let held = v(xdut.detect_release) lt {half}",
        "let isense_ua = i(Vpin_meter) * 1e6",
        "let vbg_v = v(vbg)",
        f"let drop_mv = (v(vdd) - v(vout)) * 1000 / {LOADS_MA[0]}",
        f"let closed = ceil({2 * CLOSED_DROP_MV} / drop_mv) / 2",
        "echo \"held_at_lowest = $&held\"",
        "echo \"isense_at_lowest_ua = $&isense_ua\"",
        "echo \"vbg_v = $&vbg_v\"",
        "echo \"drop_per_ma_mv = $&drop_mv\"",
        "echo \"closed_ma = $&closed\"",
        "let closed_a = closed / 1000",
        "set closed_a = $&closed_a",
    ]
    for pin, (voltage, resistance) in PINS.items():
        lines += [f"echo \"sense_loop: pin {pin}\"",
                  f"alter Vpin dc = {voltage}", f"alter Rpin r = {resistance}"]
        for load in LOADS_MA:
            name = f"{pin}_{load}ma"
            value = "$closed_a" if load == LOADS_MA[0] else f"{load}m"
            lines += [
                f"alter Iload dc = {value}",

                # Drive the series probe, then the shunt probe
                "alter Vprobe acmag = 1", "alter Iprobe acmag = 0",
                "ac dec 10 0.01 100meg",
                "let voltage_ratio = -v(xdut.amplifier_out) / v(xdut.loop_input)",
                "set voltage_plot = $curplot",
                "alter Vprobe acmag = 0", "alter Iprobe acmag = 1",
                "ac dec 10 0.01 100meg",
                "let current_ratio = (1 + i(Vprobe)) / (-i(Vprobe))",
                "let voltage_re = real({$voltage_plot}.voltage_ratio)",
                "let voltage_im = imag({$voltage_plot}.voltage_ratio)",
                "let current_re = real(current_ratio)",
                "let current_im = imag(current_ratio)",
                f"wrdata {name}.txt voltage_re voltage_im current_re current_im",
                "alter Iprobe acmag = 0",
            ]
    return "\n".join(lines)


def deck(header, netlist, title, body, control):
    """Return one deck."""
    return f"{title}\n{header}\n{netlist}\n{body}\n.control\n{control}\n.endc\n.end\n"


def loop_body(supply):
    """Return the DC bench of the loop runs, with the pin current metered."""
    body = BENCH.format(supply=supply, enable=f"dc {supply}", load="dc 0",
                        pin_resistance="1m", pin_voltage="dc 0")
    body = body.replace("Rpin isense pin_drive", "Rpin isense pin_meter")
    body += "Vpin_meter pin_meter pin_drive 0\n" + PROBES
    return body.replace("i(Vpin_meter)", "i(Vpin_meter)")


def step_body(supply):
    """Return the transient bench of the load step, with the pin into 2.5 kOhm and 10 pF.

    The load comes up to 1 mA once the switch gate has slewed, steps to 60 mA at 121 us and
    back at 171 us, with 1 us edges.
    """
    low, high = STEP_LOW_MA * 1e-3, STEP_HIGH_MA * 1e-3
    load = f"pwl(0 0 85u 0 86u {low} 120u {low} 121u {high} 170u {high} 171u {low})"
    return BENCH.format(supply=f"pwl(0 0 10u {supply})", enable=f"pwl(0 0 20u 0 20.005u {supply})",
                        load=load, pin_resistance="2.5k", pin_voltage="dc 0")


STEP_CONTROL = """
set wr_vecnames
set wr_singlescale
save i(Vpin) v(xdut.detect_release)
tran 0.5u 220u 0 {largest_step}
wrdata step.txt i(Vpin)
"""


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    supply = float(os.environ["SIGNOFF_VDD"])
    print(f"sense_loop: corner {os.environ.get('SIGNOFF_CORNER')}, {supply} V, seed "
          f"{os.environ.get('SIGNOFF_SEED') or 'none'}", flush=True)

    # Find the operating point at the highest load
    # Set it as a nodeset for the loop deck, because every AC run solves its own operating
    # point, and from scratch Newton fails at the cold corners and gmin stepping lands the
    # bandgap in a wrong state.
    broken = broken_netlist(netlist)
    start = "\n".join([f"alter Iload dc = {LOADS_MA[-1]}m", "op", "print all"])
    output = spice.run(deck(header, broken, "sense loop operating point", loop_body(supply), start), folder, "start")
    nodes = {name: value for name, value in spice.figures(output).items()
             if re.fullmatch(r"((xreference|xdut)\.)?[a-z_0-9]+", name)}
    if not (len(nodes) > 20 and 1.1 < nodes.get("vbg", 0) < 1.3):
        raise SystemExit("sense_loop: no operating point with the reference near 1.2 V at the highest load")
    nodeset = ".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in sorted(nodes.items()))

    # Break the loop and run every load and pin case in one deck
    control = loop_control(supply)
    output = spice.run(deck(header, broken, "sense loop gain", loop_body(supply) + nodeset + "\n", control),
                       folder, "loop")
    values = spice.figures(output)

    # Check the reference and the hold at the lowest load
    if not 1.0 < values.get("vbg_v", 0) < 1.4:
        raise SystemExit(f"sense_loop: reference at {values.get('vbg_v')} V, not started")
    closed = values["closed_ma"]
    if values["held_at_lowest"] > 0.5:
        print(f"sense_loop: the drop detector holds the loop open at {LOADS_MA[0]} mA "
              f"(ISENSE {values['isense_at_lowest_ua']:.3g} uA), so the lowest load is taken at "
              f"{closed:g} mA, {CLOSED_DROP_MV} mV of drop", flush=True)
    else:
        closed = LOADS_MA[0]

    # Take the margin of each case
    results = {}
    for pin in PINS:
        for load in LOADS_MA:
            name = f"{pin}_{load}ma"
            at_load = closed if load == LOADS_MA[0] else load
            table = read_table(folder / f"{name}.txt",
                               ["frequency", "voltage_re", "voltage_im", "current_re", "current_im"])
            gain = loop.return_ratio(table["voltage_re"] + 1j * table["voltage_im"],
                                     table["current_re"] + 1j * table["current_im"])
            pm, crossover = loop.margin(table["frequency"], gain)
            results[(pin, at_load)] = (pm, crossover)
            print(f"sense_loop: {pin} at {at_load:g} mA: pm {pm:.1f} deg at {crossover:.4g} Hz, "
                  f"gain {20 * np.log10(abs(gain[0])):.1f} dB at {table['frequency'][0]:g} Hz", flush=True)

    (pin, worst_load), pm, crossover = loop.worst_case(results)
    print(f"pm_deg = {pm:.4g}")
    print(f"worst_load_ma = {worst_load:.4g}")
    print(f"crossover_hz = {crossover:.4g}")
    print(f"closed_load_ma = {closed:.4g}")

    # Step the load from 1 to 60 mA and back
    print("sense_loop: load step", flush=True)
    control = STEP_CONTROL.replace("{largest_step}", spice.largest_step(header))
    spice.run(deck(header, netlist, "sense load step", step_body(supply), control), folder, "step")
    table = read_table(folder / "step.txt", ["time", "i(vpin)"])
    time, current = table["time"], table["i(vpin)"]
    high = STEP_HIGH_MA * 1e-5
    band = RINGING_BAND * high
    settled = measure.value_at(time, current, 169e-6)
    rise_overshoot, rise_extrema = loop.step_ringing(time, current, 121e-6, 170e-6, settled, band)
    low = measure.value_at(time, current, 219e-6)
    fall_overshoot, fall_extrema = loop.step_ringing(time, current, 171e-6, 220e-6, low, band)
    print(f"sense_loop: ISENSE {settled * 1e6:.2f} uA at 60 mA, {low * 1e6:.3g} uA back at 1 mA; "
          f"overshoot {100 * rise_overshoot / high:.2f}% rising, {100 * fall_overshoot / high:.2f}% falling", flush=True)
    print(f"step_overshoot_pct = {100 * max(rise_overshoot, fall_overshoot) / high:.4g}")
    print(f"step_extrema = {rise_extrema + fall_extrema}")

if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, loop.LoopError) as error:
        raise SystemExit(f"sense_loop: {error}")
