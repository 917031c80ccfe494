import os
import tempfile
from pathlib import Path

import klayout.db as db

from navap.errors import NavapError
from navap.layout import merged_rectangles, wrapper

LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3"}


def _umask():
    mask = os.umask(0)
    os.umask(mask)
    return mask


def write_views(views):
    """Write several views so that either all land or none does.

    `views` maps a target path to a callable that writes the view to the path it is given.
    """
    staged = []
    created = []
    done = False
    try:
        for target, writer in views.items():
            target = Path(target)
            created += _make_parents(target.parent)
            handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=f".{target.name}.", suffix=".part")
            os.close(handle)
            staged.append((Path(temporary), target))
            writer(Path(temporary))
        mode = 0o666 & ~_umask()
        for temporary, target in staged:
            os.chmod(temporary, mode)
            os.replace(temporary, target)
        done = True
    finally:
        for temporary, _ in staged:
            if temporary.exists():
                temporary.unlink()
        if not done:
            for folder in reversed(created):
                if folder.is_dir() and not any(folder.iterdir()):
                    folder.rmdir()


def _make_parents(folder):
    """Create a folder and its missing parents; returns those created, outermost first."""
    missing = []
    while not folder.exists():
        missing.append(folder)
        folder = folder.parent
    missing.reverse()
    for path in missing:
        path.mkdir()
    return missing


def write_gds(drawing, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    drawing.layout.write(str(path), options)


def lef_text(drawing, ports, obstruct=("li", "met1", "met2")):
    """LEF abstract of the top cell: ports maps net -> list of (metal, box in um)."""
    layout = drawing.layout
    top = drawing.top
    dbu = layout.dbu
    bbox = top.dbbox()
    if bbox.empty():
        raise NavapError(f"cell {top.name} is empty")
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {top.name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {top.name} 0 0 ;",
        f"  SIZE {bbox.right:.3f} BY {bbox.top:.3f} ;",
    ]
    if abs(bbox.left) > 1e-9 or abs(bbox.bottom) > 1e-9:
        raise NavapError(f"cell {top.name} must start at the origin")
    pin_region = {metal: db.Region() for metal in obstruct}
    for net, shapes in ports.items():
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", "    USE SIGNAL ;", "    PORT"]
        for metal, box in shapes:
            x1, y1, x2, y2 = box
            lines += [f"      LAYER {LEF_LAYERS[metal]} ;",
                      f"        RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;"]
            if metal in pin_region:
                pin_region[metal].insert(drawing.dbox(x1, y1, x2, y2))
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for metal in obstruct:
        region = db.Region(top.begin_shapes_rec(drawing.index(metal))) - pin_region[metal]
        boxes = merged_rectangles(region)
        if not boxes:
            continue
        lines.append(f"    LAYER {LEF_LAYERS[metal]} ;")
        for box in boxes:
            lines.append(f"      RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} "
                         f"{box.right * dbu:.3f} {box.top * dbu:.3f} ;")
    lines += ["  END", f"END {top.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_cell(drawing, pins, spice_text, name, ports, spice=None, gds=None, lef=None, top=None):
    """Write the views of one primitive; `top` wraps the subcircuit in one of that name."""
    top = wrapper(name, top)
    if top:
        spice_text += f".subckt {top} {' '.join(ports)}\nx1 {' '.join(ports)} {name}\n.ends {top}\n"
    views = {}
    if spice:
        views[spice] = lambda path: Path(path).write_text(spice_text)
    if gds:
        views[gds] = lambda path: write_gds(drawing, path)
    if lef:
        views[lef] = lambda path: Path(path).write_text(lef_text(drawing, pins))
    write_views(views)
