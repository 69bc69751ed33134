from dataclasses import dataclass


@dataclass(frozen=True)
class CellEntry:
    name: str
    role: str
    sites: int | None
    kit_reference: str


CELLS = {
    "ku_fill_16": CellEntry("ku_fill_16", "filler", 16, "sg13g2_fill_8"),
    "ku_decap_16": CellEntry("ku_decap_16", "decap", 16, "sg13g2_decap_8"),
    "ku_fill_3": CellEntry("ku_fill_3", "filler", 3, "sg13g2_fill_1"),
    "ku_decap_32": CellEntry("ku_decap_32", "decap", 32, "sg13g2_decap_8"),
}

CORNERS = {
    "typ_1p20V_25C": {"process": "tt", "vdd": 1.2, "temp": 25.0, "res": "typ", "cap": "typ"},
    "slow_1p08V_125C": {"process": "ss", "vdd": 1.08, "temp": 125.0, "res": "wcs", "cap": "wcs"},
}
