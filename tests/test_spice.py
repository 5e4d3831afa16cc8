"""ngspice helper tests"""

import pathlib
import sys
import threading

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from spillway import spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_largest_step_reads_the_included_solver_file(tmp_path):
    solver = tmp_path / "solver.spice"
    solver.write_text("* Largest time step\n.param tmax=0.35u\n")
    header = f'.option seed=1 reltol=5e-4\n.include "{tmp_path / "models.lib"}"\n.include "{solver}"\n'
    (tmp_path / "models.lib").write_text("* models\n")
    assert spice.largest_step(header) == "0.35u"


def test_largest_step_of_the_project_is_its_solver_file():
    header = f'.include "{ROOT / "benches" / "solver.spice"}"\n'
    assert spice.largest_step(header).endswith("u")


def test_header_without_a_solver_file_fails(tmp_path):
    (tmp_path / "models.lib").write_text("* models\n.param other=1\n")
    with pytest.raises(spice.SimulationError):
        spice.largest_step(f'.include "{tmp_path / "models.lib"}"\n')


def test_spiceinit_is_never_read_half_written(tmp_path):
    spice.write_spiceinit(tmp_path)
    whole = (tmp_path / ".spiceinit").read_text()
    seen = set()
    done = threading.Event()

    # Read the file while another thread rewrites it
    def rewrite():
        for _ in range(2000):
            spice.write_spiceinit(tmp_path)
        done.set()

    writer = threading.Thread(target=rewrite)
    writer.start()
    while not done.is_set():
        seen.add((tmp_path / ".spiceinit").read_text())
    writer.join()
    assert seen == {whole}
    assert sorted(path.name for path in tmp_path.iterdir()) == [".spiceinit"]
