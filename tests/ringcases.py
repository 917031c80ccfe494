import hashlib
import tomllib
from pathlib import Path

import klayout.db as db

from navap import build
from navap.checks.rings import kind_of

CASES = Path(__file__).parent / "cases" / "rings" / "cases.toml"


def load_cases(path=CASES):
    with open(path, "rb") as handle:
        return tomllib.load(handle)["case"]


def base_cell(kit, name, folder):
    """GDS of one signed-off cell, written exactly as make build writes it."""
    folder = Path(folder)
    path = folder / f"{name}.gds"
    if not path.exists():
        cells = {**build.cells(kit), **build.sizes(kit)}
        if name not in cells:
            raise KeyError(f"no built cell '{name}'")
        cells[name].write(gds=path, top=build.signed_name(name, cells[name]))
    return path


def primitive(layout):
    found = [cell for cell in layout.each_cell() if kind_of(cell.name)]
    if len(found) != 1:
        raise ValueError(f"a base layout must hold one primitive cell, not {len(found)}")
    return found[0]


def fingerprint(layout):
    """Digest of every shape of a layout, which ties a case to the cell it was made from."""
    lines = []
    for cell in sorted(layout.each_cell(), key=lambda c: c.name):
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each():
                text = shape.text_string if shape.is_text() else ""
                lines.append(f"{cell.name} {info.layer}/{info.datatype} {shape.bbox()} {text}")
        for instance in cell.each_inst():
            lines.append(f"{cell.name} inst {instance.cell.name} {instance.cplx_trans}")
    return hashlib.sha256("\n".join(sorted(lines)).encode()).hexdigest()[:16]


def to_cell(layout, cell):
    """Transformation from top coordinates into one cell's coordinates (one placement)."""
    trans = db.ICplxTrans()
    while not cell.is_top():
        parents = list(cell.each_parent_inst())
        if len(parents) != 1:
            raise ValueError(f"cell {cell.name} is placed {len(parents)} times")
        trans = parents[0].child_inst().cplx_trans * trans
        cell = layout.cell(parents[0].parent_cell_index())
    return trans.inverted()


def apply(kit, layout, operations, folder):
    """Apply the edits of one case; coordinates are in um in the top cell."""
    dbu = layout.dbu
    base = primitive(layout)
    top = layout.top_cells()[0]

    def index(name):
        return layout.layer(*kit.layer(name))

    def target(step):
        name = step.get("cell")
        if name is None:
            return base
        if name == "top":
            return top
        cell = layout.cell(name)
        if cell is None:
            raise KeyError(f"no cell {name}")
        return cell

    def box(cell, values):
        area = db.DBox(*values).to_itype(dbu)
        return to_cell(layout, cell) * area

    def inside(shape, area):
        return area.contains(shape.bbox().p1) and area.contains(shape.bbox().p2)

    for step in operations:
        kind = step["op"]
        cell = target(step)
        if kind == "cut":
            area = box(cell, step["box"])
            for name in step["layers"]:
                shapes = cell.shapes(index(name))
                region = db.Region(shapes)
                shapes.clear()
                shapes.insert(region - db.Region(area))
        elif kind == "add":
            cell.shapes(index(step["layer"])).insert(box(cell, step["box"]))
        elif kind == "drop":
            area = box(cell, step["box"])
            shapes = cell.shapes(index(step["layer"]))
            doomed = [shape for shape in shapes.each() if shape.bbox() == area]
            if not doomed:
                raise ValueError(f"no {step['layer']} shape spans {step['box']}")
            for shape in doomed:
                shapes.erase(shape)
        elif kind in ("move", "swap"):
            area = box(cell, step["box"])
            names = step["layers"] if kind == "move" else [step["from"]]
            shift = db.Trans(db.DVector(step.get("dx", 0.0), step.get("dy", 0.0)).to_itype(dbu))
            for name in names:
                shapes = cell.shapes(index(name))
                chosen = [shape for shape in shapes.each() if inside(shape, area)]
                if not chosen:
                    raise ValueError(f"no {name} shape inside {step['box']}")
                for shape in chosen:
                    if kind == "move":
                        shape.transform(shift)
                    else:
                        cell.shapes(index(step["to"])).insert(shape)
                        shapes.erase(shape)
        elif kind == "unlabel":
            removed = 0
            for each in layout.each_cell():
                for layer in layout.layer_indexes():
                    shapes = each.shapes(layer)
                    for shape in [s for s in shapes.each() if s.is_text() and s.text_string == step["text"]]:
                        shapes.erase(shape)
                        removed += 1
            if not removed:
                raise ValueError(f"no label {step['text']}")
        elif kind == "rename":
            cell.name = step["to"]
        elif kind == "repeat":
            shift = db.Trans(db.DVector(0.0, step["dy"]).to_itype(dbu))
            for each in (cell, top) if cell is not top else (cell,):
                local = to_cell(layout, each) * shift * to_cell(layout, each).inverted()
                for layer in layout.layer_indexes():
                    shapes = each.shapes(layer)
                    for shape in list(shapes.each()):
                        shapes.insert(shape).transform(local)
        elif kind == "merge":
            other = db.Layout()
            other.read(str(base_cell(kit, step["base"], folder)))
            source = primitive(other)
            copy = layout.create_cell(step["rename"])
            copy.copy_tree(source)
            placed = to_cell(other, source).inverted()
            shift = db.ICplxTrans(db.Trans(db.DVector(step["dx"], 0.0).to_itype(dbu)))
            top.insert(db.CellInstArray(copy.cell_index(), shift * placed))
        else:
            raise ValueError(f"unknown edit '{kind}'")
    return layout
