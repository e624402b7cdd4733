"""Pass decision, edge search and ngspice session of the write-margin bench."""

import math
import pathlib
import subprocess

from measure import spice
from measure.search import SearchError

WIDTH = 16

# A cell counts as written only when q has settled near its rail.
LOW_SHARE = 0.2
HIGH_SHARE = 0.8


class MarginError(ValueError):
    pass


def bits(word):
    if not 0 <= word < 1 << WIDTH:
        raise MarginError(f"{word:#x} is not a {WIDTH}-bit word")
    return [(word >> index) & 1 for index in range(WIDTH)]


def word_written(levels, word, supply):
    """True when q of every cell (levels[bit], in volts) holds its bit of word."""
    if not (math.isfinite(supply) and supply > 0):
        raise MarginError(f"bad supply {supply}")
    levels = list(levels)
    if len(levels) != WIDTH:
        raise MarginError(f"{len(levels)} cell levels, {WIDTH} expected")
    for level in levels:
        if not math.isfinite(level) or not -0.5 < level < supply + 0.5:
            raise MarginError(f"cell level {level} V is outside the rails")
    for level, bit in zip(levels, bits(word)):
        if bit and level < HIGH_SHARE * supply:
            return False
        if not bit and level > LOW_SHARE * supply:
            return False
    return True


def worst(margins):
    """(name, value) of the smallest margin in a dict of case margins."""
    if not margins:
        raise MarginError("no case margins")
    for name, value in margins.items():
        if not math.isfinite(value):
            raise MarginError(f"margin of {name} is {value}")
    name = min(margins, key=margins.get)
    return name, margins[name]


def grid_setting(good, bad, steps, index):
    """Setting of grid index, 0 at good and 2**steps at bad, formed by the same halving as bisection."""
    low, high = good, bad
    low_index, high_index = 0, 2 ** steps
    if not 0 <= index <= high_index:
        raise SearchError(f"index {index} lies outside the grid of {high_index} steps")
    while True:
        if index == low_index:
            return low
        if index == high_index:
            return high
        middle_index, middle = (low_index + high_index) // 2, (low + high) / 2
        if index < middle_index:
            high_index, high = middle_index, middle
        else:
            low_index, low = middle_index, middle


def last_passing_near(passes, good, bad, steps, guess, stride):
    """last_passing(passes, good, bad, steps), found by walking out from a guess.

    The settings are the 2**steps + 1 points from good (index 0) to bad that
    bisection can reach, each formed by the same halving as in last_passing.
    We probe index guess first, step away from it by stride, doubling, until
    the edge is bracketed, then bisect the bracket. For a monotone passes()
    the result equals last_passing's, and a guess near the edge needs far
    fewer probes. An end is probed only when the edge is next to it, and
    SearchError is raised as in last_passing when good fails or bad passes.
    Returns (setting, index).
    """
    if steps < 1:
        raise SearchError("at least one step is needed")
    if stride < 1:
        raise SearchError("the stride must be at least one grid step")
    size = 2 ** steps
    known = {}

    def setting(index):
        return grid_setting(good, bad, steps, index)

    def probe(index):
        if index not in known:
            known[index] = bool(passes(setting(index)))
        return known[index]

    # bracket
    index = min(max(int(guess), 0), size)
    if probe(index):
        low, high = index, None
        while high is None:
            if low == size:
                raise SearchError(f"the failing end {bad} passes")
            index = min(low + stride, size)
            if probe(index):
                low = index
                stride *= 2
            else:
                high = index
    else:
        low, high = None, index
        while low is None:
            if high == 0:
                raise SearchError(f"the passing end {good} fails")
            index = max(high - stride, 0)
            if probe(index):
                low = index
            else:
                high = index
                stride *= 2

    # bisect
    while high - low > 1:
        middle = (low + high) // 2
        if probe(middle):
            low = middle
        else:
            high = middle
    return setting(low), low


def least_edges(order, groups, search, probe):
    """Least edge index in every group of cases, searching only the cases that can set one.

    order lists the cases, and groups maps each figure to the cases it takes the
    least of. search(case, guess) returns a case's edge index (guess None for a
    cold start), and probe(case, index) says whether the case passes at index.
    Once every group of a case has an edge, the case is probed one step past the
    largest of them first. If it passes there, it can't be the least of any of
    its groups and is not searched. Returns ({figure: index}, {case: index}) with
    the edge of every case that was searched.
    """
    least, found = {}, {}
    for case in order:
        mine = [figure for figure, members in groups.items() if case in members]
        if not mine:
            raise MarginError(f"case {case} belongs to no group")
        guess = None
        if all(figure in least for figure in mine):
            guess = max(least[figure] for figure in mine) + 1
            if probe(case, guess):
                continue
        found[case] = search(case, guess)
        for figure in mine:
            least[figure] = min(least.get(figure, found[case]), found[case])
    missing = sorted(set(groups) - set(least))
    if missing:
        raise MarginError(f"no case searched for {', '.join(missing)}")
    return least, found


class Session:
    """An ngspice in pipe mode that keeps its circuits loaded between commands.

    Every load and every command is written to name.log in folder. Any ngspice
    error, a failed measure or an early exit raises spice.SimulationError.
    """

    def __init__(self, folder, name="session"):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log = (self.folder / f"{name}.log").open("w")
        self.marks = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1,
        )

    def command(self, lines):
        """Send lines and return the figures they print as {name: value}."""
        # ngspice in pipe mode prints no end of output, so we echo a mark
        self.marks += 1
        mark = f"end_of_command_{self.marks}"
        try:
            self.process.stdin.write("\n".join(lines) + f"\necho {mark}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise spice.SimulationError("ngspice has exited") from None

        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise spice.SimulationError("ngspice exited in the middle of a command")
            if line.strip() == mark:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        if spice.ERROR.search(text):
            raise spice.SimulationError(f"ngspice failed; see {pathlib.Path(self.log.name).name}")
        return spice.parse(text)

    def load(self, text, name):
        """Write a deck (no .control) and make it the current circuit."""
        (self.folder / f"{name}.sp").write_text(text)
        self.command([f"source {name}.sp"])

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.close()
