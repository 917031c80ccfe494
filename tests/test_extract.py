import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from navap import build, extract
from navap.errors import NavapError
from navap.extract import (Device, Edges, annotate, pair_devices, read_nodes, read_sim, schematic_ports, spice_devices,
                           split_off_channels)
from navap.kits import load
from navap.prims.matched import DiffPair, Mirror
from tests.configs import sky130_cells

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


def devices(path):
    found = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("X"):
            fields = dict(word.split("=", 1) for word in line.split() if "=" in word)
            found.append((line.split()[2], float(fields["sa"]), float(fields["sb"])))
    return found


@pytest.fixture(scope="module")
def pair(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    DiffPair(kit, dummies=3).write(spice=folder / "p.spice", gds=folder / "p.gds", top="pair")
    annotate(kit, folder / "p.gds", "pair", folder / "p.spice", folder / "lod.spice")
    return folder


# SA AND SB AGAINST THE DRAWING

def test_sa_sb_by_hand(kit, pair):
    # end region licon.5c + licon.1 + licon.11, pitch l + licon.1 + 2 licon.11, 8 fingers and 3 dummies a side
    end = 0.06 + 0.17 + 0.055
    pitch = 1.0 + 0.17 + 2 * 0.055
    expected = sorted((round(end + k * pitch, 3), round(end + (13 - k) * pitch, 3)) for k in range(14))
    found = sorted((round(sa, 3), round(sb, 3)) for _, sa, sb in devices(pair / "lod.spice"))
    assert found == expected

    # the first A finger, read off the GDS: fourth gate from the left of the one diffusion
    layout = db.Layout()
    layout.read(str(pair / "p.gds"))
    top = layout.cell("pair")
    diff = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("diff")))).merged()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("poly"))))
    gates = sorted((diff & poly).merged().each(), key=lambda g: g.bbox().left)
    edge = diff.bbox()
    sa = (gates[3].bbox().left - edge.left) * layout.dbu
    sb = (edge.right - gates[3].bbox().right) * layout.dbu
    assert (round(sa, 3), round(sb, 3)) == (round(end + 3 * pitch, 3), round(end + 10 * pitch, 3))
    a_fingers = sorted(round(sa, 3) for gate, sa, _ in devices(pair / "lod.spice") if gate == "GA")
    assert a_fingers[0] == round(sa, 3)


def test_ports_in_schematic_order(pair):
    text = (pair / "lod.spice").read_text()
    assert ".subckt pair DA DB GA GB S SUB" in text
    assert text.startswith("* pair: Magic's extraction")


def test_unlabelled_substrate_is_ground(kit, tmp_path):
    DiffPair(kit, polarity="pmos", dummies=1).write(spice=tmp_path / "p.spice", gds=tmp_path / "p.gds", top="pp")
    annotate(kit, tmp_path / "p.gds", "pp", tmp_path / "p.spice", tmp_path / "lod.spice")
    text = (tmp_path / "lod.spice").read_text()
    assert "VSUBS" not in text
    assert re.search(r"^C\S* \S+ 0 ", text, re.MULTILINE)


def test_wire_resistance(kit, tmp_path):
    Mirror(kit, ratio="1:2", w_um=4.0, l_um=2.0, dummies=3).write(spice=tmp_path / "m.spice", gds=tmp_path / "m.gds",
                                                                  top="mm")
    annotate(kit, tmp_path / "m.gds", "mm", tmp_path / "m.spice", tmp_path / "lod.spice", rc=True)
    text = (tmp_path / "lod.spice").read_text()
    assert re.search(r"^R", text, re.MULTILINE)
    assert len(devices(tmp_path / "lod.spice")) == 12          # 6 fingers, 6 dummies


def test_configuration_reads_these_netlists():
    cells = sky130_cells()
    drawn = {**build.cells(load("sky130")), **build.sizes(load("sky130"))}
    lod = build.lod_cells(load("sky130"))
    assert {name for name, cell in drawn.items() if type(cell) in (DiffPair, Mirror)} == set(lod)
    for name, parasitics in lod.items():
        cell = cells[build.signed_name(name, drawn[name])]
        assert cell["extracted"] == f"build/sky130/lod/{name}.spice"
        assert cell.get("parasitics", "c") == parasitics


# BAD INPUT

