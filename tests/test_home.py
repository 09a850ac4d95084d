"""The tools that itwin starts write nothing to the home folder."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from itwin import mapping, paths
from itwin.session import Session

ROOT = Path(__file__).parent.parent
TT = "tt_025C_1v80"
LIBRARY = ROOT / "lib" / f"itwin_{TT}.lib"
DECK = "* itwin home check\nv1 a 0 1\nr1 a 0 1k\n.end\n"
PLOT = """
from itwin import plots
bins = [{"from": -3e-12, "to": 0.0, "counts": {"optimistic": 1, "agrees": 2, "history-dependent": 0,
         "pessimistic": 0}}]
plots.errors_plot(bins, [-1e-12], "home check", "errors.png")
"""


@pytest.fixture
def empty_home(tmp_path, monkeypatch):
    """An empty HOME and empty XDG folders, which must stay empty."""
    home, xdg = tmp_path / "home", tmp_path / "xdg"
    home.mkdir()
    xdg.mkdir()
    monkeypatch.setenv("HOME", str(home))
    for name in ("STATE", "CACHE", "CONFIG", "DATA"):
        monkeypatch.setenv(f"XDG_{name}_HOME", str(xdg / name.lower()))
    yield home, xdg
    left = sorted(str(path) for folder in (home, xdg) for path in folder.rglob("*"))
    assert left == [], f"written outside the run folders: {left}"


def test_ngspice_keeps_its_history_in_the_run_folder(empty_home, tmp_path):
    print("a short ngspice session with an empty HOME")
    with Session(DECK, tmp_path / "run") as session:
        found = session.measure("let level = v(a)\nprint level", ["level"])
    print(f"v(a) = {found['level']} V")
    assert found["level"] == pytest.approx(1.0)
    assert (tmp_path / "run" / ".ngspice_history").is_file()


def test_matplotlib_keeps_its_cache_in_build(empty_home, tmp_path):
    home, xdg = empty_home
    folder = tmp_path / "project"
    folder.mkdir()
    environment = {key: value for key, value in os.environ.items() if key != "MPLCONFIGDIR"}
    environment["PYTHONPATH"] = str(ROOT)
    print("one plot in a fresh process with an empty HOME and no MPLCONFIGDIR")
    run = subprocess.run([sys.executable, "-c", PLOT], cwd=folder, env=environment, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    assert (folder / "errors.png").stat().st_size > 0
    assert any((folder / "build" / "matplotlib").iterdir())


def test_yosys_keeps_its_state_in_the_run_folder(empty_home, tmp_path):
    print("one Yosys run of the mapping script with an empty HOME")
    output, code = mapping.run_yosys(LIBRARY, mapping.kit_liberty(TT), ROOT / mapping.DESIGN, "counter",
                                     tmp_path / "map", ROOT / mapping.SCRIPT)
    assert code == 0, output[-2000:]
    assert (tmp_path / "map" / ".local" / "state" / "yosys" / "history").is_file()


def test_opensta_writes_nothing_to_the_home_folder(empty_home, tmp_path):
    print("one OpenSTA run of the path script with an empty HOME")
    found = paths.run_sta(LIBRARY, ROOT / "tests/cases/paths/dfrtp_4_path.v", 0.5, 0.0005, tmp_path / "sta",
                          script=ROOT / paths.STA_SCRIPT)
    print(f"{len(found)} paths read from OpenSTA's report")
    assert found
