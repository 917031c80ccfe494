import cmath
import importlib.util
import math
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]

# Linear stand-ins for the cells: VCII1 with beta1 = 0.98 behind a 1 kOhm, 1 nF pole (159.155 kHz),
# eta1 = 1.02, alpha1 = 0.99, r_z1 = 12 Ohm, r_y1 = 50 Ohm and 20 kOhm parallel 1 pF on X1;
# VCII2 with beta2 = 0.97 and r_y2 = 60 Ohm.
CELLS = """\
.subckt vcii Y X1 X2 Z AGND IREF VDD VSS
vin Y yi 0
ry yi AGND 50
ebuffer p0 AGND yi AGND 1
rpole p0 p 1k
cpole p AGND 1n
gx1 X1 AGND p AGND 0.0196
rx1 X1 AGND 20k
cx1 X1 AGND 1p
fx2 X2 AGND vin 1.02
ez zi AGND X1 AGND 0.99
rz zi Z 12
riref IREF VSS 100k
.ends vcii

.subckt vcii_1x Y X1 Z AGND IREF VDD VSS
vin Y yi 0
ry yi AGND 60
fx1 X1 AGND vin 0.97
ez Z AGND X1 AGND 1
riref IREF VSS 100k
.ends vcii_1x

.subckt rarray R1P R1N R2P R2N SUB
r1 R1P R1N 5k
r2 R2P R2N 2.5k
.ends rarray

.subckt carray CT CB CCT CCB SUB
c1 CT CB 50p
c2 CCT CCB 7p
.ends carray

.subckt allpass VDD VSS AGND IREF IIN IOUT R3N VOUT
rsplit1 iref1 VDD 100k
rsplit2 iref2 VDD 100k
xvcii1 IIN X1 IOUT Z1 AGND iref1 VDD VSS vcii
xvcii2 Y2 IOUT VOUT AGND iref2 VDD VSS vcii_1x
xr12 X1 AGND Z1 Y2 VSS rarray
xc X1 AGND Y2 Z1 VSS carray
.ends allpass
"""
POLE_HZ = 1 / (2 * math.pi * 1e3 * 1e-9)


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("transfer_study", ROOT / "studies/transfer.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def seated(study, tmp_path_factory):
    folder = tmp_path_factory.mktemp("seat")
    netlist = folder / "cells.spice"
    netlist.write_text(CELLS)
    study.simulate(folder / "run", study.seat_deck(CELLS, netlist, None))
    return {run: study.read_table(folder / "run" / f"{run}.txt", study.SEAT_VECTORS) for run in study.SEAT_RUNS}


def write_table(path, text):
    path.write_text(text)
    return path


# EXTRACTION
def test_terms_of_linear_cells_by_hand(study, seated):
    hz = study.same_grid(seated)
    s = 2j * math.pi * hz
    first = study.vcii1_parameters(seated)
    second = study.vcii2_parameters(seated)

    # 0.98 / (1 + j) at the pole, and 20 kOhm / (1 + j 0.1257) at 1 MHz
    assert first["beta1"] == pytest.approx(0.98 / (1 + 1j * hz / POLE_HZ), rel=1e-6)
    assert first["r_x1"] == pytest.approx(20e3 / (1 + s * 20e3 * 1e-12), rel=1e-6)
    assert first["eta1"] == pytest.approx(numpy.full(hz.shape, 1.02), rel=1e-6)
    assert first["alpha1"] == pytest.approx(numpy.full(hz.shape, 0.99), rel=1e-6)
    assert first["r_z1"] == pytest.approx(numpy.full(hz.shape, 12.0), rel=1e-5)
    assert first["r_y1"] == pytest.approx(numpy.full(hz.shape, 50.0), rel=1e-6)
    assert second["beta2"] == pytest.approx(numpy.full(hz.shape, 0.97), rel=1e-6)
    assert second["r_y2"] == pytest.approx(numpy.full(hz.shape, 60.0), rel=1e-6)

    assert study.pole_hz(hz, first["beta1"]) == pytest.approx(numpy.full(hz.shape, 159154.94), rel=1e-6)
    shunt = study.x1_shunt(seated, {"R1": 5e3, "C": 50e-12})
    assert shunt == pytest.approx(first["r_x1"], rel=1e-6)


def test_model_by_hand(study):
    # H = -eta1 + alpha1 beta1 beta2 R1' / ((1 + s C R1') (r_z1 + R2 / (1 + s Cc R2) + r_y2)), R1' = R1 || r_x1
    hz = numpy.array([10e3, 636.6e3, 10e6])
    s = 2j * math.pi * hz
    terms = {"R1": 5e3, "R2": 2.5e3, "C": 50e-12, "Cc": 7e-12, "beta1": 0.98 / (1 + 1j * hz / 80e6),
             "eta1": numpy.full(3, 1.02 + 0j), "alpha1": numpy.full(3, 0.99 + 0j),
             "r_x1": 20e3 / (1 + s * 20e3 * 1e-12), "r_z1": 12 + s * 4e-6, "beta2": numpy.full(3, 0.97 + 0j),
             "r_y2": 60 + s * 1e-6}
    r1 = 1 / (1 / 5e3 + 1 / terms["r_x1"])
    branch = terms["r_z1"] + 2.5e3 / (1 + s * 7e-12 * 2.5e3) + terms["r_y2"]
    expected = -1.02 + 0.99 * terms["beta1"] * 0.97 * r1 / ((1 + s * 50e-12 * r1) * branch)
    assert study.model_response(hz, terms) == pytest.approx(expected, rel=1e-9)

    # (1 - j) / (1 + j) = -j at fo
    ideal = study.ideal_response([1 / (2 * math.pi * 5e3 * 50e-12)], {"R1": 5e3, "C": 50e-12})
    assert ideal[0] == pytest.approx(-1j, abs=1e-12)


def test_passives_by_hand(study):
    # 5 kOhm with 80 fF across it and 50 pF, read at 10 kHz; the sources carry minus the load current
    omega = 2 * math.pi * numpy.array([10e3, 1e6])
    run = {"hz": omega / (2 * math.pi), "i(vr1)": -(1 / 5e3 + 1j * omega * 80e-15),
           "i(vr2)": numpy.full(2, -1 / 2.5e3 + 0j), "i(vc)": -1j * omega * 50e-12, "i(vcc)": -1j * omega * 7e-12}
    values = study.passives({"allpass": run})
    assert values["R1"] == pytest.approx(5e3, rel=1e-6)
    assert values["R2"] == pytest.approx(2.5e3, rel=1e-12)
    assert values["C"] == pytest.approx(50e-12, rel=1e-12)
    assert values["Cc"] == pytest.approx(7e-12, rel=1e-12)
    assert study.r1_body_f({"allpass": run}) == pytest.approx(80e-15, rel=1e-9)


def test_fit_of_one_pole_and_one_inductor(study):
    hz = numpy.geomspace(10e3, 10e6, 31)
    s = 2j * math.pi * hz
    values = {"beta1": 0.99 / (1 + 1j * hz / 70e6), "eta1": 1.01 / (1 + 1j * hz / 60e6),
              "alpha1": 1 / (1 + 1j * hz / 90e6), "beta2": 0.98 / (1 + 1j * hz / 50e6),
              "r_z1": 3 + s * 4e-6, "r_y2": 50 + s * 1.2e-6, "r_x1": 1 / (1 / 5e6 + s * 30e-15)}
    # the DC gain is read at 10 kHz, which is (10 kHz / 50 MHz)^2 = 4e-8 low
    terms = study.fitted(hz, values, 1e6)
    for name, value in values.items():
        assert terms[name] == pytest.approx(value, rel=1e-7), name


# COMPARISON
def shifted(reference, db, deg):
    return reference * 10 ** (numpy.asarray(db) / 20) * numpy.exp(1j * numpy.radians(deg))


@pytest.mark.parametrize("db, deg, within", [
    ((0.1001, 0.05, -0.02), (0.2, -0.5, 0.1), False),
    ((-0.02, 0.05, -0.1001), (0.2, -0.5, 0.1), False),
    ((0.02, 0.05, 0.01), (-1.001, 0.5, 0.9), False),
    ((0.02, 0.05, 0.01), (0.9, 0.5, 1.001), False),
    ((0.0999, 0.05, -0.0998), (-0.998, 0.5, 0.999), True),
])
def test_compare_at_the_limit(study, db, deg, within):
    hz = numpy.array([10e3, 1e6, 10e6])
    reference = numpy.array([0.95, 0.9 * cmath.exp(-1j * math.pi / 2), 0.85 * cmath.exp(1j * math.radians(179.6))])
    response = shifted(reference, db, deg)
    worst_db = int(numpy.argmax(numpy.abs(db)))
    worst_deg = int(numpy.argmax(numpy.abs(deg)))

    forward = study.compare(hz, response, reference)
    assert forward.db == pytest.approx(db[worst_db], abs=1e-9)
    assert forward.db_hz == hz[worst_db]
    assert forward.deg == pytest.approx(deg[worst_deg], abs=1e-9)
    assert forward.deg_hz == hz[worst_deg]
    assert forward.within() is within

    backward = study.compare(hz, reference, response)
    assert backward.db == pytest.approx(-db[worst_db], abs=1e-9)
    assert backward.deg == pytest.approx(-deg[worst_deg], abs=1e-9)
    assert backward.within() is within


def test_compare_across_180_degrees(study):
    # 179.6 and -179.7 degrees are 0.7 degrees apart, not 359.3
    reference = numpy.array([cmath.exp(1j * math.radians(179.6))])
    response = numpy.array([cmath.exp(1j * math.radians(-179.7))])
    assert study.compare([1e6], response, reference).deg == pytest.approx(0.7, abs=1e-9)


# BAD INPUT
GOOD = "frequency v(a) v(a)\n1e4 1.0 0.0\n2e4 0.9 -0.1\n"


@pytest.mark.parametrize("text, message", [
    ("\n", "is empty"),
    ("frequency v(b) v(b)\n1e4 1.0 0.0\n2e4 0.9 -0.1\n", "not the frequency and v\\(a\\)"),
    ("frequency v(a) v(a)\n1e4 1.0 0.0\n2e4 0.9\n", "line 3 .* has 2 columns, not 3"),
    ("frequency v(a) v(a)\n1e4 1.0 0.0\n2e4 0.9 -0.1x\n", "not a number"),
    ("frequency v(a) v(a)\n1e4 1.0 0.0\n2e4 nan -0.1\n", "not finite"),
    ("frequency v(a) v(a)\n1e4 1.0 0.0\n", "holds 1 frequency points"),
    ("frequency v(a) v(a)\n2e4 1.0 0.0\n1e4 0.9 -0.1\n", "do not rise"),
])
def test_garbled_table(study, tmp_path, text, message):
    with pytest.raises(study.StudyError, match=message):
        study.read_table(write_table(tmp_path / "a.txt", text), ("v(a)",))


def test_good_table(study, tmp_path):
    table = study.read_table(write_table(tmp_path / "a.txt", GOOD), ("v(a)",))
    assert table["v(a)"] == pytest.approx([1.0, 0.9 - 0.1j])


def test_missing_inputs(study, tmp_path):
    with pytest.raises(study.StudyError, match="no ngspice table"):
        study.read_table(tmp_path / "absent.txt", ("v(a)",))
    with pytest.raises(study.StudyError, match="the model needs r_y2"):
        study.model_response([1e6], {"R1": 5e3, "R2": 2.5e3, "C": 50e-12, "Cc": 7e-12, "beta1": 1, "eta1": 1,
                                     "alpha1": 1, "r_x1": 1e6, "r_z1": 3, "beta2": 1})
    with pytest.raises(study.StudyError, match="equal, non-empty rows"):
        study.compare([1e4, 1e5], [1.0, 1.0], [1.0])
    with pytest.raises(study.StudyError, match="not finite"):
        study.compare([1e4], [math.nan], [1.0])
    with pytest.raises(study.StudyError, match="no longer feeds iref1 and iref2"):
        study.splitter(CELLS.replace("rsplit2 iref2 VDD 100k\n", ""))
    with pytest.raises(study.StudyError, match="no subcircuit allpass"):
        study.splitter(CELLS.split(".subckt allpass")[0])


def test_off_grid_table(study):
    hz = study.grid()
    with pytest.raises(study.StudyError, match="seat/y is not on the 40 a decade grid"):
        study.same_grid({"allpass/allpass": {"hz": hz}, "seat/y": {"hz": hz[:-1]}})
