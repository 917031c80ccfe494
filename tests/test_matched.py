import re

import klayout.db as db
import pytest

from navap.errors import KitError, NavapError
from navap.kits import load
from navap.prims.matched import DiffPair, Mirror, check_matched, stress_spread
from navap.prims.mos import DUMMY, Finger, MosRow


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


def nets(row):
    return [(f.device, f.left, f.right) for f in row.fingers if f.device != DUMMY]


# DIFFPAIR

def test_abba_units_around_own_drains(kit):
    pair = DiffPair(kit)
    assert nets(pair.row) == [("A", "S", "DA"), ("A", "DA", "S"), ("B", "S", "DB"), ("B", "DB", "S"),
                              ("B", "S", "DB"), ("B", "DB", "S"), ("A", "S", "DA"), ("A", "DA", "S")]
    assert len(pair.row._segments()) == 1          # dummies included


def test_drains_balanced(kit):
    row = DiffPair(kit).row
    columns = [f.right for f in row.fingers]
    assert columns.count("DA") == columns.count("DB") == 2
    assert row.track_nets() == ["DA", "S", "DB"]


@pytest.mark.parametrize("pattern, fingers", [("ABB", 4), ("ABBA", 6), ("ABBA", 7), ("ABBA", 0), ("ABBA", 2),
                                              ("ABBA", 4.0), ("ABBA", True), ("ABCA", 4), ("AABA", 4), ("", 0),
                                              ("abba", 4)])
def test_pattern_must_match(kit, pattern, fingers):
    with pytest.raises(NavapError):
        DiffPair(kit, pattern=pattern, fingers=fingers)


# fingers count each device's fingers, as the statement of work's command gives them
def test_fingers_per_device(kit):
    pair = DiffPair(kit, w_um=4.0, l_um=1.0, fingers=4, pattern="ABBA", dummies=2)
    devices = [f.device for f in pair.row.fingers]
    assert devices.count("A") == devices.count("B") == 4
    assert devices.count(DUMMY) == 4
    assert pair.name == "DIFFPAIR_N_W4_L1_ABBA_D2"
    assert DiffPair(kit, pattern="ABBA").fingers == 4


def test_pattern_repeats_to_the_finger_count(kit):
    pair = DiffPair(kit, fingers=8, pattern="ABBA")
    assert pair.row_pattern == "ABBAABBA"
    assert [f.device for f in pair.row.fingers if f.device != DUMMY] == [l for l in "ABBAABBA" for _ in range(2)]
    assert pair.name == "DIFFPAIR_N_W4_L1_ABBAABBA_D2"
    with pytest.raises(NavapError, match="multiple of 4, not 6"):
        DiffPair(kit, fingers=6, pattern="ABBA")


# patterns that are not common centroid, by units of two fingers around their own drain
@pytest.mark.parametrize("pattern", ["ABAB", "AABB", "ABBAAB", "BABA"])
def test_pattern_not_centroid_refused(kit, pattern):
    with pytest.raises(NavapError, match="not common centroid"):
        DiffPair(kit, pattern=pattern)


@pytest.mark.parametrize("pattern", ["ABBA", "BAAB", "ABBABAAB", "ABABBABA"])
def test_pattern_centroid_accepted(kit, pattern):
    DiffPair(kit, pattern=pattern)


# dummies count at each row end
@pytest.mark.parametrize("make", [lambda kit, n: DiffPair(kit, dummies=n), lambda kit, n: Mirror(kit, dummies=n),
                                  lambda kit, n: DiffPair(kit, dummies=n, polarity="pmos")])
@pytest.mark.parametrize("count", [0, 1, 2, 5])
def test_dummies_at_each_end(kit, make, count):
    cell = make(kit, count)
    devices = [f.device for f in cell.row.fingers]
    active = [k for k, device in enumerate(devices) if device != DUMMY]
    assert active[0] == count and len(devices) - 1 - active[-1] == count
    assert devices.count(DUMMY) == 2 * count
    assert cell.name.endswith(f"_D{count}")


# the block's pairs keep the counts that their rows were measured with
def test_default_dummies_of_the_block_pairs(kit):
    assert DiffPair(kit).dummies == 3
    assert DiffPair(kit, polarity="pmos").dummies == 6


