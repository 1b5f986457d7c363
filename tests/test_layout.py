"""Tests of the cell build command"""

import re
from pathlib import Path

import klayout.db as db
import pytest

from edtile.cells import CELLS, Built, CellError, build, check_kit
from edtile.cells.__main__ import KLAYOUT_DB_SITES, density, main
from edtile.template import LAYERS, PAL3V3

CASES = Path(__file__).parent / "cases"


def outline(path):
    """(top cell name, width in sites) of a GDS file."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    box = db.Region(top.shapes(layout.layer(*LAYERS["prBoundary"]))).bbox()
    return top.name, PAL3V3.sites(box.width() * layout.dbu)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    print(f"drawing {' '.join(CELLS)} into {out}")
    assert main(["--out", str(out), *CELLS]) == 0
    return out


def test_command_draws_every_cell(built):
    for name in CELLS:
        top, sites = outline(built / "gds" / f"{name}.gds")
        print(f"{name}: {sites} sites")
        assert top == name


def test_report_names_its_command_backend_and_widths(built):
    report = (built / "report" / "cells.md").read_text()
    assert report.splitlines()[0] == f"<!-- written by build/venv/bin/python -m edtile.cells --out {built} {' '.join(CELLS)} -->"
    for name in CELLS:
        sites = outline(built / "gds" / f"{name}.gds")[1]
        row = re.search(rf"^\| `{name}` \| PDKMaster \| (.+) \| (\d+) \|$", report, re.M)
        assert row and len(row[1]) > 40 and int(row[2]) == sites, f"{name}: no table row of {sites} sites"
        if name in KLAYOUT_DB_SITES:
            assert f"| `{name}` | {KLAYOUT_DB_SITES[name]} | {sites} | {sites - KLAYOUT_DB_SITES[name]:+d} |" in report


def test_report_explains_the_well_of_a_lone_cell(built):
    report = (built / "report" / "cells.md").read_text()
    note = report.split("## Well of a lone cell")[1].split("## Density")[0]
    assert "substrate tie to VSS" in note
    assert f"band {PAL3V3.tie_band:g} um high" in note and f"strips {PAL3V3.edge_well:g} um wide" in note
    assert f"at least {2 * PAL3V3.tie_band:g} um of NWell" in note


@pytest.mark.parametrize("before,now,words", [
    (9, 11, "draws `pfal_buf` in 11 sites against 9, so those cells take more"),
    (11, 9, "draws `pfal_buf` in 9 sites against 11, so those cells take less"),
    (11, 11, "`pfal_buf` is as wide from both backends"),
])
def test_density_finding_says_which_way(monkeypatch, before, now, words):
    monkeypatch.setitem(KLAYOUT_DB_SITES, "pfal_buf", before)
    text = " ".join(density([Built("pfal_buf", Path("pfal_buf.gds"), "PDKMaster", "", now)]))
    assert words in text and f"| `pfal_buf` | {before} | {now} | {now - before:+d} |" in text


def test_unknown_cell_stops_the_command(tmp_path, capsys):
    with pytest.raises(CellError, match="unknown cell nocell; the PDKMaster backend draws pfal_buf"):
        build("nocell", tmp_path)
    assert main(["--out", str(tmp_path), "tap", "nocell", "fill"]) == 1
    assert "error: unknown cell nocell" in capsys.readouterr().err
    assert not (tmp_path / "gds" / "fill.gds").exists() and not (tmp_path / "report").exists()


def test_missing_schematic_fails_clearly(tmp_path, capsys):
    with pytest.raises(CellError, match="pfal_buf: schematic .*pfal_buf.spice does not exist"):
        build("pfal_buf", tmp_path, spice=str(tmp_path))
    assert main(["--out", str(tmp_path), "--spice", str(tmp_path), "pfal_buf"]) == 1
    assert "pfal_buf.spice does not exist" in capsys.readouterr().err


def test_garbled_schematic_fails_clearly(tmp_path):
    text = (CASES / "c4m_pfal_buf.spice").read_text()
    (tmp_path / "pfal_buf.spice").write_text(text.replace("w=1.5u", "w=wide", 1))
    with pytest.raises(CellError, match="pfal_buf: .*'wide' is not a number"):
        build("pfal_buf", tmp_path, spice=str(tmp_path))
    assert not (tmp_path / "gds" / "pfal_buf.gds").exists()


def test_missing_kit_fails_clearly(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CellError, match="kit ihp-sg13g2 not found under"):
        check_kit()
    assert main(["--out", str(tmp_path), "tap"]) == 1
    assert "kit ihp-sg13g2 not found" in capsys.readouterr().err
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CellError, match="PDK_ROOT is not set"):
        check_kit()
