#!/usr/bin/env python3
"""Falling threshold at every fuse code"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from spillway import measure  # noqa: E402
from spillway.spice import write_spiceinit  # noqa: E402

START = 3.35
SLOPE = 1e3
FAST = 1e4
WINDOW = 0.08
HOLD_END = 300e-6
LSB = 7.67e-3
OFFSET = -0.013

# Supervisor without the load switch, whose bias input is loaded as with EN low
SUPERVISOR = """
.include {root}/blocks/supervisor.spice
.include {root}/benches/switch_off.spice
Xdut vdd 0 ib_sns reset_n bor fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 trim
+ vddd code0 code1 code2 code3 code4 code5 hold_l below_l trim_l supervisor
"""

WHOLE = """
.include {root}/blocks/spillway.spice
Xdut vdd 0 vout 0 isense reset_n bor fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 trim
+ vddd code0 code1 code2 code3 code4 code5 hold_l below_l trim_l spillway
Vpin isense 0 0
Cout vout 0 100n
"""


def expected_threshold(code):
    """Return a rough falling threshold, from the untrimmed offset and the nominal LSB."""
    dac = code ^ 32
    return 2.90 * (1 + OFFSET) + (32 - dac) * LSB


def pins(code):
    """Return the lines that burn code into the fuses and hold TRIM and the trim logic's outputs low."""
    # Drive each fuse at VDD level through 10 kOhm
    lines = []
    for bit in range(6):
        level = "v(vdd)" if code >> bit & 1 else "0"
        lines.append(f"Bfuse{bit} fuse_source{bit} 0 v={level}")
        lines.append(f"Rfuse{bit} fuse_source{bit} fuse{bit} 10k")
        lines.append(f"Rcode{bit} code{bit} 0 10k")
    return lines + ["Rtrim trim 0 10k", "Rhold hold_l 0 10k", "Cbelow below_l 0 10f", "Ctrim trim_l 0 10f"]


def deck(code, header, netlist, whole):
    """Return the deck of one fuse code on signoff's header and cells."""
    # Fall fast to just above the expected threshold, then at 1 mV/us through it
    near = min(START, expected_threshold(code) + WINDOW)
    stop = expected_threshold(code) - WINDOW
    bend = HOLD_END + (START - near) / FAST
    span = bend + (near - stop) / SLOPE
    lines = [f"spillway-guard falling threshold at fuse code {code}", header, netlist]
    lines.append(f"Vsupply supply 0 pwl(0 0 20u {START} {HOLD_END} {START} {bend} {near:.4f} {span} {stop:.4f})")
    lines.append("Rsupply supply vdd 0.1")
    lines.append("Vlogic vddd 0 {vddd}")

    lines += pins(code)
    lines.append((WHOLE if whole else SUPERVISOR).format(root=ROOT))
    lines += ["Creset reset_n 0 1p", "Cbor bor 0 1p"]
    lines += [f".tran 5u {span * 1e6:.1f}u 0 {{tmax}}", ".control", "save v(vdd) v(bor) v(reset_n)", "run",
              "set wr_vecnames", "set wr_singlescale", "wrdata sweep.txt v(vdd) v(bor) v(reset_n)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_code(code, header, netlist, folder, whole, collect=False):
    """Run one code, or read its earlier run when collecting, and return its threshold or the reason that it has none."""
    folder = folder / f"code{code:02d}"
    if collect:
        if not (folder / "run.log").exists():
            return code, None, "not run", float("nan")
        return evaluate(code, folder, (folder / "run.log").read_text(), 0, float("nan"))
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "run.sp").write_text(deck(code, header, netlist, whole))
    begin = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    cpu = time.perf_counter() - begin
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return evaluate(code, folder, log, result.returncode, cpu)


def evaluate(code, folder, log, returncode, cpu):
    """Return the threshold of one finished run from its log and record."""
    stop = re.search(r"(timestep too small.*)", log, re.IGNORECASE)
    if stop:
        near = re.search(r"trouble with node \"?([^\s\"]+)|trouble with instance \"?([^\s\"]+)", log, re.IGNORECASE)
        return code, None, f"stopped: {stop.group(1).strip()} {near.group(0) if near else ''}", cpu
    if returncode or not (folder / "sweep.txt").exists():
        return code, None, f"ngspice exit {returncode}", cpu

    # Read the VDD at the BOR edge after the fall began
    data = np.loadtxt(folder / "sweep.txt", skiprows=1)
    t, vdd, bor, reset_n = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    try:
        release = measure.first_crossing(t, reset_n - 0.5 * vdd, 0, "rise", after=20e-6)
        if release > HOLD_END:
            return code, None, f"RESET_N released at {release * 1e6:.0f} us, after the fall began", cpu
        bend = HOLD_END + (START - min(START, expected_threshold(code) + WINDOW)) / FAST
        edge = measure.first_crossing(t, bor - 0.5 * vdd, 0, "rise", after=HOLD_END)
        if edge < bend:
            return code, None, f"BOR rose at {measure.value_at(t, vdd, edge):.4f} V, above the slow window", cpu
    except measure.MeasureError as error:
        return code, None, str(error), cpu
    return code, measure.value_at(t, vdd, edge), "", cpu


