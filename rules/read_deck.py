import argparse
import json
import os
import re
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from itertools import zip_longest
from pathlib import Path

KIT = "ihp-sg13g2"
DECK_IN_KIT = Path("libs.tech/klayout/tech/drc/rule_decks")
LAYER_PROPERTIES_IN_KIT = Path("libs.tech/klayout/tech/sg13g2.lyp")
VALUES_FILE = "sg13g2_tech_default.json"
LAYER_DEFINITIONS_FILE = "layers_def.drc"
OUT = Path(__file__).resolve().parent / "sg13g2.py"

# height of the kit's core site; a rule that needs a wider line or plate cannot arise inside one row cell
ROW_HEIGHT = 3.78

TARGET_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Metal2", "Via1", "NWell", "pSD")
DIODE_MARKER = "Recog.diode"
DRAWN_LAYERS = frozenset(TARGET_LAYERS + (DIODE_MARKER, "Metal1.pin", "Metal2.pin"))

# phrases of the deck's wording that name layers indirectly
PHRASES = (
    # a rule "not inside ThickGateOx" holds where the marker is absent, so it does not need the marker
    (r"not inside (?:ThickGateOx|DigiBnd|SRAM)", ()),
    (r"[NP]\+ ?Activ|[np]SD-Activ", ("Activ", "pSD")),
    (r"substrate tie|Substrate-Tie|pSD-PWell tie|abutted tie", ("Activ", "pSD")),
    (r"(?:nSD-)?NWell tie", ("Activ", "pSD", "NWell")),
    (r"Iso-PWell-Activ", ("Activ", "nBuLay", "NWell")),
    (r"\bPWell\b(?!:)", ("NWell",)),
    (r"\b[Gg]ate\b|\b[NP]FET\b|channel length|drain/source", ("GatPoly", "Activ")),
    (r"3\.3 ?V\b|thick gate oxide", ("ThickGateOx",)),
    (r"dpantenna", ("Activ", "pSD", "NWell", DIODE_MARKER)),
    (r"dantenna", ("Activ", DIODE_MARKER)),
    (r"protection diode", ("Activ",)),
    (r"n-type poly resistors?", ("GatPoly", "RES")),
    (r"p-type poly resistors?", ("GatPoly", "SalBlock")),
    (r"[Ss]ealring", ("EdgeSeal",)),
    (r"\b[Pp]ads?\b", ("dfpad",)),
    (r"\bnpn\w*|\bNPN\b", ("TRANS",)),
    (r"ContBar", ("Cont",)),
)

# layers the wording leaves out: the device a resistor or pad rule belongs to, and the diode marker of
# Ant.g, whose wording says "protection diode" though the check takes only diodes under the marker
RULE_LAYERS = (
    (r"Ant\.g$", ("Activ", "pSD", "NWell", DIODE_MARKER)),
    (r"Rsil\.", ("RES",)),
    (r"Rppd\.", ("SalBlock",)),
    (r"Rhi\.", ("nSD",)),
    (r"Pad\.", ("dfpad",)),
)

# words that are kit layer names but mean something else in the wording
NOT_LAYER_WORDS = frozenset({"Substrate", "TEXT", "IC", "Recog", "res", "ind", "text", "substrate", "ic"})

ABBREVIATIONS = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5",
                 "TM1": "TopMetal1", "TM2": "TopMetal2"}

RULE_COMMENT = re.compile(r"^\s*#\s*Rule\s+\S*\.")
RULE_COMMENT_PARTS = re.compile(r"^\s*#\s*Rule\s+(?P<name>[A-Za-z]\w*(?:\.\w+)+)\s*:\s*(?P<text>.*?)\s*$")
COMMENT_LINE = re.compile(r"^\s*#\s?(?P<text>.*?)\s*$")
VALUE_LINE = re.compile(
    r"^\s*(?P<var>\w+)\s*=\s*drc_rules\['(?P<key>[^'\s]+)'\]\.to_(?P<kind>[fi])"
    r"(?:\s*/\s*(?P<divisor>\d+(?:\.\d+)?))?\s*$")
OUTPUT_CALL = re.compile(
    r"\.output\(|(?<![\w.])(?P<density>output_global_density_violation|output_local_density_violations)\(")
LOOP_LINE = re.compile(
    r"^\s*(?P<receiver>[\w.]+(?:\([\w\s,]*\))?)\.(?P<method>each|each_with_index)\s+do\s*\|(?P<params>[^|]*)\|\s*$")
