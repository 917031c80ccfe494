import dataclasses
from types import MappingProxyType

import klayout.db as db
import pytest

from navap.checks.rings import (CheckError, Shapes, check_file, dummy_size, lookalike, main, merged, ring_layers,
                                 touch_points)
from navap.kits import load
from navap.layout import Drawing
from navap.prims.guardring import GuardRing
from navap.prims.matched import DiffPair
from navap.prims.resarray import ResArray
from tests.ringcases import apply, base_cell, fingerprint, load_cases

GROUPS = "R1:4s,R2:2s"


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


@pytest.fixture(scope="module")
def array(kit, tmp_path_factory):
    path = tmp_path_factory.mktemp("array") / "array.gds"
    ResArray(kit, 1250, GROUPS).write(gds=path)
    return path


def run(capsys, *paths):
    status = main(["--kit", "sky130", *map(str, paths)])
    out, err = capsys.readouterr()
    return status, out.splitlines(), err


def edit(kit, source, target, change):
    """Copy a GDS, letting `change(layout, cell, index)` alter its primitive cell."""
    layout = db.Layout()
    layout.read(str(source))
    cell = next(c for c in layout.each_cell() if c.name.startswith("RESARRAY_"))
    change(layout, cell, lambda name: layout.layer(*kit.layer(name)))
    layout.write(str(target))
    return target


# RESISTOR ARRAY

def test_clean_array_passes(kit, array, tmp_path, capsys):
    wrapped = tmp_path / "wrapped.gds"
    ResArray(kit, 1250, GROUPS).write(gds=wrapped, top="rarray")
    status, lines, err = run(capsys, array, wrapped)
    assert status == 0, err
    assert lines == ["PASS RESARRAY_R1x4_R2x2_1250_CC"] * 2


def test_ring_gap_fails(kit, array, tmp_path, capsys):
    def cut(layout, cell, index):
        tap = cell.shapes(index("tap"))
        region = db.Region(tap) - db.Region(db.Box(0, 12000, 2000, 13000))
        tap.clear()
        tap.insert(region)

    status, lines, _ = run(capsys, edit(kit, array, tmp_path / "gap.gds", cut))
    assert status == 1
    assert lines == ["FAIL RESARRAY_R1x4_R2x2_1250_CC: tap ring is open "
                     "(gap at 0.125, 12.000 to 0.625, 13.000 um)"]


def test_missing_ring_fails(kit, tmp_path, capsys):
    path = tmp_path / "bare.gds"
    ResArray(kit, 1250, GROUPS, ring=False).write(gds=path)
    status, lines, _ = run(capsys, path)
    assert status == 1
    assert lines[0].startswith("FAIL RESARRAY_R1x4_R2x2_1250_CC: no tap ring")


def test_missing_dummies_fail(kit, tmp_path, capsys):
    path = tmp_path / "plain.gds"
    ResArray(kit, 1250, GROUPS, dummies=False).write(gds=path)
    status, lines, _ = run(capsys, path)
    assert status == 1
    assert "row 1 has no tied dummy at the left end" in lines[0]
    assert "row 1 has no tied dummy at the right end" in lines[0]
    assert "tap ring" not in lines[0]


def test_device_outside_ring_fails(kit, array, tmp_path, capsys):
    def stray(layout, cell, index):
        cell.shapes(index("poly")).insert(db.Box(10000, 30000, 12000, 31000))

    status, lines, _ = run(capsys, edit(kit, array, tmp_path / "stray.gds", stray))
    assert status == 1
    assert "device outside the ring (10.000, 30.000 to 12.000, 31.000 um)" in lines[0]


# TRANSISTOR ROW

@pytest.fixture(scope="module")
def pair(kit, tmp_path_factory):
    path = tmp_path_factory.mktemp("pair") / "pair.gds"
    DiffPair(kit, w_um=4.0, l_um=1.0, fingers=4, pattern="ABBA").write(gds=path, top="pair")
    return path


def test_tied_mos_cell_passes(pair, capsys):
    status, lines, err = run(capsys, pair)
    assert status == 0, err
    assert lines == ["PASS DIFFPAIR_N_W4_L1_ABBA_D3"]


