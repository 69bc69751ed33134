import itertools
import math
import time
from collections import Counter, namedtuple
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from kuplace import template_sg13g2 as template
from kuplace.netlist import read
from kuplace.rules import Rules

import misses
from misses import read_pending

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("ku_tiehilo_1", "ku_nand2_ro_4", "ku_inv_ro_8")
CASES = ("ku_case_inv_1", "ku_case_inv_2", "ku_case_nand2_1", "ku_case_nand2_2",
         "ku_case_nor2_1", "ku_case_nor2_2", "ku_case_aoi21_1", "ku_case_aoi21_2", "ku_case_aoi_split")
PATHS = {name: ROOT / "cells" / f"{name}.cdl" for name in CELLS}
PATHS.update({name: ROOT / "tests" / "cases" / f"{name}.cdl" for name in CASES})
SUPPLIES = ("VDD", "VSS")

# row geometry in um
RULES = Rules()
GATE = template.GATE_LENGTH
PITCH = GATE + 2 * RULES["Cnt.f"] + RULES["Cnt.a"]
END = RULES["Cnt.f"] + RULES["Cnt.a"] + RULES["Cnt.c"]
SPACE = RULES["Act.b"]

# about a million pairs a chunk keeps every chunk array under 10 MB
CHUNK = 1 << 20

# extent of a net that a row does not touch
FAR = 10_000

Finger = namedtuple("Finger", "fet kind gate source drain")


# width

def width_of(slots):
    return (slots - 1) * PITCH + GATE + 2 * END + SPACE


def sites_for(width):
    # 4.80 um divides to just above 10, which must stay 10 sites
    return math.ceil(width / template.SITE_WIDTH - 1e-6)


def sites_of(slots):
    return sites_for(width_of(slots)) if slots else 0


# fingers and rows

def fingers_of(subckt):
    # imported here to keep the short tests below free of the placer
    from kuplace.placer.fingers import fold

    fingers = fold(subckt)
    check_fingers(fingers)
    return fingers


def check_fingers(fingers):
    seen = {}
    for finger in fingers:
        if finger.kind not in ("p", "n"):
            raise ValueError(f"finger of {finger.fet} has kind {finger.kind!r}")
        nets = (finger.kind, finger.gate, finger.source, finger.drain)
        if seen.setdefault(finger.fet, nets) != nets:
            raise ValueError(f"fingers of {finger.fet} differ ({seen[finger.fet]} and {nets}), "
                             "so they cannot be enumerated as a multiset")


def rows_of(fingers, kind):
    names = [finger.fet for finger in fingers if finger.kind == kind]
    orders = sorted(set(itertools.permutations(names)))
    flips = list(itertools.product((0, 1), repeat=len(names)))
    return [tuple(zip(order, flip)) for order in orders for flip in flips]


def net_index(fingers):
    nets = {net for finger in fingers for net in (finger.gate, finger.source, finger.drain)}
    counted = sorted(nets - set(SUPPLIES))
    index = {net: number for number, net in enumerate(counted + sorted(nets & set(SUPPLIES)))}
    return index, len(counted)