def write_record(lines, out, corner, tag):
    """Write a sweep's record lines to out, with {corner} replaced, or to standard error without out."""
    text = "\n".join(lines) + "\n"
    if not out:
        print(text, file=sys.stderr)
        return
    path = pathlib.Path(out.replace("{corner}", corner))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"{tag}: wrote {path}", file=sys.stderr, flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", default="0-63", help="codes, for example 0-63 or 2,36,40")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (at most 4)")
    parser.add_argument("--whole", action="store_true", help="include the load switch")
    parser.add_argument("--out", help="text file for the results, {corner} replaced by the corner")
    parser.add_argument("--collect", action="store_true", help="read the runs already in the folder, run nothing")
    args = parser.parse_args()

    # Take the corner's models, options and cells from signoff, which runs this as a command bench
    name = os.environ["SIGNOFF_CORNER"]
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "codes"
    options = " ".join(re.findall(r"(?mi)^\.options?\s+(.*)$", header))

    codes = []
    for part in args.codes.split(","):
        first, _, last = part.partition("-")
        codes += list(range(int(first), int(last or first) + 1))
    lines = [f"# {name}: falling threshold against fuse code, {'whole top' if args.whole else 'supervisor without the load switch'}",
             f"# {name}: made by signoff sim benches/blocks/blocks.toml fuse_sweep --corner {name} (python3 scripts/fuse_sweep.py {' '.join(sys.argv[1:])})",
             f"# {name}: options {options}",
             f"# {name}: VDD 0 to {START} V in 20 us, held to {HOLD_END * 1e6:.0f} us, falling at 10 mV/us to {WINDOW * 1e3:.0f} mV above the expected threshold, then at 1 mV/us; threshold is VDD at BOR's rising edge",
             "# corner code dac_code threshold_v step_mv run_s note (run_s is the wall time of one single-thread ngspice run)"]
    failures = 0
    print(f"fuse_sweep: {len(codes)} codes at {name}, {args.jobs} at a time", file=sys.stderr, flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(args.jobs, 4)) as pool:
        jobs = [pool.submit(run_code, code, header, netlist, folder, args.whole, args.collect) for code in codes]
        results = []
        for job in concurrent.futures.as_completed(jobs):
            code, value, note, cpu = job.result()
            shown = f"{value:.4f} V" if value is not None else note
            print(f"fuse_sweep: {name} code {code:2d}: {shown} ({cpu:.0f} s)", file=sys.stderr, flush=True)
            results.append((code, value, note, cpu))

    # Order by DAC code and take the steps
    results.sort(key=lambda row: row[0] ^ 32)
    previous = None
    thresholds = []
    for code, value, note, cpu in results:
        step = "-"
        if value is not None and previous is not None:
            step = f"{(previous - value) * 1e3:.2f}"
        if value is None:
            failures += 1
        else:
            previous = value
            thresholds.append((code ^ 32, value))
        shown = f"{value:.5f}" if value is not None else "-"
        lines.append(f"{name} {code} {code ^ 32} {shown} {step} {cpu:.1f} {note}".rstrip())

    # Summarise monotonicity, LSB and INL over the DAC codes
    if len(thresholds) > 2:
        dac, vth = np.array(thresholds).T
        steps = -np.diff(vth) / np.diff(dac) * 1e3
        fit = np.polyfit(dac, vth, 1)
        inl = (vth - np.polyval(fit, dac)) * 1e3
        summary = (f"# {name}: {len(thresholds)} of {len(results)} codes, LSB {-fit[0] * 1e3:.3f} mV, "
                   f"steps {steps.min():.2f} to {steps.max():.2f} mV, monotonic {'yes' if steps.min() > 0 else 'no'}, "
                   f"INL {np.abs(inl).max():.3f} mV at most")
        lines.append(summary)
        print(f"fuse_sweep: {summary[2:]}", file=sys.stderr, flush=True)
        print(f"lsb_mv = {-fit[0] * 1e3:.4f}")
        print(f"step_min_mv = {steps.min():.4f}")
        print(f"step_max_mv = {steps.max():.4f}")
        print(f"inl_mv = {np.abs(inl).max():.4f}")

    write_record(lines, args.out, name, "fuse_sweep")
    print(f"codes_without_threshold = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
