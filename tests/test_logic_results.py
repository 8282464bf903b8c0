import pytest

from octant.logic import BenchError, bench_tests, read_results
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