# the default is the least count whose stress spread the kit allows, so one fewer exceeds it
@pytest.mark.parametrize("make, kind", [
    (lambda kit: DiffPair(kit, w_um=1.4, l_um=0.26), "pair"),
    (lambda kit: DiffPair(kit, w_um=2.0, l_um=0.26, polarity="pmos"), "pair"),
    (lambda kit: Mirror(kit, ratio="1:4", w_um=6.0, l_um=0.5), "mirror"),
    (lambda kit: Mirror(kit, ratio="1:2", w_um=4.0, l_um=2.0, polarity="pmos"), "mirror"),
])
def test_default_dummies_least_within_the_spread(kit, make, kind):
    cell = make(kit)
    allowed = kit.stress_spread(kind, cell.polarity)
    assert stress_spread(cell.row) <= allowed
    fewer = type(cell)(**{**_fields(cell), "dummies": cell.dummies - 1})
    assert stress_spread(fewer.row) > allowed


def _fields(cell):
    keep = ("kit", "w_um", "l_um", "polarity") + (("ratio",) if isinstance(cell, Mirror) else ("pattern", "fingers"))
    return {name: getattr(cell, name) for name in keep}


# Hand calculation: one dummy at each end of ABBA at 4 um by 1 um puts the gates at SA = 0.285 + 1.28 i um
# in a row 13.09 um long, SB = 12.09 um - SA. Per finger 1/(SA + 0.5) + 1/(SB + 0.5): A (i = 1, 2, 7, 8)
# 0.574964, 0.401570, 0.401570, 0.574964; B (i = 3 to 6) 0.334350, 0.308527, 0.308527, 0.334350; means
# 0.488267 and 0.321439.
def test_stress_spread_by_hand(kit):
    assert abs(stress_spread(DiffPair(kit, dummies=1).row) - 0.166828) < 2e-6


def test_short_shorter_pitch_takes_more_dummies(kit):
    assert DiffPair(kit, w_um=1.4, l_um=0.26).dummies > DiffPair(kit, w_um=8.0, l_um=2.0).dummies


def test_kit_without_stress_spread_refused():
    with pytest.raises(KitError, match="no stress spread"):
        load("ihp-sg13g2").stress_spread("pair", "nmos")


@pytest.mark.parametrize("count", [-1, 1.5, True, "2"])
def test_bad_dummies_refused(kit, count):
    with pytest.raises(NavapError, match="each row end"):
        DiffPair(kit, dummies=count)
    with pytest.raises(NavapError, match="each row end"):
        Mirror(kit, dummies=count)


# finger rows that are common centroid but point one device's drains one way, in both orders
@pytest.mark.parametrize("assigned, device", [
    ([("A", "S", "DA"), ("B", "S", "DB"), ("B", "DB", "S"), ("A", "S", "DA")], "A"),
    ([("A", "S", "DA"), ("B", "S", "DB"), ("B", "S", "DB"), ("A", "DA", "S")], "B"),
])
def test_drain_direction_refused(assigned, device):
    with pytest.raises(NavapError, match=f"gives {device} 0 fingers with the drain on the left and 2"):
        check_matched(assigned, {"A": "DA", "B": "DB"}, "row")


def test_balanced_row_accepted():
    check_matched([("A", "S", "DA"), ("B", "S", "DB"), ("B", "DB", "S"), ("A", "DA", "S")],
                  {"A": "DA", "B": "DB"}, "row")


def test_two_rows_refused(kit):
    with pytest.raises(NavapError, match="two-row"):
        DiffPair(kit, rows=2)


@pytest.mark.parametrize("rows", [0, -1, 1.0, True, "1"])
def test_row_count_refused(kit, rows):
    with pytest.raises(NavapError, match="rows counts the rows"):
        DiffPair(kit, rows=rows)


def test_dummies_at_both_ends(kit):
    row = DiffPair(kit, dummies=2).row
    assert [f.device for f in row.fingers[:2]] == [DUMMY, DUMMY]
    assert [f.device for f in row.fingers[-2:]] == [DUMMY, DUMMY]
    assert all((f.gate, f.left, f.right) == ("SUB", "S", "S") for f in row.fingers if f.device == DUMMY)


def test_dummy_takes_neighbours_node(kit):
    row = Mirror(kit, ratio="1:2", dummies=1).row
    assert (row.fingers[0].left, row.fingers[0].right) == (row.fingers[1].left,) * 2
    assert (row.fingers[-1].left, row.fingers[-1].right) == (row.fingers[-2].right,) * 2


