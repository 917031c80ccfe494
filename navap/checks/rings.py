import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from navap import kits
from navap.errors import NavapError
from navap.layout import read_gds

KINDS = ("DIFFPAIR_", "MIRROR_", "RESARRAY_", "CAPARRAY_")
MOS = ("DIFFPAIR_", "MIRROR_")

# CONNECTIVITY STACK
CONDUCTORS = ("tap", "poly", "diff", "li", "met1", "met2")
CUTS = (
    ("licon", ("tap", "poly", "diff", "li")),
    ("mcon", ("li", "met1")),
    ("via1", ("met1", "met2")),
)

# The MiM top plate is reached from met4 through via3, and a via3 beside the
# capacitor joins met3 to met4, so via3 is split at capm before it is connected.
CAP_CONDUCTORS = ("met3", "met4", "capm")
CAP_CUTS = (
    ("via2", ("met2", "met3")),
    ("via3_metal", ("met3", "met4")),
    ("via3_cap", ("capm", "met4")),
)

BASE_LAYERS = ("tap", "diff", "poly", "licon", "li", "mcon", "met1", "via1", "met2")
KIND_LAYERS = {
    "DIFFPAIR_": (),
    "MIRROR_": (),
    "RESARRAY_": ("polyres",),
    "CAPARRAY_": ("capm", "via2", "met3", "via3", "met4"),
}


class CheckError(NavapError):
    """A file or kit that the check cannot work on."""


@dataclass
class Finding:
    cell: str
    reasons: list

    @property
    def passed(self):
        return not self.reasons

    def line(self):
        return f"PASS {self.cell}" if self.passed else f"FAIL {self.cell}: {'; '.join(self.reasons)}"


def kind_of(name):
    for prefix in KINDS:
        if name.startswith(prefix):
            return prefix
    return None


def kit_layers(kit):
    """GDS layer of every base layer; raises when the kit lacks one."""
    missing = [name for name in BASE_LAYERS if name not in kit.layers]
    if missing:
        raise CheckError(f"kit {kit.name} has no layer {', '.join(repr(n) for n in missing)}, "
                         "which the ring check needs")
    if kit.layer("tap") == kit.layer("diff"):
        layer, datatype = kit.layer("tap")
        raise CheckError(f"kit {kit.name} draws tap and diff on the same layer ({layer}/{datatype}), "
                         "so the ring cannot be told from the devices")
    return {name: kit.layer(name) for name in BASE_LAYERS}


def read(path):
    try:
        return read_gds(path)
    except NavapError as err:
        raise CheckError(str(err)) from None


def check_file(kit, path):
    """Findings for every primitive cell of one GDS file."""
    kit_layers(kit)
    layout = read(path)
    cells = [cell for cell in layout.each_cell() if kind_of(cell.name)]
    if not cells:
        raise CheckError(f"{path} holds no primitive cell (no cell name starts with {', '.join(KINDS)})")
    return [check_cell(kit, layout, cell) for cell in sorted(cells, key=lambda c: c.name)]


# ONE CELL

class Shapes:
    """Flat, merged regions of one cell by kit layer name."""

    def __init__(self, kit, layout, cell):
        self.kit = kit
        self.layout = layout
        self.cell = cell
        self._regions = {}

    def __getitem__(self, name):
        if name not in self._regions:
            index = self.layout.find_layer(*self.kit.layer(name))
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self._regions[name] = region.merged()
        return self._regions[name]

    def um(self, box):
        dbu = self.layout.dbu
        return f"{box.left * dbu:.3f}, {box.bottom * dbu:.3f} to {box.right * dbu:.3f}, {box.top * dbu:.3f} um"


def check_cell(kit, layout, cell):
    kind = kind_of(cell.name)
    missing = [name for name in KIND_LAYERS[kind] if name not in kit.layers]
    if missing:
        return Finding(cell.name, [f"kit {kit.name} has no layer {', '.join(repr(n) for n in missing)}, "
                                   f"which {kind} cells need"])
    shapes = Shapes(kit, layout, cell)

    # DEVICES
    if kind == "CAPARRAY_":
        devices = shapes["capm"]
        elements = list(shapes["capm"].each())
        empty = "no capm shapes"
    else:
        devices = (shapes["poly"] + shapes["diff"]).merged()
        poly = shapes["poly"]
        elements = list((poly.interacting(shapes["diff"]) if kind in MOS else poly).each())
        empty = "no MOS gates (poly over diff)" if kind in MOS else "no poly shapes"
    if devices.is_empty() or not elements:
        return Finding(cell.name, [empty])

    # RING
    reasons = []
    ring, reason = find_ring(shapes, devices)
    if reason:
        reasons.append(reason)

    # END DUMMIES
    tied = tied_elements(shapes, kind, ring, elements)
    for number, row in enumerate(rows(elements), start=1):
        left = min(row, key=lambda e: (e.bbox().left, e.bbox().bottom))
        right = max(row, key=lambda e: (e.bbox().right, -e.bbox().bottom))
        for end, element in (("left", left), ("right", right)):
            if not tied[id(element)]:
                reasons.append(f"row {number} has no tied dummy at the {end} end "
                               f"(shape at {shapes.um(element.bbox())})")
    return Finding(cell.name, reasons)


# RING

def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def enclosing(tap, devices):
    """Tap polygon with a hole that holds every device shape, or None."""
    for polygon in tap.each():
        for hole in holes(polygon):
            if (devices - db.Region(hole)).is_empty():
                return polygon
    return None


