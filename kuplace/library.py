import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "kuplace.limits.toml"


@dataclass(frozen=True)
class CellEntry:
    name: str
    role: str
    sites: int | None


CELLS = {
    "ku_fill_16": CellEntry("ku_fill_16", "filler", 16),
    "ku_decap_16": CellEntry("ku_decap_16", "decap", 16),
    "ku_fill_3": CellEntry("ku_fill_3", "filler", 3),
    "ku_decap_32": CellEntry("ku_decap_32", "decap", 32),
}


def read_corners(path=LIMITS):
    """Corners as the locked limits file states them; res and cap default to typical."""
    corners = {}
    for corner in tomllib.loads(Path(path).read_text())["corner"]:
        corners[corner["name"]] = {
            "process": corner["process"],
            "vdd": float(corner["vdd"]),
            "temp": float(corner["temp"]),
            "res": corner.get("res", "typ"),
            "cap": corner.get("cap", "typ"),
        }
    return corners


CORNERS = read_corners()