@pytest.mark.parametrize("dummy", [Finger(DUMMY, "SUB", "SUB", "S"), Finger(DUMMY, "S", "S", "S"),
                                   Finger(DUMMY, "GA", "S", "S")])
def test_dummy_off_and_in_neighbours_node(kit, dummy):
    active = DiffPair(kit).row.fingers[1:-1]
    with pytest.raises(NavapError, match="dummy"):
        MosRow(kit, "nmos", 4.0, 1.0, [dummy] + active, "SUB")


@pytest.mark.parametrize("tracks", [["DA", "S"], ["DA", "S", "DB", "DB"], ["DA", "S", "DC"]])
def test_track_order_lists_every_net(kit, tracks):
    fingers = DiffPair(kit).row.fingers
    with pytest.raises(NavapError, match="track order"):
        MosRow(kit, "nmos", 4.0, 1.0, fingers, "SUB", tracks=tracks)


@pytest.mark.parametrize("make", [lambda kit: DiffPair(kit, dummies=3), lambda kit: Mirror(kit, ratio="1:2")])
def test_one_diffusion_and_equal_tracks(kit, tmp_path, make):
    make(kit).write(gds=tmp_path / "p.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "p.gds"))
    top = layout.top_cell()
    diff = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("diff")))).merged()
    met2 = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("met2")))).merged()
    assert diff.count() == 1
    assert len({(box.left, box.right) for box in (p.bbox() for p in met2.each())}) == 1


def test_device_limits(kit):
    with pytest.raises(NavapError, match="w of at least"):
        DiffPair(kit, w_um=0.3)
    with pytest.raises(NavapError, match="w of at least"):
        DiffPair(kit, l_um=0.1)
    with pytest.raises(NavapError, match="met2 tracks"):
        DiffPair(kit, w_um=0.9)
    DiffPair(kit, w_um=1.4)


@pytest.mark.parametrize("make, least", [
    (lambda kit, w: DiffPair(kit, w_um=w), 1.34),                   # DA, S, DB
    (lambda kit, w: Mirror(kit, ratio="1:2", w_um=w, l_um=1.0), 1.34),
    (lambda kit, w: Mirror(kit, ratio="2:1:1", w_um=w, l_um=1.0), 1.8),   # G, D1, D2, S
])
def test_least_width_accepted_is_drawn(kit, make, least):
    # three tracks of one via1 (0.32 um) with two met2 spaces and the 0.1 um margin
    below = round(least - kit.grid_um, 6)
    with pytest.raises(NavapError, match=f"at least {least:g} um"):
        make(kit, below)
    for w in (least, round(least + kit.grid_um, 6), round(least + 2 * kit.grid_um, 6)):
        drawing, _ = make(kit, w).build()
        assert not drawing.layout.top_cell().bbox().empty()


@pytest.mark.parametrize("make", [
    lambda kit, value: DiffPair(kit, w_um=value),
    lambda kit, value: DiffPair(kit, l_um=value),
    lambda kit, value: Mirror(kit, ratio="1:2", w_um=value),
    lambda kit, value: Mirror(kit, ratio="1:2", l_um=value),
])
def test_size_above_the_kit_bound_refused(kit, make, value=100.005):
    with pytest.raises(NavapError, match="above the largest that kit sky130 takes, 100 um"):
        make(kit, value)
    with pytest.raises(NavapError, match="must be a number, not nan"):
        make(kit, float("nan"))


@pytest.mark.parametrize("value", ["4", None, True])
def test_size_not_a_number_refused(kit, value):
    with pytest.raises(NavapError, match="numbers in um"):
        DiffPair(kit, w_um=value)


def test_counts_at_and_above_the_kit_bounds(kit):
    assert DiffPair(kit, fingers=64).fingers == 64
    with pytest.raises(NavapError, match="finger count of each device of 66 is above the largest"):
        DiffPair(kit, fingers=66)
    with pytest.raises(NavapError, match="finger count of each device of 2000000 is above"):
        DiffPair(kit, pattern="ABBA" * 500000)
    assert Mirror(kit, ratio="1:63", interdigitate=False).units == [1, 63]
    with pytest.raises(NavapError, match="unit count of a mirror ratio of 65 is above"):
        Mirror(kit, ratio="1:64")
    assert DiffPair(kit, dummies=64).dummies == 64
    with pytest.raises(NavapError, match="dummy count at each row end of 65 is above"):
        DiffPair(kit, dummies=65)


