"""Characterisation command failures"""

import os
import re
import shutil

import pytest

from edtile.characterise import pfal

BUILT = pfal.ROOT / "build"

# a stand-in for ngspice that fails every deck
FAILING = """#!/bin/sh
echo "Error: unknown subckt pfal_buf" > "$4"
exit 1
"""

# a stand-in for ngspice that writes a waveform file that cannot be read
GARBLED = """#!/bin/sh
echo "Circuit: fake" > "$4"
printf 'time v(pc1)\\n0 0\\n1e-9 oops\\n' > waves.txt
exit 0
"""


@pytest.fixture
def inputs(tmp_path):
    """Copies of the built netlists and layouts of the characterised cells."""
    for folder, suffix in (("extracted", "spice"), ("gds", "gds")):
        (tmp_path / folder).mkdir()
        for cell in (*pfal.CELLS, pfal.LOAD_CELL):
            source = BUILT / folder / f"{cell}.{suffix}"
            if not source.is_file():
                pytest.fail(f"{source} is missing: run make extract first")
            shutil.copyfile(source, tmp_path / folder / f"{cell}.{suffix}")
    return tmp_path


def arguments(folder):
    return ["--extracted", str(folder / "extracted"), "--gds", str(folder / "gds"), "--out", str(folder / "char"),
            "--table", str(folder / "tables" / "pfal_cells.csv"), "--jobs", "2"]