class Rows:
    """Slots, extent of every counted net and gate net of every column, for rows of one type."""

    def __init__(self, keys, fingers, index, counted, columns):
        by_fet = {finger.fet: finger for finger in fingers}
        count = len(keys)
        self.keys = keys

        def table(field):
            values = [[index[getattr(by_fet[name], field)] for name, _ in key] for key in keys]
            return np.array(values, np.int16).reshape(count, -1)

        source, drain, gate = table("source"), table("drain"), table("gate")
        flip = np.array([[flip for _, flip in key] for key in keys], bool).reshape(count, -1)
        left = np.where(flip, drain, source)
        right = np.where(flip, source, drain)

        # slots
        gaps = right[:, :-1] != left[:, 1:]
        shift = np.concatenate([np.zeros((count, 1), np.int16), np.cumsum(gaps, axis=1, dtype=np.int16)], axis=1)
        slot = np.arange(left.shape[1], dtype=np.int16) + shift[:, :left.shape[1]]
        self.slots = left.shape[1] + gaps.sum(axis=1)

        # net extents in half pitches
        self.low = np.full((counted, count), FAR, np.int16)
        self.high = np.full((counted, count), -FAR, np.int16)
        for net in range(counted):
            for nets, position in ((left, 2 * slot), (gate, 2 * slot + 1), (right, 2 * slot + 2)):
                on = nets == net
                self.low[net] = np.minimum(self.low[net], np.where(on, position, FAR).min(axis=1, initial=FAR))
                self.high[net] = np.maximum(self.high[net], np.where(on, position, -FAR).max(axis=1, initial=-FAR))

        # gate columns
        filled = np.zeros((count, columns), np.float32)
        gates = np.zeros((count, columns, len(index)), np.float32)
        row = np.broadcast_to(np.arange(count)[:, None], slot.shape)
        filled[row, slot] = 1
        gates[row, slot, gate] = 1
        gates = gates.reshape(count, -1)
        # one product of these gives the filled columns of both rows less those with equal gate nets
        self.agree = np.concatenate([filled, gates], axis=1)
        self.differ = np.concatenate([filled, -gates], axis=1)

        # the same columns as bits, for the placement rule
        bit = np.left_shift(np.int64(1), slot.astype(np.int64))
        self.filled = np.bitwise_or.reduce(bit, axis=1)
        self.gate_bits = np.zeros((len(index), count), np.int64)
        for net in np.unique(gate):
            self.gate_bits[net] = np.bitwise_or.reduce(np.where(gate == net, bit, 0), axis=1)


def rows_for(fingers, pmos_keys, nmos_keys):
    index, counted = net_index(fingers)
    length = max([len(key) for key in pmos_keys + nmos_keys], default=0)
    columns = max(2 * length - 1, 0)
    site_table = np.array([sites_of(slots) for slots in range(columns + 1)], np.int16)
    pmos = Rows(pmos_keys, [finger for finger in fingers if finger.kind == "p"], index, counted, columns)
    nmos = Rows(nmos_keys, [finger for finger in fingers if finger.kind == "n"], index, counted, columns)
    return pmos, nmos, site_table


# pairs

def score(pmos, nmos, chosen, site_table):
    """Sites and cost of the PMOS rows in the slice chosen against every NMOS row."""
    sites = site_table[np.maximum(pmos.slots[chosen, None], nmos.slots[None, :])]
    length = np.zeros(sites.shape, np.int32)
    for net in range(len(pmos.low)):
        length += np.maximum(pmos.high[net, chosen, None], nmos.high[net])
        length -= np.minimum(pmos.low[net, chosen, None], nmos.low[net])
    misaligned = np.rint(pmos.agree[chosen] @ nmos.differ.T).astype(np.int32)
    return sites, length + 2 * misaligned


def within_rule(pmos, nmos, top, bottom):
    """Which of the pairs of PMOS rows top and NMOS rows bottom keep the rule for columns of two gate nets.

    Such a column must lie beside an empty slot, one that holds no finger in
    either row, and on geometry alone the placer offers no slot past the last
    finger of the pair.
    """
    filled = pmos.filled[top] | nmos.filled[bottom]
    same = np.zeros(filled.shape, np.int64)
    for net in range(len(pmos.gate_bits)):
        same |= pmos.gate_bits[net, top] & nmos.gate_bits[net, bottom]
    two = pmos.filled[top] & nmos.filled[bottom] & ~same

    inside = (np.int64(1) << np.maximum(pmos.slots[top], nmos.slots[bottom]).astype(np.int64)) - 1
    empty = inside & ~filled
    return (two & ~(empty << 1) & ~(empty >> 1)) == 0


def cut_of(low, high):
    """Most nets crossing one boundary between half-pitch positions, for every pair (nets by pairs)."""
    cut = np.zeros(low.shape[1], np.int64)
    for boundary in range(int(high.max(initial=0))):
        crossing = (low <= boundary) & (high >= boundary + 1)
        cut = np.maximum(cut, crossing.sum(axis=0))
    return cut


