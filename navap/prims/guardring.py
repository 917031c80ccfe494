import math
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from navap.errors import NavapError
from navap.kits import loaded
from navap.layout import Drawing, merged_rectangles, read_gds, shifted
from navap.prims.groups import NAME
from navap.views import write_cell

KINDS = ("ptap", "ntap")


@dataclass
class GuardRing:
    kit: object
    inner: tuple[float, float, float, float]    # tap inner edge, um
    kind: str = "ptap"
    width_um: float = 0.5
    net: str = "SUB"
    name: str = "GUARDRING"
    dnw: bool = False                            # isolate the inner p-well in deep n-well
    well_net: str = "VDD"                        # n-tap ring around the deep n-well
    fill: tuple = ()                             # ring implant bridged to the contents, um
    shared_well: bool = False                    # an n-tap ring in the n-well of its contents

    def __post_init__(self):
        loaded(self.kit)
        if self.kind not in KINDS:
            raise NavapError(f"guard ring kind must be one of {', '.join(KINDS)}, not '{self.kind}'")
        self._check_box()
        x1, y1, x2, y2 = self.inner
        if x2 <= x1 or y2 <= y1:
            raise NavapError("guard ring needs a non-empty inner box")
        kit = self.kit
        kit.refuse_above("ring_side_um", max(x2 - x1, y2 - y1))
        kit.refuse_above("ring_width_um", self.width_um)
        if abs(kit.nearest(self.width_um) - self.width_um) > 1e-9:
            raise NavapError(f"guard ring width {self.width_um} um is off the {kit.grid_um} um grid")
        for net in (self.net, self.well_net):
            if not isinstance(net, str) or not re.fullmatch(NAME, net):
                raise NavapError(f"a ring net is a SPICE name of letters, digits and _, not {net!r}")
        if not isinstance(self.name, str):
            raise NavapError(f"the cell name must be text, not {self.name!r}")
        need = max(kit.rule("tap_width"),
                   kit.rule("cont_size") + 2 * kit.rule("tap_cont_enclosure"),
                   kit.rule("mcon_size") + 2 * kit.rule("met1_mcon_enclosure"))
        if self.width_um < need - 1e-9:
            raise NavapError(f"guard ring width {self.width_um} um is below {need:.3f} um, "
                             "the least that holds a contact")
        if self.dnw:
            self._check_dnw()
        if self.kind == "ntap" and not self.shared_well:
            self._check_well()
        if not self.name.upper().startswith("GUARDRING"):
            self.name = f"GUARDRING_{self.name}"

    def _check_box(self):
        try:
            box = [float(value) for value in self.inner]
        except (TypeError, ValueError):
            box = []
        if len(box) != 4 or not all(math.isfinite(value) for value in box):
            raise NavapError(f"the inner box of a guard ring is four numbers x1, y1, x2, y2 in um, not {self.inner!r}")
        self.inner = tuple(box)

    def _check_well(self):
        """An n-tap ring in a well ring of its own: the well and its hole must keep nwell.1 and nwell.2a."""
        kit = self.kit
        enclosure = kit.rule("nwell_tap_enclosure")
        least = kit.snap(kit.rule("nwell_width") - 2 * enclosure)
        if self.width_um < least - 1e-9:
            raise NavapError(f"an n-tap ring of {self.width_um} um has a well narrower than "
                             f"{kit.rule_name('nwell_width')} ({kit.rule('nwell_width')} um); draw it at least {least} um wide")
        x1, y1, x2, y2 = self.inner
        hole = min(x2 - x1, y2 - y1) - 2 * enclosure
        if hole < kit.rule("nwell_space") - 1e-9:
            raise NavapError(f"the well of an n-tap ring around {x2 - x1:.3f} x {y2 - y1:.3f} um leaves a hole of "
                             f"{hole:.3f} um, below {kit.rule_name('nwell_space')} ({kit.rule('nwell_space')} um)")

    def _check_dnw(self):
        kit = self.kit
        if self.kind != "ptap":
            raise NavapError(f"a deep n-well ring isolates a p-tap ring; kind '{self.kind}' cannot take dnw")
        if "dnwell" not in kit.layers:
            raise NavapError(f"kit {kit.name} has no dnwell layer, so a ring cannot have a deep n-well")
        if self.well_net == self.net:
            raise NavapError(f"the n-well ring needs a net of its own, not '{self.net}' of the p-tap ring")
        x1, y1, x2, y2 = self.dnwell_box
        if min(x2 - x1, y2 - y1) < kit.rule("dnwell_width") - 1e-9:
            raise NavapError(f"deep n-well of {x2 - x1:.3f} x {y2 - y1:.3f} um is below "
                             f"{kit.rule_name('dnwell_width')} ({kit.rule('dnwell_width')} um)")

    # GEOMETRY

    @property
    def tap_outer(self):
        """Outer edge of the ring around `inner`, the p-tap ring when there is a deep n-well."""
        x1, y1, x2, y2 = self.inner
        w = self.width_um
        return (x1 - w, y1 - w, x2 + w, y2 + w)

    @property
    def well_box(self):
        """Inner and outer edge of the n-well ring over the deep n-well edge."""
        kit = self.kit
        inside = _grow(self.tap_outer, kit.snap(kit.rule("ptap_to_nwell")))
        width = max(kit.snap(kit.rule("nwell_dnwell_inside") + kit.rule("nwell_dnwell_outside")),
                    kit.snap(self.width_um + 2 * kit.rule("nwell_tap_enclosure")),
                    kit.snap(kit.rule("nwell_width")))
        return inside, _grow(inside, width)

    @property
    def dnwell_box(self):
        kit = self.kit
        return _grow(self.tap_outer, kit.snap(kit.rule("ptap_to_nwell")) + kit.snap(kit.rule("nwell_dnwell_inside")))

    @property
    def well_tap(self):
        """Inner and outer edge of the n-tap ring, placed at the outer side of its n-well."""
        _, outside = self.well_box
        outer = _grow(outside, -self.kit.snap(self.kit.rule("nwell_tap_enclosure")))
        return _grow(outer, -self.width_um), outer

    @property
    def outer(self):
        return self.well_tap[1] if self.dnw else self.tap_outer

    def sides(self):
        """Bottom, top, left and right pieces of the ring, corners in the first two."""
        return _sides(self.inner, self.tap_outer)

    # DRAWING

    def draw(self, drawing, cell=None):
        """Draw the ring into `drawing`; returns the met1 pieces of `net` as port boxes."""
        return self.draw_nets(drawing, cell)[self.net]

    def draw_nets(self, drawing, cell=None):
        """Draw the ring into `drawing`; returns net -> met1 pieces as port boxes."""
        pins = {self.net: self._tap_ring(drawing, cell, self.inner, self.tap_outer, self.kind, fill=self.fill)}
        if not self.dnw:
            return pins

        drawing.box("dnwell", *self.dnwell_box, cell)
        inside, outside = self.well_box
        drawing.region("nwell", db.Region(drawing.dbox(*outside)) - db.Region(drawing.dbox(*inside)), cell)
        inner, outer = self.well_tap
        pins[self.well_net] = self._tap_ring(drawing, cell, inner, outer, "ntap", well=False)
        return pins

    def _tap_ring(self, drawing, cell, inner, outer, kind, well=True, fill=()):
        kit = self.kit
        width = outer[2] - inner[2]
        outside = drawing.dbox(*outer)
        hole = drawing.dbox(*inner)
        ring = db.Region(outside) - db.Region(hole)
        drawing.region("tap", ring, cell)

        implant = "psdm" if kind == "ptap" else "nsdm"
        grow = drawing.dbu(kit.rule("implant_tap_enclosure"))
        drawing.region(implant, db.Region(outside.enlarged(grow, grow)) - db.Region(hole.enlarged(-grow, -grow)), cell)
        for box in fill:
            drawing.box(implant, *box, cell)
        if kind == "ntap" and well:
            grow = drawing.dbu(kit.rule("nwell_tap_enclosure"))
            nwell = db.Region(outside.enlarged(grow, grow))
            if not self.shared_well:
                nwell -= db.Region(hole.enlarged(-grow, -grow))
            drawing.region("nwell", nwell, cell)

        # CONTACTS
        drawing.region("li", ring, cell)
        drawing.region("met1", ring, cell)
        # the bottom and top pieces hold the corner cuts; a side's cuts keep one cut space clear of them
        pieces = _sides(inner, outer)
        for layer, size, space in (("licon", kit.rule("cont_size"), kit.rule("cont_space")),
                                   ("mcon", kit.rule("mcon_size"), kit.rule("mcon_space"))):
            inset = (width - size) / 2
            clear = kit.snap(max(space - inset, 0.0))
            for k, (x1, y1, x2, y2) in enumerate(pieces):
                if k < 2:
                    drawing.cuts(layer, x1 + inset, y1 + inset, x2 - inset, y2 - inset, size, space, cell)
                elif y2 - y1 - 2 * clear >= size - 1e-9:
                    drawing.cuts(layer, x1 + inset, y1 + clear, x2 - inset, y2 - clear, size, space, cell)
        return [("met1", side) for side in pieces]

    # STANDALONE VIEWS

    def ports(self):
        return [self.net, self.well_net] if self.dnw else [self.net]

    def spice(self):
        return f"* guard ring, no devices\n.subckt {self.name} {' '.join(self.ports())}\n.ends {self.name}\n"

    def write(self, spice=None, gds=None, lef=None):
        drawing = Drawing(self.kit, self.name)
        pins = shifted(self.draw_nets(drawing), *drawing.to_origin())
        for net, pieces in pins.items():
            x1, y1, x2, y2 = pieces[2][1]
            drawing.box("met1_pin", x1, y1, x2, y2)
            drawing.label("met1_label", net, (x1 + x2) / 2, (y1 + y2) / 2)
        write_cell(drawing, pins, self.spice(), self.name, self.ports(), spice, gds, lef)


