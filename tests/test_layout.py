import importlib
import json
import os
import shutil
import subprocess
import sys

import gdstk
import klayout.db as kdb
import pytest

from conftest import ROOT
from evelm import build, draw, lef, ruletable, template
from evelm.cells import ev_p_x1

DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def evelm(*arguments, **variables):
    return subprocess.run([sys.executable, "-m", "evelm.cli", *arguments], cwd=ROOT,
                          env=dict(os.environ, **variables), capture_output=True, text=True)


def files(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


# evelm build

def test_build_writes_three_views_and_the_library(tmp_path):
    result = evelm("build", "all", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert files(tmp_path) == sorted([f"{view}/{cell}.{view}" for view in ("cdl", "gds", "lef")
                                      for cell in build.drawn()] + [f"cdl/{build.LIBRARY_CDL}"])
    assert (tmp_path / "lef/ev_p_x1.lef").read_text().startswith("# written by evelm build")
    assert "MN2 n Q P VSS sg13_lv_nmos" in (tmp_path / "cdl/ev_p_x1.cdl").read_text()


@pytest.mark.parametrize("cell, message", [("ev_nothing", "unknown cell ev_nothing")])
def test_cell_not_drawn_fails(tmp_path, cell, message):
    result = evelm("build", cell, "--out", str(tmp_path))
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"evelm: {message}")
    assert files(tmp_path) == []


def test_cell_without_generator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "drawn", lambda: [])
    with pytest.raises(build.BuildError, match="ev_p_x1 has no generator yet"):
        build.build(["ev_p_x1"], tmp_path)
    assert files(tmp_path) == []