def test_default_sizes(kit):
    assert DiffPair(kit).name == "DIFFPAIR_N_W4_L1_ABBA_D3"
    assert Mirror(kit).name == "MIRROR_N_1to2_W4_L2_D7"


@pytest.mark.parametrize("ratio, polarity", [("1:2", "nmos"), ("1:3", "pmos"), ("2:1:1", "nmos")])
def test_diode_net_labelled_on_its_drain_track(kit, ratio, polarity):
    # the reference current enters at the drain track, so none runs along the gate line
    mirror = Mirror(kit, ratio=ratio, polarity=polarity)
    drawing, pins = mirror.build()
    assert [metal for metal, _ in pins["G"]] == ["met2", "met1"]
    layout = drawing.layout
    found = {}
    for metal in ("met1", "met2"):
        for shape in drawing.top.shapes(layout.layer(*kit.layer(f"{metal}_label"))).each():
            found.setdefault(shape.text.string, []).append((metal, shape.text.x * layout.dbu, shape.text.y * layout.dbu))
    (metal, x, y), = found["G"]
    track = pins["G"][0][1]
    assert metal == "met2"
    assert track[0] <= x <= track[2] and track[1] <= y <= track[3]


# MIRROR

def test_mirror_interdigitated(kit):
    mirror = Mirror(kit, ratio="1:2")
    assert mirror.order == ["O1", "O1", "R", "R", "O1", "O1"]
    assert mirror.ports() == ["G", "D1", "S", "SUB"]
    devices = [f.device for f in mirror.row.fingers if f.device != DUMMY]
    assert devices.count("R") == 2 and devices.count("O1") == 4


def balanced(mirror):
    places, ways = {}, {}
    for index, finger in enumerate(f for f in mirror.row.fingers if f.device != DUMMY):
        places.setdefault(finger.device, []).append(index)
        drain = "G" if finger.device == "R" else "D" + finger.device[1:]
        ways.setdefault(finger.device, []).append(1 if finger.left == drain else -1)
    centres = {sum(at) / len(at) for at in places.values()}
    return len(centres) == 1 and all(sum(way) == 0 for way in ways.values())


# odd ratios interleaved by finger: the larger odd group (first by name on a tie) gives one finger to each end
@pytest.mark.parametrize("ratio, order", [
    ("1:3", "O1 O1 O1 R R O1 O1 O1"),
    ("3:1", "R R R O1 O1 R R R"),
    ("1:1", "O1 R R O1"),
    ("3:5", "O1 O1 O1 R R O1 O1 R R O1 O1 R R O1 O1 O1"),
    ("1:2:3", "O2 O1 O1 O2 O2 R R O2 O2 O1 O1 O2"),
])
def test_odd_ratio_by_finger(kit, ratio, order):
    mirror = Mirror(kit, ratio=ratio)
    assert mirror.order == order.split()
    assert balanced(mirror)
    assert len(mirror.row._segments()) == 1


@pytest.mark.parametrize("ratio", ["1:2", "1:4", "2:3", "1:1:2", "2:2:4"])
def test_ratio_centroid(kit, ratio):
    assert balanced(Mirror(kit, ratio=ratio))


# two odd groups fit, three do not
@pytest.mark.parametrize("ratio", ["1:1:1", "1:3:5", "3:1:1:2"])
def test_odd_ratio_refused(kit, ratio):
    with pytest.raises(NavapError, match=f"ratio {ratio} cannot be interdigitated.*are odd"):
        Mirror(kit, ratio=ratio)


def test_plain_mirror_kept_when_asked(kit):
    mirror = Mirror(kit, ratio="1:1:1", interdigitate=False)
    assert mirror.order == "R R O1 O1 O2 O2".split()


def test_mirror_reference_is_diode(kit):
    mirror = Mirror(kit, ratio="1:2")
    assert {net for f in mirror.row.fingers if f.device == "R" for net in (f.left, f.right)} == {"G", "S"}


@pytest.mark.parametrize("ratio", ["1", "1:0", "0:2", "1:2.5", "a:b", "1::2", "-1:2", ""])
def test_ratio_garbled(kit, ratio):
    with pytest.raises(NavapError, match="ratio"):
        Mirror(kit, ratio=ratio)


# SPICE AGAINST GDS