DEF_LINE = re.compile(r"^\s*def\s+(?P<name>\w+)\s*\((?P<params>[^)]*)\)\s*$")
COMMENT_VALUE = re.compile(r"(?P<number>\d+(?:\.\d+)?)\s*(?:µm²|µm|μm|um|%)?\.?$")
LITERAL_VALUE = re.compile(r"^(?P<text>.*?)\s*=\s*(?P<number>-?\d+(?:\.\d+)?)\s*(?:µm²|µm|μm|um)?\.?$")
VALUE_TAIL = re.compile(r"^\s*(?:µm²|µm2|µm|μm|um|%)?\s*(?:[.,].*)?$")


class DeckError(Exception):
    pass


def fail(path, line, message):
    raise DeckError(f"{path}:{line}: {message}")


@dataclass(frozen=True)
class Name:
    text: str


@dataclass(frozen=True)
class Value:
    var: str
    key: str
    number: int | float
    divisor: float
    integer: bool
    line: int
    percent: bool = False


@dataclass
class Output:
    line: int
    end: int
    name: list
    message: list


@dataclass
class Rule:
    name: str
    value: float | None
    unit: str | None
    text: str
    source: str
    line: int
    params: dict = field(default_factory=dict)
    layers: tuple = ()
    key: str | None = None


# ruby source scanning

def skip_string(text, start):
    quote = text[start]
    index = start + 1
    while index < len(text):
        char = text[index]
        if char == "\\":
            index += 2
            continue
        if char == quote:
            return index + 1
        if quote == '"' and text.startswith("#{", index):
            index = skip_code(text, index + 2, "}")
            continue
        index += 1
    return len(text) + 1


def skip_code(text, start, closer):
    depth = 0
    index = start
    while index < len(text):
        char = text[index]
        if char in "'\"":
            index = skip_string(text, index)
            continue
        if char in "([{":
            depth += 1
        elif char in ")]}":
            if depth == 0 and char == closer:
                return index + 1
            depth -= 1
        index += 1
    return len(text) + 1


def read_arguments(text, start):
    arguments = []
    depth = 0
    index = argument_start = start
    while index < len(text):
        char = text[index]
        if char in "'\"":
            index = skip_string(text, index)
            continue
        if char == "#":
            newline = text.find("\n", index)
            index = len(text) if newline < 0 else newline
            continue
        if char in "([{":
            depth += 1
        elif char in ")]}":
            if depth == 0:
                arguments.append(text[argument_start:index].strip())
                return arguments, index + 1
            depth -= 1
        elif char == "," and depth == 0:
            arguments.append(text[argument_start:index].strip())
            argument_start = index + 1
        index += 1
    return None, len(text)


def parse_string(source):
    if len(source) < 2 or source[0] not in "'\"" or skip_string(source, 0) != len(source):
        return None
    quote = source[0]
    body = source[1:-1]
    parts = []
    literal = []
    index = 0
    while index < len(body):
        char = body[index]
        if char == "\\" and index + 1 < len(body):
            escaped = body[index + 1]
            if quote == "'":
                literal.append(escaped if escaped in "'\\" else char + escaped)
            else:
                literal.append({"n": "\n", "t": "\t"}.get(escaped, escaped))
            index += 2
            continue
        if quote == '"' and body.startswith("#{", index):
            end = skip_code(body, index + 2, "}")
            if literal:
                parts.append("".join(literal))
                literal = []
            parts.append(("code", body[index + 2:end - 1]))
            index = end
            continue
        literal.append(char)
        index += 1
    if literal:
        parts.append("".join(literal))
    return parts


# ruby literals

class NotLiteral(Exception):
    pass