def test_wrong_kit_fails(tmp_path):
    result = evelm("build", "ev_p_x1", "--out", str(tmp_path / "out"), PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1 and "no ihp-sg13g2 kit" in result.stderr
    assert not (tmp_path / "out").exists()


def test_garbled_kit_file_fails(tmp_path):
    kit = tmp_path / "kit"
    lef_path = kit / template.kit_root().name / template.LEF
    lef_path.parent.mkdir(parents=True)
    lef_path.write_text("VERSION 5.7 ;\nSITE CoreSite\n  CLASS CORE ;\n")
    result = evelm("build", "ev_p_x1", "--out", str(tmp_path / "out"), PDK_ROOT=str(kit))
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1 and "SITE CoreSite not found" in result.stderr
    assert not (tmp_path / "out").exists()


def test_failure_leaves_no_partial_file(tmp_path, monkeypatch):
    def broken(*_arguments):
        raise lef.LefError("label X of ev_p_x1 is on no pin shape")

    monkeypatch.setattr(lef, "write", broken)
    with pytest.raises(build.BuildError, match="on no pin shape"):
        build.build(["ev_p_x1"], tmp_path)
    assert files(tmp_path) == []


# the drawn cell

def rules_from(path=None):
    return {name: entry["value"] for name, entry in ruletable.load_rules(path).items()}


def poly(cell, directory):
    path = directory / "cell.gds"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return kdb.Region(top.begin_shapes_rec(layout.find_layer(*draw.GATPOLY))).merged(), layout.dbu


def space_violations(region, dbu, space_um):
    return region.space_check(round(space_um / dbu)).count()


def deck_gat_b():
    values = json.loads((ruletable.deck_folder() / "sg13g2_tech_default.json").read_text())["drc_rules"]
    return values["Gat_b"]


def test_gate_pads_sit_exactly_gat_b_from_gates(tmp_path):
    region, dbu = poly(ev_p_x1.build(template.load(), rules_from()), tmp_path)
    gat_b = deck_gat_b()
    assert space_violations(region, dbu, gat_b) == 0
    assert space_violations(region, dbu, gat_b + 0.005) > 0


def test_planted_gat_b_patch_draws_pads_too_close(tmp_path):
    # the planted Gat.b bug, applied to a copy of the table, pulls the pads inside Gat.b
    copy = tmp_path / "copy"
    (copy / "evelm").mkdir(parents=True)
    shutil.copy(ROOT / "evelm/rules.toml", copy / "evelm/rules.toml")
    patch = (ROOT / "tests/faults/gat_b_below_deck.patch").read_text()
    applied = subprocess.run(["patch", "-p1", "-d", str(copy)], input=patch, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    region, dbu = poly(ev_p_x1.build(template.load(), rules_from(copy / "evelm/rules.toml")), tmp_path)
    assert space_violations(region, dbu, deck_gat_b()) > 0


@pytest.mark.parametrize("name", build.drawn())
def test_cell_is_whole_sites(name):
    generator = importlib.import_module(f"evelm.cells.{name}")
    kit = template.load()
    cell = generator.build(kit, rules_from())
    outline = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == draw.BOUNDARY]
    (_, _), (width, height) = outline[0].bounding_box()
    assert height == pytest.approx(kit.height)
    sites = width / kit.site_width
    assert sites == pytest.approx(round(sites)) and sites >= 1


# equal shapes

def written(cell, directory):
    path = directory / f"{cell.name}.gds"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def test_no_cell_draws_a_shape_twice(tmp_path):
    result = evelm("build", "all", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    found = {name: build.duplicates_in(tmp_path / "gds" / f"{name}.gds") for name in build.drawn()}
    assert {name: shapes for name, shapes in found.items() if shapes} == {}


@pytest.mark.parametrize("corners", [((0.5, 0.2), (0.66, 0.46)), ((0.66, 0.46), (0.5, 0.2)),
                                     ((0.5, 0.46), (0.66, 0.2))],
                         ids=["same_corner", "opposite_corner", "reversed"])
def test_rectangle_drawn_twice_is_found(tmp_path, corners):
    cell = gdstk.Cell("twice")
    draw.rect(cell, draw.METAL1, 0.5, 0.2, 0.66, 0.46)
    cell.add(gdstk.rectangle(*corners, layer=draw.METAL1[0], datatype=draw.METAL1[1]))
    # 5 nm taller, not equal
    draw.rect(cell, draw.METAL1, 0.5, 0.2, 0.66, 0.465)
    rectangle = ((500, 200), (500, 460), (660, 460), (660, 200))
    assert build.duplicates_in(written(cell, tmp_path)) == {"twice": {(*draw.METAL1, rectangle): 2}}


@pytest.mark.parametrize("other", [draw.METAL1_PIN, draw.GATPOLY], ids=["datatype", "layer"])
def test_same_rectangle_on_another_layer_is_no_duplicate(tmp_path, other):
    cell = gdstk.Cell("apart")
    for layer in (draw.METAL1, other):
        draw.rect(cell, layer, 0.5, 0.2, 0.66, 0.46)
    assert build.duplicates_in(written(cell, tmp_path)) == {}


def test_label_written_twice_is_no_duplicate(tmp_path):
    cell = gdstk.Cell("labels")
    draw.rect(cell, draw.METAL1_PIN, 0.5, 0.2, 0.66, 0.46)
    for _ in range(2):
        draw.label(cell, "A", 0.58, 0.33)
    assert build.duplicates_in(written(cell, tmp_path)) == {}


@pytest.mark.parametrize("content, message", [(None, "no GDS file"), (b"not a stream\n", "cannot read .* as GDS"),
                                              ("half", "cannot read .* as GDS")])
def test_unreadable_gds_fails(tmp_path, content, message):
    path = tmp_path / "cell.gds"
    if content == "half":
        cell = gdstk.Cell("half")
        draw.boundary(cell, 0.48, 3.78)
        whole = written(cell, tmp_path).read_bytes()
        path.write_bytes(whole[:len(whole) // 2])
    elif content is not None:
        path.write_bytes(content)
    with pytest.raises(build.BuildError, match=message):
        build.duplicates_in(path)


# LEF writer

def test_lef_without_pins_fails(tmp_path):
    cell = gdstk.Cell("ev_p_x1")
    draw.boundary(cell, 4.32, 3.78)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(tmp_path / "bare.gds"))
    with pytest.raises(lef.LefError, match="has no pin for"):
        lef.write(tmp_path / "bare.gds", "ev_p_x1", "CoreSite", {"X": "OUTPUT"}, tmp_path / "bare.lef")
    assert not (tmp_path / "bare.lef").exists()


def test_lef_of_absent_cell_fails(tmp_path):
    cell = gdstk.Cell("other")
    draw.boundary(cell, 0.48, 3.78)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(tmp_path / "other.gds"))
    with pytest.raises(lef.LefError, match="has no cell ev_p_x1"):
        lef.write(tmp_path / "other.gds", "ev_p_x1", "CoreSite", {}, tmp_path / "x.lef")
