import argparse
import json
import sys
import time
from collections import Counter
from pathlib import Path

from kuplace.netlist import SUPPLIES, NetlistError, read
from kuplace.physical import Drawing, row_frame, script
from kuplace.placer import PlacerError, place
from kuplace.placer.fingers import FoldError, fold
from kuplace.geometry import GeometryError, geometry, slots
from kuplace.router import RoutabilityCheck, RouterError, Routing
from kuplace.rules import RuleError, Rules

SOURCE = "`python -m kuplace.layout` from the cell's CDL through the placer and router"


def um(value):
    return value / 1000


def drawing(routing):
    frame = routing.frame
    result = Drawing(frame.cell, um(frame.width))
    row_frame(result, routing.rules)

    # devices
    for shape in routing.devices():
        if shape.kind in ("activ", "gate"):
            for rect in shape.rects:
                result.rect(rect.layer, um(rect.x1), um(rect.y1), um(rect.x2), um(rect.y2))

    # wiring
    for name, net in sorted(routing.chosen.items()):
        shape = routing.model.shapes[name]
        for rect in shape.rects:
            result.rect(rect.layer, um(rect.x1), um(rect.y1), um(rect.x2), um(rect.y2))
            if rect.layer == "Metal1" and net not in SUPPLIES:
                result.rect("Metal1.pin", um(rect.x1), um(rect.y1), um(rect.x2), um(rect.y2))

    # one label a signal, at the centre of its first pad
    for port in routing.subckt.ports:
        if port in SUPPLIES:
            continue
        pads = sorted(name for name, net in routing.chosen.items()
                      if net == port and routing.model.shapes[name].kind == "pad")
        if not pads:
            raise RouterError(f"{frame.cell}: pin {port} has no pad")
        rect = routing.model.shapes[pads[0]].on("Metal1")[0]
        result.label("Metal1.text", port, um((rect.x1 + rect.x2) // 2), um((rect.y1 + rect.y2) // 2))
    return result


def given_placement(path):
    """Rows, given slots and width of a placement report, or of the placement in a routing report."""
    try:
        report = json.loads(Path(path).read_text())
        report = report.get("placement", report)
        rows, given = [], []
        for kind in ("pmos", "nmos"):
            row, places = [], []
            for entry in report[kind]:
                name, _, slot = entry.partition("@")
                if not name or not slot.isdigit():
                    raise ValueError(f"entry {entry!r}")
                row.append((name.rstrip("~"), 1 if name.endswith("~") else 0))
                places.append((entry, int(slot)))
            rows.append(tuple(row))
            given.append(places)
        sites = int(report["sites"])
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise RouterError(f"{path}: not a placement report ({error})") from None
    return tuple(rows), given, sites


def checked_slots(subckt, rows, given, gap_slots, path):
    """Slots of the given rows, which must hold the cell's fingers at the slots that their order gives."""
    fingers = fold(subckt)
    by_fet = {}
    for finger in fingers:
        by_fet.setdefault(finger.fet, finger)

    placed = []
    for (kind, letter), row, places in zip((("pmos", "p"), ("nmos", "n")), rows, given):
        for (fet, _), (entry, _) in zip(row, places):
            if fet not in by_fet:
                raise RouterError(f"{path}: entry {entry!r} names no transistor of {subckt.name}")
        found = Counter(fet for fet, _ in row)
        wanted = Counter(finger.fet for finger in fingers if finger.kind == letter)
        if found != wanted:
            raise RouterError(f"{path}: the {kind} row holds {counted(found)}, not the cell's {counted(wanted)}")

        expected = slots(row, by_fet, gap_slots)
        for (entry, slot), due in zip(places, expected):
            if slot != due:
                raise RouterError(f"{path}: entry {entry!r} is at slot {slot}, but its row puts it at slot {due}")
        placed.append(expected)
    return placed


def counted(fingers):
    return ", ".join(f"{number} {fet}" for fet, number in sorted(fingers.items())) or "no finger"


def route_given(cdl, rules, path):
    """The routing of a placement read from a report, without the placer's search."""
    subckt = read(cdl)
    rows, given, sites = given_placement(path)
    placed = checked_slots(subckt, rows, given, geometry(rules).gap_slots, path)
    routing = Routing(subckt, rows, sites, rules)
    if routing.routable() is not True:
        raise RouterError(f"{subckt.name}: the placement of {path} is unroutable")
    routing.solve()
    placement = {"given": str(path), "sites": sites}
    for kind, row, places in zip(("pmos", "nmos"), rows, placed):
        placement[kind] = [f"{fet}{'~' if flip else ''}@{slot}" for (fet, flip), slot in zip(row, places)]
    report = {"placement": placement, "routing": routing.report(), "routability_checks": [], "placement_cpu_s": 0.0}
    return drawing(routing), report


def build(cdl, rules):
    subckt = read(cdl)
    begin = time.process_time()
    check = RoutabilityCheck(subckt, rules)
    placement = place(subckt, rules, routable=check)
    placed = time.process_time() - begin

    routing = Routing(subckt, placement.rows, placement.sites, rules, cell=check.cells[placement.sites])
    routing.routable()
    routing.solve()
    report = {"generator": f"python -m kuplace.layout --cdl {cdl}", "placement": placement.report(), "routing": routing.report(),
              "models": [cell.summary() for _, cell in sorted(check.cells.items())],
              "routability_checks": check.reports, "routability_answers": check.tally, "placement_cpu_s": round(placed, 3)}
    return drawing(routing), report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kuplace.layout")
    parser.add_argument("--cdl", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--report")
    parser.add_argument("--placement", help="route this placement report's rows instead of searching")
    args = parser.parse_args(argv)
    try:
        if args.placement:
            result, report = route_given(args.cdl, Rules(), args.placement)
        else:
            result, report = build(args.cdl, Rules())
    except (NetlistError, FoldError, GeometryError, RuleError, PlacerError, RouterError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_suffix(".py.tmp")
    source = SOURCE if not args.placement else f"`python -m kuplace.layout` from the cell's CDL through the router, on the placement of {args.placement}"
    temporary.write_text(script(result, source))
    temporary.replace(out)
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(json.dumps(report, indent=1) + "\n")
    routing = report["routing"]
    print(f"{result.name}: {report['placement']['sites']} sites, {len(report['routability_checks'])} routability checks, "
          f"SAT {routing['sat']['variables']} variables {routing['sat']['clauses']} clauses "
          f"{routing['sat']['conflicts']} conflicts {routing['sat']['cpu_s']} s, CP-SAT {routing['cp_sat']['status']} "
          f"{routing['cp_sat']['conflicts']} conflicts {routing['cp_sat']['cpu_s']} s, {routing['metal2_shapes']} Metal2 shapes, "
          f"placement with its checks {report['placement_cpu_s']} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