class LiteralReader:
    def __init__(self, text, start):
        self.text = text
        self.index = start

    def space(self):
        while self.index < len(self.text):
            char = self.text[self.index]
            if char == "#":
                newline = self.text.find("\n", self.index)
                self.index = len(self.text) if newline < 0 else newline
            elif char.isspace():
                self.index += 1
            else:
                return

    def take(self, token):
        self.space()
        if self.text.startswith(token, self.index):
            self.index += len(token)
            return True
        return False

    def value(self):
        self.space()
        text = self.text
        if self.take("%w["):
            end = text.find("]", self.index)
            if end < 0:
                raise NotLiteral
            words = text[self.index:end].split()
            self.index = end + 1
            return self.frozen(words)
        if self.take("["):
            items = []
            while not self.take("]"):
                items.append(self.value())
                if not self.take(","):
                    if not self.take("]"):
                        raise NotLiteral
                    break
            return self.frozen(items)
        if self.take("{"):
            pairs = {}
            while not self.take("}"):
                self.space()
                symbol = re.compile(r"(\w+):(?!:)").match(text, self.index)
                if symbol:
                    self.index = symbol.end()
                    key = symbol.group(1)
                else:
                    key = self.value()
                    if not self.take("=>"):
                        raise NotLiteral
                pairs[key] = self.value()
                if not self.take(","):
                    if not self.take("}"):
                        raise NotLiteral
                    break
            return self.frozen(pairs)
        if self.index < len(text) and text[self.index] in "'\"":
            end = skip_string(text, self.index)
            parts = parse_string(text[self.index:end])
            if parts is None or any(not isinstance(part, str) for part in parts):
                raise NotLiteral
            self.index = end
            return "".join(parts)
        number = re.compile(r"-?\d+(?:\.\d+)?(?:\.(?:um|nm))?(?![\w.])").match(text, self.index)
        if number:
            self.index = number.end()
            digits = number.group()
            if digits.endswith(".nm"):
                return float(digits[:-3]) / 1000
            if digits.endswith(".um"):
                return float(digits[:-3])
            return float(digits) if "." in digits else int(digits)
        name = re.compile(r":?\$?[A-Za-z_]\w*").match(text, self.index)
        if name:
            self.index = name.end()
            return self.frozen(Name(name.group().lstrip(":")))
        raise NotLiteral

    def frozen(self, value):
        if self.text.startswith(".freeze", self.index):
            self.index += len(".freeze")
        return value

    def whole(self):
        value = self.value()
        rest = self.text[self.index:].split("\n", 1)[0]
        if rest.strip() and not rest.strip().startswith("#"):
            raise NotLiteral
        return value


# deck files

def indentation(line):
    expanded = line.expandtabs(8)
    return len(expanded) - len(expanded.lstrip())


def is_code(line):
    stripped = line.strip()
    return bool(stripped) and not stripped.startswith("#")


