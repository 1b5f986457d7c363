"""Datasheet writer tests"""

import shutil
import xml.dom.minidom
from pathlib import Path

import numpy as np
import pytest

from edtile.characterise import pfal
from edtile.views import datasheet

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
TABLE = CASES / "pfal_cells.csv"
TRACES = CASES / "traces"
TRACE = TRACES / "pfal_buf_cycle.csv"


def run(table=TABLE, traces=TRACES, out=None, copy_to=None):
    argv = ["--table", str(table), "--traces", str(traces), "--out", str(out),
            "--spice", str(ROOT / "cells" / "spice"), "--lef", str(ROOT / "views" / "lef")]
    if copy_to:
        argv += ["--copy-to", str(copy_to)]
    print(f"running the datasheet writer on {table} and {traces}", flush=True)
    return datasheet.main(argv)


def write_inputs(folder, table_text=None, trace_text=None):
    """A copy of the case inputs in folder, with the table or the trace replaced."""
    (folder / "traces").mkdir(parents=True)
    (folder / "pfal_cells.csv").write_text(TABLE.read_text() if table_text is None else table_text)
    (folder / "traces" / "pfal_buf_cycle.csv").write_text(TRACE.read_text() if trace_text is None else trace_text)
    return folder / "pfal_cells.csv", folder / "traces"


# the page

def test_page_holds_the_figures_of_both_corners(tmp_path):
    out = tmp_path / "out"
    assert run(out=out) == 0
    text = (out / "pfal_buf.rst").read_text()
    rows, _ = pfal.read_table(TABLE)

    assert text.startswith(".. written by build/venv/bin/python -m edtile.views.datasheet --table ")
    for row in rows:
        for column in pfal.COLUMNS:
            if row[column] and column not in ("cell", "pattern"):
                assert f"- {row[column]}\n" in text, f"{row['corner']} {column} = {row[column]} is not on the page"
        print(f"{row['corner']}: every figure of the row is on the page")

    # PC pin capacitance is wiring plus junction
    assert "     - 2.32\n     - 2.36\n" in text
    window = text.index("VDD energy per cycle, window rule")
    instant = text.index("VDD energy per cycle, instant by instant")
    assert window < instant
    for fragment in ("Y = A in dual rail", "11 sites of ``pal3v3``", ".. figure:: pfal_buf.svg",
                     "``build/char/typ_3p3V_25C/pfal_buf/alternating``",
                     "``build/char/slow_3p0V_125C/pfal_buf/alternating``", "(cycle 4, word 1)",
                     "at most 0.5", "at least 0.9", "first missed period"):
        assert fragment in text, fragment
    print("the page names the runs, the limits, the function and the plot")


def test_copy_to_copies_the_pages_unchanged(tmp_path):
    out, copies = tmp_path / "out", tmp_path / "doc"
    assert run(out=out, copy_to=copies) == 0
    for name in ("pfal_buf.rst", "pfal_buf.svg"):
        assert (copies / name).read_bytes() == (out / name).read_bytes()
    assert "--copy-to" not in (out / "pfal_buf.rst").read_text()
    print(f"copied both files to {copies}")


# the plot

def test_svg_is_deterministic_and_small(tmp_path):
    out = tmp_path / "out"
    assert run(out=out) == 0
    first = (out / "pfal_buf.svg").read_bytes()
    assert run(out=out) == 0
    assert (out / "pfal_buf.svg").read_bytes() == first
    assert (out / "pfal_buf.rst").read_text().count("written by") == 1
    print(f"two runs gave the same SVG of {len(first)} bytes")

    lines = first.decode().splitlines()
    assert lines[0].startswith("<?xml ")
    assert lines[1].startswith("<!-- written by build/venv/bin/python -m edtile.views.datasheet (table ")
    assert lines[2] == "<!-- typ_3p3V_25C/pfal_buf/alternating, cycle 4, word 1 -->"
    xml.dom.minidom.parseString(first)

    # a trace of the characterisation's 401 samples still gives a small plot
    samples = np.loadtxt(TRACE, delimiter=",", skiprows=3)
    time = np.linspace(0, 100, 401)
    dense = "\n".join([*TRACE.read_text().splitlines()[:3],
                       *(",".join(f"{value:.5g}" for value in (t, *(np.interp(t, samples[:, 0], samples[:, k])
                                                                    for k in range(1, 5)))) for t in time)])
    table, traces = write_inputs(tmp_path / "dense", trace_text=dense + "\n")
    assert run(table, traces, out=tmp_path / "dense_out") == 0
    size = (tmp_path / "dense_out" / "pfal_buf.svg").stat().st_size
    print(f"401 samples give an SVG of {size} bytes")
    assert size < 40_000


