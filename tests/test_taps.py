"""Tap check tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from edtile.template import PAL3V3
from edtile.tile import taps

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "taps"
LEFS = [CASES / "cells.lef", CASES / "site.lef"]


def read(name):
    print(f"reading {name}")
    return taps.read_placement(CASES / name, LEFS)


def run(name):
    findings = taps.check(read(name), PAL3V3)
    for finding in findings:
        print(finding)
    return findings


def about(findings, subject):
    return [str(finding) for finding in findings if finding.subject == subject]


def test_clean_rows_pass():
    placement = read("clean.def")
    lines = []
    findings = taps.check(placement, PAL3V3, report=lines.append)
    print("\n".join(lines))
    assert findings == []
    assert len(placement.instances) == 12
    assert lines == [
        "row0 y 1.68 um: 4 cells from x 3.84 to 22.08 um, taps tap_r0_0 tap_r0_1, widest tap pitch 16.32 um",
        "row1 y 8.4 um: 8 cells from x 3.84 to 22.08 um, taps tap_r1_0 tap_r1_1, widest tap pitch 16.32 um",
    ]


def test_positions_and_orientations_are_read():
    placement = read("orients.def")
    found = [(instance.name, instance.x, instance.y, instance.orient) for instance in placement.instances]
    orients = ["N", "S", "E", "W", "FN", "FS", "FE", "FW"]
    assert sorted(found) == sorted((f"buf_{orient}", k * 10080, k * 480, orient) for k, orient in enumerate(orients))
    assert placement.dbu == 0.001


def test_units_of_4000_are_read():
    # the old reader refused DEF units outside its own list; KLayout's reader scales any
    clean = read("clean.def")
    fine = read("units_4000.def")
    assert fine.instances == clean.instances
    assert taps.check(fine, PAL3V3) == []


def test_vias_of_the_nets_are_not_read_as_components():
    placement = read("vias.def")
    assert placement.instances == read("clean.def").instances
    assert taps.check(placement, PAL3V3) == []


def test_order_of_the_components_does_not_matter():
    for name in ("clean.def", "ends.def", "pitch.def", "stray.def"):
        placement = read(name)
        forward = taps.check(placement, PAL3V3)
        placement.instances.reverse()
        assert sorted(map(str, taps.check(placement, PAL3V3))) == sorted(map(str, forward))


def test_taps_30_apart_pass_and_30_48_apart_fail():
    findings = run("pitch.def")
    assert [str(finding) for finding in findings] == [
        "row1: taps tap_r1_0 and tap_r1_1 are 30.48 um apart, over 30 um"]


def test_row_starting_without_a_tap_fails():
    findings = run("ends.def")
    assert about(findings, "row0") == ["row0: no tap at its start, the first cell is fill_r0_0 (fill) at x 0 um"]


def test_row_ending_without_a_tap_fails():
    findings = run("ends.def")
    assert about(findings, "row1") == ["row1: no tap at its end, the last cell is fill_r1_0 (fill) ending at x 24 um"]


def test_row_without_taps_fails_at_both_ends():
    findings = run("ends.def")
    assert about(findings, "row3") == [
        "row3: no tap at its start, the first cell is fill_r3_0 (fill) at x 0 um",
        "row3: no tap at its end, the last cell is c_r3 (pfal_buf) ending at x 20.16 um",
    ]


@pytest.mark.xfail(strict=True, reason="KLayout's DEF reader does not read ROW statements, so a row's ends are its "
                                       "outermost cells and a row that stops short of its ROW's end is not seen")
def test_row_stopping_short_of_its_end_fails():
    findings = run("ends.def")
    assert about(findings, "row2")


@pytest.mark.xfail(strict=True, reason="KLayout's DEF reader does not read ROW statements, so a row's ends are its "
                                       "outermost cells and a row that starts one site in is not seen")
def test_row_starting_one_site_in_fails():
    findings = run("ends.def")
    assert about(findings, "row4")


def test_ends_case_finds_only_its_rows():
    findings = run("ends.def")
    assert sorted(finding.subject for finding in findings) == ["row0", "row1", "row3", "row3"]


def test_empty_row_between_rows_fails():
    findings = run("empty_row.def")
    assert [str(finding) for finding in findings] == ["row1: no cell at y 6.72 um, so no tap"]


def test_cells_off_the_rows_and_overlaps_fail():
    findings = run("stray.def")
    assert about(findings, "stray_y") == [
        "stray_y (pfal_buf) at x 1.92 y 3 um sits in no row, the rows lie 6.72 um apart from y 0 um"]
    assert about(findings, "stray_orient") == ["stray_orient (pfal_buf) is N in row1, which takes FS or S"]
    assert about(findings, "a2") == ["a1 (pfal_and2) and a2 (pfal_and2) overlap by 0.48 um in row0"]
    assert about(findings, "tap_r1_1") == ["stray_end (pfal_buf) and tap_r1_1 (tap) overlap by 1.92 um in row1"]
    assert about(findings, "row1") == [
        "row1: no tap at its end, the last cell is stray_end (pfal_buf) ending at x 25.44 um"]
    assert len(findings) == 5


@pytest.mark.parametrize("name, lefs, message", [
    ("missing.def", LEFS, "missing.def: cannot read: no such file"),
    ("garbled.def", LEFS, "garbled.def: cannot read the DEF: Not a floating-point value: ) (line=10"),
    ("no_dash.def", LEFS, "no_dash.def: cannot read the DEF: Expected token: END (line=10"),
    ("not_def.def", LEFS, "not_def.def: no placed component"),
    ("no_components.def", LEFS, "no_components.def: no placed component"),
    ("twice.def", LEFS, "twice.def: component fill_r1_0 appears twice"),
    ("unknown_macro.def", LEFS, "unknown_macro.def: no LEF gives macro pfal_or2 of component s2_and"),
    ("clean.def", [CASES / "site.lef"], "clean.def: no LEF gives macro "),
    ("clean.def", [*LEFS, CASES / "missing.lef"], "missing.lef: cannot read: no such file"),
    ("clean.def", [CASES / "site.lef", CASES / "garbled.lef"], "Not a floating-point value: six"),
    ("clean.def", [], "no LEF given"),
])
def test_unreadable_input_fails(name, lefs, message):
    with pytest.raises(taps.TapError) as error:
        taps.read_placement(CASES / name, lefs)
    print(error.value)
    assert message in str(error.value)


@pytest.mark.xfail(strict=True, reason="KLayout's DEF reader drops a component that is UNPLACED or has no "
                                       "placement, without a warning")
@pytest.mark.parametrize("name", ["unplaced.def", "no_placement.def"])
def test_component_without_a_placement_fails(name):
    with pytest.raises(taps.TapError):
        read(name)


@pytest.mark.parametrize("name, code, last", [
    ("clean.def", 0, "tap check: 2 rows, 12 cells, no finding"),
    ("pitch.def", 1, "tap check failed: 1 findings"),
    ("garbled.def", 2, "tap check error: "),
    ("no_dash.def", 2, "tap check error: "),
])
def test_command_line(name, code, last):
    command = [sys.executable, "-m", "edtile.tile.taps", str(CASES / name), *map(str, LEFS)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == code
    output = result.stderr if code == 2 else result.stdout
    assert output.strip().splitlines()[-1].startswith(last)
