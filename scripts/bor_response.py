#!/usr/bin/env python3
"""Brown-out response against overdrive"""

import argparse
import concurrent.futures
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from fuse_sweep import SUPERVISOR, expected_threshold, pins, write_record  # noqa: E402
from spillway import measure  # noqa: E402
from spillway.spice import write_spiceinit  # noqa: E402

TOP = 3.3
HOLD_END = 450
WINDOW = 0.04
SLOW_RATE = 0.2e-3
OVERDRIVES_MV = [10, 30, 100]
DURATIONS_US = [2, 3, 4, 6, 8, 11, 16, 23, 32, 45, 64, 90]
EDGE_US = 1
RECOVERY_US = 80
FUSE_CODE = 0


def deck(title, header, netlist, corners, stop_us):
    """Return a supervisor deck at fuse code 0 with a supply of the given PWL corners (us, V)."""
    supply = " ".join(f"{moment:g}u {level:.4f}" for moment, level in corners)
    lines = [f"spillway-guard {title}", header, netlist, f"Vsupply supply 0 pwl({supply})",
             "Rsupply supply vdd 0.1", "Vlogic vddd 0 {vddd}"]
    lines += pins(FUSE_CODE)
    lines.append(SUPERVISOR.format(root=ROOT))
    lines += ["Creset reset_n 0 1p", "Cbor bor 0 1p"]
    lines += [f".tran 2u {stop_us:g}u 0 {{tmax}}", ".control", "save v(vdd) v(bor) v(reset_n)", "run",
              "set wr_vecnames", "set wr_singlescale", "wrdata wave.txt v(vdd) v(bor) v(reset_n)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def threshold_corners():
    """Return a power-up, a hold until release and a slow fall through the expected threshold."""
    expected = expected_threshold(FUSE_CODE)
    top, bottom = expected + WINDOW, expected - WINDOW
    slow_end = HOLD_END + 10 + (top - bottom) / SLOW_RATE
    return [(0, 0), (20, TOP), (HOLD_END, TOP), (HOLD_END + 10, top), (slow_end, bottom)]


def dip_corners(threshold, overdrive):
    """Return a power-up, a hold until release and a train of dips of growing length to threshold less overdrive."""
    low = threshold - overdrive
    corners = [(0, 0), (20, TOP), (HOLD_END, TOP)]
    moment = HOLD_END
    starts = []
    for duration in DURATIONS_US:
        starts.append(moment)
        corners += [(moment + EDGE_US, low), (moment + EDGE_US + duration, low),
                    (moment + 2 * EDGE_US + duration, TOP)]
        moment += 2 * EDGE_US + duration + RECOVERY_US
        corners.append((moment, TOP))
    return corners, starts, moment


def simulate(folder, text):
    """Run one deck in its folder and return time, VDD, BOR and RESET_N."""
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "run.sp").write_text(text)
    begin = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode or "too small" in log.lower() or not (folder / "wave.txt").exists():
        raise RuntimeError(f"{folder.name}: ngspice did not finish (log in {folder / 'run.log'})")
    data = np.loadtxt(folder / "wave.txt", skiprows=1)
    print(f"bor_response: {folder.name} done ({time.perf_counter() - begin:.0f} s wall)", file=sys.stderr, flush=True)
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def falling_threshold(folder, header, netlist):
    """Return the falling threshold at fuse code 0, VDD at BOR's rising edge on a 0.2 mV/us fall."""
    corners = threshold_corners()
    t, vdd, bor, reset_n = simulate(folder / "threshold", deck("falling threshold at fuse code 0", header, netlist,
                                                              corners, corners[-1][0]))
    release = measure.first_crossing(t, reset_n - 0.5 * vdd, 0, "rise", 20e-6)
    if release > HOLD_END * 1e-6:
        raise measure.MeasureError(f"RESET_N released at {release * 1e6:.0f} us, after the hold")
    edge = measure.first_crossing(t, bor - 0.5 * vdd, 0, "rise", (HOLD_END + 10) * 1e-6)
    return measure.value_at(t, vdd, edge)


def shortest_dip(folder, header, netlist, threshold, overdrive_mv):
    """Return the longest dip that left BOR low and the shortest that raised it, in us, and BOR's delay in that dip."""
    corners, starts, stop = dip_corners(threshold, overdrive_mv * 1e-3)
    t, vdd, bor, reset_n = simulate(folder / f"dip_{overdrive_mv}mv",
                                    deck(f"dips {overdrive_mv} mV below the falling threshold", header, netlist,
                                         corners, stop))
    edges = measure.crossings(t, bor - 0.5 * vdd, 0, "rise")
    edges = edges[edges > HOLD_END * 1e-6]
    quiet = 0.0
    for start, duration in zip(starts, DURATIONS_US):
        window_end = (start + 2 * EDGE_US + duration + RECOVERY_US) * 1e-6
        hits = edges[(edges > start * 1e-6) & (edges < window_end)]
        if hits.size:
            crossed = measure.first_crossing(t, vdd, threshold, "fall", start * 1e-6)
            return quiet, float(duration), (hits[0] - crossed) * 1e6
        quiet = float(duration)
    raise measure.MeasureError(f"no dip of up to {DURATIONS_US[-1]} us {overdrive_mv} mV below the threshold raised BOR")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="text file for the results, {corner} replaced by the corner")
    args = parser.parse_args()

    # Take the corner's models, options and cells from signoff, which runs this as a command bench
    name = os.environ["SIGNOFF_CORNER"]
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # Find the falling threshold, then send the dip trains at once
    threshold = falling_threshold(folder, header, netlist)
    print(f"bor_response: {name}: falling threshold {threshold:.4f} V at fuse code 0", file=sys.stderr, flush=True)
    print(f"threshold_v = {threshold:.5f}")
    lines = [f"# {name}: shortest supply dip that raises BOR, supervisor without the load switch, fuse code 0",
             f"# {name}: made by signoff sim benches/blocks/blocks.toml bor_response --corner {name} "
             f"(python3 scripts/bor_response.py {' '.join(sys.argv[1:])})",
             f"# {name}: VDD {TOP} V, dips with {EDGE_US} us edges to the overdrive below the falling threshold of "
             f"{threshold:.4f} V, {RECOVERY_US} us apart, lasting {', '.join(str(d) for d in DURATIONS_US)} us",
             "# corner overdrive_mv longest_quiet_dip_us shortest_asserting_dip_us bor_delay_us"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(OVERDRIVES_MV)) as pool:
        jobs = {overdrive: pool.submit(shortest_dip, folder, header, netlist, threshold, overdrive)
                for overdrive in OVERDRIVES_MV}
        for overdrive, job in jobs.items():
            quiet, asserting, delay = job.result()
            print(f"bor_response: {name}: {overdrive} mV: BOR stays low for {quiet:g} us, rises for {asserting:g} us "
                  f"(delay {delay:.1f} us)", file=sys.stderr, flush=True)
            print(f"dip_{overdrive}mv_us = {asserting:g}")
            lines.append(f"{name} {overdrive} {quiet:g} {asserting:g} {delay:.2f}")

    write_record(lines, args.out, name, "bor_response")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, measure.MeasureError) as error:
        print(f"bor_response: {error}", file=sys.stderr)
        sys.exit(1)
