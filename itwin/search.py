"""Bisection on one skew."""

from dataclasses import dataclass, field

TOLERANCE = 0.1e-12
PROBE_LIMIT = 40
WIDENINGS = 8


class SearchError(Exception):
    pass


@dataclass
class Search:
    """Every probe of one search, and the passing end it returned."""
    result: float = None
    probes: list = field(default_factory=list)

    @property
    def count(self):
        return len(self.probes)


def _judge(passes, skew, search, probe_limit, where):
    if search.count >= probe_limit:
        raise SearchError(f"{where}: no result within {probe_limit} probes")
    verdict = passes(skew)
    if not isinstance(verdict, bool):
        raise SearchError(f"{where}: probe at {skew * 1e12:.2f} ps gave {verdict!r}, not pass or fail")
    search.probes.append((skew, verdict))
    return verdict


def search(passes, failing, passing, known=None, where="search", tolerance=TOLERANCE,
           probe_limit=PROBE_LIMIT, widenings=WIDENINGS):
    """Least passing skew, where larger skews pass; returns the passing end of the last bracket."""
    if not failing < passing:
        raise SearchError(f"{where}: the failing guess {failing!r} must lie below the passing one {passing!r}")
    known = dict(known or {})
    result = Search()

    def probe(skew):
        if skew not in known:
            known[skew] = _judge(passes, skew, result, probe_limit, where)
        return known[skew]

    # widen until the ends differ
    width = passing - failing
    for _ in range(widenings + 1):
        if probe(passing):
            break
        failing, passing = passing, passing + width
        width *= 2
    else:
        raise SearchError(f"{where}: no passing skew up to {passing * 1e12:.1f} ps "
                          f"after {widenings} widenings")
    for _ in range(widenings + 1):
        if not probe(failing):
            break
        passing, failing = failing, failing - width
        width *= 2
    else:
        raise SearchError(f"{where}: no failing skew down to {failing * 1e12:.1f} ps "
                          f"after {widenings} widenings")

    # halve until narrow
    while passing - failing >= tolerance:
        middle = 0.5 * (failing + passing)
        if probe(middle):
            passing = middle
        else:
            failing = middle
    result.result = passing
    return result
