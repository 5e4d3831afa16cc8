#!/usr/bin/env python3
"""Extracted bor_core with its smallest couplings lumped"""

# Magic gives the drawn core about 900 couplings under 0.1 fF, most of them where a
# pin's stub crosses another net's track. Together they are under 1% of the core's
# capacitance, but they fill ngspice's Sparse matrix: with them the trim bench took
# 3.8 times its schematic CPU time. Each such coupling becomes a capacitance to VSS
# on both of its nets, so every net keeps its total load; couplings of 0.1 fF and
# more, devices and names stay as Magic wrote them.

import collections
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build/extracted/bor_core.spice"
TARGET = ROOT / "build/extracted/bor_core_lumped.spice"
SMALLEST = 1e-16
GROUND = "VSS"


def main():
    if not SOURCE.exists():
        print(f"lump: {SOURCE.relative_to(ROOT)} is missing; run signoff extract first", file=sys.stderr)
        return 1
    lines = SOURCE.read_text().splitlines()
    kept = []
    lumped = collections.defaultdict(float)
    count = 0
    total = 0.0
    moved = 0.0

    # Move small couplings to VSS
    for line in lines:
        words = line.split()
        if line.startswith("C") and len(words) == 4:
            value = float(words[3])
            total += value
            if value < SMALLEST and GROUND not in words[1:3]:
                lumped[words[1]] += value
                lumped[words[2]] += value
                moved += value
                count += 1
                continue
        kept.append(line)

    # Add one capacitance to VSS per net before the end of the subcircuit
    end = max(index for index, line in enumerate(kept) if line.startswith(".ends"))
    added = [f"Clumped{index} {net} {GROUND} {value:.6g}" for index, (net, value) in enumerate(sorted(lumped.items()))]
    kept[end:end] = added
    kept[0] = "* bor_core, extracted by Magic, couplings under 0.1 fF lumped to VSS"
    TARGET.write_text("\n".join(kept) + "\n")
    print(f"lump: {count} couplings of {moved * 1e15:.1f} fF moved to VSS on {len(lumped)} nets, "
          f"of {total * 1e15:.1f} fF in all; wrote {TARGET.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
