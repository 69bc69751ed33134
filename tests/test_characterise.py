import json
import subprocess
import sys
from pathlib import Path

import pytest

from kuplace import physical
from kuplace.rules import Rules

ROOT = Path(__file__).resolve().parents[1]


def characterise(tmp_path, netlist):
    out = tmp_path / "ku_decap_16.json"
    result = subprocess.run(
        [sys.executable, "-m", "kuplace.characterise", "--corner", "typ_1p20V_25C", "--cell", "ku_decap_16",
         "--netlist", str(netlist), "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True,
    )
    return result, out


def test_missing_netlist_fails_and_writes_nothing(tmp_path):
    result, out = characterise(tmp_path, tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "no extracted netlist" in result.stderr
    assert not out.exists()


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt ku_other VDD VSS\n.ends\n")
    result, out = characterise(tmp_path, netlist)
    assert result.returncode != 0
    assert not out.exists()


def test_leakage_is_the_magnitude_times_vdd(tmp_path):
    netlist = tmp_path / "ku_decap_16.spice"
    netlist.write_text(".subckt ku_decap_16 VDD VSS\nr1 VDD VSS 1.2g\n.ends\n")
    result, out = characterise(tmp_path, netlist)
    assert result.returncode == 0, result.stderr
    record = json.loads(out.read_text())
    assert record["leakage_w"] == pytest.approx(1.2 * 1.2 / 1.2e9, rel=1e-4)
    assert record["width_um"] == 7.68


def test_decap_too_narrow_for_its_circuit_fails():
    rules = Rules()
    physical.decap("ku_decap_6", 6, rules)
    with pytest.raises(ValueError, match="empty"):
        physical.decap("ku_decap_2", 2, rules)


def test_fill_contacts_stay_inside_the_cell():
    rules = Rules()
    for sites in (1, 3, 16):
        drawing = physical.fill(f"ku_fill_{sites}", sites, rules)
        contacts = [rect for rect in drawing.rects if rect[0] == "Cont"]
        assert contacts and all(rect[3] + rules["Cnt.c"] <= drawing.width + 1e-9 for rect in contacts)
        assert len(contacts) == 2 * sites
