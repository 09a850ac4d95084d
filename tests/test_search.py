"""Bisection on synthetic pass functions."""

import pytest

from itwin.search import SearchError, search


def threshold_at(threshold):
    return lambda skew: skew >= threshold


@pytest.mark.parametrize("threshold", [37.3e-12, -52.1e-12, 0.04e-12])
def test_returns_a_passing_skew(threshold):
    print(f"threshold {threshold * 1e12:.2f} ps")
    found = search(threshold_at(threshold), -2e-9, 2e-9)
    assert found.result >= threshold, "search returned a failing skew"
    assert found.result - threshold < 0.1e-12
    print(f"returned {found.result * 1e12:.3f} ps in {found.count} probes")


def test_widens_a_guess_that_does_not_bracket():
    # both guesses pass, then both fail
    for failing, passing in ((100e-12, 120e-12), (-300e-12, -280e-12)):
        found = search(threshold_at(-52.1e-12), failing, passing)
        assert 0 <= found.result - (-52.1e-12) < 0.1e-12
        print(f"guess ({failing * 1e12:.0f}, {passing * 1e12:.0f}) ps widened, {found.count} probes")


def test_probe_limit():
    needed = search(threshold_at(37.3e-12), -2e-9, 2e-9).count
    print(f"{needed} probes needed")
    assert search(threshold_at(37.3e-12), -2e-9, 2e-9, probe_limit=needed).count == needed
    with pytest.raises(SearchError, match="no result within"):
        search(threshold_at(37.3e-12), -2e-9, 2e-9, probe_limit=needed - 1)


def test_no_bracket():
    with pytest.raises(SearchError, match="no failing skew"):
        search(lambda skew: True, -1e-9, 1e-9)
    with pytest.raises(SearchError, match="no passing skew"):
        search(lambda skew: False, -1e-9, 1e-9)
    with pytest.raises(SearchError, match="must lie below"):
        search(threshold_at(0.0), 1e-9, -1e-9)


@pytest.mark.parametrize("answer", [None, "pass", 1, float("nan")])
def test_garbled_probe_result(answer):
    with pytest.raises(SearchError, match="not pass or fail"):
        search(lambda skew: answer, -1e-9, 1e-9)


def test_probe_error_propagates():
    def broken(skew):
        raise RuntimeError("ngspice: planted")
    with pytest.raises(RuntimeError, match="planted"):
        search(broken, -1e-9, 1e-9)
