import klayout.db as db
import pytest

from navap.errors import NavapError
from navap.kits import load
from navap.prims.guardring import GuardRing, around
from navap.prims.resarray import ResArray


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


@pytest.fixture(scope="module")
def views(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("dnw")
    ring = GuardRing(kit, (0, 0, 20, 10), dnw=True, well_net="VDD")
    ring.write(spice=folder / "r.spice", gds=folder / "r.gds", lef=folder / "r.lef")
    layout = db.Layout()
    layout.read(str(folder / "r.gds"))
    return ring, layout, folder


def region(layout, kit, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


# GEOMETRY

def test_dnwell_encloses_ptap_ring(kit, views):
    ring, layout, _ = views
    dnwell = region(layout, kit, "dnwell")
    tap = region(layout, kit, "tap")
    assert dnwell.count() == 1
    assert dnwell.holes().is_empty()
    ptap = tap.interacting(region(layout, kit, "psdm"))
    assert ptap.count() == 1
    gap = kit.snap(kit.rule("ptap_to_nwell")) + kit.snap(kit.rule("nwell_dnwell_inside"))
    assert dnwell.bbox() == ptap.bbox().enlarged(um(layout, gap), um(layout, gap))
    assert (ptap - dnwell).is_empty()


def test_ntap_ring_covers_dnwell_edge(kit, views):
    ring, layout, _ = views
    dnwell = region(layout, kit, "dnwell")
    nwell = region(layout, kit, "nwell")
    tap = region(layout, kit, "tap")
    ntap = tap.interacting(region(layout, kit, "nsdm"))
    assert ntap.count() == 1 and next(ntap.each()).holes() == 1
    assert nwell.count() == 1 and next(nwell.each()).holes() == 1

    # the band from 1.03 um inside to 0.4 um outside the deep n-well edge is n-well
    inside = um(layout, kit.rule("nwell_dnwell_inside"))
    outside = um(layout, kit.rule("nwell_dnwell_outside"))
    band = dnwell.sized(outside) - dnwell.sized(-inside)
    assert (band - nwell).is_empty()

    # n-well keeps off the p-tap and holds the n-tap
    ptap = tap.interacting(region(layout, kit, "psdm"))
    assert ptap.separation_check(nwell, um(layout, kit.rule("ptap_to_nwell"))).is_empty()
    assert (ntap - nwell.sized(-um(layout, kit.rule("nwell_tap_enclosure")))).is_empty()

    # outer is the outermost tap edge
    dbu = layout.dbu
    box = ntap.bbox()
    assert (box.width() * dbu, box.height() * dbu) == pytest.approx(
        (ring.outer[2] - ring.outer[0], ring.outer[3] - ring.outer[1]))


# VIEWS

def test_both_nets_are_ports(kit, views):
    ring, layout, folder = views
    assert ".subckt GUARDRING SUB VDD" in (folder / "r.spice").read_text()
    lef = (folder / "r.lef").read_text()
    assert "PIN SUB" in lef and "PIN VDD" in lef
    labels = {shape.text.string for shape in layout.top_cell().shapes(layout.layer(*kit.layer("met1_label"))).each()}
    assert labels == {"SUB", "VDD"}


def test_draw_per_net(kit):
    from navap.layout import Drawing
    ring = GuardRing(kit, (0, 0, 20, 10), dnw=True)
    pins = ring.draw_nets(Drawing(kit, "T"))
    assert set(pins) == {"SUB", "VDD"}
    assert all(metal == "met1" for shapes in pins.values() for metal, _ in shapes)
    plain = GuardRing(kit, (0, 0, 20, 10)).draw(Drawing(kit, "T"))
    assert len(plain) == 4 and plain[0][0] == "met1"


def test_around_resistor_array(kit, tmp_path):
    ResArray(kit, 1250, "R1:4s,R2:2s", ring=False).write(gds=tmp_path / "a.gds")
    ring = around(kit, tmp_path / "a.gds", dnw=True, well_net="AVDD")
    assert ring.ports() == ["SUB", "AVDD"]
    assert ring.dnwell_box[0] < ring.inner[0] and ring.outer[0] < ring.dnwell_box[0]
    # the gap from the ring implant to the array's psdm is below psdm spacing on the two sides
    assert len(ring.fill) == 2


# INPUT

def test_bad_combinations(kit, tmp_path):
    with pytest.raises(NavapError, match="p-tap"):
        GuardRing(kit, (0, 0, 10, 10), kind="ntap", dnw=True)
    with pytest.raises(NavapError, match="net of its own"):
        GuardRing(kit, (0, 0, 10, 10), dnw=True, well_net="SUB")
    ResArray(kit, 1250, "R1:4s,R2:2s", ring=False).write(gds=tmp_path / "a.gds")
    with pytest.raises(NavapError, match="its ring is ptap, not ntap"):
        around(kit, tmp_path / "a.gds", kind="ntap", dnw=True)


def test_kit_without_dnwell(kit):
    import dataclasses
    from types import MappingProxyType
    layers = MappingProxyType({k: v for k, v in kit.layers.items() if k != "dnwell"})
    bare = dataclasses.replace(kit, layers=layers)
    with pytest.raises(NavapError, match="no dnwell layer"):
        GuardRing(bare, (0, 0, 10, 10), dnw=True)
    GuardRing(bare, (0, 0, 10, 10))
