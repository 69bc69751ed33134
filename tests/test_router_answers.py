import json
from pathlib import Path

import pytest

from kuplace.netlist import read
from kuplace.router import CellModel
from kuplace.rules import Rules

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = json.loads((ROOT / "tests" / "cases" / "first_router_answers.json").read_text())
RULES = Rules()


def decoded(rows):
    return tuple(tuple((name.rstrip("~"), 1 if name.endswith("~") else 0) for name in row) for row in rows)


def netlist(cell):
    path = ROOT / "cells" / f"{cell}.cdl"
    return read(path if path.is_file() else ROOT / "tests" / "cases" / f"{cell}.cdl")


def asked(cell, case):
    """The answer of the compact model to one case of the first router."""
    if case["rows"] is None:
        return cell.routable(None)
    rows = decoded(case["rows"])
    if case["kind"] == "partial":
        return cell.routable((rows[0], ()), False)
    return cell.routable(rows, True)


def widths():
    found = {}
    for case in FIXTURE["cases"]:
        if case.get("metal2", True):
            found.setdefault((case["cell"], case["sites"]), []).append(case)
    return found


# one shared model for each width, asked in the order of the first router's own checks
@pytest.mark.parametrize("cell, sites", sorted(widths()))
def test_compact_model_answers_as_the_first_router(cell, sites):
    model = CellModel(netlist(cell), sites, RULES)
    flipped = []
    for case in widths()[(cell, sites)]:
        answer = "routable" if asked(model, case) else "unroutable"
        if answer != case["answer"]:
            flipped.append((case["kind"], case["rows"], case["answer"], answer))
    print(f"{cell} at {sites} sites: {len(widths()[(cell, sites)])} answers, model {model.summary()}")
    assert not flipped


@pytest.mark.parametrize("case", [case for case in FIXTURE["cases"] if not case.get("metal2", True)],
                         ids=lambda case: case["cell"])
def test_compact_model_routes_without_metal2_as_the_first_router(case):
    model = CellModel(netlist(case["cell"]), case["sites"], RULES)
    for name, literal in model.model.active.items():
        if model.model.shapes[name].kind in ("metal2", "via"):
            model.model.cnf.add([-literal])
    assert ("routable" if asked(model, case) else "unroutable") == case["answer"]


def test_fixture_holds_every_decided_answer_of_the_first_router():
    counted = {}
    for case in FIXTURE["cases"]:
        key = (case["cell"], case["kind"], case["answer"])
        counted[key] = counted.get(key, 0) + 1
    assert counted[("ku_spare_mux2", "complete", "unroutable")] == 23
    assert counted[("ku_spare_mux2", "complete", "routable")] == 1
    assert counted[("ku_spare_mux2", "partial", "unroutable")] == 5
    assert counted[("ku_tiehilo_1", "complete", "routable")] == 8
    assert FIXTURE["router_commit"] == "83eccfb"