class DeckFile:
    def __init__(self, path, name, values):
        self.path = path
        self.name = name
        try:
            self.text = path.read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            raise DeckError(f"{path}:1: cannot read deck file: {error}")
        self.lines = self.text.split("\n")
        self.starts = [0]
        for line in self.lines:
            self.starts.append(self.starts[-1] + len(line) + 1)
        self.values = {}
        self.comments = []
        self.outputs = []
        self.read_values(values)
        self.read_comments()
        self.read_outputs()

    def line_of(self, offset):
        low, high = 0, len(self.starts) - 1
        while low < high:
            middle = (low + high + 1) // 2
            if self.starts[middle] <= offset:
                low = middle
            else:
                high = middle - 1
        return low + 1

    def read_values(self, values):
        for number, line in enumerate(self.lines, 1):
            if "drc_rules[" not in line or not is_code(line):
                continue
            match = VALUE_LINE.match(line)
            if not match:
                fail(self.path, number, f"cannot read value line: {line.strip()}")
            key = match["key"]
            if key not in values:
                fail(self.path, number, f"missing rule value: key {key!r} is not in {VALUES_FILE}")
            if isinstance(values[key], bool) or not isinstance(values[key], (int, float)):
                fail(self.path, number, f"rule value {key!r} in {VALUES_FILE} is not a number: {values[key]!r}")
            self.values.setdefault(match["var"], []).append(Value(
                match["var"], key, values[key], float(match["divisor"] or 1), match["kind"] == "i", number))

    def read_comments(self):
        for number, line in enumerate(self.lines, 1):
            if not RULE_COMMENT.match(line):
                continue
            match = RULE_COMMENT_PARTS.match(line)
            if not match:
                fail(self.path, number, f"cannot read rule comment: {line.strip()}")
            words = [match["text"]]
            for following in self.lines[number:]:
                more = COMMENT_LINE.match(following)
                if not more or RULE_COMMENT.match(following) or not more["text"].strip("#=- "):
                    break
                words.append(more["text"])
            self.comments.append((number, match["name"], " ".join(" ".join(words).split())))

    def read_outputs(self):
        for match in OUTPUT_CALL.finditer(self.text):
            number = self.line_of(match.start())
            line = self.lines[number - 1]
            if not is_code(line) or re.match(r"\s*def\s", line):
                continue
            arguments, end = read_arguments(self.text, match.end())
            if arguments is None:
                fail(self.path, number, "rule output call is never closed")
            first = 2 if match["density"] else 0
            if len(arguments) < first + 2:
                fail(self.path, number, "rule output call has no rule name and message")
            name = parse_string(arguments[first])
            message = parse_string(arguments[first + 1])
            if name is None or message is None:
                fail(self.path, number, "rule name or message is not a string")
            self.outputs.append(Output(number, end, name, message))

    # names in scope at a line

    def value_before(self, var, line):
        found = [value for value in self.values.get(var, ()) if value.line < line]
        return found[-1] if found else None

    def constant_before(self, name, line):
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(?!=)")
        for number in range(line - 1, 0, -1):
            match = pattern.match(self.lines[number - 1])
            if match:
                try:
                    return LiteralReader(self.text, self.starts[number - 1] + match.end()).whole()
                except NotLiteral:
                    return None
        return None

    def assigned_before(self, name, line):
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(?!=)")
        return any(pattern.match(text) for text in self.lines[:line - 1])

    def lookup(self, name, scope, line):
        if name in scope:
            return scope[name]
        value = self.value_before(name, line)
        if value is not None:
            return value
        return self.constant_before(name, line)

    def argument_value(self, source, scope, line):
        source = source.strip()
        try:
            literal = LiteralReader(source, 0)
            value = literal.whole()
        except NotLiteral:
            return Name(source)
        if isinstance(value, Name):
            found = self.lookup(value.text, scope, line)
            return value if found is None else found
        return value

    # blocks are found by indentation alone, which holds for this deck's consistent layout
    def ancestors(self, line):
        chain = []
        current = indentation(self.lines[line - 1])
        for number in range(line - 1, 0, -1):
            text = self.lines[number - 1]
            if not is_code(text):
                continue
            depth = indentation(text)
            if depth < current:
                chain.append(number)
                current = depth
                if depth == 0:
                    break
        return chain[::-1]

    def scopes_at(self, line):
        scopes = [{}]
        for ancestor in self.ancestors(line):
            text = self.lines[ancestor - 1]
            definition = DEF_LINE.match(text)
            loop = LOOP_LINE.match(text)
            if definition:
                # a ruby def does not see the caller's locals; its names come from the call sites only
                scopes = self.call_scopes(definition, ancestor)
            elif loop:
                expanded = []
                for scope in scopes:
                    bindings = self.loop_scopes(loop, ancestor, scope, line)
                    expanded += [scope] if bindings is None else [{**scope, **bound} for bound in bindings]
                scopes = expanded
        return scopes

    def call_scopes(self, definition, line):
        params = []
        for param in definition["params"].split(","):
            name, _, default = param.partition("=")
            params.append((name.strip(), default.strip() or None))
        call = re.compile(rf"(?<![\w.]){re.escape(definition['name'])}\(")
        scopes = []
        for number, text in enumerate(self.lines, 1):
            match = call.search(text)
            if not match or number == line or not is_code(text):
                continue
            arguments, _ = read_arguments(self.text, self.starts[number - 1] + match.end())
            if arguments is None:
                fail(self.path, number, f"call of {definition['name']} is never closed")
            for outer in self.scopes_at(number):
                bound = {}
                for (name, default), argument in zip_longest(params, arguments):
                    if name is None:
                        break
                    source = argument if argument is not None else default
                    bound[name] = None if source is None else self.argument_value(source, outer, number)
                scopes.append(bound)
        return scopes

    def loop_scopes(self, loop, line, scope, target):
        receiver = loop["receiver"]
        zipped = re.fullmatch(r"(\w+)\.zip\(([\w\s,]+)\)", receiver)
        names = [zipped[1]] + [name.strip() for name in zipped[2].split(",")] if zipped else [receiver]
        lists = []
        for name in names:
            items = self.lookup(name, scope, line)
            if isinstance(items, dict):
                items = list(items.items())
            if not isinstance(items, list):
                return None
            lists.append(items)
        items = list(zip(*lists)) if zipped else lists[0]
        params = parse_params(loop["params"])
        index_name = params.pop() if loop["method"] == "each_with_index" else None
        scopes = []
        for index, item in enumerate(items):
            bound = {}
            if not bind(params if len(params) > 1 else params[0], item, bound):
                return None
            if index_name:
                bound[index_name] = index
            self.body_assignments(line, target, {**scope, **bound}, bound)
            scopes.append(bound)
        return scopes

    def body_assignments(self, line, target, scope, bound):
        body = None
        for number in range(line + 1, target):
            text = self.lines[number - 1]
            if not is_code(text):
                continue
            depth = indentation(text)
            body = depth if body is None else body
            if depth < body:
                return
            if depth != body:
                continue
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\w+)\s*(?:\+\s*(\w+)|\[:?(\w+)\])?\s*", text)
            if not match:
                continue
            first = self.operand(match[2], scope, number)
            if match[3]:
                second = self.operand(match[3], scope, number)
                result = first + second if isinstance(first, int) and isinstance(second, int) else None
            elif match[4]:
                key = match[4] if "[:" in text else self.operand(match[4], scope, number)
                try:
                    result = first[key]
                except (TypeError, KeyError, IndexError):
                    result = None
            else:
                result = first
            if result is not None:
                bound[match[1]] = scope[match[1]] = result

    def operand(self, source, scope, line):
        if source.isdigit():
            return int(source)
        return self.lookup(source, scope, line)


