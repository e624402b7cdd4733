"""Bisection for the edge between a passing and a failing setting."""


class SearchError(ValueError):
    pass


def last_passing(passes, good, bad, steps):
    """The setting nearest bad that still passes, after halving [good, bad] steps times.

    good must pass and bad must fail, in either order of size; otherwise the
    interval holds no edge and SearchError is raised.
    """
    if steps < 1:
        raise SearchError("at least one step is needed")
    if not passes(good):
        raise SearchError(f"the passing end {good} fails")
    if passes(bad):
        raise SearchError(f"the failing end {bad} passes")
    for _ in range(steps):
        middle = (good + bad) / 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good
