"""Liberty files read through liberty-parser, the kit's cells and tables, and Liberty's Boolean expressions."""

import functools
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, ParserError, UnexpectedToken, parse_liberty
from liberty.types import EscapedString

from evelm import spice

KIT_LIBS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNER_FILES = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
                "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
TEMPLATES = ("lu_table_template", "power_lut_template")


class LibertyError(Exception):
    pass


def kit_lib(corner):
    if corner not in CORNER_FILES:
        raise LibertyError(f"no kit Liberty for corner {corner}")
    return spice.kit_root() / KIT_LIBS / CORNER_FILES[corner]


# reading a file

def read(path):
    """The library group of a Liberty file, parsed once per process while the file stays unchanged."""
    path = Path(path)
    try:
        status = path.stat()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    return _parse(path, status.st_mtime_ns, status.st_size)


@functools.lru_cache(maxsize=None)
def _parse(path, modified, size):
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read {path}: {error}") from None
    try:
        return parse_liberty(text)
    except ParserError as error:
        raise LibertyError(f"cannot parse {path}: {_reason(error)}") from None


def _reason(error):
    inner = getattr(error, "e", error)
    if isinstance(inner, UnexpectedToken):
        found = inner.actual if inner.actual is not None else "the end of the file"
        reason = f"expected {inner.expected}, found {found}"
    else:
        reason = str(inner) or type(inner).__name__
    if isinstance(error, ExceptionWithLineNum):
        # the parser counts lines from 0
        reason = f"line {error.line_num + 1}: {reason}"
    return " ".join(reason.split())


# groups and attributes

def plain(value):
    """A quoted string without its quotes; names and numbers as they are, lists item by item."""
    if isinstance(value, list):
        return [plain(item) for item in value]
    return value.value if isinstance(value, EscapedString) else value


def label(group):
    return f"{group.group_name} ({', '.join(str(plain(argument)) for argument in group.args)})"


def _one(found, parent, wanted):
    if not found:
        raise LibertyError(f"{label(parent)} has no {wanted}")
    if len(found) > 1:
        raise LibertyError(f"{label(parent)} has {len(found)} of {wanted}; one is needed")
    return found[0]


def find(parent, keyword, name=None):
    """The one group `keyword (name)` inside parent; without a name, the one group of that keyword."""
    found = [child for child in parent.groups if child.group_name == keyword
             and (name is None or (child.args and plain(child.args[0]) == name))]
    return _one(found, parent, keyword if name is None else f"{keyword} ({name})")


def attribute(parent, key):
    """The value of the one attribute key in parent, through plain."""
    return plain(_one(parent.get_attributes(key), parent, key))


def output_pins(cell):
    return [pin for pin in cell.get_groups("pin") if plain(pin.get_attributes("direction")) == ["output"]]


# tables

def array(group, key):
    """The rows of numbers of an array attribute such as values or index_1."""
    if not isinstance(attribute(group, key), list):
        raise LibertyError(f"{label(group)}: {key} is not an array")
    try:
        return group.get_array(key).tolist()
    except (AttributeError, ValueError):
        raise LibertyError(f"{label(group)}: cannot read {key} as numbers") from None


def index(group, key):
    rows = array(group, key)
    if len(rows) != 1:
        raise LibertyError(f"{label(group)}: {key} has {len(rows)} rows; one is needed")
    return rows[0]


def lookup_table(library, table):
    """(index_1, index_2, rows) of a table group, on its own indices or else its template's."""
    name = plain(table.args[0]) if table.args else None
    indices = []
    for key in ("index_1", "index_2"):
        if key in table:
            indices.append(index(table, key))
            continue
        templates = [group for group in library.groups
                     if group.group_name in TEMPLATES and group.args and plain(group.args[0]) == name]
        if len(templates) != 1:
            raise LibertyError(f"{label(table)} has no {key}, and {len(templates) or 'no'} templates {name}")
        indices.append(index(templates[0], key))
    rows = array(table, "values")
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        raise LibertyError(f"{label(table)}: values do not match its indices")
    return indices[0], indices[1], rows


# kit cells

def kit_cell(cell, corner="typ"):
    return find(read(kit_lib(corner)), "cell", cell)


def area(cell, corner="typ"):
    value = attribute(kit_cell(cell, corner), "area")
    if not isinstance(value, (int, float)):
        raise LibertyError(f"{cell}: area {value!r} is not a number")
    return float(value)