SIM = """| units: 500000 tech: sky130A format: MIT
x GA S DA SUB s=1,1 d=1,1 l=200 w=800 x=57 y=0 sky130_fd_pr__nfet_01v8
x GB DB S SUB s=1,1 d=1,1 l=200 w=800 x=313 y=0 sky130_fd_pr__nfet_01v8
"""
NETLIST = ["X0 DA GA S SUB sky130_fd_pr__nfet_01v8 w=4 l=1",
           "X1 S.t2 GB.t0 DB.t1 SUB sky130_fd_pr__nfet_01v8 w=4 l=1"]


def test_devices_paired_in_order(tmp_path):
    (tmp_path / "a.sim").write_text(SIM)
    placed = pair_devices(read_sim(tmp_path / "a.sim"), spice_devices(NETLIST))
    assert [index for index, _ in placed] == [0, 1]
    found = [value for _, device in placed for value in (device.x_um, device.l_um, device.w_um)]
    assert found == pytest.approx([0.285, 1, 4, 1.565, 1, 4])


@pytest.mark.parametrize("netlist, match", [
    (NETLIST[::-1], "does not match"),
    (NETLIST[:1], "2 devices"),
    ([NETLIST[0], NETLIST[1].replace("w=4", "w=2")], "does not match"),
    ([NETLIST[0], "X1 S GB SUB sky130_fd_pr__nfet_01v8 w=4 l=1"], "four-terminal")])
def test_devices_that_disagree_fail(tmp_path, netlist, match):
    (tmp_path / "a.sim").write_text(SIM)
    with pytest.raises(NavapError, match=match):
        pair_devices(read_sim(tmp_path / "a.sim"), spice_devices(netlist))


@pytest.mark.parametrize("text, match", [("", "units"), (SIM.splitlines()[1] + "\n", "units"),
                                         (SIM.replace("x=313 ", ""), "cannot read")])
def test_garbled_sim_fails(tmp_path, text, match):
    (tmp_path / "a.sim").write_text(text)
    with pytest.raises(NavapError, match=match):
        read_sim(tmp_path / "a.sim")


def edges(kit, diffusion, gates):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("t")
    for box in diffusion:
        cell.shapes(layout.layer(*kit.layer("diff"))).insert(db.DBox(*box))
    for box in gates:
        cell.shapes(layout.layer(*kit.layer("poly"))).insert(db.DBox(*box))
    return Edges(kit, layout, cell)


def test_sa_sb_of_a_rectangle(kit):
    found = edges(kit, [(0, 0, 10, 4)], [(2, -0.2, 3, 4.2)])
    assert found.sa_sb(Device("m", "g", frozenset(), 1.0, 4.0, 2.0, 0.0)) == pytest.approx((2.0, 7.0))


def test_sa_sb_along_y(kit):
    found = edges(kit, [(0, 0, 4, 10)], [(-0.2, 6, 4.2, 7)])
    assert found.sa_sb(Device("m", "g", frozenset(), 1.0, 4.0, 0.0, 6.0)) == pytest.approx((6.0, 3.0))


@pytest.mark.parametrize("diffusion, gates, where, match", [
    ([(0, 0, 6, 4), (6, 2, 10, 4)], [(2, -0.2, 3, 4.2)], (2.0, 0.0), "diffusion .* is not a rectangle"),
    ([(0, 0, 10, 4), (0, 4, 2.5, 5)], [(2, -0.2, 3, 5.2)], (2.0, 0.0), "gate .* is not a rectangle"),
    ([(0, 0, 10, 4)], [(2, -0.2, 3, 4.2)], (5.0, 0.0), "no single gate"),
    ([(0, 0, 10, 4)], [(2, -0.2, 4, 4.2)], (2.0, 0.0), "not 1.0 um long")])
def test_undefined_sa_sb_fails(kit, diffusion, gates, where, match):
    found = edges(kit, diffusion, gates)
    with pytest.raises(NavapError, match=match):
        found.sa_sb(Device("m", "g", frozenset(), 1.0, 4.0, *where))


def test_missing_subcircuit_fails(tmp_path):
    (tmp_path / "s.spice").write_text(".subckt other A B\n.ends other\n")
    with pytest.raises(NavapError, match="no subcircuit"):
        schematic_ports(tmp_path / "s.spice", "pair")


