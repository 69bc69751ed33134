import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from kuplace import spice
from kuplace.netlist import read as read_cdl
from kuplace.views.liberty import parse as parse_liberty

ROOT = Path(__file__).resolve().parents[1]
LIMITS = tomllib.loads((ROOT / "signoff" / "kuplace.limits.toml").read_text())
EPSILON_0 = 8.8541878128e-12


def limit(name, bound):
    row = next(row for row in LIMITS["spec"] if row["name"] == name)
    return row[bound]


def run_with(deck, replacements, folder, vdd=1.2):
    """Run a bench deck with its cell instances swapped for ideal elements."""
    deck = ROOT / "benches" / deck
    lines = deck.read_text().splitlines()
    out = [lines[0], f".param vdd={vdd}"]
    used = set()
    for line in lines[1:]:
        name = line.split()[0].lower() if line.strip() else ""
        if name in replacements:
            out.append(replacements[name])
            used.add(name)
        else:
            out.append(line)
    assert used == set(replacements), f"{deck} has no instance {set(replacements) - used}"
    log = spice.run("\n".join(out) + "\n", folder, deck.stem)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE)}


def decap_elements(cap_16, current_16, cap_kit, current_kit, cap_32="200f", current_32="3n"):
    return {
        "xku16": f"cku16 rail_ku16 0 {cap_16}\niku16 rail_ku16 0 dc {current_16}",
        "xku32": f"cku32 rail_ku32 0 {cap_32}\niku32 rail_ku32 0 dc {current_32}",
        "xkit8a": f"ckit8a rail_kit8 0 {cap_kit}\nikit8a rail_kit8 0 dc {current_kit}",
        "xkit8b": f"ckit8b rail_kit8 0 {cap_kit}\nikit8b rail_kit8 0 dc {current_kit}",
    }


def fill_elements(current_16="0", current_3="0"):
    return {
        "xku16": f"cku16 rail_ku16 0 2f\niku16 rail_ku16 0 dc {current_16}",
        "xku3": f"cku3 rail_ku3 0 0.5f\niku3 rail_ku3 0 dc {current_3}",
        "xkit8a": "ckit8a rail_kit16 0 1f",
        "xkit8b": "ckit8b rail_kit16 0 1f",
        "xkit1": "ckit1 rail_kit3 0 0.1f",
        "xkit2": "ckit2 rail_kit3 0 0.2f",
    }


# measuring method on ideal elements

def test_decap_bench_on_ideal_capacitors(tmp_path):
    values = run_with("decap_dc.sp", decap_elements("100f", "2n", "40f", "0.5n", "200f", "3n"), tmp_path)
    assert values["cap_16_ff"] == pytest.approx(100, rel=1e-3)
    assert values["cap_32_ff"] == pytest.approx(200, rel=1e-3)
    assert values["cap_kit8_ff"] == pytest.approx(40, rel=1e-3)
    assert values["cap_ratio_16"] == pytest.approx(100 / 80, rel=1e-3)
    assert values["cap_ratio_32"] == pytest.approx(200 / 160, rel=1e-3)
    assert values["leak_decap16_pa"] == pytest.approx(2000, rel=1e-3)
    assert values["leak_decap32_pa"] == pytest.approx(3000, rel=1e-3)
    assert values["leak_kit8_pa"] == pytest.approx(500, rel=1e-3)
    assert values["leak_per_cap_ratio_16"] == pytest.approx((2000 / 100) / (500 / 40), rel=1e-3)
    assert values["leak_per_cap_ratio_32"] == pytest.approx((3000 / 200) / (500 / 40), rel=1e-3)


@pytest.mark.parametrize("sign_ku, sign_kit", [(1, 1), (-1, 1), (1, -1), (-1, -1)])
def test_decap_leakage_past_limit_in_either_sense(tmp_path, sign_ku, sign_kit):
    bound = limit("decap16_leak", "max")
    assert limit("decap32_leak", "max") == bound
    kit_per_ff = 0.5e-9 / 40e-15
    current_16 = (bound + 0.02) * kit_per_ff * 80e-15
    current_32 = (bound + 0.02) * kit_per_ff * 160e-15
    elements = decap_elements("80f", sign_ku * current_16, "40f", sign_kit * 0.5e-9, "160f", sign_ku * current_32)
    values = run_with("decap_dc.sp", elements, tmp_path)
    for name in ("leak_per_cap_ratio_16", "leak_per_cap_ratio_32"):
        assert values[name] == pytest.approx(bound + 0.02, rel=1e-3)
        assert values[name] > bound


