import math
from pathlib import Path

import pytest

from kuplace import spice
from kuplace.characterise import logic_figures, logic_pins, netlist_ports
from kuplace.library import CELLS, CORNERS, SLEW_HIGH, SLEW_LOW, SLEWS_NS
from kuplace.netlist import read as read_cdl

from test_cells import schematic
from test_characterise import cpu_of_children, edited

ROOT = Path(__file__).resolve().parents[1]
MUX = "ku_spare_mux2"
MUX_CDL = ROOT / "cells" / f"{MUX}.cdl"
CORNER = "typ_1p20V_25C"

# netlists the characteriser is run on, a CDL being turned into a schematic netlist first
NETLISTS = [MUX_CDL, ROOT / "build" / "extracted" / f"{MUX}.spice"]

# middle point of the tables
SLEW_S = SLEWS_NS[2] * 1e-9
LOAD_F = CELLS[MUX].loads_pf[2] * 1e-12
LARGEST_LOAD_F = CELLS[MUX].loads_pf[-1] * 1e-12

# compared arcs with the side states the table takes the greatest energy of, and an edge of S
# that leaves X high
ARCS = {("A0", None): [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}],
        ("S", "A0&!A1"): [{"A0": 1, "A1": 0}]}
HELD = ("S", {"A0": 1, "A1": 1})

# energy of the edges of S while X holds, on the schematic
# The rising edge nets out to almost nothing, so its margin is in joules rather than a fraction of the figure.
HELD_ENERGY_J = {MUX_CDL: {"rise": -0.2e-15, "fall": 6.5e-15}}
HELD_MARGIN_J = 0.05e-15

# second simulation, with the trapezoidal rule and a fixed fine step
START_S = 0.2e-9
RAMP_S = SLEW_S / (SLEW_HIGH - SLEW_LOW)
WINDOW_S = RAMP_S + 4.5e-9
STEP_S = 2e-12
SETTLED_FRACTION = 1e-4
OPTIONS = ".options reltol=1e-5"

# net2 follows xb down through MP4 in subthreshold and still drifts after tens of ns, and the supply
# current with it, so the energy of either simulation grows by about 0.5 % when its window is doubled,
# and the table's windows are not this one's
TOLERANCE = 0.02

EDGES = ("rise", "fall")


def within(value, reference):
    return abs(value - reference) <= TOLERANCE * abs(reference)


def held_within(value, reference):
    return abs(value - reference) <= HELD_MARGIN_J


def simulated_netlist(path, folder):
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path}: no netlist")
    if Path(path).suffix == ".cdl":
        return schematic(path, folder)
    return Path(path)


def cases():
    """(arc, input, side state) of every switching copy of the cell, the held edge last with no arc."""
    return [(arc, arc[0], side) for arc, sides in ARCS.items() for side in sides] + [(None, *HELD)]


def state_name(inputs, levels):
    return "s" + "".join(str(levels[pin]) for pin in inputs)


def end_states(inputs):
    """Input states at the end of each window, in the order first met."""
    found = []
    for _, pin, side in cases():
        for level in (1, 0):
            name = state_name(inputs, {**side, pin: level})
            if name not in found:
                found.append(name)
    return found


