import json
from pathlib import Path

import pytest

from kuplace.search import differences, stripped, summary

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ("ku_tiehilo_1", "ku_spare_mux2", "ku_spare_a", "ku_inv_ro_8", "ku_nand2_ro_4")


# the build reproduces the committed search reports
@pytest.mark.parametrize("cell", LOGIC)
def test_build_reproduces_the_committed_search(cell):
    committed = ROOT / "placements" / f"{cell}.json"
    built = ROOT / "build" / "search" / f"{cell}.json"
    assert committed.is_file(), f"{committed}: no committed search report"
    assert built.is_file(), f"{built}: the build wrote no search report; run make"
    found = differences(json.loads(committed.read_text()), json.loads(built.read_text()))
    assert not found, f"{cell}: the build's search differs from placements/{cell}.json:\n" + "\n".join(found[:20])


@pytest.mark.parametrize("cell", LOGIC)
def test_committed_search_decides_its_width(cell):
    report = json.loads((ROOT / "placements" / f"{cell}.json").read_text())
    placement = report["placement"]
    assert placement["sites"] >= placement["lower_bound_sites"]
    assert placement["width_um"] == pytest.approx(placement["sites"] * 0.48)
    for record in placement["widths"]:
        assert "model" in record or record["answer"].startswith("no placement of this width keeps")
    print(summary(report))


# the comparison itself
REPORT = {"generator": "python -m kuplace.search --cdl a.cdl", "placement_cpu_s": 3.2,
          "placement": {"sites": 4, "widths": [{"sites": 4, "answer": "placed", "model": {"variables": 10}}]},
          "routability_checks": [{"answer": "routable", "conflicts": 12, "cpu_s": 0.1}]}


def copy(report):
    return json.loads(json.dumps(report))


def test_times_and_generator_are_left_out():
    other = copy(REPORT)
    other["placement_cpu_s"] = 9.9
    other["routability_checks"][0]["cpu_s"] = 7.0
    other["generator"] = "python -m kuplace.layout --cdl a.cdl"
    assert differences(REPORT, other) == []
    assert "cpu_s" not in json.dumps(stripped(REPORT))


@pytest.mark.parametrize("first, second", [(12, 13), (13, 12)])
def test_a_changed_count_is_found_in_both_orders(first, second):
    one, other = copy(REPORT), copy(REPORT)
    one["routability_checks"][0]["conflicts"] = first
    other["routability_checks"][0]["conflicts"] = second
    assert differences(one, other) == [f"/routability_checks[0]/conflicts: {first!r} against {second!r}"]


def test_a_missing_key_is_found_on_either_side():
    other = copy(REPORT)
    del other["placement"]["widths"][0]["model"]
    assert differences(REPORT, other) == ["/placement/widths[0]/model: missing from the build"]
    assert differences(other, REPORT) == ["/placement/widths[0]/model: missing from the committed report"]


def test_a_different_number_of_checks_or_a_changed_type_is_found():
    other = copy(REPORT)
    other["routability_checks"].append({"answer": "unroutable", "conflicts": 1})
    assert differences(REPORT, other) == ["/routability_checks: 1 entries against 2"]
    other = copy(REPORT)
    other["placement"]["sites"] = "4"
    assert differences(REPORT, other) == ["/placement/sites: 4 against '4'"]


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"placement": {"sites": 4,')
    with pytest.raises(json.JSONDecodeError):
        differences(REPORT, json.loads(path.read_text()))
