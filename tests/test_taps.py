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


def run(name):
    findings = taps.check(taps.read_def(CASES / name), taps.read_sizes(LEFS), PAL3V3)
    for finding in findings:
        print(finding)
    return findings


def about(findings, subject):
    return [str(finding) for finding in findings if finding.subject == subject]


def test_clean_rows_pass():
    placement = taps.read_def(CASES / "clean.def")
    lines = []
    findings = taps.check(placement, taps.read_sizes(LEFS), PAL3V3, report=lines.append)
    print("\n".join(lines))
    assert findings == []
    assert [row.orient for row in placement.rows] == ["N", "FS"]
    assert len(placement.components) == 12
    assert lines == [
        "row0 N y 1.68 um: 4 cells, taps tap_r0_0 tap_r0_1, largest distance 8.16 um",
        "row1 FS y 8.4 um: 8 cells, taps tap_r1_0 tap_r1_1, largest distance 8.16 um",
    ]


# left_past and left_inside are nearer their row's left tap, the right ones nearer the right tap, and the far tap
# is more than 20 um away in each case; the mid cells cross the midpoint between two taps
@pytest.mark.parametrize("name, row", [("left_past", "row0"), ("right_past", "row1"), ("mid_past", "row2")])
def test_cell_just_past_the_latchup_distance_fails(name, row):
    findings = run("latchup.def")
    assert about(findings, name) == [f"{name} (pfal_and2) in {row} is 20.04 um from the nearest tap, over 20 um"]


@pytest.mark.parametrize("name", ["left_inside", "right_inside", "mid_inside"])
def test_cell_just_inside_the_latchup_distance_passes(name):
    findings = run("latchup.def")
    assert about(findings, name) == []


def test_latchup_case_finds_only_its_pitches_and_three_cells():
    findings = run("latchup.def")
    assert sorted(finding.subject for finding in findings) == sorted(
        ["row0", "row1", "row2", "row3", "left_past", "right_past", "mid_past"])
    assert "row2: taps tap_r2_0 and tap_r2_1 are 40.08 um apart, over 30 um" in about(findings, "row2")


def test_taps_30_apart_pass_and_30_48_apart_fail():
    findings = run("pitch.def")
    assert [str(finding) for finding in findings] == [
        "row1: taps tap_r1_0 and tap_r1_1 are 30.48 um apart, over 30 um"]


def test_rows_missing_an_end_tap_fail():
    findings = run("ends.def")
    assert about(findings, "row0") == ["row0: no tap at its start x 0 um, the first cell is fill_r0_0 (fill) at 0 um"]
    assert about(findings, "row1") == [
        "row1: no tap ending at its end x 24 um, the last cell is fill_r1_0 (fill) ending at 24 um"]
    assert about(findings, "row2") == [
        "row2: no tap ending at its end x 24 um, the last cell is tap_r2_1 (tap) ending at 22.08 um"]
    assert len(about(findings, "row3")) == 2
    assert about(findings, "row4") == ["row4: no tap at its start x 0 um, the first cell is tap_r4_0 (tap) at 0.48 um"]


def test_row_without_taps_flags_every_cell():
    findings = run("ends.def")
    for name in ("fill_r3_0", "a_r3", "b_r3", "c_r3"):
        assert len(about(findings, name)) == 1
        assert "in row3 has no tap in its row" in about(findings, name)[0]


def test_components_in_no_row_overlaps_and_unknown_macros_fail():
    findings = run("stray.def")
    assert about(findings, "stray_y") == ["stray_y (pfal_buf) at x 1.92 y 3 um N sits in no row"]
    assert about(findings, "stray_orient") == ["stray_orient (pfal_buf) is N at the y of row1, which is FS"]
    assert "reaches outside row1" in about(findings, "stray_end")[0]
    assert about(findings, "unknown") == ["unknown (pfal_or2) has no LEF size"]
    assert about(findings, "a2") == ["a1 (pfal_and2) and a2 (pfal_and2) overlap by 0.48 um in row0"]
    assert len(findings) == 5


@pytest.mark.parametrize("name, message", [
    ("missing.def", "missing.def: cannot read the DEF"),
    ("garbled.def", "garbled.def line 10: cannot read the placement of tap_r0_1"),
    ("no_dash.def", "no_dash.def line 10: cannot read 'tap_r0_1'"),
    ("unplaced.def", "unplaced.def line 9: component tap_r0_1 is UNPLACED"),
    ("no_placement.def", "no_placement.def line 9: component tap_r0_1 has no placement"),
    ("no_row.def", "no_row.def: no ROW"),
    ("no_components.def", "no_components.def: no COMPONENTS"),
    ("units.def", "units.def line 3: DEF units of 1500"),
])
def test_unreadable_def_fails(name, message):
    with pytest.raises(taps.TapError) as error:
        taps.read_def(CASES / name)
    print(error.value)
    assert message in str(error.value)


@pytest.mark.parametrize("name, message", [
    ("missing.lef", "missing.lef: cannot read"),
    ("bad_size.lef", "bad_size.lef: MACRO pfal_buf has a garbled SIZE"),
])
def test_unreadable_lef_fails(name, message):
    with pytest.raises(taps.TapError) as error:
        taps.read_sizes([CASES / "cells.lef", CASES / name])
    print(error.value)
    assert message in str(error.value)


def test_lef_without_the_tap_fails():
    placement = taps.read_def(CASES / "clean.def")
    with pytest.raises(taps.TapError, match="tap cell tap"):
        taps.check(placement, taps.read_sizes([CASES / "site.lef"]), PAL3V3)


@pytest.mark.parametrize("name, code, last", [
    ("clean.def", 0, "tap check: 2 rows, 12 cells, no finding"),
    ("pitch.def", 1, "tap check failed: 1 findings"),
    ("garbled.def", 2, "tap check error: "),
])
def test_command_line(name, code, last):
    command = [sys.executable, "-m", "edtile.tile.taps", str(CASES / name), *map(str, LEFS)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == code
    output = result.stderr if code == 2 else result.stdout
    assert output.strip().splitlines()[-1].startswith(last)
