import argparse
import json
import math
import sys
from pathlib import Path

import klayout.db as db

from kuplace import spice
from kuplace import template_sg13g2 as template
from kuplace.library import CELLS, CORNERS
from kuplace.netlist import NetlistError, read as read_cdl
from kuplace.views import write_view

SUPPLY_FIGURE = "supply_current"


class CharacteriseError(Exception):
    pass


def cell_size(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise CharacteriseError(f"{gds}: no cell {name}")
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*template.LAYERS["prBoundary"])))
    if boundary.is_empty():
        raise CharacteriseError(f"{gds}: {name} has no prBoundary")
    box = boundary.bbox().to_dtype(layout.dbu)
    return round(box.width(), 3), round(box.height(), 3)


def leakage_deck(corner, cell, ports, netlist):
    nodes = " ".join({"VDD": "vdd_rail", "VSS": "0"}.get(port, port) for port in ports)
    return (
        f"leakage of {cell} at {corner}\n"
        + spice.corner_header(corner)
        + f".include {Path(netlist).resolve()}\n"
        + "vdd_supply vdd_rail 0 dc {vdd}\n"
        + f"xdut {nodes} {cell}\n"
        + ".control\n"
        + "set num_threads=1\n"
        + "op\n"
        + f"echo \"{SUPPLY_FIGURE} = $&i(vdd_supply)\"\n"
        + ".endc\n"
        + ".end\n"
    )


def characterise(corner, cell, netlist, cdl, gds, folder):
    if cell not in CELLS:
        raise CharacteriseError(f"{cell} is not in the library")
    if corner not in CORNERS:
        raise CharacteriseError(f"unknown corner {corner}")
    subckt = read_cdl(cdl, cell)
    signal = [port for port in subckt.ports if port not in ("VDD", "VSS")]
    if signal:
        raise CharacteriseError(f"{cdl}: {cell} has signal pins {', '.join(signal)}; only supply leakage is characterised yet")
    width, height = cell_size(gds, cell)

    log = spice.run(leakage_deck(corner, cell, subckt.ports, netlist), folder, "leakage")
    current = spice.figures(log, [SUPPLY_FIGURE], source=f"{folder}/leakage.log")[SUPPLY_FIGURE]
    if not math.isfinite(current):
        raise CharacteriseError(f"{folder}/leakage.log: supply current is not a number")

    # the source delivers power, so ngspice reports its current as negative
    vdd = CORNERS[corner]["vdd"]
    return {
        "cell": cell,
        "corner": corner,
        "role": CELLS[cell].role,
        "vdd": vdd,
        "temp": CORNERS[corner]["temp"],
        "width_um": width,
        "height_um": height,
        "leakage_w": float(f"{abs(current) * vdd:.6g}"),
        "leakage_states": [],
        "pin_capacitance_f": {},
        "netlist": str(netlist),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kuplace.characterise")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cdl")
    parser.add_argument("--gds")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    cdl = args.cdl or f"cells/{args.cell}.cdl"
    gds = args.gds or f"build/gds/{args.cell}.gds"
    folder = Path(args.out).parent / f"{args.cell}.run"

    def produce():
        if not Path(args.netlist).is_file():
            raise CharacteriseError(f"{args.netlist}: no extracted netlist")
        record = characterise(args.corner, args.cell, args.netlist, cdl, gds, folder)
        return json.dumps(record, indent=2, sort_keys=True) + "\n"

    return write_view(args.out, produce, (CharacteriseError, NetlistError, spice.SimulationError))


if __name__ == "__main__":
    sys.exit(main())
