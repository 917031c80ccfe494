import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from navap import kits
from navap.errors import NavapError
from navap.layout import read_gds

KINDS = ("DIFFPAIR_", "MIRROR_", "RESARRAY_", "CAPARRAY_")
MOS = ("DIFFPAIR_", "MIRROR_")

BASE_LAYERS = ("tap", "diff", "poly", "licon", "li", "mcon", "met1", "via1", "met2",
               "nwell", "nsdm", "psdm")
KIND_LAYERS = {
    "DIFFPAIR_": (),
    "MIRROR_": (),
    "RESARRAY_": ("polyres",),
    "CAPARRAY_": ("capm", "via2", "met3", "via3", "met4"),
}

# CONNECTIVITY STACK
# conductor layers, then (cut, layers it joins); a layer the kit lacks is left out
CONDUCTORS = ("tap", "sd", "poly", "li", "met1", "met2", "met3", "met4", "capm")
CUTS = (
    ("licon", ("tap", "sd", "poly", "li")),
    ("mcon", ("li", "met1")),
    ("via1", ("met1", "met2")),
    ("via2", ("met2", "met3")),
    ("via3_metal", ("met3", "met4")),
    ("via3_cap", ("capm", "met4")),
)
LABELS = {"li_label": "li", "met1_label": "met1", "met2_label": "met2", "met3_label": "met3"}

REACH_UM = 1.0      # a ring point further than this from a licon or an mcon is a stretch without contacts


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


def lookalike(name):
    """Kind whose stem the name starts with, in any case or punctuation, without being that kind."""
    if kind_of(name):
        return None
    upper = name.upper()
    for prefix in KINDS:
        if upper.startswith(prefix.rstrip("_")):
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


def merged(region):
    """Merged polygons in which shapes that meet at a single point stay apart."""
    return region.merged(True, 0)


def opened(region, kit, dbu):
    """Region without the parts narrower than the kit's least diffusion and tap width."""
    half = int(round(kit.rule("tap_width") / 2 / dbu)) - 1
    return merged(region.sized(-half).sized(half))


def inside_point(polygon):
    """A point inside a Manhattan polygon."""
    piece = next(iter(db.Region(polygon).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()))
    return piece.bbox().center()


# FILE

def check_file(kit, path):
    """Findings for every primitive cell of one GDS file, and for every cell that hides devices."""
    kit_layers(kit)
    layout = read(path)
    cells = [cell for cell in layout.each_cell() if kind_of(cell.name)]
    findings = [Finding(cell.name, reasons) for cell, reasons in strays(kit, layout)]
    if not cells and not findings:
        raise CheckError(f"{path} holds no primitive cell (no cell name starts with {', '.join(KINDS)})")
    contexts = {}
    for cell in sorted(cells, key=lambda c: c.name):
        reasons = []
        placed = placements(layout, cell)
        if not placed:
            reasons.append("the cell is placed nowhere in the file")
        for top, trans in placed:
            if top.cell_index() not in contexts:
                contexts[top.cell_index()] = Context(kit, layout, top)
            for reason in check_cell(kit, layout, cell, trans, contexts[top.cell_index()]):
                if reason not in reasons:
                    reasons.append(reason)
        findings.append(Finding(cell.name, reasons))
    return sorted(findings, key=lambda f: f.cell)


def strays(kit, layout):
    """(cell, reasons) for cells outside every primitive that draw devices or only look like a primitive."""
    inside = set()
    for cell in layout.each_cell():
        if kind_of(cell.name):
            inside.add(cell.cell_index())
            inside.update(cell.called_cells())
    found = []
    for cell in layout.each_cell():
        if cell.cell_index() in inside:
            continue
        reasons = []
        near = lookalike(cell.name)
        wraps = any(kind_of(layout.cell(index).name) for index in cell.called_cells())
        if near and not wraps:
            reasons.append(f"the name starts like {near} but is not a {near} cell, so it cannot be read as one")
        drawn = own_devices(kit, layout, cell)
        if drawn:
            reasons.append(f"draws {drawn} outside any cell whose name starts with {', '.join(KINDS)}, "
                           "so its ring and dummies go unchecked")
        if reasons:
            found.append((cell, reasons))
    return found


def own_devices(kit, layout, cell):
    def own(name):
        if name not in kit.layers:
            return db.Region()
        index = layout.find_layer(*kit.layer(name))
        return db.Region() if index is None else db.Region(cell.shapes(index))

    if not own("poly").overlapping(own("diff")).is_empty():
        return "MOS gates"
    if not own("polyres").is_empty():
        return "poly resistors"
    if not own("capm").is_empty():
        return "MiM capacitors"
    return None


