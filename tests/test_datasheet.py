"""Datasheet writer tests"""

import shutil
import subprocess
import sys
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


def set_figure(table_text, corner, column, value, cell="pfal_buf"):
    """The table text with one figure of a cell's row at corner replaced."""
    lines = []
    for line in table_text.splitlines():
        if line.startswith(f"{cell},{corner},"):
            fields = line.split(",")
            fields[pfal.COLUMNS.index(column)] = value
            line = ",".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


def list_rows(text, section):
    """Rows of the first list table of a section of the page, the header first."""
    lines = text.split(f"\n{section}\n", 1)[1].splitlines()
    rows = []
    for line in lines[lines.index(".. list-table::") + 1:]:
        if line.startswith("   * -"):
            rows.append([line[6:].strip()])
        elif line.startswith("     -"):
            rows[-1].append(line[6:].strip())
        elif rows and not line:
            break
    return rows


def table_rows(text, section):
    """Rows of the first list table of a section of the page, by their first cell."""
    return {row[0]: row[1:] for row in list_rows(text, section)}


def written_page(tmp_path, table=TABLE):
    out = tmp_path / "out"
    assert run(table, out=out) == 0
    return (out / "pfal_buf.rst").read_text()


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

    # the part of the load that does not depend on the data is wiring plus junction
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


def test_load_gives_charge_and_effective_capacitance_of_both_patterns(tmp_path):
    text = written_page(tmp_path)
    rows = {row["corner"]: row for row in pfal.read_table(TABLE)[0]}
    load = table_rows(text, "Load on the power clock")
    corners = load["Figure"][1:]
    assert sorted(corners) == sorted(rows)

    # effective capacitance is charge over amplitude, from the table's own columns
    for pattern, column in (("switching", "pc_charge_fc"), ("constant", "pc_charge_constant_fc")):
        assert load[f"PC charge per cycle, {pattern} input"] == ["fC", *(rows[corner][column] for corner in corners)]
        effective = [pfal.significant(float(rows[corner][column]) / float(rows[corner]["vdd_v"]))
                     for corner in corners]
        assert load[f"Effective PC capacitance, {pattern} input"] == ["fF", *effective]
        print(f"{pattern} input: charge {load[f'PC charge per cycle, {pattern} input'][1:]} fC, "
              f"effective {effective} fF")
    assert load["Effective PC capacitance, switching input"] == ["fF", "10.4", "10.1"]
    assert load["Effective PC capacitance, constant input"] == ["fF", "6.42", "6.53"]

    # wiring and junction are the part that does not depend on the data, never added to the charge
    assert load["PC wiring capacitance"] == ["fF", "1.52", "1.53"]
    assert load["NWell junction capacitance"] == ["fF", "0.801", "0.826"]
    assert load["Part that does not depend on the data"] == ["fF", "2.32", "2.36"]
    assert "must not be added" in text
    for stale in ("sum of both", "PC pin capacitance"):
        assert stale not in text, stale
    assert "(cj = 99.77 aF/um2, vj = 0.4547 V, m = 0.5, no sidewall term)" in text
    print("the load section gives both patterns and the part that does not depend on the data")


TYP, SLOW = "typ_3p3V_25C", "slow_3p0V_125C"


@pytest.mark.parametrize("typ_rate, slow_rate, least, corner", [
    ("50.0", "66.7", "50.0", TYP),
    ("66.7", "50.0", "50.0", SLOW),
    ("40.0", "40.0", "40.0", TYP),
])
def test_rate_is_the_least_over_the_corners(tmp_path, typ_rate, slow_rate, least, corner):
    table_text = set_figure(set_figure(TABLE_TEXT, TYP, "max_rate_mhz", typ_rate), SLOW, "max_rate_mhz", slow_rate)
    table, _ = write_inputs(tmp_path / "in", table_text)
    text = written_page(tmp_path, table)
    sentence = (f"The maximum PC rate of ``pfal_buf`` is {least} MHz. It is the least of the rates at the corners "
                f"below and is set at {corner}. This rate holds for the load of the measured figures, one extracted "
                "``pfal_buf`` on the next phase and 2 fF of wiring on each rail.")
    print(f"typ {typ_rate} MHz, slow {slow_rate} MHz: {sentence}")
    assert sentence in text
    assert table_rows(text, "Maximum rate")["Maximum PC rate"] == ["MHz", typ_rate, slow_rate]


# the plot

def case_plot():
    trace = datasheet.read_trace(TRACE, "pfal_buf", pfal.read_corners())
    return datasheet.cycle_figure(trace)


def curves(axes):
    return {line.get_label(): line for line in axes.get_lines() if not line.get_label().startswith("_")}


