import math
from functools import cache
from itertools import combinations


def pairwise(literals, count):
    return [[-first, -second] for first, second in combinations(literals, 2)], count


def sequential(literals, count):
    """Sinz's counter, with the first literal standing for its own register."""
    clauses = []
    previous = literals[0]
    for literal in literals[1:-1]:
        count += 1
        clauses += [[-previous, count], [-literal, count], [-previous, -literal]]
        previous = count
    clauses.append([-previous, -literals[-1]])
    return clauses, count


def product(literals, count):
    """Chen's two-product encoding: each literal names one row and one column, each at most once."""
    rows = math.ceil(math.sqrt(len(literals)))
    columns = math.ceil(len(literals) / rows)
    row = list(range(count + 1, count + rows + 1))
    column = list(range(count + rows + 1, count + rows + columns + 1))
    count += rows + columns
    clauses = []
    for index, literal in enumerate(literals):
        clauses += [[-literal, row[index // columns]], [-literal, column[index % columns]]]
    for group in (row, column):
        more, count = at_most_one(group, count)
        clauses += more
    return clauses, count


def bitwise(literals, count):
    """Each literal forces its own index onto ceil(log2 n) bits."""
    bits = list(range(count + 1, count + max(1, math.ceil(math.log2(len(literals)))) + 1))
    count += len(bits)
    clauses = []
    for index, literal in enumerate(literals):
        clauses += [[-literal, bit if index >> place & 1 else -bit] for place, bit in enumerate(bits)]
    return clauses, count


ENCODINGS = {"pairwise": pairwise, "sequential": sequential, "product": product, "bitwise": bitwise}


def size(name, number):
    """Clauses and variables that an encoding spends on a group of `number` literals."""
    clauses, count = ENCODINGS[name](list(range(1, number + 1)), number)
    return len(clauses), count - number


@cache
def smallest(number):
    """The encoding whose clauses and variables add up to the least for this group size."""
    # the product encoding recurses on its rows and columns, which must be smaller groups
    names = [name for name in ENCODINGS if name != "product" or number >= 4]
    return min(names, key=lambda name: (sum(size(name, number)), size(name, number)[1], name))


def at_most_one(literals, count):
    if len(literals) <= 1:
        return [], count
    return ENCODINGS[smallest(len(literals))](list(literals), count)