def placements(layout, cell):
    """(top cell, transformation into it) for every placement of a cell."""
    if cell.is_top():
        return [(cell, db.ICplxTrans())]
    found = []
    for parent in cell.each_parent_inst():
        instance = parent.child_inst()
        above = placements(layout, layout.cell(parent.parent_cell_index()))
        for trans in instance.cell_inst.each_cplx_trans():
            for top, outer in above:
                found.append((top, outer * trans))
    return found


# SHAPES AND NETS

class Shapes:
    """Flat, merged regions of one cell by kit layer name, in the coordinates of its top cell."""

    def __init__(self, kit, layout, cell, trans=None):
        self.kit = kit
        self.layout = layout
        self.cell = cell
        self.trans = trans or db.ICplxTrans()
        self._regions = {}

    def __getitem__(self, name):
        if name not in self._regions:
            index = self.layout.find_layer(*self.kit.layer(name)) if name in self.kit.layers else None
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self._regions[name] = merged(region.transformed(self.trans))
        return self._regions[name]

    def um(self, box):
        dbu = self.layout.dbu
        return f"{box.left * dbu:.3f}, {box.bottom * dbu:.3f} to {box.right * dbu:.3f}, {box.top * dbu:.3f} um"

    def where(self, region, count=3):
        return "; ".join(self.um(p.bbox()) for p in list(merged(region).each())[:count])


class Context:
    """Nets of one top cell, flat, named by the labels that they carry."""

    def __init__(self, kit, layout, top):
        # flat, so every net of the top cell is one net of one circuit
        self.l2n = db.LayoutToNetlist(top.name, layout.dbu)
        self.layers = {}

        def flat(name):
            index = layout.find_layer(*kit.layer(name))
            return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

        def drawn(name):
            if name not in kit.layers:
                return None
            region = flat(name)
            self.l2n.register(region, name)
            return region

        raw = {name: drawn(name) for name in ("tap", "diff", "poly", "polyres", "li", "met1", "met2", "met3",
                                              "met4", "capm", "licon", "mcon", "via1", "via2", "via3")}
        derived = {}
        if raw["diff"] is not None:
            derived["sd"] = raw["diff"] - raw["poly"]          # gates split source from drain
        if raw["poly"] is not None and raw["polyres"] is not None:
            derived["poly"] = raw["poly"] - raw["polyres"]     # each resistor head on its own
        if raw["via3"] is not None and raw["capm"] is not None:
            # a via3 beside the capacitor joins met3 to met4, one on capm reaches the top plate
            derived["via3_metal"] = raw["via3"] - raw["capm"]
            derived["via3_cap"] = raw["via3"] & raw["capm"]
        for name, region in derived.items():
            self.l2n.register(region, f"{name}_conductor")
        regions = {**raw, **derived}

        for name in CONDUCTORS:
            if regions.get(name) is not None:
                self.layers[name] = regions[name]
                self.l2n.connect(regions[name])
        for cut, joined in CUTS:
            if regions.get(cut) is None:
                continue
            self.l2n.connect(regions[cut])
            for name in joined:
                if name in self.layers:
                    self.l2n.connect(regions[cut], self.layers[name])
        for label, metal in LABELS.items():
            if label in kit.layers and metal in self.layers:
                index = layout.find_layer(*kit.layer(label))
                texts = db.Texts() if index is None else db.Texts(top.begin_shapes_rec(index))
                self.l2n.register(texts, label)
                self.l2n.connect(self.layers[metal], texts)
        self.l2n.extract_netlist()

        # wells come from the whole top cell, since an assembly may place a primitive in a common well
        self.nwell = merged(flat("nwell"))

    def net(self, layer, polygon):
        """Net under a polygon of one conductor layer, or None."""
        if layer not in self.layers:
            return None
        return self.l2n.probe_net(self.layers[layer], inside_point(polygon))


def article(kind):
    return f"an {kind}" if kind.startswith("n-") else f"a {kind}"


def net_id(net):
    return None if net is None else net.cluster_id


def labels(net):
    return sorted({name for name in (net.name or "").split(",") if name}) if net is not None else []


# ONE CELL

