import pytest

from navap.analysis.polyres import strip_ohm
from navap.blocks.allpass import PORTS, Allpass
from navap.blocks.vcii import Vcii
from navap.build import blocks
from navap.errors import NavapError
from navap.kits import load
from navap.prims.resarray import ResArray

VARIANTS = {"allpass": (None, "nom"), "allpass_hot": (125.0, "low"), "allpass_cold": (-40.0, "high")}


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


@pytest.fixture(scope="module")
def built(kit):
    return blocks(kit)


def kit_devices(kit):
    """Kit model name and its node count."""
    devices = {kit.devices["nmos"]: 4, kit.devices["pmos"]: 4, kit.devices["pmos_lvt"]: 4, kit.devices["capacitor"]: 2}
    for width in kit.resistor["widths_um"]:
        devices[kit.resistor["subckt"].format(w=f"{width:.2f}".replace(".", "p"))] = 3
    return devices


def parse(text):
    """Subckt definitions as name -> (ports, body lines); every line must belong to one."""
    cells, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0] == ".subckt":
            assert current is None, f"nested .subckt: {line}"
            # SPICE names are case-blind
            current = fields[1].lower()
            assert current not in cells, f"{fields[1]} defined twice"
            cells[current] = (fields[2:], [])
        elif fields[0] == ".ends":
            assert current is not None and [name.lower() for name in fields[1:]] in ([], [current]), line
            current = None
        else:
            assert current is not None, f"line outside a subckt: {line}"
            cells[current][1].append(fields)
    assert current is None, "unterminated .subckt"
    return cells


def instance(fields):
    """Nodes and cell of one x line, parameters dropped."""
    words = [word for word in fields[1:] if "=" not in word]
    return words[:-1], words[-1].lower()


# NETLIST STRUCTURE

@pytest.mark.parametrize("variant", VARIANTS)
def test_netlist_self_contained(kit, built, variant):
    cells = parse(built[variant].netlist())
    models = kit_devices(kit)
    used = set()
    for name, (_, body) in cells.items():
        for fields in body:
            assert fields[0][0].lower() == "x", f"{name}: {' '.join(fields)}"
            nodes, cell = instance(fields)
            assert cell in cells or cell in models, f"{name} instances undefined {cell}"
            ports = len(cells[cell][0]) if cell in cells else models[cell]
            assert len(nodes) == ports, f"{name}: {' '.join(fields)}"
            used.add(cell)
    assert set(cells) - used == {variant}


@pytest.mark.parametrize("variant", VARIANTS)
def test_pins_in_order(built, variant):
    cells = parse(built[variant].netlist())
    assert PORTS == ("VDD", "VSS", "AGND", "IREF", "IIN", "IOUT", "R3N", "VOUT")
    assert cells[variant][0] == list(PORTS)


@pytest.mark.parametrize("variant", VARIANTS)
def test_no_ideal_elements_in_block(kit, built, variant):
    models = kit_devices(kit)
    body = parse(built[variant].netlist())[variant][1]
    assert body
    for fields in body:
        assert fields[0][0].lower() == "x", " ".join(fields)
    bias = [fields[0] for fields in body if instance(fields)[1] in models]
    assert bias == ["xmpin", "xmpsplit", "xmnsplit", "xmnref1", "xmnref2"]


def test_passives_across_the_right_nodes(built):
    cells = parse(built["allpass"].netlist())

    def pins(cell):
        for fields in cells["allpass"][1]:
            nodes, name = instance(fields)
            if name == cell:
                return dict(zip(cells[cell][0], nodes))
        raise AssertionError(f"{cell} not instanced")

    r12, r3, c = pins("rarray"), pins("r3"), pins("carray")
    assert {r12["R1P"], r12["R1N"]} == {c["CT"], c["CB"]} == {"X1", "AGND"}
    assert {r12["R2P"], r12["R2N"]} == {c["CCT"], c["CCB"]} == {"Z1", "Y2"}
    assert (r3["R3P"], r3["R3N"]) == ("IOUT", "R3N")
    assert r12["SUB"] == r3["SUB"] == c["SUB"] == "VSS"


# VALUES

