import dataclasses
import os
from pathlib import Path
from types import SimpleNamespace

import pytest

import navap.kits as kits
from navap.errors import KitError, NavapError

KIT_NAMES = ["sky130", "ihp-sg13g2"]
KIT_DIR = Path(kits.__file__).parent


@pytest.fixture(params=KIT_NAMES)
def kit(request):
    return kits.load(request.param)


def load_text(monkeypatch, tmp_path, text):
    """Load `text` as the data of a kit called nokit."""
    (tmp_path / "nokit.toml").write_text(text)
    monkeypatch.setitem(kits.KNOWN, "nokit", "nokit.toml")
    monkeypatch.setattr(kits, "resources", SimpleNamespace(files=lambda package: tmp_path))
    return kits.load("nokit")


# LOADING

def test_names_lists_both_kits():
    assert kits.names() == sorted(KIT_NAMES)


def test_kit_loads(kit):
    assert kit.name in KIT_NAMES
    assert kit.supply_v > 0
    assert kit.dbu_um == 0.001
    assert kit.grid_um == 0.005


def test_process_folder_exists(kit):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    assert (Path(root) / kit.process).is_dir()


def test_sg13g2_values():
    kit = kits.load("ihp-sg13g2")
    assert kit.process == "ihp-sg13g2"
    assert kit.supply_v == 1.2
    assert kit.rule("cont_size") == 0.16
    assert kit.rule_name("ptap_reach") == "LU.b"
    assert kit.layer("licon") == kit.layer("cont") == (6, 0)
    assert kit.devices["capacitor"] == "cap_cmim"


# FROZEN DATA

def test_kit_fields_are_frozen(kit):
    with pytest.raises(dataclasses.FrozenInstanceError):
        kit.grid_um = 0.001


def test_kit_tables_are_frozen(kit):
    with pytest.raises(TypeError):
        kit.rules[next(iter(kit.rules))] = 1.0
    with pytest.raises(TypeError):
        kit.layers["met1"] = (0, 0)
    with pytest.raises(TypeError):
        kit.roles["met1_width"] = "nokit"
    with pytest.raises(TypeError):
        kit.corners["tt"]["process"] = "nokit"


# CONTENTS

def test_every_role_resolves_to_a_float(kit):
    for role in kit.roles:
        assert isinstance(kit.rule(role), float), role


def test_layers_are_integer_pairs(kit):
    for name, layer in kit.layers.items():
        assert isinstance(layer, tuple) and len(layer) == 2, name
        assert all(type(number) is int for number in layer), name


def test_devices_and_corners(kit):
    assert set(kit.devices) >= {"nmos", "pmos", "resistor", "capacitor"}
    assert set(kit.corners) >= {"tt", "ss", "ff"}


def test_missing_layer_and_role(kit):
    with pytest.raises(KitError, match="no layer"):
        kit.layer("nokit")
    with pytest.raises(KitError, match="no rule"):
        kit.rule("nokit")


# GRID

@pytest.mark.parametrize("value, snapped", [
    (0.0, 0.0),
    (0.15, 0.15),
    (0.151, 0.155),
    (0.154, 0.155),
    (1.2349, 1.235),
    (2.0, 2.0),
])
def test_snap_rounds_up(kit, value, snapped):
    assert kit.snap(value) == pytest.approx(snapped, abs=1e-9)
    assert kit.snap(value) >= value - 1e-9


# BAD INPUT

def test_unknown_kit_names_the_known_ones():
    with pytest.raises(KitError) as caught:
        kits.load("nokit")
    for name in KIT_NAMES:
        assert name in str(caught.value)


def test_garbled_toml_fails(monkeypatch, tmp_path):
    text = (KIT_DIR / "ihp-sg13g2.toml").read_text()
    garbled = text.replace('"Cnt.a" = 0.16', '"Cnt.a" = = 0.16', 1)
    assert garbled != text
    with pytest.raises(KitError, match="cannot read"):
        load_text(monkeypatch, tmp_path, garbled)


def test_truncated_toml_fails(monkeypatch, tmp_path):
    text = (KIT_DIR / "sky130.toml").read_text()
    with pytest.raises(KitError, match="cannot read"):
        load_text(monkeypatch, tmp_path, text[: text.index("[rules]")])


