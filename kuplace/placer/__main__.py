import argparse
import json
import sys
import time
from pathlib import Path

from kuplace.netlist import NetlistError, read
from kuplace.placer import NODE_LIMIT, PlacerError, place
from kuplace.placer.fingers import FoldError
from kuplace.geometry import GeometryError
from kuplace.rules import RuleError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kuplace.placer")
    parser.add_argument("--cdl", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--node-limit", type=int, default=NODE_LIMIT)
    args = parser.parse_args(argv)

    begin = time.process_time()
    try:
        placement = place(read(args.cdl), node_limit=args.node_limit)
    except (NetlistError, FoldError, GeometryError, RuleError, PlacerError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report = placement.report()
    report["cpu_s"] = round(time.process_time() - begin, 2)

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=1) + "\n")
    print(f"{placement.cell}: {placement.sites} sites (lower bound {placement.lower_bound}), "
          f"cost {placement.cost}, cut {placement.cut}, {placement.nodes} nodes, "
          f"{placement.evaluated} placements evaluated, {placement.split} refused by the rule for columns of two gate nets, "
          f"{report['cpu_s']} s; {placement.routability}")
    print("  pmos " + " ".join(report["pmos"]))
    print("  nmos " + " ".join(report["nmos"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