@pytest.mark.parametrize("end", ["left", "right"])
def test_untied_mos_end_fails(kit, pair, tmp_path, capsys, end):
    layout = db.Layout()
    layout.read(str(pair))
    cell = layout.cell("DIFFPAIR_N_W4_L1_ABBA_D3")
    li = cell.shapes(layout.layer(*kit.layer("li")))
    poly = db.Region(cell.shapes(layout.layer(*kit.layer("poly")))).bbox()

    # the straps that tie one end's dummy gates up to the ring
    def at_end(box):
        return box.left < poly.left + 3500 if end == "left" else box.right > poly.right - 3500

    straps = [shape for shape in li.each()
              if shape.is_box() and at_end(shape.box) and shape.box.height() > 1000
              and shape.box.width() < 500 and shape.box.top > poly.top]
    assert len(straps) == 3
    for shape in straps:
        li.erase(shape)
    layout.write(str(tmp_path / "untied.gds"))

    status, lines, _ = run(capsys, tmp_path / "untied.gds")
    assert status == 1
    assert lines[0].startswith(f"FAIL DIFFPAIR_N_W4_L1_ABBA_D3: row 1 has no tied dummy at the {end} end")


def edited(kit, source, target, cell_name, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.cell(cell_name), lambda name: layout.layer(*kit.layer(name)))
    layout.write(str(target))
    return target


@pytest.mark.parametrize("width, verdict", [(0.15, "PASS"), (0.145, "FAIL")])
def test_ring_side_at_least_tap_width(kit, pair, tmp_path, capsys, width, verdict):
    # a 0.5 um stretch of the right side narrowed to the tap width rule, and just below it
    def narrow(layout, cell, index):
        tap = cell.shapes(index("tap"))
        region = db.Region(tap)
        box = region.bbox()
        keep = int(round(width / layout.dbu))
        middle = box.center().y
        tap.clear()
        tap.insert(region - db.Region(db.Box(box.right - 500 + keep, middle - 250, box.right, middle + 250)))

    path = edited(kit, pair, tmp_path / "narrow.gds", "DIFFPAIR_N_W4_L1_ABBA_D3", narrow)
    _, lines, _ = run(capsys, path)
    assert lines[0].startswith(f"{verdict} DIFFPAIR_N_W4_L1_ABBA_D3")
    if verdict == "FAIL":
        assert "tap ring is open" in lines[0]


@pytest.mark.parametrize("corner", ["lower left", "upper right"])
def test_stray_tap_beside_open_ring(kit, pair, tmp_path, capsys, corner):
    # a tap island before or after the ring in shape order must not become the ring net
    def open_with_island(layout, cell, index):
        tap = cell.shapes(index("tap"))
        region = db.Region(tap)
        box = region.bbox()
        tap.clear()
        tap.insert(region - db.Region(db.Box(box.left, box.bottom + 3000, box.left + 500, box.bottom + 3500)))
        x, y = (box.left - 3000, box.bottom - 3000) if corner == "lower left" else (box.right + 2000, box.top + 2000)
        tap.insert(db.Box(x, y, x + 1000, y + 1000))

    path = edited(kit, pair, tmp_path / "island.gds", "DIFFPAIR_N_W4_L1_ABBA_D3", open_with_island)
    _, lines, _ = run(capsys, path)
    assert lines[0].startswith("FAIL DIFFPAIR_N_W4_L1_ABBA_D3: tap ring is open (gap at")
    assert "no tied dummy" not in lines[0]


@pytest.mark.parametrize("side", ["left", "right", "top", "bottom"])
def test_missing_ring_side_named_as_an_opening(kit, pair, tmp_path, capsys, side):
    def drop(layout, cell, index):
        tap = cell.shapes(index("tap"))
        region = db.Region(tap)
        box = region.bbox()
        width = 500
        cut = {"left": db.Box(box.left, box.bottom, box.left + width, box.top),
               "right": db.Box(box.right - width, box.bottom, box.right, box.top),
               "top": db.Box(box.left, box.top - width, box.right, box.top),
               "bottom": db.Box(box.left, box.bottom, box.right, box.bottom + width)}[side]
        tap.clear()
        tap.insert(region - db.Region(cut))

    path = edited(kit, pair, tmp_path / "side.gds", "DIFFPAIR_N_W4_L1_ABBA_D3", drop)
    status, lines, _ = run(capsys, path)
    assert status == 1
    assert lines[0].startswith("FAIL DIFFPAIR_N_W4_L1_ABBA_D3: tap ring is open (opening along"), lines[0]


# INPUTS THAT CANNOT BE CHECKED

@pytest.mark.parametrize("kit_name", ["nokit", "sky130 without mcon"])
def test_kit_that_cannot_be_read_fails(kit, array, capsys, monkeypatch, kit_name):
    if kit_name != "nokit":
        layers = {name: value for name, value in kit.layers.items() if name != "mcon"}
        monkeypatch.setattr("navap.checks.rings.kits.load",
                            lambda name: dataclasses.replace(kit, layers=MappingProxyType(layers)))
    status = main(["--kit", kit_name.split()[0], str(array)])
    out, err = capsys.readouterr()
    assert status == 1 and out == ""
    assert err.startswith("rings: ") and ("unknown kit 'nokit'" in err or "no layer 'mcon'" in err)


