import re

import klayout.db as db
import pytest

from navap.errors import NavapError
from navap.kits import load
from navap.prims.resarray import (MIN_BODY_UM2, SQUARES_SLACK, TRACK_WIDTH, ResArray, centroid_pattern,
                                  parse_groups)


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


# GROUP PARSER

def test_groups_read():
    assert parse_groups("R1:4s,R2:2s") == [("R1", 4), ("R2", 2)]
    assert parse_groups(" R1:4s , R2:2s ") == [("R1", 4), ("R2", 2)]


@pytest.mark.parametrize("text", ["", "R1", "R1:4", "R1:4x", "R1:s", "1R:4s", "R1:4s,", "R1:4s;R2:2s",
                                  "R1:-2s", "R1:2.5s", "R1:4s,R1:2s", "R1:4s,r1:2s", "R1:0s", "SUB:2s", None])
def test_groups_garbled(text):
    with pytest.raises(NavapError):
        parse_groups(text)


# CENTROID PATTERN

@pytest.mark.parametrize("groups", [[("R1", 4), ("R2", 2)], [("A", 2), ("B", 2)], [("A", 3), ("B", 2)],
                                    [("A", 6), ("B", 4), ("C", 2)], [("A", 1)]])
def test_centroid_symmetric(groups):
    row = centroid_pattern(groups)
    assert row == row[::-1]
    for name, count in groups:
        places = [i for i, g in enumerate(row) if g == name]
        assert len(places) == count
        assert sum(places) / count == pytest.approx((len(row) - 1) / 2)


def test_centroid_order_free():
    assert centroid_pattern([("R1", 4), ("R2", 2)]) == centroid_pattern([("R2", 2), ("R1", 4)])
    assert centroid_pattern([("A", 2), ("B", 4), ("C", 2)]) == centroid_pattern([("C", 2), ("A", 2), ("B", 4)])


def test_centroid_r1r2():
    assert centroid_pattern([("R1", 4), ("R2", 2)]) == ["R1", "R2", "R1", "R1", "R2", "R1"]


def test_centroid_two_odd_groups():
    with pytest.raises(NavapError, match="odd"):
        centroid_pattern([("A", 3), ("B", 1)])


# UNIT SIZING

def test_unit_body_area(kit):
    array = ResArray(kit, 1250, "R1:4s,R2:2s")
    assert array.strips * array.strip_w_um * array.strip_l_um >= MIN_BODY_UM2


def test_body_area_limit(kit):
    # single strips of 6.1 and 6.25 kOhm have 99.1 and 101.6 um2 of body
    with pytest.raises(NavapError, match="um2 of body"):
        ResArray(kit, 6100, "R1:1s", strips=1)
    ResArray(kit, 6250, "R1:1s", strips=1)


@pytest.mark.parametrize("unit, strips", [(0, 5), (-1250, 5), ("abc", 5), (50, 5), (1250, 0), (400e3, 5)])
def test_unit_cannot_be_drawn(kit, unit, strips):
    with pytest.raises(NavapError):
        ResArray(kit, unit, "R1:4s", strips=strips)


def test_unit_below_the_heads_named_as_given(kit):
    # 10 Ohm in 5 parallel strips asks 50 Ohm of each strip, less than its two heads
    with pytest.raises(NavapError, match=r"^a 10 Ohm unit of 5 parallel strips: 50 Ohm is below the two heads"):
        ResArray(kit, 10, "R1:4s", strips=5)


@pytest.mark.parametrize("groups, strips, past", [("R1:32s,R2:32s", 16, None), ("R1:33s,R2:32s", 16, "unit count"),
                                                  ("R1:65s", 16, "unit count"), ("R1:32s,R2:32s", 17, "strip count")])
def test_counts_at_and_above_the_kit_bounds(kit, groups, strips, past):
    if past:
        with pytest.raises(NavapError, match=f"{past} of a resistor .* is above the largest that kit sky130 takes"):
            ResArray(kit, 50, groups, strips=strips)
    else:
        assert len(ResArray(kit, 50, groups, strips=strips).pattern) == 66


@pytest.mark.parametrize("strips", [True, 2.0, "5"])
def test_strips_not_a_count(kit, strips):
    with pytest.raises(NavapError, match="positive whole number"):
        ResArray(kit, 1250, "R1:4s", strips=strips)


def test_dummies_at_row_ends(kit):
    array = ResArray(kit, 1250, "R1:4s,R2:2s")
    assert array.pattern[0] == array.pattern[-1] == "dummy"
    assert array.connections()[0] == array.connections()[-1] == ("SUB", "SUB")


def test_series_chains(kit):
    array = ResArray(kit, 1250, "R1:4s,R2:2s")
    for name, count in array.group_list:
        nets = [pair for pair, group in zip(array.connections(), array.pattern) if group == name]
        ends = [net for pair in nets for net in pair]
        assert ends.count(f"{name}P") == 1 and ends.count(f"{name}N") == 1
        inner = [net for net in ends if net not in (f"{name}P", f"{name}N")]
        assert sorted(set(inner)) == [f"{name}_{k}" for k in range(1, count)]
        assert all(inner.count(net) == 2 for net in set(inner))


# SPICE AGAINST GDS

