import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from kuplace.library import CELLS, CORNERS
from kuplace.views import write_view

SITE_WIDTH_UM = 0.48
ROW_HEIGHT_UM = 3.78
ROLES = {
    "filler": ("fill", "is_filler_cell"),
    "decap": ("decap", "is_decap_cell"),
}
NAME = re.compile(r"[A-Za-z_]\w*$")


class LibertyError(Exception):
    pass


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def real(record, key, path):
    value = record.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{path}: {key} is {'missing' if value is None else repr(value)}, not a number")
    return float(value)


def load(path, corner):
    path = str(path)
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise LibertyError(f"{path}: cannot read: {error}") from None
    if not isinstance(record, dict):
        raise LibertyError(f"{path}: not a JSON object")

    cell = record.get("cell")
    if not isinstance(cell, str) or not NAME.match(cell):
        raise LibertyError(f"{path}: cell name {cell!r} is missing or not a Liberty name")
    if record.get("corner") != corner:
        raise LibertyError(f"{path}: corner {record.get('corner')!r} is not {corner}")
    role = record.get("role")
    if role not in ROLES:
        raise LibertyError(f"{path}: role {role!r} has no Liberty form yet (only {', '.join(ROLES)})")
    if cell in CELLS and CELLS[cell].role != role:
        raise LibertyError(f"{path}: {cell} is a {CELLS[cell].role} in kuplace.library, not a {role}")

    conditions = CORNERS[corner]
    for key in ("vdd", "temp"):
        if abs(real(record, key, path) - conditions[key]) > 1e-9:
            raise LibertyError(f"{path}: {key} {record[key]} does not match corner {corner} ({conditions[key]})")

    leakage = real(record, "leakage_w", path)
    if leakage < 0:
        raise LibertyError(f"{path}: leakage_w {leakage:g} is negative")
    if record.get("leakage_states"):
        raise LibertyError(f"{path}: leakage states have no Liberty form yet")
    if record.get("pin_capacitance_f"):
        raise LibertyError(f"{path}: {cell} has signal pins, which have no Liberty form yet (no arcs yet)")

    width = real(record, "width_um", path)
    height = real(record, "height_um", path)
    sites = round(width / SITE_WIDTH_UM)
    if sites < 1 or abs(sites * SITE_WIDTH_UM - width) > 1e-6:
        raise LibertyError(f"{path}: width {width:g} um is not a whole number of {SITE_WIDTH_UM} um sites")
    if abs(height - ROW_HEIGHT_UM) > 1e-6:
        raise LibertyError(f"{path}: height {height:g} um is not the {ROW_HEIGHT_UM} um row")
    if cell in CELLS and CELLS[cell].sites not in (None, sites):
        raise LibertyError(f"{path}: {cell} is {sites} sites wide, kuplace.library says {CELLS[cell].sites}")

    return {"cell": cell, "role": role, "area": sites * SITE_WIDTH_UM * ROW_HEIGHT_UM,
            "leakage_pw": leakage * 1e12, "path": path}


def write(corner, records):
    conditions = CORNERS[corner]
    name = f"kuplace_{corner}"
    vdd = number(conditions["vdd"])
    temp = number(conditions["temp"])
    out = [
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;",
        f"  nom_temperature : {temp};",
        f"  nom_voltage : {vdd};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {temp};",
        f"    voltage : {vdd};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  voltage_map (VDD, {vdd});",
        "  voltage_map (VSS, 0);",
    ]

    for record in sorted(records, key=lambda item: item["cell"]):
        footprint, flag = ROLES[record["role"]]
        out += [
            f"  cell ({record['cell']}) {{",
            f"    area : {record['area']:.4f};",
            f'    cell_footprint : "{footprint}";',
            f"    cell_leakage_power : {record['leakage_pw']:.5f};",
            "    dont_touch : true;",
            "    dont_use : true;",
            f"    {flag} : true;",
            "    pg_pin (VDD) {",
            "      pg_type : primary_power;",
            "      voltage_name : VDD;",
            "    }",
            "    pg_pin (VSS) {",
            "      pg_type : primary_ground;",
            "      voltage_name : VSS;",
            "    }",
            "  }",
        ]
    out.append("}")
    return "\n".join(out) + "\n"


def build(corner, paths):
    if corner not in CORNERS:
        raise LibertyError(f"unknown corner {corner} (known: {', '.join(sorted(CORNERS))})")
    if not paths:
        raise LibertyError("no characterisation files given")
    records = [load(path, corner) for path in paths]
    seen = {}
    for record in records:
        if record["cell"] in seen:
            raise LibertyError(f"{record['path']}: {record['cell']} is also in {seen[record['cell']]}")
        seen[record["cell"]] = record["path"]
    return write(corner, records)


# reader

@dataclass
class Group:
    kind: str
    arguments: list[str]
    line: int
    attributes: dict[str, str] = field(default_factory=dict)
    complex: list[tuple[str, list[str]]] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        for group in self.groups:
            if group.kind == kind and group.name == name:
                return group
        return None


TOKEN = re.compile(r'''
    (?P<space>[ \t\r]+|\\\n|\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"]+)
''', re.VERBOSE | re.DOTALL)


def tokens(text, path):
    line = 1
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{path}:{line}: cannot read '{text[position:position + 20]}'")
        kind = match.lastgroup
        value = match.group()
        if kind in ("string", "punct", "word"):
            if kind == "string":
                value = value[1:-1]
            found.append((kind, value, line))
        line += match.group().count("\n")
        position = match.end()
    return found


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.items = tokens(text, path)
        self.index = 0

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else ("end", "", -1)

    def take(self, expected=None):
        item = self.peek()
        if item[0] == "end":
            raise LibertyError(f"{self.path}: ends inside a group")
        if expected is not None and item[1] != expected:
            raise LibertyError(f"{self.path}:{item[2]}: expected '{expected}', found '{item[1]}'")
        self.index += 1
        return item

    def statement(self, parent):
        kind, word, line = self.take()
        if kind == "punct":
            raise LibertyError(f"{self.path}:{line}: unexpected '{word}'")
        if self.peek()[1] == ":":
            self.take(":")
            parts = []
            while self.peek()[1] != ";" and self.peek()[2] == line:
                parts.append(self.take()[1])
            if self.peek()[1] == ";":
                self.take(";")
            parent.attributes[word] = " ".join(parts)
            return
        self.take("(")
        arguments = []
        while self.peek()[1] != ")":
            item = self.take()
            if item[1] != ",":
                arguments.append(item[1])
        self.take(")")
        if self.peek()[1] == "{":
            self.take("{")
            group = Group(word, arguments, line)
            while self.peek()[1] != "}":
                self.statement(group)
            self.take("}")
            parent.groups.append(group)
            return
        if self.peek()[1] == ";":
            self.take(";")
        parent.complex.append((word, arguments))


def parse(path):
    path = str(path)
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read: {error}") from None
    parser = Parser(text, path)
    root = Group("root", [], 0)
    while parser.peek()[0] != "end":
        parser.statement(root)
    libraries = root.children("library")
    if len(libraries) != 1:
        raise LibertyError(f"{path}: holds {len(libraries)} libraries, not one")
    return libraries[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kuplace.views.liberty")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("json", nargs="*")
    arguments = parser.parse_args(argv)
    return write_view(arguments.out, lambda: build(arguments.corner, arguments.json), (LibertyError,))


if __name__ == "__main__":
    sys.exit(main())
