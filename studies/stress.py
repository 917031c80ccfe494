"""Diffusion-edge stress against the stress spread: python3 studies/stress.py [--out studies/stress_results.txt].

Each pair and mirror size is drawn with 3, 6 and 10 dummies at each end, extracted at c with its drawn SA
and SB (navap.extract), and simulated at tt with the size decks of navap.sizes. For each it prints the
stress spread of navap.prims.matched.stress_spread, the figure, and the figure per unit of spread, which
the kit's stress limits are set from, and does the same for two wide mirrors of short fingers. Runs in
build/study_stress, one ngspice run per deck kind.
"""
import argparse
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from navap import build, sizes  # noqa: E402
from navap.extract import annotate  # noqa: E402
from navap.kits import load  # noqa: E402
from navap.prims.matched import DiffPair, Mirror, stress_spread  # noqa: E402
from studies.runs import StudyError, simulate, table  # noqa: E402

COUNTS = (3, 6, 10)

# wide, short fingers beyond navap.build.sizes, near weak inversion at 40 uA a unit
EXTRA = {
    "mirror_p_1to2to2_w20_l0p26": dict(ratio="1:2:2", w_um=20.0, l_um=0.26, polarity="pmos"),
    "mirror_n_1to5_w20_l0p26": dict(ratio="1:5", w_um=20.0, l_um=0.26, polarity="nmos"),
}
VALUE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def variant(cell, count):
    common = dict(kit=cell.kit, w_um=cell.w_um, l_um=cell.l_um, polarity=cell.polarity, dummies=count)
    if type(cell) is Mirror:
        return Mirror(ratio=cell.ratio, **common)
    return DiffPair(pattern=cell.pattern, fingers=cell.fingers, **common)


def extract(job):
    name, cell, folder = job
    folder.mkdir(parents=True)
    cell.write(spice=folder / "s.spice", gds=folder / "c.gds", top=name)
    annotate(cell.kit, folder / "c.gds", name, folder / "s.spice", folder / "lod.spice")
    return (folder / "lod.spice").read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", help="also write the table here")
    parser.add_argument("--work", default=str(ROOT / "build" / "study_stress"))
    args = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        print("stress: PDK_ROOT is not set", file=sys.stderr)
        return 1
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    work = Path(args.work)
    shutil.rmtree(work, ignore_errors=True)
    kit = load("sky130")

    # variants by deck kind, named <size>__d<count>
    kinds = {}
    extra = {name: Mirror(kit, **values) for name, values in EXTRA.items()}
    for name, cell in {**build.sizes(kit), **extra}.items():
        if type(cell) not in (DiffPair, Mirror):
            continue
        kind = ("pair" if type(cell) is DiffPair else "mirror", cell.polarity)
        for count in COUNTS:
            kinds.setdefault(kind, {})[f"{name.lower()}__d{count}"] = variant(cell, count)

    rows = []
    try:
        for (kind, polarity), cells in kinds.items():
            jobs = [(name, cell, work / "cells" / name) for name, cell in cells.items()]
            with ThreadPoolExecutor(4) as pool:
                netlists = list(pool.map(extract, jobs))
            (work / f"{kind}_{polarity}.spice").write_text("\n".join(netlists))
            make = sizes.pair_deck if kind == "pair" else sizes.mirror_deck
            title, *body = make(f"{kind}_{polarity}", cells, polarity).splitlines()
            deck = "\n".join([title, f".lib {library} tt", ".param vdd=1.8",
                              f".include {work / f'{kind}_{polarity}.spice'}", *body]) + "\n"
            output = simulate(work / f"run_{kind}_{polarity}", deck)
            values = dict((m.group(1), float(m.group(2))) for m in map(VALUE.match, output.splitlines()) if m)
            for name, cell in cells.items():
                spread = stress_spread(cell.row)
                figure = "offset_mv" if kind == "pair" else ("d1_ratio_err_pct" if len(cell.units) > 2 else
                                                             "ratio_err_pct")
                key = f"{name}_{figure}"
                if key not in values:
                    raise StudyError(f"the {kind} deck printed no {key}")
                value = values[key]
                per = value / spread if spread > 1e-12 else float("nan")
                size, count = name.split("__d")
                rows.append([size, count, f"{spread:.4f}", f"{value:+.3f}", figure.split("_")[-1],
                             f"{per:+.2f}" if spread > 1e-12 else "-"])
    except StudyError as err:
        print(f"stress: {err}", file=sys.stderr)
        return 1
    lines = ["Stress spread and figure at tt with the drawn SA and SB (c), from python3 studies/stress.py", ""]
    lines += table(["size", "dummies", "spread 1/um", "figure", "unit", "per 1/um"], rows)
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.out:
        Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
