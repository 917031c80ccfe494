from pathlib import Path

import numpy

from tests.spice import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
FORMULA = ["let ti = (1-iload)/iload", "let loop = (tv*ti-1)/(tv+ti+2)", "let ypm = 180+y_phase"]


def loop(hz):
    """Return ratio of the case deck in closed form: gm1 into rc || cc, gm2 into ra || ca || rg."""
    s = 2j * numpy.pi * hz
    node_c = 1 / (1 / 100e3 + s * 1e-12)
    node_a = 1 / (1 / 10e3 + 1 / 10e3 + s * 0.4e-12)
    return 1e-3 * node_c * 0.1e-3 * node_a


def test_double_injection_against_hand(tmp_path):
    figures = run_ngspice((ROOT / "tests/cases/loop_gain.sp").read_text(), tmp_path)
    grid = numpy.logspace(5, 9.3, 200001)
    crossing = grid[numpy.argmin(abs(abs(loop(grid)) - 1))]
    margin = 180 + numpy.degrees(numpy.angle(loop(crossing)))
    assert abs(figures["y_loop_ugf_hz"] / crossing - 1) < 0.01
    assert abs(figures["y_loop_pm_deg"] - margin) < 0.5
    assert 20 < margin < 60          # a margin far from both 0 and 90, so a lost sign or term shows


def test_bench_uses_the_same_formula():
    bench = (ROOT / "benches/vcii.sp").read_text()
    case = (ROOT / "tests/cases/loop_gain.sp").read_text()
    for line in FORMULA:
        assert line in case
    assert bench.count(FORMULA[0]) == 2 and bench.count(FORMULA[1]) == 2