class Least:
    """Pairs tied at the least (sites, cost) offered so far."""

    def __init__(self):
        self.value = None
        self.pmos = []
        self.nmos = []

    def offer(self, sites, cost, first=0, rule=None):
        # the rule is asked only of pairs no worse than the least so far, which keeps it off most pairs
        if self.value is None:
            pmos, nmos = np.nonzero(np.ones(sites.shape, bool))
        else:
            fewest, cheapest = self.value
            pmos, nmos = np.nonzero((sites < fewest) | ((sites == fewest) & (cost <= cheapest)))
        if rule is not None:
            legal = rule(pmos + first, nmos)
            pmos, nmos = pmos[legal], nmos[legal]
        if not len(pmos):
            return

        sites, cost = sites[pmos, nmos], cost[pmos, nmos]
        narrowest = sites == sites.min()
        cheapest = narrowest & (cost == cost[narrowest].min())
        value = (int(sites[cheapest][0]), int(cost[cheapest][0]))
        if value != self.value:
            self.value, self.pmos, self.nmos = value, [], []
        self.pmos.append(pmos[cheapest] + first)
        self.nmos.append(nmos[cheapest])

    def pairs(self):
        if self.value is None:
            raise ValueError("no pair was offered")
        return np.concatenate(self.pmos), np.concatenate(self.nmos)


def least(candidates):
    candidates = list(candidates)
    if not candidates:
        raise ValueError("no candidate placement to choose from")
    return min(candidates)


