#!/usr/bin/env python3
"""Datasheet of spillway-guard"""

import argparse
import csv
import json
import pathlib
import re
import shutil
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from spillway.waveform import read_table  # noqa: E402

DOC = ROOT / "doc"
RECORD = DOC / "datasheet_record"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
TEMPS = [-20, 27, 85]
TARGET = 2.90
EXTRACTED = "extracted core, other blocks schematic"
SCHEMATIC = "schematic"
MODEL = "model"

# Electrical characteristics: (parameter, conditions, rows, unit, source, typical rule)
# The typical rule picks the value at tt: 'first', 'middle' (of -20, 27 and 85 C) or 'mean' of the mismatch dies.
RUN_BENCHES = ["reset", "logic_supply", "power_up"]

CHARACTERISTICS = [
    ("Quiescent current, VDD pin", "3.3 V, 27 C, switch on, no load, ISENSE at 0 V",
     ["quiescent"], "uA", EXTRACTED, "first"),
    ("Falling threshold after trim", "trimmed at 27 C, -20 to 85 C, every corner and mismatch die, "
     "VDD ramped at 0.2 mV/us",
     ["threshold", "threshold_mismatch"], "V", EXTRACTED, "middle"),
    ("Hysteresis, rising minus falling threshold", "after trim, -20 to 85 C, every corner, "
     "VDD ramped at 0.2 mV/us", ["hysteresis"], "mV", EXTRACTED, "middle"),
    ("Hysteresis, static", "DC trip points at the trim code, 27 C, every corner", ["model:hyst_mv"], "mV",
     MODEL, "first"),
    ("Falling threshold at fuse code 0, error against 2.90 V", "27 C, every corner and mismatch die",
     ["untrimmed", "untrimmed_mismatch"], "%", EXTRACTED, "first"),
    ("RESET_N low level", "sinking 10 uA, VDD from 1.2 V until release, 10 us and 1 ms ramps",
     ["reset_low", "run:reset:vol_v"], "V", EXTRACTED, "first"),
    ("Reset delay after the rising threshold", "0 to 3.3 V ramps of 10 us and 1 ms, every corner; "
     "mismatch dies at ss_hot, 10 us ramp", ["reset_delay", "reset_delay_mismatch",
     "run:reset:delay_us"], "us", EXTRACTED, "first"),
    ("Sense current error against I_load/100", "60 mA, ISENSE pin at 0 and 1.5 V, every corner and mismatch die",
     ["sense_ratio", "sense_ratio_mismatch"], "%", SCHEMATIC, "first"),
    ("Sense current error against I_load/100", "15 mA, ISENSE pin at 0 and 1.5 V, every corner and mismatch die",
     ["sense_ratio_15ma", "sense_ratio_15ma_mismatch"], "%", SCHEMATIC, "first"),
    ("VDD to VOUT drop", "60 mA, VDD 3.0 V, ss, 85 C", ["switch_drop"], "mV", SCHEMATIC, "first"),
    ("ISENSE settled after enable", "within 10% of I_load/100 and staying there, from EN rising into 60 mA, "
     "every corner", ["sense_enable"], "us", EXTRACTED, "first"),
    ("ISENSE at no load", "switch on, 30 mismatch dies at tt", ["sense_idle"], "nA", SCHEMATIC, "mean"),
    ("Reference settling after the supply ramp", "10 us, 1 ms and 100 ms ramps", ["bandgap_startup",
     "bandgap_startup_slow"], "us", SCHEMATIC, "first"),
    ("Phase margin of the sense loop", "15 and 60 mA and the lowest closed load", ["sense_stability"],
     "deg", SCHEMATIC, "first"),
    ("Peak gain of the bandgap loop", "every corner", ["bandgap_loop_peak"], "dB", SCHEMATIC, "first"),
    ("Trim code range left at the tighter end", "10,000 model dies a corner", ["trim_coverage"], "LSB", MODEL,
     "first"),
    ("Trimmed dies within 2% of 2.90 V at -20, 27 and 85 C", "10,000 model dies a corner", ["trimmed_yield"], "%",
     MODEL, "first"),
    ("Untrimmed falling threshold, mean error against 2.90 V", "fuse code 0, 27 C, 10,000 model dies a corner",
     ["model:untrimmed_mean_pct"], "%", MODEL, "first"),
    ("Untrimmed falling threshold, three sigma", "fuse code 0, 27 C, 10,000 model dies a corner",
     ["model:untrimmed_3sigma_pct"], "%", MODEL, "first"),
    ("Trim step (LSB) at VDD", "27 C", ["model:lsb_mv"], "mV", MODEL, "first"),
    ("Threshold noise referred to VDD", "estimate from .noise over the comparator's bandwidth",
     ["model:noise_mv_rms"], "mV rms", MODEL, "first"),
    ("Sense error at 60 mA, three sigma of mismatch", "model, every corner", ["model:sense_3sigma_60ma_pct"], "%",
     MODEL, "first"),
    ("Drop detector release", "switch drop at which ISENSE turns on", ["model:detector_mv"], "mV", MODEL,
     "first"),
    ("Model against transistors, trimmed falling threshold", "same code, -20, 27 and 85 C", ["model_agreement"],
     "mV", MODEL, "first"),
    ("Trim logic setup slack", "slow and fast standard-cell corners, 5% derate, 10 MHz", ["logic_setup_slack"], "ns",
     "OpenROAD flow", "first"),
    ("Trim logic hold slack", "slow and fast standard-cell corners, 5% derate", ["logic_hold_slack"], "ns",
     "OpenROAD flow", "first"),
]


