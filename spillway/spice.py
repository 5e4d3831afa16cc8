"""ngspice runs"""

import os
import pathlib
import re
import subprocess
import threading

MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
ROOT = pathlib.Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    """ngspice stopped or reported an error."""


def write_spiceinit(folder):
    """Write the .spiceinit that loads the kit's compact models on one thread."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {MODELS}/osdi/{name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")

    # Replace the file whole: an ngspice run starting beside this one in the same folder can
    # otherwise read it half written, load no compact models and fail.
    path = pathlib.Path(folder) / ".spiceinit"
    partial = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, path)


def run(deck, folder, name="run", timeout=1800):
    """Run one deck in folder and return its standard output; raise on any error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)

    # Treat every error line as a failed run
    errors = [line for line in log.splitlines()
              if "error" in line.lower() and "no error" not in line.lower()]
    if result.returncode or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise SimulationError(f"{name}: {detail} (log in {folder / (name + '.log')})")
    return result.stdout


def largest_step(header):
    """Return the largest time step that the configuration's solver file sets, as ngspice text.

    Control lines take no parameters, so a deck that runs its transients from a control section
    writes this value where a dot line would write {tmax}.
    """
    for path in re.findall(r'(?mi)^\.include\s+"?([^"\s]+)"?', header):
        found = re.search(r"(?mi)^\.param\s+tmax\s*=\s*(\S+)", pathlib.Path(path).read_text())
        if found:
            return found.group(1)
    raise SimulationError("the header includes no solver file that sets tmax")


def figures(text):
    """Return the 'name = number' lines of an ngspice output as a dict."""
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            values[name.strip()] = float(value.split()[0])
        except (ValueError, IndexError):
            continue
    return values
