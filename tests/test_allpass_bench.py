import math
import re
from pathlib import Path

import pytest

from tests.spice import run_ngspice

BENCHES = Path(__file__).resolve().parents[1] / "benches"
BENCH = BENCHES / "allpass.sp"
THD = BENCHES / "allpass_thd.inc"


def bench_lines(first, last):
    """Lines of the THD control block from the one starting with first to the one starting with last,
    so the test runs the bench's own measurement."""
    lines = [line.strip() for line in THD.read_text().splitlines()]
    start = next(i for i, line in enumerate(lines) if line.startswith(first))
    stop = next(i for i, line in enumerate(lines) if i > start and line.startswith(last))
    return "\n".join(lines[start:stop + 1])


def thd_deck(wave):
    return f"""* thd of a known wave through the bench's own sums
by y 0 v = {wave}
ry y 0 1k
.control
let period = 1/636.6k
let step = period/128
let stop = 2.5*period
set tstep = "$&step"
set tstop = "$&stop"
tran $tstep $tstop 0 $tstep
let y = v(y)
{bench_lines("linearize y", "let thd")}
echo "thd = $&thd"
.endc
.end
"""


# HAND VALUES
# 1% second and 0.5% third harmonic on an offset sine: THD = sqrt(1 + 0.25) % = 1.118%
@pytest.mark.parametrize("phase", [0.0, 1.1])
def test_thd_by_hand(tmp_path, phase):
    f = "636.6k"
    wave = (f"0.6 + 20u*sin(2*pi*{f}*time + {phase}) + 0.2u*sin(4*pi*{f}*time + 0.3)"
            f" + 0.1u*cos(6*pi*{f}*time)")
    values = run_ngspice(thd_deck(wave), tmp_path)
    assert values["thd"] == pytest.approx(100 * math.hypot(0.01, 0.005), rel=0.02)


def test_thd_pure_sine_is_small(tmp_path):
    values = run_ngspice(thd_deck("0.6 + 20u*sin(2*pi*636.6k*time)"), tmp_path)
    assert values["thd"] < 0.01


def test_thd_just_past_limit(tmp_path):
    # 1.02% of second harmonic reads above the 1% of thd_20ua, 0.98% below
    f = "636.6k"
    above = run_ngspice(thd_deck(f"20u*sin(2*pi*{f}*time) + 0.204u*sin(4*pi*{f}*time)"), tmp_path / "above")
    below = run_ngspice(thd_deck(f"20u*sin(2*pi*{f}*time) + 0.196u*sin(4*pi*{f}*time)"), tmp_path / "below")
    assert above["thd"] > 1.0 > below["thd"]


def test_bench_lines_missing():
    with pytest.raises(StopIteration):
        bench_lines("linearize y", "no such line")


def test_bench_prints_every_row_figure():
    text = BENCH.read_text()
    for figure in ("power_mw", "fo_hz", "fo_track_pct", "gain_max_db", "gain_min_db", "gain_lf_db",
                   "iin2pf_ring_pct"):
        assert re.search(rf'^echo "{figure} = ', text, re.M), figure

    # thd20_pct and thd40_pct come from the shared THD block, named after each amplitude
    assert re.search(r'^ *set name = "thd\{\$amp\}_pct"$', THD.read_text(), re.M)
    for deck, amplitudes in ((BENCH, "( 20 40 )"), (BENCHES / "allpass_thd.sp", "( 20 )")):
        text = deck.read_text()
        assert f"set thd_amps = {amplitudes}\n" in text
        assert "\n.include $ROOT/benches/allpass_thd.inc\n" in text


def test_thd_deck_takes_agnd_from_the_row():
    # a level that the deck set itself would override the row's at setting
    text = (BENCHES / "allpass_thd.sp").read_text()
    assert "{agnd}" in text
    assert not re.search(r"^\.param agnd\b", text, re.M)
