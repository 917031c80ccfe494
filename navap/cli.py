import argparse
import math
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
    value = float(match.group(1)) * SI[match.group(2)]
    if not math.isfinite(value):
        raise NavapError(f"'{text}' is too large a value")
    return value


def um(text):
    """A length in um as plain decimals; argparse names it 'um value' when it is refused."""
    if not re.fullmatch(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?", text.strip()):
        raise ValueError(text)
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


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


def _given(**options):
    """Options the user gave, so the primitive's own defaults stand for the rest."""
    return {name: value for name, value in options.items() if value is not None}


def _diffpair(args):
    kit = kits.load(args.kit)
    pair = DiffPair(kit, **_given(w_um=args.w, l_um=args.l, fingers=args.fingers, pattern=args.pattern,
                                  dummies=args.dummies, rows=args.rows, polarity=args.polarity))
    return _written(pair, args.out)


def _mirror(args):
    kit = kits.load(args.kit)
    mirror = Mirror(kit, ratio=args.ratio, interdigitate=args.interdigitate,
                    **_given(w_um=args.w, l_um=args.l, dummies=args.dummies, polarity=args.polarity))
    return _written(mirror, args.out)


def _default(primitive, name):
    return primitive.__dataclass_fields__[name].default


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
    resarray.add_argument("--groups", required=True,
                          help=f"NAME:COUNTs,... (R1:4s,R2:2s), units in all at most {kits.bounds('resistor_units')}")
    resarray.add_argument("--centroid", action="store_true", help="interleave the groups in common centroid")
    resarray.add_argument("--strips", type=int, default=_default(ResArray, "strips"),
                          help=f"strips per unit, at most {kits.bounds('strips')} (default %(default)s)")
    resarray.add_argument("--no-dummies", action="store_true")
    resarray.add_argument("--out", default=".")
    resarray.set_defaults(run=_resarray)

    diffpair = prim.add_parser("diffpair", help="matched pair in one row with dummies and ring")
    diffpair.add_argument("--kit", required=True)
    diffpair.add_argument("--w", type=um, help=f"finger width in um, at most {kits.bounds('finger_w_um')} "
                                                  f"(default {_default(DiffPair, 'w_um'):g})")
    diffpair.add_argument("--l", type=um, help=f"gate length in um, at most {kits.bounds('gate_l_um')} "
                                                  f"(default {_default(DiffPair, 'l_um'):g})")
    diffpair.add_argument("--fingers", type=int,
                          help=f"fingers of each device, a multiple of the pattern's, at most {kits.bounds('fingers')} "
                               "(default two per letter)")
    diffpair.add_argument("--pattern", help=f"letters A and B (default {_default(DiffPair, 'pattern')})")
    diffpair.add_argument("--dummies", type=int, help=f"dummy fingers at each row end, at most {kits.bounds('dummies')} "
                                                      "(default the least that the kit's stress spread allows)")
    diffpair.add_argument("--rows", type=int, help="rows of the pair; only 1 is drawn yet")
    diffpair.add_argument("--polarity", choices=("nmos", "pmos"))
    diffpair.add_argument("--out", default=".")
    diffpair.set_defaults(run=_diffpair)

    mirror = prim.add_parser("mirror", help="current mirror with integer ratio")
    mirror.add_argument("--kit", required=True)
    mirror.add_argument("--ratio", required=True,
                        help=f"reference to outputs, such as 1:2, units in all at most {kits.bounds('mirror_units')}")
    mirror.add_argument("--w", type=um, help=f"finger width in um, at most {kits.bounds('finger_w_um')} "
                                                f"(default {_default(Mirror, 'w_um'):g})")
    mirror.add_argument("--l", type=um, help=f"gate length in um, at most {kits.bounds('gate_l_um')} "
                                                f"(default {_default(Mirror, 'l_um'):g})")
    mirror.add_argument("--interdigitate", action=argparse.BooleanOptionalAction,
                        default=_default(Mirror, "interdigitate"),
                        help="reference and output units in one common centroid row (default %(default)s)")
    mirror.add_argument("--dummies", type=int, help=f"dummy fingers at each row end, at most {kits.bounds('dummies')} "
                                                    "(default the least that the kit's stress spread allows)")
    mirror.add_argument("--polarity", choices=("nmos", "pmos"))
    mirror.add_argument("--out", default=".")
    mirror.set_defaults(run=_mirror)

    guardring = prim.add_parser("guardring", help="tap ring around the top cell of a GDS file")
    guardring.add_argument("--kit", required=True)
    guardring.add_argument("--around", required=True, metavar="FILE.gds",
                           help=f"cell to surround, with ring sides of at most {kits.bounds('ring_side_um')} um")
    guardring.add_argument("--kind", choices=KINDS, help="follows the well of the contents: ntap when all lies in one n-well")
    guardring.add_argument("--width", type=um, default=0.5,
                           help=f"ring width in um, at most {kits.bounds('ring_width_um')} (default %(default)s)")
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
    except OSError as err:
        print(f"navap: error: cannot write the views: {err}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
