import csv

import pytest

from navap import build
from navap.kits import load
from studies import size_figures as figures


def _run(tmp_path, drop=None):
    kit = load("sky130")
    rows = []
    for name, cell in build.sizes(kit).items():
        if type(cell) in (figures.DiffPair, figures.Mirror):
            rows += [row for row, _ in figures.rows_of(name, cell)]
    (tmp_path / "spec").mkdir()
    with open(tmp_path / "spec" / "values.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["row", "where", "value", "unit", "netlist"])
        for row in rows:
            for corner in figures.CORNERS:
                if (row, corner) != drop:
                    out.writerow([row, corner, -0.25, "%", "layout"])
    return tmp_path


def test_every_size_and_corner_written(tmp_path):
    written = figures.text("a run", figures.read(_run(tmp_path)), load("sky130"))
    assert written.count("     - -0.250") == 29 * 8
    assert "``mirror_n_1to4_w6_l0p5``" in written


def test_missing_corner_fails(tmp_path):
    values = figures.read(_run(tmp_path, drop=("size_mirror_p_1to2_w4_l2_ratio", "ff_hot")))
    with pytest.raises(figures.FiguresError, match="size_mirror_p_1to2_w4_l2_ratio"):
        figures.text("a run", values, load("sky130"))


def test_garbled_run_fails(tmp_path):
    folder = _run(tmp_path)
    (folder / "spec" / "values.csv").write_text("row,where,value\nsize_x,tt,abc\n")
    with pytest.raises(figures.FiguresError, match="unreadable"):
        figures.read(folder)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(figures.FiguresError, match="cannot read"):
        figures.read(folder)
