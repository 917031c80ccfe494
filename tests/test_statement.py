import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BIN = Path(sys.executable).parent

# the statement of work's lines, as typed
PAIR = "navap prim diffpair --kit sky130 --w 4 --l 1 --fingers 4 --pattern ABBA --dummies 2"
MIRROR = "navap prim mirror --kit ihp-sg13g2 --ratio 1:2 --l 2 --interdigitate"
RESARRAY = "navap prim resarray --kit sky130 --unit 1.25k --groups R1:4s,R2:2s --centroid"
RING = "navap prim guardring --kit ihp-sg13g2 --around build/pair.gds"
BUILD = "navap build allpass --kit sky130 --out build/sky130"
SIGNOFF = "make signoff KIT=ihp-sg13g2"
PYTHON_LINES = """\
k = navap.kits.load('sky130')
p = navap.prims.DiffPair(k, w_um=4.0, l_um=1.0, fingers=4, pattern='ABBA', dummies=2)
p.write(spice='p.spice', gds='p.gds', lef='p.lef')
"""


class CommandFailed(AssertionError):
    """A line of the statement ran and failed; any other error fails the test outright."""


def run(line, folder, env=None):
    if not (BIN / "navap").is_file():
        raise RuntimeError(f"no installed navap entry point in {BIN}")
    env = dict(os.environ if env is None else env)
    env["PATH"] = f"{BIN}{os.pathsep}{env.get('PATH', '')}"
    result = subprocess.run(line, shell=True, cwd=folder, env=env, capture_output=True, text=True, timeout=3000)
    if result.returncode != 0:
        raise CommandFailed(f"'{line}' exited {result.returncode}: {result.stderr.strip()[-400:]}")
    return result.stdout


def views(folder, stem):
    for ext in ("spice", "gds", "lef"):
        path = Path(folder) / f"{stem}.{ext}"
        if not path.is_file() or path.stat().st_size == 0:
            raise CommandFailed(f"{path.name} was not written")


def not_built(row):
    return pytest.mark.xfail(strict=True, raises=CommandFailed, reason=f"pending {row}")


# PARTS THAT EXIST

def test_pair_command(tmp_path):
    run(PAIR, tmp_path)
    views(tmp_path, "diffpair_n_w4_l1_abba_d2")

    # the signed-off cell of signoff/sky130.toml is this command's output
    for ext in ("spice", "lef"):
        committed = ROOT / "views" / "sky130" / f"diffpair_n_w4_l1_abba_d2.{ext}"
        assert (tmp_path / f"diffpair_n_w4_l1_abba_d2.{ext}").read_text() == committed.read_text()


def test_resarray_command(tmp_path):
    written = run(RESARRAY, tmp_path).split()
    assert len(written) == 3
    views(tmp_path, Path(written[0]).stem)
    assert "R1" in Path(tmp_path, written[0]).read_text()


def test_python_lines(tmp_path):
    script = tmp_path / "lines.py"
    script.write_text("import navap\n" + PYTHON_LINES)
    run(f"{sys.executable} lines.py", tmp_path)
    views(tmp_path, "p")
    assert (tmp_path / "p.spice").read_text() == \
        (ROOT / "views" / "sky130" / "diffpair_n_w4_l1_abba_d2.spice").read_text()


# PARTS STILL PENDING

@not_built("navap:prim:sg13g2/mirror")
def test_mirror_command(tmp_path):
    written = run(MIRROR, tmp_path).split()
    views(tmp_path, Path(written[0]).stem)


# The ring command reads build/pair.gds, which the statement does not write, so it is written here
# from the statement's pair command on the same kit.
@not_built("navap:prim:sg13g2/diffpair and navap:prim:sg13g2/guardring")
def test_ring_command(tmp_path):
    written = run(PAIR.replace("sky130", "ihp-sg13g2") + " --out build", tmp_path).split()
    shutil.copy(tmp_path / [path for path in written if path.endswith(".gds")][0], tmp_path / "build" / "pair.gds")
    written = run(RING, tmp_path).split()
    views(tmp_path, Path(written[0]).stem)


@not_built("navap:cli:build")
def test_build_command(tmp_path):
    run(BUILD, tmp_path)
    views(tmp_path / "build" / "sky130", "allpass")


# make runs in a copy of the project. The copy shares the venv that runs this test when make made it,
# and else uses this interpreter through PYTHON, so no package is fetched here.
@not_built("navap:cli:make_signoff")
def test_make_signoff(tmp_path):
    project = tmp_path / "project"
    shutil.copytree(ROOT, project, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__"))
    env = dict(os.environ)
    if (Path(sys.prefix) / "installed").is_file():
        (project / ".venv").symlink_to(sys.prefix)
    else:
        env["PYTHON"] = sys.executable
    run(SIGNOFF, project, env)
    report = project / "build" / "signoff" / "sg13g2" / "report.json"
    if not report.is_file():
        raise CommandFailed(f"{report} was not written")