def test_plot_draws_the_trace_in_two_panels():
    volts, current = case_plot().axes
    samples = np.loadtxt(TRACE, delimiter=",", skiprows=3)
    assert sorted(curves(volts)) == ["PC", "Y", "Y_N"]
    assert sorted(curves(current)) == ["PC current"]
    for axes, name, k in ((volts, "PC", 1), (volts, "Y", 2), (volts, "Y_N", 3), (current, "PC current", 4)):
        line = curves(axes)[name]
        assert list(line.get_xdata()) == list(samples[:, 0])
        assert list(line.get_ydata()) == list(samples[:, k])
        print(f"{name}: {len(samples)} samples, ends at {line.get_ydata()[-1]:g}")
    assert [curves(volts)[name].get_ydata()[-1] for name in ("PC", "Y", "Y_N")] == [0, 0.28, 0]
    assert curves(current)["PC current"].get_ydata()[-1] == -0.12
    assert curves(volts)["PC"].get_linestyle() == "--"
    assert "(V)" in volts.get_ylabel() and "(uA)" in current.get_ylabel()
    assert [text.get_text() for text in volts.figure.legends[0].get_texts()] == ["PC", "Y", "Y_N", "PC current"]


def test_plot_shades_the_ramps_and_names_the_phases():
    volts, current = case_plot().axes
    samples = np.loadtxt(TRACE, delimiter=",", skiprows=3)
    times, pc = samples[:, 0], samples[:, 1]

    # find the ramps from the samples, from the last at 0 V to the first at the top and back
    top = np.flatnonzero(pc == pc.max())
    evaluate = (times[np.flatnonzero(pc > 0)[0] - 1], times[top[0]])
    recover = (times[top[-1]], times[np.flatnonzero((pc == 0) & (times > times[top[-1]]))[0]])
    assert (evaluate, recover) == ((12.5, 37.5), (62.5, 87.5))

    for axes in (volts, current):
        bands = sorted((float(patch.get_x()), float(patch.get_x() + patch.get_width())) for patch in axes.patches)
        print(f"{axes.get_ylabel()}: shaded {bands}")
        assert [time for band in bands for time in band] == pytest.approx([*evaluate, *recover])
    names = [(text.get_text(), float(text.get_position()[0])) for text in volts.texts]
    print(f"phase names at {names}")
    assert [name for name, _ in names] == ["wait", "evaluate", "hold", "recover", "wait"]
    assert [centre for _, centre in names] == pytest.approx([6.25, 25, 50, 75, 93.75])


def test_svg_is_deterministic_and_small(tmp_path):
    out = tmp_path / "out"
    assert run(out=out) == 0
    first = (out / "pfal_buf.svg").read_bytes()
    assert run(out=out) == 0
    assert (out / "pfal_buf.svg").read_bytes() == first
    assert (out / "pfal_buf.rst").read_text().count("written by") == 1
    print(f"two runs gave the same SVG of {len(first)} bytes")

    # a second process gives the same bytes
    argv = [sys.executable, "-m", "edtile.views.datasheet", "--table", str(TABLE), "--traces", str(TRACES),
            "--out", str(out), "--spice", str(ROOT / "cells" / "spice"), "--lef", str(ROOT / "views" / "lef")]
    subprocess.run(argv, cwd=ROOT, check=True, capture_output=True)
    assert (out / "pfal_buf.svg").read_bytes() == first
    print("a second process gave the same SVG")

    lines = first.decode().splitlines()
    assert lines[0].startswith("<?xml ")
    assert lines[1].startswith("<!-- written by build/venv/bin/python -m edtile.views.datasheet (table ")
    assert lines[2] == "<!-- typ_3p3V_25C/pfal_buf/alternating, cycle 4, word 1 -->"
    svg = xml.dom.minidom.parseString(first)
    assert svg.getElementsByTagName("title")[0].firstChild.data == "pfal_buf, one cycle at typ_3p3V_25C"
    assert not svg.getElementsByTagName("dc:date")
    assert len(svg.getElementsByTagName("text")) > 10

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


def test_a_double_hyphen_in_a_note_stops_the_writer(tmp_path, capsys):
    out = tmp_path / "a--b"
    assert run(out=out) == 1
    error = capsys.readouterr().err
    with capsys.disabled():
        print(f"\n{error.strip()}")
    assert "double hyphen" in error
    assert not out.exists()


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
    "table with a rate of 0": (set_figure(TABLE_TEXT, "slow_3p0V_125C", "max_rate_mhz", "0"), None),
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


@pytest.mark.parametrize("fault, found", [("trace with a word for a sample", "'high' is not a number"),
                                          ("trace with a short line", "has 3 fields")])
