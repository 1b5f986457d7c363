"""ngspice runner tests"""

import os
import re

import numpy as np
import pytest

from edtile.characterise import measure, ngspice
from edtile.studies import schematic

DECK = "* fake run\n.end\n"

# a stand-in for ngspice -b deck.cir -o deck.log, run in the deck's folder
FAKE = """#!/bin/sh
echo "$@" > arguments.txt
printf '%s\\n' "{log}" > "$4"
printf '%s\\n' "{stdout}"
printf '{waves}' > waves.txt
exit {status}
"""


def fake_ngspice(folder, log="Circuit: fake", stdout="done", waves="time v(x)\\n0 1\\n", status=0):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ngspice"
    path.write_text(FAKE.format(log=log, stdout=stdout, waves=waves, status=status))
    path.chmod(0o755)
    return str(path)


def test_a_clean_fake_run_returns_its_output(tmp_path):
    program = fake_ngspice(tmp_path / "bin")
    [path] = ngspice.run(tmp_path / "run", DECK, ngspice=program)
    print("fake run wrote", path.read_text().strip())
    assert path == tmp_path / "run" / "waves.txt"
    assert (tmp_path / "run" / "arguments.txt").read_text().split() == ["-b", "deck.cir", "-o", "deck.log"]
    assert (tmp_path / "run" / ".spiceinit").is_file()


@pytest.mark.parametrize("where", ["log", "stdout"])
def test_an_error_line_fails_a_run_that_exits_with_zero(tmp_path, where):
    program = fake_ngspice(tmp_path / "bin", **{where: "Error: unknown subckt nosuchcell"})
    deck = tmp_path / "run" / "deck.cir"
    with pytest.raises(ngspice.SimulationError, match=re.escape(str(deck))) as failure:
        ngspice.run(tmp_path / "run", DECK, ngspice=program)
    print(failure.value)
    assert "exited with 0" in str(failure.value) and "unknown subckt nosuchcell" in str(failure.value)


def test_an_error_exit_fails_a_run_with_a_clean_log(tmp_path):
    program = fake_ngspice(tmp_path / "bin", stdout="the last words", status=1)
    with pytest.raises(ngspice.SimulationError, match="exited with 1: the last words") as failure:
        ngspice.run(tmp_path / "run", DECK, ngspice=program)
    assert str(tmp_path / "run" / "deck.cir") in str(failure.value)


def test_an_empty_output_fails(tmp_path):
    program = fake_ngspice(tmp_path / "bin", waves="")
    deck = tmp_path / "run" / "deck.cir"
    with pytest.raises(ngspice.SimulationError, match=re.escape(str(deck))) as failure:
        ngspice.run(tmp_path / "run", DECK, ngspice=program)
    print(failure.value)
    assert "wrote no waves.txt" in str(failure.value)


def test_a_missing_output_fails(tmp_path):
    program = fake_ngspice(tmp_path / "bin")
    deck = tmp_path / "run" / "deck.cir"
    with pytest.raises(ngspice.SimulationError, match=re.escape(str(deck))) as failure:
        ngspice.run(tmp_path / "run", DECK, outputs=("waves.txt", "other.txt"), ngspice=program)
    assert "wrote no other.txt" in str(failure.value)


def test_an_earlier_output_is_not_taken_for_a_new_one(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "other.txt").write_text("time v(x)\n0 1\n")
    program = fake_ngspice(tmp_path / "bin")
    with pytest.raises(ngspice.SimulationError, match="wrote no other.txt"):
        ngspice.run(tmp_path / "run", DECK, outputs=("other.txt",), ngspice=program)


def test_ngspice_missing_from_path_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    deck = tmp_path / "run" / "deck.cir"
    with pytest.raises(ngspice.SimulationError, match=re.escape(str(deck))) as failure:
        ngspice.run(tmp_path / "run", DECK)
    print(failure.value)
    assert "ngspice is not on PATH" in str(failure.value)


def test_a_fake_first_on_path_is_the_one_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", waves="")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ngspice.SimulationError, match="wrote no waves.txt"):
        ngspice.run(tmp_path / "run", DECK)


# the NMOS threshold in ngspice

@pytest.mark.parametrize("corner_name", sorted(schematic.read_corners()))
def test_threshold_of_the_committed_latch(tmp_path, corner_name):
    corner = schematic.read_corners()[corner_name]
    latch = schematic.read_subckt(schematic.CELLS / "pfal_buf.spice")
    deck, squares = schematic.threshold_deck(corner, latch)
    [path] = ngspice.run(tmp_path, deck)
    sweep = measure.read_waveforms(path)
    current = schematic.THRESHOLD_CURRENT_PER_SQUARE * squares
    found = measure.threshold_voltage(sweep, "i(vd)", current)
    print(f"{corner_name}: NMOS threshold {found:.4f} V at {current * 1e9:.1f} nA")

    # ngspice gives i(vd) negative; read the gate voltage off the log of its magnitude
    amps = sweep["i(vd)"]
    assert np.all(amps[1:] < 0) and np.all(np.diff(-amps[1:]) > 0)
    assert found == pytest.approx(np.interp(np.log(current), np.log(-amps[1:]), sweep.time[1:]), abs=2e-3)


# figures printed as name = number

def test_figures_are_read_by_name(tmp_path):
    path = tmp_path / "deck.log"
    path.write_text("Circuit: figures\nLow = 1.5e-03\nerrors = 0\nlow = 2.5e-03\nNote: done\n")
    figures = ngspice.read_figures(path, ["low", "errors"])
    print(figures)
    assert figures == {"low": 2.5e-3, "errors": 0.0}


@pytest.mark.parametrize("text, message", [
    (None, "wrote no figures"),
    ("low = 1.5e-03\nresidue = nan-ish\n", "garbled figure 'residue = nan-ish'"),
    ("low = 1.5e-03\n", "no value for errors"),
])
def test_missing_or_garbled_figures_fail(tmp_path, text, message):
    path = tmp_path / "deck.log"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ngspice.SimulationError, match=message) as failure:
        ngspice.read_figures(path, ["low", "errors"])
    assert str(path) in str(failure.value)
