#!/usr/bin/env python3
"""Trim logic benches in Verilator and Icarus"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_fsm.sv"
BENCHES = ROOT / "benches" / "logic"


def run(command, folder, name):
    """Run one tool, keep its log and return its output; raise when it fails."""
    print(f"logic: {name}: {' '.join(str(part) for part in command)}", file=sys.stderr)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise RuntimeError(f"{name} exited with {result.returncode} (log in {folder / name}.log)")
    return result.stdout


def failures(output, name):
    """Return the failure count that a bench printed."""
    found = re.findall(r"^failures = (\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"{name} printed no single failure count")
    for line in output.splitlines():
        if line.startswith("logic:"):
            print(line, file=sys.stderr)
    return int(found[0])


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    # Build and run the self-checking bench in Verilator
    run(["verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME", "-Wno-UNUSEDSIGNAL",
         "--top-module", "trim_fsm_tb", "--Mdir", "verilator", "-o", "trim_fsm_tb",
         BENCHES / "trim_fsm_tb.sv", RTL], folder, "verilator_build")
    search = failures(run(["./verilator/trim_fsm_tb"], folder, "verilator_run"), "the search bench")

    # Run the reset test in Icarus
    run(["iverilog", "-g2012", "-o", "trim_fsm_reset_tb", BENCHES / "trim_fsm_reset_tb.sv", RTL],
        folder, "icarus_build")
    reset = failures(run(["vvp", "-n", "trim_fsm_reset_tb"], folder, "icarus_run"), "the reset test")

    print(f"failures = {search + reset}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