def parse_params(source):
    params = []
    for match in re.finditer(r"\(([^)]*)\)|(\w+)", source):
        params.append([name.strip() for name in match[1].split(",")] if match[1] is not None else match[2])
    return params


def bind(pattern, item, bound):
    if isinstance(pattern, str):
        bound[pattern] = item
        return True
    if not isinstance(item, (list, tuple)) or len(item) != len(pattern):
        return False
    return all(bind(part, value, bound) for part, value in zip(pattern, item))


# rules from outputs

def render(deck_file, parts, scope, line):
    pieces = []
    for part in parts:
        if isinstance(part, str):
            pieces.append(part)
            continue
        code = part[1].strip()
        percent = re.fullmatch(r"format_percent\((\w+)\)", code)
        name = percent[1] if percent else code
        if not re.fullmatch(r"\w+", name):
            fail(deck_file.path, line, f"cannot resolve #{{{code}}}")
        found = deck_file.lookup(name, scope, line)
        if isinstance(found, Value):
            pieces.append(Value(**{**found.__dict__, "percent": bool(percent)}))
        elif isinstance(found, str):
            pieces.append(found)
        elif isinstance(found, (int, float)) and not isinstance(found, bool):
            pieces.append(str(found) if isinstance(found, int) else repr(found))
        elif deck_file.assigned_before(name, line):
            # measured at run time, e.g. a total area; kept as written
            pieces.append(f"#{{{code}}}")
        else:
            fail(deck_file.path, line, f"cannot resolve #{{{code}}}")
    return pieces


def value_text(value):
    if value.percent:
        return f"{value.number * 100:.2f}"
    return str(int(value.number)) if value.integer else repr(float(value.number))


def clean_text(text, name):
    text = " ".join(text.split())
    rule = re.escape(name)
    prefix = re.compile(rf"^(?:{rule}\s*:\s*)?(?:\d+(?:\.\d+)*\.?(?=\s|{rule})\s*)?(?:{rule}(?![\w.])\s*:?\s*)?",
                        re.IGNORECASE)
    text = prefix.sub("", text, count=1)
    text = re.sub(r"[\s:=,]+$", "", text)
    text = re.sub(r"\s+is$", "", text)
    return re.sub(r"(?<!\.)\.$", "", text.strip())


def unit_of(text, tail=""):
    if re.search(r"\bratio\b|density|coverage|\[%\]", text):
        return "ratio"
    if re.search(r"µm²|µm2|um2", text + " " + tail):
        return "um2"
    return "um"


