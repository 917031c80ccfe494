import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture()
def study(monkeypatch):
    spec = importlib.util.spec_from_file_location("vcii_study", ROOT / "studies/vcii.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "CORNERS", {"tt": module.CORNERS["tt"]})
    monkeypatch.setattr(module, "AMPLITUDES_UA", (20,))
    monkeypatch.setattr(module, "AGND_LEVELS", (0.575, 0.6, 0.625))
    return module


def window_row(study, values):
    thd = {("tt", 20, agnd): value for agnd, value in zip(study.AGND_LEVELS, values)}
    lines = study.agnd_section(thd)
    return next(line for line in lines if line.strip().startswith("tt"))


def test_window_just_past_the_limit(study):
    # X1 passes and Z fails at 0.575, the reverse at 0.625
    row = window_row(study, [(0.4999, 0.5001), (0.1, 0.2), (0.5001, 0.4999)])
    assert "0.600 to 0.600 V" in row
    assert "0.575 to" not in row and "to 0.625" not in row


def test_window_none(study):
    assert "none" in window_row(study, [(0.6, 0.1), (0.5, 0.5), (0.1, 0.7)])


def test_windows_split():
    spec = importlib.util.spec_from_file_location("vcii_study_plain", ROOT / "studies/vcii.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert module.windows([(0.5, True), (0.525, False), (0.55, True)]) == "0.500 to 0.500 V, 0.550 to 0.550 V"


def test_block_estimate_by_hand(study):
    # two VCIIs of 340 uA and the 20 uA splitter, at 1.8 V
    assert study.block_ua(340.0) == pytest.approx(700.0)
    assert study.block_mw(340.0) == pytest.approx(1.26)


def test_fourier_lines(study):
    good = ("Fourier analysis for v(x1):\n  No. Harmonics: 10, THD: 0.185 %, Gridsize: 200, Interpolation Degree: 1\n"
            "Fourier analysis for v(z):\n  No. Harmonics: 10, THD: 1.5e-01 %, Gridsize: 200\n")
    assert dict(study.FOURIER.findall(good)) == {"v(x1)": "0.185", "v(z)": "1.5e-01"}
    garbled = "Fourier analysis for v(x1):\n  No. Harmonics: 10, Gridsize: 200\n"
    assert study.FOURIER.findall(garbled) == []


def test_missing_figure_fails(study, tmp_path, monkeypatch):
    monkeypatch.setattr(study, "simulate", lambda folder, deck: "supply_ua = 340\n")
    with pytest.raises(study.StudyError, match="beta_f3db_mhz"):
        study.bias_point(tmp_path, "tt", 5)


FOURIER_LOG = ("Fourier analysis for v(x1):\n  No. Harmonics: 10, THD: 0.2 %, Gridsize: 200\n"
               "Fourier analysis for v(z):\n  No. Harmonics: 10, THD: 0.3 %, Gridsize: 200\n")


@pytest.mark.parametrize("supply_a, passes", [(-299.9e-6, False), (-300.1e-6, True), (-379.9e-6, True),
                                              (-380.1e-6, False)])
def test_thd_run_needs_a_settled_bias(study, tmp_path, monkeypatch, supply_a, passes):
    log = f"supply_ua = {supply_a:.6e} from= 2.0e-05 to= 3.0e-05\n" + FOURIER_LOG
    monkeypatch.setattr(study, "simulate", lambda folder, deck: log)
    if passes:
        assert study.thd_point(tmp_path, "tt", 20, 0.6) == (0.2, 0.3)
    else:
        with pytest.raises(study.StudyError, match="supply current"):
            study.thd_point(tmp_path, "tt", 20, 0.6)


def test_thd_run_without_supply_fails(study, tmp_path, monkeypatch):
    monkeypatch.setattr(study, "simulate", lambda folder, deck: FOURIER_LOG)
    with pytest.raises(study.StudyError):
        study.thd_point(tmp_path, "tt", 20, 0.6)