def _grow(box, by):
    x1, y1, x2, y2 = box
    return (round(x1 - by, 6), round(y1 - by, 6), round(x2 + by, 6), round(y2 + by, 6))


def _sides(inner, outer):
    x1, y1, x2, y2 = inner
    ox1, oy1, ox2, oy2 = outer
    return [(ox1, oy1, ox2, y1), (ox1, y2, ox2, oy2), (ox1, y1, x1, y2), (x2, y1, ox2, y2)]


# CLEARANCES TO THE TAP INNER EDGE

def _clearances(kit, kind, shared_well=False):
    grow = kit.rule("implant_tap_enclosure")
    if kind == "ntap" and shared_well:
        # p-diffusion in the same n-well as the ring
        return {
            "diff": kit.rule("tap_space"),
            "tap": kit.rule("tap_space"),
            "poly": kit.rule("res_to_diff"),
            "psdm": grow,
            "li": kit.rule("local_space"),
            "met1": kit.rule("met1_space"),
        }
    if kind == "ptap":
        return {
            "diff": kit.rule("tap_space"),
            "tap": kit.rule("tap_space"),
            "poly": kit.rule("res_to_diff"),
            "nwell": kit.rule("ptap_to_nwell"),
            "nsdm": grow,
            "li": kit.rule("local_space"),
            "met1": kit.rule("met1_space"),
        }
    well = kit.rule("nwell_tap_enclosure")
    return {
        "diff": kit.rule("ndiff_to_nwell") + well,
        "tap": kit.rule("ndiff_to_nwell") + well,
        "poly": kit.rule("res_to_diff"),
        "nwell": kit.rule("nwell_space") + well,
        "psdm": grow,
        "li": kit.rule("local_space"),
        "met1": kit.rule("met1_space"),
    }


