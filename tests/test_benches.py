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
    lines = (ROOT / "benches" / deck).read_text().splitlines()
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
    log = spice.run("\n".join(out) + "\n", folder, deck.removesuffix(".sp"))
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE)}


def decap_elements(cap_ku, current_ku, cap_kit, current_kit):
    return {
        "xku16": f"cku16 rail_ku16 0 {cap_ku}\niku16 rail_ku16 0 dc {current_ku}",
        "xkit8a": f"ckit8a rail_kit8 0 {cap_kit}\nikit8a rail_kit8 0 dc {current_kit}",
        "xkit8b": f"ckit8b rail_kit8 0 {cap_kit}\nikit8b rail_kit8 0 dc {current_kit}",
    }


# measuring method on ideal elements

def test_decap_bench_on_ideal_capacitors(tmp_path):
    values = run_with("decap_dc.sp", decap_elements("100f", "2n", "40f", "0.5n"), tmp_path)
    assert values["cap_16_ff"] == pytest.approx(100, rel=1e-3)
    assert values["cap_kit8_ff"] == pytest.approx(40, rel=1e-3)
    assert values["cap_ratio_16"] == pytest.approx(100 / 80, rel=1e-3)
    assert values["leak_decap16_pa"] == pytest.approx(2000, rel=1e-3)
    assert values["leak_kit8_pa"] == pytest.approx(500, rel=1e-3)
    assert values["leak_per_cap_ratio_16"] == pytest.approx((2000 / 100) / (500 / 40), rel=1e-3)


@pytest.mark.parametrize("sign_ku, sign_kit", [(1, 1), (-1, 1), (1, -1), (-1, -1)])
def test_decap_leakage_past_limit_in_either_sense(tmp_path, sign_ku, sign_kit):
    bound = limit("decap16_leak", "max")
    kit_per_ff = 0.5e-9 / 40e-15
    current = (bound + 0.02) * kit_per_ff * 80e-15
    values = run_with("decap_dc.sp", decap_elements("80f", sign_ku * current, "40f", sign_kit * 0.5e-9), tmp_path)
    assert values["leak_per_cap_ratio_16"] == pytest.approx(bound + 0.02, rel=1e-3)
    assert values["leak_per_cap_ratio_16"] > bound


def test_decap_capacitance_just_short_of_limit(tmp_path):
    bound = limit("decap16_cap", "min")
    values = run_with("decap_dc.sp", decap_elements(f"{(bound - 0.01) * 80}f", "1n", "40f", "1n"), tmp_path)
    assert values["cap_ratio_16"] == pytest.approx(bound - 0.01, rel=1e-3)
    assert values["cap_ratio_16"] < bound


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("current_pa", [0.98, 1.02])
def test_fill_leakage_is_a_magnitude(tmp_path, sign, current_pa):
    bound = limit("fill16_leak", "max")
    elements = {
        "xku16": f"cku16 rail_ku16 0 2f\niku16 rail_ku16 0 dc {sign * current_pa}p",
        "xkit8a": "ckit8a rail_kit8 0 1f",
        "xkit8b": "ckit8b rail_kit8 0 1f",
    }
    values = run_with("fill_dc.sp", elements, tmp_path)
    assert values["leak_16_pa"] == pytest.approx(current_pa, rel=1e-3)
    assert (values["leak_16_pa"] > bound) == (current_pa > bound)
    assert values["cap_16_ff"] == pytest.approx(2, rel=1e-3)
    assert values["cap_kit8_ff"] == pytest.approx(1, rel=1e-3)


def test_bench_without_its_cell_fails(tmp_path):
    with pytest.raises(AssertionError, match="no instance"):
        run_with("fill_dc.sp", {"xku32": "cku32 rail 0 1f"}, tmp_path)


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
