"""Characterisation command failures"""

import os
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
