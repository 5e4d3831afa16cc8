#!/usr/bin/env python3
"""Threshold, noise, sense and yield model"""

import concurrent.futures
import json
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import circuit, mismatch, noise, sense, threshold, trim  # noqa: E402
from model import yield_ as population  # noqa: E402
from spillway import measure, spice  # noqa: E402
from spillway.waveform import read_table  # noqa: E402

TEMPS = [-20, 27, 85]
TRIM_TEMP = 27
FORCED = trim.FORCED_SUPPLY
STEP = 1e-3
TRIP_WINDOW = 0.012
TRIP_STEP = 1.5e-4
NOISE_SWEEP = "dec 10 100 100meg 1"
SENSE_LOADS = [15e-3, 60e-3]
DETECTOR_SWEEP = (0.0, 12e-3, 0.2e-3)
WORKERS = 2

# Ramps of the transistor check: settle at 3.2 V until the DAC reference has settled at every
# corner, then cross the model's threshold at 0.2 mV/us, as slowly as the trim bench does.
HOLD_US = 230
APPROACH_US = 15
RAMP_SLOPE = 0.2e-3
RAMP_WINDOW = 0.025


class BenchError(RuntimeError):
    """A block run gave no usable result."""


def log(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# Block benches
REFERENCE = """
* reference with the next-stage loads of its outputs
Xreference vdd 0 vbg ready ib_cmp ib_dac ib_dly ib_sns {extra} bandgap
XMcomparator_bias ib_cmp ib_cmp 0 0 sg13_hv_nmos w=3u l=24u
XMdac_bias ib_dac_load ib_dac_load 0 0 sg13_hv_nmos w=1.5u l=48u
Vdac_meter ib_dac ib_dac_load 0
XMdelay_bias ib_dly ib_dly 0 0 sg13_hv_nmos w=2u l=8u
XMsense_bias ib_sns ib_sns 0 0 sg13_hv_nmos w=4u l=20u
Cvbg vbg 0 50f
Cready ready 0 20f
"""

CORE = """
* core with its reference and bias currents from the bandgap's run
Xcore vdd 0 vbg ib_cmp ib_dac d0 d1 d2 d3 d4 d5 rstn hold below bor_core
Vreference vbg 0 dc {vbg}
Icomparator vdd ib_cmp dc {ib_cmp}
Idac vdd ib_dac dc {ib_dac}

* por_logic input as the load
XMload_p load below vdd vdd sg13_hv_pmos w=1u l=0.45u
XMload_n load below 0 0 sg13_hv_nmos w=0.5u l=0.45u

* tap select: RSTN follows rstn_level, HOLD low
Vrstn_level rstn_level 0 dc 1
Brstn rstn 0 v=v(vdd)*v(rstn_level)
Vhold hold 0 dc 0
"""

# Code run of the core: code 0 from the operating point, then full scale from CODE_STEP_US on
CODE_STEP_US = 10
CODE_END_US = 40


def deck(title, header, netlist, body, control, temp=None):
    """Return one deck, at temp when given."""
    if temp is not None:
        header = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", header)
    return f"{title}\n{header}\n{netlist}\n{body}\n.control\n{control}\n.endc\n.end\n"


def node_state(table_path):
    """Return a .nodeset line from the last row of a wrdata table of node voltages."""
    table = read_table(table_path)
    names = [name for name in table if name != "time" and "#" not in name and "(" not in name]
    if len(names) < 10:
        raise BenchError(f"{table_path} holds too few node voltages for a nodeset")
    return ".nodeset " + " ".join(f"v({name})={table[name][-1]:.6g}" for name in names)


def net_path(net, cell_ports, instance_nets, instance_name):
    """Return the deck's name of a net of a cell instance."""
    if net in cell_ports:
        return instance_nets[cell_ports.index(net)]
    return "0" if net in ("0", "vss") and "vss" in cell_ports else f"{instance_name}.{net}"


# Bandgap
def reference_start(header, netlist, folder):
    """Power the bandgap up and return a nodeset at its working point with the settled VBG."""
    body = (REFERENCE.format(extra="") + f"Vsupply vdd 0 pwl(0 0 20u {FORCED:.5f})\n"
            + ".tran 1u 80u 0 {tmax}\n")
    control = ("run\nset wr_vecnames\nset wr_singlescale\nwrdata reference_state.txt all\n")
    spice.run(deck("bandgap power-up", header, netlist, body, control, TRIM_TEMP), folder, "reference_start")
    table = read_table(folder / "reference_state.txt", ["time", "vbg", "ready"])
    vbg, ready = float(table["vbg"][-1]), float(table["ready"][-1])
    if not (1.0 < vbg < 1.4 and ready > FORCED / 2):
        raise BenchError(f"the bandgap did not start: VBG {vbg:.4f} V, READY {ready:.3f} V after 80 us")
    log(f"bandgap started, VBG {vbg:.5f} V after 80 us")
    return node_state(folder / "reference_state.txt"), vbg


def reference_runs(header, netlist, folder, nodeset, started):
    """Return VBG, IB_DAC and IB_CMP at each temperature, their sensitivities to each device group and VBG's noise."""
    perturbed, found = circuit.perturbed(netlist, "bandgap")
    ports = circuit.subcircuits(netlist)["bandgap"][0]
    nets = ["vdd", "0", "vbg", "ready", "ib_cmp", "ib_dac", "ib_dly", "ib_sns"]
    body = (REFERENCE.format(extra="sweep") + f"Vsupply vdd 0 dc {FORCED:.5f} ac 1\nVsweep sweep 0 0\n"
            + nodeset + "\n")

    # Save the outputs, the operating point of each MOS group and the voltage across each rhigh
    saves = ["v(vbg)", "i(Vdac_meter)", "v(ready)", "i(Vcomparator_meter)"]
    body = body.replace("XMcomparator_bias ib_cmp ib_cmp", "Vcomparator_meter ib_cmp ib_cmp_load 0\n"
                        "XMcomparator_bias ib_cmp_load ib_cmp_load")
    for number, group in enumerate(found, start=1):
        device = group[0]
        if device.kind in ("nmos", "pmos"):
            path = circuit.instance_path(device, "xreference")
            saves += [f"@{path}[gm]", f"@{path}[ids]"]
        elif device.kind == "rhigh":
            saves.append(f"v(xreference.perturb_node_{number})")
            other = net_path(device.nets[1], ports, nets, "xreference")
            if other != "0" and f"v({other})" not in saves:
                saves.append(f"v({other})")
    points = len(found) + 1

    # Run the noise first: a save list would hide its contributions
    resistor = next(group[0] for group in found if group[0].kind == "rhigh")
    resistor_noise = f"onoise_{circuit.instance_path(resistor, 'xreference')}"
    control = [f"noise v(vbg) Vsupply {NOISE_SWEEP}", "setplot noise1", "set wr_vecnames", "set wr_singlescale",
               f"wrdata reference_noise.txt onoise_spectrum {resistor_noise}",
               f"save {' '.join(saves)}"]
    for temp in [TRIM_TEMP] + [t for t in TEMPS if t != TRIM_TEMP]:
        control += [f"option temp={temp}", f"dc Vsweep 0 {points} 1",
                    f"wrdata reference_{temp}.txt {' '.join(saves)}"]
    spice.run(deck("bandgap block", header, perturbed, body, "\n".join(control)), folder, "reference")

    # Read each temperature
    results = {}
    for temp in TEMPS:
        table = read_table(folder / f"reference_{temp}.txt", ["v-sweep"] + saves)
        if table["v-sweep"].size != points + 1:
            raise BenchError(f"the bandgap sweep at {temp} C has {table['v-sweep'].size} points, not {points + 1}")
        vbg, ib_dac = table["v(vbg)"], table["i(vdac_meter)"]
        if not (1.0 < vbg[0] < 1.4 and table["v(ready)"][0] > FORCED / 2):
            raise BenchError(f"the bandgap at {temp} C is not at its working point (VBG {vbg[0]:.4f} V)")
        if abs(vbg[-1] - vbg[0]) > 1e-4:
            raise BenchError(f"the bandgap sweep at {temp} C did not come back to its start")
        # Compare with the power-up, whose VBG is within 1% of final at 80 us at every corner
        if temp == TRIM_TEMP and abs(vbg[0] / started - 1) > 0.01:
            raise BenchError(f"the bandgap's operating point gives VBG {vbg[0]:.5f} V, its power-up {started:.5f} V")
        groups = []
        for number, group in enumerate(found, start=1):
            device = group[0]
            entry = {"device": device, "count": len(group),
                     "vbg": (vbg[number] - vbg[0]) / STEP,
                     "scale": (ib_dac[number] - ib_dac[0]) / STEP / ib_dac[0]}
            if device.kind in ("nmos", "pmos"):
                path = circuit.instance_path(device, "xreference")
                gm, ids = table[f"@{path}[gm]"][0], table[f"@{path}[ids]"][0]
                entry["gm_over_id"] = abs(gm / ids) if ids != 0 else np.inf
            elif device.kind == "rhigh":
                other = net_path(device.nets[1], ports, nets, "xreference")
                entry["volts"] = (table[f"v(xreference.perturb_node_{number})"][0]
                                  - (table[f"v({other})"][0] if other != "0" else 0.0))
            groups.append(entry)
        results[temp] = {"vbg": float(vbg[0]), "ib_dac": float(ib_dac[0]),
                         "ib_cmp": float(table["i(vcomparator_meter)"][0]), "groups": groups}
        log(f"bandgap at {temp} C: VBG {vbg[0]:.5f} V, IB_DAC {ib_dac[0] * 1e9:.3f} nA, "
            f"IB_CMP {results[temp]['ib_cmp'] * 1e9:.2f} nA")
    spectrum = read_table(folder / "reference_noise.txt", ["frequency", "onoise_spectrum", resistor_noise])
    check_resistor_noise(spectrum, resistor_noise, "bandgap")
    return results, spectrum


def check_resistor_noise(spectrum, name, block):
    """Fail unless an rhigh resistor adds noise at every frequency of a .noise run."""
    share = spectrum[name.lower()] / spectrum["onoise_spectrum"]
    if not (np.all(np.isfinite(share)) and np.all(spectrum[name.lower()] > 0)):
        raise BenchError(f"the rhigh resistor {name} makes no noise in the {block} .noise run")
    log(f"{block} .noise: rhigh resistor {name[7:]} gives {100 * share.min():.3g}% to {100 * share.max():.3g}% "
        "of the output noise density")


# Core
def core_watch(devices):
    """Return the DAC, the comparator and the devices whose operating points the model needs."""
    dac = circuit.find_dac(devices)
    comparator = circuit.find_comparator(devices)
    watched = {"unit": dac.bits[0][0], "diode": dac.diodes[0], "mirror": dac.reference,
               "plus": comparator.plus[0], "minus": comparator.minus[0],
               "load_diode": comparator.load_diode[0], "load_output": comparator.load_output[0]}
    watched.update({f"steer{bit}": switch for bit, switch in enumerate(dac.steering)})
    operating = [f"@{circuit.instance_path(device, 'xcore')}[{quantity}]"
                 for device in watched.values() for quantity in ("gm", "ids")]
    return dac, comparator, watched, operating


def core_runs(header, netlist, folder, reference, devices):
    """Return the core's tap voltages, bit currents, trip and device operating points at each temperature.

    A short transient from the operating point at code 0 turns every bit on, because DC Newton
    met singular matrices at the rhigh units' inner nodes and stopped on code steps. The comparator
    trips on a DC sweep of VDD at code 0, the operating point that Newton finds from scratch at every
    corner; its offset does not depend on the code, which changes only the tap's Thevenin voltage.
    """
    dac, comparator, watched, operating = core_watch(devices)
    taps = ["v(xcore.fall)", "v(xcore.rise)", "v(vbg)", "v(vdd)"]
    trips = ["v(below)", "v(xcore.tap)", "v(vbg)", "v(vdd)"]
    values = reference[TRIM_TEMP]
    level = f"pwl(0 0 {CODE_STEP_US}u 0 {CODE_STEP_US + 2}u {FORCED:.5f})"
    body = (CORE.format(vbg=values["vbg"], ib_cmp=values["ib_cmp"], ib_dac=values["ib_dac"])
            + f"Vsupply vdd 0 dc {FORCED:.5f}\n"
            + "".join(f"Vd{bit} d{bit} 0 dc 0 {level}\n" for bit in range(threshold.BITS)))
    control = ["set wr_vecnames", "set wr_singlescale", f"save {' '.join(taps + trips + operating)}"]
    for temp in TEMPS:
        values = reference[temp]
        name = str(temp).replace("-", "m")
        control += [
            f"echo \"model: core at {temp} C\"", f"option temp={temp}",
            f"alter Vreference dc={values['vbg']:.7g}", f"alter Icomparator dc={values['ib_cmp']:.7g}",
            f"alter Idac dc={values['ib_dac']:.7g}", f"alter Vsupply dc={FORCED:.5f}",
            f"tran 0.5u {CODE_END_US}u 0 {spice.largest_step(header)}",
            f"wrdata core_taps_{name}.txt {' '.join(taps + operating)}",

            # Sweep VDD across the threshold at code 0
            f"let top = v(vbg)[0] / (v(xcore.fall)[0] / {FORCED:.5f}) + {TRIP_WINDOW}",
            f"let bottom = top - {2 * TRIP_WINDOW}",
            "set top = $&top", "set bottom = $&bottom",
            f"dc Vsupply $top $bottom -{TRIP_STEP}",
            f"wrdata core_fall_{name}.txt {' '.join(trips + operating)}",
        ]
    spice.run(deck("core block", header, netlist, body, "\n".join(control)), folder, "core")

    # Read the taps at code 0 and at full scale, and the trip
    results = {}
    level_names = [name.lower() for name in taps + operating]
    trip_names = [name.lower() for name in trips + operating]
    for temp in TEMPS:
        name = str(temp).replace("-", "m")
        table = read_table(folder / f"core_taps_{name}.txt", ["time"] + level_names)
        time = table["time"]
        if time[-1] < CODE_END_US * 1e-6 * 0.999:
            raise BenchError(f"the core's code run at {temp} C ended at {time[-1] * 1e6:.1f} us")
        zero = int(np.searchsorted(time, CODE_STEP_US * 1e-6 * 0.99) - 1)
        full = time.size - 1
        trip_table = read_table(folder / f"core_fall_{name}.txt", ["v-sweep"] + trip_names)
        trip = trip_point(trip_table, "rise")
        results[temp] = {
            "taps": [table["v(xcore.fall)"][zero], table["v(xcore.fall)"][full],
                     table["v(xcore.rise)"][zero], table["v(xcore.rise)"][full]],
            "bit_currents": [operating_point(table, switch, full)[1] for switch in dac.steering],
            "trip": trip,
            "full": {key: operating_point(table, device, full) for key, device in watched.items()},
            "comparator": {key: operating_point(trip_table, watched[key], trip[3])
                           for key in ("plus", "minus", "load_diode", "load_output")},
        }
    return results, dac, comparator


def trip_point(table, edge):
    """Return (VDD, tap, VBG, index) where BELOW crosses half of VDD on a DC sweep, interpolated."""
    supply, below = table["v(vdd)"], table["v(below)"]
    level = below - supply / 2
    rising = (level[:-1] <= 0) & (level[1:] > 0)
    falling = (level[:-1] > 0) & (level[1:] <= 0)
    found = np.nonzero(rising if edge == "rise" else falling)[0]
    if found.size != 1:
        raise BenchError(f"a DC trip sweep gave {found.size} {edge} edges of BELOW, not one")
    index = int(found[0])
    share = -level[index] / (level[index + 1] - level[index])

    def at(values):
        return float(values[index] + share * (values[index + 1] - values[index]))

    return at(supply), at(table["v(xcore.tap)"]), at(table["v(vbg)"]), index


def operating_point(table, device, index):
    """Return (gm, ids) of a device at one point of a sweep table."""
    path = circuit.instance_path(device, "xcore")
    return float(table[f"@{path}[gm]"][index]), float(table[f"@{path}[ids]"][index])


def core_noise(header, netlist, folder, reference, comparator, devices, supply):
    """Return the core's noise at VDD and at the comparator's first stage, biased at the falling trip.

    The run sets code 0, as the trip sweep does, so the DAC's own current noise is left out: shot
    noise of its 77 nA at mid-scale gives about 0.5 uV per root hertz at VDD, against about 4 in all.
    """
    values = reference[TRIM_TEMP]
    body = (CORE.format(vbg=values["vbg"], ib_cmp=values["ib_cmp"], ib_dac=values["ib_dac"])
            + f"Vsupply vdd 0 dc {supply:.7f} ac 1\n"
            + "".join(f"Vd{bit} d{bit} 0 dc 0\n" for bit in range(threshold.BITS)))
    first = f"xcore.{comparator.first}"
    unit = circuit.divider_chain(devices)[0]
    resistor_noise = f"onoise_{circuit.instance_path(unit, 'xcore')}"
    control = (f"noise v({first}) Vsupply {NOISE_SWEEP}\nsetplot noise1\nset wr_vecnames\nset wr_singlescale\n"
               f"wrdata core_noise.txt inoise_spectrum onoise_spectrum {resistor_noise}\n")
    spice.run(deck("core noise", header, netlist, body, control, TRIM_TEMP), folder, "core_noise")
    spectrum = read_table(folder / "core_noise.txt", ["frequency", "inoise_spectrum", "onoise_spectrum", resistor_noise])
    check_resistor_noise(spectrum, resistor_noise, "core")
    return spectrum


# Sense
SENSE = """
* supply, enable through 10 kOhm, load and the pin held at 0 V
Vsupply vdd 0 dc {supply}
Venable enable_drive 0 dc {supply}
Renable enable_drive enable 10k
Iload vout 0 dc {load}
Cload vout 0 100n
Vpin isense 0 dc 0
Xdut vdd 0 enable vout isense ib_sns {extra} switch_sense
"""


def sense_runs(header, netlist, folder, supply):
    """Return the sense loop at 15 and 60 mA with ISENSE's sigma, and the detector's sweep."""
    body = REFERENCE.format(extra="").replace("XMsense_bias ib_sns ib_sns 0 0 sg13_hv_nmos w=4u l=20u\n", "")
    start = body + SENSE.format(supply=supply, load=SENSE_LOADS[-1], extra="")
    output = spice.run(deck("sense operating point", header, netlist, start, "op\nprint all"), folder, "sense_start")
    nodes = {name: value for name, value in spice.figures(output).items()
             if re.fullmatch(r"((xreference|xdut)\.)?[a-z_0-9]+", name)}
    if not (len(nodes) > 20 and 1.0 < nodes.get("vbg", 0) < 1.4):
        raise BenchError("the sense bench found no operating point with VBG near 1.2 V at 60 mA")
    nodeset = ".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in sorted(nodes.items()))

    # Sweep one device group at a time at each load, then the load up from zero
    perturbed, every = circuit.perturbed(netlist, "switch_sense")
    numbers = [number for number, group in enumerate(every, start=1) if group[0].kind in ("nmos", "pmos")]
    found = [every[number - 1] for number in numbers]
    saves = ["i(Vpin)", "v(vdd)", "v(vout)"]
    for group in found:
        path = circuit.instance_path(group[0], "xdut")
        saves += [f"@{path}[gm]", f"@{path}[ids]"]
    points = len(every) + 1
    main = body + SENSE.format(supply=supply, load=SENSE_LOADS[-1], extra="sweep") + "Vsweep sweep 0 0\n" + nodeset
    control = ["set wr_vecnames", "set wr_singlescale", f"save {' '.join(saves)}"]
    for load in reversed(SENSE_LOADS):
        control += [f"alter Iload dc={load:g}", "alter Vsweep dc=0", f"dc Vsweep 0 {points} 1",
                    f"wrdata sense_{round(load * 1e3)}ma.txt {' '.join(saves)}"]
    spice.run(deck("sense block", header, perturbed, main, "\n".join(control)), folder, "sense")
    detector_sweep(header, netlist, body + SENSE.format(supply=supply, load=SENSE_LOADS[-1], extra="") + nodeset, folder)

    # Read each load
    results = {}
    names = [name.lower() for name in saves]
    for load in SENSE_LOADS:
        table = read_table(folder / f"sense_{round(load * 1e3)}ma.txt", ["v-sweep"] + names)
        if table["v-sweep"].size != points + 1:
            raise BenchError(f"the sense sweep at {load * 1e3:g} mA has {table['v-sweep'].size} points")
        isense = table["i(vpin)"]
        groups = []
        for number, group in zip(numbers, found):
            path = circuit.instance_path(group[0], "xdut")
            gm, ids = table[f"@{path}[gm]"][0], table[f"@{path}[ids]"][0]
            groups.append((group[0].kind, len(group), group[0].width, group[0].length,
                           (isense[number] - isense[0]) / STEP, abs(gm / ids) if ids else np.inf))
        results[load] = (float(isense[0]), float(table["v(vdd)"][0] - table["v(vout)"][0]), groups)
    detector = read_table(folder / "sense_detector.txt", ["i(vpin)", "v(vdd)", "v(vout)"])
    sweep = [name for name in detector if name.endswith("-sweep")]
    if len(sweep) != 1:
        raise BenchError("the detector sweep has no load scale")
    detector["load"] = detector[sweep[0]]
    return results, detector


def detector_sweep(header, netlist, body, folder):
    """Sweep the load down through the drop detector's release into sense_detector.txt.

    A DC sweep through the detector's trip can stop with 'timestep too small' on one grid and pass on
    another (tt at 6 mA upward at reltol 2e-4; ff_cold downward with the model fault planted), so the
    sweep is tried on grids shifted by a third of a step before the bench fails.
    """
    low, high, step = DETECTOR_SWEEP
    control = "save i(Vpin) v(vdd) v(vout)\ndc Iload {top:g} {bottom:g} {step:g}\nset wr_vecnames\nset wr_singlescale\n" \
              "wrdata sense_detector.txt i(Vpin) v(vdd) v(vout)"
    failure = None
    for shift in (0.0, step / 3, 2 * step / 3):
        text = control.format(top=high - shift, bottom=max(low, 0.0), step=-step)
        try:
            spice.run(deck("drop detector sweep", header, netlist, body, text), folder, "sense_detector")
            return
        except spice.SimulationError as error:
            failure = error
            log(f"detector sweep from {(high - shift) * 1e3:.3f} mA stopped, trying the next grid")
    raise failure


# Transistor check
def ramp_check(header, netlist, folder, temp, code, expected):
    """Return the falling threshold of the bandgap and core at code on a slow ramp through expected."""
    top = expected + RAMP_WINDOW
    bottom = expected - RAMP_WINDOW
    start = HOLD_US + APPROACH_US
    end = start + round(2 * RAMP_WINDOW / RAMP_SLOPE)
    supply = f"pwl(0 0 20u 3.2 {HOLD_US}u 3.2 {start}u {top:.5f} {end}u {bottom:.5f})"
    drivers = "".join(f"Bd{bit} d{bit}_source 0 v=v(vdd)*{(code >> bit) & 1}\nRd{bit} d{bit}_source d{bit} 10k\n"
                      for bit in range(threshold.BITS))
    body = (REFERENCE.format(extra="")
            + "Xcore vdd 0 vbg ib_cmp ib_dac d0 d1 d2 d3 d4 d5 rstn hold below bor_core\n"
            + "XMload_p load below vdd vdd sg13_hv_pmos w=1u l=0.45u\n"
            + "XMload_n load below 0 0 sg13_hv_nmos w=0.5u l=0.45u\n"
            + f"Vsupply vdd 0 {supply}\n" + drivers
            + "Brstn rstn_source 0 v=v(vdd)\nRrstn rstn_source rstn 10k\nRhold hold 0 10k\n"
            + f".tran 2u {end}u 0 {{tmax}}\n")
    body = body.replace("XMcomparator_bias ib_cmp ib_cmp 0 0 sg13_hv_nmos w=3u l=24u\n", "")
    body = body.replace("XMdac_bias ib_dac_load ib_dac_load 0 0 sg13_hv_nmos w=1.5u l=48u\n"
                        "Vdac_meter ib_dac ib_dac_load 0\n", "")
    name = f"ramp_{str(temp).replace('-', 'm')}"
    control = (f"save v(vdd) v(below)\nrun\nset wr_vecnames\nset wr_singlescale\n"
               f"wrdata {name}.txt v(vdd) v(below)\n")
    spice.run(deck(f"model check at {temp} C", header, netlist, body, control, temp), folder, name)
    wave = read_table(folder / f"{name}.txt", ["time", "v(vdd)", "v(below)"])
    return window_threshold(wave["time"], wave["v(vdd)"], wave["v(below)"], start * 1e-6, end * 1e-6)


def window_threshold(time, supply, below, start, end):
    """Return the supply at BELOW's rising edge inside the slow window, or None when the threshold lies
    outside it (BELOW already high at the window's top, or still low at its bottom)."""
    level = trim.TARGET / 2
    if measure.value_at(time, below, start) > level or measure.value_at(time, below, end) < level:
        return None
    return measure.threshold_from_ramp(time, supply, below, level, "rise", start)


# Model
def contributions(reference, core, dac, comparator, devices):
    """Return every mismatch contribution of the corner, as the model's equations place it."""
    found = []

    # Bandgap: VBG and the DAC's reference current, from the sweeps
    for number, entry in enumerate(reference[TRIM_TEMP]["groups"]):
        device = entry["device"]
        slopes = {"vbg": {t: reference[t]["groups"][number]["vbg"] for t in TEMPS},
                  "scale": {t: reference[t]["groups"][number]["scale"] for t in TEMPS}}
        found.append(population.Contribution(
            f"bandgap {device.path}", device.kind, entry["count"], device.width, device.length, slopes,
            gm_over_id={t: reference[t]["groups"][number].get("gm_over_id", 1.0) for t in TEMPS},
            volts={t: reference[t]["groups"][number].get("volts", 1.0) for t in TEMPS}))

    def gm_over_id(temp, key, table="full"):
        gm, ids = core[temp][table][key]
        return abs(gm / ids)

    # DAC: unit currents per bit, diode units and mirror on the scale: I = I_ref (1 + g dV)
    unit = {t: gm_over_id(t, "unit") for t in TEMPS}
    diode = {t: gm_over_id(t, "diode") for t in TEMPS}
    mirror = {t: gm_over_id(t, "mirror") for t in TEMPS}
    for bit, units in enumerate(dac.bits):
        found.append(population.Contribution(
            f"DAC bit {bit}", "pmos", len(units), units[0].width, units[0].length,
            {f"bit{bit}": {t: unit[t] / len(units) for t in TEMPS}}, gm_over_id=unit))
    first = dac.diodes[0]
    found.append(population.Contribution(
        "DAC diode units", "pmos", len(dac.diodes), first.width, first.length,
        {"scale": {t: -diode[t] / len(dac.diodes) for t in TEMPS}}, gm_over_id=diode))
    for name, device, sign in (("reference", dac.reference, -1), ("copy", dac.copy, 1)):
        found.append(population.Contribution(
            f"DAC mirror {name}", "nmos", 1, device.width, device.length,
            {"scale": {t: sign * mirror[t] for t in TEMPS}}, gm_over_id=mirror))

    # Comparator: input halves one to one, load halves by gm_load / gm_in
    inputs = {t: gm_over_id(t, "plus", "comparator") for t in TEMPS}
    loads = {t: gm_over_id(t, "load_diode", "comparator") for t in TEMPS}
    ratio = {t: (core[t]["comparator"]["load_diode"][0] * len(comparator.load_diode))
             / (core[t]["comparator"]["plus"][0] * len(comparator.plus)) for t in TEMPS}
    for name, halves, sign, kind in (("plus", comparator.plus, 1, "in"), ("minus", comparator.minus, -1, "in"),
                                     ("load diode", comparator.load_diode, 1, "load"),
                                     ("load output", comparator.load_output, -1, "load")):
        slope = {t: sign * (1.0 if kind == "in" else abs(ratio[t])) / len(halves) for t in TEMPS}
        found.append(population.Contribution(
            f"comparator {name}", halves[0].kind, len(halves), halves[0].width, halves[0].length,
            {"offset": slope}, gm_over_id=inputs if kind == "in" else loads))

    # Divider: the mean resistance error of each section
    top, bottom = circuit.split_divider(circuit.divider_chain(devices))
    for name, section in (("top", top), ("bottom", bottom)):
        for unit_group in circuit.groups(section):
            unit_device = unit_group[0]
            found.append(population.Contribution(
                f"divider {name} {unit_device.path}", "rhigh", len(unit_group), unit_device.width,
                unit_device.length, {name: {t: 1.0 / len(section) for t in TEMPS}}))
    return found


def largest_contributors(parameters, found, kit, count=6, dies=2000):
    """Return the groups that spread the untrimmed threshold most at the trim temperature, with their sigma."""
    spread = []
    for contribution in found:
        alone = population.Population(parameters, [contribution], kit, dies=dies, seed=population.SEED)
        spread.append((float(np.std(alone.falling(np.full(dies, threshold.MIDSCALE), TRIM_TEMP))), contribution.name))
    return sorted(spread, reverse=True)[:count]


def fit_corner(reference, core):
    """Return the threshold parameters at each temperature."""
    return [threshold.fit(temp, FORCED, reference[temp]["vbg"], core[temp]["taps"], core[temp]["bit_currents"],
                          core[temp]["trip"][:3]) for temp in TEMPS]


def report(parameters, name, values, unit="", scale=1.0, digits=5):
    """Log one parameter at each temperature."""
    text = ", ".join(f"{temp} C {value * scale:.{digits}g}" for temp, value in zip(TEMPS, values))
    log(f"{name}: {text} {unit}")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    supply = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER")
    log(f"corner {corner}, {supply} V, seed {os.environ.get('SIGNOFF_SEED') or 'none'}")
    kit = mismatch.read(spice.MODELS / "models")
    devices = circuit.flatten(netlist, "bor_core")

    # Run the reference and core chain beside the sense chain
    # Each job of the pool runs its decks in a folder of its own.
    def threshold_chain():
        own = folder / "threshold"
        nodeset, started = reference_start(header, netlist, own)
        reference, spectrum = reference_runs(header, netlist, own, nodeset, started)
        core, dac, comparator = core_runs(header, netlist, own, reference, devices)
        return reference, spectrum, core, dac, comparator

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        chain = pool.submit(threshold_chain)
        sensing = pool.submit(sense_runs, header, netlist, folder / "sense", supply)
        reference, reference_noise, core, dac, comparator = chain.result()

        # Fit the threshold at each temperature
        parameters = fit_corner(reference, core)
        report(parameters, "VBG", [p.vbg for p in parameters], "V", digits=6)
        report(parameters, "comparator offset, falling tap", [p.offset for p in parameters], "mV", 1e3, 4)
        report(parameters, "k_F", [p.k_fall for p in parameters], digits=6)
        report(parameters, "k_R", [p.k_rise for p in parameters], digits=6)
        report(parameters, "R_par", [p.r_par for p in parameters], "MOhm", 1e-6, 5)
        report(parameters, "I_LSB", [p.lsb_current for p in parameters], "nA", 1e9, 5)
        report(parameters, "LSB at VDD", [p.lsb for p in parameters], "mV", 1e3, 5)
        for p in parameters:
            log(f"bit weights at {p.temp} C: " + " ".join(f"{w:.4f}" for w in p.weights))

        # Search the nominal die's code and start the transistor check and the noise run
        nominal = population.Population(parameters, [], kit, dies=1)
        at_trim = {p.temp: p for p in parameters}[TRIM_TEMP]
        code = int(trim.search(lambda trial: threshold.falling(at_trim, trial), 1, nominal.rng, 0.0)[0])
        expected = {p.temp: float(threshold.falling(p, code)) for p in parameters}
        log(f"nominal die: code {code} (fuse code {code ^ threshold.MIDSCALE}), model falling threshold "
            + ", ".join(f"{t} C {v:.4f} V" for t, v in expected.items()))
        checks = {temp: pool.submit(ramp_check, header, netlist, folder / f"check_{temp}", temp, code, expected[temp])
                  for temp in TEMPS}
        core_spectrum = pool.submit(core_noise, header, netlist, folder / "noise", reference, comparator, devices,
                                    core[TRIM_TEMP]["trip"][0])
        sense_results, detector = sensing.result()
        core_spectrum = core_spectrum.result()
        figures = model_figures(parameters, reference, reference_noise, core, core_spectrum, dac, comparator,
                                devices, kit, sense_results, detector, code)
        measured = {temp: check.result() for temp, check in checks.items()}

    # Compare the nominal die with the transistors
    # A threshold outside the check's window differs from the model by more than the window's half-width,
    # so that half-width is printed as a lower bound, which fails the row.
    errors = {}
    for temp in TEMPS:
        if measured[temp] is None:
            errors[temp] = RAMP_WINDOW
            log(f"{temp} C at code {code}: model {expected[temp]:.5f} V, transistors outside "
                f"{expected[temp] - RAMP_WINDOW:.4f} to {expected[temp] + RAMP_WINDOW:.4f} V, error at least "
                f"{RAMP_WINDOW * 1e3:.0f} mV")
            continue
        errors[temp] = expected[temp] - measured[temp]
        log(f"{temp} C at code {code}: model {expected[temp]:.5f} V, transistors {measured[temp]:.5f} V, "
            f"error {errors[temp] * 1e3:+.3f} mV")
    print(f"error_mv = {max(abs(error) for error in errors.values()) * 1e3:.4f}")
    write_curves(folder, parameters, code, measured, figures)
    return 0


def model_figures(parameters, reference, reference_noise, core, core_spectrum, dac, comparator, devices, kit,
                  sense_results, detector, code):
    """Print the model's figures: noise, spare codes, yield, untrimmed spread and sense error."""
    at_trim = {p.temp: p for p in parameters}[TRIM_TEMP]

    # Noise at the trip point
    frequency = core_spectrum["frequency"]
    if not np.allclose(frequency, reference_noise["frequency"]):
        raise BenchError("the bandgap and core noise runs lie on different frequency grids")
    noise_rms = noise.threshold_rms(frequency, core_spectrum["inoise_spectrum"], core_spectrum["onoise_spectrum"],
                                    reference_noise["onoise_spectrum"], at_trim.k_fall)
    comparator_band = noise.bandwidth(frequency, core_spectrum["inoise_spectrum"], core_spectrum["onoise_spectrum"])
    log(f"threshold noise {noise_rms * 1e3:.4f} mV rms at VDD from {frequency[0]:g} Hz, estimated from .noise "
        f"(ngspice has no periodic noise); comparator bandwidth {comparator_band:.4g} Hz")

    # Draw the dies and trim them
    found = contributions(reference, core, dac, comparator, devices)
    dies = population.Population(parameters, found, kit)
    untrimmed = dies.falling(np.full(dies.dies, threshold.MIDSCALE), TRIM_TEMP)
    mean, three_sigma = population.spread_pct(untrimmed)
    log(f"untrimmed falling threshold over {dies.dies} dies: mean {mean:+.3f}%, three sigma {three_sigma:.3f}%")
    log("largest sigma of the untrimmed threshold, each group alone: "
        + ", ".join(f"{name} {sigma * 1e3:.2f} mV" for sigma, name in largest_contributors(parameters, found, kit)))
    codes, left = dies.trim(noise_rms)
    trimmed = dies.trimmed(codes)
    log(f"codes found from {codes.min()} to {codes.max()}; trimmed threshold from {trimmed.min():.4f} to "
        f"{trimmed.max():.4f} V over -20, 27 and 85 C")

    # Sense error at each load
    sense_points = {}
    for load, (isense, drop, groups) in sense_results.items():
        point = sense.SensePoint(load, isense, drop, sense.isense_sigma(kit, groups))
        sense_points[load] = point
        log(f"sense at {load * 1e3:g} mA: drop {drop * 1e3:.3f} mV, on-resistance {point.on_resistance * 1e3:.3f} mOhm, "
            f"error {point.error_pct:+.3f}%, three sigma {point.three_sigma_pct:.3f}%")
    loads = detector["load"]
    detector_drop, detector_load = sense.detector_threshold(loads, detector["i(vpin)"],
                                                            detector["v(vdd)"] - detector["v(vout)"])
    log(f"drop detector releases ISENSE at {detector_drop * 1e3:.3f} mV of drop ({detector_load * 1e3:.2f} mA)")

    # Figures
    print(f"code = {code}")
    print(f"spare_lsb = {int(left.min())}")
    print(f"yield_pct = {population.yield_pct(trimmed):.3f}")
    print(f"noise_mv_rms = {noise_rms * 1e3:.5f}")
    print(f"untrimmed_mean_pct = {mean:.4f}")
    print(f"untrimmed_3sigma_pct = {three_sigma:.4f}")
    print(f"lsb_mv = {at_trim.lsb * 1e3:.4f}")
    print(f"hyst_mv = {float(threshold.hysteresis(at_trim, code)) * 1e3:.3f}")
    for load, point in sense_points.items():
        name = f"{round(load * 1e3)}ma"
        print(f"sense_error_{name}_pct = {point.error_pct:.4f}")
        print(f"sense_3sigma_{name}_pct = {point.three_sigma_pct:.4f}")
    print(f"on_resistance_mohm = {sense_points[SENSE_LOADS[-1]].on_resistance * 1e3:.4f}")
    print(f"detector_mv = {detector_drop * 1e3:.4f}", flush=True)
    return {"trimmed": trimmed, "sense_points": list(sense_points.values()), "detector_load": detector_load}


def write_curves(folder, parameters, code, measured, figures):
    """Write the model's curves for the datasheet into model.json in the run folder."""
    ordered = sorted(parameters, key=lambda p: p.temp)
    at_trim = {p.temp: p for p in parameters}[TRIM_TEMP]
    dac_codes = np.arange(64)
    loads = np.linspace(1e-3, 60e-3, 119)
    error, spread = sense.curve(figures["sense_points"], loads, figures["detector_load"])
    trimmed = figures["trimmed"][:, [p.temp for p in ordered].index(TRIM_TEMP)]
    counts, edges = np.histogram(trimmed, bins=60)
    curves = {
        "temps_c": [p.temp for p in ordered],
        "code": code,
        "fall_model_v": [float(threshold.falling(p, code)) for p in ordered],
        "rise_model_v": [float(threshold.rising(p, code)) for p in ordered],
        "fall_transistor_v": [measured[p.temp] for p in ordered],
        "fuse_codes": [int(dac ^ threshold.MIDSCALE) for dac in dac_codes],
        "fall_by_code_v": [float(threshold.falling(at_trim, dac)) for dac in dac_codes],
        "sense_load_ma": (loads * 1e3).tolist(),
        "sense_error_pct": error.tolist(),
        "sense_sigma3_pct": spread.tolist(),
        "sense_zero_below_ma": figures["detector_load"] * 1e3,
        "trimmed_fall_27c": {"counts": counts.tolist(), "edges_v": edges.tolist()},
    }
    (folder / "model.json").write_text(json.dumps(curves, indent=1) + "\n")
    log(f"wrote the datasheet curves to {folder / 'model.json'}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, BenchError, threshold.FitError, circuit.CircuitError,
            mismatch.KitError, noise.NoiseError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
