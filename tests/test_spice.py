from pathlib import Path

import pytest

from kuplace import spice

CASES = Path(__file__).resolve().parent / "cases"


def test_figures_read_each_name_once():
    log = "noise\nsupply_current = -1.5e-09\nother = 3\n"
    assert spice.figures(log, ["supply_current"]) == {"supply_current": -1.5e-09}


@pytest.mark.parametrize("log, message", [
    ("supply_current = -1.5e-09\nsupply_current = 2\n", "printed twice"),
    ("supply_current = nan\n", "no value"),
    ("supply_current = -1.5e-09 A\n", "no value"),
    ("", "no value"),
])
def test_figures_refuse_a_garbled_or_missing_value(log, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.figures(log, ["supply_current"])


def test_deck_with_an_error_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("broken deck\nv1 a 0 dc 1\nx1 a 0 nokit_cell\n.end\n", tmp_path)


@pytest.mark.parametrize("case, line", [
    ("singular_matrix", "Warning: singular matrix:  check node floating"),
    ("parallel_sources", "Warning: singular matrix:  check node vfirst#branch"),
    ("gmin_stepping", "Warning: Dynamic gmin stepping failed"),
    ("timestep_too_small", "doAnalyses: TRAN:  Timestep too small"),
])
def test_unconverged_deck_fails_with_its_line(tmp_path, case, line):
    with pytest.raises(spice.SimulationError) as caught:
        spice.run((CASES / f"{case}.sp").read_text(), tmp_path, case)
    message = str(caught.value)
    assert message.startswith(f"{tmp_path / case}.sp: ")
    assert line in message


def test_converged_divider_passes(tmp_path):
    log = spice.run((CASES / "resistive_divider.sp").read_text(), tmp_path, "resistive_divider")
    assert spice.figures(log, ["divider_out"]) == {"divider_out": pytest.approx(0.9, rel=1e-6)}


@pytest.mark.parametrize("line", [
    "Note: Starting dynamic gmin stepping",
    "Dynamic gmin stepping completed",
    "True gmin stepping completed",
    "Source stepping completed",
    "Reducing trtol to 1 for xspice 'A' devices",
    "Note: No compatibility mode selected!",
    "Note: Simulation executed from .control section",
])
def test_routine_notes_are_not_taken_for_failures(line):
    assert not spice.NONCONVERGENCE.search(line)