def function(cell, pin, corner="typ"):
    body = find(kit_cell(cell, corner), "pin", pin)
    if "function" not in body:
        raise LibertyError(f"{cell} pin {pin} has no function")
    return attribute(body, "function")


def output(cell, corner="typ"):
    """(pin, function) of a kit cell's one output."""
    found = output_pins(kit_cell(cell, corner))
    if len(found) != 1:
        raise LibertyError(f"{cell} has {len(found)} outputs; one is needed")
    name = plain(found[0].args[0])
    return name, function(cell, name, corner)


def table(cell, pin, related, kind, corner="typ"):
    """(index_1, index_2, rows) of one timing or internal_power table of an output pin."""
    library = read(kit_lib(corner))
    body = find(find(library, "cell", cell), "pin", pin)
    for block in ("timing", "internal_power"):
        for part in body.get_groups(block):
            if plain(part.get_attributes("related_pin")) != [related] or not part.get_groups(kind):
                continue
            try:
                return lookup_table(library, find(part, kind))
            except LibertyError as error:
                raise LibertyError(f"{cell} pin {pin} from {related}: {error}") from None
    raise LibertyError(f"{cell} pin {pin} has no {kind} table from {related}")


# the kit's library defaults, copied as written

HEADER_ATTRIBUTE = re.compile(r"  (\w+) : ([^;]+);")
HEADER_GROUP = re.compile(r"  (\w+) \((.*)\) \{")
WIRE_LOAD_FROM_AREA = re.compile(r"    wire_load_from_area \([^,]+,[^,]+,\s*\"?([^\")]+?)\"?\s*\);")
# written after the groups they name, as the kit does
NAMING_DEFAULTS = ("default_wire_load", "default_wire_load_selection")


@dataclass(frozen=True)
class Defaults:
    attributes: dict
    groups: list


def header(path):
    """Simple attributes by name and groups' lines by (keyword, name), as written at the library level of
    a Liberty file up to its first cell."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read {path}: {error}") from None
    start = next((number for number, line in enumerate(lines) if line.startswith("library (")), None)
    if start is None:
        raise LibertyError(f"{path} has no library group")
    attributes, groups = {}, {}
    position = start + 1
    while position < len(lines):
        line = lines[position].rstrip()
        group = HEADER_GROUP.fullmatch(line)
        if group:
            if group.group(1) == "cell":
                break
            depth = 0
            for end in range(position, len(lines)):
                depth += lines[end].count("{") - lines[end].count("}")
                if depth == 0:
                    break
            else:
                raise LibertyError(f"{path}: {group.group(1)} on line {position + 1} is not closed")
            groups[(group.group(1), group.group(2).strip('"'))] = lines[position:end + 1]
            position = end + 1
            continue
        attribute_match = HEADER_ATTRIBUTE.fullmatch(line)
        if attribute_match:
            attributes[attribute_match.group(1)] = attribute_match.group(2)
        position += 1
    return attributes, groups


def kit_defaults(corner):
    """The kit's library defaults of the corner as its file writes them: every default_ attribute but the
    operating conditions', in_place_swap_mode, and the wire_load and wire_load_selection groups they name."""
    path = kit_lib(corner)
    parsed = read(path)
    attributes, groups = header(path)
    wanted = [attribute.name for attribute in parsed.attributes
              if attribute.name.startswith("default_") and attribute.name != "default_operating_conditions"]
    missing = [key for key in NAMING_DEFAULTS + ("in_place_swap_mode",) if key not in parsed]
    if missing:
        raise LibertyError(f"{path.name} has no {', '.join(missing)}")
    wanted.append("in_place_swap_mode")
    # the text reader must see what liberty-parser sees, or the file is laid out in a way it does not know
    unseen = [key for key in wanted if key not in attributes]
    if unseen:
        raise LibertyError(f"{path.name}: cannot copy {', '.join(unseen)} as written")

    selection_name = attributes["default_wire_load_selection"].strip('"')
    selection = groups.get(("wire_load_selection", selection_name))
    if selection is None:
        raise LibertyError(f"{path.name} has no wire_load_selection ({selection_name})")
    named = [attributes["default_wire_load"].strip('"')]
    for line in selection[1:-1]:
        match = WIRE_LOAD_FROM_AREA.fullmatch(line.rstrip())
        if not match:
            raise LibertyError(f"{path.name}: cannot read {line.strip()!r} "
                               f"in wire_load_selection ({selection_name})")
        if match.group(1) not in named:
            named.append(match.group(1))
    lines = []
    for name in [key[1] for key in groups if key[0] == "wire_load" and key[1] in named]:
        lines += groups[("wire_load", name)]
    absent = [name for name in named if ("wire_load", name) not in groups]
    if absent:
        raise LibertyError(f"{path.name} has no wire_load ({', '.join(absent)})")
    return Defaults({key: attributes[key] for key in wanted}, lines + selection)


