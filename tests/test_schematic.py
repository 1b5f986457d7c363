"""Tests of the schematic reader"""

from pathlib import Path

import pytest

from edtile.schematic import SchematicError, load, read, value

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


@pytest.mark.parametrize("text, number", [
    ("2", 2.0), ("2t", 2e12), ("2g", 2e9), ("2meg", 2e6), ("2k", 2e3), ("2K", 2e3), ("2m", 2e-3),
    ("2u", 2e-6), ("2um", 2e-6), ("2n", 2e-9), ("2p", 2e-12), ("2f", 2e-15), (".5k", 500.0),
    ("1.5e-6", 1.5e-6), ("1e1k", 1e4),
])
def test_suffixes_scale_the_number(text, number):
    read_value = value(text, "made-up")
    print(f"{text} reads as {read_value:g}")
    assert read_value == pytest.approx(number, rel=1e-12, abs=0)


def test_a_subcircuit_with_one_port_reads():
    single = read(CASES / "one_port.spice")
    assert single.ports == ("VSS",)
    assert [device.name for device in single.devices] == ["XN1"]
    assert single.devices[0].w == pytest.approx(1.0)


def test_a_subcircuit_without_a_name_fails_clearly():
    with pytest.raises(SchematicError, match="without a name") as failure:
        read(CASES / "no_name.spice")
    assert "no_name.spice:2" in str(failure.value)


@pytest.mark.parametrize("text", ["k", "", "2.5.3", "2 k", "--2"])
def test_garbled_numbers_fail(text):
    with pytest.raises(SchematicError, match="is not a number"):
        value(text, "made-up")
