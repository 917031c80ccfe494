import math
from pathlib import Path

import klayout.db as db

from navap.errors import NavapError


class Drawing:
    """One klayout.db layout in kit units, drawn in um."""

    def __init__(self, kit, top):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = kit.dbu_um
        self.top = self.layout.create_cell(top)
        self._layers = {}

    def index(self, name):
        if name not in self._layers:
            layer, datatype = self.kit.layer(name)
            self._layers[name] = self.layout.layer(layer, datatype)
        return self._layers[name]

    def dbu(self, value_um):
        return int(round(value_um / self.kit.dbu_um))

    def dbox(self, x1, y1, x2, y2):
        return db.Box(self.dbu(min(x1, x2)), self.dbu(min(y1, y2)),
                      self.dbu(max(x1, x2)), self.dbu(max(y1, y2)))

    def box(self, layer, x1, y1, x2, y2, cell=None):
        if abs(x2 - x1) < 1e-9 or abs(y2 - y1) < 1e-9:
            raise NavapError(f"empty shape on {layer}")
        (cell or self.top).shapes(self.index(layer)).insert(self.dbox(x1, y1, x2, y2))

    def region(self, layer, region, cell=None):
        (cell or self.top).shapes(self.index(layer)).insert(region)

    def label(self, layer, text, x, y, cell=None):
        (cell or self.top).shapes(self.index(layer)).insert(
            db.Text(text, db.Trans(db.Point(self.dbu(x), self.dbu(y)))))

    def pin(self, metal, net, x1, y1, x2, y2, cell=None):
        """Drawn metal, pin shape and label for one port."""
        self.box(metal, x1, y1, x2, y2, cell)
        self.box(f"{metal}_pin", x1, y1, x2, y2, cell)
        self.label(f"{metal}_label", net, (x1 + x2) / 2, (y1 + y2) / 2, cell)

    def to_origin(self):
        """Move the top cell so its bounding box starts at (0, 0); returns the shift in um."""
        bbox = self.top.bbox()
        if bbox.empty():
            raise NavapError(f"cell {self.top.name} is empty")
        self.top.transform(db.Trans(-bbox.left, -bbox.bottom))
        return -bbox.left * self.kit.dbu_um, -bbox.bottom * self.kit.dbu_um

    def cuts(self, layer, x1, y1, x2, y2, size, space, cell=None, every=1):
        """Fill a rectangle with a centred array of square cuts, keeping every `every`-th row; returns the count."""
        grid = self.kit.grid_um
        columns = int(math.floor((x2 - x1 + space) / (size + space) + 1e-9))
        rows = int(math.floor((y2 - y1 + space) / (size + space) + 1e-9))
        if columns < 1 or rows < 1:
            raise NavapError(f"no room for a {layer} cut in {x2 - x1:.3f} x {y2 - y1:.3f} um")
        pitch = size + space
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        start_x = _on_grid(x1 + (x2 - x1 - span_x) / 2, grid)
        start_y = _on_grid(y1 + (y2 - y1 - span_y) / 2, grid)
        kept = range(0, rows, every)
        for i in range(columns):
            for j in kept:
                x = start_x + i * pitch
                y = start_y + j * pitch
                self.box(layer, x, y, x + size, y + size, cell)
        return columns * len(kept)


def _on_grid(value, grid):
    return round(math.floor(value / grid + 1e-9) * grid, 6)


def merged_rectangles(region):
    """Manhattan region as a list of non-overlapping boxes."""
    return [poly.bbox() for poly in region.merged().decompose_trapezoids_to_region(
        db.Polygon.TD_htrapezoids).each()]


def shifted(pins, dx, dy):
    """Port boxes (net -> [(metal, box)]) moved by dx, dy."""
    return {net: [(metal, (x1 + dx, y1 + dy, x2 + dx, y2 + dy)) for metal, (x1, y1, x2, y2) in shapes]
            for net, shapes in pins.items()}


GDS_HEADER = b"\x00\x06\x00\x02"


def read_gds(path):
    """Layout of a GDS file; a missing, garbled or non-GDS file is an error."""
    path = Path(path)
    if not path.is_file():
        raise NavapError(f"no such GDS file: {path}")

    # KLayout guesses the format from the content, so the GDS header record is checked first
    with path.open("rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise NavapError(f"cannot read {path} as GDS: no GDS header record")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise NavapError(f"cannot read {path} as GDS: {err}") from None
    return layout


def wrapper(name, top):
    """Name of the cell that wraps primitive `name`, or None where `top` asks for none or is `name` itself."""
    if not top or top == name:
        return None
    if top.lower() == name.lower():
        raise NavapError(f"a top cell {top} would clash with the primitive {name}, because SPICE names are "
                         f"case-blind; name it {name} or something else")
    return top


def build_cell(kit, name, draw, body, top=None):
    """Draw a primitive at the origin, with a pin and label per port; `top` wraps it in a cell of that name."""
    top = wrapper(name, top)
    drawing = Drawing(kit, top or name)
    if top:
        inner = drawing.layout.create_cell(name)
        pins = draw(drawing, inner)
        drawing.top.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    else:
        pins = draw(drawing)
    pins = shifted(pins, *drawing.to_origin())

    # the ring net takes its pin on the left side of the ring
    for net, shapes in pins.items():
        metal, box = shapes[2] if net == body else shapes[0]
        drawing.box(f"{metal}_pin", *box)
        drawing.label(f"{metal}_label", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return drawing, pins
