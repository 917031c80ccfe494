import math

import pytest

from navap.analysis import polyres
from navap.errors import NavapError
from navap.kits import load
from navap.prims.resarray import ResArray
from tests.spice import run_ngspice, sky130_lib


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


def test_strip_by_hand(kit):
    # 5.73 um by 17.725 um at 25 C: body 2000 * 17.6658 / 5.674, heads 188.2 / 7.084 each
    body, head = polyres.terms(kit, 5.73, 17.725, temp_c=25.0)
    assert body == pytest.approx(2000 * 17.6658 / 5.674, rel=1e-6)
    assert head == pytest.approx(188.2 / 7.084, rel=1e-6)


def test_length_inverts_value(kit):
    length = polyres.strip_length_um(kit, 5.73, 6250.0)
    assert polyres.strip_ohm(kit, 5.73, length) == pytest.approx(6250.0, abs=2.0)


def test_temperature_sense(kit):
    cold = polyres.strip_ohm(kit, 5.73, 17.725, temp_c=-40)
    hot = polyres.strip_ohm(kit, 5.73, 17.725, temp_c=125)
    assert cold > hot
    # body tc1 of -2.47e-3/K over 100 K is about -25%
    assert hot / polyres.strip_ohm(kit, 5.73, 17.725, temp_c=25) == pytest.approx(0.78, abs=0.02)


def test_corner_sense(kit):
    low = polyres.strip_ohm(kit, 5.73, 17.725, corner="low")
    high = polyres.strip_ohm(kit, 5.73, 17.725, corner="high")
    assert low < polyres.strip_ohm(kit, 5.73, 17.725) < high


def test_ratio_sigma_by_hand(kit):
    # one 5.73 x 17.725 strip: body 4.64 % / sqrt(101.6), heads 6.3 % / sqrt(5.73) on 0.85 % of the value
    body, head = polyres.terms(kit, 5.73, 17.725)
    total = body + 2 * head
    strip = math.hypot(body / total * 4.64 / math.sqrt(5.73 * 17.725), 2 * head / total * 6.3 / math.sqrt(5.73))
    expected = strip / math.sqrt(5) * math.sqrt(1 / 4 + 1 / 2)
    assert polyres.ratio_sigma_pct(kit, 5.73, 17.725, 5, 4, 2) == pytest.approx(expected, rel=1e-9)
    assert 0.15 < expected < 0.2


def test_bad_input(kit):
    with pytest.raises(NavapError, match="not one of"):
        polyres.terms(kit, 3.0, 10.0)
    with pytest.raises(NavapError, match="corner"):
        polyres.strip_ohm(kit, 5.73, 10.0, corner="slow")
    with pytest.raises(NavapError, match="no body"):
        polyres.terms(kit, 5.73, 0.05)
    with pytest.raises(NavapError, match="below the two heads"):
        polyres.strip_length_um(kit, 5.73, 40.0)


UNIT_DECK = """* one rarray unit against the kit model
.lib {lib} tt
.temp 27
{strips}
vp p 0 {vp}
vn n 0 {vn}
vsub sub 0 0
.control
op
let r = (v(p)-v(n))/(-i(vp))
echo "unit_ohm = $&r"
.endc
.end
"""


def test_unit_against_ngspice(kit, tmp_path):
    array = ResArray(kit, 1250, "R1:1s")
    strips = "\n".join(f"xr{k} p n sub {array.device} l={array.strip_l_um:.3f}" for k in range(array.strips))
    deck = UNIT_DECK.format(lib=sky130_lib(), strips=strips, vp=1.13, vn=1.03)
    values = run_ngspice(deck, tmp_path / "unit")
    ours = polyres.strip_ohm(kit, array.strip_w_um, array.strip_l_um) / array.strips
    assert values["unit_ohm"] == pytest.approx(ours, rel=0.01)
    assert values["unit_ohm"] == pytest.approx(1250, rel=0.01)


TC_DECK = """* one strip at two temperatures
.lib {lib} tt
xr1 p 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=17.725
vp p 0 0.1
.control
option temp=25
op
let cool = 0.1/(-i(vp))
echo "cool_ohm = $&cool"
option temp=125
op
let warm = 0.1/(-i(vp))
echo "warm_ohm = $&warm"
.endc
.end
"""


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="ngspice 45 drops the model tc1 of the kit's body resistor, "
                   "whose value is an expression of its own voltage; the strip falls 0.15% from 25 C to 125 C")
def test_body_tc_in_ngspice(kit, tmp_path):
    values = run_ngspice(TC_DECK.format(lib=sky130_lib()), tmp_path / "tc")
    ours = polyres.strip_ohm(kit, 5.73, 17.725, temp_c=125) / polyres.strip_ohm(kit, 5.73, 17.725, temp_c=25)
    assert values["warm_ohm"] / values["cool_ohm"] == pytest.approx(ours, rel=0.02)