def check_cell(kit, layout, cell, trans, context):
    """Reasons why one placement of a primitive cell fails; none when it passes."""
    kind = kind_of(cell.name)
    missing = [name for name in KIND_LAYERS[kind] if name not in kit.layers]
    if missing:
        return [f"kit {kit.name} has no layer {', '.join(repr(n) for n in missing)}, which {kind} cells need"]
    shapes = Shapes(kit, layout, cell, trans)
    reasons = []

    # DEVICES
    if kind == "CAPARRAY_":
        devices = shapes["capm"]
        elements = list(shapes["capm"].each())
        empty = "no capm shapes"
    elif kind == "RESARRAY_":
        devices = shapes["poly"]
        elements = list(shapes["poly"].overlapping(shapes["polyres"]).each())
        empty = "no poly resistors"
    else:
        devices = merged(shapes["poly"] + shapes["diff"])
        elements = list(shapes["poly"].overlapping(shapes["diff"]).each())
        empty = "no MOS gates (poly over diff)"
        touching = shapes["poly"].interacting(shapes["diff"]) - shapes["poly"].overlapping(shapes["diff"])
        if not touching.is_empty():
            reasons.append(f"poly touches the diffusion edge without crossing it ({shapes.where(touching)})")
    if devices.is_empty() or not elements:
        return reasons + [empty]

    # WELLS AND IMPLANTS
    need, problems = polarity(kind, shapes, devices, context.nwell)
    reasons += problems

    # RING
    rings, reason = find_rings(kit, shapes, devices)
    if reason:
        reasons.append(reason)
    for ring, enclosed in rings:
        reasons += ring_layers(kit, shapes, ring, enclosed)
        kind_found, problems = ring_kind(shapes, ring, context.nwell)
        reasons += problems
        if kind_found and need and kind_found != need:
            reasons.append(f"the devices need {article(need)} ring, not the {kind_found} ring around them")

    # NETS OF THE RINGS
    # an open ring still sets the net of the dummies, so they are judged as well
    tapped = [ring for ring, _ in rings]
    if not tapped and not shapes["tap"].is_empty():
        tapped = [max(shapes["tap"].each(), key=lambda p: p.bbox().area())]
    ring_nets = {}
    for ring in tapped:
        net = context.net("tap", ring)
        if net is not None:
            ring_nets[net_id(net)] = net
        names = labels(net)
        if not names:
            reasons.append(f"the ring at {shapes.um(ring.bbox())} reaches no labelled net")
        elif len(names) > 1:
            reasons.append(f"the ring net joins the labels {', '.join(names)}")

    # END DUMMIES
    # a ring net that carries a signal holds no dummy off, so the dummies are not judged on it
    if any(len(labels(net)) > 1 for net in ring_nets.values()):
        return reasons
    if kind in MOS:
        reasons += mos_dummies(shapes, context, elements, ring_nets)
    else:
        reasons += array_dummies(kind, shapes, context, elements, ring_nets)
    return reasons


def polarity(kind, shapes, devices, nwell):
    """(ring kind that the devices need, reasons) from the implants and wells of the devices."""
    reasons = []
    if kind in MOS:
        diff = shapes["diff"]
        bare = diff - shapes["nsdm"] - shapes["psdm"]
        if not bare.is_empty():
            reasons.append(f"diffusion without nsdm or psdm ({shapes.where(bare)})")
        pdiff = diff & shapes["psdm"]
        ndiff = diff & shapes["nsdm"]
        outside = pdiff - nwell
        if not outside.is_empty():
            reasons.append(f"p+ diffusion outside n-well ({shapes.where(outside)})")
        inside = ndiff & nwell
        if not inside.is_empty():
            reasons.append(f"n+ diffusion in n-well ({shapes.where(inside)})")
        if not pdiff.is_empty() and not ndiff.is_empty():
            return None, reasons + ["the cell holds both n+ and p+ devices"]
        return ("n-tap" if not pdiff.is_empty() else "p-tap"), reasons
    if (devices - nwell).is_empty():
        return "n-tap", reasons
    if (devices & nwell).is_empty():
        return "p-tap", reasons
    return None, reasons + [f"devices lie partly in n-well ({shapes.where(devices & nwell)})"]


# RING

def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def hole_region(region):
    found = db.Region()
    for polygon in region.each():
        for hole in holes(polygon):
            found.insert(hole)
    return merged(found)


def encloses(region, devices):
    """True when every device shape lies in a hole of the region."""
    return devices.not_inside(hole_region(region)).is_empty()


