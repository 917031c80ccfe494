import klayout.db as db
import pytest

from navap.cli import main
from navap.errors import NavapError
from navap.kits import load
from navap.prims.guardring import Ringed
from navap.prims.matched import DiffPair, Mirror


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
