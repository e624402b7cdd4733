"""Sense latch input offset: per-cycle decisions and a batched bisection."""

from measure.search import SearchError, last_passing


class DecisionError(ValueError):
    pass


def decision(dout, set_n, reset_n, supply):
    """True when the latch read inp above inn, from levels sampled late in evaluation.

    The two regeneration nodes must have split to opposite rails and dout must
    agree with them. Anything else (metastable, stale or not evaluated) raises.
    """
    low = 0.1 * supply
    high = 0.9 * supply
    for name, level in (("dout", dout), ("set_n", set_n), ("reset_n", reset_n)):
        if level is None or level != level:
            raise DecisionError(f"{name} was not sampled")
        if low < level < high:
            raise DecisionError(f"{name} = {level:.3f} V sits between the rails")
    if (set_n < low) == (reset_n < low):
        raise DecisionError("set_n and reset_n did not split")
    read_one = set_n < low
    if read_one != (dout > high):
        raise DecisionError("dout disagrees with the regeneration nodes")
    return read_one


def tree_points(good, bad, depth):
    """Every midpoint that depth bisection steps on [good, bad] can visit, low to high.

    The midpoints are formed exactly as last_passing forms them, so they can
    serve as its lookup keys.
    """
    if depth < 1:
        return []
    middle = (good + bad) / 2
    points = [middle] + tree_points(good, middle, depth - 1) + tree_points(middle, bad, depth - 1)
    return sorted(points)


def find_edge(evaluate, good, bad, rounds, depth):
    """The last passing setting between good and bad, searched in rounds.

    evaluate(settings) simulates a list of settings in one run and returns one
    decision (True for a pass) for each. A round evaluates the whole bisection
    tree of the current interval at once, then last_passing walks it, so every
    round narrows the interval by 2**depth. The first round also checks both ends.
    """
    if rounds < 1:
        raise SearchError("at least one round is needed")
    for index in range(rounds):
        settings = tree_points(good, bad, depth)
        if index == 0:
            settings = [good, bad] + settings
        results = evaluate(settings)
        if len(results) != len(settings):
            raise SearchError(f"{len(settings)} settings but {len(results)} decisions")
        known = dict(zip(settings, results))
        if index > 0:
            known[good] = True
            known[bad] = False
        failing = [bad]

        def passes(setting):
            if setting not in known:
                raise SearchError(f"setting {setting!r} was not simulated")
            if not known[setting]:
                failing.append(setting)
            return known[setting]

        good = last_passing(passes, good, bad, depth)
        bad = failing[-1]
    return good