def read_values(path):
    """Return {row: [(where, value, unit, netlist), ...]} from a values.csv, skipping '#' lines."""
    text = [line for line in pathlib.Path(path).read_text().splitlines() if not line.startswith("#")]
    rows = {}
    for entry in csv.DictReader(text):
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            continue
        rows.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"], entry["netlist"]))
    if not rows:
        raise SystemExit(f"datasheet: {path} holds no values")
    return rows


def typical(entries, rule):
    """Return the typical value of a row's entries at tt by the given rule, or None."""
    at_tt = [value for where, value, _, _ in entries if where.split()[0] == "tt" and "sample" not in where]
    dies = [value for where, value, _, _ in entries if "sample" in where]
    if rule == "mean" and dies:
        return float(np.mean(dies))
    if not at_tt:
        return None
    if rule == "middle" and len(at_tt) >= 3:
        return at_tt[1]
    return at_tt[0]


def number(value):
    """Return a value with four significant digits, or a dash."""
    return "-" if value is None else f"{value:.4g}"


def model_entries(model, name):
    """Return a figure that the model bench printed, at each corner, as values.csv entries."""
    entries = []
    for corner in CORNERS:
        figures = model["corners"][corner].get("figures", {})
        if name in figures:
            entries.append((corner, figures[name], "", MODEL))
    return entries


def run_entries(runs, bench, name):
    """Return a figure of each finished run of a bench, as values.csv entries."""
    return [(folder.replace("_tramp_", " tramp="), figures[name], "", EXTRACTED)
            for folder, figures in runs.get(bench, {}).items() if name in figures]


def characteristics_table(values, model, runs):
    """Return the electrical characteristics as Markdown table lines."""
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Source |", "|---|---|---|---|---|---|---|"]
    for parameter, conditions, rows, unit, source, rule in CHARACTERISTICS:
        entries = []
        for row in rows:
            if row.startswith("model:"):
                entries += model_entries(model, row.split(":", 1)[1])
            elif row.startswith("run:"):
                entries += run_entries(runs, *row.split(":")[1:])
            else:
                entries += values.get(row, [])
        if not entries:
            lines.append(f"| {parameter} | {conditions} | - | - | - | {unit} | not measured in this run |")
            continue
        numbers = [value for _, value, _, _ in entries]
        lines.append(f"| {parameter} | {conditions} | {number(min(numbers))} | {number(typical(entries, rule))} | "
                     f"{number(max(numbers))} | {unit} | {source} |")
    return lines


