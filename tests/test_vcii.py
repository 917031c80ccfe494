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
    models = {kit.devices["nmos"], kit.devices["pmos"], kit.devices["capacitor"],
              kit.resistor["subckt"].format(w="0p69")}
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
    assert devices["mpa"].w == pytest.approx(unit * (size["mirror_units"] + size["y_sink_units"]))
    assert devices["mpzo"].w == pytest.approx(unit * size["z_source_units"])


def test_widths_on_grid(kit):
    for device in Vcii(kit).devices():
        for value in (device.w, device.l):
            assert abs(round(value / kit.grid_um) * kit.grid_um - value) < 1e-9, device


def test_no_sink_drops_its_devices(kit):
    names = {device.name for device in Vcii(kit, sizes=table(y_sink_units=0)).devices()}
    assert "mnsink" not in names and "mcsink" not in names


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
    {"y_sink_units": -1},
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


def test_copies_are_whole_fingers(kit):
    devices = {device.name: device for device in Vcii(kit).devices()}
    size = sizing("sky130")
    unit = devices["mpref"]
    for name, units in (("mpx1", size["mirror_units"]), ("mpzo", size["z_source_units"]),
                        ("mnsink", size["y_sink_units"]),
                        ("mfollow", size["mirror_units"] + size["y_sink_units"])):
        assert devices[name].fingers == units
    assert devices["mpx1"].w / devices["mpx1"].fingers == pytest.approx(unit.w)
    assert devices["mfollow"].w / devices["mfollow"].fingers == pytest.approx(devices["mrep"].w)
    assert " nf=5" in Vcii(kit).spice()


def test_bench_agnd_is_the_sized_level(kit):
    # the deck sets AGND as a fraction of the supply, which must land on the level the sizing is for
    bench = (Path(__file__).resolve().parents[1] / "benches/vcii.sp").read_text()
    assert ".param agnd = {vdd/3}\n" in bench
    assert Vcii(kit).agnd_v == pytest.approx(kit.supply_v / 3)