def rules_of(deck_file, output, previous_end, warnings):
    needs_scope = any(not isinstance(part, str) for part in output.name + output.message)
    scopes = deck_file.scopes_at(output.line) if needs_scope else [{}]
    if not scopes:
        fail(deck_file.path, output.line, "cannot expand the loop around this rule")
    block = deck_file.text[previous_end:output.end]
    rules = []
    for scope in scopes:
        name = "".join(value_text(piece) if isinstance(piece, Value) else piece
                       for piece in render(deck_file, output.name, scope, output.line))
        if not re.fullmatch(r"[A-Za-z][\w.]*", name):
            fail(deck_file.path, output.line, f"cannot read rule name {name!r}")
        pieces = render(deck_file, output.message, scope, output.line)
        found = [index for index, piece in enumerate(pieces) if isinstance(piece, Value)]
        last = found[-1] if found else None
        main = pieces[last] if found else None
        pieces = [value_text(piece) if isinstance(piece, Value) and index != last else piece
                  for index, piece in enumerate(pieces)]

        # the rule's value is the last value the message prints
        if main is not None:
            before = "".join(pieces[:last])
            tail = "".join(pieces[last + 1:])
            if not VALUE_TAIL.match(tail):
                fail(deck_file.path, output.line, f"unexpected words after the rule value: {tail.strip()!r}")
            text = clean_text(before, name)
            value = float(main.number)
            unit = unit_of(text, tail)
        else:
            whole = " ".join("".join(pieces).split())
            literal = LITERAL_VALUE.match(whole)
            if literal:
                text = clean_text(literal["text"], name)
                value = float(literal["number"])
                unit = unit_of(text, whole[literal.end("number"):])
            else:
                text = clean_text(whole, name)
                value = unit = None

        params = {}
        for var in sorted(referenced_values(deck_file, block, output.message)):
            found_value = deck_file.value_before(var, output.line)
            if found_value is not None and (main is None or found_value.key != main.key):
                params[found_value.key] = float(found_value.number)
                if found_value.divisor != 1 and any(
                        isinstance(part, tuple) and re.search(rf"\b{var}\b", part[1]) for part in output.message):
                    warnings.add((deck_file.path, output.line, name,
                                  f"{name}: the message prints {var}, which is {found_value.key} divided by "
                                  f"{found_value.divisor:g}; the text here gives {found_value.key} itself"))
        rules.append(Rule(name, value, unit, text, deck_file.name, output.line, dict(sorted(params.items())),
                          key=main.key if main else None))
    return rules


def referenced_values(deck_file, block, message):
    used = set()
    for line in block.split("\n"):
        if VALUE_LINE.match(line) or not is_code(line):
            continue
        used.update(word for word in re.findall(r"\w+", line) if word in deck_file.values)
    for part in message:
        if isinstance(part, tuple):
            used.update(word for word in re.findall(r"\w+", part[1]) if word in deck_file.values)
    return used


# layers named by the wording

