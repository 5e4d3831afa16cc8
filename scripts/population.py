#!/usr/bin/env python3
"""Population of whole-macro runs at candidate solver settings"""

import argparse
import concurrent.futures
import csv
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
OPTIONS = "method=gear chgtol=1e-16 abstol=1e-15"

# Candidate settings: reltol, the largest time step of every deck that holds the supervisor's edges,
# and any further options
SETTINGS = {
    "5e-4/0.5u": ("5e-4", "0.5u", ""),
    "2e-4/0.5u": ("2e-4", "0.5u", ""),
    "2e-4/0.7u": ("2e-4", "0.7u", ""),
}

# Decks of the population: (name, deck, post, parameters, print steps, weight)
# The decks of CI run at their own print step first and at two others; the integrator's decks
# and the bandgap-alone decks at their own. Weight orders the runs, longest first.
CHECKS = "python3 benches/{}_check.py"
DECKS = [
    ("top", "benches/top.sp", CHECKS.format("top"), {}, ["2u", "1u", "5u"], 9),
    ("slow_ramp", "benches/population/slow_ramp.sp", None, {}, ["10u"], 5),
    ("logic_supply", "benches/logic_supply.sp", CHECKS.format("logic_supply"), {}, ["2u", "1u", "5u"], 3),
    ("reset_1m", "benches/reset.sp", CHECKS.format("reset"), {"tramp": "1m"}, ["5u", "2u", "10u"], 3),
    ("power_up", "benches/power_up.sp", CHECKS.format("power_up"), {}, ["2u", "1u", "5u"], 3),
    ("en_toggle", "benches/population/en_toggle.sp", None, {}, ["2u"], 3),
    ("reset_10u", "benches/reset.sp", CHECKS.format("reset"), {"tramp": "10u"}, ["5u", "2u", "10u"], 2),
    ("ripple", "benches/population/ripple.sp", None, {}, ["1u"], 2),
    ("power_down", "benches/population/power_down.sp", None, {}, ["2u"], 2),
    ("startup_100m", "benches/startup.sp", CHECKS.format("startup"), {"tramp": "100m"}, [None], 1),
    ("startup_dip_10m", "benches/startup_dip.sp", CHECKS.format("startup"), {"tramp": "10m"}, [None], 1),
]
# The trim bench writes its own decks; it runs once a corner at each setting
COMMANDS = [("trim", "python3 benches/trim.py", ["bandgap", "bor_core"], 2)]

STOP = re.compile(r"timestep too small.*?time\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)


def variant(deck, parameters, step):
    """Return the text of a deck with its parameters set and its print step replaced."""
    text = (ROOT / deck).read_text()
    for name, value in parameters.items():
        text, count = re.subn(rf"(?m)^\.param {name}=\S+", f".param {name}={value}", text)
        if count != 1:
            raise SystemExit(f"population: {deck} has no single .param {name}")
    if step is not None:
        text, count = re.subn(r"(?m)^\.tran\s+\S+", f".tran {step}", text)
        if count != 1:
            raise SystemExit(f"population: {deck} has no single .tran line")
    return text


def write_config(folder, reltol, tmax, extra, benches):
    """Write the setting's solver file and a configuration that holds the population's benches."""
    base = tomllib.loads((ROOT / "signoff" / "spillway.toml").read_text())
    (folder / "solver.spice").write_text(f"* Population setting\n.param tmax={tmax}\n")
    lines = ['include = "signoff/spillway.limits.toml"', "", "[library]",
             f"cells = {base['library']['cells']!r}".replace("'", '"'),
             f"schematic = {base['library']['schematic']!r}".replace("'", '"'), ""]
    for cell in base["cell"]:
        lines.append("[[cell]]")
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in cell.items()]
        lines.append("")
    relative = (folder / "solver.spice").relative_to(ROOT)
    options = f"{OPTIONS} reltol={reltol} {extra}".strip()
    lines += ["[spice]", f'options = "{options}"', f'include = ["{relative}"]', ""]
    for bench in benches:
        lines.append("[[bench]]")
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in bench.items()]
        lines += ["minutes = 60", ""]
    path = folder / "population.toml"
    path.write_text("\n".join(lines))
    return path


def prepare(out, setting):
    """Write one setting's decks and configuration; return its runs with their bench, corner, weight and deck."""
    reltol, tmax, extra = SETTINGS[setting]
    folder = out / setting.replace("/", "_").replace("=", "")
    (folder / "decks").mkdir(parents=True, exist_ok=True)
    benches, runs = [], []
    for name, deck, post, parameters, steps, weight in DECKS:
        for step in steps:
            bench = f"{name}_{step}" if step else name
            path = folder / "decks" / f"{bench}.sp"
            path.write_text(variant(deck, parameters, step))
            entry = {"name": bench, "deck": str(path.relative_to(ROOT))}
            if post:
                entry["post"] = post
            benches.append(entry)
            runs += [(bench, corner, weight, name) for corner in CORNERS]
    for name, command, cells, weight in COMMANDS:
        benches.append({"name": name, "command": command, "cell": cells})
        runs += [(name, corner, weight, name) for corner in CORNERS]
    config = write_config(folder, reltol, tmax, extra, benches)
    return [(setting, config, folder, bench, corner, weight, name) for bench, corner, weight, name in runs]


def deck_of(bench):
    """Return the deck that a bench of the population runs."""
    for name, _, _, _, steps, _ in DECKS:
        if bench in [f"{name}_{step}" if step else name for step in steps]:
            return name
    return bench


