import argparse
import re
import sys
from pathlib import Path

from navap import kits
from navap.errors import NavapError
from navap.prims.guardring import KINDS, around
from navap.prims.matched import DiffPair, Mirror
from navap.prims.resarray import ResArray

SI = {"": 1.0, "m": 1e-3, "k": 1e3, "meg": 1e6, "M": 1e6, "g": 1e9, "G": 1e9}
VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[mkMgG]?)(?:ohm|Ohm)?$")


def si_value(text):
    """'1.25k' -> 1250.0; 'meg' as in SPICE, and M also means mega here."""
    match = VALUE.match(text.strip())
    if not match:
        raise NavapError(f"cannot read '{text}' as a value; write for example 1.25k or 1250")
    return float(match.group(1)) * SI[match.group(2)]


# COMMANDS

def _written(primitive, out):
    stem = Path(out) / primitive.name.lower()
    primitive.write(spice=f"{stem}.spice", gds=f"{stem}.gds", lef=f"{stem}.lef")
    return [f"{stem}.{ext}" for ext in ("spice", "gds", "lef")]


def _resarray(args):
    kit = kits.load(args.kit)
    array = ResArray(kit, si_value(args.unit), args.groups, centroid=args.centroid,
                     strips=args.strips, dummies=not args.no_dummies)
    return _written(array, args.out)


def _diffpair(args):
    kit = kits.load(args.kit)
    pair = DiffPair(kit, w_um=args.w, l_um=args.l, fingers=args.fingers, pattern=args.pattern,
                    dummies=args.dummies, rows=args.rows, polarity=args.polarity)
    return _written(pair, args.out)


def _mirror(args):
    kit = kits.load(args.kit)
    mirror = Mirror(kit, ratio=args.ratio, l_um=args.l, w_um=args.w, interdigitate=args.interdigitate,
                    dummies=args.dummies, polarity=args.polarity)
    return _written(mirror, args.out)


def _guardring(args):
    kit = kits.load(args.kit)
    ring = around(kit, args.around, kind=args.kind, width_um=args.width, net=args.net, dnw=args.dnw,
                  well_net=args.well_net)
    return _written(ring, args.out)


def parser():
    top = argparse.ArgumentParser(prog="navap")
    commands = top.add_subparsers(dest="command", required=True)
    prim = commands.add_parser("prim", help="draw one primitive").add_subparsers(dest="prim", required=True)

    resarray = prim.add_parser("resarray", help="unit-resistor array with interleaved groups")
    resarray.add_argument("--kit", required=True)
    resarray.add_argument("--unit", required=True, help="unit value in ohms, SI suffix allowed (1.25k)")
    resarray.add_argument("--groups", required=True, help="NAME:COUNTs,... (R1:4s,R2:2s)")
    resarray.add_argument("--centroid", action="store_true", help="interleave the groups in common centroid")
    resarray.add_argument("--strips", type=int, default=5, help="parallel strips per unit")
    resarray.add_argument("--no-dummies", action="store_true")
    resarray.add_argument("--out", default=".")
    resarray.set_defaults(run=_resarray)

    diffpair = prim.add_parser("diffpair", help="matched pair in one row with dummies and ring")
    diffpair.add_argument("--kit", required=True)
    diffpair.add_argument("--w", type=float, default=4.0, help="finger width in um")
    diffpair.add_argument("--l", type=float, default=1.0, help="gate length in um")
    diffpair.add_argument("--fingers", type=int,
                          help="fingers of each device, a multiple of the pattern's (default: two per letter)")
    diffpair.add_argument("--pattern", default="ABBA")
    diffpair.add_argument("--dummies", type=int, help="dummy fingers at each row end (default 3 nmos, 6 pmos)")
    diffpair.add_argument("--rows", type=int, default=1)
    diffpair.add_argument("--polarity", choices=("nmos", "pmos"), default="nmos")
    diffpair.add_argument("--out", default=".")
    diffpair.set_defaults(run=_diffpair)

    mirror = prim.add_parser("mirror", help="current mirror with integer ratio")
    mirror.add_argument("--kit", required=True)
    mirror.add_argument("--ratio", required=True, help="reference to outputs, such as 1:2")
    mirror.add_argument("--w", type=float, default=4.0, help="finger width in um")
    mirror.add_argument("--l", type=float, default=2.0, help="gate length in um")
    mirror.add_argument("--interdigitate", action="store_true")
    mirror.add_argument("--dummies", type=int, help="dummy fingers at each row end (default 3 nmos, 6 pmos)")
    mirror.add_argument("--polarity", choices=("nmos", "pmos"), default="nmos")
    mirror.add_argument("--out", default=".")
    mirror.set_defaults(run=_mirror)

    guardring = prim.add_parser("guardring", help="tap ring around the top cell of a GDS file")
    guardring.add_argument("--kit", required=True)
    guardring.add_argument("--around", required=True, metavar="FILE.gds")
    guardring.add_argument("--kind", choices=KINDS, help="follows the well of the contents: ntap when all lies in one n-well")
    guardring.add_argument("--width", type=float, default=0.5, help="ring width in um")
    guardring.add_argument("--net", help="ring net (default NW for ntap, SUB for ptap)")
    guardring.add_argument("--dnw", action="store_true", help="deep n-well under the ring, with its n-well ring")
    guardring.add_argument("--well-net", default="VDD", help="net of the n-well ring with --dnw")
    guardring.add_argument("--out", default=".")
    guardring.set_defaults(run=_guardring)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        written = args.run(args)
    except NavapError as err:
        print(f"navap: error: {err}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
