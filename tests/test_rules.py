import json
import os
import runpy
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rules" / "read_deck.py"
TABLE = ROOT / "rules" / "sg13g2.py"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
DECK = PDK_ROOT / "ihp-sg13g2" / "libs.tech/klayout/tech/drc/rule_decks"
VALUES = "sg13g2_tech_default.json"


def read_deck(out, *args):
    command = [sys.executable, str(SCRIPT), "--pdk-root", str(PDK_ROOT), "--out", str(out), *args]
    return subprocess.run(command, capture_output=True, text=True)


def line_of(path, text):
    numbers = [number for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), 1) if text in line]
    assert len(numbers) == 1, text
    return numbers[0]


def replace_once(path, old, new):
    text = path.read_text(encoding="utf-8")
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new), encoding="utf-8")


@pytest.fixture
def deck(tmp_path):
    copy = tmp_path / "rule_decks"
    shutil.copytree(DECK, copy)
    return copy


@pytest.fixture
def out_dir(tmp_path):
    folder = tmp_path / "out"
    folder.mkdir()
    return folder


def fails_naming(result, out_dir, place):
    assert result.returncode != 0
    assert place in result.stderr
    assert list(out_dir.iterdir()) == []


@pytest.fixture(scope="module")
def kit_table(tmp_path_factory):
    out = tmp_path_factory.mktemp("table") / "sg13g2.py"
    result = read_deck(out)
    assert result.returncode == 0, result.stderr
    return out, result.stderr


def test_committed_table_matches_kit(kit_table):
    out, _ = kit_table
    assert out.read_bytes() == TABLE.read_bytes()


def test_value_the_deck_checks_is_kept(kit_table):
    out, warnings = kit_table
    rules = runpy.run_path(str(out))["RULES"]
    values = json.loads((DECK / VALUES).read_text(encoding="utf-8"))["drc_rules"]

    for name, key, checked in [("AFil.b", "AFil_b", 0.42), ("GFil.j", "GFil_j", 0.18)]:
        assert values[key] != checked
        assert rules[name]["value"] == checked
        assert f"warning: {name}: deck checks {checked:g}, {key} in {VALUES} is {values[key]:g}" in warnings


def test_spot_values():
    table = runpy.run_path(str(TABLE))
    rules, not_modelled = table["RULES"], table["NOT_MODELLED"]
    values = json.loads((DECK / VALUES).read_text(encoding="utf-8"))["drc_rules"]

    assert rules["Act.b"]["value"] == 0.21
    for name, key in [("Act.a", "Act_a"), ("M1.b", "M1_b"), ("Cnt.a", "Cnt_a"), ("Gat.a", "Gat_a"),
                      ("Gat.d", "Gat_d"), ("V1.a", "V1_a"), ("M2.b", "Mn_b"), ("Ant.g", "Ant_g"), ("Gat.c", "Gat_c")]:
        assert rules[name]["value"] == values[key], name
    assert rules["Act.b"]["layers"] == ("Activ",)
    assert rules["Act.b"]["source"] == "feol/5_5_activ.drc"
    assert rules["Ant.g"]["unit"] == "um2"
    assert "Recog.diode" in rules["Ant.g"]["layers"]
    assert rules["Ant.a"]["unit"] == "ratio"
    assert rules["M1.e"]["params"] == {"M1_e_cr": values["M1_e_cr"], "M1_e_w": values["M1_e_w"]}

    assert {"M1.j", "NW.f1", "LU.b", "Cnt.c.SRAM"} <= set(not_modelled)
    assert set(not_modelled) <= set(rules)
    assert "M1.b" not in not_modelled
    assert all(reason and "\n" not in reason for reason in not_modelled.values())


def test_missing_rule_value(deck, out_dir):
    replace_once(deck / VALUES, '        "M1_b": 0.18,\n', "")
    drc = deck / "beol" / "5_16_metal1.drc"
    line = line_of(drc, "drc_rules['M1_b']")

    result = read_deck(out_dir / "sg13g2.py", "--deck", str(deck))
    fails_naming(result, out_dir, f"{drc}:{line}:")
    assert "M1_b" in result.stderr


@pytest.mark.parametrize("old, new", [
    ("act_b_value = drc_rules['Act_b'].to_f", "act_b_value = drc_rules['Act_b'.to_f"),
    ("# Rule Act.b:  Min. Activ space", "# Rule Act.b  Min. Activ space"),
])
def test_garbled_deck_line(deck, out_dir, old, new):
    drc = deck / "feol" / "5_5_activ.drc"
    replace_once(drc, old, new)
    line = line_of(drc, new)

    result = read_deck(out_dir / "sg13g2.py", "--deck", str(deck))
    fails_naming(result, out_dir, f"{drc}:{line}:")


def test_garbled_json_line(deck, out_dir):
    replace_once(deck / VALUES, '"Act_b": 0.21,', '"Act_b" 0.21,')
    line = line_of(deck / VALUES, '"Act_b" 0.21,')

    result = read_deck(out_dir / "sg13g2.py", "--deck", str(deck))
    fails_naming(result, out_dir, f"{deck / VALUES}:{line}:")


def test_unknown_kit(out_dir):
    result = read_deck(out_dir / "sg13g2.py", "--kit", "nokit")
    fails_naming(result, out_dir, str(PDK_ROOT / "nokit"))
    assert "unknown kit" in result.stderr
