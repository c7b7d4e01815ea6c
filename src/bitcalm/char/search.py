"""The bisection behind setup, hold and pulse width: the least value in a range at which a trial
passes, where passing is monotonic (every larger value passes too).

A cold search simulates both ends of the whole range and then bisects. A warm search starts
from a neighbour's answer: it simulates both ends of a bracket of `BRACKET` either side, widens
only a side that failed to bracket by doubling it, and after `DOUBLINGS` doublings starts again
cold on the whole range, because neighbouring constraints can differ by hundreds of picoseconds
and a long warm walk costs more than a cold search. A range whose upper end fails or whose lower
end passes holds no answer, and the search fails rather than return an end.

A search is driven from outside, so that several searches can share each simulation:

    search = Search(low, high, warm=answer)
    while not search.done:
        value = search.next()
        search.record(value, passes(value))
    search.answer
"""

STEP = 1e-12
BRACKET = 32e-12
DOUBLINGS = 2


class SearchError(Exception):
    pass


class Search:
    def __init__(self, low, high, warm=None, step=STEP, name="search"):
        if not low < high:
            raise SearchError(f"{name}: the range {low:g} to {high:g} is empty")
        self.low, self.high, self.step, self.name = low, high, step, name
        self.trials = 0
        self.passing = None     # least value seen to pass
        self.failing = None     # greatest value seen to fail
        self.pending = []
        if warm is None or not low <= warm <= high:
            self.cold()
        else:
            self.centre = warm
            self.widths = [BRACKET, BRACKET]    # below, above
            self.doublings = 0
            self.mode = "warm"
            self.pending = [max(low, warm - BRACKET), min(high, warm + BRACKET)]

    def cold(self):
        self.mode = "cold"
        self.passing = self.failing = None
        self.ends = {}
        self.pending = [self.low, self.high]

    @property
    def done(self):
        return (self.mode == "bisect" and self.passing - self.failing <= self.step
                and not self.pending)

    @property
    def answer(self):
        if not self.done:
            raise SearchError(f"{self.name}: the search has not ended")
        return self.passing

    def next(self):
        if self.done:
            raise SearchError(f"{self.name}: the search has ended")
        if not self.pending:
            self.pending = [(self.passing + self.failing) / 2]
        return self.pending[0]

    def record(self, value, passed):
        if not self.pending or value != self.pending[0]:
            raise SearchError(f"{self.name}: {value:g} was not the value asked for")
        self.pending.pop(0)
        self.trials += 1
        if self.mode == "cold":
            self.ends[value] = passed
        if passed:
            self.passing = value if self.passing is None else min(self.passing, value)
        else:
            self.failing = value if self.failing is None else max(self.failing, value)
        if self.passing is not None and self.failing is not None and self.passing <= self.failing:
            raise SearchError(f"{self.name}: {self.passing:g} passes below {self.failing:g}, which fails")
        if self.pending:
            return
        if self.mode == "cold":
            upper, lower = self.ends[self.high], not self.ends[self.low]
            if not (upper and lower):
                raise SearchError(f"{self.name}: no answer between {self.low:g} and {self.high:g}: the upper "
                                  f"end {'passes' if upper else 'fails'} and the lower end "
                                  f"{'fails' if lower else 'passes'}")
            self.mode = "bisect"
        elif self.mode == "warm":
            self.widen()

    def widen(self):
        """After both ends of the warm bracket: bisect if they bracket the answer, else double
        each side that did not, or start cold."""
        below = self.failing is not None      # the lower end failed, as it should
        above = self.passing is not None and (self.failing is None or self.passing > self.failing)
        if below and above:
            self.mode = "bisect"
            return
        if self.doublings == DOUBLINGS:
            self.cold()
            return
        self.doublings += 1
        if not below:
            if self.centre - self.widths[0] <= self.low:
                raise SearchError(f"{self.name}: the lower end {self.low:g} of the range passes")
            self.widths[0] *= 2
            self.pending.append(max(self.low, self.centre - self.widths[0]))
        if not above:
            if self.centre + self.widths[1] >= self.high:
                raise SearchError(f"{self.name}: the upper end {self.high:g} of the range fails")
            self.widths[1] *= 2
            self.pending.append(min(self.high, self.centre + self.widths[1]))