def test_without_magic_fails(kit, pair, monkeypatch, tmp_path):
    monkeypatch.setattr(extract.shutil, "which", lambda name: None)
    with pytest.raises(NavapError, match="magic is not on PATH"):
        annotate(kit, pair / "p.gds", "pair", pair / "p.spice", tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("root, reason", [(None, "PDK_ROOT is not set"), ("", "PDK_ROOT is not set"),
                                          ("empty", "no Magic start-up file")])
def test_without_pdk_root_fails(kit, pair, monkeypatch, tmp_path, root, reason):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        (tmp_path / "empty").mkdir()
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / root) if root else "")
    with pytest.raises(NavapError, match=reason):
        annotate(kit, pair / "p.gds", "pair", pair / "p.spice", tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("missing", ["PDK_ROOT", "magic"])
def test_build_without_extraction_writes_nothing(monkeypatch, tmp_path, capsys, missing):
    if missing == "PDK_ROOT":
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setattr(extract.shutil, "which", lambda name: None)
    assert build.main(["--kit", "sky130", "--out", str(tmp_path / "out")]) == 1
    assert ("PDK_ROOT is not set" if missing == "PDK_ROOT" else "magic is not on PATH") in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_kit_without_magic_fails(pair, tmp_path):
    with pytest.raises(NavapError, match="no Magic set-up"):
        annotate(load("ihp-sg13g2"), pair / "p.gds", "pair", pair / "p.spice", tmp_path / "out.spice")


def test_missing_cell_fails(kit, pair, tmp_path):
    (tmp_path / "s.spice").write_text(".subckt nocell DA DB GA GB S SUB\n.ends nocell\n")
    with pytest.raises(NavapError, match="has no cell nocell"):
        annotate(kit, pair / "p.gds", "nocell", tmp_path / "s.spice", tmp_path / "out.spice")


# GATE PIECES AT RC

def test_gate_pieces_on_their_gates(tmp_path):
    (tmp_path / "a.sim").write_text(SIM)
    nodes = {"GA": (0.7, 2.0), "GB.t0": (2.0, 2.0)}
    placed = pair_devices(read_sim(tmp_path / "a.sim"), spice_devices(NETLIST), nodes)
    assert len(placed) == 2


@pytest.mark.parametrize("nodes, match", [({"GA": (0.7, 2.0), "GB.t0": (0.7, 2.0)}, "does not match"),
                                          ({"GA": (0.7, 2.0)}, "no position for gate node GB.t0")])
def test_gate_piece_elsewhere_fails(tmp_path, nodes, match):
    (tmp_path / "a.sim").write_text(SIM)
    with pytest.raises(NavapError, match=match):
        pair_devices(read_sim(tmp_path / "a.sim"), spice_devices(NETLIST), nodes)


def test_garbled_node_line_fails(tmp_path):
    (tmp_path / "a.res.ext").write_text('rnode "GB.t0" 0 0 400\n')
    with pytest.raises(NavapError, match="cannot read"):
        read_nodes(tmp_path / "a.res.ext", 0.005)


# SUBCIRCUIT HEADER

def test_ports_reordered_across_continuation():
    lines = [".subckt pair S DA", "+ DB GA GB SUB", "X0 DA GA S SUB m w=4 l=1", ".ends"]
    assert extract.with_ports(lines, "pair", ["DA", "DB", "GA", "GB", "S", "SUB"]) == [
        ".subckt pair DA DB GA GB S SUB", "X0 DA GA S SUB m w=4 l=1", ".ends"]


@pytest.mark.parametrize("lines, match", [([".subckt pair S DA DB GA GB", ".ends"], "are not the schematic's"),
                                          ([".subckt other DA DB GA GB S SUB", ".ends"], "no single subcircuit")])
def test_ports_that_differ_fail(lines, match):
    with pytest.raises(NavapError, match=match):
        extract.with_ports(lines, "pair", ["DA", "DB", "GA", "GB", "S", "SUB"])


# OFF CHANNELS

class _OneGate:
    """Edges stand-in: one gate from x = 1.0 to 1.5 um, channel along x."""
    dbu = 0.001

    def gate(self, device):
        return db.Box(1000, 0, 1500, 4000), True


DUMMY_LINES = ["X0 S.t1 SUB.t1 S.t1 SUB.t2 sky130_fd_pr__nfet_01v8 w=4 l=0.5",
               "R0 S.n1 S.t1 6.9",
               "R1 S.t1 S.n2 6.9",
               "C0 S.t1 SUB 0.1f"]
DUMMY = Device("sky130_fd_pr__nfet_01v8", "SUB", frozenset({"S"}), 0.5, 4.0, 1.0, 0.0)


def test_dummy_sides_split():
    lines = list(DUMMY_LINES)
    nodes = {"S.n1": (0.8, 2.0), "S.n2": (1.7, 2.0)}
    assert split_off_channels(lines, [(0, DUMMY)], nodes, _OneGate()) == 1
    assert lines[0].split()[1:4] == ["S.t1", "SUB.t1", "S.t1_far"]
    assert lines[1] == "R0 S.n1 S.t1 6.9"
    assert lines[2] == "R1 S.t1_far S.n2 6.9"
    assert lines[3] == "C0 S.t1 SUB 0.1f"


# the same with the near and far nodes in the other order
def test_dummy_sides_split_either_order():
    lines = list(DUMMY_LINES)
    nodes = {"S.n1": (1.7, 2.0), "S.n2": (0.8, 2.0)}
    split_off_channels(lines, [(0, DUMMY)], nodes, _OneGate())
    assert lines[1] == "R0 S.n1 S.t1_far 6.9"
    assert lines[2] == "R1 S.t1 S.n2 6.9"


def test_one_sided_dummy_kept():
    lines = list(DUMMY_LINES)
    nodes = {"S.n1": (0.8, 2.0), "S.n2": (0.9, 2.0)}
    assert split_off_channels(lines, [(0, DUMMY)], nodes, _OneGate()) == 0
    assert lines == DUMMY_LINES


def test_active_device_not_split():
    lines = ["X0 D.t1 G.t1 S.t1 SUB.t2 sky130_fd_pr__nfet_01v8 w=4 l=0.5", "R0 S.n1 S.t1 6.9", "R1 D.t1 D.n2 6.9"]
    nodes = {"S.n1": (0.8, 2.0), "D.n2": (1.7, 2.0)}
    assert split_off_channels(lines, [(0, DUMMY)], nodes, _OneGate()) == 0


@pytest.mark.parametrize("nodes, message", [
    ({"S.n1": (0.8, 2.0)}, "no position for node S.n2"),
    ({"S.n1": (0.8, 2.0), "S.n2": (1.25, 2.0)}, "centre line"),
])
def test_dummy_side_unknown_fails(nodes, message):
    with pytest.raises(NavapError, match=message):
        split_off_channels(list(DUMMY_LINES), [(0, DUMMY)], nodes, _OneGate())


@pytest.mark.parametrize("other", ["X1 S.t1 G.t1 D.t1 SUB.t3 sky130_fd_pr__nfet_01v8 w=4 l=0.5",
                                   "X1 D.t1 G.t1 D.t2 S.t1 sky130_fd_pr__nfet_01v8 w=4 l=0.5"])  # as drain, as body
def test_dummy_node_shared_fails(other):
    lines = list(DUMMY_LINES) + [other]
    with pytest.raises(NavapError, match="more than this device"):
        split_off_channels(lines, [(0, DUMMY)], {"S.n1": (0.8, 2.0), "S.n2": (1.7, 2.0)}, _OneGate())


# In the drawn PMOS 1:2 mirror every dummy has a node on each side after the split: Magic gives the
# dummy at the left diffusion edge two nodes of its own, and the split gives the other eleven theirs.
def test_no_wire_through_a_dummy(kit, tmp_path):
    Mirror(kit, ratio="1:2", w_um=4.0, l_um=2.0, polarity="pmos", dummies=6).write(
        spice=tmp_path / "m.spice", gds=tmp_path / "m.gds", top="mm")
    annotate(kit, tmp_path / "m.gds", "mm", tmp_path / "m.spice", tmp_path / "lod.spice", rc=True)
    lines = (tmp_path / "lod.spice").read_text().splitlines()
    dummies = [line.split() for line in lines if line.startswith("X") and line.split()[2].startswith("NW")]
    assert len(dummies) == 12
    assert all(words[1] != words[3] for words in dummies)
    assert sum(words[3] == f"{words[1]}_far" for words in dummies) == 11