def fake_ngspice(folder, script, monkeypatch):
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    program = bin_folder / "ngspice"
    program.write_text(script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")


def stale_table(folder):
    table = folder / "tables" / "pfal_cells.csv"
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text("an older table\n")
    return table


def test_a_missing_netlist_stops_without_a_table(inputs, capsys):
    (inputs / "extracted" / "pfal_and2.spice").unlink()
    table = stale_table(inputs)
    assert pfal.main(arguments(inputs)) == 1
    error = capsys.readouterr().err
    print(error)
    assert "pfal_and2.spice" in error and "missing" in error
    assert not table.exists()


def test_a_failed_ngspice_run_stops_with_the_deck_path(inputs, capsys, monkeypatch):
    fake_ngspice(inputs, FAILING, monkeypatch)
    table = stale_table(inputs)
    assert pfal.main(arguments(inputs)) == 1
    error = capsys.readouterr().err
    print(error)
    assert "deck.cir" in error and str(inputs / "char") in error and "unknown subckt" in error
    assert not table.exists()


def test_an_unreadable_output_stops_with_the_deck_path(inputs, capsys, monkeypatch):
    fake_ngspice(inputs, GARBLED, monkeypatch)
    assert pfal.main(arguments(inputs)) == 1
    error = capsys.readouterr().err
    print(error)
    assert "deck.cir" in error and "not numeric" in error
    assert not (inputs / "tables" / "pfal_cells.csv").exists()


def test_a_garbled_netlist_stops(inputs, capsys):
    path = inputs / "extracted" / "pfal_buf.spice"
    path.write_text(path.read_text().replace("Cw0 A PC 8.937e-17", "Cw0 A PC lots"))
    assert pfal.main(arguments(inputs)) == 1
    error = capsys.readouterr().err
    print(error)
    assert "not a capacitor" in error


# whole runs with a stand-in for ngspice and for the measurement

# a stand-in for ngspice that writes waveforms a trace can be read from
WRITING = """#!/bin/sh
echo "Circuit: fake" > "$4"
printf 'time v(pc1) i(vpc1) v(y) v(y_n)\\n0 0 0 0 0\\n1e-05 3.3 -1e-06 3.3 0\\n' > waves.txt
exit 0
"""

# shortest period in ns that each process meets, as the extracted cells do
SHORTEST_MET = {"tt": 20, "ss": 15}
ALL_PERIODS = (100, 50, 40, 30, 20, 15, 10, 7, 5, 3, 2)
LABEL = re.compile(r"(\w+)/(\w+)/(\w+?)(?:_t([\d.]+)ns)?")


class Figures:
    """Figures of made-up runs: a run misses the swing below the shortest period its cell and process meet.

    shortest maps a process or (cell, process) to that period in ns; scale multiplies the energies of a cell.
    """

    def __init__(self, shortest=None, scale=None):
        self.shortest = {**SHORTEST_MET, **(shortest or {})}
        self.scale = scale or {}
        self.labels = []

    def __call__(self, case, waves):
        self.labels.append(case.label)
        period = case.period * 1e9
        shortest = self.shortest.get((case.cell, case.corner.process), self.shortest[case.corner.process])
        offset = 0.1 * pfal.CELLS.index(case.cell) + 0.01 * (case.corner.process == "ss")
        scale = self.scale.get(case.cell, 1.0)
        figures = {
            "amplitude_v": case.corner.vdd, "wrong_words": 0, "highest_low_v": 0.1 + offset / 4,
            "lowest_high_fraction": 0.99, "residue_v": 0.6 if period < shortest - 1e-9 else 0.3 + offset / 4,
            "peak_pc_ua": 2.1 + offset, "rms_pc_ua": 0.9 + offset, "energy_pc_fj": (1.6 + offset) * scale,
            "energy_vdd_fj": 0.0, "energy_vdd_instant_fj": 3.1 + offset, "energy_inputs_fj": -6.8 - offset,
            "energy_outputs_fj": 6.5 + offset, "heat_fj": 1.3 + offset, "pc_charge_fc": 35.3 + offset,
            "latency_ns": 0.0374 + offset,
        }
        for name in case.inputs:
            figures[f"cin_{name.lower()}_ff"] = 1.41 + offset
            figures[f"cin_{name.lower()}_n_ff"] = 1.45 + offset
        return figures


@pytest.fixture
def faked(inputs, monkeypatch):
    """Inputs with the stand-ins for ngspice and the measurement; returns a function that sets the figures."""
    fake_ngspice(inputs, WRITING, monkeypatch)

    def use(figures):
        monkeypatch.setattr(pfal, "measure_run", figures)
        return figures

    return use


def run(folder, out="char", cells=None):
    """Run main into its own folder of runs; returns the exit status and the table's text or None."""
    argv = arguments(folder)
    argv[argv.index("--out") + 1] = str(folder / out)
    if cells:
        argv += ["--cells", *cells]
    print("running", " ".join(argv[argv.index("--out"):]), flush=True)
    status = pfal.main(argv)
    table = folder / "tables" / "pfal_cells.csv"
    return status, table.read_text() if table.exists() else None


def decks_run(folder):
    """Periods in ns of the switching runs found in a folder of runs, by corner and cell, and every label."""
    labels = sorted(str(path.parent.relative_to(folder)) for path in folder.glob("**/deck.cir"))
    periods = {}
    for label in labels:
        corner, cell, pattern, period = LABEL.fullmatch(label).groups()
        if pattern != "constant":
            periods.setdefault((corner, cell), []).append(float(period) if period else 100.0)
    return {key: sorted(values, reverse=True) for key, values in periods.items()}, labels


def table_rows(text, folder):
    path = folder / "read.csv"
    path.write_text(text)
    return pfal.read_table(path)


def test_rate_search_stops_at_the_first_miss(faked, inputs):
    figures = faked(Figures())
    status, text = run(inputs)
    assert status == 0
    periods, labels = decks_run(inputs / "char")
    print(periods)

    # every period down to the first miss runs, and none after it
    for (corner, cell), run_periods in periods.items():
        first_miss = 15 if corner.startswith("typ") else 10
        assert run_periods == [period for period in ALL_PERIODS if period >= first_miss], (corner, cell)
    cells = len(pfal.CELLS)
    assert len(periods) == 2 * cells
    assert len(labels) == 4 * cells + 5 * cells + 6 * cells == len(figures.labels)

    # the mux runs its shorter sequence below the main period, and the main run at it
    mux = [label for label in labels if "/pfal_mux2/" in label]
    print(mux)
    assert all(label.endswith(("/vectors", "/constant")) or "/transitions_t" in label for label in mux)
    assert not [label for label in labels if "/transitions" in label and "/pfal_mux2/" not in label]

    rows, _ = table_rows(text, inputs)
    for row in rows:
        print(row["cell"], row["corner"], row["max_rate_mhz"], row["rate_period_ns"], row["first_miss_ns"])
        expected = ("50.0", "20.0", "15.0") if row["corner"].startswith("typ") else ("66.7", "15.0", "10.0")
        assert (row["max_rate_mhz"], row["rate_period_ns"], row["first_miss_ns"]) == expected
        assert row["rate_limit"] == "residue 0.600 V is above 0.50 V"


def test_a_miss_at_the_longest_period_fails(faked, inputs, capsys):
    faked(Figures({("pfal_and2", "ss"): 200}))
    table = stale_table(inputs)
    assert pfal.main(arguments(inputs)) == 1
    error = capsys.readouterr().err
    print(error)
    assert "pfal_and2 at slow_3p0V_125C: the cell misses the swing at the longest period, 100 ns: residue" in error
    assert not table.exists()

    # no rate search went on past the first round
    periods, labels = decks_run(inputs / "char")
    print(labels)
    assert len(labels) == 4 * len(pfal.CELLS) and all(values == [100.0] for values in periods.values())


def test_rate_note_lists_the_periods_the_search_runs(faked, inputs):
    faked(Figures({"tt": 0, "ss": 0}))
    status, text = run(inputs)
    assert status == 0
    rows, notes = table_rows(text, inputs)
    periods, _ = decks_run(inputs / "char")

    # the note parses back to the periods that every search ran, none missing
    [note] = [note for note in notes if note.startswith("max_rate_mhz:")]
    print(note)
    listed = [float(period) for period in re.search(r"shortest period of ([\d. ]+) ns", note)[1].split()]
    assert "stops at the first that misses" in note
    assert all(values == listed for values in periods.values()) and len(periods) == 2 * len(pfal.CELLS)
    assert listed == list(ALL_PERIODS)
    assert [float(period) for period in pfal.search_periods()] == listed
    assert {(row["max_rate_mhz"], row["rate_period_ns"], row["first_miss_ns"], row["rate_limit"])
            for row in rows} == {("500", "2.00", "", "none in the search")}


def every_cell(rate, corner, **others):
    return {cell: others.get(cell, (rate, corner)) for cell in pfal.CELLS}


@pytest.mark.parametrize("shortest, rates", [
    ({"tt": 20, "ss": 15}, every_cell("50.0", "typ_3p3V_25C")),
    ({"tt": 15, "ss": 20}, every_cell("50.0", "slow_3p0V_125C")),
    ({("pfal_and2", "ss"): 30, ("pfal_mux2", "tt"): 40},
     every_cell("50.0", "typ_3p3V_25C", pfal_and2=("33.3", "slow_3p0V_125C"), pfal_mux2=("25.0", "typ_3p3V_25C"))),
])
def test_library_rate_notes_follow_the_rows(faked, inputs, shortest, rates):
    faked(Figures(shortest))
    status, text = run(inputs)
    assert status == 0
    rows, notes = table_rows(text, inputs)
    found = {}
    for note in notes:
        match = pfal.LIBRARY_RATE_NOTE.fullmatch(note)
        if match:
            print(note)
            found[match[1]] = (match[2], match[3])
    assert found == rates
    for cell, (rate, corner) in found.items():
        assert pfal.library_rate([row for row in rows if row["cell"] == cell]) == (float(rate), corner)


def test_one_cell_run_gives_the_full_table(faked, inputs):
    faked(Figures())
    status, full = run(inputs)
    assert status == 0
    status, one = run(inputs, out="one", cells=["pfal_buf"])
    assert status == 0
    assert one == full

    # only the cell's own decks and trace
    periods, labels = decks_run(inputs / "one")
    print(labels)
    assert {cell for _, cell in periods} == {"pfal_buf"} and all("pfal_and2" not in label for label in labels)
    assert sorted(path.name for path in (inputs / "one" / "traces").iterdir()) == ["pfal_buf_cycle.csv"]


def test_one_cell_run_changes_only_that_cells_rows(faked, inputs):
    faked(Figures())
    status, full = run(inputs)
    assert status == 0
    faked(Figures(scale={"pfal_buf": 2.0}))
    status, one = run(inputs, out="one", cells=["pfal_buf"])
    assert status == 0
    changed = [(before, after) for before, after in zip(full.splitlines(), one.splitlines()) if before != after]
    for before, after in changed:
        print(f"- {before}\n+ {after}")
    assert len(full.splitlines()) == len(one.splitlines())
    assert len(changed) == 2 and all(before.startswith("pfal_buf,") for before, _ in changed)


def comparisons(notes):
    """The comparison notes by cell and corner."""
    found = {}
    for note in notes:
        match = pfal.COMPARISON_NOTE.fullmatch(note)
        if match:
            found[match[1], match[2]] = note
    return found


def test_comparison_notes_follow_the_rows(faked, inputs):
    faked(Figures(scale={"pfal_xor2": 2.0, "spare_pfal_and2": 0.5}))
    status, text = run(inputs)
    assert status == 0
    rows, notes = table_rows(text, inputs)
    found = comparisons(notes)
    for note in found.values():
        print(note)
    assert sorted(found) == sorted((cell, corner) for cell in pfal.COMPARED_CELLS
                                   for corner in ("typ_3p3V_25C", "slow_3p0V_125C"))

    # each note gives the table's own figures of both rows and their ratio
    for (cell, corner), note in found.items():
        row = next(row for row in rows if row["cell"] == cell and row["corner"] == corner)
        reference = next(row for row in rows if row["cell"] == "pfal_and2" and row["corner"] == corner)
        for column, unit in pfal.COMPARED_COLUMNS:
            ratio = pfal.significant(float(row[column]) / float(reference[column]))
            assert f"{column} {row[column]} {unit} against {reference[column]} {unit} ({ratio} times)" in note
        assert note.endswith(f"from the runs {corner}/{cell}/{row['pattern']} and {corner}/pfal_and2/vectors")
    assert "energy_pc_fj 3.60 fJ against 1.70 fJ (2.12 times)" in found["pfal_xor2", "typ_3p3V_25C"]
    assert "energy_pc_fj 1.00 fJ against 1.70 fJ (0.588 times)" in found["spare_pfal_and2", "typ_3p3V_25C"]


def test_one_cell_run_of_the_reference_renews_the_comparison_notes(faked, inputs):
    faked(Figures())
    status, full = run(inputs)
    assert status == 0
    faked(Figures(scale={"pfal_and2": 2.0}))
    status, one = run(inputs, out="one", cells=["pfal_and2"])
    assert status == 0
    before, after = (comparisons(table_rows(text, inputs)[1]) for text in (full, one))
    print(before["pfal_mux2", "typ_3p3V_25C"])
    print(after["pfal_mux2", "typ_3p3V_25C"])
    assert "energy_pc_fj 1.90 fJ against 1.70 fJ (1.12 times)" in before["pfal_mux2", "typ_3p3V_25C"]
    assert "energy_pc_fj 1.90 fJ against 3.40 fJ (0.559 times)" in after["pfal_mux2", "typ_3p3V_25C"]


def corrupt(text, kind):
    """A full table's text changed in one way that a one-cell run must refuse."""
    lines = text.splitlines(keepends=True)
    rows = [k for k, line in enumerate(lines) if line.startswith("pfal_")]
    header = rows[0] - 1
    and2_slow = [k for k in rows if lines[k].startswith("pfal_and2,slow")][0]
    if kind == "columns":
        lines[header] = lines[header].replace(",pc_well_ff", "")
    elif kind == "cut row":
        lines[and2_slow] = lines[and2_slow].rsplit(",", 2)[0] + "\n"
    elif kind == "no row":
        del lines[and2_slow]
    elif kind == "two rows":
        lines.insert(and2_slow, lines[and2_slow])
    elif kind == "number":
        fields = lines[and2_slow].split(",")
        fields[pfal.COLUMNS.index("energy_pc_fj")] = "1.6.1"
        lines[and2_slow] = ",".join(fields)
    elif kind == "corner":
        lines[and2_slow] = lines[and2_slow].replace("slow_3p0V_125C", "nokit_3p0V_125C")
    elif kind == "supply":
        lines[and2_slow] = lines[and2_slow].replace(",ss,3.00,", ",ss,3.30,")
    elif kind == "notes":
        lines = [line.replace("2 fF of wiring", "1 fF of wiring") for line in lines]
    return "".join(lines)


@pytest.mark.parametrize("kind, message", [
    ("missing", "table is missing"),
    ("binary", "not readable as the table"),
    ("columns", "columns are not the table's"),
    ("cut row", "does not have the table's"),
    ("no row", "no row of pfal_and2 at slow_3p0V_125C"),
    ("two rows", "a second row of that cell and corner"),
    ("number", "energy_pc_fj is not a number: '1.6.1'"),
    ("corner", "not a corner of this run"),
    ("supply", "this run's corner gives another vdd_v"),
    ("notes", "its notes are not those of this run"),
])
def test_one_cell_run_refuses_a_missing_or_garbled_old_table(faked, inputs, capsys, kind, message):
    faked(Figures())
    status, full = run(inputs)
    assert status == 0
    table = inputs / "tables" / "pfal_cells.csv"
    if kind == "missing":
        table.unlink()
    elif kind == "binary":
        table.write_bytes(b"\xff\xfe\x00garbage")
    else:
        table.write_text(corrupt(full, kind))
    capsys.readouterr()

    status, text = run(inputs, out="one", cells=["pfal_buf"])
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and message in error and str(table) in error
    assert text is None and not table.exists()
    assert not (inputs / "one").exists() or not list((inputs / "one").glob("**/deck.cir"))


def test_an_unknown_cell_is_refused(inputs, capsys):
    with pytest.raises(SystemExit) as exit_status:
        pfal.main(arguments(inputs) + ["--cells", "nokit_inv"])
    error = capsys.readouterr().err
    print(error)
    assert exit_status.value.code == 2 and "invalid choice" in error