def enumerate_optimum(fingers):
    """The least (sites, cost, cut, key) over every pair of rows that keeps the placement rule,
    and the number of pairs."""
    check_fingers(fingers)
    pmos_keys, nmos_keys = rows_of(fingers, "p"), rows_of(fingers, "n")
    pmos, nmos, site_table = rows_for(fingers, pmos_keys, nmos_keys)

    # sites and cost of every pair
    tied = Least()
    step = max(1, CHUNK // len(nmos_keys))
    for first in range(0, len(pmos_keys), step):
        sites, cost = score(pmos, nmos, slice(first, first + step), site_table)
        tied.offer(sites, cost, first, lambda top, bottom: within_rule(pmos, nmos, top, bottom))

    # cut and key are compared only among the pairs tied at the least (sites, cost),
    # which is exact for a lexicographic minimum and bounds nothing
    top, bottom = tied.pairs()
    cut = cut_of(np.minimum(pmos.low[:, top], nmos.low[:, bottom]),
                 np.maximum(pmos.high[:, top], nmos.high[:, bottom]))
    sites, cost = tied.value
    kept = np.flatnonzero(cut == cut.min())
    candidates = [(sites, cost, int(cut[pair]), (pmos_keys[top[pair]], nmos_keys[bottom[pair]]))
                  for pair in kept]
    return least(candidates), len(pmos_keys) * len(nmos_keys)


def one_pair(fingers, rows):
    pmos_key, nmos_key = (tuple(map(tuple, row)) for row in rows)
    for kind, key in (("p", pmos_key), ("n", nmos_key)):
        expected = Counter(finger.fet for finger in fingers if finger.kind == kind)
        if Counter(name for name, _ in key) != expected:
            raise ValueError(f"{kind} row {key} does not hold every {kind} finger once")
        if any(flip not in (0, 1) for _, flip in key):
            raise ValueError(f"{kind} row {key} has a flip other than 0 or 1")
    return (pmos_key, nmos_key), *rows_for(fingers, [pmos_key], [nmos_key])


def evaluate(fingers, rows):
    """Objective of one given pair of rows, by the same code as the enumeration."""
    key, pmos, nmos, site_table = one_pair(fingers, rows)
    sites, cost = score(pmos, nmos, slice(0, 1), site_table)
    cut = cut_of(np.minimum(pmos.low, nmos.low), np.maximum(pmos.high, nmos.high))
    return int(sites[0, 0]), int(cost[0, 0]), int(cut[0]), key


def keeps_rule(fingers, rows):
    _, pmos, nmos, _ = one_pair(fingers, rows)
    return bool(within_rule(pmos, nmos, np.zeros(1, int), np.zeros(1, int))[0])


# open items

def disagreement(fingers, enumerated, result):
    both = f"enumerated {enumerated}, placer {result.objective}"
    findings = []
    if result.objective != enumerated:
        findings.append("the optima differ")
    try:
        own = evaluate(fingers, result.rows)
    except ValueError as error:
        findings.append(f"its rows are not a placement: {error}")
    else:
        if own != result.objective:
            findings.append(f"its rows evaluate to {own}")
        split = split_columns(fingers, result.rows)
        if split:
            findings.append(f"its rows split columns {split}")
    if (result.sites, result.cost, result.cut, result.rows) != result.objective:
        findings.append(f"its fields give {(result.sites, result.cost, result.cut, result.rows)}")
    if result.lower_bound > enumerated[0]:
        findings.append(f"its lower bound of {result.lower_bound} sites exceeds the least width")
    return f"{both}; {'; '.join(findings)}" if findings else None


def split_columns(fingers, rows):
    """Columns of two gate nets with no empty slot beside them, from the rows alone."""
    by_fet = {finger.fet: finger for finger in fingers}
    gates = []
    for row in rows:
        slot, last, found = -1, None, {}
        for fet, flip in row:
            finger = by_fet[fet]
            left, right = (finger.source, finger.drain) if flip == 0 else (finger.drain, finger.source)
            slot += 1 if slot < 0 or left == last else 2
            found[slot] = finger.gate
            last = right
        gates.append(found)
    top = max([*gates[0], *gates[1], -1]) + 1
    empty = [slot for slot in range(top) if slot not in gates[0] and slot not in gates[1]]
    return [slot for slot in range(top) if slot in gates[0] and slot in gates[1]
            and gates[0][slot] != gates[1][slot] and slot - 1 not in empty and slot + 1 not in empty]


def judge(case, problem, pending):
    return misses.judge(f"plan:enumeration:{case}", problem, pending, f"enumeration disagrees on {case}")


# placer against enumeration

@pytest.mark.parametrize("case", list(PATHS), ids=list(PATHS))
def test_placer_finds_the_enumerated_optimum(case):
    from kuplace.placer import PlacerError, place

    pending = read_pending()
    subckt = read(PATHS[case])
    fingers = fingers_of(subckt)

    begin = time.perf_counter()
    enumerated, pairs = enumerate_optimum(fingers)
    print(f"{case}: {pairs} pairs enumerated in {time.perf_counter() - begin:.2f} s, optimum {enumerated}")
    assert split_columns(fingers, enumerated[3]) == [], "the rule in bits and the rule in plain Python differ"

    begin = time.perf_counter()
    try:
        result = place(subckt)
    except PlacerError as error:
        problem = f"the placer stopped: {error} (enumerated {enumerated})"
        print(f"{case}: placer stopped after {time.perf_counter() - begin:.2f} s")
    else:
        print(f"{case}: placer visited {result.nodes} nodes and evaluated {result.evaluated} "
              f"in {time.perf_counter() - begin:.2f} s, optimum {result.objective}")
        problem = disagreement(fingers, enumerated, result)

    message = judge(case, problem, pending)
    if message:
        print(message)


# width

TWO = [Finger("MP0", "p", "A", "VDD", "Y"), Finger("MN0", "n", "B", "VSS", "Y"),
       Finger("MP1", "p", "A", "Y", "x"), Finger("MN1", "n", "A", "Y", "z")]
THREE = [Finger("MP0", "p", "A", "VDD", "Y"), Finger("MP1", "p", "A", "Y", "x"), Finger("MP2", "p", "C", "x", "VDD"),
         Finger("MN0", "n", "B", "VSS", "Y"), Finger("MN1", "n", "A", "Y", "z"), Finger("MN2", "n", "C", "z", "VSS")]


@pytest.mark.parametrize("fingers, rows, split", [
    (TWO, ([("MP0", 0), ("MP1", 0)], [("MN0", 0), ("MN1", 0)]), [0]),
    (TWO, ([("MP1", 1), ("MP0", 1)], [("MN1", 1), ("MN0", 1)]), [1]),
    (TWO, ([("MP1", 0), ("MP0", 0)], [("MN1", 0), ("MN0", 0)]), []),
    # first column, with no slot to its left
    (THREE, ([("MP0", 0), ("MP1", 0), ("MP2", 0)], [("MN0", 0), ("MN1", 0), ("MN2", 0)]), [0]),
    # last column: the slot past it is not offered on geometry
    (THREE, ([("MP2", 1), ("MP1", 1), ("MP0", 1)], [("MN2", 1), ("MN1", 1), ("MN0", 1)]), [2]),
    # the slot beside column 1 is empty in the PMOS row only
    (THREE, ([("MP0", 0), ("MP1", 0), ("MP2", 1)], [("MN1", 0), ("MN2", 0), ("MN0", 0)]), [1]),
    # the same slot empty in both rows serves columns 1 and 3
    (THREE, ([("MP0", 0), ("MP1", 0), ("MP2", 1)], [("MN1", 0), ("MN2", 0), ("MN0", 1)]), []),
    # an empty slot two columns away serves only the nearer column
    (THREE, ([("MP1", 0), ("MP0", 1), ("MP2", 1)], [("MN1", 1), ("MN2", 0), ("MN0", 0)]), [3]),
])
def test_rule_for_columns_of_two_gate_nets_by_hand(fingers, rows, split):
    assert split_columns(fingers, rows) == split
    assert keeps_rule(fingers, rows) is (not split)


@pytest.mark.parametrize("case", ["ku_tiehilo_1", "ku_case_nand2_2", "ku_case_aoi21_1", "ku_case_aoi_split"])
def test_rule_in_bits_matches_plain_python(case):
    fingers = fingers_of(read(PATHS[case]))
    pmos_keys, nmos_keys = rows_of(fingers, "p"), rows_of(fingers, "n")
    pmos, nmos, _ = rows_for(fingers, pmos_keys, nmos_keys)

    # every pair of the small cases, a fixed sample of the others
    count = len(pmos_keys) * len(nmos_keys)
    pairs = np.arange(count) if count <= 20_000 else np.random.default_rng(20).choice(count, 20_000, replace=False)
    top, bottom = np.divmod(pairs, len(nmos_keys))
    found = within_rule(pmos, nmos, top, bottom)
    broken = 0
    for upper, lower, legal in zip(top, bottom, found):
        split = split_columns(fingers, (pmos_keys[upper], nmos_keys[lower]))
        assert bool(legal) is (not split), (pmos_keys[upper], nmos_keys[lower])
        broken += bool(split)
    assert 0 < broken < len(pairs)


def test_rule_moves_the_optimum_by_hand():
    pairs = list(itertools.product(rows_of(THREE, "p"), rows_of(THREE, "n")))
    unruled = min(plain_objective(THREE, pmos, nmos) for pmos, nmos in pairs)
    ruled = min(plain_objective(THREE, pmos, nmos) for pmos, nmos in pairs if not split_columns(THREE, (pmos, nmos)))
    assert split_columns(THREE, unruled[3])
    assert enumerate_optimum(THREE) == (ruled, len(pairs))


def test_width_by_hand():
    assert round(PITCH, 6) == 0.51 and round(END, 6) == 0.34 and SPACE == 0.21
    assert [sites_of(slots) for slots in (0, 1, 8, 9)] == [0, 3, 10, 11]
    assert sites_for(4.80) == 10
    assert sites_for(4.801) == 11


# rows

@pytest.mark.parametrize("case, count", [("ku_nand2_ro_4", 17_920), ("ku_inv_ro_8", 256)])
def test_row_count(case, count):
    fingers = fingers_of(read(PATHS[case]))
    for kind in ("p", "n"):
        rows = rows_of(fingers, kind)
        assert len(rows) == len(set(rows)) == count


def test_inverter_by_hand():
    fingers = [Finger("MP0", "p", "A", "VDD", "Y"), Finger("MN0", "n", "A", "VSS", "Y")]
    optimum, pairs = enumerate_optimum(fingers)
    assert pairs == 4
    assert optimum == (3, 0, 0, ((("MP0", 0),), (("MN0", 0),)))
    assert evaluate(fingers, ([("MP0", 1)], [("MN0", 0)])) == (3, 2, 1, ((("MP0", 1),), (("MN0", 0),)))


def test_gap_and_misaligned_gate_by_hand():
    fingers = [Finger("MP0", "p", "A", "VDD", "Y"), Finger("MP1", "p", "B", "VDD", "Y"),
               Finger("MN0", "n", "A", "Y", "net1"), Finger("MN1", "n", "B", "net1", "VSS")]
    rows = ([("MP1", 0), ("MP0", 1)], [("MN0", 1), ("MN1", 0)])
    # Y is shared in the PMOS row, MN0 and MN1 face Y and net1 across a gap,
    # and column 0 holds B over A
    sites, cost, cut, _ = evaluate(fingers, rows)
    assert sites == sites_of(3) == 5
    # spans Y 0, A 2, B 4, net1 4, and one misaligned column
    assert cost == 0 + 2 + 4 + 4 + 2 * 1
    # A, B and net1 all cross the boundaries after positions 1 and 2
    assert cut == 3


def plain_objective(fingers, pmos, nmos):
    by_fet = {finger.fet: finger for finger in fingers}
    columns = []
    positions = {}
    for row in (pmos, nmos):
        gates = {}
        slot = -1
        previous = None
        for name, flip in row:
            finger = by_fet[name]
            left, right = (finger.source, finger.drain) if flip == 0 else (finger.drain, finger.source)
            if previous is None:
                slot = 0
            else:
                slot += 1 if left == previous else 2
            previous = right
            gates[slot] = finger.gate
            for net, position in ((left, 2 * slot), (finger.gate, 2 * slot + 1), (right, 2 * slot + 2)):
                if net not in SUPPLIES:
                    positions.setdefault(net, []).append(position)
        columns.append((gates, slot + 1))

    (top, top_slots), (bottom, bottom_slots) = columns
    misaligned = sum(1 for slot in top if slot in bottom and top[slot] != bottom[slot])
    extents = [(min(found), max(found)) for found in positions.values()]
    cost = sum(high - low for low, high in extents) + 2 * misaligned
    boundaries = range(max(high for _, high in extents))
    cut = max([sum(1 for low, high in extents if low <= k < high) for k in boundaries], default=0)
    return sites_of(max(top_slots, bottom_slots)), cost, cut, (pmos, nmos)


@pytest.mark.parametrize("case", ["ku_tiehilo_1", "ku_case_nand2_2", "ku_case_nor2_2", "ku_case_aoi21_1"])
def test_enumeration_matches_plain_python(case):
    fingers = fingers_of(read(PATHS[case]))
    pairs = itertools.product(rows_of(fingers, "p"), rows_of(fingers, "n"))
    plain = min(plain_objective(fingers, pmos, nmos) for pmos, nmos in pairs if not split_columns(fingers, (pmos, nmos)))
    assert enumerate_optimum(fingers)[0] == plain


def test_fingers_of_one_fet_must_match():
    fingers = [Finger("MN0", "n", "A", "VSS", "Y"), Finger("MN0", "n", "A", "Y", "VSS")]
    with pytest.raises(ValueError, match="fingers of MN0 differ"):
        enumerate_optimum(fingers)


def test_placer_rows_missing_a_finger_fail():
    fingers = [Finger("MP0", "p", "A", "VDD", "Y"), Finger("MN0", "n", "A", "VSS", "Y")]
    with pytest.raises(ValueError, match="does not hold every p finger once"):
        evaluate(fingers, ([], [("MN0", 0)]))
    with pytest.raises(ValueError, match="does not hold every n finger once"):
        keeps_rule(fingers, ([("MP0", 0)], [("MN9", 0)]))


# selection

def test_least_sites_then_cost_in_either_order():
    wide = (np.array([[4, 4]]), np.array([[0, 0]]))
    narrow = (np.array([[3, 3]]), np.array([[9, 7]]))
    for chunks, row in (([wide, narrow], 1), ([narrow, wide], 0)):
        tied = Least()
        for first, (sites, cost) in enumerate(chunks):
            tied.offer(sites, cost, first)
        pmos, nmos = tied.pairs()
        assert tied.value == (3, 7)
        assert (pmos.tolist(), nmos.tolist()) == ([row], [1])


def test_least_keeps_ties_across_chunks():
    tied = Least()
    tied.offer(np.array([[3, 4]]), np.array([[5, 0]]), 0)
    tied.offer(np.array([[3, 3]]), np.array([[6, 5]]), 1)
    assert tied.value == (3, 5)
    assert [pair.tolist() for pair in tied.pairs()] == [[0, 1], [0, 1]]


def test_least_asks_the_rule_only_of_pairs_no_worse():
    asked = []

    def rule(top, bottom):
        asked.append(list(zip(top.tolist(), bottom.tolist())))
        return bottom != 0

    tied = Least()
    tied.offer(np.array([[3, 4, 4]]), np.array([[0, 9, 10]]), 0, rule)
    assert tied.value == (4, 9)
    tied.offer(np.array([[4, 4, 5]]), np.array([[8, 10, 0]]), 1, rule)
    assert asked == [[(0, 0), (0, 1), (0, 2)], [(1, 0)]]
    assert tied.value == (4, 9)
    tied.offer(np.array([[4, 4]]), np.array([[9, 9]]), 2, rule)
    assert asked[-1] == [(2, 0), (2, 1)]
    assert [pair.tolist() for pair in tied.pairs()] == [[0, 2], [1, 1]]


def test_least_objective_in_either_order():
    low_key = (3, 4, 2, ((("MP0", 0),), (("MN0", 0),)))
    high_key = (3, 4, 2, ((("MP0", 0),), (("MN0", 1),)))
    fewer_cut = (3, 4, 1, ((("MP0", 1),), (("MN0", 1),)))
    cheaper = (3, 2, 5, ((("MP0", 1),), (("MN0", 1),)))
    assert least([low_key, high_key]) == least([high_key, low_key]) == low_key
    assert least([low_key, fewer_cut]) == least([fewer_cut, low_key]) == fewer_cut
    assert least([fewer_cut, cheaper]) == least([cheaper, fewer_cut]) == cheaper


def test_no_candidate_fails():
    with pytest.raises(ValueError, match="no candidate"):
        least([])
    with pytest.raises(ValueError, match="no pair"):
        Least().pairs()


# open items

def test_garbled_pending_row_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\n\nplan:enumeration:ku_case_inv_1\n")
    with pytest.raises(ValueError, match="pending:3: row plan:enumeration:ku_case_inv_1 has no reason"):
        read_pending(pending)


def test_missing_pending_fails(tmp_path):
    with pytest.raises(OSError):
        read_pending(tmp_path / "pending")


def test_disagreement_names_each_finding():
    fingers = [Finger("MP0", "p", "A", "VDD", "Y"), Finger("MN0", "n", "A", "VSS", "Y")]
    optimum, _ = enumerate_optimum(fingers)
    rows = optimum[3]
    agreeing = SimpleNamespace(objective=optimum, rows=rows, sites=3, cost=0, cut=0, lower_bound=3)
    assert disagreement(fingers, optimum, agreeing) is None

    flipped = ((("MP0", 1),), (("MN0", 0),))
    claimed = SimpleNamespace(objective=(3, 0, 0, flipped), rows=flipped, sites=3, cost=0, cut=0, lower_bound=3)
    found = disagreement(fingers, optimum, claimed)
    assert found.startswith(f"enumerated {optimum}, placer {claimed.objective}; the optima differ")
    assert "its rows evaluate to (3, 2, 1," in found

    high = SimpleNamespace(**{**vars(agreeing), "lower_bound": 4})
    assert disagreement(fingers, optimum, high).endswith("lower bound of 4 sites exceeds the least width")

    short = SimpleNamespace(**{**vars(agreeing), "objective": (3, 0, 0, ((), rows[1])), "rows": ((), rows[1])})
    assert "its rows are not a placement: p row () does not hold every p finger once" in \
        disagreement(fingers, optimum, short)

    split = ((("MP0", 0), ("MP1", 0)), (("MN0", 0), ("MN1", 0)))
    sites, cost, cut, _ = evaluate(TWO, split)
    breaking = SimpleNamespace(objective=(sites, cost, cut, split), rows=split, sites=sites, cost=cost, cut=cut,
                               lower_bound=sites)
    assert "; its rows split columns [0]" in disagreement(TWO, enumerate_optimum(TWO)[0], breaking)


def test_judge():
    listed = {"plan:enumeration:ku_case_inv_1": "placer misses it"}
    assert judge("ku_case_inv_1", None, {}) is None
    assert judge("ku_case_inv_1", "enumerated a, placer b", listed).startswith("known miss plan:enumeration:ku_case_inv_1")
    with pytest.raises(pytest.fail.Exception, match="remove the row"):
        judge("ku_case_inv_1", None, listed)
    with pytest.raises(pytest.fail.Exception, match="^enumeration disagrees on ku_case_inv_2: enumerated a"):
        judge("ku_case_inv_2", "enumerated a, placer b", listed)
