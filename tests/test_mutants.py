import importlib.util
import sys
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parent / "mutants" / "run.py"
SAMPLE = '''\
def clamp(value, low):
    """Never min(value, low); raise nothing here."""
    if value < low:  # raise max(low)
        raise ValueError("below")
    return min(value, 10)
'''


def load_runner():
    spec = importlib.util.spec_from_file_location("mutant_runner", RUNNER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


runner = load_runner()


@pytest.fixture(scope="module")
def mutants():
    return runner.candidates(runner.ROOT, runner.TARGETS)


# DRAW

def test_draw_repeats_with_its_seed(mutants):
    first = runner.draw(mutants, 1307, 8)
    assert first == runner.draw(mutants, 1307, 8)
    assert first != runner.draw(mutants, 1308, 8)


def test_drawn_mutants_compile_and_change_one_line(mutants):
    for mutant in runner.draw(mutants, 1307, 40):
        source = (runner.ROOT / mutant.path).read_text()
        mutated = mutant.apply(source)
        compile(mutated, mutant.path, "exec", dont_inherit=True)
        changed = [number for number, (old, new) in enumerate(zip(source.splitlines(), mutated.splitlines()))
                   if old != new]
        assert len(changed) == 1 and changed[0] + 1 == mutant.line
        assert len(source.splitlines()) == len(mutated.splitlines())


def test_too_many_drawn_is_refused(mutants):
    with pytest.raises(runner.RunnerError):
        runner.draw(mutants, 1307, len(mutants) + 1)


# OPERATORS

def test_sample_candidates():
    found = [*runner.token_mutants("sample.py", SAMPLE), *runner.tree_mutants("sample.py", SAMPLE)]
    changes = {(mutant.line, mutant.operator, mutant.before, mutant.after) for mutant in found}
    assert (4, "raise", 'raise ValueError("below")', "pass") in changes
    assert (5, "minmax", "min", "max") in changes
    assert (3, "compare", "<", "<=") in changes
    assert (5, "number", "10", "11") in changes
    comment = SAMPLE.splitlines()[2].index("#")
    assert not [mutant for mutant in found if mutant.line in (1, 2) or (mutant.line == 3 and mutant.start >= comment)]


def test_number_steps():
    assert runner.steps("0.32") == ["0.31", "0.33"]
    assert runner.steps("0.005") == ["0.004", "0.006"]
    assert runner.steps("0") == ["1"]
    assert runner.steps("1.5e-15") == ["1.4e-15", "1.6e-15"]
    assert runner.steps("0x10") == []


# PATCHES

def test_patch_without_tests_line_is_an_error(tmp_path):
    patch = tmp_path / "untested.patch"
    patch.write_text("Deliberate test bug.\n\n--- a/navap/cli.py\n+++ b/navap/cli.py\n")
    # a missing interpreter makes any pytest run raise, so the refusal must come first
    result = runner.run_patch("/nonexistent/python", runner.ROOT, patch, None)
    assert result[0] == "error" and "tests:" in result[2]


def test_patch_naming_a_missing_test_is_an_error(tmp_path):
    patch = tmp_path / "missing.patch"
    patch.write_text("Deliberate test bug.\n# tests: tests/test_cli.py::test_no_such_test\n\n--- a/navap/cli.py\n")
    result = runner.run_patch("/nonexistent/python", runner.ROOT, patch, None)
    assert result[0] == "error" and "test_no_such_test" in result[2]


def test_missing_patch_name_is_refused():
    with pytest.raises(runner.RunnerError):
        runner.named_patches(["no_such_patch"])
    assert runner.main(["patches", "no_such_patch", "--python", sys.executable]) != 0