def read_layer_names(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise DeckError(f"{path}:1: cannot read layer properties: {error}")
    by_source = {}
    names = set()
    for properties in root.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source or "." not in name:
            continue
        layer, purpose = name.split(".", 1)
        kit_name = layer if purpose == "drawing" else name
        names.add(kit_name)
        by_source.setdefault(source.split("@")[0].strip(), kit_name)
    return names, by_source


def read_layer_variables(path, by_source):
    variables = {}
    for line in path.read_text(encoding="utf-8").split("\n"):
        match = re.match(r"\s*(\w+)\s*=\s*get_polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)", line)
        if match and f"{match[2]}/{match[3]}" in by_source:
            variables[match[1]] = by_source[f"{match[2]}/{match[3]}"]
    return variables


class LayerWords:
    def __init__(self, names, variables):
        self.names = names
        self.variables = variables
        self.lower = {}
        for name in names:
            self.lower.setdefault(name.lower(), name)

    def rule_layers(self, rule):
        words = []
        for word in re.findall(r"\w+", rule.name):
            segments = word.split("_")
            variable = next(("_".join(segments[:count]) for count in range(len(segments), 1, -1)
                             if "_".join(segments[:count]) in self.variables), None)
            words.append(variable or " ".join(segments))
        found = set(self.layers(rule.text)) | set(self.layers(" ".join(words)))
        for pattern, layers in RULE_LAYERS:
            if re.match(pattern, rule.name):
                found.update(layers)
        return tuple(sorted(found, key=str.lower))

    def layers(self, text):
        found = set()
        for pattern, layers in PHRASES:
            for match in re.finditer(pattern, text):
                found.update(layers)
            text = re.sub(pattern, " ", text)
        for word in re.findall(r"[A-Za-z][\w]*(?::[a-z]+)?", text):
            base, _, purpose = word.partition(":")
            if word in self.variables:
                found.add(self.variables[word])
                continue
            if base in NOT_LAYER_WORDS:
                continue
            base = ABBREVIATIONS.get(base, base)
            if base not in self.names:
                base = self.lower.get(base, None) if base.islower() else None
            if base is None:
                continue
            kit_name = f"{base}.{purpose}" if purpose else base
            if kit_name in self.names:
                found.add(kit_name)
        return tuple(sorted(found, key=str.lower))


def in_scope(rule):
    return any(layer.split(".")[0] in TARGET_LAYERS or layer == DIODE_MARKER for layer in rule.layers)


def not_modelled_reason(rule):
    text = rule.text
    if rule.name.startswith("Slt."):
        return "metal slits, needed only in plates far wider than a row cell"
    if re.search(r"\bdensity\b", text):
        return "density, judged on the whole chip"
    if re.search(r"\bcoverage\b", text):
        window = [value for key, value in rule.params.items() if key.endswith("_w")]
        return f"coverage, judged in {window[0]:g} um windows of the chip" if window else "coverage, judged on the chip"
    if any(layer.endswith((".filler", ".nofill")) for layer in rule.layers):
        return "fill shapes, added over the whole chip after placement"
    if text.startswith("Max. space from any portion of"):
        return f"latch-up distance of {rule.value:g} um to the nearest tie, set by where ties sit along the row"
    antenna_step = re.fullmatch(r"Ant\.[bdef]_(\w+)", rule.name)
    if antenna_step and antenna_step[1] not in DRAWN_LAYERS:
        return (f"ratio summed up to {antenna_step[1]}, which a row cell never draws; "
                "a cell's own share is checked at the lower steps")
    missing = [layer for layer in rule.layers if layer not in DRAWN_LAYERS]
    if missing:
        return f"needs {' and '.join(missing)}, which a row cell never draws"
    if "ContBar" in text:
        return "bar contacts; a row cell uses only the square Cont of Cnt.a"
    wide = [value for key, value in rule.params.items() if key.endswith("_w") and value > ROW_HEIGHT]
    if wide:
        return f"applies only to lines wider than {wide[0]:g} um, more than a row cell is tall"
    return None


# checks against the deck's own wording

def compatible(comment_name, rule_name):
    def plain(name):
        return re.sub(r"^([mv])n(?=\.|fil)", r"\1", re.sub(r"\d", "", name.lower()))
    return rule_name.lower().startswith(comment_name.lower() + "_") or plain(comment_name) == plain(rule_name)


def check_comment(deck_file, rule, outputs_before, warnings):
    comments = [comment for comment in deck_file.comments if outputs_before < comment[0] < rule.line]
    if not comments:
        return
    line, name, text = comments[-1]
    if not compatible(name, rule.name):
        warnings.add((deck_file.path, line, rule.name, f"comment names {name}, the rule below it is {rule.name}"))
        return
    match = COMMENT_VALUE.search(text)
    if not match or rule.value is None:
        return
    stated = float(match["number"])
    expected = rule.value * 100 if "[%]" in text else rule.value
    if abs(stated - expected) > 1e-9 * max(1.0, abs(expected)):
        warnings.add((deck_file.path, line, rule.name,
                      f"{name}: comment says {match['number']}, {rule.key} in {VALUES_FILE} is {rule.value:g}"))


def check_literal(deck_file, rule, values, warnings):
    if rule.key is not None or rule.value is None:
        return
    lowered = {key.lower(): key for key in values}
    guesses = [rule.name.replace(".", "_"), re.sub(r"^([MV])[2-5]\.", r"\1n.", rule.name).replace(".", "_")]
    for guess in guesses:
        key = lowered.get(guess.lower())
        if key and isinstance(values[key], (int, float)) and abs(values[key] - rule.value) > 1e-9:
            warnings.add((deck_file.path, rule.line, rule.name,
                          f"{rule.name}: deck checks {rule.value:g}, {key} in {VALUES_FILE} is {values[key]:g}"))
            return


# whole deck

def read_values(path):
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise DeckError(f"{path}:1: cannot read rule values: {error.strerror}")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise DeckError(f"{path}:{error.lineno}: cannot read JSON: {error.msg}")
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise DeckError(f"{path}:1: no drc_rules map")
    return data["drc_rules"]


def read_deck(kit_dir, deck_dir):
    if not deck_dir.is_dir():
        raise DeckError(f"{deck_dir}: no DRC deck here")
    values = read_values(deck_dir / VALUES_FILE)
    names, by_source = read_layer_names(kit_dir / LAYER_PROPERTIES_IN_KIT)
    definitions = deck_dir / LAYER_DEFINITIONS_FILE
    if not definitions.is_file():
        raise DeckError(f"{definitions}: no layer definitions in the deck")
    words = LayerWords(names, read_layer_variables(definitions, by_source))

    warnings = set()
    rules = {}
    for path in sorted(deck_dir.rglob("*.drc"), key=lambda path: path.relative_to(deck_dir).as_posix()):
        deck_file = DeckFile(path, path.relative_to(deck_dir).as_posix(), values)
        previous_end = 0
        previous_line = 0
        for output in deck_file.outputs:
            for rule in rules_of(deck_file, output, previous_end, warnings):
                rule.layers = words.rule_layers(rule)
                check_comment(deck_file, rule, previous_line, warnings)
                check_literal(deck_file, rule, values, warnings)
                known = rules.get(rule.name)
                if known is None:
                    rules[rule.name] = rule
                elif (known.value, known.text) != (rule.value, rule.text):
                    warnings.add((deck_file.path, rule.line, rule.name,
                                  f"{rule.name} is also checked in {known.source} line {known.line}; that one is kept"))
            previous_end = output.end
            previous_line = output.line
    kept = {(path, line, message) for path, line, name, message in warnings if in_scope(rules[name])}
    return rules, sorted(kept, key=lambda warning: (str(warning[0]), warning[1], warning[2]))


def kit_version(kit_dir, kit):
    path = kit_dir / "versions.txt"
    if not path.is_file():
        return f"{kit} gives no kit version"
    lines = path.read_text(encoding="utf-8").splitlines()
    entries = dict(line.split(None, 1) for line in lines if len(line.split()) > 1)
    for name, version in entries.items():
        if name.lower() in {kit.lower(), kit.lower().split("-")[-1]}:
            return f"{kit} version {version.strip()}"
    if "klayout" in entries:
        return f"{kit} gives no kit version; its versions.txt names klayout {entries['klayout'].strip()}"
    return f"{kit} gives no kit version"


def python_text(value):
    if value is None or isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, tuple):
        inner = ", ".join(python_text(item) for item in value)
        return f"({inner},)" if len(value) == 1 else f"({inner})"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{python_text(key)}: {python_text(item)}" for key, item in value.items()) + "}"
    raise TypeError(value)


