"""Grid search under constraints"""

import dataclasses
import math


class Infeasible(Exception):
    """No candidate meets every constraint; the nearest one is kept with its shortfall."""

    def __init__(self, message, shortfall, candidate=None, cost=None, kind=None, excess=None):
        super().__init__(message)
        self.shortfall = shortfall
        self.candidate = candidate
        self.cost = cost
        self.kind = kind
        self.excess = excess


@dataclasses.dataclass
class Shortfall:
    """How far a figure misses its bound, as a fraction of the bound (0 or less is met)."""

    constraint: str
    value: float
    bound: float
    sense: str
    unit: str = ""
    kind: str = ""

    @property
    def fraction(self):
        if not math.isfinite(self.value):
            return math.inf
        scale = abs(self.bound) if self.bound else 1.0
        if self.sense == "max":
            return (self.value - self.bound) / scale
        return (self.bound - self.value) / scale

    @property
    def met(self):
        return self.fraction <= 0

    def __str__(self):
        word = "at most" if self.sense == "max" else "at least"
        return f"{self.constraint} is {self.value:.4g} {self.unit}, {word} {self.bound:.4g} {self.unit}".replace(" ,", ",")


def at_most(constraint, value, bound, unit="", kind=""):
    return Shortfall(constraint, value, bound, "max", unit, kind)


def at_least(constraint, value, bound, unit="", kind=""):
    return Shortfall(constraint, value, bound, "min", unit, kind)


def worst(shortfalls):
    """The shortfall that misses most, or is nearest to missing."""
    shortfalls = list(shortfalls)
    if not shortfalls:
        raise ValueError("no constraint to judge")
    return max(shortfalls, key=lambda item: item.fraction)


def worst_corner(values, sense):
    """The corner whose figure is least ('min') or greatest ('max'), as (corner, value)."""
    if not values:
        raise ValueError("no corner to pick from")
    if sense not in ("min", "max"):
        raise ValueError(f"unknown sense '{sense}'")
    pick = min if sense == "min" else max
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


def excess(shortfalls):
    """The sum of the fractions by which the missed constraints miss: 0 when all are met."""
    return sum(max(item.fraction, 0.0) for item in shortfalls)


def best(candidates, cost, check, what, limit=None, full=None):
    """The candidate of least cost that meets every constraint.

    `cost` is cheap and ranks every candidate; `check` returns the candidate's shortfalls and is
    called in order of cost until one meets them all, on at most `limit` candidates. A candidate
    whose cost cannot be found (None) is left out. Without a feasible candidate, Infeasible holds
    the nearest of those checked: the one whose missed constraints add up to the least excess,
    judged on all of them by `full` (which defaults to `check`).
    """
    ranked = []
    for candidate in candidates:
        value = cost(candidate)
        if value is not None and math.isfinite(value):
            ranked.append((value, candidate))
    if not ranked:
        raise Infeasible(f"{what}: no candidate lies inside the tables", None)
    ranked.sort(key=lambda item: item[0])
    checked = []
    for value, candidate in ranked[:limit]:
        judged = check(candidate)
        if not judged or worst(judged).met:
            return candidate, value
        checked.append((value, candidate))
    nearest = None
    for value, candidate in checked:
        judged = (full or check)(candidate)
        total = excess(judged)
        if nearest is None or total < nearest[0]:
            nearest = (total, worst(judged), candidate, value)
    total, missing, candidate, value = nearest
    raise Infeasible(f"{what}: no size meets every constraint; the nearest misses as {missing} "
                     f"(short by {100 * missing.fraction:.1f}%)", missing, candidate, value, missing.kind, total)