def read_figures(path):
    """Return the 'name = number' lines of a bench's log as a dict."""
    figures = {}
    for line in pathlib.Path(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            try:
                figures[name] = float(value)
            except ValueError:
                continue
    return figures


def record(run, name):
    """Copy a CI run's figures and the model's output into the record, and plot the power-up from its reset run."""
    RECORD.mkdir(parents=True, exist_ok=True)
    spec = run / "spillway" / "spec"
    text = (spec / "values.csv").read_text()
    (RECORD / "values.csv").write_text(f"# Copied by make datasheet (scripts/datasheet.py) from spec/values.csv of "
                                       f"{name}\n" + text)
    print(f"datasheet: recorded {spec / 'values.csv'}", file=sys.stderr)

    # Keep each corner's model curves
    model = {"generated": "Copied by make datasheet (scripts/datasheet.py) from the model bench's model.json and "
                          f"command.log at each corner of {name}", "run": name, "corners": {}}
    for corner in CORNERS:
        source = spec / "model" / corner / "model.json"
        if not source.exists():
            raise SystemExit(f"datasheet: {source} is missing")
        model["corners"][corner] = json.loads(source.read_text())
        model["corners"][corner]["figures"] = read_figures(source.parent / "command.log")
    (RECORD / "model.json").write_text(json.dumps(model, indent=1) + "\n")

    # Keep the figures of each finished run of the benches whose rows lose their values when one run stops
    runs = {"generated": f"Copied by make datasheet (scripts/datasheet.py) from the post.log of each run of {name}"}
    for bench in RUN_BENCHES:
        runs[bench] = {}
        for folder in sorted((spec / bench).iterdir()):
            log = folder / "post.log"
            if "sample" in folder.name or not log.exists():
                continue
            runs[bench][folder.name] = read_figures(log)
    (RECORD / "runs.json").write_text(json.dumps(runs, indent=1) + "\n")
    print(f"datasheet: recorded the model's output at {len(CORNERS)} corners", file=sys.stderr)

    # Plot the power-up timing from the reset bench's 1 ms ramp at tt
    wave = read_table(spec / "reset" / "tt_tramp_1m" / "reset.txt", ["time", "v(vdd)", "v(reset_n)", "v(bor)"])
    plot_power_up(wave, name)


def figure(width=6.0, height=3.6):
    """Return a new figure and axes in the datasheet's style."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(figsize=(width, height), dpi=100)
    axes.grid(True, color="0.85", linewidth=0.6)
    return fig, axes


def save(fig, name):
    """Write a figure as a small PNG under doc/."""
    path = DOC / name
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    import matplotlib.pyplot as plt
    plt.close(fig)
    print(f"datasheet: wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)", file=sys.stderr)


def plot_power_up(wave, name):
    """Plot VDD, RESET_N and BOR against time on the 1 ms ramp."""
    # Show the ramp and the release, before the bench's dip
    time = wave["time"] * 1e3
    shown = time <= 1.3
    fig, axes = figure(6.0, 3.4)
    axes.plot(time[shown], wave["v(vdd)"][shown], label="VDD", color="black")
    axes.plot(time[shown], wave["v(reset_n)"][shown], label="RESET_N", color="tab:blue")
    axes.plot(time[shown], wave["v(bor)"][shown], label="BOR", color="tab:red", linestyle="--")
    axes.set_xlabel("Time (ms)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title("Power-up on a 0 to 3.3 V ramp of 1 ms (tt, RESET_N sinking 10 uA)", fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    save(fig, "datasheet_power_up.png")


def plot_thresholds(model, values):
    """Plot the trimmed falling and rising thresholds against temperature, model lines and transistor points."""
    fig, axes = figure()
    colours = dict(zip(CORNERS, ["black", "tab:orange", "tab:blue", "tab:green", "tab:red"]))
    fall = {}
    for where, value, _, _ in values.get("threshold", []):
        fall.setdefault(where.split()[0], []).append(value)
    hysteresis = {}
    for where, value, _, _ in values.get("hysteresis", []):
        hysteresis.setdefault(where.split()[0], []).append(value * 1e-3)
    for corner in CORNERS:
        curves = model["corners"][corner]
        colour = colours[corner]
        axes.plot(curves["temps_c"], curves["fall_model_v"], color=colour, label=corner)
        axes.plot(curves["temps_c"], curves["rise_model_v"], color=colour, linestyle="--")
        if len(fall.get(corner, [])) == len(TEMPS):
            axes.plot(TEMPS, fall[corner], "o", color=colour, markersize=4)
            if len(hysteresis.get(corner, [])) == len(TEMPS):
                axes.plot(TEMPS, np.add(fall[corner], hysteresis[corner]), "s", color=colour, markersize=4,
                          markerfacecolor="none")
    axes.axhspan(TARGET * 0.98, TARGET * 1.02, color="0.9", zorder=0)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Threshold (V)")
    axes.set_title("Trimmed thresholds: model lines (falling solid, rising dashed), transistor points", fontsize=9)
    axes.legend(fontsize=7, ncol=5, loc="upper center")
    save(fig, "datasheet_thresholds.png")


def read_fuse_sweep():
    """Return {corner: (dac codes, thresholds)} from make fuse-sweep's record."""
    curves = {}
    for line in (DOC / "fuse_sweep.txt").read_text().splitlines():
        fields = line.split()
        if line.startswith("#") or len(fields) < 4 or fields[3] == "-":
            continue
        codes, levels = curves.setdefault(fields[0], ([], []))
        codes.append(int(fields[1]))
        levels.append(float(fields[3]))
    return curves


def plot_fuse_codes(model):
    """Plot the falling threshold against fuse code, transistor sweep and model at tt and ss_cold."""
    fig, axes = figure()
    sweep = read_fuse_sweep()
    for corner, colour in (("tt", "black"), ("ss_cold", "tab:blue")):
        curves = model["corners"][corner]
        order = np.argsort(np.array(curves["fuse_codes"]) ^ 32)
        axes.plot(np.array(curves["fuse_codes"])[order] ^ 32, np.array(curves["fall_by_code_v"])[order],
                  color=colour, label=f"{corner}, model")
        if corner in sweep:
            codes, levels = sweep[corner]
            axes.plot(np.array(codes) ^ 32, levels, "o", color=colour, markersize=2.5,
                      label=f"{corner}, transistors (make fuse-sweep)")
    axes.axhline(TARGET, color="0.5", linewidth=0.8)
    axes.set_xlabel("DAC code (fuse code with its MSB inverted)")
    axes.set_ylabel("Falling threshold at 27 C (V)")
    axes.set_title("Falling threshold against trim code", fontsize=9)
    axes.legend(fontsize=7)
    save(fig, "datasheet_fuse_codes.png")


def plot_sense(model, values):
    """Plot the sense error against load with the model's three-sigma band and the transistor points."""
    fig, axes = figure()
    for corner, colour in (("tt", "black"), ("ff_cold", "tab:blue")):
        curves = model["corners"][corner]
        load = np.array(curves["sense_load_ma"])
        error = np.array(curves["sense_error_pct"])
        spread = np.array(curves["sense_sigma3_pct"])
        axes.plot(load, error, color=colour, label=f"{corner}, model")
        axes.fill_between(load, error - spread, error + spread, color=colour, alpha=0.15, linewidth=0)
        axes.axvspan(0, curves["sense_zero_below_ma"], color=colour, alpha=0.06)
        for row, level in (("sense_ratio", 60), ("sense_ratio_15ma", 15)):
            points = [value for where, value, _, _ in values.get(row, []) if where.split()[0] == corner]
            axes.plot([level] * len(points), points, "o", color=colour, markersize=4)
    axes.set_ylim(-30, 30)
    axes.set_xlim(0, 62)
    axes.set_xlabel("Load current (mA)")
    axes.set_ylabel("ISENSE error against I_load/100 (%)")
    axes.set_title("Sense error: model with three-sigma band, transistor points; shaded: ISENSE held at zero",
                   fontsize=8)
    axes.legend(fontsize=7)
    save(fig, "datasheet_sense.png")


def read_bor_response():
    """Return rows (corner, overdrive, quiet, asserting, delay) from make bor-response's record."""
    rows = []
    for line in (DOC / "bor_response.txt").read_text().splitlines():
        fields = line.split()
        if line.startswith("#") or len(fields) != 5:
            continue
        rows.append((fields[0], *map(float, fields[1:])))
    return rows


def plot_bor_response():
    """Plot the shortest dip that raises BOR against overdrive."""
    fig, axes = figure(5.0, 3.2)
    rows = read_bor_response()
    from matplotlib.ticker import ScalarFormatter
    for corner, colour in zip(sorted({row[0] for row in rows}), ["tab:blue", "black", "tab:red"]):
        mine = [row for row in rows if row[0] == corner]
        overdrive = [row[1] for row in mine]
        axes.plot(overdrive, [row[3] for row in mine], "o-", color=colour,
                  label=f"{corner}, shortest dip that raises BOR")
        axes.plot(overdrive, [row[2] for row in mine], "v:", color=colour, label=f"{corner}, longest dip that does not")
    axes.set_xscale("log")
    axes.set_yscale("log")
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(ScalarFormatter())
        axis.set_minor_formatter(ScalarFormatter())
    axes.set_xlabel("Overdrive below the falling threshold (mV)")
    axes.set_ylabel("Dip length (us)")
    axes.set_title("BOR response against overdrive", fontsize=9)
    axes.legend(fontsize=7)
    save(fig, "datasheet_bor_response.png")


def plot_histogram(model):
    """Plot the distribution of trimmed falling thresholds over the model's dies at 27 C."""
    fig, axes = figure(5.0, 3.2)
    for corner in CORNERS:
        spread = model["corners"][corner]["trimmed_fall_27c"]
        edges = np.array(spread["edges_v"])
        axes.stairs(spread["counts"], edges, label=corner)
    axes.axvspan(TARGET * 0.98, TARGET * 1.02, color="0.92", zorder=0)
    axes.set_xlabel("Trimmed falling threshold at 27 C (V)")
    axes.set_ylabel("Dies")
    axes.set_title("Trimmed thresholds over 10,000 model dies a corner", fontsize=9)
    axes.legend(fontsize=7)
    save(fig, "datasheet_trimmed.png")


PINS = [
    ("VDD, VSS", "supply", "2.7 to 3.6 V", "Monitored rail and supply of every analog block"),
    ("VOUT", "output", "VDD", "Switched rail, 0 to 60 mA"),
    ("EN", "input", "VDD", "Switch on when high; internal pull-down"),
    ("ISENSE", "output", "current", "I_load/100 into a pin held between 0 and 1.5 V"),
    ("RESET_N", "output", "VDD", "Active-low reset, push-pull, low from VDD of 1.2 V upward"),
    ("BOR", "output", "VDD", "High while VDD is below the threshold in force"),
    ("FUSE[5:0]", "input", "VDD", "Burnt trim code; 000000 is mid-scale"),
    ("TRIM", "input", "VDD", "Trim mode; internal pull-down"),
    ("VDDD", "supply", "1.08 to 1.32 V", "Supply of the trim logic only; may be absent"),
    ("CLK", "input", "VDDD", "Trim clock, 1 MHz"),
    ("CODE[5:0]", "output", "VDDD", "Code found by the search, in the FUSE encoding"),
    ("DONE", "output", "VDDD", "Search finished"),
]

CONDITIONS = [
    ("VDD", "2.7", "3.3", "3.6", "V"),
    ("VDDD (trim logic only)", "1.08", "1.2", "1.32", "V"),
    ("Ambient temperature", "-20", "27", "85", "C"),
    ("Load current from VOUT", "0", "", "60", "mA"),
    ("ISENSE pin voltage", "0", "", "1.5", "V"),
    ("RESET_N load, sunk", "", "", "10", "uA"),
    ("CLK during trim", "", "1", "1", "MHz"),
]

DIAGRAM = """```
            +-----------+  VBG, bias   +--------------------------------+
   VDD -----+  bandgap  +------------->+ bor_core                       |
            |  + READY  |              |  divider -> tap -> comparator  +--- BELOW
            +-----+-----+              |  trim_dac -> falling tap       |
                  | READY, IB_DLY      +----------------+---------------+
                  v                        D[5:0], HOLD ^
            +-------------+   START/DONE   +------------+---+  TRIM   +----------------+
            | reset_delay +<-------------->+   por_logic    |  FUSE ->+ trim_interface +<-> trim_fsm
            +-------------+                +---+--------+---+         +----------------+   (VDDD, CLK)
                                               |        |
                                           RESET_N     BOR
   EN ----> +---------------------------------------+
   VDD ---->+ switch_sense: switch, 1:100 replica,  +----> VOUT (0 to 60 mA)
            | amplifier, cascode, drop detector     +----> ISENSE (I_load/100)
            +---------------------------------------+
```"""


def solver_options():
    """Return the [spice] options of the sign-off configuration."""
    for line in (ROOT / "signoff" / "spillway.toml").read_text().splitlines():
        if line.strip().startswith("options"):
            return line.split("=", 1)[1].strip().strip('"')
    raise SystemExit("datasheet: no [spice] options in signoff/spillway.toml")


def largest_step():
    """Return the largest time step that the solver file sets."""
    found = re.search(r"(?m)^\.param tmax=(\S+)", (ROOT / "benches" / "solver.spice").read_text())
    if not found:
        raise SystemExit("datasheet: no tmax in benches/solver.spice")
    return found.group(1)


def pending_rows():
    """Return the pending list as (key, reason) pairs."""
    rows = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


def write(folder):
    """Write doc/datasheet.md and its plots from the record."""
    values = read_values(folder / "values.csv")
    model = json.loads((folder / "model.json").read_text())
    run = model["run"]
    plot_thresholds(model, values)
    plot_fuse_codes(model)
    plot_sense(model, values)
    plot_bor_response()
    plot_histogram(model)

    zero = ", ".join(f"{corner} {model['corners'][corner]['sense_zero_below_ma']:.1f} mA" for corner in CORNERS)
    text = [
        "# spillway-guard datasheet",
        "",
        "<!-- Generated by make datasheet (scripts/datasheet.py) from doc/datasheet_record; do not edit. -->",
        "",
        "spillway-guard is a supervisor hard macro for the 3.3 V rail of a power-management chip on IHP SG13G2. "
        "It holds a brown-out detector with power-on reset, trimmed once at 27 C to a falling threshold of 2.90 V, "
        "and a load switch of up to 60 mA that reports its own current on a pin. A 1:100 replica of the switch "
        "runs at the same drop, held there by a folded-cascode amplifier, and a PMOS cascode passes I_load/100 to "
        "ISENSE. A drop detector holds ISENSE at zero at light load, so no amplifier offset passes current there. "
        "Reset, brown-out detection and the switch work with VDDD absent.",
        "",
        f"Every figure below comes from the {run}, except the curves marked as from the model or from a make "
        "target. The comparator, divider and trim DAC (bor_core) are simulated as extracted from their layout; "
        "the other analog blocks are schematic transistors.",
        "",
        "## Block diagram",
        "",
        DIAGRAM,
        "",
        "## Pins",
        "",
        "| Pin | Direction | Domain | Function |",
        "|---|---|---|---|",
        *[f"| {pin} | {direction} | {domain} | {function} |" for pin, direction, domain, function in PINS],
        "",
        "## Recommended operating conditions",
        "",
        "| Condition | Min | Typ | Max | Unit |",
        "|---|---|---|---|---|",
        *[f"| {name} | {low} | {typ} | {high} | {unit} |" for name, low, typ, high, unit in CONDITIONS],
        "",
        "## Electrical characteristics",
        "",
        "Min and Max span the five corners (tt at 3.3 V and 27 C; ss at 2.7 V and fast at 3.6 V, each at -20 and "
        "85 C, with the passives at their matching extremes) and the fixed-seed mismatch dies where the row has "
        f"them; a mismatch row judged at three sigma enters as its mean less and plus three sigma. Typ is the tt "
        f"value (at 27 C, or the mean of the mismatch dies). Source: {run}.",
        "",
        *characteristics_table(values, model, json.loads((folder / "runs.json").read_text())),
        "",
        "## Typical characteristics",
        "",
        "![Trimmed thresholds against temperature](datasheet_thresholds.png)",
        "",
        "Trimmed falling and rising thresholds against temperature at each corner. Lines are the model at the code "
        "that its search gives the nominal die; points are the transistor trim bench (falling filled, rising "
        "open). The grey band is 2.90 V plus and minus 2%.",
        "",
        "![Falling threshold against trim code](datasheet_fuse_codes.png)",
        "",
        "Falling threshold at 27 C against the DAC code: model lines and the transistor sweep of make fuse-sweep "
        "(doc/fuse_sweep.txt, schematic core, reltol 1e-4 of the block configuration). The sweep was recorded before "
        "the changes of this revision, none of which touches the divider, the DAC, the comparator or the bandgap's "
        "core.",
        "",
        "![Sense error against load](datasheet_sense.png)",
        "",
        f"Sense error against load at tt and ff_cold: the model with its three-sigma band over mismatch, and the "
        f"transistor sense bench at 15 and 60 mA (ISENSE at 0 and 1.5 V). Below the shaded load the drop detector "
        f"holds ISENSE at zero ({zero}, model).",
        "",
        "![Power-up](datasheet_power_up.png)",
        "",
        "Power-up on a 1 ms ramp at tt (reset bench). RESET_N and BOR are held from VDD of about 1.2 V and RESET_N "
        "is released a reset delay after VDD crosses the rising threshold.",
        "",
        "![BOR response](datasheet_bor_response.png)",
        "",
        "Shortest supply dip below the falling threshold that raises BOR, against the overdrive, at fuse code 0 "
        "(make bor-response, doc/bor_response.txt, schematic core, its own run named there). The dips have 1 us "
        "edges and lengths in steps of about 1.4; the lower points are the longest dips that left BOR low.",
        "",
        "![Trimmed thresholds over model dies](datasheet_trimmed.png)",
        "",
        "Trimmed falling thresholds at 27 C over the model's 10,000 dies at each corner.",
        "",
        "![bor_core layout](bor_core_layout.png)",
        "",
        "Layout of bor_core (361 by 140 um).",
        "",
        "## Trimming a die",
        "",
        "| Step | Tester action | Value | Wait or read |",
        "|---|---|---|---|",
        "| 1 | Force VDD, hold the die at 27 C | 2.896 V (2.90 V less half an LSB) | |",
        "| 2 | Apply VDDD and CLK | 1.2 V, 1 MHz | |",
        "| 3 | Wait for the DAC reference | | at least 250 us after VDD settles |",
        "| 4 | Raise TRIM | VDD level | the search holds RESET_N low |",
        "| 5 | Wait for DONE | | about 0.42 ms; allow 0.5 ms |",
        "| 6 | Read CODE[5:0] and burn it into FUSE[5:0] | | |",
        "| 7 | Lower TRIM | | the DAC takes FUSE[5:0] |",
        "| 8 | Check: raise VDD to 3.3 V, wait for RESET_N to release, then lower VDD to 2.915 V | | BOR must stay low |",
        "| 9 | Lower VDD to 2.885 V | | BOR must rise within 100 us |",
        "",
        "The search waits 64 clocks after each code step for the comparator to settle, so CLK must not exceed "
        "1 MHz; at 10 MHz the search fails at the slow corner, ending above the right code, and the die fails "
        "step 9.",
        "",
        "The search takes about 0.42 ms at 1 MHz, so the test time per die is about 1.5 ms: 0.25 ms for the "
        "DAC reference, 0.5 ms for the search, about 0.5 ms to release and 0.2 ms of levels in the check. "
        "The tester adds the fuse burn between steps 6 and 7, whose time is the fuse macro's own and is not "
        "set by this IP.",
        "",
        "## Integration notes",
        "",
        f"- Simulate the macro at one setting, which every sign-off bench uses: the ngspice options "
        f"`{solver_options()}` and a largest time step of {largest_step()}s in every transient "
        f"(`.tran TSTEP TSTOP 0 {largest_step()}`). The kit's MOS model (PSP 103.6.0) has no voltage limiting, so "
        "a regenerative edge (the comparator, the reset logic, READY, the reset delay's trigger) that lands "
        "inside a longer step can carry Newton's iterate to kilovolts, where the model returns NaN and ngspice "
        "stops with 'timestep too small'. The setting was chosen on a population of whole-macro runs at every "
        "corner, in which none stopped (design notes, Solver setting); at reltol 5e-4 with the same step, "
        "runs stopped at the low-voltage detector's snap and the reset delay's trip.",
        "- The trim DAC's reference settles for up to about 230 us after VDD reaches its level (slow, cold). Until "
        "then the falling threshold in force sits high by up to the DAC code's whole share, so a supply held "
        "between 2.9 and about 3.1 V can read as a brown-out during that time.",
        f"- ISENSE reads zero below a load of a few milliamps ({zero}, model) and is specified from 15 mA.",
        "- RESET_N, BOR, the threshold and the switch depend on VDD alone; VDDD may come up last or stay off.",
        "",
        "Items still open in this revision (signoff/pending):",
        "",
        "| Item | Reason |",
        "|---|---|",
        *[f"| {key} | {reason} |" for key, reason in pending_rows()],
        "",
    ]
    (DOC / "datasheet.md").write_text("\n".join(text))
    print(f"datasheet: wrote doc/datasheet.md from {run}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", help="build/signoff folder of a clean-clone CI run, to record its figures")
    parser.add_argument("--name", help="name of that run, for example 'clean clone of 1a2b3c4 on 2026-12-20'")
    args = parser.parse_args()

    # Record the run's figures and the model's output under doc/
    if args.run:
        if not args.name:
            raise SystemExit("datasheet: --run needs --name")
        record(pathlib.Path(args.run), args.name)
    if not (RECORD / "values.csv").exists():
        raise SystemExit(f"datasheet: no record in {RECORD}; give --run and --name")
    write(RECORD)
    return 0


if __name__ == "__main__":
    sys.exit(main())
