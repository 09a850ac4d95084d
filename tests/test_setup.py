"""Set-up of a fresh clone."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def test_fresh_clone_makes_its_environment(tmp_path):
    for tool in ("git", "make", "python3"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so a fresh clone cannot be set up")
    clone = tmp_path / "clone"
    home = tmp_path / "home"
    home.mkdir()
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("VIRTUAL_ENV", "PYTHONPATH", "PYTHONHOME", "MAKEFLAGS", "MFLAGS")}
    environment.update(HOME=str(home), CI="true")

    print(f"cloning {ROOT} into {clone}")
    done = subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=environment, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr

    # make only the virtual environment that make test needs, from PyPI
    print("making build/venv with an empty HOME, about a minute")
    done = subprocess.run(["make", "venv"], cwd=clone, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=environment, timeout=1800)
    assert done.returncode == 0, done.stdout + done.stderr

    print("finding pytest, liberty-parser and itwin in it, at the pinned versions")
    pins = dict(line.split("==") for line in (clone / "requirements.txt").read_text().split())
    probe = ("import importlib.metadata as metadata, itwin, liberty.parser, pytest\n"
             "print(metadata.version('pytest'), metadata.version('liberty-parser'), itwin.__file__)")
    done = subprocess.run([str(clone / "build/venv/bin/python"), "-c", probe], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=environment, cwd=home, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    pytest_version, parser_version, package = done.stdout.split()
    assert (pytest_version, parser_version) == (pins["pytest"], pins["liberty-parser"])
    assert Path(package).is_relative_to(clone)

    print("checking the environment is kept for the next run")
    done = subprocess.run(["make", "-q", "build/venv/.installed"], cwd=clone, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=environment, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
