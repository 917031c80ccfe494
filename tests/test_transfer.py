import cmath
import math

import numpy
import pytest
import sympy

from navap.analysis import transfer
from navap.analysis.transfer import Parameters
from navap.errors import NavapError

FO_HZ = 1 / (2 * math.pi * 5e3 * 50e-12)


def bench(first=Parameters(), second=Parameters()):
    return {**first.values(1), **second.values(2), "R1": 5e3, "R2": 2.5e3, "C": 50e-12}


def crossing(values, low, high):
    # narrow the -90 degree bracket on a log grid, 1000x per pass
    for _ in range(4):
        hz = numpy.geomspace(low, high, 1001)
        below = numpy.angle(transfer.response(values, hz)) < -math.pi / 2
        assert not below[0] and below[-1]
        k = int(numpy.argmax(below))
        low, high = hz[k - 1], hz[k]
    return math.sqrt(low * high)


def test_reduces_to_ideal():
    values = {"alpha1": 1, "beta1": 1, "beta2": 1, "eta1": 1, "r_z1": 0, "r_y2": 0, "r_x1": sympy.oo,
              "R2": transfer.R1 / 2}
    assert sympy.simplify(transfer.current_mode(values) - transfer.ideal()) == 0


def test_ideal_at_fo():
    gain = complex(transfer.ideal().subs({transfer.R1: 5e3, transfer.C: 50e-12, transfer.s: 2j * math.pi * FO_HZ}))
    assert abs(gain) == pytest.approx(1.0, rel=1e-12)
    assert math.degrees(cmath.phase(gain)) == pytest.approx(-90.0, abs=1e-9)


def test_nonideal_by_hand():
    # R1' = 5k || 1M = 4975.12 Ohm, a = 0.995 * 1.01^2 * R1' / (2500 + 10 + 5) = 2.00785
    values = bench(Parameters(alpha=0.995, beta=1.01, eta=1.01, r_z=10, r_x1=1e6), Parameters(beta=1.01, r_y=5))
    r1_parallel = 5e3 * 1e6 / (5e3 + 1e6)
    a = 0.995 * 1.01 * 1.01 * r1_parallel / 2515
    hz = numpy.array([10e3, FO_HZ])
    x = 2j * math.pi * hz * 50e-12 * r1_parallel
    expected = (a - 1.01 * (1 + x)) / (1 + x)
    assert transfer.response(values, hz) == pytest.approx(expected, rel=1e-9)

    # 0.99736 - 0.03137j at 10 kHz, -0.00107 - 1.00391j at fo
    assert expected[0].real == pytest.approx(0.99736, abs=1e-5)
    assert expected[1].imag == pytest.approx(-1.00391, abs=1e-5)


def test_crossing_formula():
    values = bench(Parameters(alpha=0.995, beta=1.01, eta=1.01, r_z=10, r_x1=1e6), Parameters(beta=1.01, r_y=5))
    formula = transfer.crossing_hz(values)
    assert crossing(values, FO_HZ / 3, FO_HZ * 3) == pytest.approx(formula, rel=1e-9)
    assert transfer.crossing_hz(bench()) == pytest.approx(FO_HZ, rel=1e-12)


def test_pole_lag():
    # three 40 MHz poles add about 3 * fo / 40 MHz of lag, so the crossing falls near 4.7 %
    values = bench(Parameters(alpha_pole_hz=40e6, beta_pole_hz=40e6), Parameters(beta_pole_hz=40e6))
    shift = 1 - crossing(values, FO_HZ / 3, FO_HZ * 3) / FO_HZ
    assert 0.04 < shift < 0.055


def test_bad_input():
    Parameters(r_z=0.0, r_y=0.0, r_z_henry=0.0)
    with pytest.raises(NavapError, match="r_z of -1e-12 Ohm is negative"):
        Parameters(r_z=-1e-12)
    with pytest.raises(NavapError, match="r_y_henry"):
        Parameters(r_y_henry=-1e-15)
    with pytest.raises(NavapError, match="beta_pole_hz must be above 0 Hz"):
        Parameters(beta_pole_hz=0.0)
    with pytest.raises(NavapError, match="r_x1 must be above 0 Ohm"):
        Parameters(r_x1=0.0)
    with pytest.raises(NavapError, match="alpha must be finite"):
        Parameters(alpha=math.nan)
    with pytest.raises(NavapError, match="eta must be finite"):
        Parameters(eta=math.inf)
    with pytest.raises(NavapError, match="C must be above 0 F"):
        transfer.current_mode({"C": 0.0})
    with pytest.raises(NavapError, match="unknown circuit values: R4"):
        transfer.current_mode({"R4": 1e3})


def test_transimpedance_ideal():
    values = {"alpha1": 1, "alpha2": 1, "beta1": 1, "beta2": 1, "eta1": 1, "r_z1": 0, "r_y2": 0, "r_z2": 0,
              "r_x1": sympy.oo, "r_x2": sympy.oo, "R2": transfer.R1 / 2}
    assert sympy.simplify(transfer.transimpedance(values) - transfer.R3 * transfer.ideal()) == 0


def test_cc_by_hand():
    # ideal conveyors and R2 = R1/2: Cc moves the zero to 1/(R1 (C - Cc)) and leaves the pole
    values = {"alpha1": 1, "beta1": 1, "beta2": 1, "eta1": 1, "r_z1": 0, "r_y2": 0, "r_x1": sympy.oo,
              "R2": transfer.R1 / 2, "Cc": transfer.Cc}
    s, r1, c, cc = transfer.s, transfer.R1, transfer.C, transfer.Cc
    assert sympy.simplify(transfer.current_mode(values) - (1 - s * r1 * (c - cc)) / (1 + s * r1 * c)) == 0

    # 5 kOhm, 50 pF and 7 pF at fo: (1 - 0.86j) / (1 + 1j) = 0.07 - 0.93j
    gain = transfer.response({**bench(), "Cc": 7e-12}, [FO_HZ])[0]
    assert gain == pytest.approx(0.07 - 0.93j, abs=1e-12)


def test_cc_nonideal_by_hand():
    # Z1 sees r_z1 + R2 / (1 + s Cc R2) + r_y2 on its way into Y2
    values = {**bench(Parameters(alpha=0.995, beta=1.01, eta=1.01, r_z=10, r_x1=1e6), Parameters(beta=1.01, r_y=5)),
              "Cc": 7e-12}
    r1_parallel = 5e3 * 1e6 / (5e3 + 1e6)
    hz = numpy.array([10e3, FO_HZ, 10e6])
    s = 2j * math.pi * hz
    branch = 10 + 5 + 2.5e3 / (1 + s * 7e-12 * 2.5e3)
    expected = -1.01 + 0.995 * 1.01 * 1.01 * r1_parallel / ((1 + s * 50e-12 * r1_parallel) * branch)
    assert transfer.response(values, hz) == pytest.approx(expected, rel=1e-9)

    # 0.06882 - 0.93374j at fo, -85.78 degrees
    assert expected[1] == pytest.approx(0.06882 - 0.93374j, abs=1e-5)

    # an absent Cc is 0
    assert transfer.response(bench(), hz) == pytest.approx(transfer.response({**bench(), "Cc": 0.0}, hz), rel=1e-12)


def test_cc_bad_input():
    with pytest.raises(NavapError, match="Cc of -1e-12 F is negative"):
        transfer.current_mode({"Cc": -1e-12})
    with pytest.raises(NavapError, match="without Cc"):
        transfer.crossing_hz({**bench(), "Cc": 7e-12})
