"""Writes cases.toml beside it: broken and correct layouts for the ring and dummy check.

Each case is a built cell of navap.build and a list of edits (tests/ringcases.py applies them). Run
from the repository root after a change to a generator, since each case carries the digest of the
cell that it was made from:

    PYTHONPATH=. python tests/cases/rings/make_cases.py
"""
import random
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from navap import build
from navap.checks.rings import check_file
from navap.kits import load
from navap.prims.guardring import Ringed
from navap.prims.matched import DiffPair, Mirror
from navap.prims.mos import DUMMY
from navap.prims.resarray import ResArray
from tests.ringcases import apply, base_cell, fingerprint, primitive, to_cell

SEED = 7130
OUT = Path(__file__).with_name("cases.toml")


# BASE CELLS

class Base:
    """Geometry of one built cell in top coordinates, in um."""

    def __init__(self, kit, name, folder):
        self.kit = kit
        self.name = name
        self.object = {**build.cells(kit), **build.sizes(kit)}[name]
        self.path = base_cell(kit, name, folder)
        self.layout = db.Layout()
        self.layout.read(str(self.path))
        self.cell = primitive(self.layout)
        self.trans = to_cell(self.layout, self.cell).inverted()
        self.digest = fingerprint(self.layout)

        tap = self.region("tap")
        ring = max((p for p in tap.each() if p.holes()), key=lambda p: p.area())
        self.outer = self.um(ring.bbox())
        hole = db.Polygon(list(ring.each_point_hole(0)))
        self.inner = self.um(hole.bbox())
        self.width = round(self.inner[0] - self.outer[0], 3)

        primitive_object = getattr(self.object, "primitive", self.object)
        self.mos = isinstance(primitive_object, (DiffPair, Mirror))
        if self.mos:
            self.fingers = primitive_object.row.fingers
            self.polarity = primitive_object.polarity
            self.body = primitive_object.body
            diff = self.region("diff")
            self.diff = self.um(diff.bbox())
            gates = sorted(self.region("poly").overlapping(diff).each(), key=lambda p: p.bbox().left)
            if len(gates) != len(self.fingers):
                raise ValueError(f"{name}: {len(gates)} gates for {len(self.fingers)} fingers")
            self.gates = [self.um(p.bbox()) for p in gates]
            self.stripes = [self.um((db.Region(p) & diff).bbox()) for p in gates]
        else:
            self.body = "SUB"

    def region(self, layer):
        index = self.layout.find_layer(*self.kit.layer(layer))
        return db.Region(self.cell.begin_shapes_rec(index)).transformed(self.trans).merged(True, 0)

    def shapes(self, layer):
        """Boxes of one layer of the primitive cell, shape by shape."""
        index = self.layout.find_layer(*self.kit.layer(layer))
        return [self.um((self.trans * shape.bbox())) for shape in self.cell.shapes(index).each()]

    def um(self, box):
        dbu = self.layout.dbu
        return tuple(round(v * dbu, 3) for v in (box.left, box.bottom, box.right, box.top))

    def dummies(self, end):
        """Finger indexes of one end's dummies, outermost first."""
        order = range(len(self.fingers)) if end == "left" else range(len(self.fingers) - 1, -1, -1)
        run = []
        for index in order:
            if self.fingers[index].device != DUMMY:
                break
            run.append(index)
        return run

    def head(self, index):
        """Gate contact of one finger, above or below the diffusion."""
        x1, _, x2, _ = self.stripes[index]
        centre = (x1 + x2) / 2
        for box in self.shapes("licon"):
            if abs((box[0] + box[2]) / 2 - centre) < 1e-6 and (box[1] > self.diff[3] or box[3] < self.diff[1]):
                return box
        raise ValueError(f"{self.name}: no gate contact on finger {index}")


def side_boxes(base):
    ox1, oy1, ox2, oy2 = base.outer
    x1, y1, x2, y2 = base.inner
    return {"bottom": (ox1, oy1, ox2, y1), "top": (ox1, y2, ox2, oy2),
            "left": (ox1, y1, x1, y2), "right": (x2, y1, ox2, y2)}


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def grown(box, by):
    return (round(box[0] - by, 3), round(box[1] - by, 3), round(box[2] + by, 3), round(box[3] + by, 3))


# CASES

