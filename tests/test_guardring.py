import klayout.db as db
import pytest

from navap.errors import NavapError
from navap.kits import load
from navap.layout import Drawing
from navap.prims.guardring import GuardRing, around
from navap.prims.resarray import ResArray


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


def read(path, kit, name):
    layout = db.Layout()
    layout.read(str(path))
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit.layer(name)))).merged(), layout


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_closed(kit, tmp_path, kind):
    ring = GuardRing(kit, (0, 0, 20, 10), kind=kind)
    ring.write(gds=tmp_path / "r.gds", spice=tmp_path / "r.spice", lef=tmp_path / "r.lef")
    tap, layout = read(tmp_path / "r.gds", kit, "tap")
    assert tap.count() == 1
    polygon = next(tap.each())
    assert polygon.holes() == 1
    assert polygon.bbox().width() * layout.dbu == pytest.approx(21.0)
    well, _ = read(tmp_path / "r.gds", kit, "nwell")
    assert (well.count() == 1) == (kind == "ntap")
    assert ".subckt GUARDRING" in (tmp_path / "r.spice").read_text()


def test_ring_input(kit):
    with pytest.raises(NavapError, match="kind"):
        GuardRing(kit, (0, 0, 10, 10), kind="dnw")
    with pytest.raises(NavapError, match="inner box"):
        GuardRing(kit, (0, 0, 0, 10))
    # a licon with its tap enclosure needs 0.17 + 2 x 0.12 = 0.41 um
    with pytest.raises(NavapError, match="holds a contact"):
        GuardRing(kit, (0, 0, 10, 10), width_um=0.40)
    GuardRing(kit, (0, 0, 10, 10), width_um=0.41)
    GuardRing(kit, (0, 0, 10, 10), width_um=10.0)
    with pytest.raises(NavapError, match="guard ring width of 10.005 um is above the largest that kit sky130 takes"):
        GuardRing(kit, (0, 0, 10, 10), width_um=10.005)
    with pytest.raises(NavapError, match="guard ring width must be a number"):
        GuardRing(kit, (0, 0, 10, 10), width_um=float("nan"))
    with pytest.raises(NavapError, match="off the 0.005 um grid"):
        GuardRing(kit, (0, 0, 10, 10), width_um=0.503)


@pytest.mark.parametrize("inner, reason", [
    ((0, 0, 30000, 10), None),
    ((0, 0, 30000.005, 10), "guard ring side of 30000 um is above the largest"),
    ((-1e9, -1e9, 1e9, 1e9), "guard ring side of 2e\\+09 um is above"),
    ((20000, 20000, 20010, 20010), None),                                 # sides are lengths, not ends
    ((-30000.005, 0, 0, 10), "guard ring side of 30000 um is above"),
    ((0, -15000, 10, 15000.005), "guard ring side of 30000 um is above"),
    ((0, 0, float("nan"), 10), "four numbers"),
    ((0, 0, float("inf"), 10), "four numbers"),
    ((0, 0, 10), "four numbers"),
    ("abc", "four numbers"),
    (None, "four numbers"),
    ((0, 0, "a", "b"), "four numbers"),
])
def test_ring_box(kit, inner, reason):
    if reason is None:
        assert GuardRing(kit, inner).inner == inner
    else:
        with pytest.raises(NavapError, match=reason):
            GuardRing(kit, inner)


@pytest.mark.parametrize("change", [{"net": "A B"}, {"net": None}, {"net": ""}, {"dnw": True, "well_net": ""},
                                    {"dnw": True, "well_net": None}, {"name": 5}])
def test_ring_names_refused(kit, change):
    with pytest.raises(NavapError):
        GuardRing(kit, (0, 0, 10, 10), **change)


def test_around_clears_resistor(kit, tmp_path):
    array = ResArray(kit, 1250, "R1:4s,R2:2s", ring=False)
    array.write(gds=tmp_path / "a.gds")
    ring = around(kit, tmp_path / "a.gds")
    poly, layout = read(tmp_path / "a.gds", kit, "poly")
    box = poly.bbox()
    x1, y1, x2, y2 = ring.inner
    dbu = layout.dbu
    gaps = [box.left * dbu - x1, box.bottom * dbu - y1, x2 - box.right * dbu, y2 - box.top * dbu]
    assert min(gaps) >= kit.rule("res_to_diff") - 1e-9
    # the sides have only poly to clear; above and below lie the routing channels
    assert gaps[0] == pytest.approx(kit.rule("res_to_diff"), abs=kit.grid_um)
    assert gaps[2] == pytest.approx(kit.rule("res_to_diff"), abs=kit.grid_um)


# CORNER CONTACTS

def cut_spacing_ok(kit, inner, kind="ptap", width=0.5):
    drawing = Drawing(kit, "T")
    GuardRing(kit, inner, kind=kind, width_um=width).draw(drawing)
    ok = True
    for name, space in (("licon", kit.rule("cont_space")), ("mcon", kit.rule("mcon_space"))):
        cuts = db.Region(drawing.top.begin_shapes_rec(drawing.index(name)))
        ok &= cuts.space_check(drawing.dbu(space)).is_empty()
    return ok


# 2.205 um passed before the repair; 2.21 and 2.215 um plus 0.34 k um failed licon.2
@pytest.mark.parametrize("height", [2.205, 2.21, 2.215, 2.55, 2.555, 4.25])
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_corner_contacts_at_failing_heights(kit, height, kind):
    assert cut_spacing_ok(kit, (0, 0, 3.0, height), kind)
    assert cut_spacing_ok(kit, (0, 0, height, 3.0), kind)


@pytest.mark.parametrize("width", [0.41, 0.5, 0.8])
def test_corner_contacts_every_height(kit, width):
    bad = [h for h in (round(1.0 + 0.005 * k, 3) for k in range(700)) if not cut_spacing_ok(kit, (0, 0, 3.0, h), width=width)]
    assert bad == []


def test_short_side_keeps_its_cuts(kit):
    # a side of one contact's length still gets a contact between the corner ones
    drawing = Drawing(kit, "T")
    GuardRing(kit, (0, 0, 3.0, 0.5)).draw(drawing)
    cuts = db.Region(drawing.top.begin_shapes_rec(drawing.index("licon")))
    left = cuts & db.Region(drawing.dbox(-0.5, 0.0, 0.0, 0.5))
    assert left.count() == 1
