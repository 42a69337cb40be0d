import json

import pytest

import twin_table
from conftest import ROOT
from evelm.cells import TWINS
from study_tables import TableError

SAVED = ROOT / "doc" / "study" / "twins"
POINTS = ("typ_1p20V_25C", "slow_1p08V_125C")


def run(cell, delay, energy, peak=100.0, leakage=50.0, carry=None, points=POINTS):
    figures = {"delay_ps": [delay, "-"], "total_fj": [energy, "-"], "peak_ua": [peak, "-"],
               "leakage_pw": [leakage, "-"]}
    if carry is not None:
        figures["carry_delay_ps"] = [carry, "-"]
    records = [{"point": point, "devices": 6, "sides": [{"label": cell, "figures": figures}]} for point in points]
    return {"cell": cell, "netlist": f"{cell}.spice", "records": records}


def write_all(folder, **changed):
    for static, hybrid in TWINS.items():
        for cell in (hybrid, static):
            data = changed.get(cell) or run(cell, 100.0, 40.0)
            (folder / f"{cell}.json").write_text(json.dumps(data))


def test_committed_table_is_the_saved_runs():
    text = (ROOT / "doc" / "study" / "twins.rst").read_text()
    assert text.split("\n", 2)[2] == twin_table.table(SAVED) + "\n"


def test_ratios_are_hybrid_over_static():
    found = twin_table.ratios({"delay_ps": 120.0, "total_fj": 30.0, "peak_ua": 90.0, "leakage_pw": 10.0},
                              {"delay_ps": 100.0, "total_fj": 40.0, "peak_ua": 100.0, "leakage_pw": 20.0})
    assert found == pytest.approx({"delay": 1.2, "carry": None, "energy": 0.75, "product": 0.9, "peak": 0.9,
                                   "leakage": 0.5})


def test_table_in_both_orders(tmp_path):
    write_all(tmp_path, ev_e_x1=run("ev_e_x1", 200.0, 40.0, carry=150.0),
              ev_es_x1=run("ev_es_x1", 100.0, 80.0, carry=300.0))
    row = next(line for line in twin_table.table(tmp_path).splitlines() if line.startswith("E:"))
    assert row.split()[-6:] == ["2.00", "0.50", "0.50", "1.00", "1.00", "1.00"]


def test_static_figure_of_zero_fails(tmp_path):
    write_all(tmp_path, ev_ps_x1=run("ev_ps_x1", 100.0, 0.0))
    with pytest.raises(TableError, match="total_fj"):
        twin_table.table(tmp_path)


def test_missing_run_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "ev_gs_x1.json").unlink()
    with pytest.raises(TableError, match="ev_gs_x1.json"):
        twin_table.table(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "ev_s_x1.json").write_text("{\"cell\": \"ev_s_x1\"")
    with pytest.raises(TableError, match="ev_s_x1.json"):
        twin_table.table(tmp_path)


def test_run_of_another_cell_fails(tmp_path):
    write_all(tmp_path, ev_ss_x1=run("ev_s_x1", 100.0, 40.0))
    with pytest.raises(TableError, match="holds a run of ev_s_x1"):
        twin_table.table(tmp_path)


def test_failed_or_missing_point_fails(tmp_path):
    failed = run("ev_p_x1", 100.0, 40.0)
    failed["records"][1] = {"point": "slow_1p08V_125C", "devices": 9, "failed": "ngspice aborted"}
    write_all(tmp_path, ev_p_x1=failed)
    with pytest.raises(TableError, match="failed at slow"):
        twin_table.table(tmp_path)
    write_all(tmp_path, ev_p_x1=run("ev_p_x1", 100.0, 40.0, points=POINTS[:1]))
    with pytest.raises(TableError, match="no point slow"):
        twin_table.table(tmp_path)


def test_command_writes_nothing_on_failure(tmp_path, capsys):
    out = tmp_path / "twins.rst"
    assert twin_table.main([str(tmp_path), str(out), "--stamp", "test"]) == 2
    assert capsys.readouterr().err.startswith("twin_table.py: ")
    assert not out.exists()