def second_deck(netlist, ports, inputs):
    vdd = CORNERS[CORNER]["vdd"]
    lines = [f"second simulation of the internal energy of {MUX} at {CORNER}",
             spice.corner_header(CORNER).rstrip("\n"),
             f".include {Path(netlist).resolve()}",
             OPTIONS,
             "vhigh high 0 {vdd}"]

    def instance(name, nodes):
        wired = {"VSS": "0", "VDD": f"supply_{name}", **nodes}
        lines.extend([f"vsupply_{name} supply_{name} 0 {{vdd}}",
                      f"x{name} {' '.join(wired.get(port, f'{port.lower()}_{name}') for port in ports)} {MUX}"])

    # side inputs hang on a source of their own, so that their gate current stays out of the supply
    measures = []
    for number, (_, pin, side) in enumerate(cases()):
        name = f"edge{number}"
        instance(name, {pin: f"in_{name}", **{other: "high" if level else "0" for other, level in side.items()}})
        lines += [f"vinput_{name} in_{name} 0 pulse(0 {vdd:g} {START_S:.6g} {RAMP_S:.6g} {RAMP_S:.6g} "
                  f"{WINDOW_S - RAMP_S:.6g} {4 * WINDOW_S:.6g})",
                  f"cload_{name} x_{name} 0 {LOAD_F:.6g}"]
        for k in range(3):
            measures.append((f"level_{number}_{k}", f"find v(x_{name}) at={START_S + k * WINDOW_S:.6g}"))
        for k in range(2):
            begin = START_S + k * WINDOW_S
            measures.append((f"charge_{number}_{k}",
                             f"integ i(vsupply_{name}) from={begin:.6g} to={begin + WINDOW_S:.6g}"))

    # leakage of a static copy of the cell in the state that an edge leaves behind
    for state in end_states(inputs):
        levels = dict(zip(inputs, map(int, state[1:])))
        instance(state, {pin: "high" if level else "0" for pin, level in levels.items()})
        measures.append((f"leakage_{state}", f"find i(vsupply_{state}) at={START_S:.6g}"))

    end = START_S + 2 * WINDOW_S
    lines += [".control", "set num_threads=1", f"tran {STEP_S:.6g} {end + 0.1e-9:.6g} 0 {STEP_S:.6g}"]
    for figure, measure in measures:
        lines += [f"meas tran m_{figure} {measure}", f'echo "{figure} = $&m_{figure}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [figure for figure, _ in measures]


def second_energies(log, inputs, names, source="second simulation"):
    """Energy of each input edge of every copy, as (input edge, output edge or held, energy)."""
    vdd = CORNERS[CORNER]["vdd"]
    values = spice.figures(log, names, source=source)
    results = []
    for number, (_, pin, side) in enumerate(cases()):
        levels = [values[f"level_{number}_{k}"] for k in range(3)]
        for k, level in enumerate(levels):
            if min(abs(level), abs(level - vdd)) > SETTLED_FRACTION * vdd:
                raise ValueError(f"{source}: X of copy {number} is at {level:.6g} V at the end of window {k}")
        edges = []
        for k, edge in enumerate(EDGES):
            after = state_name(inputs, {**side, pin: 1 - k})

            # a source that delivers charge has negative current in ngspice
            charge = -values[f"charge_{number}_{k}"]
            leakage = -values[f"leakage_{after}"]
            energy = vdd * (charge - leakage * WINDOW_S)
            swing = levels[k + 1] - levels[k]
            if swing > vdd / 2:
                output = "rise"
                energy -= LOAD_F * vdd ** 2
            elif swing < -vdd / 2:
                output = "fall"
            else:
                output = "held"
            edges.append((edge, output, energy))
        results.append(edges)
    return results


def greatest(copies):
    """Output rise and fall energies of an arc, each the greatest over its side states."""
    by_edge = {}
    for edges in copies:
        outputs = sorted(output for _, output, _ in edges)
        if outputs != ["fall", "rise"]:
            raise ValueError(f"the output edges of a copy are {', '.join(outputs)}, not a rise and a fall")
        for _, output, energy in edges:
            by_edge[output] = max(by_edge.get(output, -math.inf), energy)
    return by_edge


@pytest.fixture(scope="module", params=NETLISTS, ids=lambda path: path.relative_to(ROOT).as_posix())
def runs(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp("internal_power")
    netlist = simulated_netlist(request.param, folder / "netlist")
    subckt = read_cdl(MUX_CDL, MUX)
    inputs, outputs = logic_pins(MUX_CDL, MUX, subckt, CELLS[MUX].functions)
    ports = netlist_ports(netlist, MUX, subckt)

    # the window of a point grows with its load over the largest one, so the largest load is run as
    # well to give the middle point the window and step it has in the full table
    begin = cpu_of_children()
    _, _, records = logic_figures(CORNER, MUX, ports, netlist, inputs, outputs, CELLS[MUX].functions,
                                  [SLEW_S], [LOAD_F, LARGEST_LOAD_F], folder / "table")
    middle = cpu_of_children()
    deck, names = second_deck(netlist, ports, inputs)
    log = spice.run(deck, folder / "second", "second")
    done = cpu_of_children()
    print(f"\n{MUX} at {CORNER} from {request.param.name}: {middle - begin:.1f} s of ngspice CPU for the "
          f"table, {done - middle:.1f} s for the second simulation")
    return {"records": records, "log": log, "inputs": inputs, "names": names, "netlist": request.param}


@pytest.mark.parametrize("arc", list(ARCS), ids=lambda arc: f"{arc[0]}_when_{arc[1]}" if arc[1] else arc[0])
def test_energy_against_a_second_simulation(runs, arc):
    found = [record for record in runs["records"] if (record["input"], record["when"]) == arc]
    assert len(found) == 1, arc
    record = found[0]
    assert record["side_states"] == ARCS[arc]

    table = {edge: record[f"{edge}_energy_j"][0][0] for edge in EDGES}
    energies = second_energies(runs["log"], runs["inputs"], runs["names"])
    reference = greatest([edges for (key, _, _), edges in zip(cases(), energies) if key == arc])
    print(f"\n{arc[0]} to X{' when ' + arc[1] if arc[1] else ''} at slew {SLEW_S * 1e9:g} ns, load "
          f"{LOAD_F * 1e12:g} pF, table/second simulation: " + ", ".join(
              f"{edge} {table[edge] * 1e15:.4f}/{reference[edge] * 1e15:.4f} fJ "
              f"({table[edge] / reference[edge] - 1:+.2%})" for edge in EDGES))
    for edge in EDGES:
        assert within(table[edge], reference[edge]), (edge, table[edge], reference[edge])

        # a table off by a factor of 2 either way would be seen
        assert not within(2 * table[edge], reference[edge]) and not within(table[edge] / 2, reference[edge])

    # rise and fall are further apart than the tolerance, so swapped tables would be seen too; on the
    # negative unate arc this also covers tables taken by the input's edge instead of the output's
    assert not within(table["fall"], reference["rise"]) and not within(table["rise"], reference["fall"])


def test_held_output(runs):
    edges = second_energies(runs["log"], runs["inputs"], runs["names"])[-1]
    pin, side = HELD
    assert [output for _, output, _ in edges] == ["held", "held"]
    print(f"\n{pin} with {', '.join(f'{other}={level}' for other, level in side.items())}, X held, second "
          f"simulation: " + ", ".join(f"{edge} {energy * 1e15:.4f} fJ" for edge, _, energy in edges))

    # figures are kept for the schematic only
    expected = HELD_ENERGY_J.get(runs["netlist"])
    if expected is None:
        return
    found = {edge: energy for edge, _, energy in edges}
    for edge in EDGES:
        assert held_within(found[edge], expected[edge]), (edge, found[edge], expected[edge])
        assert not held_within(2 * found[edge], expected[edge]) and not held_within(found[edge] / 2, expected[edge])
    assert not held_within(found["fall"], expected["rise"]) and not held_within(found["rise"], expected["fall"])


# the checks of this file

@pytest.mark.parametrize("factor, inside", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
@pytest.mark.parametrize("reference", [5e-15, -5e-15])
def test_tolerance_limit(factor, inside, reference):
    assert within(factor * reference, reference) == inside


@pytest.mark.parametrize("offset, inside", [(0.0499e-15, True), (0.0501e-15, False), (-0.0499e-15, True),
                                            (-0.0501e-15, False)])
@pytest.mark.parametrize("reference", [-0.2e-15, 6.5e-15])
def test_held_margin_limit(offset, inside, reference):
    assert held_within(reference + offset, reference) == inside


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_side_state_in_either_order(order):
    copies = [[("rise", "rise", 4e-15), ("fall", "fall", 13e-15)],
              [("rise", "rise", 6e-15), ("fall", "fall", 12e-15)]][::order]
    assert greatest(copies) == {"rise": 6e-15, "fall": 13e-15}


def test_copy_without_both_output_edges_fails():
    with pytest.raises(ValueError, match="held, rise"):
        greatest([[("rise", "rise", 4e-15), ("fall", "held", 1e-15)]])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no netlist"):
        simulated_netlist(tmp_path / "absent.spice", tmp_path)


@pytest.mark.parametrize("name, change, message", [
    ("charge_0_1", None, "no value for charge_0_1"),
    ("leakage_s000", lambda value: "nan", "no value for leakage_s000"),
    ("level_3_0", lambda value: f"{value} V", "no value for level_3_0"),
])
def test_missing_or_garbled_figure_fails(runs, name, change, message):
    with pytest.raises(spice.SimulationError, match=message):
        second_energies(edited(runs["log"], name, change), runs["inputs"], runs["names"])


@pytest.mark.parametrize("offset, fails", [(1.01, True), (0.99, False)])
@pytest.mark.parametrize("name, target, sign", [("level_1_2", 0, 1), ("level_2_1", 0, -1),
                                                ("level_3_1", 1, 1), ("level_0_1", 1, -1)])
def test_settling_limit(runs, name, target, sign, offset, fails):
    # copy 1 is A0 with A1 high, low at the end; copy 2 is S with A0&!A1, low after the rise of S;
    # copy 3 holds X high; copy 0 is A0 with A1 low, high after the rise of A0
    vdd = CORNERS[CORNER]["vdd"]
    log = edited(runs["log"], name, lambda value: target * vdd + sign * offset * SETTLED_FRACTION * vdd)
    if fails:
        with pytest.raises(ValueError, match=r"X of copy \d is at"):
            second_energies(log, runs["inputs"], runs["names"])
    else:
        second_energies(log, runs["inputs"], runs["names"])
