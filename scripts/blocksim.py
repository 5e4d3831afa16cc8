#!/usr/bin/env python3
"""Block simulation at one corner"""

import argparse
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from spillway.spice import MODELS, write_spiceinit  # noqa: E402

LIMITS = ROOT / "signoff" / "spillway.limits.toml"


def corner_table():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def corner_header(corner, seed=1, options="method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-15", mismatch=False):
    """Return the model and parameter lines of one corner, with the kit's mismatch libraries when asked."""
    process = corner["process"]
    res = {"wcs": "res_wcs", "bcs": "res_bcs"}.get(corner.get("res"), "res_typ")
    cap = {"wcs": "cap_wcs", "bcs": "cap_bcs"}.get(corner.get("cap"), "cap_typ")
    hbt = {"wcs": "hbt_wcs", "bcs": "hbt_bcs"}.get(corner.get("hbt"), "hbt_typ")
    suffix = "_mismatch" if mismatch else ""
    lines = [f"* corner {corner['name']}"]
    lines.append(f".lib {MODELS}/models/cornerMOSlv.lib mos_{process}{suffix}")
    lines.append(f".lib {MODELS}/models/cornerMOShv.lib mos_{process}{suffix}")
    lines.append(f".lib {MODELS}/models/cornerRES.lib {res}{suffix}")
    lines.append(f".lib {MODELS}/models/cornerCAP.lib {cap}{suffix}")
    lines.append(f".lib {MODELS}/models/cornerHBT.lib {hbt}{suffix}")
    lines.append(f".lib {MODELS}/models/cornerDIO.lib dio_{process}")
    lines.append(f".option seed={seed} {options}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--dir", help="run folder (default build/blocksim/DECK/CORNER)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--mismatch", action="store_true", help="use the kit's mismatch libraries, drawn from --seed")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE appended as .param, as signoff does")
    parser.add_argument("--blocks", help="comma-separated blocks to include (default every file in blocks/)")
    args = parser.parse_args()

    deck = pathlib.Path(args.deck).resolve()
    corner = dict(corner_table()[args.corner])
    if args.temp is not None:
        corner["temp"] = args.temp
    if args.vdd is not None:
        corner["vdd"] = args.vdd
    folder = pathlib.Path(args.dir) if args.dir else ROOT / "build" / "blocksim" / deck.stem / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)

    # Put the header after the deck's title line
    title, _, body = deck.read_text().partition("\n")
    if args.blocks:
        paths = [ROOT / "blocks" / f"{name}.spice" for name in args.blocks.split(",")]
    else:
        paths = sorted((ROOT / "blocks").glob("*.spice"))
    blocks = "".join(f".include {path}\n" for path in paths)
    body = body.replace("\n.end\n", "\n" + "".join(f".param {item}\n" for item in args.param) + ".end\n")
    (folder / "run.sp").write_text(title + "\n" + corner_header(corner, args.seed, mismatch=args.mismatch) + blocks + body)

    print(f"blocksim: {deck.name} at {args.corner} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if "=" in line and not line.startswith(("Note", "Warning")):
            print(line)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE)]
    for line in errors[:10]:
        print(line, file=sys.stderr)
    return 1 if result.returncode or errors else 0


if __name__ == "__main__":
    sys.exit(main())
