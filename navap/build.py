import argparse
import sys
from pathlib import Path

from navap import kits
from navap.blocks import Vcii
from navap.errors import NavapError
from navap.extract import annotate
from navap.prims.guardring import Ringed
from navap.prims.matched import DiffPair, Mirror
from navap.prims.resarray import ResArray

# R1 = 4 units, R2 = 2 units of 1.25 kOhm in one interleaved array
RARRAY = {"unit_ohm": 1250.0, "groups": "R1:4s,R2:2s", "centroid": True}

# Cells whose rows are measured on our own extraction with each device's SA and SB, which Magic does not
# write; the value is the cell's parasitics in the signoff configuration.
LOD_CELLS = {"diffpair_abba": "c", "diffpair_abba_p": "c", "mirror_1to2": "rc"}


def cells(kit):
    """Every signed-off cell of a kit, by cell name."""
    if kit.name != "sky130":
        raise NavapError(f"no cells are drawn for kit {kit.name} yet")
    return {
        "rarray": ResArray(kit, **RARRAY),
        "diffpair_abba": DiffPair(kit, w_um=4.0, l_um=1.0, fingers=8, pattern="ABBA"),
        "diffpair_abba_p": DiffPair(kit, w_um=4.0, l_um=1.0, fingers=8, pattern="ABBA", polarity="pmos"),
        # at 6 um gates two dummies a side keep the stress and the wiring each below 0.1%
        "mirror_1to2": Mirror(kit, ratio="1:2", w_um=12.0, l_um=6.0, interdigitate=True, dummies=4),
        "guardring_pair": Ringed(DiffPair(kit, w_um=4.0, l_um=1.0, fingers=8, pattern="ABBA"), dnw=True),
    }


def blocks(kit):
    """Blocks whose layout is not drawn yet, by cell name; only their SPICE view is written."""
    return {"vcii": Vcii(kit)}


def build(kit_name, out):
    kit = kits.load(kit_name)
    out = Path(out)
    for name, cell in cells(kit).items():
        cell.write(spice=out / f"{name}.spice", gds=out / f"{name}.gds", lef=out / f"{name}.lef", top=name)
        print(f"wrote {out / name}.{{spice,gds,lef}}")
        if name in LOD_CELLS:
            annotate(kit, out / f"{name}.gds", name, out / f"{name}.spice", out / "lod" / f"{name}.spice",
                     rc=LOD_CELLS[name] == "rc")
            print(f"wrote {out / 'lod' / name}.spice")
    for name, block in blocks(kit).items():
        block.write(spice=out / f"{name}.spice")
        print(f"wrote {out / name}.spice")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m navap.build", description="write every view of a kit")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--out", help="default build/KIT")
    args = parser.parse_args(argv)
    try:
        build(args.kit, args.out or f"build/{args.kit}")
    except NavapError as err:
        print(f"navap: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
