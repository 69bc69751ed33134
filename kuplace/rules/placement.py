from kuplace.geometry import slots


def split_gate_columns(rows, fingers_by_fet, gap_slots, count=None):
    """Columns whose PMOS and NMOS gates are different nets with no empty slot beside them.

    Two gate contacts do not fit between the bands at the contacted gate pitch,
    so one of them must move into a neighbouring slot that holds no finger.
    A cell of `count` slots offers the empty slots after the last finger too.
    """
    gates = []
    for row in rows:
        gates.append({slot: fingers_by_fet[fet].gate for (fet, _), slot in zip(row, slots(row, fingers_by_fet, gap_slots))})
    upper, lower = gates
    if count is None:
        count = max(list(upper) + list(lower), default=-1) + 1
    empty = {slot for slot in range(count) if slot not in upper and slot not in lower}
    return [slot for slot in range(count)
            if slot in upper and slot in lower and upper[slot] != lower[slot] and not {slot - 1, slot + 1} & empty]
