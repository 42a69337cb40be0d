"""The kit's Liberty: cell functions and table values, and Liberty's Boolean expressions."""

import functools
import re

from evelm import spice

KIT_LIBS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNER_FILES = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib"}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


class LibertyError(Exception):
    pass


def kit_lib(corner):
    if corner not in CORNER_FILES:
        raise LibertyError(f"no kit Liberty for corner {corner}")
    return spice.kit_root() / KIT_LIBS / CORNER_FILES[corner]


@functools.lru_cache(maxsize=None)
def _text(path):
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read {path}: {error}") from None


def group(text, keyword, name, pattern=None):
    """The body of the group `keyword (name) { ... }`, braces balanced; pattern matches any name."""
    label = pattern if pattern is not None else rf"\"?{re.escape(name)}\"?"
    match = re.search(rf"\b{keyword}\s*\(\s*{label}\s*\)\s*\{{", text)
    if not match:
        raise LibertyError(f"no {keyword} ({name})")
    depth, start = 1, match.end()
    for position in range(start, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start:position]
    raise LibertyError(f"{keyword} ({name}) is not closed")


def groups(body, keyword):
    """The text of every unnamed group `keyword () { ... }` in body, in order."""
    for match in re.finditer(rf"\b{keyword}\s*\(\s*\)\s*\{{", body):
        yield group(body[match.start():], keyword, "")


def pins(body):
    """(name, text) of every pin group in a cell's body, in order."""
    for match in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body):
        yield match.group(1), group(body[match.start():], "pin", match.group(1))


def is_output(pin_text):
    return bool(re.search(r'direction\s*:\s*"?output"?', pin_text))


def table_rows(part, kind):
    """(the table's text, its values as rows) of the table kind inside a timing or power group."""
    text = group(part, kind, kind, pattern=r"[^)]*")
    if "values" not in text:
        raise LibertyError(f"{kind} table has no values")
    return text, [numbers(row) for row in re.findall(r'"([^"]+)"', text.split("values", 1)[1])]


def kit_cell_text(cell, corner="typ"):
    return group(_text(kit_lib(corner)), "cell", cell)


def function(cell, pin, corner="typ"):
    body = group(kit_cell_text(cell, corner), "pin", pin)
    match = re.search(r'function\s*:\s*"([^"]+)"', body)
    if not match:
        raise LibertyError(f"{cell} pin {pin} has no function")
    return match.group(1)


def output(cell, corner="typ"):
    """(pin, function) of a kit cell's one output."""
    found = [name for name, text in pins(kit_cell_text(cell, corner)) if is_output(text)]
    if len(found) != 1:
        raise LibertyError(f"{cell} has {len(found)} outputs; one is needed")
    return found[0], function(cell, found[0], corner)


def numbers(text):
    return [float(value) for value in re.findall(r"[-+0-9.eE]+", text)]


def table(cell, pin, related, kind, corner="typ"):
    """(index_1, index_2, rows) of one timing or internal_power table of an output pin."""
    body = group(kit_cell_text(cell, corner), "pin", pin)
    for block in ("timing", "internal_power"):
        for part in groups(body, block):
            if not re.search(rf'related_pin\s*:\s*"{re.escape(related)}"', part):
                continue
            if not re.search(rf"\b{kind}\s*\(", part):
                continue
            values, rows = table_rows(part, kind)
            index_1 = numbers(re.search(r'index_1\s*\(\s*"([^"]+)"', values).group(1))
            index_2 = numbers(re.search(r'index_2\s*\(\s*"([^"]+)"', values).group(1))
            if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
                raise LibertyError(f"{cell} {kind} from {related}: table does not match its indices")
            return index_1, index_2, rows
    raise LibertyError(f"{cell} pin {pin} has no {kind} table from {related}")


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
    left, tokens = _xor(tokens, pins)
    while tokens and tokens[0] in "|+":
        right, tokens = _xor(tokens[1:], pins)
        left = ("or", left, right)
    return left, tokens


def _xor(tokens, pins):
    left, tokens = _and(tokens, pins)
    while tokens and tokens[0] == "^":
        right, tokens = _and(tokens[1:], pins)
        left = ("xor", left, right)
    return left, tokens


def _and(tokens, pins):
    left, tokens = _not(tokens, pins)
    while tokens and (tokens[0] in "&*" or tokens[0] == "(" or tokens[0] == "!"
                      or tokens[0][0].isalpha() or tokens[0][0] == "_"):
        if tokens[0] in "&*":
            tokens = tokens[1:]
        right, tokens = _not(tokens, pins)
        left = ("and", left, right)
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
