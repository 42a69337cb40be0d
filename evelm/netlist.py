"""Device counts and sizes from a SPICE subcircuit."""
import re
from pathlib import Path


class NetlistError(Exception):
    pass


def subckt_lines(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None

    # continuation lines
    text = re.sub(r"\n\+", " ", text)

    body, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and keyword == ".ends":
            return body
        if inside:
            body.append(words)
    raise NetlistError(f"{path}: no complete subcircuit {name}")


def devices(path, name):
    """(name, model, w_um, l_um) of every MOS device, M or X lines alike."""
    found = []
    for words in subckt_lines(path, name):
        if words[0][0].upper() not in "MX":
            continue
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 5:
            raise NetlistError(f"{path}: cannot read device line {' '.join(words)}")
        model = nodes[4]
        if not model.startswith("sg13_"):
            continue
        if "m" in params and float(params["m"]) != 1:
            raise NetlistError(f"{path}: {words[0]} carries m={params['m']}")
        found.append((words[0], model, to_um(params.get("w")), to_um(params.get("l"))))
    return found


UNITS = {"u": 1.0, "n": 1e-3, "p": 1e-6, "": 1e6}


def to_um(value):
    match = re.fullmatch(r"([0-9.eE+-]+)([unp]?)m?", value or "")
    if not match:
        raise NetlistError(f"cannot read size {value!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def count(path, name):
    counts = {}
    for _, model, _, _ in devices(path, name):
        counts[model] = counts.get(model, 0) + 1
    return counts
