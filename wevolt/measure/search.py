import math
from dataclasses import dataclass, field


class SearchError(Exception):
    pass


@dataclass
class Found:
    """Where the search ended, which bound it stopped at, if any, and whether the test held there."""

    value: float
    bound: str = ""
    trials: list = field(default_factory=list)
    held: bool = True

    def lines(self, figure, unit, digits=4):
        """The figure as the sign-off reads it, and the note of a bound below it."""
        return f"{figure} = {self.value:.{digits}g}" + (f"\n{self.note(figure, unit)}" if self.bound else "")

    def note(self, figure, unit):
        if not self.bound:
            return ""
        if not self.held:
            return f"bound: {figure} failed at the search's {self.bound} bound of {self.value:g} {unit}"
        side = "a lower" if self.bound == "upper" else "an upper"
        return f"bound: {figure} held at the search's {self.bound} bound of {self.value:g} {unit}, {side} bound only"


def highest_passing(holds, lower, upper, ratio, limit=40):
    """Bisect on a log scale between two bounds for the greatest value at which holds(value) is true.

    The result is a value that held, within ratio of one that failed. A pass at the upper bound is
    reported as that bound, and so is a failure at the lower bound.
    """
    return _bisect(holds, lower, upper, ratio, limit, rising=False)


def lowest_passing(holds, lower, upper, ratio, limit=40):
    """As highest_passing, for a test that holds from some value upward: the least value at which it held.

    A pass at the lower bound is reported as that bound, and so is a failure at the upper bound.
    """
    return _bisect(holds, lower, upper, ratio, limit, rising=True)


def _bisect(holds, lower, upper, ratio, limit, rising):
    if not 0 < lower < upper or ratio <= 1:
        raise SearchError(f"a search needs 0 < lower < upper and a ratio above 1, not {lower}, {upper}, {ratio}")
    trials = []

    def judge(value):
        result = holds(value)
        if not isinstance(result, bool):
            raise SearchError(f"the test at {value:g} gave {result!r}, not a pass or a fail")
        trials.append((value, result))
        return result

    # the bound on the passing side first, then the other
    best, other = ("lower", "upper") if rising else ("upper", "lower")
    bounds = {"lower": lower, "upper": upper}
    if judge(bounds[best]):
        return Found(bounds[best], best, trials)
    if not judge(bounds[other]):
        return Found(bounds[other], other, trials, held=False)
    passing, failing = bounds[other], bounds[best]
    for _ in range(limit):
        if max(passing, failing) / min(passing, failing) <= ratio:
            return Found(passing, "", trials)
        middle = math.sqrt(passing * failing)
        if judge(middle):
            passing = middle
        else:
            failing = middle
    raise SearchError(f"the search did not close to a ratio of {ratio} in {limit} steps")


def worst(values, greatest):
    """The greatest or least of named values, with its name; an empty or non-number set fails."""
    if not values:
        raise SearchError("no values to take the worst of")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise SearchError(f"{name} is {value!r}, not a number")
    pick = max if greatest else min
    name = pick(values, key=values.get)
    return name, values[name]
