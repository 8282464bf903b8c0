import pytest

from octant import logic
from octant.logic import LOCK_CASES, BenchError, bench_tests, read_results
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases" / "logic"


def test_one_failure_reads_one():
    assert read_results(CASES / "one_failure.xml") == (3, 1)


def test_error_counts_as_failure():
    assert read_results(CASES / "one_error.xml") == (2, 1)


@pytest.mark.parametrize("name", ["garbled_cut.xml", "no_cases.xml", "absent.xml"])
def test_garbled_or_missing_results_raise(name):
    with pytest.raises(BenchError):
        read_results(CASES / name)


def test_bench_has_twelve_tests_or_more():
    names = bench_tests()
    assert len(names) >= 12 and len(set(names)) == len(names)
    assert "test_lock_from_power_up" in names and "test_loss_and_return" in names
    # the unlock with the reference present (D5): recovery, and the band searched after a second failure
    assert "test_unlock_with_reference_present" in names and "test_unlock_second_failure_searches_band" in names


# LOCK TIMES

def fake_run(result):
    def run(parameters, folder, testcases=None):
        assert testcases == LOCK_CASES
        return result
    return run


def test_lock_times_returns_both_figures(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "run", fake_run((2, 0, {"lock_us": 27.34, "relock_us": 4.27})))
    assert logic.lock_times({}, tmp_path) == {"lock_us": 27.34, "relock_us": 4.27}


@pytest.mark.parametrize("result", [
    (2, 1, {"lock_us": 27.34, "relock_us": 4.27}),   # a failed case
    (1, 0, {"lock_us": 27.34, "relock_us": 4.27}),   # a case that did not run
    (2, 0, {"lock_us": 27.34}),                      # relock never recorded
])
def test_lock_times_raise(monkeypatch, tmp_path, result):
    monkeypatch.setattr(logic, "run", fake_run(result))
    with pytest.raises(BenchError):
        logic.lock_times({}, tmp_path)
