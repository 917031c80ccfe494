import re
from pathlib import Path

import pytest

from navap.build import cells
from navap.extract import annotate
from navap.kits import load
from navap.prims.matched import DiffPair
from tests.spice import run_ngspice, sky130_lib

ROOT = Path(__file__).resolve().parents[1]


def bench(tmp_path, name, netlist):
    """Figures of one committed bench at tt on a netlist of the cell."""
    title, *body = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    deck = "\n".join([title, f".lib {sky130_lib()} tt", ".param vdd=1.8", f".include {netlist}", *body]) + "\n"
    return run_ngspice(deck, tmp_path / "run")


def offset(tmp_path, dummies):
    kit = load("sky130")
    DiffPair(kit, dummies=dummies).write(spice=tmp_path / "p.spice", gds=tmp_path / "p.gds", top="diffpair_abba")
    annotate(kit, tmp_path / "p.gds", "diffpair_abba", tmp_path / "p.spice", tmp_path / "lod.spice")
    return bench(tmp_path, "pair", tmp_path / "lod.spice")["diffpair_abba_offset_mv"]


# One dummy at each end leaves the pair just past the 1 mV row; two (the statement's pair) and three
# hold it inside.
@pytest.mark.parametrize("dummies, inside", [(1, False), (2, True), (3, True)])
def test_dummies_set_the_offset(tmp_path, dummies, inside):
    value = offset(tmp_path, dummies)
    assert value < 0
    assert (abs(value) <= 1.0) == inside


def mirror_error(tmp_path, rc, stress):
    cell = cells(load("sky130"))["mirror_1to2"]
    cell.write(spice=tmp_path / "m.spice", gds=tmp_path / "m.gds", top="mirror_1to2")
    annotate(load("sky130"), tmp_path / "m.gds", "mirror_1to2", tmp_path / "m.spice", tmp_path / "lod.spice", rc=rc)
    netlist = (tmp_path / "lod.spice").read_text()
    if not stress:
        netlist = re.sub(r" sa=\S+ sb=\S+", "", netlist)
    (tmp_path / "lod.spice").write_text(netlist)
    return bench(tmp_path, "mirror", tmp_path / "lod.spice")["mirror_1to2_ratio_err_pct"]


# The row sees stress and wire resistance together, so each is held on its own here, to keep
# one from hiding the other.
@pytest.mark.parametrize("rc, stress", [(False, True), (True, False)])
def test_mirror_effects_each_inside(tmp_path, rc, stress):
    assert abs(mirror_error(tmp_path, rc, stress)) <= 0.2
