import re
import tomllib
from pathlib import Path

from navap import build, sizes
from navap.prims.matched import DiffPair, Mirror
from navap.kits import load
from tests.configs import sky130_cells

ROOT = Path(__file__).resolve().parents[1]


def test_every_built_cell_is_signed_off():
    kit = load("sky130")
    cells = sky130_cells()
    drawn = {**build.cells(kit), **build.sizes(kit)}
    signed = {build.signed_name(name, cell): name for name, cell in drawn.items()}
    assert set(cells) == set(signed) | set(build.blocks(kit))
    for cell, name in signed.items():
        assert cells[cell]["layout"] == f"build/sky130/{name}.gds"
        assert cells[cell]["schematic"] == f"build/sky130/{name}.spice"
        assert cells[cell]["lef"] == f"build/sky130/{name}.lef"


def test_sizes_named_by_size():
    for name, cell in build.sizes(load("sky130")).items():
        primitive = getattr(cell, "primitive", cell)
        if hasattr(primitive, "w_um"):
            w = f"{primitive.w_um:g}".replace(".", "p")
            l = f"{primitive.l_um:g}".replace(".", "p")
            assert f"_w{w}_l{l}" in name
        else:
            ohm = primitive.unit_ohm
            value = f"{ohm / 1000:g}k" if ohm >= 1000 else f"{ohm:g}"
            assert name.startswith(f"rarray_{value}_")


def test_sizes_cover_the_review_cases():
    sizes = build.sizes(load("sky130"))
    ratios = {cell.ratio for cell in sizes.values() if hasattr(cell, "ratio")}
    assert {"1:3", "3:5"} <= ratios
    assert any(getattr(cell, "primitive", None) is not None and cell.primitive.polarity == "pmos"
               for cell in sizes.values())
    assert any(cell.w_um == 1.55 and cell.l_um == 0.5 for cell in sizes.values() if hasattr(cell, "w_um"))


def test_size_entries_as_generated():
    for path, text in sizes.files(load("sky130")).items():
        assert (ROOT / path).read_text() == text, f"{path} differs from python3 -m navap.sizes"


def test_every_pair_and_mirror_size_held():
    kit = load("sky130")
    config = tomllib.loads((ROOT / sizes.CONFIG).read_text())
    rows = {spec["name"]: spec for spec in config["spec"]}
    decks = sizes.decks(kit)
    measured = 0
    for name, cell in build.sizes(kit).items():
        if type(cell) is DiffPair:
            kind = f"pair_{cell.polarity[0]}"
            names = [f"size_{name}_offset", f"size_{name}_drain_balance"]
        elif type(cell) is Mirror:
            kind = f"mirror_{cell.polarity[0]}"
            outputs = len(cell.units) - 1
            names = [f"size_{name}{'' if outputs == 1 else f'_d{j}'}_ratio" for j in range(1, outputs + 1)]
        else:
            continue
        measured += 1
        top = build.signed_name(name, cell)
        for row in names:
            assert rows[row]["cell"] == top
            assert rows[row]["figure"].startswith(f"sizes_{kind}.{name}_")
            assert "corners" not in rows[row] and "samples" not in rows[row]
        instances = re.findall(rf"^x\d+ .* {re.escape(top)}$", decks[f"sizes_{kind}"], re.MULTILINE)
        assert len(instances) == 1
    assert measured == 18
    assert len(rows) == 2 * 10 + 9
