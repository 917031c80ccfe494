import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("vcii_study", ROOT / "studies/vcii.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def kit(study):
    return study.kits.load("sky130")


def thd_log(values):
    return "".join(f"thd {amplitude} {case} = {value}\n" for (amplitude, case), value in values.items())


ALL_THD = {(amplitude, case): 0.1 * (case + 1) for amplitude in (20, 40) for case in range(4)}


# THD
def test_thd_lines(study):
    assert study.read_thd(thd_log(ALL_THD), "run.log") == ALL_THD


@pytest.mark.parametrize("change, message", [
    ({(40, 3): None}, "no THD at 40 uA, case TI 2p"),
    ({(20, 1): "0.2x"}, "reads '0.2x'"),
    ({(20, 2): "nan"}, "is nan"),
    ({(40, 0): "-0.01"}, "is -0.01"),
])
def test_thd_missing_or_garbled(study, change, message):
    values = {**ALL_THD, **change}
    log = thd_log({key: value for key, value in values.items() if value is not None})
    with pytest.raises(study.StudyError, match=message):
        study.read_thd(log, "run.log")


def test_thd_printed_twice(study):
    with pytest.raises(study.StudyError, match="printed twice"):
        study.read_thd(thd_log(ALL_THD) + "thd 20 0 = 0.3\n", "run.log")


@pytest.mark.parametrize("first, last, case", [(0.51, 0.5, 0), (0.5, 0.51, 3)])
def test_worst_case_either_order(study, first, last, case):
    thd = {**ALL_THD, (20, 0): first, (20, 1): 0.1, (20, 2): 0.1, (20, 3): last}
    assert study.worst_case(thd, 20) == (case, max(first, last))


# BIAS
@pytest.mark.parametrize("ratio, passes", [(0.8499, False), (0.8501, True), (1.1499, True), (1.1501, False)])
def test_settled_bias(study, ratio, passes):
    # 75 units of 10 uA
    if passes:
        assert study.settled(750 * ratio, 75, "run.log") == pytest.approx(ratio)
    else:
        with pytest.raises(study.StudyError, match="supply current"):
            study.settled(750 * ratio, 75, "run.log")


def test_unit_count_by_hand(study):
    # bias 4, Y source 5 + 8, servo and shift 1 + 1, X copies 5 each, Z core 2 x 2, Z output 6
    table = study.sizing("sky130")
    assert study.unit_count(table, 2) == 39
    assert study.unit_count(table, 1) == 34


def test_thd_run_without_traces_fails(study, kit, tmp_path, monkeypatch):
    monkeypatch.setattr(study, "models", lambda: tmp_path)
    monkeypatch.setattr(study, "simulate", lambda folder, deck: "supply_ua = 720\n" + thd_log(ALL_THD))
    with pytest.raises(study.StudyError, match="no ngspice table"):
        study.hot_point(tmp_path, kit, [], 8, 5, 1.05)


def test_thd_run_off_bias_fails(study, kit, tmp_path, monkeypatch):
    monkeypatch.setattr(study, "models", lambda: tmp_path)
    monkeypatch.setattr(study, "simulate", lambda folder, deck: "supply_ua = 12.5\n" + thd_log(ALL_THD))
    with pytest.raises(study.StudyError, match="supply current 12.5 uA"):
        study.hot_point(tmp_path, kit, [], 8, 5, 1.05)


# DEVICE TRACES
TRACES = "time a[vds] a[vdsat] a[id]\n0 0.30 0.10 2e-6\n1 0.25 0.10 1e-6\n2 0.05 0.10 0.5e-6\n3 0.20 0.10 3e-6\n"


def test_traces_by_hand(study, tmp_path):
    path = tmp_path / "devices0.txt"
    path.write_text(TRACES)
    traces = study.read_traces(path)
    found = study.swings(traces, {"a": {"vds": "A[vds]", "vdsat": "A[vdsat]", "id": "A[id]"}}, 1.5)
    # from t = 2 on: margins -0.05 and 0.10, currents 0.25 and 1.5 of 2 uA
    assert found["a"]["op_margin"] == pytest.approx(0.2)
    assert found["a"]["margin"] == pytest.approx(-0.05)
    assert found["a"]["current"] == pytest.approx(0.25)


@pytest.mark.parametrize("text, message", [
    ("time a\n0 1\n", "holds 1 time points"),
    ("time a\n0 1\n1 2 3\n", "has 3 columns, not 2"),
    ("time a\n0 1\n1 x\n", "holds 'x'"),
    ("time a\n0 1\n1 nan\n", "holds nan"),
    ("frequency a\n0 1\n1 2\n", "does not start with time"),
])
def test_garbled_traces(study, tmp_path, text, message):
    path = tmp_path / "devices0.txt"
    path.write_text(text)
    with pytest.raises(study.StudyError, match=message):
        study.read_traces(path)


def test_traces_missing(study, tmp_path):
    with pytest.raises(study.StudyError, match="no ngspice table"):
        study.read_traces(tmp_path / "devices0.txt")
    traces = {"time": [0.0, 1.0, 2.0], "a[vds]": [0.3, 0.3, 0.3], "a[id]": [1.0, 1.0, 1.0]}
    with pytest.raises(study.StudyError, match="no trace 'a\\[vdsat\\]' of a"):
        study.swings(traces, {"a": {"vds": "a[vds]", "vdsat": "a[vdsat]", "id": "a[id]"}}, 1.5)
    with pytest.raises(study.StudyError, match="do not start at the operating point"):
        study.swings({**traces, "time": [0.5, 1.0, 2.0]}, {}, 1.5)


def device(op_margin, margin, current):
    return {"op_margin": op_margin, "margin": margin, "current": current}


@pytest.mark.parametrize("current, cut", [(0.0499, True), (0.0501, False)])
def test_cutoff_limit(study, current, cut):
    found = study.limiting({"a": device(0.1, 0.05, current)})
    assert found["cut"] == ([("a", current)] if cut else [])


@pytest.mark.parametrize("margin, left", [(-0.001, True), (0.001, False)])
def test_saturation_limit(study, margin, left):
    found = study.limiting({"a": device(0.1, margin, 0.5)})
    assert found["left"] == ([("a", margin)] if left else [])


def test_triode_at_the_operating_point(study):
    # b is in triode before the signal, so it counts there and not as leaving saturation
    found = study.limiting({"a": device(0.001, -0.02, 0.5), "b": device(-0.001, -0.3, 0.5)})
    assert found["left"] == [("a", -0.02)]
    assert found["triode"] == [("b", -0.001)]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_limits_worst_first_either_order(study, order):
    values = {"a": device(0.1, -0.03, 0.01), "b": device(0.1, -0.02, 0.02)}
    found = study.limiting({label: values[label] for label in order})
    assert [label for label, _ in found["cut"]] == ["a", "b"]
    assert [label for label, _ in found["left"]] == ["a", "b"]
    assert study.limit_text(found) == "cut off: a 1% and 1 more; out of saturation: a -30 mV and 1 more"


def test_no_devices_fails(study):
    with pytest.raises(study.StudyError):
        study.limiting({})
    assert study.limit_text({"cut": [], "left": [], "triode": []}) == "none"


def test_monitors_name_one_unit_a_group(study, kit):
    found = study.monitors(kit, study.hot_block(kit))
    assert found["vcii2 mny"]["vds"] == "@m.xdut.xvcii2.x1.xmny.msky130_fd_pr__nfet_01v8[vds]"
    assert found["vcii1 mpy"]["id"] == "@m.xdut.xvcii1.x1.xmpy_0.msky130_fd_pr__pfet_01v8[id]"
    assert found["vcii1 mfollow"]["vdsat"] == "@m.xdut.xvcii1.x1.xmfollow_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]"
    assert "vcii1 mcg" not in found and "vcii1 cmiller" not in found and "vcii2 mnx2" not in found


def test_block_conveyors_take_the_unit_counts(study, kit):
    cells = study.hot_block(kit, follower_units=6, mirror_units=4).cells
    for name in ("vcii", "vcii_1x"):
        assert (cells[name].table["follower_units"], cells[name].table["mirror_units"]) == (6, 4)


# POWER
def power_log(kit, study, supply, skip=None):
    cell = study.Vcii(kit)
    lines = [f"supply_ua = {supply}"]
    for item in study.vdd_devices(cell):
        for number in range(item.fingers):
            if (item.name, number) != skip:
                lines.append(f"device {item.name} {number} = 10.0")
    return cell, "\n".join(lines) + "\n"


def test_branches_by_hand(study, kit):
    # 10 uA an instance: bias 4, Y source 13, servo loads and shift 3, X copies 5 each, Z core 4, Z output 6
    cell, log = power_log(kit, study, 390.0)
    split = study.branch_split(study.read_currents(log, cell, "run.log"))
    assert split == {"bias generator": 40.0, "Y stage": 130.0, "servo and level shift": 30.0, "X1 copy": 50.0,
                     "X2 copy": 50.0, "Z buffer core": 40.0, "Z output": 60.0}


def test_missing_instance_fails(study, kit):
    cell, log = power_log(kit, study, 390.0, skip=("mpy", 12))
    with pytest.raises(study.StudyError, match="current of mpy is missing"):
        study.read_currents(log, cell, "run.log")


def test_stray_device_fails(study):
    with pytest.raises(study.StudyError, match="no branch holds mpextra"):
        study.branch_split({"mpy": 130.0, "mpextra": 10.0})


@pytest.mark.parametrize("total, passes", [(396.01, True), (403.99, True), (395.99, False), (404.01, False)])
def test_supply_agreement(study, total, passes):
    # 400 uA supply, 1% is 4 uA
    if passes:
        assert abs(study.agrees(total, 400.0, "run.log")) <= 0.01
    else:
        with pytest.raises(study.StudyError, match="branches sum to"):
            study.agrees(total, 400.0, "run.log")


def test_zero_supply_fails(study):
    with pytest.raises(study.StudyError):
        study.agrees(0.0, 0.0, "run.log")


# KIT MISMATCH
GLOBAL = """\
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
"""
FET = """\
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
* + deltox = sw_mm_tox_lv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}
.model nshort_model.1 nmos
.ends sky130_fd_pr__nfet_01v8
"""


def test_kit_slope(study):
    assert study.vt_slope(GLOBAL, "sky130_fd_pr__nfet_01v8") == 3.356e-3
    with pytest.raises(study.StudyError, match="set 0 times"):
        study.vt_slope(GLOBAL, "sky130_fd_pr__nfet_01v8_hvt")
    with pytest.raises(study.StudyError, match="set 2 times"):
        study.vt_slope(GLOBAL + GLOBAL, "sky130_fd_pr__nfet_01v8")
    with pytest.raises(study.StudyError, match="reads '3.356e-03x'"):
        study.vt_slope(GLOBAL.replace("3.356e-03", "3.356e-03x"), "sky130_fd_pr__nfet_01v8")


def test_kit_vt_factor_by_hand(study):
    # (0.064/1.8 + 0.992)(0.245/26 + 0.965)(0.056/46.8 + 0.999) = 1.027556 x 0.974423 x 1.000197 = 1.001471
    assert study.vt_scale(FET, "sky130_fd_pr__nfet_01v8", 26.0, 1.8) == pytest.approx(1.001471, rel=2e-6)


@pytest.mark.parametrize("text, message", [
    (FET.replace("* + deltox", "+ deltox"), "other than its Vt term"),
    (FET.replace("MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw", "AGAUSS(0,1.0,1)+sw"), "other than its Vt"),
    (FET.replace("+ delvto", "* + delvto"), "0 delvto lines"),
    (FET.replace("(0.008*8/l+0.992)", "exp(l)"), "cannot evaluate"),
    (FET.replace(".ends sky130_fd_pr__nfet_01v8\n", ""), "has no .ends"),
    ("", "hold 0 subcircuits"),
])
def test_kit_models_garbled(study, text, message):
    with pytest.raises(study.StudyError, match=message):
        study.vt_scale(text, "sky130_fd_pr__nfet_01v8", 26.0, 1.8)


def test_arithmetic_takes_no_calls(study):
    assert study.arithmetic("-(1+w)*2/l", {"w": 3.0, "l": 4.0}) == -2.0
    with pytest.raises(study.StudyError):
        study.arithmetic("__import__('os').getcwd()", {})


def test_pelgrom_by_hand(study):
    # sqrt(2) x 3.356 mV um / sqrt(26 x 1.8 um^2) = 1.414214 x 3.356 / 6.841053 mV = 0.693773 mV
    pair_v = study.pair_sigma_v(3.356e-3, 1.0, 26.0, 1.8)
    assert pair_v == pytest.approx(0.693773e-3, rel=1e-5)
    # 12 /V x 0.693773 mV = 0.832528%; with 0.5% on beta, sqrt(0.832528^2 + 0.5^2) = 0.971135%
    assert study.copy_sigma(12.0, pair_v) == pytest.approx(8.32528e-3, rel=1e-5)
    assert study.copy_sigma(12.0, pair_v, 0.005) == pytest.approx(9.71135e-3, rel=1e-5)
    # half the Vt term for the small-signal gain, and 0.1 /V x 1.65 mV of cascode: sqrt(0.832528^2 + 0.0165^2)
    assert study.copy_sigma(12.0, pair_v, weight=0.5) == pytest.approx(4.16264e-3, rel=1e-5)
    assert study.copy_sigma(12.0, pair_v, gds_id=0.1, cascode_v=1.65e-3) == pytest.approx(8.32692e-3, rel=1e-5)


def test_relative_sigma(study):
    assert study.relative_sigma([1.0, 2.0, 3.0]) == pytest.approx(0.5)
    with pytest.raises(study.StudyError, match="two or more"):
        study.relative_sigma([1.0])
    with pytest.raises(study.StudyError, match="average"):
        study.relative_sigma([-1.0, 1.0])


def test_bench_without_op_fails(study, kit, tmp_path, monkeypatch):
    bench = tmp_path / "vcii.sp"
    bench.write_text("* vcii\n.control\nac dec 10 1k 1g\n.endc\n.end\n")
    monkeypatch.setattr(study, "BENCH", bench)
    monkeypatch.setattr(study, "ROOT", tmp_path)
    with pytest.raises(study.StudyError, match="no longer opens its control section with op"):
        study.mismatch_deck(kit, study.Vcii(kit), 1)


def test_mismatch_run_without_beta_fails(study, kit, tmp_path, monkeypatch):
    monkeypatch.setattr(study, "models", lambda: tmp_path)
    monkeypatch.setattr(study, "simulate", lambda folder, deck: "supply_ua = 376\nbeta_f3db_mhz = 67\n")
    with pytest.raises(study.StudyError, match="beta is missing"):
        study.mismatch_point(tmp_path, kit, [], 3)


MISMATCH = """\
       quantity  hand %  Monte Carlo %  hand / MC
---------------  ------  -------------  ---------
  DC copy ratio   0.846          0.787       1.08
 beta at 10 kHz   0.423          0.461       0.92
"""


def test_mismatch_rows(study):
    assert study.read_mismatch(MISMATCH) == {"DC copy ratio": (0.846, 0.787), "beta at 10 kHz": (0.423, 0.461)}


@pytest.mark.parametrize("text, message", [
    (MISMATCH.replace("  DC copy ratio   0.846          0.787       1.08\n", ""), "no DC copy ratio row"),
    (MISMATCH.replace("0.461", "n/a"), "beta at 10 kHz row reads"),
    (MISMATCH.replace("0.787", "0.000"), "holds 0.846 and 0.0"),
    (MISMATCH + " beta at 10 kHz   0.423          0.461       0.92\n", "there twice"),
])
def test_mismatch_rows_garbled(study, text, message):
    with pytest.raises(study.StudyError, match=message):
        study.read_mismatch(text)


# COMMITTED RESULTS
def test_results_header(study):
    text = study.RESULTS.read_text()
    assert text.splitlines()[0].startswith("Generated by python3 studies/vcii.py.")
    assert "/tmp" not in text and "/work" not in text


def test_hand_calculation_agrees_with_monte_carlo(study):
    # a factor of 2 either way falls outside
    for name, (hand, sampled) in study.read_mismatch(study.RESULTS.read_text()).items():
        assert 0.6 <= hand / sampled <= 1.6, (name, hand, sampled)
        assert math.isfinite(hand / sampled)