def make(kit, folder, rng):
    # the statement's pair comes from the same generator as diffpair_abba and is left out of the draw
    names = sorted(name for name, cell in {**build.cells(kit), **build.sizes(kit)}.items()
                   if isinstance(cell, (DiffPair, Mirror, ResArray, Ringed)) and name not in build.AS_DRAWN)
    bases = {}

    def base(name):
        if name not in bases:
            bases[name] = Base(kit, name, folder)
        return bases[name]

    def pick(test):
        return base(rng.choice([name for name in names if test(base(name))]))

    def mos(polarity=None, plain=False):
        return pick(lambda b: b.mos and (polarity is None or b.polarity == polarity)
                    and not (plain and isinstance(b.object, Ringed)))

    def end_dummy():
        """A MOS cell, one of its row ends and the outermost dummy there."""
        chosen = mos()
        end = rng.choice(["left", "right"])
        return chosen, end, chosen.dummies(end)[0]

    cases = []

    def case(name, about, chosen, edits, expect):
        cases.append({"name": name, "about": about, "base": chosen.name, "digest": chosen.digest,
                      "edit": edits, "expect": expect})

    def fails(chosen, reason):
        return [{"cell": chosen.cell.name, "verdict": "FAIL", "reason": reason}]

    # RING SHAPE
    chosen = pick(lambda b: True)
    corner = rng.choice(["lower left", "lower right", "upper left", "upper right"])
    ox1, oy1, ox2, oy2 = chosen.outer
    w = chosen.width
    x = ox1 if "left" in corner else ox2 - w
    y = oy1 if "lower" in corner else oy2 - w
    case("ring_corner_point", f"the {corner} {w} um corner square of tap and licon removed, so two sides "
         "meet at a single point", chosen,
         [{"op": "cut", "layers": ["tap", "licon"], "box": [x, y, round(x + w, 3), round(y + w, 3)]}],
         fails(chosen, "tap ring is open"))

    chosen = pick(lambda b: True)
    side = rng.choice(["bottom", "top", "left", "right"])
    x1, y1, x2, y2 = side_boxes(chosen)[side]
    inner = chosen.inner
    if side in ("bottom", "top"):
        centre = snap(rng.uniform(inner[0] + 1.0, inner[2] - 1.0))
        gap = (round(centre - 0.25, 3), y1, round(centre + 0.25, 3), y2)
        middle = snap((y1 + y2) / 2)
        sliver = (gap[0], middle, gap[2], round(middle + 0.005, 3))
    else:
        centre = snap(rng.uniform(inner[1] + 1.0, inner[3] - 1.0))
        gap = (x1, round(centre - 0.25, 3), x2, round(centre + 0.25, 3))
        middle = snap((x1 + x2) / 2)
        sliver = (middle, gap[1], round(middle + 0.005, 3), gap[3])
    case("ring_sliver", f"a 0.5 um gap in the {side} side of the tap ring, bridged by a 0.005 um sliver of tap",
         chosen, [{"op": "cut", "layers": ["tap", "licon"], "box": list(gap)},
                  {"op": "add", "layer": "tap", "box": list(sliver)}],
         fails(chosen, "tap ring is open"))

    # RING LAYERS
    chosen = pick(lambda b: True)
    case("ring_no_li", "the li of the tap ring deleted, the dummy straps kept", chosen,
         [{"op": "drop", "layer": "li", "box": list(chosen.outer)}],
         fails(chosen, "li does not close over the tap ring"))

    chosen = pick(lambda b: True)
    side = rng.choice(["bottom", "top", "left", "right"])
    case("ring_side_no_mcon_met1", f"no mcon and no met1 along the {side} side of the tap ring", chosen,
         [{"op": "cut", "layers": ["mcon", "met1"], "box": list(side_boxes(chosen)[side])}],
         fails(chosen, "met1 does not close over the tap ring"))

    grow = kit.rule("implant_tap_enclosure")
    chosen = mos("nmos")
    case("ring_no_implant", "the psdm of a p-tap ring deleted", chosen,
         [{"op": "drop", "layer": "psdm", "box": list(grown(chosen.outer, grow))}],
         fails(chosen, "has no implant"))

    chosen = mos("nmos")
    case("ring_nsdm_on_ptap", "nsdm instead of psdm on the p-tap ring of an NMOS row", chosen,
         [{"op": "swap", "from": "psdm", "to": "nsdm", "box": list(grown(chosen.outer, grow))}],
         fails(chosen, "the devices need a p-tap ring"))

    chosen = mos("pmos")
    case("ring_psdm_on_ntap", "psdm instead of nsdm on the n-tap ring of a PMOS row", chosen,
         [{"op": "swap", "from": "nsdm", "to": "psdm", "box": list(grown(chosen.outer, grow))}],
         fails(chosen, "the devices need an n-tap ring"))

    chosen = mos("pmos", plain=True)
    case("pmos_no_nwell", "the n-well of a PMOS row deleted", chosen,
         [{"op": "cut", "layers": ["nwell"], "box": list(grown(chosen.outer, 5.0))}],
         fails(chosen, "p+ diffusion outside n-well"))

    chosen = pick(lambda b: True)
    case("ring_unlabelled", f"the label {chosen.body} of the ring net deleted, so the ring reaches no labelled net",
         chosen, [{"op": "unlabel", "text": chosen.body}],
         fails(chosen, "reaches no labelled net"))

    # DUMMIES
    chosen, end, index = end_dummy()
    head = chosen.head(index)
    enclosure = kit.rule("met1_mcon_enclosure")
    tracks = [box for box in chosen.shapes("met1")
              if box[1] <= head[1] - enclosure + 1e-6 and box[3] >= head[3] + enclosure - 1e-6
              and box != chosen.outer]
    track = min(tracks, key=lambda box: min(abs(box[0] - head[2]), abs(box[2] - head[0])))
    bridge = (round(min(head[0] - enclosure, track[2]), 3), track[1],
              round(max(head[2] + enclosure, track[0]), 3), track[3])
    case("dummy_gate_on_signal", f"the gate of the outermost {end} dummy joined to the gate track beside it "
         "as well as to the ring, so it is not held at the off level", chosen,
         [{"op": "add", "layer": "mcon", "box": list(head)}, {"op": "add", "layer": "met1", "box": list(bridge)}],
         fails(chosen, "the ring net joins the labels"))

    chosen, end, index = end_dummy()
    x1, _, x2, _ = chosen.stripes[index]
    d1, dy1, d2, dy2 = chosen.diff
    column = (round(d1 - 0.01, 3), dy1, x1, dy2) if end == "left" else (x2, dy1, round(d2 + 0.01, 3), dy2)
    case("dummy_sd_floating", f"the contacts of the outer diffusion of the {end} end dummy deleted, so its "
         "source or drain is tied to nothing", chosen,
         [{"op": "cut", "layers": ["licon"], "box": list(column)}],
         fails(chosen, "has a source or drain tied to nothing"))

    chosen, end, index = end_dummy()
    x1, _, x2, _ = chosen.stripes[index]
    d1, dy1, d2, dy2 = chosen.diff
    trim = max(0.05, snap(0.25 * (x2 - x1)))
    cut = (round(x2 - trim, 3), round(dy1 - 0.5, 3), x2, round(dy2 + 0.1, 3))
    case("dummy_short", f"the {end} end dummy {trim} um shorter than the active fingers", chosen,
         [{"op": "cut", "layers": ["poly"], "box": list(cut)}],
         fails(chosen, "long against"))

    chosen, end, index = end_dummy()
    x1, _, x2, _ = chosen.stripes[index]
    d1, dy1, d2, dy2 = chosen.diff
    trim = snap(0.25 * (dy2 - dy1))
    case("dummy_narrow", f"the diffusion under the {end} end dummy {trim} um narrower than under the active "
         "fingers", chosen,
         [{"op": "cut", "layers": ["diff"], "box": [x1, round(dy2 - trim, 3), x2, round(dy2 + 0.01, 3)]}],
         fails(chosen, "spans y"))

    chosen, end, index = end_dummy()
    gx1, gy1, gx2, gy2 = chosen.gates[index]
    head = chosen.head(index)
    area = (round(min(gx1, head[0] - 0.08) - 0.001, 3), round(chosen.diff[1] - 1.0, 3),
            round(max(gx2, head[2] + 0.08) + 0.001, 3), round(chosen.inner[3] - 0.001, 3))
    case("dummy_off_row", f"the {end} end dummy's gate with its contact moved 0.6 um up, off the row", chosen,
         [{"op": "move", "layers": ["poly", "licon", "li"], "box": list(area), "dy": 0.6}],
         fails(chosen, "spans y"))

    chosen, end, index = end_dummy()
    x1, _, x2, _ = chosen.stripes[index]
    d1, dy1, d2, dy2 = chosen.diff
    cut = (round(d1 - 0.01, 3), round(dy1 - 0.01, 3), x2, round(dy2 + 0.01, 3)) if end == "left" else \
        (x1, round(dy1 - 0.01, 3), round(d2 + 0.01, 3), round(dy2 + 0.01, 3))
    case("poly_touching_diffusion", f"the diffusion of the {end} end dummy cut back to the dummy's inner "
         "edge, so its poly only touches the diffusion", chosen,
         [{"op": "cut", "layers": ["diff"], "box": list(cut)}],
         fails(chosen, "poly touches the diffusion edge"))

    chosen = mos()
    end = rng.choice(["left", "right"])
    last = chosen.dummies(end)[-1]
    neighbour = last + 1 if end == "left" else last - 1
    edges = sorted([chosen.stripes[last][0], chosen.stripes[last][2],
                    chosen.stripes[neighbour][0], chosen.stripes[neighbour][2]])
    centre = snap((edges[1] + edges[2]) / 2)
    half = kit.rule("tap_space") / 2
    slot = (round(centre - half, 3), round(chosen.diff[1] - 0.01, 3), round(centre + half, 3),
            round(chosen.diff[3] + 0.01, 3))
    case("dummy_own_diffusion", f"a slot in the diffusion between the {end} end dummies and the active "
         "fingers, so the dummies do not share the diffusion of their row", chosen,
         [{"op": "cut", "layers": ["diff"], "box": list(slot)}],
         fails(chosen, "does not share the diffusion of its row"))

    # CELL NAMES
    chosen = mos(plain=True)
    other = mos(plain=True)
    shift = round(chosen.outer[2] + 10.0 - other.outer[0], 3)
    case("unknown_name", "a good primitive and a copy of another whose ring is deleted, named CMIRROR_1to2, "
         "a name of no primitive kind", chosen,
         [{"op": "merge", "base": other.name, "rename": "CMIRROR_1to2", "dx": shift},
          {"op": "cut", "cell": "CMIRROR_1to2", "layers": ["tap"],
           "box": list(grown((other.outer[0] + shift, other.outer[1], other.outer[2] + shift, other.outer[3]),
                             1.0))}],
         [{"cell": "CMIRROR_1to2", "verdict": "FAIL", "reason": "draws MOS gates outside any cell"},
          {"cell": chosen.cell.name, "verdict": "PASS", "reason": ""}])

    chosen = mos(plain=True)
    original = chosen.cell.name
    renamed = rng.choice([original.capitalize(), original.replace("_", "-", 1), original.replace("_", "", 1)])
    prefix = original.split("_")[0] + "_"
    case("lookalike_name", f"the primitive renamed {renamed}, which starts like {prefix} without being one",
         chosen, [{"op": "rename", "to": renamed}],
         [{"cell": renamed, "verdict": "FAIL", "reason": f"the name starts like {prefix}"},
          {"cell": chosen.name, "verdict": "FAIL", "reason": f"the name starts like {prefix}"}])

    # CORRECT LAYOUTS
    chosen = mos("nmos", plain=True)
    pitch = round(chosen.outer[3] - chosen.outer[1] - chosen.width, 3)
    case("shared_bar", "two rows whose rings share the middle tap bar, one tap polygon with two holes", chosen,
         [{"op": "repeat", "dy": pitch}],
         [{"cell": chosen.cell.name, "verdict": "PASS", "reason": ""}])

    chosen = mos()
    case("shared_diffusion_dummy", "dummies in shared diffusion, source and drain on the neighbour's node and "
         "gate on the ring net, as built", chosen, [],
         [{"cell": chosen.cell.name, "verdict": "PASS", "reason": ""}])
    return cases


