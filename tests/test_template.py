import pytest

from evelm import template


def test_row_figures_match_kit():
    row = template.load()
    assert (row.site_width, row.height) == pytest.approx((0.48, 3.78))
    vss, vdd = row.rails
    assert (vss.bottom, vss.top, vdd.bottom, vdd.top) == pytest.approx((-0.22, 0.22, 3.56, 4.0))
    assert (vss.left, vss.right_overhang) == (0.0, 0.0)
    assert len(row.taps) == 2 and row.nwell.bottom < row.height / 2 < row.nwell.top


def test_truncated_lef_fails(tmp_path):
    lef = tmp_path / "cut.lef"
    lef.write_text((template.kit_root() / template.LEF).read_text()[:300])
    with pytest.raises(template.KitError, match="CoreSite"):
        template.read_site(lef)


def test_garbled_site_fails(tmp_path):
    lef = tmp_path / "garbled.lef"
    lef.write_text("SITE CoreSite\n  SIZE 0.48 BY\nEND CoreSite\n")
    with pytest.raises(template.KitError, match="no SIZE"):
        template.read_site(lef)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(template.KitError, match="no ihp-sg13g2 kit"):
        template.load()


def test_unreadable_gds_fails(tmp_path):
    gds = tmp_path / "bad.gds"
    gds.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(template.KitError, match="cannot read GDS"):
        template.read_reference(gds)
