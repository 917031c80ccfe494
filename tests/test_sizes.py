import tomllib
from pathlib import Path

from navap import build
from navap.kits import load

ROOT = Path(__file__).resolve().parents[1]


def test_every_built_cell_is_signed_off():
    kit = load("sky130")
    config = tomllib.loads((ROOT / "signoff" / "sky130.toml").read_text())
    cells = {cell["name"]: cell for cell in config["cell"]}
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
