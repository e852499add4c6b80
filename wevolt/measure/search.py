import math
from dataclasses import dataclass, field


class SearchError(Exception):
    pass


@dataclass
class Found:
    """The greatest value at which the test held, and which bound the search stopped at, if any."""

    value: float
    bound: str = ""
    trials: list = field(default_factory=list)

    def note(self, figure, unit):
        if self.bound == "upper":
            return f"bound: {figure} held at the search's upper bound of {self.value:g} {unit}, a lower bound only"
        if self.bound == "lower":
            return f"bound: {figure} failed at the search's lower bound of {self.value:g} {unit}"
        return ""


def highest_passing(holds, lower, upper, ratio, limit=40):
    """Bisect on a log scale between two bounds for the greatest value at which holds(value) is true.

    The result is a value that held, within ratio of one that failed. At the lower bound a failure
    is reported as that bound; a pass at the upper bound is reported as that bound.
    """
    if not 0 < lower < upper or ratio <= 1:
        raise SearchError(f"a search needs 0 < lower < upper and a ratio above 1, not {lower}, {upper}, {ratio}")
    trials = []

    def judge(value):
        result = holds(value)
        if not isinstance(result, bool):
            raise SearchError(f"the test at {value:g} gave {result!r}, not a pass or a fail")
        trials.append((value, result))
        return result

    if judge(upper):
        return Found(upper, "upper", trials)
    if not judge(lower):
        return Found(lower, "lower", trials)
    low, high = lower, upper
    for _ in range(limit):
        if high / low <= ratio:
            return Found(low, "", trials)
        middle = math.sqrt(low * high)
        if judge(middle):
            low = middle
        else:
            high = middle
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