def test_decap_capacitance_just_short_of_limit(tmp_path):
    bound = limit("decap16_cap", "min")
    assert limit("decap32_cap", "min") == bound
    elements = decap_elements(f"{(bound - 0.01) * 80}f", "1n", "40f", "1n", f"{(bound - 0.01) * 160}f", "1n")
    values = run_with("decap_dc.sp", elements, tmp_path)
    for name in ("cap_ratio_16", "cap_ratio_32"):
        assert values[name] == pytest.approx(bound - 0.01, rel=1e-3)
        assert values[name] < bound


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("current_pa", [0.98, 1.02])
def test_fill_leakage_is_a_magnitude(tmp_path, sign, current_pa):
    bound = limit("fill16_leak", "max")
    assert limit("fill3_leak", "max") == bound
    elements = fill_elements(f"{sign * current_pa}p", f"{-sign * current_pa}p")
    values = run_with("fill_dc.sp", elements, tmp_path)
    for name in ("leak_16_pa", "leak_3_pa"):
        assert values[name] == pytest.approx(current_pa, rel=1e-3)
        assert (values[name] > bound) == (current_pa > bound)
    assert values["cap_16_ff"] == pytest.approx(2, rel=1e-3)
    assert values["cap_3_ff"] == pytest.approx(0.5, rel=1e-3)
    assert values["cap_kit16_ff"] == pytest.approx(2, rel=1e-3)
    assert values["cap_kit3_ff"] == pytest.approx(0.3, rel=1e-3)


def test_bench_missing_a_supply_fails(tmp_path):
    elements = fill_elements()
    elements["xku3"] = "* ku_fill_3 left out"
    text = (ROOT / "benches" / "fill_dc.sp").read_text().replace("vku3 rail_ku3 0 dc {vdd} ac 1\n", "")
    (tmp_path / "fill_dc.sp").write_text(text)
    with pytest.raises(spice.SimulationError):
        run_with(tmp_path / "fill_dc.sp", elements, tmp_path / "run")


# the extracted cells against a hand calculation and against Liberty

@pytest.fixture(scope="module")
def decap_typical():
    result = subprocess.run(
        ["signoff", "sim", "signoff/kuplace.toml", "decap_dc", "--corner", "typ_1p20V_25C"],
        cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    line = next((line for line in result.stdout.splitlines() if line.startswith("decap_dc typ_1p20V_25C:")), None)
    assert line is not None, result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}


def oxide_thickness(device):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    card = (models / "sg13g2_moslv_parm.lib").read_text()
    base, factor = re.search(rf"toxo\s*=\s*'([0-9.eE+-]+)\*({device}_toxo)'", card).groups()
    corner = (models / "cornerMOSlv.lib").read_text().split(".LIB mos_tt", 1)[1].split(".ENDL", 1)[0]
    scale = re.search(rf"\.param\s+{factor}\s*=\s*([0-9.eE+-]+)", corner).group(1)
    return float(base) * float(scale)


def test_decap_capacitance_against_gate_oxide(decap_typical):
    cox = {
        "sg13_lv_nmos": 3.9 * EPSILON_0 / oxide_thickness("sg13g2_lv_nmos"),
        "sg13_lv_pmos": 3.9 * EPSILON_0 / oxide_thickness("sg13g2_lv_pmos"),
    }
    subckt = read_cdl(ROOT / "cells" / "ku_decap_16.cdl")
    oxide = sum(device.gate_area_um2() * 1e-12 * cox[device.model] for device in subckt.devices)
    ratio = decap_typical["cap_16_ff"] * 1e-15 / oxide

    # inversion capacitance lies below W L Cox by poly depletion and the depth of
    # the inversion layer (about 15 to 30 % here); overlap adds a few per cent
    print(f"bench {decap_typical['cap_16_ff']:.1f} fF, W L Cox {oxide * 1e15:.1f} fF, ratio {ratio:.3f}")
    assert 0.55 < ratio < 1.05


def test_liberty_leakage_against_bench(decap_typical):
    library = parse_liberty(ROOT / "lib" / "kuplace_typ_1p20V_25C.lib")
    assert library.attributes["leakage_power_unit"].strip('"') == "1pW"
    leakage_pw = float(library.child("cell", "ku_decap_16").attributes["cell_leakage_power"])
    bench_pw = decap_typical["leak_decap16_pa"] * 1.2
    assert leakage_pw == pytest.approx(bench_pw, rel=0.01)
