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


class Unsolved(Exception):
    """A design whose candidates cannot be found, because the equations cannot solve it."""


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
        if self.value is None or not math.isfinite(self.value):
            return math.inf
        scale = abs(self.bound) if self.bound else 1.0
        if self.sense == "max":
            return (self.value - self.bound) / scale
        return (self.bound - self.value) / scale

    @property
    def met(self):
        return self.fraction <= 0

    def __str__(self):
        if self.value is None:
            return f"{self.constraint} has no solution"
        word = "at most" if self.sense == "max" else "at least"
        return f"{self.constraint} is {self.value:.4g} {self.unit}, {word} {self.bound:.4g} {self.unit}".replace(" ,", ",")


def at_most(constraint, value, bound, unit="", kind=""):
    return Shortfall(constraint, value, bound, "max", unit, kind)


def at_least(constraint, value, bound, unit="", kind=""):
    return Shortfall(constraint, value, bound, "min", unit, kind)


def unsolved(constraint, kind="solution"):
    """A design that the equations cannot solve, which misses by more than any figure can."""
    return Shortfall(constraint, None, 1.0, "min", kind=kind)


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


def spread(candidates, cost, count):
    """At most `count` candidates taken evenly along their order of cost, the cheapest and dearest among them."""
    ranked = sorted((item for item in candidates if cost(item) is not None and math.isfinite(cost(item))), key=cost)
    if len(ranked) <= count:
        return ranked
    if count == 1:
        return ranked[:1]
    picks = sorted({round(index * (len(ranked) - 1) / (count - 1)) for index in range(count)})
    return [ranked[index] for index in picks]


class Search:
    """Group-by-group descent over a block's candidates, from each of several fixed starts.

    The block hands over a `problem` with these methods:

    - `groups`: the groups in the order of a pass, and `follower`, a group that is sized again
      after any other group changes (or None)
    - `kinds(group, first)`: the constraint kinds and the scope that a step of the group is held to
    - `candidates(group, design)`: size updates of one group
    - `costs(group, design, candidates)`: the cost of each update (None where it cannot be read)
    - `narrow(group, design, candidates, kinds)`: the candidates worth checking
    - `apply(design, updates)`: the design with an update
    - `check(design, kinds, scope, every)`: the shortfalls of a design
    - `describe(group, updates, cost)`: a line on the chosen update
    - `score(design)`: the cost by which designs from several starts are ranked

    None of this knows a device of the block.
    """

    def __init__(self, problem, passes, limit, report=print):
        if passes < 1 or limit < 1:
            raise ValueError(f"a search needs at least one pass and one check a step, not {passes} and {limit}")
        self.problem = problem
        self.passes = passes
        self.limit = limit
        self.report = report

    def improve(self, group, design, first=False):
        """The least-cost update of one group that meets its constraints.

        Without one, the nearest update is taken if its missed constraints add up to less than
        those of the present design, and otherwise the design is kept.
        """
        problem = self.problem
        only, scope = problem.kinds(group, first)
        choices = problem.candidates(group, design)
        costs = {id(updates): value for updates, value in zip(choices, problem.costs(group, design, choices))}
        choices = problem.narrow(group, design, choices, only)
        judged = {}

        def full(updates):
            key = tuple(sorted(updates.items()))
            if key not in judged:
                judged[key] = problem.check(problem.apply(design, updates), only, scope, True)
            return judged[key]

        # judge every candidate of an infeasible design in full, once, from across the whole range of cost
        present = problem.check(design, only, scope, True)
        feasible = not excess(present)
        if not feasible:
            choices = spread(choices, lambda updates: costs[id(updates)], self.limit)
        try:
            chosen, cost = best(
                choices,
                lambda updates: costs[id(updates)],
                (lambda updates: problem.check(problem.apply(design, updates), only, scope, False)) if feasible
                else full,
                group, self.limit, full)
        except Infeasible as error:
            if error.candidate is None:
                raise
            if excess(present) <= error.excess:
                return design, None, None, worst(present)
            return problem.apply(design, error.candidate), error.candidate, error.cost, error.shortfall
        return problem.apply(design, chosen), chosen, cost, None

    def step(self, index, group, design):
        try:
            changed, chosen, cost, missing = self.improve(group, design, first=index == 0)
        except Unsolved as error:
            self.report(f"pass {index + 1}, {group}: kept, as {error}")
            return design
        if chosen is None:
            self.report(f"pass {index + 1}, {group}: kept, as no candidate misses by less"
                        + (f" than {missing}" if missing else ""))
            return design
        self.report(f"pass {index + 1}, {group}: {self.problem.describe(group, chosen, cost)}"
                    + (f", nearest as {missing}" if missing else ""))
        return changed

    def descend(self, design):
        """Passes over every group until one changes nothing, at most `passes` of them."""
        problem = self.problem
        for index in range(self.passes):
            before = dict(design)
            for group in problem.groups:
                stepped = self.step(index, group, design)

                # size the follower again after any change of another group
                if problem.follower and group != problem.follower and index > 0 and stepped != design:
                    stepped = self.step(index, problem.follower, stepped)
                design = stepped
            if index > 0 and design == before:
                self.report(f"pass {index + 1} changed nothing, so the search has settled")
                break
        return design

    def run(self, starts):
        """The design of least score among those that the starts reach and that meet every constraint.

        `starts` maps a start's name to its design. Returns the chosen design and, for each start,
        the design it reached with its worst shortfall.
        """
        if not starts:
            raise ValueError("a search needs at least one start")
        reached = {}
        for name, design in starts.items():
            self.report(f"start {name}")
            design = self.descend(design)
            reached[name] = (design, worst(self.problem.check(design, None, None, True)))
            self.report(f"start {name} reaches a design that "
                        + ("meets every constraint" if reached[name][1].met else f"misses as {reached[name][1]}"))
        met = {name: design for name, (design, missing) in reached.items() if missing.met}
        if not met:
            name = min(reached, key=lambda item: reached[item][1].fraction)
            missing = reached[name][1]
            raise Infeasible(f"no start reaches a design that meets every constraint; the nearest, from start "
                             f"{name}, misses as {missing} (short by {100 * missing.fraction:.1f}%)",
                             missing, reached[name][0], kind=missing.kind)
        scores = {name: self.problem.score(design) for name, design in met.items()}
        chosen = min(scores, key=lambda name: (scores[name], name))
        self.report(f"the design of start {chosen} has the least cost of the {len(met)} that meet every constraint")
        return met[chosen], reached
