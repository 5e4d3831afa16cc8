#!/usr/bin/env python3
"""Trim logic through the OpenROAD flow"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SLACK = ROOT / "flow" / "slack.tcl"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def run(command, folder, name, environment=None):
    """Run one tool, keep its log and return its output; raise when it fails."""
    print(f"flow: {name}", file=sys.stderr)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=1800,
                            env={**os.environ, **(environment or {})})
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode:
        raise RuntimeError(f"{name} exited with {result.returncode} (log in {folder / name}.log)")
    return log


def last_count(pattern, text, what):
    """Return the last count that pattern finds in text."""
    found = re.findall(pattern, text)
    if not found:
        raise RuntimeError(f"no {what} count found")
    return int(found[-1])


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    flow_home = pathlib.Path(os.environ["FLOW_HOME"])
    cores = str(min(4, os.cpu_count() or 1))

    # Take the block from RTL to a routed layout
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
         f"NUM_CORES={cores}"], folder, "orfs")
    results = folder / "results" / "ihp-sg13g2" / "trim_fsm" / "base"
    logs = folder / "logs" / "ihp-sg13g2" / "trim_fsm" / "base"

    # Count routing and antenna violations
    route = (logs / "5_2_route.log").read_text()
    drc = last_count(r"Number of violations = (\d+)", route, "detailed-route violation")
    antenna = last_count(r"Found (\d+) antenna violations", route, "antenna violation")
    print(f"flow: {drc} routing and {antenna} antenna violations", file=sys.stderr)

    # Time each corner alone with the 5% derate
    setup, hold = [], []
    for corner, liberty in CORNERS.items():
        report = run(["openroad", "-exit", "-no_init", str(SLACK)], folder, f"slack_{corner}",
                     {"FLOW_RESULTS": str(results),
                      "FLOW_LIBERTY": str(flow_home / "platforms" / "ihp-sg13g2" / "lib" / liberty)})
        setup.append(float(re.search(r"worst slack max (-?[\d.]+)", report).group(1)))
        hold.append(float(re.search(r"worst slack min (-?[\d.]+)", report).group(1)))
        print(f"flow: {corner}: setup slack {setup[-1]:.4f} ns, hold slack {hold[-1]:.4f} ns", file=sys.stderr)

    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"violations = {drc + antenna}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, KeyError, AttributeError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
