import shutil
from pathlib import Path

import pytest

from evelm import ruletable

CASES = Path(__file__).parent / "cases"
TABLE = Path(ruletable.__file__).with_name("rules.toml")


def test_table_matches_deck():
    assert ruletable.compare(TABLE) == []


def test_gat_b_in_table():
    assert ruletable.load_rules(TABLE)["poly_space"]["rule"] == "Gat.b"


def write_case(tmp_path, text):
    path = tmp_path / "rules.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("value", [0.175, 0.185])
def test_one_grid_step_off_fails(tmp_path, value):
    path = write_case(tmp_path, f'poly_space = {{ value = {value}, rule = "Gat.b" }}\n')
    problems = ruletable.compare(path)
    assert len(problems) == 1 and "Gat.b" in problems[0]


def test_unknown_rule_fails(tmp_path):
    path = write_case(tmp_path, 'poly_space = { value = 0.18, rule = "Gat.zz" }\n')
    assert "outputs no rule Gat.zz" in ruletable.compare(path)[0]


@pytest.mark.parametrize("case", sorted(CASES.glob("rules_garbled_*.toml")), ids=lambda p: p.stem)
def test_garbled_table_fails(case):
    with pytest.raises(ruletable.RuleError):
        ruletable.compare(case)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ruletable.RuleError):
        ruletable.compare(tmp_path / "absent.toml")


def test_missing_deck_values_fail(tmp_path):
    folder = tmp_path / "deck"
    shutil.copytree(ruletable.deck_folder() / "feol", folder / "feol")
    with pytest.raises(ruletable.RuleError):
        ruletable.compare(TABLE, folder)
