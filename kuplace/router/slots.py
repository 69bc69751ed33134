from kuplace.geometry import slots as slot_positions

ROWS = ("p", "n")


class SlotLiterals:
    """Finger positions of one cell as literals of a Cnf.

    Each finger of a FET is a finger of its own, (fet, k), and takes one slot
    and one flip of its row. The fingers of one FET keep their order from
    left to right, which the placer's rows give by their order of appearance.
    Anything that the placer may build satisfies these clauses; the reverse
    does not hold, since a row may leave any slot empty.
    """

    def __init__(self, cnf, fingers, count):
        self.cnf = cnf
        self.count = count
        self.by_fet = {}
        for finger in fingers:
            self.by_fet.setdefault(finger.fet, finger)
        self.fingers = []
        for fet in sorted(self.by_fet):
            number = sum(1 for finger in fingers if finger.fet == fet)
            self.fingers += [(fet, k) for k in range(number)]
        self.kind = {fid: self.by_fet[fid[0]].kind for fid in self.fingers}
        self.empties = {}
        self.x = {}
        for fid in self.fingers:
            choices = []
            for slot in range(count):
                for flip in (0, 1):
                    self.x[(fid, slot, flip)] = literal = cnf.new()
                    choices.append(literal)
            cnf.add(choices)
            cnf.at_most_one(choices)
        for kind in ROWS:
            for slot in range(count):
                cnf.at_most_one([self.x[(fid, slot, flip)] for fid in self.row(kind) for flip in (0, 1)])

        # fingers of one fet in order
        for fid in self.fingers:
            fet, k = fid
            if k == 0:
                continue
            before = (fet, k - 1)
            for slot in range(count):
                for earlier in range(slot + 1):
                    for flip in (0, 1):
                        for other in (0, 1):
                            cnf.add([-self.x[(fid, earlier, flip)], -self.x[(before, slot, other)]])

        self.fet_at = {}
        for kind in ROWS:
            for slot in range(count):
                for fet in sorted({fid[0] for fid in self.row(kind)}):
                    self.fet_at[(kind, slot, fet)] = cnf.any_of(
                        [self.x[(fid, slot, flip)] for fid in self.row(kind) if fid[0] == fet for flip in (0, 1)])
        self.occupied = {(kind, slot): cnf.any_of([self.fet_at[(kind, slot, fet)] for fet in self.fets(kind)])
                         for kind in ROWS for slot in range(count)}

        # gate net and width of each slot
        self.gate = {}
        self.width = {}
        for kind in ROWS:
            for slot in range(count):
                for net in self.gate_nets(kind):
                    self.gate[(kind, slot, net)] = cnf.any_of(
                        [self.fet_at[(kind, slot, fet)] for fet in self.fets(kind) if self.by_fet[fet].gate == net])
                for width in self.widths(kind):
                    self.width[(kind, slot, width)] = cnf.any_of(
                        [self.fet_at[(kind, slot, fet)] for fet in self.fets(kind) if self.by_fet[fet].width == width])

        # diffusion net of each column; fingers that abut face one net
        self.column = {}
        for kind in ROWS:
            for column in range(count + 1):
                found = {}
                for fid in self.row(kind):
                    finger = self.by_fet[fid[0]]
                    for flip in (0, 1):
                        left, right = finger.ends(flip)
                        if column < count:
                            found.setdefault(left, []).append(self.x[(fid, column, flip)])
                        if column > 0:
                            found.setdefault(right, []).append(self.x[(fid, column - 1, flip)])
                for net in sorted(found):
                    self.column[(kind, column, net)] = cnf.any_of(found[net])
                cnf.at_most_one([self.column[(kind, column, net)] for net in sorted(found)])

    def row(self, kind):
        return [fid for fid in self.fingers if self.kind[fid] == kind]

    def fets(self, kind):
        return sorted({fid[0] for fid in self.row(kind)})

    def gate_nets(self, kind):
        return sorted({self.by_fet[fet].gate for fet in self.fets(kind)})

    def widths(self, kind):
        return sorted({self.by_fet[fet].width for fet in self.fets(kind)})

    def column_nets(self, kind, column):
        return sorted(net for (row, number, net) in self.column if row == kind and number == column)

    def empty(self, slot):
        """Literal of a slot that holds no finger in either row."""
        if slot not in self.empties:
            self.empties[slot] = self.cnf.all_of([-self.occupied[("p", slot)], -self.occupied[("n", slot)]])
        return self.empties[slot]

    def split_gate_rule(self):
        """A slot whose two gates are different nets lies beside a slot that holds no finger."""
        for slot in range(self.count):
            beside = [self.empty(other) for other in (slot - 1, slot + 1) if 0 <= other < self.count]
            for upper in self.gate_nets("p"):
                for lower in self.gate_nets("n"):
                    if upper != lower:
                        self.cnf.add([-self.gate[("p", slot, upper)], -self.gate[("n", slot, lower)]] + beside)

    def assumptions(self, rows, complete):
        """Literals of a placer's rows, PMOS then NMOS, with the breaks inside them empty."""
        found = []
        for kind, row in zip(ROWS, rows):
            positions = slot_positions(row, self.by_fet, 1)
            seen = {}
            for (fet, flip), slot in zip(row, positions):
                if slot >= self.count:
                    return None
                k = seen.get(fet, 0)
                seen[fet] = k + 1
                found.append(self.x[((fet, k), slot, flip)])
            last = positions[-1] if positions else -1
            used = set(positions)
            for slot in range(last + 1 if not complete else self.count):
                if slot not in used:
                    found.append(-self.occupied[(kind, slot)])
        return found
