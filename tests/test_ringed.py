import klayout.db as db
import pytest

from navap.cli import main
from navap.errors import NavapError
from navap.kits import load
from navap.prims.guardring import GuardRing, Ringed, around
from navap.prims.matched import DiffPair, Mirror
from navap.prims.resarray import ResArray


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


def layers(path, kit, *names):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    out = [db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged() for name in names]
    labels = {}
    for name in ("met1_label", "met2_label"):
        for shape in top.begin_shapes_rec(layout.layer(*kit.layer(name))):
            if shape.shape().is_text():
                text = shape.shape().text.transformed(shape.trans())
                labels.setdefault(text.string, []).append(text.position())
    return out, labels


def rings(tap):
    """Tap polygons with a hole, outermost first."""
    found = [polygon for polygon in tap.each() if polygon.holes()]
    return sorted(found, key=lambda polygon: -polygon.bbox().area())


@pytest.mark.parametrize("polarity, implant", [("nmos", "psdm"), ("pmos", "nsdm")])
def test_ring_follows_the_well(kit, tmp_path, polarity, implant):
    Ringed(DiffPair(kit, polarity=polarity)).write(gds=tmp_path / "r.gds")
    (tap, sdm, nwell, met1), labels = layers(tmp_path / "r.gds", kit, "tap", implant, "nwell", "met1")
    outer, inner = rings(tap)
    assert (db.Region(outer) - sdm).is_empty()
    assert (db.Region(inner) - sdm).is_empty()
    if polarity == "pmos":
        # one n-well under the row and both rings
        assert nwell.count() == 1 and not nwell.holes().count()
        assert (db.Region(outer) - nwell).is_empty()
    else:
        assert nwell.is_empty()

    # both rings reach the body's label through met1
    body = "NW" if polarity == "pmos" else "SUB"
    point, = labels[body]
    piece = met1.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    assert piece.count() == 1
    assert not (piece & db.Region(outer)).is_empty() and not (piece & db.Region(inner)).is_empty()


def test_nmos_ring_with_deep_nwell_labels_both_nets(kit, tmp_path):
    Ringed(DiffPair(kit), dnw=True, well_net="AVDD").write(gds=tmp_path / "r.gds")
    (met1,), labels = layers(tmp_path / "r.gds", kit, "met1")
    assert {"SUB", "AVDD"} <= set(labels)


@pytest.mark.parametrize("make", [lambda kit: DiffPair(kit, polarity="pmos"),
                                  lambda kit: Mirror(kit, ratio="1:2", polarity="pmos")])
def test_pmos_with_deep_nwell_refused(kit, make):
    with pytest.raises(NavapError, match="dnw is refused"):
        Ringed(make(kit), dnw=True)


# COMMAND LINE: a ring around a written PMOS pair

@pytest.fixture(scope="module")
def pmos_gds(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("pmos")
    DiffPair(kit, polarity="pmos").write(gds=folder / "p.gds")
    return folder / "p.gds"


def test_cli_ring_around_pmos_is_ntap(kit, pmos_gds, tmp_path, capsys):
    assert main(["prim", "guardring", "--kit", "sky130", "--around", str(pmos_gds), "--out", str(tmp_path)]) == 0
    gds, = tmp_path.glob("*.gds")
    (nsdm, psdm, nwell), labels = layers(gds, kit, "nsdm", "psdm", "nwell")
    assert not nsdm.is_empty() and psdm.is_empty()
    assert nwell.count() == 1 and not nwell.holes().count()
    assert set(labels) == {"NW"}


@pytest.mark.parametrize("extra, reason", [(["--kind", "ptap"], "its ring is ntap, not ptap"),
                                           (["--dnw"], "dnw is refused")])
def test_cli_ring_around_pmos_refused(pmos_gds, tmp_path, capsys, extra, reason):
    assert main(["prim", "guardring", "--kit", "sky130", "--around", str(pmos_gds), "--out", str(tmp_path)] + extra) == 1
    assert reason in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


# REVIEW CASES

def test_two_pmos_wells_get_a_ptap_ring(kit, tmp_path):
    # two PMOS rows in wells of their own: one n-well under a ring would join NW and NWB
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TWO_PMOS")
    for number, x in enumerate((0.0, 40.0)):
        path = tmp_path / f"p{number}.gds"
        DiffPair(kit, polarity="pmos", name=f"DIFFPAIR_P{number}").write(gds=path)
        part = db.Layout()
        part.read(str(path))
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0.0)))
    layout.write(str(tmp_path / "two.gds"))
    ring = around(kit, tmp_path / "two.gds")
    assert ring.kind == "ptap" and not ring.shared_well
    with pytest.raises(NavapError, match="does not lie in one n-well, so its ring is ptap, not ntap"):
        around(kit, tmp_path / "two.gds", kind="ntap")


def test_deep_nwell_contents_refused_with_reason(kit, tmp_path):
    Ringed(DiffPair(kit), dnw=True).write(gds=tmp_path / "r.gds")
    with pytest.raises(NavapError, match="already sits in deep n-well"):
        around(kit, tmp_path / "r.gds", dnw=True)


@pytest.mark.parametrize("make", [lambda kit: DiffPair(kit, ring=False), lambda kit: Mirror(kit, ring=False)])
def test_row_without_ring_refused(kit, make):
    with pytest.raises(NavapError, match="without its own ring"):
        make(kit)


def test_ringed_takes_a_transistor_row(kit):
    with pytest.raises(NavapError, match="DiffPair or Mirror"):
        Ringed(ResArray(kit, 1250, "R1:4s,R2:2s"))


# an n-tap ring in a well ring of its own: nwell.1 from 0.48 um, nwell.2a in the hole from 1.63 um
@pytest.mark.parametrize("width, hole, reason", [(0.475, 5.0, "nwell.1"), (0.48, 5.0, None),
                                                 (0.5, 1.625, "nwell.2a"), (0.5, 1.63, None)])
def test_own_well_ring_limits(kit, width, hole, reason):
    make = lambda: GuardRing(kit, (0, 0, 10.0, hole), kind="ntap", width_um=width)
    if reason:
        with pytest.raises(NavapError, match=reason):
            make()
    else:
        make()
