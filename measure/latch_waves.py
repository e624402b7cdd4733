"""Stimulus of the latch benches: rbl and ref stepped once a cycle, and sae pulsed in each."""

import dataclasses


@dataclasses.dataclass(frozen=True)
class Cycle:
    settle: float
    evaluate: float
    reset: float
    edge: float
    time_digits: int = 6

    @property
    def period(self):
        return self.settle + self.evaluate + self.reset

    def pwl(self, points):
        return " ".join(f"{time:.{self.time_digits}g}n {value:.6g}" for time, value in points)

    def steps(self, levels):
        """A level a cycle, each reached one edge after the cycle starts."""
        points = [(0.0, levels[0])]
        for index, level in enumerate(levels[1:], start=1):
            time = index * self.period
            points += [(time, points[-1][1]), (time + self.edge, level)]
        return points

    def sae(self, count, supply):
        """sae high for the evaluation of each cycle, after the lines have settled."""
        points = [(0.0, 0.0)]
        for index in range(count):
            rise = index * self.period + self.settle
            fall = rise + self.evaluate
            points += [(rise, 0.0), (rise + self.edge, supply), (fall, supply), (fall + self.edge, 0.0)]
        return points