def test_role_without_rule_fails(monkeypatch, tmp_path):
    text = (KIT_DIR / "ihp-sg13g2.toml").read_text()
    broken = text.replace('cont_size = "Cnt.a"', 'cont_size = "Cnt.z"', 1)
    assert broken != text
    with pytest.raises(KitError, match="undefined rules"):
        load_text(monkeypatch, tmp_path, broken)


def test_copy_loads_unchanged(monkeypatch, tmp_path):
    original = kits.load("ihp-sg13g2")
    copy = load_text(monkeypatch, tmp_path, (KIT_DIR / "ihp-sg13g2.toml").read_text())
    assert copy.rules == original.rules
    assert copy.roles == original.roles


def test_nearest_rounds_both_ways():
    kit = kits.load("sky130")
    assert kit.nearest(0.1024) == 0.1
    assert kit.nearest(0.1026) == 0.105
    assert kit.snap(0.1001) == 0.105


# UPPER BOUNDS

def test_sky130_bounds_every_argument():
    assert sorted(kits.load("sky130").limits) == sorted(kits.LIMITS)
    assert dict(kits.load("ihp-sg13g2").limits) == {"ring_width_um": 10.0, "ring_side_um": 30000.0}


@pytest.mark.parametrize("name, at, past", [("finger_w_um", 100.0, 100.005), ("gate_l_um", 100.0, 100.005),
                                            ("fingers", 64, 65), ("capacitor_units", 400, 401)])
def test_bound_taken_and_just_past_refused(name, at, past):
    kit = kits.load("sky130")
    kit.refuse_above(name, at)
    with pytest.raises(NavapError, match="above the largest that kit sky130 takes") as caught:
        kit.refuse_above(name, past)
    assert not isinstance(caught.value, KitError)


def test_huge_whole_number_above_the_bound():
    with pytest.raises(NavapError, match="fingers? count of each device of more than 1e15 is above"):
        kits.load("sky130").refuse_above("fingers", 10 ** 400)


@pytest.mark.parametrize("value", [float("nan"), "many", None])
def test_bound_refuses_what_is_not_a_number(value):
    with pytest.raises(NavapError, match="must be a number"):
        kits.load("sky130").refuse_above("fingers", value)


def test_missing_bound_is_a_kit_error():
    with pytest.raises(KitError, match="kit ihp-sg13g2 has no upper bound for the finger width"):
        kits.load("ihp-sg13g2").refuse_above("finger_w_um", 1.0)


@pytest.mark.parametrize("line, reason", [("fingers = 64.5", "whole number"), ("fingers = true", "whole number"),
                                          ("finger_count = 64", "unknown limit"), ('fingers = "64"', "whole number")])
def test_garbled_bound_fails(monkeypatch, tmp_path, line, reason):
    text = (KIT_DIR / "sky130.toml").read_text()
    broken = text.replace("fingers = 64\n", line + "\n", 1)
    assert broken != text
    with pytest.raises(KitError, match=reason):
        load_text(monkeypatch, tmp_path, broken)


def test_bounds_for_help():
    assert kits.bounds("finger_w_um") == "100 on sky130"
    assert kits.bounds("ring_width_um") == "10 on ihp-sg13g2, 10 on sky130"


# GENERATORS GIVEN A KIT NAME

def _generators():
    from navap.blocks import Allpass, Vcii
    from navap.prims.caparray import CapArray
    from navap.prims.guardring import GuardRing, around
    from navap.prims.matched import DiffPair, Mirror
    from navap.prims.resarray import ResArray
    return [lambda kit: DiffPair(kit), lambda kit: Mirror(kit), lambda kit: ResArray(kit, 1250, "A:2s,B:2s"),
            lambda kit: CapArray(kit, 1e-13, "A:2,B:2"), lambda kit: GuardRing(kit, (0, 0, 10, 10)),
            lambda kit: around(kit, "missing.gds"), lambda kit: Allpass(kit), lambda kit: Vcii(kit)]


@pytest.mark.parametrize("index", range(8))
@pytest.mark.parametrize("given", ["sky130", None, 5])
def test_generator_refuses_what_is_not_a_kit(index, given):
    with pytest.raises(KitError, match=r"takes a kit from navap.kits.load, such as load\('sky130'\)"):
        _generators()[index](given)
