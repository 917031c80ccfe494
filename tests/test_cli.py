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
    ["prim", "diffpair", "--kit", "sky130", "--rows", "0"],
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


RING_SOURCE = ["prim", "diffpair", "--kit", "sky130", "--w", "1.55", "--l", "0.5"]


@pytest.mark.parametrize("argv", [
    RESARRAY,
    ["prim", "diffpair", "--kit", "sky130"],
    ["prim", "mirror", "--kit", "sky130", "--ratio", "1:3"],
    ["prim", "guardring", "--kit", "sky130"],
])
def test_every_written_path_printed(tmp_path, capsys, argv):
    if argv[1] == "guardring":
        assert main(RING_SOURCE + ["--out", str(tmp_path / "source")]) == 0
        capsys.readouterr()
        argv = argv + ["--around", str(next((tmp_path / "source").glob("*.gds")))]
    out = tmp_path / "out"
    assert main(argv + ["--out", str(out)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert sorted(printed) == [str(out / name) for name in files(out)]
    assert len(printed) == 3


def test_defaults_are_the_primitives(tmp_path, capsys):
    assert main(["prim", "diffpair", "--kit", "sky130", "--out", str(tmp_path)]) == 0
    assert main(["prim", "mirror", "--kit", "sky130", "--ratio", "1:2", "--interdigitate", "--out", str(tmp_path)]) == 0
    assert files(tmp_path) == [f"{stem}.{ext}" for stem in ("diffpair_n_w4_l1_abba_d3", "mirror_n_1to2_w4_l2_d7")
                               for ext in ("gds", "lef", "spice")]


def test_mirror_interdigitated_as_the_primitive(monkeypatch):
    seen = []
    monkeypatch.setattr("navap.cli._written", lambda cell, out: seen.append(cell.interdigitate) or [])
    for option in ([], ["--interdigitate"], ["--no-interdigitate"]):
        assert main(["prim", "mirror", "--kit", "sky130", "--ratio", "1:2", *option]) == 0
    assert seen == [True, True, False]


@pytest.mark.parametrize("argv, reason", [
    (["prim", "diffpair", "--kit", "sky130", "--w", "1e6", "--l", "1", "--fingers", "8", "--pattern", "ABBA"],
     "finger width of 1e+06 um is above the largest that kit sky130 takes, 100 um"),
    (["prim", "diffpair", "--kit", "sky130", "--l", "1e6"], "gate length of 1e+06 um is above"),
    (["prim", "diffpair", "--kit", "sky130", "--fingers", "1000000"], "finger count of each device of 1000000"),
    (["prim", "diffpair", "--kit", "sky130", "--dummies", "1000000"], "dummy count at each row end of 1000000"),
    (["prim", "mirror", "--kit", "sky130", "--ratio", "1:1000000"], "unit count of a mirror ratio of 1000001"),
    (["prim", "mirror", "--kit", "sky130", "--ratio", "1:2", "--w", "1e6"], "finger width of 1e+06 um"),
    (RESARRAY[:6] + ["--groups", "R1:1000000s"], "unit count of a resistor array of 1000000"),
    (RESARRAY + ["--strips", "1000000"], "strip count of a resistor unit of 1000000"),
    (["prim", "guardring", "--kit", "sky130", "--width", "1e6"], "guard ring width of 1e+06 um is above"),
])
def test_size_past_the_bound_refused_before_drawing(tmp_path, capsys, monkeypatch, argv, reason):
    if argv[1] == "guardring":
        assert main(RING_SOURCE + ["--out", str(tmp_path / "source")]) == 0
        argv = argv + ["--around", str(next((tmp_path / "source").glob("*.gds")))]
    capsys.readouterr()

    def drawn(*args, **kwargs):
        raise AssertionError("drawing began")

    monkeypatch.setattr("navap.layout.Drawing.box", drawn)
    out = tmp_path / "out"
    assert main(argv + ["--out", str(out)]) == 1
    assert reason in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("command, text", [
    ("diffpair", "finger width in um, at most 100 on sky130 (default 4)"),
    ("diffpair", "gate length in um, at most 100 on sky130 (default 1)"),
    ("diffpair", "at most 64 on sky130"),
    ("mirror", "units in all at most 64 on sky130"),
    ("resarray", "strips per unit, at most 16 on sky130 (default 5)"),
    ("guardring", "ring width in um, at most 10 on ihp-sg13g2, 10 on sky130"),
])
def test_help_names_the_bounds(capsys, command, text):
    with pytest.raises(SystemExit) as done:
        main(["prim", command, "--help"])
    assert done.value.code == 0
    assert text in " ".join(capsys.readouterr().out.split())


def _huge_box(path, side_um):
    def draw(layout):
        layout.dbu = 0.001
        layout.create_cell("TOP").shapes(layout.layer(65, 20)).insert(db.DBox(0, 0, side_um, side_um))
    return _gds(path, draw)


def test_ring_around_a_huge_cell_refused_before_drawing(tmp_path, capsys, monkeypatch):
    def drawn(*args, **kwargs):
        raise AssertionError("drawing began")

    monkeypatch.setattr("navap.layout.Drawing.box", drawn)
    source = _huge_box(tmp_path / "huge.gds", 1e6)
    out = tmp_path / "out"
    assert main(["prim", "guardring", "--kit", "sky130", "--around", str(source), "--out", str(out)]) == 1
    assert "guard ring side of 1e+06 um is above the largest that kit sky130 takes, 30000 um" in capsys.readouterr().err
    assert not out.exists()


NINES = "9" * 5000


@pytest.mark.parametrize("argv", [
    ["prim", "diffpair", "--kit", "sky130", "--dummies", "9" * 400],
    ["prim", "diffpair", "--kit", "sky130", "--fingers", "9" * 399 + "8"],
    ["prim", "mirror", "--kit", "sky130", "--ratio", "1:" + "9" * 4000],
    ["prim", "mirror", "--kit", "sky130", "--ratio", "1:" + NINES],
    RESARRAY[:6] + ["--groups", f"R1:{NINES}s"],
    RESARRAY[:6] + ["--groups", f"R1:{'9' * 399}8s"],
    RESARRAY + ["--strips", "9" * 399 + "8"],
    ["prim", "resarray", "--kit", "sky130", "--unit", "1e400", "--groups", "R1:4s"],
    ["prim", "resarray", "--kit", "sky130", "--unit", "1k", "--groups", "R" + "x" * 260 + ":4s"],
])
def test_huge_or_long_values_refused(tmp_path, capsys, argv):
    assert main(argv + ["--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err.startswith("navap: error: ")
    assert files(tmp_path) == []


@pytest.mark.parametrize("target", ["file", "file/below"])
def test_output_folder_that_cannot_be_made(tmp_path, capsys, target):
    (tmp_path / "file").write_text("")
    assert main(["prim", "diffpair", "--kit", "sky130", "--out", str(tmp_path / target)]) == 1
    assert capsys.readouterr().err.startswith("navap: error: cannot write the views: ")
    assert files(tmp_path) == ["file"]


@pytest.mark.parametrize("argv", [["--width", "0.503"], ["--net", "A B"], ["--dnw", "--well-net", ""]])
def test_ring_arguments_refused(tmp_path, capsys, argv):
    assert main(RING_SOURCE + ["--out", str(tmp_path / "source")]) == 0
    out = tmp_path / "out"
    assert main(["prim", "guardring", "--kit", "sky130", "--around", str(next((tmp_path / "source").glob("*.gds"))),
                 "--out", str(out)] + argv) == 1
    assert "navap: error:" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("value", ["4_0", "nan", "inf", "1e400", "0x10", "4um"])
def test_length_not_plain_decimals_refused(tmp_path, capsys, value):
    with pytest.raises(SystemExit) as done:
        main(["prim", "diffpair", "--kit", "sky130", f"--w={value}", "--out", str(tmp_path / "out")])
    assert done.value.code == 2
    assert f"argument --w: invalid um value: '{value}'" in capsys.readouterr().err
    assert files(tmp_path) == []