# TOML

def value(item):
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, float):
        return f"{item:.3f}"
    if isinstance(item, int):
        return str(item)
    if isinstance(item, (list, tuple)):
        return "[" + ", ".join(value(v) for v in item) + "]"
    if isinstance(item, dict):
        return "{ " + ", ".join(f"{key} = {value(v)}" for key, v in item.items()) + " }"
    raise TypeError(f"cannot write {item!r}")


def write(cases, path):
    lines = [f"# Generated by make_cases.py beside this file (seed {SEED}); edit the generator, not this file.", ""]
    for entry in cases:
        lines.append("[[case]]")
        for key in ("name", "about", "base", "digest"):
            lines.append(f"{key} = {value(entry[key])}")
        lines.append("edit = [" + "".join(f"\n    {value(step)}," for step in entry["edit"])
                     + ("\n]" if entry["edit"] else "]"))
        lines.append("expect = [" + "".join(f"\n    {value(step)}," for step in entry["expect"]) + "\n]")
        lines.append("")
    path.write_text("\n".join(lines))


def main():
    kit = load("sky130")
    rng = random.Random(SEED)
    with tempfile.TemporaryDirectory() as folder:
        cases = make(kit, folder, rng)
        write(cases, OUT)
        print(f"wrote {len(cases)} cases to {OUT}")

        # trial of every case on the check as it stands
        for entry in cases:
            layout = db.Layout()
            layout.read(str(base_cell(kit, entry["base"], folder)))
            apply(kit, layout, entry["edit"], folder)
            path = Path(folder) / f"{entry['name']}.gds"
            layout.write(str(path))
            try:
                lines = [finding.line() for finding in check_file(kit, path)]
            except Exception as err:
                lines = [f"error: {err}"]
            print(f"{entry['name']} ({entry['base']}):")
            for line in lines:
                print(f"    {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
