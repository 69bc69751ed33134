from pathlib import Path

from kuplace import spice
from kuplace.library import CORNERS

CORNER = "typ_1p20V_25C"
CELLS = ("sg13g2_nand2_1", "sg13g2_nand2_2")
STAGES = 11
WIRE_FF = 4
STOP_NS = 10
STEP_PS = 1

# the ring settles within its first period; later rising crossings are used,
# and the slowest ring here needs about 7 ns to reach the last of them
FIRST_RISE = 4
PERIODS = 2

FOLDER = Path("build/study/wire_load")


def deck(cell, wire_ff):
    vdd = CORNERS[CORNER]["vdd"]
    nodes = [f"n{index}" for index in range(STAGES)]
    netlist = spice.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

    # ring of stages on input A, B tied high
    lines = [
        f"ring of {STAGES} {cell} with {wire_ff} fF wire per stage at {CORNER}",
        spice.corner_header(CORNER).rstrip(),
        f".include {netlist}",
        "vdd_supply vdd_rail 0 dc {vdd}",
    ]
    for index, node in enumerate(nodes):
        lines.append(f"x{index} {node} {nodes[index - 1]} vdd_rail vdd_rail 0 {cell}")
        if wire_ff:
            lines.append(f"cwire{index} {node} 0 {wire_ff}f")

    # alternate levels; an odd ring leaves one stage in conflict, which starts it
    lines.append(".ic " + " ".join(f"v({node})={vdd * (index % 2):g}" for index, node in enumerate(nodes)))

    lines += [
        ".control",
        "set num_threads=1",
        f"tran {STEP_PS}p {STOP_NS}n 0 {STEP_PS}p",
        f"meas tran rise_first when v(n0)={vdd / 2:g} rise={FIRST_RISE}",
        f"meas tran rise_last when v(n0)={vdd / 2:g} rise={FIRST_RISE + PERIODS}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def stage_delay_ps(cell, wire_ff):
    name = f"{cell}_wire{wire_ff}"
    log = spice.run(deck(cell, wire_ff), FOLDER, name)
    values = spice.figures(log, ["rise_first", "rise_last"], source=f"{FOLDER}/{name}.log")
    period = (values["rise_last"] - values["rise_first"]) / PERIODS
    return period / (2 * STAGES) * 1e12


def main():
    delays = {(cell, wire_ff): stage_delay_ps(cell, wire_ff) for cell in CELLS for wire_ff in (0, WIRE_FF)}

    # per ring
    print(f"{'ring':16} {'bare ps':>8} {f'{WIRE_FF} fF ps':>8} {'slowdown':>9}")
    for cell in CELLS:
        bare, wired = delays[(cell, 0)], delays[(cell, WIRE_FF)]
        print(f"{cell:16} {bare:8.2f} {wired:8.2f} {100 * (wired / bare - 1):8.1f}%")

    # ratio of the doubled drive to the single
    small, large = CELLS
    bare = delays[(large, 0)] / delays[(small, 0)]
    wired = delays[(large, WIRE_FF)] / delays[(small, WIRE_FF)]
    print()
    print(f"ratio {large} / {small}: bare {bare:.3f}, {WIRE_FF} fF {wired:.3f}, moved by {wired / bare:.3f}")


if __name__ == "__main__":
    main()