def test_spice_and_gds_agree(kit, tmp_path):
    array = ResArray(kit, 1250, "R1:4s,R2:2s")
    spice, gds = tmp_path / "a.spice", tmp_path / "a.gds"
    array.write(spice=spice, gds=gds)

    lines = [line for line in spice.read_text().splitlines() if line.startswith("xr")]
    lengths = {float(re.search(r"l=([0-9.]+)", line).group(1)) for line in lines}
    widths = {re.search(r"res_xhigh_po_(\w+)", line).group(1) for line in lines}

    layout = db.Layout()
    layout.read(str(gds))
    bodies = list(db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit.layer("polyres")))).each())
    sizes = {(round(p.bbox().width() * layout.dbu, 3), round(p.bbox().height() * layout.dbu, 3)) for p in bodies}

    assert len(bodies) == len(lines) == len(array.pattern) * array.strips
    assert sizes == {(5.73, lengths.pop())}
    assert widths == {"5p73"}


def test_gds_at_origin(kit, tmp_path):
    array = ResArray(kit, 1250, "R1:4s,R2:2s")
    array.write(gds=tmp_path / "a.gds", lef=tmp_path / "a.lef", top="rarray")
    layout = db.Layout()
    layout.read(str(tmp_path / "a.gds"))
    box = layout.top_cell().dbbox()
    assert (box.left, box.bottom) == (0, 0)
    assert f"SIZE {box.right:.3f} BY {box.top:.3f}" in (tmp_path / "a.lef").read_text()


def test_strip_length_limit(kit):
    # five strips of 17.5 and 17.6 kOhm units are 249.4 and 250.8 um long
    ResArray(kit, 17500, "R1:1s")
    with pytest.raises(NavapError, match="strips .* long"):
        ResArray(kit, 17600, "R1:1s")


# WIRE BALANCE

def per_unit(array, widths=None):
    squares = array.wire_squares(widths)
    return {name: squares[name] / count for name, count in array.group_list}


@pytest.mark.parametrize("groups, centroid", [("R1:4s,R2:2s", True), ("R2:2s,R1:4s", True),
                                              ("A:6s,B:4s,C:2s", True), ("C:2s,B:4s,A:6s", True),
                                              ("A:3s,B:2s", True), ("B:2s,A:3s", True),
                                              ("R1:4s,R2:2s", False), ("R2:2s,R1:4s", False)])
def test_equal_squares_per_unit(kit, groups, centroid):
    array = ResArray(kit, 1250, groups, centroid=centroid)
    widths = array.track_widths()
    values = per_unit(array)
    assert max(values.values()) - min(values.values()) <= SQUARES_SLACK
    assert min(widths.values()) == TRACK_WIDTH
    assert all(round(width / kit.grid_um, 6).is_integer() for width in widths.values())


def test_listing_order_free(kit):
    for first, second in (("R1:4s,R2:2s", "R2:2s,R1:4s"), ("A:6s,B:4s,C:2s", "B:4s,C:2s,A:6s")):
        assert ResArray(kit, 1250, first).track_widths() == ResArray(kit, 1250, second).track_widths()


def test_r1_r2_wiring(kit):
    # R2 spans three pitches on the second top track, R1 five pitches in three junctions on the first
    array = ResArray(kit, 1250, "R1:4s,R2:2s")
    assert array.track_widths() == {"R1": 0.8, "R2": 0.99}
    squares = array.wire_squares()
    assert squares["R1"] == pytest.approx(2 * squares["R2"], abs=2 * SQUARES_SLACK)


def test_old_wiring_unbalanced(kit):
    array = ResArray(kit, 1250, "R1:4s,R2:2s")
    values = per_unit(array, {"R1": TRACK_WIDTH, "R2": TRACK_WIDTH})
    assert values["R2"] - values["R1"] == pytest.approx(11.2, abs=0.1)


@pytest.mark.parametrize("past", [0.98, 1.02])
def test_squares_just_past_slack(kit, past):
    array = ResArray(kit, 1250, "R1:4s,R2:2s")
    widths = array.track_widths()

    # R2 squares per unit are a + b / width, since its track is the outermost
    narrow = dict(widths, R2=0.9)
    b = (per_unit(array, narrow)["R2"] - per_unit(array)["R2"]) / (1 / 0.9 - 1 / widths["R2"])
    a = per_unit(array)["R2"] - b / widths["R2"]
    excess = past * SQUARES_SLACK + per_unit(array)["R1"]
    wiring = dict(widths, R2=b / (excess - a))

    values = per_unit(array, wiring)
    assert values["R2"] - values["R1"] == pytest.approx(past * SQUARES_SLACK)
    assert (array.wire_spread(wiring) > SQUARES_SLACK) == (past > 1)


@pytest.mark.parametrize("groups, single", [("A:4s,B:1s", "B"), ("R1:2s,R2:1s", "R2"), ("R2:1s,R1:2s", "R2")])
def test_single_unit_group_refused(kit, groups, single, tmp_path):
    array = ResArray(kit, 1250, groups)
    with pytest.raises(NavapError, match=f"^group {single} of one unit has no junction"):
        array.write(spice=tmp_path / "a.spice", gds=tmp_path / "a.gds", lef=tmp_path / "a.lef")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("groups", ["A:1s", "A:1s,B:1s"])
def test_single_unit_groups_alone(kit, groups):
    assert ResArray(kit, 1250, groups, centroid=False).wire_spread() <= SQUARES_SLACK


def test_drawn_tracks_and_vias(kit, tmp_path):
    array = ResArray(kit, 1250, "R1:4s,R2:2s")
    array.write(gds=tmp_path / "a.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "a.gds"))
    shapes = lambda name: db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit.layer(name))))

    heights = {round(p.bbox().height() * layout.dbu, 3) for p in shapes("met2").merged().each()}
    assert heights == {TRACK_WIDTH, 0.99}

    # one via window per head, all alike
    cuts = shapes("via1")
    windows = list(cuts.sized(100).merged().each())
    counts = {len(list((cuts & db.Region(window)).each())) for window in windows}
    assert len(windows) == 2 * 6
    assert counts == {4}