@pytest.mark.parametrize("make", [lambda kit: DiffPair(kit), lambda kit: Mirror(kit, ratio="1:2")])
def test_gates_agree(kit, tmp_path, make):
    primitive = make(kit)
    primitive.write(spice=tmp_path / "p.spice", gds=tmp_path / "p.gds", lef=tmp_path / "p.lef")
    lines = [line for line in (tmp_path / "p.spice").read_text().splitlines() if line.startswith("xm")]
    layout = db.Layout()
    layout.read(str(tmp_path / "p.gds"))
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("poly"))))
    diff = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("diff"))))
    gates = (poly & diff).merged()
    widths = {float(re.search(r" w=([0-9.]+)", line).group(1)) for line in lines}
    lengths = {float(re.search(r" l=([0-9.]+)", line).group(1)) for line in lines}
    sizes = {(round(g.bbox().width() * layout.dbu, 3), round(g.bbox().height() * layout.dbu, 3)) for g in gates.each()}
    assert gates.count() == len(lines)
    assert sizes == {(lengths.pop(), widths.pop())}


# RING AROUND A PAIR

def test_pair_in_deep_nwell(kit, tmp_path):
    from navap.prims.guardring import Ringed
    ringed = Ringed(DiffPair(kit), "guardring_pair", dnw=True)
    ringed.write(spice=tmp_path / "r.spice", gds=tmp_path / "r.gds", lef=tmp_path / "r.lef")
    assert ".subckt guardring_pair DA DB GA GB S SUB VDD" in (tmp_path / "r.spice").read_text()
    layout = db.Layout()
    layout.read(str(tmp_path / "r.gds"))
    top = layout.top_cell()
    dnw = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("dnwell"))))
    diff = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("diff"))))
    assert dnw.count() == 1 and (diff - dnw).is_empty()
    assert (top.dbbox().left, top.dbbox().bottom) == (0, 0)


def test_every_mcon_under_met1(kit, tmp_path):
    DiffPair(kit).write(gds=tmp_path / "p.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "p.gds"))
    top = layout.top_cell()
    mcon = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("mcon"))))
    met1 = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("met1"))))
    assert not mcon.is_empty() and (mcon - met1).is_empty()


# SPICE names are case-blind, so a wrapper may not differ from the primitive in case alone
def test_top_named_as_the_primitive(kit, tmp_path):
    pair = DiffPair(kit, dummies=2)
    pair.write(spice=tmp_path / "a.spice", gds=tmp_path / "a.gds", top=pair.name)
    assert (tmp_path / "a.spice").read_text().count(".subckt") == 1
    layout = db.Layout()
    layout.read(str(tmp_path / "a.gds"))
    assert [cell.name for cell in layout.each_cell()] == [pair.name]
    with pytest.raises(NavapError, match="case-blind"):
        pair.write(spice=tmp_path / "b.spice", gds=tmp_path / "b.gds", top=pair.name.lower())
    assert sorted(path.name for path in tmp_path.iterdir()) == ["a.gds", "a.spice"]


# A column beside the dummies feeds one finger and every other column two, so the column beside the
# dummies has every other cut: 11 licon and via1 rows of 4 um fingers give 6, both ends, either polarity.
@pytest.mark.parametrize("make", [lambda kit: DiffPair(kit, dummies=1),
                                  lambda kit: Mirror(kit, ratio="1:2", polarity="pmos", dummies=1)])
def test_column_cuts_follow_the_fingers_fed(kit, tmp_path, make):
    cell = make(kit)
    cell.write(gds=tmp_path / "p.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "p.gds"))
    top = layout.top_cell()
    diff = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("diff")))).merged().bbox()
    counts = {}
    for layer in ("licon", "mcon", "via1"):
        cuts = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(layer))))
        per_column = {}
        for cut in cuts.each():
            box = cut.bbox()
            if diff.contains(box.center()) and diff.bottom <= box.bottom and box.top <= diff.top:
                per_column[box.center().x] = per_column.get(box.center().x, 0) + 1
        counts[layer] = [per_column[x] for x in sorted(per_column)]
    for layer, column in counts.items():
        # edge column, dummy, one-finger column, active columns, one-finger column, dummy, edge column
        full = column[0]
        assert column[1] == column[-2] == (full + 1) // 2, layer
        assert column[0] == column[-1] == full and set(column[2:-2]) == {full}, layer
    assert counts["licon"][0] == 11
