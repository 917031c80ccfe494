import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from navap.cli import main

ROOT = Path(__file__).resolve().parents[1]
BAD_KIT = ["prim", "resarray", "--kit", "nokit", "--unit", "1.25k", "--groups", "R1:4s,R2:2s"]

# Stands in for Python 3.10 in the venv's version check, which runs `PYTHON3 -c CODE`.
OLD_PYTHON = """#!{executable}
import sys
sys.version_info = (3, 10, 12, "final", 0)
exec(sys.argv[sys.argv.index("-c") + 1])
"""


def run_module(argv, cwd):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "navap", *argv], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=120)


def run_make(argv, cwd):
    # A make above this test passes its own overrides down in MAKEFLAGS, so none is inherited.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "PYTHON", "PYTHON3")}
    return subprocess.run(["make", "--no-print-directory", *argv], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=60)


@pytest.fixture
def tree(tmp_path):
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


# PYTHON -M NAVAP

def test_module_help_matches_cli(tmp_path, capsys):
    with pytest.raises(SystemExit) as exit_info:
        main(["--help"])
    assert exit_info.value.code == 0
    result = run_module(["--help"], tmp_path)
    assert result.returncode == 0
    assert result.stdout == capsys.readouterr().out


def test_module_bad_kit_matches_cli(tmp_path, capsys):
    out = tmp_path / "out"
    assert main(BAD_KIT + ["--out", str(out)]) == 1
    result = run_module(BAD_KIT + ["--out", str(out)], tmp_path)
    assert result.returncode == 1
    assert result.stderr == capsys.readouterr().err
    assert result.stderr.startswith("navap: error:") and "nokit" in result.stderr
    assert not out.exists()


# MAKEFILE VENV

def test_venv_refuses_missing_interpreter(tree):
    result = run_make(["check", "PYTHON3=/nonexistent/python3"], tree)
    assert result.returncode != 0
    assert "/nonexistent/python3 not found" in result.stderr
    assert not (tree / ".venv").exists()


def test_venv_refuses_old_interpreter(tree):
    old = tree / "python3.10"
    old.write_text(OLD_PYTHON.format(executable=sys.executable))
    old.chmod(0o755)
    result = run_make(["check", f"PYTHON3={old}"], tree)
    assert result.returncode != 0
    assert "older than Python 3.11" in result.stderr
    assert not (tree / ".venv").exists()


def test_own_python_skips_venv(tree):
    result = run_make(["-n", "check", "PYTHON=python3"], tree)
    assert result.returncode == 0
    assert "venv" not in result.stdout
    assert "-m pytest" in result.stdout


def test_default_python_makes_venv(tree):
    result = run_make(["-n", "check"], tree)
    assert result.returncode == 0
    assert "python3 -m venv .venv" in result.stdout
    assert ".venv/bin/python -m pytest" in result.stdout