def around(kit, gds_path, kind=None, width_um=0.5, net=None, dnw=False, well_net="VDD"):
    """Ring that clears every drawn layer of the top cell of a GDS file.

    The ring follows the well of the contents: an n-tap ring in their n-well when all their diffusion
    lies in one n-well, a p-tap ring otherwise; `kind` may only confirm that choice.
    """
    loaded(kit)
    path = Path(gds_path)
    layout = read_gds(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise NavapError(f"{path} must hold exactly one top cell, not {len(tops)}")
    top = tops[0]
    region = _regions(kit, layout, top)
    if dnw and not region("dnwell").is_empty():
        raise NavapError(f"{top.name} already sits in deep n-well, so --dnw is refused")
    well = well_of(region)
    follows = "ntap" if well == "one" else "ptap"
    if kind is not None and kind != follows:
        where = "lies in one n-well" if well == "one" else "does not lie in one n-well"
        raise NavapError(f"the diffusion of {top.name} {where}, so its ring is {follows}, not {kind}")
    if dnw and well != "none":
        raise NavapError(f"{top.name} has n-well; a deep n-well under it would join that well to the n-well "
                         "ring, so --dnw is refused")
    net = net or ("NW" if follows == "ntap" else "SUB")
    return around_cell(kit, layout, top, follows, width_um, net, dnw, well_net, shared_well=follows == "ntap")


def _regions(kit, layout, top):
    def region(name):
        index = layout.find_layer(*kit.layer(name))
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    return region


def well_of(region):
    """'one' when all diffusion and tap lies in one n-well, 'none' when there is no n-well, else 'mixed'.

    A ring shares the n-well only in the first case; over two wells it would join their nets.
    """
    nwell = region("nwell")
    if nwell.is_empty():
        return "none"
    active = region("diff") + region("tap")
    if nwell.count() == 1 and not active.is_empty() and (active - nwell).is_empty():
        return "one"
    return "mixed"


def around_cell(kit, layout, top, kind="ptap", width_um=0.5, net="SUB", dnw=False, well_net="VDD",
                shared_well=False):
    """Ring that clears every drawn layer of one cell of a layout."""
    if top.bbox().empty():
        raise NavapError(f"cell {top.name} is empty")
    if shared_well and kind != "ntap":
        raise NavapError("only an n-tap ring can share the n-well of its contents")

    box = None
    for name, clearance in _clearances(kit, kind, shared_well).items():
        layer, datatype = kit.layer(name)
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        shapes = top.dbbox_per_layer(index)
        if shapes.empty():
            continue
        grown = shapes.enlarged(clearance, clearance)
        box = grown if box is None else box + grown
    if box is None:
        raise NavapError(f"cell {top.name} has no layer that a ring must clear")
    inner = tuple(_outward(kit, v, s) for v, s in ((box.left, -1), (box.bottom, -1), (box.right, 1), (box.top, 1)))
    ring = GuardRing(kit, inner, kind=kind, width_um=width_um, net=net, name=f"GUARDRING_{top.name}",
                     dnw=dnw, well_net=well_net, shared_well=shared_well)
    ring.fill = _implant_fill(kit, layout, top, ring)
    return ring


class Ringed:
    """A primitive with a further ring drawn around it, as one cell.

    The ring follows the primitive's well: a p-tap ring around NMOS, optionally isolated in deep n-well,
    and an n-tap ring in the n-well of a PMOS primitive. A met1 strap joins it to the primitive's own ring.
    """

    def __init__(self, primitive, top="", dnw=False, well_net="VDD"):
        if getattr(primitive, "row", None) is None:
            raise NavapError("Ringed draws a further ring around a DiffPair or Mirror with its own ring")
        self.primitive = primitive
        self.pmos = primitive.polarity == "pmos"
        if dnw and self.pmos:
            raise NavapError(f"{primitive.name} is PMOS in its own n-well; a deep n-well under it would join "
                             f"that well to the n-well ring, so --dnw is refused")
        self.top = top or f"GUARDRING_{primitive.name}"
        self.dnw = dnw
        self.well_net = well_net

    def ports(self):
        return self.primitive.ports() + ([self.well_net] if self.dnw else [])

    def write(self, spice=None, gds=None, lef=None, top=None):
        self.top = top or self.top
        primitive = self.primitive
        drawing, pins = primitive.build(top=self.top)
        body = primitive.body
        if self.pmos:
            ring = around_cell(primitive.kit, drawing.layout, drawing.top, kind="ntap", net=body, shared_well=True)
        else:
            ring = around_cell(primitive.kit, drawing.layout, drawing.top, net=body, dnw=self.dnw,
                               well_net=self.well_net)
        ring_pins = ring.draw_nets(drawing)

        # strap across the left gap, over the primitive's own ring side
        _, own = pins[body][2]
        _, outer_side = ring_pins[body][2]
        strap = (outer_side[2], own[1], own[0], own[3])
        drawing.box("met1", *strap)
        ring_pins[body] = ring_pins[body] + [("met1", strap)] + pins.pop(body)

        pins = shifted({**ring_pins, **pins}, *drawing.to_origin())
        if self.dnw:
            x1, y1, x2, y2 = pins[self.well_net][2][1]
            drawing.box("met1_pin", x1, y1, x2, y2)
            drawing.label("met1_label", self.well_net, (x1 + x2) / 2, (y1 + y2) / 2)
        text = primitive.spice()
        text += (f".subckt {self.top} {' '.join(self.ports())}\n"
                 f"x1 {' '.join(primitive.ports())} {primitive.name}\n.ends {self.top}\n")
        write_cell(drawing, pins, text, primitive.name, [], spice, gds, lef)


def _implant_fill(kit, layout, top, ring):
    """Implant that joins the ring's own to the same implant of the contents across a gap below the spacing."""
    same, other = ("psdm", "nsdm") if ring.kind == "ptap" else ("nsdm", "psdm")
    shapes = {}
    for name in (same, other):
        index = layout.find_layer(*kit.layer(name))
        shapes[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    if shapes[same].is_empty():
        return ()

    dbu = layout.dbu
    grow = kit.rule("implant_tap_enclosure")
    hole = db.DBox(*ring.inner).enlarged(-grow, -grow).to_itype(dbu)
    implant = db.Region(db.DBox(*ring.tap_outer).enlarged(grow, grow).to_itype(dbu)) - db.Region(hole)
    half = int(round(kit.snap(kit.rule("implant_space") / 2) / dbu))

    # close gaps below twice `half`, then keep only what lies in the hole and off the other implant
    joined = (implant + shapes[same]).merged().sized(half).sized(-half)
    fill = (joined & db.Region(hole)) - shapes[same] - shapes[other]
    return tuple(tuple(round(v * dbu, 6) for v in (b.left, b.bottom, b.right, b.top)) for b in merged_rectangles(fill))


def _outward(kit, value, sense):
    grid = kit.grid_um
    steps = value / grid
    steps = -(-steps // 1) if sense > 0 else steps // 1
    return round(steps * grid, 6)