def test_a_faulty_trace_line_is_named_by_its_number(tmp_path, fault, found, capsys):
    line_number = TRACE_TEXT.splitlines().index("50,3.3,3.3,0,-0.1") + 1
    table, traces = write_inputs(tmp_path / "in", *FAULTS[fault])
    assert run(table, traces, out=tmp_path / "out") == 1
    error = capsys.readouterr().err
    with capsys.disabled():
        print(f"\n{fault} on line {line_number}: {error.strip()}")
    assert f"line {line_number}" in error and found in error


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


# the three newer cells

NEW_TABLE = CASES / "new_cells.csv"
NEW_TABLE_TEXT = NEW_TABLE.read_text()
NEW_CELLS = ("pfal_xor2", "pfal_mux2", "spare_pfal_and2")

# Y of every input word, written out by hand in the order of the inputs
TRUTH = {
    "pfal_xor2": {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0},
    "pfal_mux2": {(0, 0, 0): 0, (0, 0, 1): 0, (0, 1, 0): 0, (0, 1, 1): 1,
                  (1, 0, 0): 1, (1, 0, 1): 0, (1, 1, 0): 1, (1, 1, 1): 1},
    "spare_pfal_and2": {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1},
}


def pin_block(lef, pin):
    start = lef.index(f"  PIN {pin}\n")
    return lef[start:lef.index(f"  END {pin}\n", start) + len(f"  END {pin}\n")]


def stand_in_lef(cell):
    """The LEF of pfal_and2 renamed, with S and S_N for the mux and PC as USE SIGNAL for the spare.

    The pages of these tests take only pins, directions, uses and size from it.
    """
    lef = (ROOT / "views" / "lef" / "pfal_and2.lef").read_text().replace("pfal_and2", cell)
    if cell == "pfal_mux2":
        extra = pin_block(lef, "B").replace(" B\n", " S\n") + pin_block(lef, "B_N").replace(" B_N\n", " S_N\n")
        lef = lef.replace("  PIN PC\n", extra + "  PIN PC\n")
    if cell.startswith("spare_"):
        pc = pin_block(lef, "PC")
        lef = lef.replace(pc, pc.replace("DIRECTION INOUT", "DIRECTION INPUT").replace("USE POWER", "USE SIGNAL"))
    return lef


def new_inputs(folder, table_text=NEW_TABLE_TEXT):
    """The newer cells' table, a trace for each from the pfal_buf case, and their stand-in LEFs."""
    for name in ("traces", "lef"):
        (folder / name).mkdir(parents=True)
    (folder / "cells.csv").write_text(table_text)
    for cell in NEW_CELLS:
        word = {"pfal_mux2": "011"}.get(cell, "11" if cell != "pfal_xor2" else "10")
        (folder / "traces" / f"{cell}_cycle.csv").write_text(replace_line(
            TRACE_TEXT, "# typ_", f"# typ_3p3V_25C/{cell}/vectors, cycle 4, word {word}"))
        (folder / "lef" / f"{cell}.lef").write_text(stand_in_lef(cell))
    return folder


def run_new(folder, out):
    argv = ["--table", str(folder / "cells.csv"), "--traces", str(folder / "traces"), "--out", str(out),
            "--spice", str(ROOT / "cells" / "spice"), "--lef", str(folder / "lef")]
    print(f"running the datasheet writer on {folder / 'cells.csv'}", flush=True)
    return datasheet.main(argv)


@pytest.fixture(scope="module")
def new_pages(tmp_path_factory):
    folder = new_inputs(tmp_path_factory.mktemp("new"))
    out = folder / "out"
    assert run_new(folder, out) == 0
    return {cell: (out / f"{cell}.rst").read_text() for cell in NEW_CELLS}


@pytest.mark.parametrize("cell", NEW_CELLS)
def test_function_table_of_a_new_cell_gives_every_vector(new_pages, cell):
    header, *rows = list_rows(new_pages[cell], "Function")
    inputs = pfal.INPUTS[cell]
    assert header == [rail for name in inputs for rail in (name, f"{name}_N")] + ["Y", "Y_N"]
    assert len(rows) == 2 ** len(inputs)
    found = {}
    for row in rows:
        levels = [int(level) for level in row]
        word = tuple(levels[0:2 * len(inputs):2])
        assert levels[1:2 * len(inputs):2] == [1 - bit for bit in word], word
        assert levels[-1] == 1 - levels[-2], word
        found[word] = levels[-2]
    print(f"{cell}: {found}")
    assert found == TRUTH[cell]