def find_rings(kit, shapes, devices):
    """([(ring polygon, devices in its holes)], failure reason or None).

    Every device must lie in a hole of a tap polygon that is closed at the least tap width, so a
    ring whose corners only meet at a point, or whose gap a sliver bridges, is open. One polygon
    may hold several rows, one in each hole.
    """
    tap = opened(shapes["tap"], kit, shapes.layout.dbu)
    if tap.is_empty():
        return [], "no tap ring"
    rings = []
    covered = db.Region()
    for polygon in tap.each():
        inside = db.Region()
        for hole in holes(polygon):
            inside += devices.inside(db.Region(hole))
            covered += db.Region(hole)
        if not inside.is_empty():
            rings.append((polygon, merged(inside)))
    outside = devices.not_inside(merged(covered))
    if outside.is_empty():
        return rings, None

    points = touch_points(tap)
    joined = db.Region()
    for polygon in tap.each():
        joined.insert(polygon)
    if points and encloses(joined.merged(False, 0), outside):
        where = "; ".join(f"{p.x * shapes.layout.dbu:.3f}, {p.y * shapes.layout.dbu:.3f} um" for p in points)
        return rings, f"tap ring is open (its sides meet only at a point at {where})"
    gaps = find_gaps(tap, outside)
    if gaps:
        return rings, f"tap ring is open (gap at {'; '.join(shapes.um(g) for g in gaps)})"
    mouths = find_mouths(tap, outside)
    if mouths:
        return rings, f"tap ring is open (opening along {'; '.join(shapes.um(m) for m in mouths)})"
    if rings:
        return rings, f"device outside the ring ({shapes.where(outside)})"
    return rings, "tap ring is open (no tap surrounds the devices)"


def touch_points(tap):
    """Points where tap polygons meet at a corner and nowhere else, seen as vertices that occur twice."""
    seen = {}
    for polygon in tap.each():
        outlines = [polygon.each_point_hull()] + [polygon.each_point_hole(n) for n in range(polygon.holes())]
        for outline in outlines:
            for point in outline:
                seen[(point.x, point.y)] = seen.get((point.x, point.y), 0) + 1
    return [db.Point(x, y) for (x, y), count in sorted(seen.items()) if count > 1]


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
        closed = merged(tap.sized(distance).sized(-distance))
        if encloses(closed, devices):
            filled = list(merged(closed - tap).each())
            gaps = [piece.bbox() for piece in filled
                    if not encloses(merged(closed - db.Region(piece)), devices)]
            return gaps or [piece.bbox() for piece in filled]
        distance *= 2
    return []


def find_mouths(tap, devices):
    """Stretches of the tap bounding box where the space around the devices reaches outside."""
    frame = db.Region(tap.bbox())
    inside = merged(frame - tap).interacting(devices)
    mouths = (inside.edges() & frame.edges()).merged()
    return [edge.bbox() for edge in mouths.each()]


def ring_layers(kit, shapes, ring, enclosed):
    """Reasons why a closed tap ring is not a tap ring on li, met1 and their contacts."""
    reasons = []
    area = db.Region(ring)
    dbu = shapes.layout.dbu
    for layer in ("li", "met1"):
        cover = opened(area & shapes[layer], kit, dbu)
        if not encloses(cover, enclosed):
            missing = area - shapes[layer]
            where = f" (missing over {shapes.where(missing)})" if not missing.is_empty() else ""
            reasons.append(f"{layer} does not close over the tap ring{where}")
    reach = int(round(REACH_UM / dbu))
    for cut in ("licon", "mcon"):
        bare = area - (shapes[cut] & area).sized(reach)
        if not bare.is_empty():
            reasons.append(f"no {cut} along the tap ring ({shapes.where(bare)})")
    return reasons


def ring_kind(shapes, ring, nwell):
    """('p-tap' or 'n-tap' or None, reasons) from the implant and the well under a ring."""
    area = db.Region(ring)
    has_p = not (area & shapes["psdm"]).is_empty()
    has_n = not (area & shapes["nsdm"]).is_empty()
    if has_p and has_n:
        return None, [f"the tap ring at {shapes.um(ring.bbox())} carries both nsdm and psdm"]
    if not has_p and not has_n:
        return None, [f"the tap ring at {shapes.um(ring.bbox())} has no implant"]
    implant, kind = ("psdm", "p-tap") if has_p else ("nsdm", "n-tap")
    reasons = []
    bare = area - shapes[implant]
    if not bare.is_empty():
        reasons.append(f"{implant} misses part of the {kind} ring ({shapes.where(bare)})")
    if kind == "n-tap" and not (area - nwell).is_empty():
        reasons.append(f"n-tap ring outside n-well ({shapes.where(area - nwell)})")
    if kind == "p-tap" and not (area & nwell).is_empty():
        reasons.append(f"p-tap ring in n-well ({shapes.where(area & nwell)})")
    return kind, reasons