def find_ring(shapes, devices):
    """(ring polygon or None, failure reason or None)."""
    tap = shapes["tap"]
    if tap.is_empty():
        return None, "no tap ring"
    ring = enclosing(tap, devices)
    if ring is not None:
        return ring, None

    closed = [polygon for polygon in tap.each() if polygon.holes()]
    if closed:
        ring = max(closed, key=lambda p: p.area())
        hole = db.Region()
        for piece in holes(ring):
            hole.insert(piece)
        outside = (devices - hole).merged()
        where = "; ".join(shapes.um(p.bbox()) for p in list(outside.each())[:3])
        return ring, f"device outside the ring ({where})"

    ring = max(tap.each(), key=lambda p: p.bbox().area())
    gaps = find_gaps(tap, devices)
    if gaps:
        return ring, f"tap ring is open (gap at {'; '.join(shapes.um(g) for g in gaps)})"
    mouths = find_mouths(tap, devices)
    if mouths:
        return ring, f"tap ring is open (opening along {'; '.join(shapes.um(m) for m in mouths)})"
    return ring, "tap ring is open (no tap surrounds the devices)"


def find_gaps(tap, devices):
    """Boxes that would close an open ring around the devices.

    The tap is closed morphologically with a growing distance until it holds
    the devices. Only the filled pieces that the hole needs are gaps, and any
    other filled notch is left out. A gap at a corner, or one as wide as the
    hole, never closes this way.
    """
    span = max(tap.bbox().width(), tap.bbox().height())
    distance = 100
    while distance < span:
        closed = tap.sized(distance).sized(-distance).merged()
        if enclosing(closed, devices) is not None:
            filled = list((closed - tap).merged().each())
            gaps = [piece.bbox() for piece in filled
                    if enclosing((closed - db.Region(piece)).merged(), devices) is None]
            return gaps or [piece.bbox() for piece in filled]
        distance *= 2
    return []


def find_mouths(tap, devices):
    """Stretches of the tap bounding box where the space around the devices reaches outside."""
    frame = db.Region(tap.bbox())
    inside = (frame - tap).merged().interacting(devices)
    mouths = (inside.edges() & frame.edges()).merged()
    return [edge.bbox() for edge in mouths.each()]


# CONNECTIVITY

def tied_elements(shapes, kind, ring, elements):
    """Map id(element) -> True when the element connects to the ring's tap."""
    conductors = {name: shapes[name] for name in CONDUCTORS}
    conductors["diff"] = (shapes["diff"] - shapes["poly"]).merged()      # gates split source from drain
    if kind == "RESARRAY_":
        conductors["poly"] = (shapes["poly"] - shapes["polyres"]).merged()   # each head on its own
    cuts = {name: shapes[name] for name, _ in CUTS}
    stack = list(CUTS)
    if kind == "CAPARRAY_":
        for name in CAP_CONDUCTORS:
            conductors[name] = shapes[name]
        cuts["via2"] = shapes["via2"]
        cuts["via3_metal"] = shapes["via3"] - shapes["capm"]
        cuts["via3_cap"] = shapes["via3"] & shapes["capm"]
        stack += CAP_CUTS

    net = flood(conductors, cuts, stack, ring)
    if kind == "CAPARRAY_":
        contacts = cuts["via3_cap"].overlapping(net["met4"])
    else:
        contacts = cuts["licon"].overlapping(net["li"])
    return {id(e): not contacts.overlapping(db.Region(e)).is_empty() for e in elements}


def flood(conductors, cuts, stack, ring):
    """Conductor polygons that connect to the ring, by layer."""
    net = {name: db.Region() for name in conductors}
    if ring is None:
        return net
    net["tap"] = conductors["tap"].interacting(db.Region(ring))
    grown = True
    while grown:
        grown = False
        for cut, layers in stack:
            reached = db.Region()
            for name in layers:
                reached += cuts[cut].overlapping(net[name])
            if reached.is_empty():
                continue
            for name in layers:
                wider = conductors[name].interacting(conductors[name].overlapping(reached) + net[name])
                if wider.count() > net[name].count():
                    net[name] = wider
                    grown = True
    return net


# ROWS

def rows(elements):
    """Elements grouped by overlapping y ranges, bottom row first."""
    groups = []
    for element in sorted(elements, key=lambda e: (e.bbox().bottom, e.bbox().top)):
        box = element.bbox()
        if groups and box.bottom < groups[-1][0]:
            top, members = groups[-1]
            groups[-1] = (max(top, box.top), members + [element])
        else:
            groups.append((box.top, [element]))
    return [members for _, members in groups]


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m navap.checks.rings",
                                     description="check tap rings and tied end dummies of primitive cells")
    parser.add_argument("--kit", required=True, help=f"one of {', '.join(kits.names())}")
    parser.add_argument("gds", nargs="+", help="GDS files to check")
    args = parser.parse_args(argv)

    try:
        kit = kits.load(args.kit)
        kit_layers(kit)
    except NavapError as err:
        print(f"rings: {err}", file=sys.stderr)
        return 1

    failed = False
    for path in args.gds:
        try:
            findings = check_file(kit, path)
        except NavapError as err:
            print(f"rings: {err}", file=sys.stderr)
            failed = True
            continue
        for finding in findings:
            print(finding.line())
            failed |= not finding.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
