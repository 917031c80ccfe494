"""The size rows' benches on cells drawn here: the generator's dummy count meets each row, a case just past
each row misses it, and the figures move with a planted change in the sense and size worked out by hand."""
import re

import pytest

from navap import build, sizes
from navap.extract import annotate
from navap.kits import load
from navap.prims.matched import DiffPair, Mirror
from tests.spice import run_ngspice, sky130_lib


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


def simulate(tmp_path, cells, netlist=None):
    """Figures of the size deck of the cells' kind at tt, each cell extracted as the build does."""
    texts = []
    for name, cell in cells.items():
        cell.write(spice=tmp_path / f"{name}.spice", gds=tmp_path / f"{name}.gds", top=name)
        out = tmp_path / f"{name}.lod.spice"
        annotate(cell.kit, tmp_path / f"{name}.gds", name, tmp_path / f"{name}.spice", out,
                 rc=build.LOD_PARASITICS[type(cell)] == "rc")
        texts.append(out.read_text())
    (tmp_path / "cells.spice").write_text(netlist or "\n".join(texts))
    first = next(iter(cells.values()))
    make = sizes.pair_deck if isinstance(first, DiffPair) else sizes.mirror_deck
    title, *body = make("sizes", cells, first.polarity).splitlines()
    deck = "\n".join([title, f".lib {sky130_lib()} tt", ".param vdd=1.8", f".include {tmp_path / 'cells.spice'}",
                      *body]) + "\n"
    return run_ngspice(deck, tmp_path / "run")


# mirror_n_1to4_w6_l0p5: the generator takes 13 dummies at each end; 7 still hold 0.2% and 6 are just
# past it
@pytest.mark.parametrize("dummies, inside", [(None, True), (7, True), (6, False)])
def test_mirror_dummies_and_the_ratio_row(kit, tmp_path, dummies, inside):
    cell = Mirror(kit, ratio="1:4", w_um=6.0, l_um=0.5, dummies=dummies)
    if dummies is None:
        assert cell.dummies == build.sizes(kit)["mirror_n_1to4_w6_l0p5"].dummies == 13
    value = simulate(tmp_path, {"m14": cell})["m14_ratio_err_pct"]
    assert value < 0
    assert (abs(value) <= sizes.RATIO_PCT) == inside


# diffpair_p_w2_l0p26: the generator takes 9 (-0.40 mV at tt); 6 still hold 1 mV and 5 are just past it
@pytest.mark.parametrize("dummies, inside", [(None, True), (6, True), (5, False)])
def test_pair_dummies_and_the_offset_row(kit, tmp_path, dummies, inside):
    cell = DiffPair(kit, w_um=2.0, l_um=0.26, polarity="pmos", dummies=dummies)
    if dummies is None:
        assert cell.dummies == 9
    value = simulate(tmp_path, {"pp": cell})["pp_offset_mv"]
    assert value < 0
    assert (abs(value) <= sizes.OFFSET_MV) == inside


def _widened(text, device_gate, drain, factor):
    """Netlist with the fingers of one device (by gate and drain net) made `factor` wider."""
    def widen(match):
        return f"w={float(match.group(1)) * factor:.6g}"
    lines = []
    for line in text.splitlines():
        words = line.split()
        if line.startswith("x") and words[2] == device_gate and drain in (words[1], words[3]):
            line = re.sub(r"w=(\S+)", widen, line)
        lines.append(line)
    return "\n".join(lines) + "\n"


# Drawn without SA and SB, a 1:2 mirror whose output fingers are 0.5% wider reads about +0.5%, and one whose
# reference fingers are 0.5% wider about 1/1.005 - 1 = -0.498%, for both polarities. The models' width
# terms move each by up to 0.08%, far less than a factor of 2 or a swapped sign would.
@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
@pytest.mark.parametrize("drain, expected", [("D1", 0.5), ("G", -0.4975)])
def test_ratio_figure_by_hand(kit, tmp_path, polarity, drain, expected):
    cell = Mirror(kit, ratio="1:2", w_um=4.0, l_um=2.0, polarity=polarity)
    netlist = _widened(cell.spice().replace(cell.name, "mh"), "G", drain, 1.005)
    value = simulate(tmp_path, {"mh": cell}, netlist=netlist)["mh_ratio_err_pct"]
    assert abs(value - expected) < 0.1


# 1.5 fF more on DA of the schematic pair gives 200 (CA + 1.5 - CB)/(CA + 1.5 + CB) with CA and CB as read
# without it; on DB the same with the opposite sign
@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
@pytest.mark.parametrize("drain", ["DA", "DB"])
def test_drain_balance_by_hand(kit, tmp_path, polarity, drain):
    cell = DiffPair(kit, w_um=4.0, l_um=1.0, polarity=polarity)
    plain = cell.spice().replace(cell.name, "ph")
    (tmp_path / "bare").mkdir()
    (tmp_path / "added").mkdir()
    bare = simulate(tmp_path / "bare", {"ph": cell}, netlist=plain)
    ca, cb = bare["ph_drain_a_ff"], bare["ph_drain_b_ff"]
    ca, cb = (ca + 1.5, cb) if drain == "DA" else (ca, cb + 1.5)
    added = plain.replace(".ends", f"cx {drain} 0 1.5f\n.ends")
    value = simulate(tmp_path / "added", {"ph": cell}, netlist=added)["ph_drain_cap_diff_pct"]
    assert abs(value - 200 * (ca - cb) / (ca + cb)) < 0.01
    assert abs(value - bare["ph_drain_cap_diff_pct"]) > 5


# LISTED MISSES
# Sizes outside navap.build.sizes that the review of the size rows found past a row at tt. They stay
# here as expected failures until the generators meet them (doc/design_review.rst).

def _miss(reason):
    return pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)


@_miss("listed miss: 34 fingers of 4 um over a 1.5 um wide row put 0.43% of IR drop in the met2 tracks")
def test_long_narrow_mirror_ratio(kit, tmp_path):
    value = simulate(tmp_path, {"m116": Mirror(kit, ratio="1:16", w_um=1.5, l_um=4.0)})["m116_ratio_err_pct"]
    assert abs(value) <= sizes.RATIO_PCT


@_miss("listed miss: C(DB) exceeds C(DA) by about 0.75 fF in ABBA rows of 8 um gates, -5.2% at 1.34 um")
def test_long_gate_pair_drain_balance(kit, tmp_path):
    value = simulate(tmp_path, {"pl": DiffPair(kit, w_um=1.34, l_um=8.0)})["pl_drain_cap_diff_pct"]
    assert abs(value) <= sizes.BALANCE_PCT