# DUMMIES

def rows(elements):
    """Elements grouped by overlapping y ranges, bottom row first, each left to right."""
    groups = []
    for element in sorted(elements, key=lambda e: (e.bbox().bottom, e.bbox().top)):
        box = element.bbox()
        if groups and box.bottom < groups[-1][0]:
            top, members = groups[-1]
            groups[-1] = (max(top, box.top), members + [element])
        else:
            groups.append((box.top, [element]))
    return [sorted(members, key=lambda e: (e.bbox().left, e.bbox().bottom)) for _, members in groups]


def end_runs(row, is_dummy):
    """Dummies from the left end inwards and from the right end inwards."""
    left = []
    for element in row:
        if not is_dummy(element):
            break
        left.append(element)
    right = []
    for element in reversed(row):
        if not is_dummy(element) or element in left:
            break
        right.append(element)
    return left, right


def row_ends(shapes, elements, is_dummy, extent, judge):
    """Reasons from the dummies at both ends of every row.

    `extent` gives the box that a dummy shares with the active units, and `judge(name, element, actives)`
    any further reasons for one end dummy.
    """
    reasons = []
    for number, row in enumerate(rows(elements), start=1):
        actives = [e for e in row if not is_dummy(e)]
        left, right = end_runs(row, is_dummy)
        for end, run, element in (("left", left, row[0]), ("right", right, row[-1])):
            if not run:
                reasons.append(f"row {number} has no tied dummy at the {end} end "
                               f"(shape at {shapes.um(element.bbox())})")
        if not actives:
            continue
        reference = extent(actives[0])
        for end, run in (("left", left), ("right", right)):
            for element in run:
                box = extent(element)
                name = f"the dummy at the {end} end of row {number} (at {shapes.um(box)})"
                reasons += dummy_size(name, box, reference, shapes.layout.dbu)
                reasons += judge(name, element, actives)
    return reasons


def mos_dummies(shapes, context, elements, ring_nets):
    diff = shapes["diff"]
    sides = merged(diff - shapes["poly"])
    gate_of = {id(e): merged(db.Region(e) & diff) for e in elements}
    dummy = {id(e): net_id(context.net("poly", e)) in ring_nets for e in elements}
    active_terminals = set()
    for element in elements:
        if not dummy[id(element)]:
            for piece in sides.interacting(gate_of[id(element)]).each():
                active_terminals.add(net_id(context.net("sd", piece)))

    def judge(name, element, actives):
        reasons = []
        gate = gate_of[id(element)]
        island = diff.interacting(gate)
        if all(island.interacting(gate_of[id(a)]).is_empty() for a in actives):
            reasons.append(f"{name} does not share the diffusion of its row")
        nets = [net_id(context.net("sd", piece)) for piece in sides.interacting(gate).each()]
        if any(n not in active_terminals and n not in ring_nets for n in nets):
            reasons.append(f"{name} has a source or drain tied to nothing")
        elif len(set(nets)) > 1:
            reasons.append(f"{name} has its source and drain on different nets")
        return reasons

    return row_ends(shapes, elements, lambda e: dummy[id(e)], lambda e: gate_of[id(e)].bbox(), judge)


def dummy_size(name, box, reference, dbu):
    """A dummy must be as long as the active fingers and span the same part of the row."""
    def um(value):
        return f"{value * dbu:.3f}"

    reasons = []
    if box.width() != reference.width():
        reasons.append(f"{name} is {um(box.width())} um long against {um(reference.width())} um "
                       "of the active fingers")
    if (box.bottom, box.top) != (reference.bottom, reference.top):
        reasons.append(f"{name} spans y {um(box.bottom)} to {um(box.top)} um against {um(reference.bottom)} "
                       f"to {um(reference.top)} um of the active fingers")
    return reasons


def array_dummies(kind, shapes, context, elements, ring_nets):
    """End units of resistor and capacitor rows, every terminal on the ring net."""
    if kind == "RESARRAY_":
        heads = merged(shapes["poly"] - shapes["polyres"])
        body = shapes["polyres"]

        def tied(element):
            pieces = list(heads.interacting(db.Region(element)).each())
            return bool(pieces) and all(net_id(context.net("poly", p)) in ring_nets for p in pieces)

        def extent(element):
            return merged(db.Region(element) & body).bbox()
    else:
        def tied(element):
            return net_id(context.net("capm", element)) in ring_nets

        def extent(element):
            return element.bbox()

    return row_ends(shapes, elements, tied, extent, lambda name, element, actives: [])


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
