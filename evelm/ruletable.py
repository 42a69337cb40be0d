"""Rule table: dimensions in um, each tied to a rule of the kit's KLayout deck."""
import json
import os
import re
import tomllib
from pathlib import Path

GRID = 0.005


class RuleError(Exception):
    pass


def deck_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"
    if not folder.is_dir():
        raise RuleError(f"no ihp-sg13g2 DRC deck under {root}")
    return folder


def load_rules(path=None):
    path = Path(path) if path else Path(__file__).with_name("rules.toml")
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RuleError(f"{path}: {error}") from None
    rules = {}
    for name, entry in table.items():
        if not isinstance(entry, dict) or set(entry) != {"value", "rule"}:
            raise RuleError(f"{path}: entry {name} needs exactly value and rule")
        value, rule = entry["value"], entry["rule"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise RuleError(f"{path}: entry {name} has no value in um")
        if not isinstance(rule, str) or not rule:
            raise RuleError(f"{path}: entry {name} names no rule")
        if abs(value / GRID - round(value / GRID)) > 1e-6:
            raise RuleError(f"{path}: entry {name} = {value} is off the 5 nm grid")
        rules[name] = entry
    if not rules:
        raise RuleError(f"{path}: the table is empty")
    return rules


def deck_values(folder):
    try:
        return json.loads((folder / "sg13g2_tech_default.json").read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise RuleError(f"cannot read the deck's rule values: {error}") from None


def deck_outputs(folder):
    names = set()
    for deck in folder.rglob("*.drc"):
        names.update(re.findall(r"\.output\(\s*['\"]([^'\"]+)['\"]", deck.read_text(errors="replace")))
    if not names:
        raise RuleError(f"no rule outputs found under {folder}")
    return names


def compare(path=None, folder=None):
    """Every mismatch between the table and the deck, as one line each."""
    folder = Path(folder) if folder else deck_folder()
    rules = load_rules(path)
    values = deck_values(folder)
    outputs = deck_outputs(folder)
    problems = []
    for name, entry in rules.items():
        rule = entry["rule"]
        if rule not in outputs:
            problems.append(f"{name}: the deck outputs no rule {rule}")
            continue
        key = rule.replace(".", "_")
        if key not in values:
            problems.append(f"{name}: the deck has no value for {rule}")
        elif abs(float(values[key]) - entry["value"]) > 1e-9:
            problems.append(f"{name}: {entry['value']} um, the deck's {rule} is {values[key]} um")
    return problems


def values(path=None):
    return {name: entry["value"] for name, entry in load_rules(path).items()}
