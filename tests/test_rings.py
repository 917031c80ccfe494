import dataclasses
from types import MappingProxyType

import klayout.db as db
import pytest

from navap.checks.rings import CheckError, check_file, main
from navap.kits import load
from navap.prims.resarray import ResArray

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


# SYNTHETIC MOS CELL

def diffpair(kit, path, tie_right=True):
    layout = db.Layout()
    layout.dbu = kit.dbu_um
    cell = layout.create_cell("DIFFPAIR_TEST")

    def box(name, x1, y1, x2, y2):
        cell.shapes(layout.layer(*kit.layer(name))).insert(db.DBox(x1, y1, x2, y2))

    ring = db.Region(db.Box(0, 0, 12000, 7000)) - db.Region(db.Box(500, 500, 11500, 6500))
    cell.shapes(layout.layer(*kit.layer("tap"))).insert(ring)
    cell.shapes(layout.layer(*kit.layer("li"))).insert(ring)
    box("licon", 5.0, 0.165, 5.17, 0.335)

    box("diff", 2.0, 2.0, 10.0, 4.0)
    stripes = [2.5 + n for n in range(8)]
    for x in stripes:
        box("poly", x, 1.5, x + 0.15, 4.5)
    for x in (stripes[0], stripes[-1]) if tie_right else (stripes[0],):
        box("poly", x - 0.1, 1.0, x + 0.25, 1.5)
        box("licon", x - 0.01, 1.165, x + 0.16, 1.335)
        box("li", x - 0.1, 0.3, x + 0.25, 1.4)
    layout.write(str(path))
    return path


def test_tied_mos_cell_passes(kit, tmp_path, capsys):
    status, lines, err = run(capsys, diffpair(kit, tmp_path / "pair.gds"))
    assert status == 0, err
    assert lines == ["PASS DIFFPAIR_TEST"]


def test_untied_mos_end_fails(kit, tmp_path, capsys):
    status, lines, _ = run(capsys, diffpair(kit, tmp_path / "pair.gds", tie_right=False))
    assert status == 1
    assert lines == ["FAIL DIFFPAIR_TEST: row 1 has no tied dummy at the right end "
                     "(shape at 9.500, 1.500 to 9.650, 4.500 um)"]


# INPUTS THAT CANNOT BE CHECKED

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
    layout = db.Layout()
    layout.dbu = kit.dbu_um
    cell = layout.create_cell("CAPARRAY_TEST")

    def box(name, x1, y1, x2, y2):
        cell.shapes(layout.layer(*extended.layer(name))).insert(db.DBox(x1, y1, x2, y2))

    ring = db.Region(db.Box(0, 0, 20000, 10000)) - db.Region(db.Box(500, 500, 19500, 9500))
    cell.shapes(layout.layer(*kit.layer("tap"))).insert(ring)
    cell.shapes(layout.layer(*kit.layer("li"))).insert(ring)
    box("licon", 5.0, 0.165, 5.17, 0.335)
    for name in ("mcon", "via1", "via2", "via3"):
        box(name, 5.0, 0.165, 5.2, 0.365)
    for name in ("met1", "met2", "met3"):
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