def test_one_unreadable_file_fails_the_run(array, tmp_path, capsys):
    status, lines, err = run(capsys, array, tmp_path / "absent.gds")
    assert status == 1
    assert lines == ["PASS RESARRAY_R1x4_R2x2_1250_CC"]
    assert "no such GDS file" in err

def test_no_primitive_cell_fails(kit, tmp_path, capsys):
    layout = db.Layout()
    cell = layout.create_cell("TOP")
    cell.shapes(layout.layer(*kit.layer("poly"))).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "top.gds"))
    status, lines, err = run(capsys, tmp_path / "top.gds")
    assert status == 1 and lines == []
    assert "holds no primitive cell" in err


def test_missing_file_fails(tmp_path, capsys):
    status, lines, err = run(capsys, tmp_path / "absent.gds")
    assert status == 1 and lines == []
    assert "no such GDS file" in err


@pytest.mark.parametrize("content", ["text", "truncated"])
def test_garbled_file_fails(array, tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n" if content == "text" else array.read_bytes()[:2000])
    status, lines, err = run(capsys, path)
    assert status == 1 and lines == []
    assert "cannot read" in err and "as GDS" in err


def test_kit_without_layer_fails(kit, array):
    layers = {name: value for name, value in kit.layers.items() if name != "mcon"}
    partial = dataclasses.replace(kit, layers=MappingProxyType(layers))
    with pytest.raises(CheckError, match="no layer 'mcon'"):
        check_file(partial, array)


def test_capacitor_needs_capm(kit, tmp_path, capsys):
    layout = db.Layout()
    cell = layout.create_cell("CAPARRAY_TEST")
    cell.shapes(layout.layer(89, 44)).insert(db.Box(0, 0, 5000, 5000))
    layout.write(str(tmp_path / "cap.gds"))
    status, lines, _ = run(capsys, tmp_path / "cap.gds")
    assert status == 1
    assert lines[0].startswith("FAIL CAPARRAY_TEST: kit sky130 has no layer 'capm'")


@pytest.mark.parametrize("ties, line", [
    ((2.0, 14.0), "PASS CAPARRAY_TEST"),
    ((2.0, 8.0), "FAIL CAPARRAY_TEST: row 1 has no tied dummy at the right end "
                 "(shape at 14.000, 3.000 to 18.000, 7.000 um)"),
])
def test_capacitor_row_tied_through_met4(kit, tmp_path, ties, line):
    layers = dict(kit.layers, capm=(89, 44), via3=(70, 44), met4=(71, 20))
    extended = dataclasses.replace(kit, layers=MappingProxyType(layers))
    drawing = Drawing(extended, "CAPARRAY_TEST")
    layout = drawing.layout
    box = drawing.box

    pieces = GuardRing(extended, (0.5, 0.5, 19.5, 9.5), kind="ptap", width_um=0.5, net="SUB").draw(drawing)
    x1, y1, x2, y2 = pieces[2][1]
    drawing.label("met1_label", "SUB", (x1 + x2) / 2, (y1 + y2) / 2)
    for name in ("via1", "via2", "via3"):
        box(name, 5.0, 0.165, 5.2, 0.365)
    for name in ("met2", "met3"):
        box(name, 4.9, 0.05, 5.3, 0.45)
    for left in (2.0, 8.0, 14.0):
        box("met3", left - 0.5, 2.5, left + 4.5, 7.5)
        box("capm", left, 3.0, left + 4.0, 7.0)
    for left in ties:
        box("via3", left + 1.0, 4.0, left + 1.2, 4.2)
    box("met4", 2.5, 0.05, 17.5, 4.5)
    path = tmp_path / "cap.gds"
    layout.write(str(path))

    findings = check_file(extended, path)
    assert [finding.line() for finding in findings] == [line]


# CASES MADE FROM THE BUILT CELLS

@pytest.fixture(scope="module")
def bases(tmp_path_factory):
    return tmp_path_factory.mktemp("bases")


@pytest.mark.parametrize("case", load_cases(), ids=lambda case: case["name"])
def test_case(kit, bases, tmp_path, case):
    layout = db.Layout()
    layout.read(str(base_cell(kit, case["base"], bases)))
    assert fingerprint(layout) == case["digest"], \
        f"{case['base']} is no longer the cell the case was made from; run tests/cases/rings/make_cases.py"
    apply(kit, layout, case["edit"], bases)
    path = tmp_path / f"{case['name']}.gds"
    layout.write(str(path))

    lines = {finding.cell: finding.line() for finding in check_file(kit, path)}
    assert sorted(lines) == sorted(expected["cell"] for expected in case["expect"]), lines
    for expected in case["expect"]:
        line = lines[expected["cell"]]
        assert line.startswith(f"{expected['verdict']} {expected['cell']}"), line
        assert expected["reason"] in line, line


def test_cases_cover_the_review():
    names = {case["name"] for case in load_cases()}
    assert names >= {"ring_corner_point", "ring_sliver", "ring_no_li", "ring_side_no_mcon_met1", "ring_no_implant",
                     "ring_nsdm_on_ptap", "ring_psdm_on_ntap", "pmos_no_nwell", "ring_unlabelled",
                     "dummy_gate_on_signal", "dummy_sd_floating", "dummy_short", "dummy_narrow", "dummy_off_row",
                     "poly_touching_diffusion", "dummy_own_diffusion", "unknown_name", "lookalike_name",
                     "shared_bar", "shared_diffusion_dummy"}


# PARTS OF THE CHECK

@pytest.mark.parametrize("gap, failed", [(2.0, False), (2.01, True)])
def test_contact_reach(kit, gap, failed):
    # licons 0.17 um square along a 20 x 10 um ring, one stretch between two of them `gap` long
    layout = db.Layout()
    layout.dbu = kit.dbu_um
    cell = layout.create_cell("RING")
    outer, inner = db.Box(0, 0, 20000, 10000), db.Box(500, 500, 19500, 9500)
    ring = db.Region(outer) - db.Region(inner)
    for name in ("tap", "li", "met1", "psdm"):
        cell.shapes(layout.layer(*kit.layer(name))).insert(ring)
    for name in ("licon", "mcon"):
        cuts = cell.shapes(layout.layer(*kit.layer(name)))
        for x in range(165, 19835, 500):
            for y in (165, 9665):
                cuts.insert(db.Box(x, y, x + 170, y + 170))
        for y in range(665, 9335, 500):
            for x in (165, 19665):
                cuts.insert(db.Box(x, y, x + 170, y + 170))
    licon = cell.shapes(layout.layer(*kit.layer("licon")))
    for shape in [s for s in licon.each() if s.box.bottom == 165 and 5000 <= s.box.left <= 9000]:
        licon.erase(shape)
    licon.insert(db.Box(4830, 165, 5000, 335))
    licon.insert(db.Box(5000 + int(round(gap * 1000)), 165, 5170 + int(round(gap * 1000)), 335))

    shapes = Shapes(kit, layout, cell)
    polygon = next(iter(merged(ring).each()))
    reasons = ring_layers(kit, shapes, polygon, db.Region(db.Box(5000, 3000, 6000, 4000)))
    assert any(reason.startswith("no licon along the tap ring") for reason in reasons) == failed
    assert not any("mcon" in reason or "close" in reason for reason in reasons)


@pytest.mark.parametrize("box, reason", [
    (db.Box(0, 0, 1000, 4000), None),
    (db.Box(0, 0, 995, 4000), "is 0.995 um long against 1.000 um"),
    (db.Box(0, 0, 1005, 4000), "is 1.005 um long against 1.000 um"),
    (db.Box(0, 600, 1000, 4000), "spans y 0.600 to 4.000 um against 0.000 to 4.000 um"),
    (db.Box(0, -600, 1000, 3400), "spans y -0.600 to 3.400 um against 0.000 to 4.000 um"),
])
def test_dummy_size(box, reason):
    reasons = dummy_size("the dummy", box, db.Box(5000, 0, 6000, 4000), 0.001)
    assert reasons == ([] if reason is None else [f"the dummy {reason} of the active fingers"])


def test_touch_points():
    ring = db.Region(db.Box(0, 0, 5000, 5000)) - db.Region(db.Box(500, 500, 4500, 4500))
    assert touch_points(merged(ring)) == []
    kissing = merged(ring - db.Region(db.Box(0, 0, 500, 500)))
    assert touch_points(kissing) == [db.Point(500, 500)]


@pytest.mark.parametrize("name, near", [
    ("MIRROR_N_1to2", None), ("CMIRROR_1to2", None), ("Mirror_1to2", "MIRROR_"), ("DIFFPAIR-A", "DIFFPAIR_"),
    ("resarray_r1", "RESARRAY_"), ("CAPARRAYx", "CAPARRAY_"), ("rarray", None),
])
def test_lookalike(name, near):
    assert lookalike(name) == near


def test_kit_without_implant_fails(kit, array):
    layers = {name: value for name, value in kit.layers.items() if name != "nsdm"}
    partial = dataclasses.replace(kit, layers=MappingProxyType(layers))
    with pytest.raises(CheckError, match="no layer 'nsdm'"):
        check_file(partial, array)
