from itertools import combinations

import pytest
from pysat.solvers import Cadical195

from kuplace.router.encode import ENCODINGS, at_most_one, size, smallest


def satisfiable(clauses, assumptions):
    with Cadical195(bootstrap_with=clauses) as solver:
        return solver.solve(assumptions=assumptions)


# the product encoding serves groups of four or more
@pytest.mark.parametrize("name, number", [(name, number) for name in sorted(ENCODINGS) for number in (2, 3, 4, 5, 7, 9, 12)
                                          if name != "product" or number >= 4])
def test_encoding_allows_exactly_one_or_none(name, number):
    literals = list(range(1, number + 1))
    clauses, count = ENCODINGS[name](literals, number)
    assert count >= number
    assert satisfiable(clauses, [-literal for literal in literals])
    for literal in literals:
        assert satisfiable(clauses, [literal] + [-other for other in literals if other != literal])
    for first, second in combinations(literals, 2):
        assert not satisfiable(clauses, [first, second])


def test_encodings_keep_the_model_literals_free_of_clashes():
    # the encodings' own variables come after the count they are given
    clauses, count = at_most_one([3, 7, 11, 12, 20, 21, 22, 30], 40)
    used = {abs(literal) for clause in clauses for literal in clause}
    assert used - {3, 7, 11, 12, 20, 21, 22, 30} <= set(range(41, count + 1))


@pytest.mark.parametrize("number", range(2, 60))
def test_smallest_is_the_least_by_measure(number):
    names = [name for name in ENCODINGS if name != "product" or number >= 4]
    totals = {name: sum(size(name, number)) for name in names}
    chosen = smallest(number)
    assert totals[chosen] == min(totals.values())
    # of equal totals the one with fewer variables
    assert all(size(chosen, number)[1] <= size(name, number)[1] for name in names if totals[name] == totals[chosen])


def test_sizes_of_known_groups():
    assert size("pairwise", 6) == (15, 0)
    assert size("sequential", 6) == (13, 4)
    assert size("product", 16) == (44, 8)
    assert size("bitwise", 8) == (24, 3)
    # just either side of the change from pairwise to the counter
    assert (smallest(7), smallest(8)) == ("pairwise", "sequential")
    assert (smallest(10), smallest(12)) == ("sequential", "product")


def test_groups_of_one_or_none_cost_nothing():
    assert at_most_one([], 5) == ([], 5)
    assert at_most_one([4], 5) == ([], 5)
