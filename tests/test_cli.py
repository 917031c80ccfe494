import klayout.db as db
import pytest

from navap.cli import main, si_value
from navap.errors import NavapError

RESARRAY = ["prim", "resarray", "--kit", "sky130", "--unit", "1.25k", "--groups", "R1:4s,R2:2s", "--centroid"]


def files(folder):
    return sorted(p.relative_to(folder).as_posix() for p in folder.rglob("*")) if folder.exists() else []


@pytest.mark.parametrize("text, value", [("1.25k", 1250.0), ("1250", 1250.0), ("2meg", 2e6), ("1.5e3", 1500.0),
                                         ("470m", 0.47), ("1kOhm", 1000.0)])
def test_si_value(text, value):
    assert si_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "k", "1.2x", "1,25k", "1.25 k", "-1k", "1kk"])
def test_si_value_garbled(text):
    with pytest.raises(NavapError):
        si_value(text)


def test_resarray_writes_three_views(tmp_path):
    out = tmp_path / "out"
    assert main(RESARRAY + ["--out", str(out)]) == 0
    assert files(out) == [f"resarray_r1x4_r2x2_1250_cc.{ext}" for ext in ("gds", "lef", "spice")]


@pytest.mark.parametrize("change", [
    ["--kit", "nokit"],
    ["--unit", "1.2x"],
    ["--unit", "0"],
    ["--unit", "10"],
    ["--groups", "R1:4"],
    ["--groups", "R1:0s"],
    ["--groups", "A:3s,B:1s"],
    ["--strips", "0"],
])
def test_resarray_errors_write_nothing(tmp_path, capsys, change):
    out = tmp_path / "out" / "deeper"
    argv = list(RESARRAY)
    for key, value in zip(change[::2], change[1::2]):
        if key in argv:
            argv[argv.index(key) + 1] = value
        else:
            argv += [key, value]
    assert main(argv + ["--out", str(out)]) == 1
    assert "navap: error:" in capsys.readouterr().err
    assert files(tmp_path) == []


def test_guardring_around(tmp_path):
    source = tmp_path / "src"
    assert main(RESARRAY + ["--out", str(source)]) == 0
    out = tmp_path / "ring"
    assert main(["prim", "guardring", "--kit", "sky130", "--around",
                 str(source / "resarray_r1x4_r2x2_1250_cc.gds"), "--out", str(out)]) == 0
    assert len(files(out)) == 3


def _gds(path, build):
    layout = db.Layout()
    build(layout)
    layout.write(str(path))
    return path


@pytest.mark.parametrize("case", ["missing", "garbled", "empty_file", "no_shapes", "two_tops", "folder"])
def test_guardring_bad_gds_writes_nothing(tmp_path, capsys, case):
    source = tmp_path / "in"
    source.mkdir()
    path = source / "device.gds"
    if case == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    elif case == "empty_file":
        path.write_bytes(b"")
    elif case == "no_shapes":
        _gds(path, lambda layout: layout.create_cell("EMPTY"))
    elif case == "two_tops":
        def two(layout):
            for name in ("A", "B"):
                cell = layout.create_cell(name)
                cell.shapes(layout.layer(66, 20)).insert(db.Box(0, 0, 1000, 1000))
        _gds(path, two)
    elif case == "folder":
        path.mkdir()
    out = tmp_path / "ring"
    assert main(["prim", "guardring", "--kit", "sky130", "--around", str(path), "--out", str(out)]) == 1
    assert "navap: error:" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("argv", [
    ["prim", "diffpair", "--kit", "sky130", "--w", "4", "--l", "1", "--fingers", "4", "--pattern", "ABBA", "--dummies", "2"],
    ["prim", "mirror", "--kit", "sky130", "--ratio", "1:2", "--l", "2", "--interdigitate"],
])
def test_transistor_prims_write_three_views(tmp_path, argv):
    assert main(argv + ["--out", str(tmp_path / "out")]) == 0
    assert len(files(tmp_path / "out")) == 3


@pytest.mark.parametrize("argv", [
    ["prim", "diffpair", "--kit", "sky130", "--fingers", "4", "--pattern", "ABB"],
    ["prim", "diffpair", "--kit", "sky130", "--fingers", "6", "--pattern", "ABBA"],
    ["prim", "diffpair", "--kit", "sky130", "--fingers", "3", "--pattern", "ABBA"],
    ["prim", "diffpair", "--kit", "sky130", "--rows", "2"],
    ["prim", "diffpair", "--kit", "sky130", "--dummies", "-1"],
    ["prim", "mirror", "--kit", "sky130", "--ratio", "1:2", "--dummies", "-2"],
    ["prim", "diffpair", "--kit", "nokit"],
    ["prim", "mirror", "--kit", "sky130", "--ratio", "1:1.5"],
    ["prim", "mirror", "--kit", "sky130", "--ratio", "2"],
])
def test_transistor_prim_errors_write_nothing(tmp_path, capsys, argv):
    assert main(argv + ["--out", str(tmp_path / "out")]) == 1
    assert "navap: error:" in capsys.readouterr().err
    assert files(tmp_path) == []


def test_guardring_dnw(tmp_path, capsys):
    assert main(["prim", "diffpair", "--kit", "sky130", "--out", str(tmp_path / "pair")]) == 0
    source = tmp_path / "pair" / "diffpair_n_w4_l1_abba_d3.gds"
    assert main(["prim", "guardring", "--kit", "sky130", "--around", str(source), "--dnw", "--out", str(tmp_path / "ring")]) == 0
    assert "SUB VDD" in next((tmp_path / "ring").glob("*.spice")).read_text()
    assert main(["prim", "guardring", "--kit", "sky130", "--around", str(source), "--dnw", "--kind", "ntap",
                 "--out", str(tmp_path / "bad")]) == 1
    assert not (tmp_path / "bad").exists()
