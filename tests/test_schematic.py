"""Tests of the schematic reader"""

from pathlib import Path

import pytest

from edtile.schematic import SchematicError, load, read

CASES = Path(__file__).parent / "cases" / "schematic"


def test_reads_ports_and_sizes():
    good = read(CASES / "good.spice")
    assert good.ports == ("A", "Y", "PC", "VDD", "VSS")
    assert [device.name for device in good.devices] == ["XP1", "XN1"]
    pmos, nmos = good.devices
    assert (pmos.drain, pmos.gate, pmos.source, pmos.bulk, pmos.kind) == ("Y", "A", "PC", "PC", "pmos")
    assert pmos.w == pytest.approx(0.6) and pmos.l == pytest.approx(0.45)
    assert nmos.w == pytest.approx(1.5) and nmos.l == pytest.approx(0.45) and nmos.kind == "nmos"


def test_reads_a_named_subcircuit():
    other = read(CASES / "good.spice", "other")
    assert other.ports == ("X", "Y") and other.devices[0].w == pytest.approx(9.0)


def test_reads_every_project_schematic():
    for name in ("pfal_buf", "pfal_and2", "tap", "tie", "fill"):
        cell = load(name)
        assert cell.name == name and "VDD" in cell.ports and "VSS" in cell.ports


@pytest.mark.parametrize("case, words", [
    ("no_width", "has no w"),
    ("garbled", "cannot read 'R1"),
    ("bad_number", "'wide' is not a number"),
    ("bad_model", "sg13_lv_nmos"),
    ("unterminated", "has no .ends"),
])
def test_garbled_input_fails_clearly(case, words):
    with pytest.raises(SchematicError, match=words) as failure:
        read(CASES / f"{case}.spice")
    assert f"{case}.spice" in str(failure.value)


def test_missing_file_fails_clearly(tmp_path):
    with pytest.raises(SchematicError, match="nocell.spice does not exist"):
        load("nocell", tmp_path)


def test_missing_subcircuit_fails_clearly():
    with pytest.raises(SchematicError, match="holds no .subckt absent"):
        read(CASES / "good.spice", "absent")