def test_resistor_and_capacitor_units(built):
    block = built["allpass"]
    rarray, r3, carray = block.cells["rarray"], block.cells["r3"], block.cells["carray"]
    assert (rarray.unit_ohm, rarray.group_list) == (1250.0, [("R1", 4), ("R2", 2)])
    assert (r3.unit_ohm, r3.group_list) == (1000.0, [("R3", 1)])
    assert (carray.unit_f, carray.group_list) == (1e-12, [("C", 50), ("CC", 5)])
    assert built["carray"] is carray

    text = block.netlist()
    assert sum(line.startswith("xc_C_") for line in text.splitlines()) == 50
    assert sum(line.startswith("xc_CC_") for line in text.splitlines()) == 5


@pytest.mark.parametrize("variant", ["allpass_hot", "allpass_cold"])
def test_variant_scale_from_card(kit, built, variant):
    temp_c, corner = VARIANTS[variant]
    block = built[variant]
    assert (block.temp_c, block.res_corner) == (temp_c, corner)

    unit = ResArray(kit, 1250.0, "R1:4s,R2:2s")
    width, length = unit.strip_w_um, unit.strip_l_um
    scale = strip_ohm(kit, width, length, temp_c, corner) / strip_ohm(kit, width, length, 27.0, corner)

    suffix = variant.removeprefix("allpass")
    assert block.cells[f"rarray{suffix}"].unit_ohm == pytest.approx(1250.0 * scale, rel=1e-12)
    assert block.cells[f"r3{suffix}"].unit_ohm == pytest.approx(1000.0 * scale, rel=1e-12)
    assert "rarray" not in block.cells and "r3" not in block.cells

    netlist = parse(block.netlist())
    assert f"rarray{suffix}" in netlist and f"r3{suffix}" in netlist


def test_hot_below_cold_above(built):
    assert built["allpass_hot"].cells["rarray_hot"].unit_ohm < 1250.0
    assert built["allpass_cold"].cells["rarray_cold"].unit_ohm > 1250.0
    assert built["allpass_hot"].cells["r3_hot"].unit_ohm < 1000.0
    assert built["allpass_cold"].cells["r3_cold"].unit_ohm > 1000.0


# BAD INPUT

@pytest.mark.parametrize("changes", [{"name": ""}, {"name": "all-pass"}, {"name": "1allpass"},
                                     {"name": "allpass hot"}, {"temp_c": 125.0, "res_corner": "typ"},
                                     {"temp_c": float("nan")}, {"temp_c": "hot"}, {"temp_c": True}])
def test_bad_input_refused_and_nothing_written(kit, tmp_path, changes):
    with pytest.raises(NavapError):
        Allpass(kit, **changes).write(spice=tmp_path / "a.spice")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("views", [{"gds": "a.gds"}, {"lef": "a.lef"}, {"top": "filter"}])
def test_layout_views_refused_and_nothing_written(kit, tmp_path, views):
    paths = {view: (tmp_path / "out" / value if view != "top" else value) for view, value in views.items()}
    with pytest.raises(NavapError):
        Allpass(kit).write(spice=tmp_path / "out" / "a.spice", **paths)
    assert list(tmp_path.iterdir()) == []


def test_spice_view(kit, tmp_path):
    Allpass(kit).write(spice=tmp_path / "allpass.spice", top="allpass")
    assert (tmp_path / "allpass.spice").read_text() == Allpass(kit).netlist()


# A block named after one of its own cells would define that cell twice. Either refusal or a clean
# netlist passes.
@pytest.mark.parametrize("name", ["carray", "vcii", "vcii_core"])
def test_name_clash_with_a_cell(kit, name):
    try:
        block = Allpass(kit, name=name)
    except NavapError:
        return
    parse(block.netlist())


# SINGLE OUTPUT VCII

def test_vcii_one_output(kit):
    cell = Vcii(kit, name="vcii_1x", outputs=1)
    assert cell.ports() == ("Y", "X1", "Z", "AGND", "IREF", "VDD", "VSS")
    names = {device.name for device in cell.devices()}
    assert not names & {"mcx2", "mnx2", "mpx2", "mpcx2"}
    assert {"mcx1", "mnx1", "mpx1", "mpcx1"} <= names
    assert names | {"mcx2", "mnx2", "mpx2", "mpcx2"} == {device.name for device in Vcii(kit).devices()}
    text = cell.spice()
    assert ".subckt vcii_1x Y X1 Z AGND IREF VDD VSS\n" in text
    assert "X2" not in text.split() and "dx2" not in text.split()


@pytest.mark.parametrize("outputs", [0, 3, -1, "1", None, 1.0, True])
def test_vcii_output_count_refused(kit, outputs):
    with pytest.raises(NavapError, match="one or two X outputs"):
        Vcii(kit, outputs=outputs)
