import re
from pathlib import Path

import pytest

from navap.blocks.vcii import PORTS, Vcii, sizing
from navap.errors import KitError, NavapError
from navap.kits import load


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


def table(**changes):
    values = {key: (list(value) if isinstance(value, tuple) else value) for key, value in sizing("sky130").items()}
    values.update(changes)
    return values


# TOPOLOGY

def test_ports_and_loop_ties(kit):
    text = Vcii(kit).spice()
    assert ".subckt vcii Y X1 X2 Z AGND IREF VDD VSS\n" in text
    assert ".subckt vcii_core Y X1 X2 Z AGND IREF VDD VSS A G ZN\n" in text
    assert "x1 Y X1 X2 Z AGND IREF VDD VSS A A Z vcii_core\n" in text


def test_only_kit_devices(kit):
    models = {kit.devices["nmos"], kit.devices["pmos"], kit.devices["pmos_lvt"], kit.devices["capacitor"]}
    body = Vcii(kit).spice().split(".ends vcii_core")[0].splitlines()[1:]
    for line in body:
        fields = line.split()
        assert fields[0].startswith("x")
        assert any(field in models for field in fields), line
        assert not re.search(r"\bm=", line)


def test_copies_match_the_y_device(kit):
    devices = {device.name: device for device in Vcii(kit).devices()}
    for copy in ("mnx1", "mnx2"):
        assert (devices[copy].w, devices[copy].l) == (devices["mny"].w, devices["mny"].l)
        assert devices[copy].nodes[1] == devices["mny"].nodes[1] == "G"
        assert devices["mc" + copy[2:]].nodes[1] == devices["mcy"].nodes[1] == "ncas"


def test_bias_units_scale_the_sources(kit):
    devices = {device.name: device for device in Vcii(kit).devices()}
    unit = devices["mpref"].w
    size = sizing("sky130")
    assert devices["mpx1"].w == pytest.approx(unit * size["mirror_units"])
    assert devices["mpy"].w == pytest.approx(unit * (size["mirror_units"] + size["follower_units"]))
    assert devices["mpzo"].w == pytest.approx(unit * size["z_source_units"])


def test_widths_on_grid(kit):
    for device in Vcii(kit).devices():
        for value in (device.w, device.l):
            assert abs(round(value / kit.grid_um) * kit.grid_um - value) < 1e-9, device


def test_follower_is_low_threshold_and_servoed(kit):
    devices = {device.name: device for device in Vcii(kit).devices()}
    follower = devices["mfollow"]
    assert follower.kind == "pmos_lvt"
    assert follower.nodes[:3] == ("A", "vb", "Y")
    # Y on the output side of the servo pair, AGND on its diode side, so the servo inverts
    assert devices["msy"].nodes[:2] == ("s1", "Y") and devices["msa"].nodes[:2] == ("s2", "AGND")
    assert devices["mps2"].nodes[:2] == ("s2", "s2") and devices["mls"].nodes[1:3] == ("s1", "vb")


# BAD INPUT

def test_unknown_kit():
    with pytest.raises(KitError):
        load("nokit")


def test_kit_without_sizing():
    with pytest.raises(NavapError, match="no VCII sizing for kit ihp-sg13g2"):
        Vcii(load("ihp-sg13g2"))


@pytest.mark.parametrize("changes", [
    {"mirror": [13.0, 0.0]},
    {"mirror": [13.0]},
    {"mirror_units": 0},
    {"mirror_units": 2.5},
    {"follower_units": -1},
    {"follower_units": 0},
    {"agnd_v": 0.0},
    {"surplus": 1},
])
def test_garbled_sizing(kit, changes):
    with pytest.raises(NavapError):
        Vcii(kit, sizes=table(**changes))


def test_missing_sizing_entry(kit):
    values = table()
    del values["z_miller"]
    with pytest.raises(NavapError, match="z_miller"):
        Vcii(kit, sizes=values)


def test_layout_views_refused_and_nothing_written(kit, tmp_path):
    cell = Vcii(kit)
    with pytest.raises(NavapError, match="not drawn"):
        cell.write(spice=tmp_path / "vcii.spice", gds=tmp_path / "vcii.gds")
    assert list(tmp_path.iterdir()) == []


def test_spice_view(kit, tmp_path):
    Vcii(kit).write(spice=tmp_path / "vcii.spice")
    text = (tmp_path / "vcii.spice").read_text()
    assert text == Vcii(kit).spice()
    assert all(port in text.splitlines()[0].split() for port in PORTS)


def test_units_are_separate_instances(kit):
    devices = {device.name: device for device in Vcii(kit).devices()}
    size = sizing("sky130")
    unit = devices["mpref"]
    for name, units in (("mpx1", size["mirror_units"]), ("mpzo", size["z_source_units"]),
                        ("mnf", size["follower_units"]),
                        ("mpy", size["mirror_units"] + size["follower_units"])):
        assert devices[name].fingers == units
    assert devices["mpx1"].w / devices["mpx1"].fingers == pytest.approx(unit.w)

    # the models bin on the instance width, so every unit is its own instance of the unit width
    text = Vcii(kit).spice()
    assert " nf=" not in text
    lines = [line for line in text.splitlines() if line.startswith("xmpx1_")]
    assert len(lines) == size["mirror_units"]
    assert all(f" w={unit.w:g} l={unit.l:g}" in line for line in lines)


@pytest.mark.parametrize("bench", ["vcii.sp", "allpass.sp", "crossing.sp", "allpass_loops.sp"])
def test_bench_agnd_is_the_sized_level(kit, bench):
    text = (Path(__file__).resolve().parents[1] / "benches" / bench).read_text()
    levels = re.findall(r"^\.param agnd = ([0-9.]+)$", text, re.M)
    assert len(levels) == 1
    assert float(levels[0]) == pytest.approx(Vcii(kit).agnd_v)
