"""Errors in the inputs of the command line: one line without a traceback, and the traceback with --debug."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from itwin import cli
from itwin.session import SessionError
from conftest import CASES

ROOT = Path(__file__).parent.parent
KIT_FOLDER = "sky130A/libs.ref/sky130_fd_sc_hd/lib"


def project(tmp_path):
    """A copy of the inputs that itwin jobs reads, in a folder of its own."""
    folder = tmp_path / "project"
    (folder / "signoff").mkdir(parents=True)
    for name in ("cells.toml", "grids.toml", "signoff/itwin.limits.toml", "signoff/pending"):
        shutil.copy(ROOT / name, folder / name)
    return folder


def garble(folder, case):
    """Spoil one input of a project; the environment of the run and the words its message must hold."""
    environment = {}
    if case == "cells_garbled":
        shutil.copy(CASES / "cells/garbled.toml", folder / "cells.toml")
        words = ["cells.toml", "not valid TOML", "line 2", "correct that line"]
    elif case == "cells_missing_key":
        shutil.copy(CASES / "cells/missing_load.toml", folder / "cells.toml")
        words = ["cells.toml", "sky130_fd_sc_hd__dfrtp_4", "lacks load_pf or outputs", "give the output load"]
    elif case == "cells_text_load":
        shutil.copy(CASES / "cells/text_load.toml", folder / "cells.toml")
        words = ["cells.toml", "sky130_fd_sc_hd__dfrtp_4", "'half a femtofarad'", "set load_pf to the load in pF"]
    elif case == "grids_garbled":
        (folder / "grids.toml").write_text("[[grid]\n")
        words = ["grids.toml", "does not parse", "line 1", "correct that line"]
    elif case == "grids_missing_key":
        (folder / "grids.toml").write_text('[[grid]]\ncorner = "tt_025C_1v80"\ncell = "casecell_ff"\n')
        words = ["grids.toml grid 1", "no pin", "give it corner, cell, pin"]
    elif case == "pdk_root_unset":
        environment["PDK_ROOT"] = None
        words = ["PDK_ROOT is not set", "set PDK_ROOT to the folder that holds sky130A"]
    elif case == "pdk_root_wrong":
        environment["PDK_ROOT"] = str(folder / "nokit")
        words = [f"{folder / 'nokit' / KIT_FOLDER} is missing", "set PDK_ROOT", f"not {folder / 'nokit'}"]
    elif case == "kit_folder_missing":
        (folder / "pdk/sky130A/libs.ref").mkdir(parents=True)
        environment["PDK_ROOT"] = str(folder / "pdk")
        words = [f"{folder / 'pdk' / KIT_FOLDER} is missing", "set PDK_ROOT"]
    elif case == "kit_folder_empty":
        (folder / "pdk" / KIT_FOLDER).mkdir(parents=True)
        environment["PDK_ROOT"] = str(folder / "pdk")
        words = [f"{folder / 'pdk' / KIT_FOLDER} holds no sky130_fd_sc_hd__CORNER.lib file",
                 "install the sky130A Liberty files there"]
    else:
        raise ValueError(f"no input case {case}")
    return environment, words


def run_itwin(folder, arguments, environment):
    """itwin from this work tree, run in the project folder."""
    settings = dict(os.environ, PYTHONPATH=str(ROOT), MPLCONFIGDIR=str(folder / "build/matplotlib"))
    for key, value in environment.items():
        if value is None:
            settings.pop(key, None)
        else:
            settings[key] = value
    return subprocess.run([sys.executable, "-m", "itwin.cli", *arguments], cwd=folder, env=settings,
                          capture_output=True, text=True, timeout=300)


CASES_OF_INPUT = ["cells_garbled", "cells_missing_key", "cells_text_load", "grids_garbled", "grids_missing_key",
                  "pdk_root_unset", "pdk_root_wrong", "kit_folder_missing", "kit_folder_empty"]
ERROR_CLASSES = {"cells": "itwin.cells.CellError", "grids": "itwin.grids.GridError", "pdk": "itwin.kit.KitError",
                 "kit": "itwin.kit.KitError"}


@pytest.mark.parametrize("case", CASES_OF_INPUT)
def test_input_error_is_one_line_and_debug_shows_the_traceback(case, tmp_path):
    folder = project(tmp_path)
    environment, words = garble(folder, case)

    print(f"{case}: itwin jobs must stop with one line")
    run = run_itwin(folder, ["jobs"], environment)
    lines = run.stderr.splitlines()
    print(run.stderr)
    assert run.returncode == 1, run.stdout + run.stderr
    assert run.stdout == "" and len(lines) == 1 and lines[0].startswith("itwin: "), run.stderr
    for word in words:
        assert word in lines[0], f"{word!r} is not in {lines[0]!r}"

    print(f"{case}: itwin --debug jobs must show the traceback")
    run = run_itwin(folder, ["--debug", "jobs"], environment)
    assert run.returncode == 1, run.stdout + run.stderr
    assert run.stderr.startswith("Traceback (most recent call last):"), run.stderr
    assert run.stderr.splitlines()[-1].startswith(ERROR_CLASSES[case.split("_")[0]] + ": "), run.stderr
    assert all(word in run.stderr for word in words)


@pytest.mark.parametrize("command", ["characterise", "liberty", "study", "verify", "grow", "paths", "audit"])
def test_garbled_cell_file_stops_every_command_in_one_line(command, tmp_path):
    arguments = [command, "--cells-file", str(CASES / "cells/garbled.toml"), "--build", str(tmp_path / "build"),
                 "--lib", str(tmp_path / "lib")]
    with pytest.raises(SystemExit) as stopped:
        cli.main(arguments)
    message = stopped.value.code
    print(f"itwin {command}: {message}")
    assert message.startswith(f"itwin: {CASES / 'cells/garbled.toml'}: not valid TOML") and "\n" not in message
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("command", ["characterise", "jobs", "liberty", "study", "verify", "grow", "paths",
                                     "audit", "map"])
def test_unset_pdk_root_stops_every_command_in_one_line(command, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SystemExit) as stopped:
        cli.main([command, "--build", str(tmp_path / "build"), "--lib", str(tmp_path / "lib")])
    message = stopped.value.code
    print(f"itwin {command}: {message}")
    assert message.startswith("itwin: PDK_ROOT is not set") and "\n" not in message
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("error", [KeyError("case"), SessionError("ngspice: case")])
def test_other_errors_keep_their_traceback(error, tmp_path, monkeypatch):
    # a fault of the program or of ngspice is not an input error, so it is raised as it is
    def broken(options):
        raise error

    monkeypatch.setattr(cli, "jobs", broken)
    with pytest.raises(type(error), match="case"):
        cli.main(["jobs", "--build", str(tmp_path / "build")])
    print(f"{type(error).__name__} is raised with its traceback")