def rule_order(name):
    parts = tuple((0, int(part), "") if part.isdigit() else (1, 0, part.lower()) for part in re.split(r"(\d+)", name))
    return parts, name


def table_text(rules, kit_dir, kit):
    scoped = {name: rule for name, rule in rules.items() if in_scope(rule)}
    not_modelled = {name: not_modelled_reason(rule) for name, rule in scoped.items()}
    not_modelled = {name: reason for name, reason in not_modelled.items() if reason}

    lines = [
        "# generated by rules/read_deck.py from the kit's KLayout DRC deck; do not edit, run the script again",
        f"# {kit_version(kit_dir, kit)}",
        "",
        "RULES = {",
    ]
    for name in sorted(scoped, key=rule_order):
        rule = scoped[name]
        entry = {"value": rule.value, "unit": rule.unit, "layers": rule.layers, "text": rule.text,
                 "params": rule.params, "source": rule.source}
        lines.append(f"    {python_text(name)}: {python_text(entry)},")
    lines += ["}", "", "NOT_MODELLED = {"]
    for name in sorted(not_modelled, key=rule_order):
        lines.append(f"    {python_text(name)}: {python_text(not_modelled[name])},")
    lines += ["}", ""]
    return "\n".join(lines)


def write_atomically(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle = tempfile.NamedTemporaryFile("w", encoding="utf-8", dir=path.parent, prefix=f".{path.name}.",
                                         suffix=".tmp", delete=False)
    try:
        with handle:
            handle.write(text)
        os.chmod(handle.name, 0o644)
        os.replace(handle.name, path)
    except BaseException:
        Path(handle.name).unlink(missing_ok=True)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read the kit's KLayout DRC deck into rules/sg13g2.py.")
    parser.add_argument("--pdk-root", type=Path, default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--deck", type=Path)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)

    try:
        if args.pdk_root is None:
            raise DeckError("PDK_ROOT is not set and --pdk-root is not given")
        kit_dir = Path(args.pdk_root) / args.kit
        if not kit_dir.is_dir():
            raise DeckError(f"{kit_dir}: unknown kit {args.kit!r}, no such directory")
        deck_dir = args.deck or kit_dir / DECK_IN_KIT
        rules, warnings = read_deck(kit_dir, deck_dir)
        text = table_text(rules, kit_dir, args.kit)
        write_atomically(args.out, text)
    except DeckError as error:
        print(error, file=sys.stderr)
        return 1

    for path, line, message in warnings:
        print(f"{path}:{line}: warning: {message}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
