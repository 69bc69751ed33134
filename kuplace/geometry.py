import math
from dataclasses import dataclass

from kuplace import template_sg13g2 as template

SUPPLIES = ("VDD", "VSS")
SLACK = 1e-6


class GeometryError(Exception):
    pass


@dataclass(frozen=True)
class Geometry:
    """The row in slots of one contacted gate pitch, and its width in um from the rule table."""
    gate_length: float
    pitch: float
    end: float
    space: float
    gap_slots: int
    site: float

    def width(self, slots):
        if slots <= 0:
            return 0.0
        return (slots - 1) * self.pitch + self.gate_length + 2 * self.end + self.space

    def sites(self, slots):
        return math.ceil(self.width(slots) / self.site - SLACK)

    def slots_in(self, sites):
        """Most slots whose row fits in a width of whole sites."""
        count = 0
        while self.width(count + 1) <= sites * self.site + SLACK:
            count += 1
        return count


def geometry(rules, row=template):
    length = row.GATE_LENGTH

    # gate to gate over a shared contact, and Activ beyond the last gate
    shared = 2 * rules["Cnt.f"] + rules["Cnt.a"]
    end = max(rules["Cnt.f"] + rules["Cnt.a"] + rules["Cnt.c"], rules["Act.c"])
    pitch = length + shared
    if abs(pitch - row.GATE_PITCH) > SLACK:
        raise GeometryError(f"contacted gate pitch {pitch:.3f} um from the rules, {row.GATE_PITCH} um in the template")

    # a break keeps Act.b between the two Activ ends, and the gate beside it Gat.d from the other Activ
    space = rules["Act.b"]
    if end + space < rules["Gat.d"] - SLACK:
        raise GeometryError(f"a break leaves {end + space:.3f} um from gate to Activ, less than Gat.d")
    broken = 2 * end + space
    gap_slots = math.ceil((broken - shared) / pitch - SLACK)
    return Geometry(length, pitch, end, space, gap_slots, row.SITE_WIDTH)


def slots(row, fingers_by_fet, gap_slots):
    """Slot of each finger of a row given as (fet, flip) pairs."""
    placed = []
    last = None
    for fet, flip in row:
        left, right = fingers_by_fet[fet].ends(flip)
        if not placed:
            slot = 0
        elif left == last:
            slot = placed[-1] + 1
        else:
            slot = placed[-1] + 1 + gap_slots
        placed.append(slot)
        last = right
    return placed


def spans(rows, fingers_by_fet, gap_slots):
    """Least and greatest position of each net but the supplies, in half pitches."""
    found = {}
    for row in rows:
        for (fet, flip), slot in zip(row, slots(row, fingers_by_fet, gap_slots)):
            finger = fingers_by_fet[fet]
            left, right = finger.ends(flip)
            for net, position in ((left, 2 * slot), (finger.gate, 2 * slot + 1), (right, 2 * slot + 2)):
                if net in SUPPLIES:
                    continue
                low, high = found.get(net, (position, position))
                found[net] = (min(low, position), max(high, position))
    return found


def max_cut(found):
    """Largest number of nets that cross one vertical line."""
    events = {}
    for low, high in found.values():
        if high > low:
            events[low] = events.get(low, 0) + 1
            events[high] = events.get(high, 0) - 1
    best = crossing = 0
    for position in sorted(events):
        crossing += events[position]
        best = max(best, crossing)
    return best


def misaligned(rows, fingers_by_fet, gap_slots):
    """Columns whose PMOS and NMOS gates are on different nets."""
    gates = []
    for row in rows:
        gates.append({slot: fingers_by_fet[fet].gate
                      for (fet, _), slot in zip(row, slots(row, fingers_by_fet, gap_slots))})
    upper, lower = gates
    return sum(1 for slot, net in upper.items() if slot in lower and lower[slot] != net)


def evaluate(rows, fingers_by_fet, shape):
    """Objective of a complete placement: sites, netlength plus misalignment, max cut."""
    used = max((slots(row, fingers_by_fet, shape.gap_slots)[-1] + 1 for row in rows if row), default=0)
    found = spans(rows, fingers_by_fet, shape.gap_slots)
    netlength = sum(high - low for low, high in found.values())
    cost = netlength + 2 * misaligned(rows, fingers_by_fet, shape.gap_slots)
    return shape.sites(used), cost, max_cut(found)
