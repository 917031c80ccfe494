import argparse
import sys
from pathlib import Path

from navap import kits
from navap.blocks import Allpass, Vcii
from navap.errors import NavapError
from navap.extract import annotate, magic_setup
from navap.prims.guardring import Ringed
from navap.prims.matched import DiffPair, Mirror
from navap.prims.resarray import ResArray

# R1 = 4 units, R2 = 2 units of 1.25 kOhm in one interleaved array
RARRAY = {"unit_ohm": 1250.0, "groups": "R1:4s,R2:2s", "centroid": True}

# Every pair and mirror is measured on our own extraction with each device's SA and SB, which Magic does
# not write. A mirror's ratio also sees the wiring, so it is extracted at rc; a pair's offset at c.
LOD_PARASITICS = {DiffPair: "c", Mirror: "rc"}

# Signed off under the primitive's own cell name, exactly as the command writes it
AS_DRAWN = {"diffpair_n_w4_l1_abba_d2"}


def signed_name(name, cell):
    """The top cell's name, as the signoff configuration knows it."""
    return cell.name if name in AS_DRAWN else name


def lod_cells(kit):
    """Cells extracted with their SA and SB, by build name, with the parasitics of that extraction."""
    drawn = {**cells(kit), **sizes(kit)}
    return {name: LOD_PARASITICS[type(cell)] for name, cell in drawn.items() if type(cell) in LOD_PARASITICS}


def cells(kit):
    """Every signed-off cell of a kit, by cell name."""
    if kit.name != "sky130":
        raise NavapError(f"no cells are drawn for kit {kit.name} yet")
    return {
        "rarray": ResArray(kit, **RARRAY),
        "diffpair_abba": DiffPair(kit, w_um=4.0, l_um=1.0, fingers=4, pattern="ABBA"),
        "diffpair_abba_p": DiffPair(kit, w_um=4.0, l_um=1.0, fingers=4, pattern="ABBA", polarity="pmos"),
        # at 6 um gates two dummies a side keep the stress and the wiring each below 0.1%
        "mirror_1to2": Mirror(kit, ratio="1:2", w_um=12.0, l_um=6.0, interdigitate=True, dummies=2),
        "guardring_pair": Ringed(DiffPair(kit, w_um=4.0, l_um=1.0, fingers=4, pattern="ABBA"), dnw=True),
    }


def sizes(kit):
    """Each generator at sizes across its range, by cell name; signed off for drc, lvs, pex and lef only."""
    if kit.name != "sky130":
        raise NavapError(f"no cells are drawn for kit {kit.name} yet")

    def pair(w, l, polarity="nmos", pattern="ABBA"):
        return DiffPair(kit, w_um=w, l_um=l, pattern=pattern, polarity=polarity)

    def mirror(ratio, w, l, polarity="nmos"):
        return Mirror(kit, ratio=ratio, w_um=w, l_um=l, interdigitate=True, polarity=polarity)

    return {
        # ring corner contacts at an inner height of 2.21 + 0.34 k um failed licon.2 before
        "diffpair_n_w1p55_l0p5": pair(1.55, 0.5),
        "diffpair_n_w1p4_l0p26": pair(1.4, 0.26),
        "diffpair_n_w2_l0p3_f8": pair(2.0, 0.3, pattern="ABBABAAB"),
        "diffpair_n_w8_l2": pair(8.0, 2.0),
        "diffpair_n_w10_l4": pair(10.0, 4.0),
        # the statement of work's pair, as its command writes it
        "diffpair_n_w4_l1_abba_d2": DiffPair(kit, w_um=4.0, l_um=1.0, fingers=4, pattern="ABBA", dummies=2),
        "diffpair_p_w1p55_l0p5": pair(1.55, 0.5, "pmos"),
        "diffpair_p_w2_l0p26": pair(2.0, 0.26, "pmos"),
        "diffpair_p_w6_l4": pair(6.0, 4.0, "pmos"),
        "diffpair_p_w10_l2": pair(10.0, 2.0, "pmos"),
        "mirror_n_1to1_w1p55_l0p5": mirror("1:1", 1.55, 0.5),
        "mirror_n_1to3_w4_l2": mirror("1:3", 4.0, 2.0),
        "mirror_n_3to5_w2_l1": mirror("3:5", 2.0, 1.0),
        "mirror_n_1to4_w6_l0p5": mirror("1:4", 6.0, 0.5),
        "mirror_n_1to2to3_w2_l1": mirror("1:2:3", 2.0, 1.0),
        "mirror_p_1to2_w4_l2": mirror("1:2", 4.0, 2.0, "pmos"),
        "mirror_p_1to3_w2_l0p5": mirror("1:3", 2.0, 0.5, "pmos"),
        # wide, short fingers near weak inversion at 40 uA a unit, where stress weighs most
        "mirror_p_1to5_w8_l0p5": mirror("1:5", 8.0, 0.5, "pmos"),
        "guardring_n_w1p55_l0p5": Ringed(pair(1.55, 0.5), dnw=True),
        "guardring_n_w4_l1": Ringed(pair(4.0, 1.0)),
        "guardring_p_w4_l1": Ringed(pair(4.0, 1.0, "pmos")),
        "guardring_p_w1p55_l0p5": Ringed(pair(1.55, 0.5, "pmos")),
        "guardring_mirror_n_1to3_w4_l2": Ringed(mirror("1:3", 4.0, 2.0), dnw=True),
        "rarray_500_a4_b2": ResArray(kit, 500.0, "A:4s,B:2s"),
        "rarray_2k_a2_b2": ResArray(kit, 2000.0, "A:2s,B:2s"),
        "rarray_10k_a3_b2": ResArray(kit, 10000.0, "A:3s,B:2s"),
        "rarray_5k_a2_b2_c4": ResArray(kit, 5000.0, "A:2s,B:2s,C:4s"),
        "rarray_20k_r1_8_r2_4_s3": ResArray(kit, 20000.0, "R1:8s,R2:4s", strips=3),
    }


def blocks(kit):
    """Blocks whose layout is not drawn yet, by cell name; only their SPICE view is written."""
    allpass = Allpass(kit)
    return {
        "vcii": Vcii(kit),
        "carray": allpass.cells["carray"],
        "allpass": allpass,
        # strips drawn to the card's value at the crossing, for signoff's corner runs that drop the TC
        "allpass_hot": Allpass(kit, name="allpass_hot", temp_c=125.0, res_corner="low"),
        "allpass_cold": Allpass(kit, name="allpass_cold", temp_c=-40.0, res_corner="high"),
    }


def build(kit_name, out):
    kit = kits.load(kit_name)
    out = Path(out)
    lod = lod_cells(kit)
    if lod:
        magic_setup(kit)
    for name, cell in {**cells(kit), **sizes(kit)}.items():
        top = signed_name(name, cell)
        cell.write(spice=out / f"{name}.spice", gds=out / f"{name}.gds", lef=out / f"{name}.lef", top=top)
        print(f"wrote {out / name}.{{spice,gds,lef}}")
        if name in lod:
            annotate(kit, out / f"{name}.gds", top, out / f"{name}.spice", out / "lod" / f"{name}.spice",
                     rc=lod[name] == "rc")
            print(f"wrote {out / 'lod' / name}.spice")
    for name, block in blocks(kit).items():
        block.write(spice=out / f"{name}.spice", top=name)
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
