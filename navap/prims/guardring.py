from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from navap.errors import NavapError
from navap.layout import Drawing, shifted
from navap.views import lef_text, write_gds, write_views

KINDS = ("ptap", "ntap")


@dataclass
class GuardRing:
    kit: object
    inner: tuple[float, float, float, float]    # tap inner edge, um
    kind: str = "ptap"
    width_um: float = 0.5
    net: str = "SUB"
    name: str = "GUARDRING"

    def __post_init__(self):
        if self.kind not in KINDS:
            raise NavapError(f"guard ring kind must be one of {', '.join(KINDS)}, not '{self.kind}'")
        x1, y1, x2, y2 = self.inner
        if x2 <= x1 or y2 <= y1:
            raise NavapError("guard ring needs a non-empty inner box")
        kit = self.kit
        need = max(kit.rule("tap_width"),
                   kit.rule("cont_size") + 2 * kit.rule("tap_cont_enclosure"),
                   kit.rule("mcon_size") + 2 * kit.rule("met1_mcon_enclosure"))
        if self.width_um < need - 1e-9:
            raise NavapError(f"guard ring width {self.width_um} um is below {need:.3f} um, "
                             "the least that holds a contact")
        if not self.name.upper().startswith("GUARDRING"):
            self.name = f"GUARDRING_{self.name}"

    @property
    def outer(self):
        x1, y1, x2, y2 = self.inner
        w = self.width_um
        return (x1 - w, y1 - w, x2 + w, y2 + w)

    def sides(self):
        """Bottom, top, left and right pieces of the ring, corners in the first two."""
        x1, y1, x2, y2 = self.inner
        ox1, oy1, ox2, oy2 = self.outer
        return [(ox1, oy1, ox2, y1), (ox1, y2, ox2, oy2), (ox1, y1, x1, y2), (x2, y1, ox2, y2)]

    def draw(self, drawing, cell=None):
        """Draw the ring into `drawing`; returns its met1 pieces as port boxes."""
        kit = self.kit
        outer = drawing.dbox(*self.outer)
        hole = drawing.dbox(*self.inner)
        ring = db.Region(outer) - db.Region(hole)
        drawing.region("tap", ring, cell)

        implant = "psdm" if self.kind == "ptap" else "nsdm"
        grow = drawing.dbu(kit.rule("implant_tap_enclosure"))
        drawing.region(implant, db.Region(outer.enlarged(grow, grow)) - db.Region(hole.enlarged(-grow, -grow)), cell)
        if self.kind == "ntap":
            grow = drawing.dbu(kit.rule("nwell_tap_enclosure"))
            drawing.region("nwell", db.Region(outer.enlarged(grow, grow)) - db.Region(hole.enlarged(-grow, -grow)), cell)

        drawing.region("li", ring, cell)
        drawing.region("met1", ring, cell)
        inset = (self.width_um - kit.rule("cont_size")) / 2
        for x1, y1, x2, y2 in self.sides():
            along_x = (x2 - x1) >= (y2 - y1)
            cx1, cy1, cx2, cy2 = (x1 + inset, y1 + inset, x2 - inset, y2 - inset) if along_x else (x1 + inset, y1, x2 - inset, y2)
            drawing.cuts("licon", cx1, cy1, cx2, cy2, kit.rule("cont_size"), kit.rule("cont_space"), cell)
            margin = (self.width_um - kit.rule("mcon_size")) / 2
            mx1, my1, mx2, my2 = (x1 + margin, y1 + margin, x2 - margin, y2 - margin) if along_x else (x1 + margin, y1 + 0.1, x2 - margin, y2 - 0.1)
            drawing.cuts("mcon", mx1, my1, mx2, my2, kit.rule("mcon_size"), kit.rule("mcon_space"), cell)
        return [("met1", side) for side in self.sides()]

    # STANDALONE VIEWS

    def spice(self):
        return f"* guard ring, no devices\n.subckt {self.name} {self.net}\n.ends {self.name}\n"

    def write(self, spice=None, gds=None, lef=None):
        drawing = Drawing(self.kit, self.name)
        pieces = shifted({self.net: self.draw(drawing)}, *drawing.to_origin())[self.net]
        x1, y1, x2, y2 = pieces[2][1]
        drawing.box("met1_pin", x1, y1, x2, y2)
        drawing.label("met1_label", self.net, (x1 + x2) / 2, (y1 + y2) / 2)
        views = {}
        if spice:
            views[spice] = lambda path: Path(path).write_text(self.spice())
        if gds:
            views[gds] = lambda path: write_gds(drawing, path)
        if lef:
            views[lef] = lambda path: Path(path).write_text(lef_text(drawing, {self.net: pieces}, obstruct=("li", "met1")))
        write_views(views)


# CLEARANCES TO THE TAP INNER EDGE

def _clearances(kit, kind):
    grow = kit.rule("implant_tap_enclosure")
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


def around(kit, gds_path, kind="ptap", width_um=0.5, net="SUB"):
    """Ring that clears every drawn layer of the top cell of a GDS file."""
    path = Path(gds_path)
    if not path.is_file():
        raise NavapError(f"no such GDS file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise NavapError(f"cannot read {path} as GDS: {err}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise NavapError(f"{path} must hold exactly one top cell, not {len(tops)}")
    top = tops[0]
    if top.bbox().empty():
        raise NavapError(f"top cell {top.name} of {path} is empty")

    box = None
    for name, clearance in _clearances(kit, kind).items():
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
        raise NavapError(f"top cell {top.name} of {path} has no layer that a ring must clear")
    inner = tuple(_outward(kit, v, s) for v, s in ((box.left, -1), (box.bottom, -1), (box.right, 1), (box.top, 1)))
    return GuardRing(kit, inner, kind=kind, width_um=width_um, net=net, name=f"GUARDRING_{top.name}")


def _outward(kit, value, sense):
    grid = kit.grid_um
    steps = value / grid
    steps = -(-steps // 1) if sense > 0 else steps // 1
    return round(steps * grid, 6)
