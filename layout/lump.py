#!/usr/bin/env python3
"""Extracted bor_core for the benches"""

# Magic's netlist of the drawn core holds three things that cost ngspice time and
# change no figure, which this script takes out:
# - about 900 couplings under 0.1 fF, most where a pin's stub crosses another net's
#   track. Under 1% of the core's capacitance, they filled the Sparse matrix: the
#   trim bench took 3.8 times its schematic CPU time. Each becomes a capacitance to
#   VSS on both of its nets, so every net keeps its total load.
# - the dummies, whose terminals are all on one net (netgen drops them too).
# - the nets that Magic leaves floating: the rhigh bodies, whose capacitance the
#   kit's rhigh model already carries, and the buried layer under the well ties.
# It also writes identical MOS units on the same four nets as one instance with m set
# to their count: the DAC's 79 units become 7 and the comparator's two pairs of bias
# sinks one each. The kit scales an instance's threshold and mobility mismatch by the
# square root of m, so each group keeps its spread, and the benches evaluate the kit's
# MOS model 74 fewer times per Newton iteration.
# Device names and couplings of 0.1 fF and more stay as Magic wrote them.

import collections
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build/extracted/bor_core.spice"
TARGET = ROOT / "build/extracted/bor_core_lumped.spice"
SMALLEST = 1e-16
GROUND = "VSS"


def terminals(words):
    """Return the nets of a device line: the words before its model name."""
    for index, word in enumerate(words[1:], start=1):
        if word.startswith(("sg13_", "rhigh", "rppd", "rsil")):
            return words[1:index]
    return []


def merge_units(lines, counts):
    """Return lines with identical MOS units on the same nets written as one instance with m."""
    groups = collections.OrderedDict()
    for index, line in enumerate(lines):
        words = line.split()
        is_mos = line.startswith("X") and any(word.startswith("sg13_hv_") for word in words)
        key = " ".join(words[1:]) if is_mos and not any(word.startswith("m=") for word in words) else index
        groups.setdefault(key, []).append(line)
    merged = []
    for key, members in groups.items():
        if len(members) > 1:
            counts["merged"] += len(members) - 1
            merged.append(f"{members[0]} m={len(members)}")
        else:
            merged.append(members[0])
    return merged


def main():
    if not SOURCE.exists():
        print(f"lump: {SOURCE.relative_to(ROOT)} is missing; run signoff extract first", file=sys.stderr)
        return 1
    lines = SOURCE.read_text().splitlines()
    floating = {line.split()[1] for line in lines if line.startswith("Rfloat")}
    kept = []
    lumped = collections.defaultdict(float)
    counts = collections.Counter()
    total = moved = dropped = 0.0

    for line in lines:
        words = line.split()
        # Drop the floating nets and their ties
        if line.startswith("Rfloat"):
            continue
        # Drop dummies with every terminal on one net
        if line.startswith("X"):
            nets = terminals(words)
            if nets and len(set(nets)) == 1:
                counts["dummies"] += 1
                continue
        if line.startswith("C") and len(words) == 4:
            value = float(words[3])
            total += value
            if floating & set(words[1:3]):
                dropped += value
                counts["floating"] += 1
                continue
            # Move small couplings to VSS
            if value < SMALLEST and GROUND not in words[1:3]:
                lumped[words[1]] += value
                lumped[words[2]] += value
                moved += value
                counts["small"] += 1
                continue
        kept.append(line)

    # Merge identical parallel MOS units
    kept = merge_units(kept, counts)

    # Add one capacitance to VSS per net before the end of the subcircuit
    end = max(index for index, line in enumerate(kept) if line.startswith(".ends"))
    added = [f"Clumped{index} {net} {GROUND} {value:.6g}" for index, (net, value) in enumerate(sorted(lumped.items()))]
    kept[end:end] = added
    kept[0] = "* bor_core, extracted by Magic; small couplings lumped, dummies and floating nets dropped, parallel units merged"
    TARGET.write_text("\n".join(kept) + "\n")
    print(f"lump: {counts['small']} couplings of {moved * 1e15:.1f} fF moved to VSS on {len(lumped)} nets; "
          f"{counts['dummies']} dummies and {len(floating)} floating nets with {counts['floating']} "
          f"capacitances of {dropped * 1e15:.1f} fF dropped; {counts['merged']} parallel MOS units merged; "
          f"{total * 1e15:.1f} fF in Magic's netlist")
    print(f"lump: wrote {TARGET.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
