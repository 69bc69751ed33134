import json
import subprocess
import sys
from pathlib import Path

import pytest

from kuplace.netlist import read
from kuplace.placer import place
from kuplace.router.settings import COLUMNS, SETTINGS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def placed(tmp_path):
    report = place(read(CASES / "ku_case_inv_1.cdl")).report()
    path = tmp_path / "placement.json"
    path.write_text(json.dumps({key: report[key] for key in ("pmos", "nmos", "sites")}))
    return path


def compared(placement, *options, cell="ku_case_inv_1"):
    return subprocess.run([sys.executable, "-m", "kuplace.router.settings", "--cell", cell, "--cells", str(CASES),
                           "--placement", str(placement), *options], capture_output=True, text=True, cwd=ROOT)


def rows(stdout):
    lines = stdout.splitlines()
    assert lines[1].split() == ["setting", *COLUMNS]
    return [line.split() for line in lines[2:]]


def test_table_has_a_row_per_setting(tmp_path):
    # one unit passes the presolve of the inverter, which hands every setting the hint as its first routing
    result = compared(placed(tmp_path), "--work", "1")
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    assert [row[0] for row in table] == [name for name, _ in SETTINGS]
    assert all(row[1] in ("OPTIMAL", "FEASIBLE") for row in table)
    assert all(float(row[6]) < 2 for row in table)


def test_work_that_ends_before_a_routing_fails(tmp_path):
    result = compared(placed(tmp_path), "--work", "0.01")
    assert result.returncode == 1
    assert [row[1] for row in rows(result.stdout)] == ["UNKNOWN"] * len(SETTINGS)
    assert "error: setting default: ku_case_inv_1: CP-SAT ended UNKNOWN" in result.stderr


@pytest.mark.parametrize("option, value", [("--work", "0"), ("--conflicts", "0"), ("--work", "-1"), ("--conflicts", "x")])
def test_limit_below_one_step_is_refused(tmp_path, option, value):
    result = compared(placed(tmp_path), option, value)
    assert result.returncode != 0
    assert option in result.stderr
    assert result.stdout == ""


def test_missing_placement_fails(tmp_path):
    result = compared(tmp_path / "absent.json")
    assert result.returncode == 1
    assert "not a placement report" in result.stderr
    assert result.stdout == ""


def test_missing_cell_fails(tmp_path):
    result = compared(placed(tmp_path), cell="ku_case_absent")
    assert result.returncode == 1
    assert "ku_case_absent.cdl" in result.stderr


@pytest.mark.parametrize("text, says", [
    ("not json", "not a placement report"),
    ('{"pmos": ["MP0"], "nmos": ["MN0@0"], "sites": 3}', "not a placement report"),
    ('{"pmos": ["MP0@0"], "nmos": ["MN0@0"], "sites": "three"}', "not a placement report"),
    ('{"pmos": ["MP0@0"], "nmos": ["MN0@1"], "sites": 3}', "entry 'MN0@1' is at slot 1, but its row puts it at slot 0"),
    ('{"pmos": ["MP0@0"], "nmos": ["MN9@0"], "sites": 3}', "entry 'MN9@0' names no transistor"),
    ('{"pmos": ["MP0@0"], "nmos": ["MN0@0"], "sites": 2}', "2 sites hold no slot"),
])
def test_garbled_placement_fails(tmp_path, text, says):
    path = tmp_path / "placement.json"
    path.write_text(text)
    result = compared(path)
    assert result.returncode == 1
    assert says in result.stderr
    assert result.stdout == ""