# inputs that stop the writer

def replace_line(text, prefix, new):
    return "\n".join(new if line.startswith(prefix) else line for line in text.splitlines()) + "\n"


TABLE_TEXT = TABLE.read_text()
TRACE_TEXT = TRACE.read_text()
FAULTS = {
    "table with a word for a figure": (TABLE_TEXT.replace(",0.411,", ",high,"), None),
    "table with a short row": (replace_line(TABLE_TEXT, "pfal_buf,slow", "pfal_buf,slow_3p0V_125C,ss,3.00,125"), None),
    "table with a renamed column": (TABLE_TEXT.replace(",heat_fj,", ",heat,"), None),
    "table without the bench note": (replace_line(TABLE_TEXT, "# one row per cell", "# no bench"), None),
    "cell at one corner only": (replace_line(TABLE_TEXT, "pfal_buf,slow", ""), None),
    "cell twice at one corner": (TABLE_TEXT.replace("pfal_buf,slow_3p0V_125C,ss,3.00,125,",
                                                    "pfal_buf,typ_3p3V_25C,tt,3.30,25.0,"), None),
    "row whose supply is not its corner's": (TABLE_TEXT.replace(",ss,3.00,", ",ss,3.30,"), None),
    "trace with a word for a sample": (None, TRACE_TEXT.replace("50,3.3,3.3,0,-0.1", "50,3.3,high,0,-0.1")),
    "trace with a short line": (None, TRACE_TEXT.replace("50,3.3,3.3,0,-0.1", "50,3.3,3.3")),
    "trace with a renamed column": (None, TRACE_TEXT.replace("i_pc_ua", "i_pc")),
    "trace that names no run": (None, replace_line(TRACE_TEXT, "# typ_", "# one cycle")),
    "trace of another cell": (None, TRACE_TEXT.replace("/pfal_buf/", "/pfal_and2/")),
    "trace whose PC never rises": (None, "\n".join(TRACE_TEXT.splitlines()[:3] + [
        f"{6.25 * k:g},0,0,0,0" for k in range(17)]) + "\n"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_a_faulty_input_stops_and_writes_nothing(tmp_path, fault, capsys):
    table_text, trace_text = FAULTS[fault]
    table, traces = write_inputs(tmp_path / "in", table_text, trace_text)
    out = tmp_path / "out"
    assert run(table, traces, out=out) == 1
    error = capsys.readouterr().err
    with capsys.disabled():
        print(f"\n{fault}: {error.strip()}")
    assert error.startswith("error: ")
    assert not out.exists()


@pytest.mark.parametrize("missing", ["table", "trace"])
def test_a_missing_input_stops_and_writes_nothing(tmp_path, missing, capsys):
    table, traces = write_inputs(tmp_path / "in")
    (table if missing == "table" else traces / "pfal_buf_cycle.csv").unlink()
    out = tmp_path / "out"
    assert run(table, traces, out=out) == 1
    error = capsys.readouterr().err
    with capsys.disabled():
        print(f"\nmissing {missing}: {error.strip()}")
    assert "missing" in error
    assert not out.exists()


def test_copy_to_is_left_alone_on_failure(tmp_path):
    table, traces = write_inputs(tmp_path / "in", table_text=replace_line(TABLE_TEXT, "pfal_buf,slow", ""))
    copies = tmp_path / "doc"
    copies.mkdir()
    shutil.copyfile(TRACE, copies / "kept.csv")
    assert run(table, traces, out=tmp_path / "out", copy_to=copies) == 1
    assert sorted(path.name for path in copies.iterdir()) == ["kept.csv"]
    print("a failed run copied nothing")
