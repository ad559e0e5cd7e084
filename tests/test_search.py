"""Group-by-group search on a problem without devices"""

import pytest

from whichwidth import search


class Sum:
    """Two whole numbers a and b, each a group, that must add up to at least `least` with a at most `most`.

    A candidate costs its own value, and a design scores a + 2 b.
    """

    groups = ("a", "b")
    follower = None

    def __init__(self, least=8, most=6, top=9):
        self.least, self.most, self.top = least, most, top
        self.checked = 0

    def kinds(self, group, first):
        return None, None

    def candidates(self, group, design):
        return [{group: value} for value in range(self.top + 1)]

    def costs(self, group, design, choices):
        return [float(next(iter(updates.values()))) for updates in choices]

    def narrow(self, group, design, choices, kinds):
        return choices

    def apply(self, design, updates):
        return {**design, **updates}

    def check(self, design, kinds, scope, every):
        self.checked += 1
        found = [search.at_least("a + b", design["a"] + design["b"], self.least, kind="sum")]
        if found[0].met or every:
            found.append(search.at_most("a", design["a"], self.most, kind="a"))
        return found

    def describe(self, group, updates, cost):
        return f"{group} = {updates[group]}"

    def score(self, design):
        return design["a"] + 2 * design["b"]


def test_descent_takes_the_cheapest_value_that_meets_the_constraints():
    problem = Sum()
    found = search.Search(problem, 5, 20, print).descend({"a": 9, "b": 9})
    print(f"from a = 9, b = 9: {found}")
    assert found["a"] + found["b"] >= 8 and found["a"] <= 6


@pytest.mark.parametrize("order", [("narrow", "wide"), ("wide", "narrow")])
def test_run_picks_the_least_score_of_the_starts_in_either_order(order):
    # from b = 2 the descent settles at a = 6, b = 2 (score 10), and from b = 9 at a = 0, b = 8 (score 16)
    starts = {"narrow": {"a": 9, "b": 2}, "wide": {"a": 9, "b": 9}}
    problem = Sum()
    chosen, reached = search.Search(problem, 5, 20, print).run({name: starts[name] for name in order})
    scores = {name: problem.score(design) for name, (design, _) in reached.items()}
    print(f"order {order}: reached {reached}, scores {scores}, chosen {chosen}")
    assert scores == {"narrow": 10, "wide": 16}
    assert all(missing.met for _, missing in reached.values())
    assert chosen == {"a": 6, "b": 2}


def test_run_without_a_feasible_start_reports_the_nearest():
    # a + b can reach at most 4 + 3 while 8 is asked, so every start misses and the nearest is named
    problem = Sum(least=8, most=6, top=3)
    with pytest.raises(search.Infeasible) as caught:
        search.Search(problem, 3, 20, print).run({"one": {"a": 0, "b": 0}, "two": {"a": 1, "b": 1}})
    print(caught.value)
    assert "no start reaches" in str(caught.value)
    assert caught.value.shortfall.value == 6 and caught.value.shortfall.bound == 8


def test_the_step_limit_holds():
    # from a design that misses, two checks a step judge only the cheapest and the dearest value of a group
    problem = Sum(least=8, most=0)
    found = search.Search(problem, 1, 2, print).descend({"a": 0, "b": 0})
    print(f"with two checks a step: {found} after {problem.checked} checks")
    assert found == {"a": 0, "b": 9}
    assert problem.checked <= 2 * (1 + 2)


@pytest.mark.parametrize("passes, limit", [(0, 80), (5, 0)])
def test_a_limit_of_zero_is_refused(passes, limit):
    with pytest.raises(ValueError, match="at least one pass"):
        search.Search(Sum(), passes, limit)


def test_no_start_is_refused():
    with pytest.raises(ValueError, match="at least one start"):
        search.Search(Sum(), 1, 1).run({})


@pytest.mark.parametrize("count, picked", [(1, [0]), (2, [0, 9]), (4, [0, 3, 6, 9]), (10, list(range(10))),
                                           (12, list(range(10)))])
def test_spread_takes_candidates_along_the_order_of_cost(count, picked):
    # costs in reverse of the list order, one of them unreadable
    candidates = list(range(10, -1, -1))
    cost = lambda item: None if item == 10 else float(item)
    found = search.spread(candidates, cost, count)
    print(f"{count} of 10: {found}")
    assert found == picked


def test_an_unsolved_design_misses_by_more_than_any_figure():
    # a design without a solution must never be taken as the nearest over one that misses by a finite amount
    far = search.at_most("gain error", 50.0, 0.4, "dB")
    unsolved = search.unsolved("the design at ss_125c")
    print(f"{far}: {far.fraction:.1f}; {unsolved}: {unsolved.fraction}")
    assert str(unsolved) == "the design at ss_125c has no solution"
    assert search.worst([far, unsolved]) is unsolved and search.worst([unsolved, far]) is unsolved
    assert search.excess([unsolved]) > search.excess([far])


class Unsolvable(Sum):
    """The sum problem whose group b cannot be searched while a is above 5."""

    def candidates(self, group, design):
        if group == "b" and design["a"] > 5:
            raise search.Unsolved("a is above 5")
        return super().candidates(group, design)


def test_a_group_that_cannot_be_searched_is_kept():
    lines = []
    found = search.Search(Unsolvable(least=8, most=9), 1, 20, lines.append).descend({"a": 9, "b": 9})
    print("\n".join(lines))
    assert found == {"a": 0, "b": 8}
    found = search.Search(Unsolvable(least=20, most=9), 1, 20, lines.append).descend({"a": 9, "b": 9})
    print("\n".join(lines))
    assert found == {"a": 9, "b": 9} and "pass 1, b: kept, as a is above 5" in lines