def run_one(job):
    """Run one bench at one corner; return its record with the CPU time of the whole run."""
    setting, config, folder, bench, corner, _, deck = job
    out = folder / "runs" / f"{bench}_{corner}"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(out.relative_to(ROOT))]
    start = time.time()
    with open(folder / "runs" / f"{bench}_{corner}.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime

    # Classify: stopped, failed otherwise, or finished
    stopped_at = None
    for log in sorted(out.glob("spec/**/*.log")):
        match = STOP.search(log.read_text(errors="replace"))
        if match:
            stopped_at = float(match.group(1))
            break
    code = os.waitstatus_to_exitcode(status)
    summary = (folder / "runs" / f"{bench}_{corner}.log").read_text(errors="replace")
    failed = code != 0 or "SIGNOFF ERROR" in summary or re.search(r"(?m)^.*\bfailed\b", summary)
    outcome = "stop" if stopped_at is not None else ("fail" if failed else "ok")
    return {"setting": setting, "deck": deck, "bench": bench, "corner": corner, "outcome": outcome,
            "stop_us": f"{stopped_at * 1e6:.1f}" if stopped_at is not None else "",
            "cpu_s": f"{cpu:.1f}", "wall_s": f"{time.time() - start:.1f}"}


def summarise(records, settings):
    """Return the table of stops and CPU time of each setting and deck, with every run that did not finish."""
    decks = [name for name, *_ in DECKS] + [name for name, *_ in COMMANDS]
    lines = [f"{'setting':18} {'deck':16} {'runs':>5} {'stops':>6} {'failed':>7} {'CPU-minutes':>12}"]
    for setting in settings:
        mine = [r for r in records if r["setting"] == setting]
        for deck in decks + ["all"]:
            rows = [r for r in mine if deck == "all" or r.get("deck") == deck]
            if not rows:
                continue
            stops = sum(r["outcome"] == "stop" for r in rows)
            failed = sum(r["outcome"] == "fail" for r in rows)
            cpu = sum(float(r["cpu_s"]) for r in rows) / 60
            lines.append(f"{setting:18} {deck:16} {len(rows):5d} {stops:6d} {failed:7d} {cpu:12.1f}")
    lines.append("")
    lines.append("Runs that did not finish or failed a check:")
    misses = [r for r in records if r["setting"] in settings and r["outcome"] != "ok"]
    for r in misses:
        lines.append(f"  {r['setting']:18} {r['bench']:22} {r['corner']:8} {r['outcome']:5} {r['stop_us']}")
    if not misses:
        lines.append("  none")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settings", default=",".join(SETTINGS), help="settings, with commas between them")
    parser.add_argument("--jobs", type=int, default=6, help="runs at a time, one core each")
    parser.add_argument("--out", default="build/population")
    parser.add_argument("--record", help="write the summary into this file as well")
    parser.add_argument("--resume", action="store_true", help="keep the runs already in the results and run the rest")
    parser.add_argument("--decks", help="run only these decks, with commas between them")
    parser.add_argument("--summarise", action="store_true", help="run nothing: print the table of the recorded runs")
    parser.add_argument("--note", default="", help="a line for the head of the record, such as the circuit's revision")
    args = parser.parse_args()
    settings = args.settings.split(",")
    out = ROOT / args.out

    # Write every setting's decks, then run them, longest first
    jobs = []
    for setting in settings:
        if setting not in SETTINGS:
            raise SystemExit(f"population: unknown setting {setting}")
        jobs += prepare(out, setting)
        (out / setting.replace("/", "_").replace("=", "") / "runs").mkdir(exist_ok=True)
    if args.decks:
        chosen = args.decks.split(",")
        known = {name for name, *_ in DECKS} | {name for name, *_ in COMMANDS}
        if set(chosen) - known:
            raise SystemExit(f"population: unknown decks {sorted(set(chosen) - known)}")
        jobs = [job for job in jobs if job[6] in chosen]
    jobs.sort(key=lambda job: (settings.index(job[0]), -job[5]))

    # Keep the finished runs of an earlier call when resuming
    records = []
    table = out / "results.csv"
    if (args.resume or args.summarise) and table.exists():
        with open(table, newline="") as handle:
            records = [r for r in csv.DictReader(handle) if r["setting"] in settings]
        for record in records:
            record["deck"] = record.get("deck") or deck_of(record["bench"])
        done = {(r["setting"], r["bench"], r["corner"]) for r in records}
        jobs = [job for job in jobs if (job[0], job[3], job[4]) not in done]
    if args.summarise:
        jobs = []
    print(f"population: {len(jobs)} runs at {len(settings)} settings, {args.jobs} at a time, "
          f"{len(records)} kept", flush=True)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for future in concurrent.futures.as_completed([pool.submit(run_one, job) for job in jobs]):
            record = future.result()
            records.append(record)
            print(f"population: {len(records)} {record['setting']} {record['bench']} "
                  f"{record['corner']}: {record['outcome']} {record['stop_us']} ({record['cpu_s']} CPU-s)",
                  flush=True)
            with open(table, "w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=list(record))
                writer.writeheader()
                writer.writerows(records)

    summary = summarise(records, settings)
    print(summary)
    if args.record:
        header = "# Generated by make population (scripts/population.py); schematic blocks, bor_core extracted\n"
        if args.note:
            header += f"# {args.note}\n"
        pathlib.Path(args.record).write_text(header + summary + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
