from pathlib import Path

import pytest

from navap.extract import annotate
from navap.kits import load
from navap.prims.matched import DiffPair
from tests.spice import run_ngspice, sky130_lib

ROOT = Path(__file__).resolve().parents[1]


def offset(tmp_path, dummies):
    kit = load("sky130")
    DiffPair(kit, dummies=dummies).write(spice=tmp_path / "p.spice", gds=tmp_path / "p.gds", top="diffpair_abba")
    annotate(kit, tmp_path / "p.gds", "diffpair_abba", tmp_path / "p.spice", tmp_path / "lod.spice")
    title, *body = (ROOT / "benches" / "pair.sp").read_text().splitlines()
    deck = "\n".join([title, f".lib {sky130_lib()} tt", ".param vdd=1.8",
                      f".include {tmp_path / 'lod.spice'}", *body]) + "\n"
    return run_ngspice(deck, tmp_path / "run")["pair_offset_mv"]


# One dummy at each end leaves the pair just past the 1 mV row, three hold it well inside.
@pytest.mark.parametrize("dummies, inside", [(2, False), (6, True)])
def test_dummies_set_the_offset(tmp_path, dummies, inside):
    value = offset(tmp_path, dummies)
    assert value < 0
    assert (abs(value) <= 1.0) == inside
