import re

import pytest

from navap.errors import NavapError
from navap.kits import load
from navap.prims.caparray import CapArray, parse_groups
from tests.spice import run_ngspice, sky130_lib

# cap_mim_m3_1 at tt, C = ca (side + dw)^2
CA_F_UM2 = 2e-15
DW_UM = 0.15
PF_SIDE_UM = 22.21


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


def hand_f(side_um):
    return CA_F_UM2 * (side_um + DW_UM) ** 2


# GROUP PARSER

def test_groups_read():
    assert parse_groups("C:50,CC:7") == [("C", 50), ("CC", 7)]
    assert parse_groups(" A:3 , B:1 ") == [("A", 3), ("B", 1)]
    assert parse_groups("A:400") == [("A", 400)]


@pytest.mark.parametrize("text", ["", "  ", "A", "A:", "A:3s", "A:x", "3A:1", "A:-1", "A:1.5", "A:3,",
                                  "A:3;B:1", "A:0", "A:3,A:1", "A:3,a:1", "SUB:1", "dummy:2", None, 3])
def test_groups_garbled(text):
    with pytest.raises(NavapError):
        parse_groups(text)


# BAD INPUT

@pytest.mark.parametrize("unit, groups, name", [
    (1e-12, "A:3;B:1", ""),
    (1e-12, "A:0", ""),
    (1e-12, "A:1,A:2", ""),
    (1e-12, "sub:1", ""),
    (1e-12, "A:401", ""),
    ("1pF", "A:1", ""),
    (None, "A:1", ""),
    (0, "A:1", ""),
    (-1e-12, "A:1", ""),
    (float("nan"), "A:1", ""),
    (float("inf"), "A:1", ""),
    (2e-15, "A:1", ""),          # 0.85 um plate
    (1.9e-12, "A:1", ""),        # 30.67 um plate
    (1e-12, "A:1", "carray"),
    (1e-12, "A:1", "caparray_A"),
])
def test_bad_input_refused_and_nothing_written(kit, tmp_path, unit, groups, name):
    with pytest.raises(NavapError):
        CapArray(kit, unit, groups, name=name).write(spice=tmp_path / "c.spice")
    assert list(tmp_path.iterdir()) == []


def test_side_limits_from_kit(kit):
    model = kit.capacitor
    assert (model["min_side_um"], model["max_side_um"]) == (1.0, 30.0)
    assert CapArray(kit, 2.7e-15, "A:1").side_um >= 1.0
    assert CapArray(kit, 1.8e-12, "A:1").side_um <= 30.0
    with pytest.raises(NavapError, match="outside 1 to 30 um"):
        CapArray(kit, 2.5e-15, "A:1")
    with pytest.raises(NavapError, match="outside 1 to 30 um"):
        CapArray(kit, 1.85e-12, "A:1")


@pytest.mark.parametrize("groups, refused", [("A:400", False), ("A:200,B:200", False), ("A:401", True),
                                             ("A:200,B:201", True)])
def test_units_at_and_above_the_kit_bound(kit, groups, refused):
    if refused:
        with pytest.raises(NavapError, match="unit count of a capacitor array of 401 is above the largest"):
            CapArray(kit, 1e-12, groups)
    else:
        assert len(CapArray(kit, 1e-12, groups).spice().splitlines()) == 402


def test_kit_without_capacitor():
    with pytest.raises(NavapError, match="no MiM capacitor"):
        CapArray(load("ihp-sg13g2"), 1e-12, "A:1")


@pytest.mark.parametrize("views", [{"gds": "c.gds"}, {"lef": "c.lef"}, {"gds": "c.gds", "lef": "c.lef"}])
def test_layout_views_refused_and_nothing_written(kit, tmp_path, views):
    array = CapArray(kit, 1e-12, "A:3,B:1")
    paths = {view: tmp_path / "out" / file for view, file in views.items()}
    with pytest.raises(NavapError, match="not drawn"):
        array.write(spice=tmp_path / "out" / "c.spice", **paths)
    assert list(tmp_path.iterdir()) == []