# Boolean expressions: ! and ' negate, ^ is exclusive or, & * or a space is and, | + is or

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!()^&*|+']))")


def expression(text):
    """A function of a dict of pin levels (0 or 1), and the pins it reads."""
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"cannot read function {text!r} at {text[position:]!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    pins = []
    tree, rest = _or(tokens, pins)
    if rest:
        raise LibertyError(f"cannot read function {text!r} at {' '.join(rest)!r}")
    return (lambda levels: int(_evaluate(tree, levels))), pins


def _or(tokens, pins):
    left, tokens = _and(tokens, pins)
    while tokens and tokens[0] in "|+":
        right, tokens = _and(tokens[1:], pins)
        left = ("or", left, right)
    return left, tokens


# Liberty binds ^ tighter than AND, so A&B^C is A&(B^C)
def _and(tokens, pins):
    left, tokens = _xor(tokens, pins)
    while tokens and (tokens[0] in "&*" or tokens[0] == "(" or tokens[0] == "!"
                      or tokens[0][0].isalpha() or tokens[0][0] == "_"):
        if tokens[0] in "&*":
            tokens = tokens[1:]
        right, tokens = _xor(tokens, pins)
        left = ("and", left, right)
    return left, tokens


def _xor(tokens, pins):
    left, tokens = _not(tokens, pins)
    while tokens and tokens[0] == "^":
        right, tokens = _not(tokens[1:], pins)
        left = ("xor", left, right)
    return left, tokens


def _not(tokens, pins):
    if not tokens:
        raise LibertyError("function ends early")
    if tokens[0] == "!":
        inner, tokens = _not(tokens[1:], pins)
        node = ("not", inner)
    elif tokens[0] == "(":
        node, tokens = _or(tokens[1:], pins)
        if not tokens or tokens[0] != ")":
            raise LibertyError("unbalanced parentheses in function")
        tokens = tokens[1:]
    elif tokens[0][0].isalpha() or tokens[0][0] == "_":
        node = ("pin", tokens[0])
        if tokens[0] not in pins:
            pins.append(tokens[0])
        tokens = tokens[1:]
    else:
        raise LibertyError(f"unexpected {tokens[0]!r} in function")
    while tokens and tokens[0] == "'":
        node = ("not", node)
        tokens = tokens[1:]
    return node, tokens


def _evaluate(node, levels):
    kind = node[0]
    if kind == "pin":
        if node[1] not in levels:
            raise LibertyError(f"no level for pin {node[1]}")
        return bool(levels[node[1]])
    if kind == "not":
        return not _evaluate(node[1], levels)
    left, right = _evaluate(node[1], levels), _evaluate(node[2], levels)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def interpolate(index_1, index_2, rows, first, second):
    """Bilinear value of a table at (first, second), inside its index range."""
    def bracket(index, value):
        if not index[0] <= value <= index[-1]:
            raise LibertyError(f"{value} lies outside the table's index {index[0]} to {index[-1]}")
        for position in range(len(index) - 1):
            if value <= index[position + 1]:
                return position, (value - index[position]) / (index[position + 1] - index[position])
        return len(index) - 2, 1.0

    row, u = bracket(index_1, first)
    column, v = bracket(index_2, second)
    corners = (rows[row][column], rows[row][column + 1], rows[row + 1][column], rows[row + 1][column + 1])
    return ((1 - u) * (1 - v) * corners[0] + (1 - u) * v * corners[1]
            + u * (1 - v) * corners[2] + u * v * corners[3])


def areas(paths):
    """Area of every cell in the Liberty files, in um^2."""
    found = {}
    for path in paths:
        for cell in read(path).get_groups("cell"):
            found[str(cell.args[0]).strip('"')] = float(attribute(cell, "area"))
    return found