@pytest.mark.parametrize("cell, fragments", [
    ("pfal_xor2", ["is a PFAL XOR gate", "It evaluates Y = A ^ B in dual rail",
                   "the series pairs A, B_N and A_N, B from PC to Y", "gives XNOR"]),
    ("pfal_mux2", ["is a PFAL multiplexer", "It evaluates Y = S ? B : A in dual rail",
                   "the select next to PC in every pair", "true rail of input S"]),
    ("spare_pfal_and2", ["is a PFAL spare AND gate", "It evaluates Y = A & B in dual rail",
                         "spare for metal-only changes", "sits idle, with its inputs and its PC pin on the LO net",
                         "NWell island of their own", "USE SIGNAL", "no load on the spare's PC",
                         "and the LO net of a tie cell while it sits idle"]),
])
def test_page_of_a_new_cell_names_its_kind_network_and_use(new_pages, cell, fragments):
    text = new_pages[cell]
    for fragment in fragments:
        assert fragment in text, fragment
    print(f"{cell}: {len(fragments)} fragments found")
    assert ("sits idle" in text) == cell.startswith("spare_")


def test_spare_gives_pc_as_a_signal_pin(new_pages):
    ports = table_rows(new_pages["spare_pfal_and2"], "Ports")
    print(ports["PC"])
    assert ports["PC"][:2] == ["INPUT", "SIGNAL"]
    assert table_rows(new_pages["pfal_xor2"], "Ports")["PC"][:2] == ["INOUT", "POWER"]


@pytest.mark.parametrize("cell", NEW_CELLS)
def test_page_of_a_new_cell_holds_every_figure_of_its_rows(new_pages, cell):
    text = new_pages[cell]
    rows = [row for row in pfal.read_table(NEW_TABLE)[0] if row["cell"] == cell]
    assert len(rows) == 2
    for row in rows:
        for column in pfal.COLUMNS:
            if row[column] and column not in ("cell", "pattern"):
                assert f"- {row[column]}\n" in text, f"{row['corner']} {column} = {row[column]} is not on the page"
    capacitance = table_rows(text, "Input capacitance")
    print(f"{cell}: input capacitance {capacitance}")
    rails = [rail for name in pfal.INPUTS[cell] for rail in (name, f"{name}_N")]
    assert sorted(set(capacitance) - {"Pin"}) == sorted(rails)


def test_mux_page_names_its_rate_sequence_and_runs(new_pages):
    text = new_pages["pfal_mux2"]
    assert "``build/char/typ_3p3V_25C/pfal_mux2/transitions_t20ns``" in text
    assert "every input word follows a word of each output level once" in text
    assert table_rows(text, "Maximum rate")["Word sequence below T"] == ["", "transitions", "transitions"]
    assert "``build/char/typ_3p3V_25C/pfal_xor2/vectors_t20ns``" in new_pages["pfal_xor2"]
    print("the mux names its transitions runs, the xor its vectors runs")


NEW_FAULTS = {
    "mux at one corner only": (replace_line(NEW_TABLE_TEXT, "pfal_mux2,slow", ""), "pfal_mux2 has no row at slow"),
    "spare twice at one corner": (NEW_TABLE_TEXT.replace("spare_pfal_and2,slow_3p0V_125C,ss,3.00,125,",
                                                         "spare_pfal_and2,typ_3p3V_25C,tt,3.30,25.0,"),
                                  "spare_pfal_and2 has two rows at typ_3p3V_25C"),
    "mux with a word for cin_s_ff": (set_figure(NEW_TABLE_TEXT, "typ_3p3V_25C", "cin_s_ff", "big", cell="pfal_mux2"),
                                     "cin_s_ff: 'big' is not a number"),
    "mux without cin_s_n_ff": (set_figure(NEW_TABLE_TEXT, "slow_3p0V_125C", "cin_s_n_ff", "", cell="pfal_mux2"),
                               "cin_s_n_ff: '' is not a number"),
    "xor with a select pin": (set_figure(NEW_TABLE_TEXT, "typ_3p3V_25C", "cin_s_ff", "1.00", cell="pfal_xor2"),
                              "cin_s_ff is given, but pfal_xor2 has no such pin"),
    "unknown rate sequence": (set_figure(NEW_TABLE_TEXT, "typ_3p3V_25C", "rate_pattern", "random", cell="pfal_mux2"),
                              "unknown input pattern 'random' in rate_pattern"),
    "short spare row": (replace_line(NEW_TABLE_TEXT, "spare_pfal_and2,slow", "spare_pfal_and2,slow_3p0V_125C,ss"),
                        "does not have the table's"),
    "no well note of the spare": (replace_line(NEW_TABLE_TEXT, "# spare_pfal_and2: NWell", "# no well"),
                                  "spare_pfal_and2: no note gives its NWell"),
}


@pytest.mark.parametrize("fault", NEW_FAULTS)
def test_a_missing_or_garbled_new_row_stops_and_writes_nothing(tmp_path, fault, capsys):
    table_text, message = NEW_FAULTS[fault]
    folder = new_inputs(tmp_path / "in", table_text)
    out = tmp_path / "out"
    assert run_new(folder, out) == 1
    error = capsys.readouterr().err
    with capsys.disabled():
        print(f"\n{fault}: {error.strip()}")
    assert error.startswith("error: ") and message in error
    assert not out.exists()