# The bottom pin of a group named SU is SUB, the substrate pin. Either refusal or distinct pins passes.
@pytest.mark.parametrize("groups", ["SU:1", "A:2,su:1"])
def test_group_pins_distinct_from_sub(kit, groups):
    try:
        array = CapArray(kit, 1e-12, groups)
    except NavapError:
        return
    pins = [pin.upper() for pin in array.ports()]
    assert len(set(pins)) == len(pins), pins


# SPICE VIEW

def test_ports_and_units_per_group(kit):
    array = CapArray(kit, 1e-12, "C:50,CC:7")
    assert array.ports() == ["CT", "CB", "CCT", "CCB", "SUB"]

    text = array.spice()
    lines = text.splitlines()
    assert lines[0] == f".subckt {array.name} CT CB CCT CCB SUB"
    assert lines[-1] == f".ends {array.name}"
    units = [line.split() for line in lines[1:-1]]
    assert all(fields[3] == kit.devices["capacitor"] for fields in units)
    assert sum(fields[1:3] == ["CT", "CB"] for fields in units) == 50
    assert sum(fields[1:3] == ["CCT", "CCB"] for fields in units) == 7
    assert len(units) == 57
    assert len({fields[0] for fields in units}) == 57


def test_default_name(kit):
    assert CapArray(kit, 1e-12, "C:50,CC:7").name == "CAPARRAY_Cx50_CCx7_1000FF_CC"
    assert CapArray(kit, 1e-12, "A:3,B:1", centroid=False).name == "CAPARRAY_Ax3_Bx1_1000FF"


def test_pf_unit_by_hand(kit):
    array = CapArray(kit, 1e-12, "A:1")
    assert array.side_um == PF_SIDE_UM
    assert array.unit_drawn_f == pytest.approx(hand_f(PF_SIDE_UM), rel=1e-9)
    assert array.unit_drawn_f == pytest.approx(1e-12, rel=1e-3)
    sizes = re.findall(r"w=([0-9.]+) l=([0-9.]+)", array.spice())
    assert sizes == [(f"{PF_SIDE_UM:g}", f"{PF_SIDE_UM:g}")]


def test_spice_file_with_top(kit, tmp_path):
    array = CapArray(kit, 1e-12, "A:3,B:1")
    array.write(spice=tmp_path / "c.spice", top="carray")
    text = (tmp_path / "c.spice").read_text()
    assert text.startswith(array.spice())
    assert ".subckt carray AT AB BT BB SUB\nx1 AT AB BT BB SUB CAPARRAY_Ax3_Bx1_1000FF_CC\n.ends carray\n" in text


# NGSPICE

AC_DECK = """* caparray: group capacitance at 10 kHz
.lib {lib} tt
.include {netlist}
x1 at 0 bt 0 0 carray
va at 0 dc 0 ac 1
vb bt 0 dc 0 ac 1
.control
ac lin 1 10k 10k
let ca = mag(i(va))/(2*pi*10k)
let cb = mag(i(vb))/(2*pi*10k)
echo "a_f = $&ca"
echo "b_f = $&cb"
.endc
.end
"""


def test_groups_against_ngspice(kit, tmp_path):
    array = CapArray(kit, 1e-12, "A:3,B:1")
    array.write(spice=tmp_path / "carray.spice", top="carray")
    deck = AC_DECK.format(lib=sky130_lib(), netlist=tmp_path / "carray.spice")
    values = run_ngspice(deck, tmp_path / "ac")
    assert values["a_f"] == pytest.approx(3 * hand_f(PF_SIDE_UM), rel=0.02)
    assert values["b_f"] == pytest.approx(1 * hand_f(PF_SIDE_UM), rel=0.02)
