"""GDS merge tests"""

from pathlib import Path

import klayout.db as db
import pytest

from edtile.tile import merge

CASES = Path(__file__).parent / "cases" / "tile"
TAP_CASES = Path(__file__).parent / "cases" / "taps"
METAL1 = (8, 0)


def demo_gds(folder, boundary=True):
    """A demo cell of 0.96 x 6.72 um with its rails, a mark in its lower left corner and its boundary."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("demo")
    metal1 = layout.layer(*METAL1)
    cell.shapes(metal1).insert(db.DBox(0, -0.24, 0.96, 0.24))
    cell.shapes(metal1).insert(db.DBox(0, 6.48, 0.96, 6.96))
    cell.shapes(metal1).insert(db.DBox(0.1, 1.0, 0.3, 1.2))
    if boundary:
        cell.shapes(layout.layer(*merge.BOUNDARY)).insert(db.DBox(0, 0, 0.96, 6.72))
    path = folder / "demo.gds"
    layout.write(str(path))
    return path


def test_flipped_row_lands_where_the_def_puts_it(tmp_path):
    print("merging two rows, the second flipped")
    out = tmp_path / "two_rows.gds"
    name, count = merge.merge(CASES / "two_rows.def", [CASES / "demo.lef"], [demo_gds(tmp_path)], out)
    assert (name, count) == ("two_rows", 3)

    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell("two_rows")
    boxes = sorted((i.bbox().left, i.bbox().bottom, i.bbox().top) for i in top.each_inst())
    # rails stick out 0.24 um above and below each cell
    assert boxes == [(0, -240, 6960), (960, 6480, 13680), (1920, 6480, 13680)]

    # the mark of an FS cell moves to the top of its row
    marks = db.Region(top.begin_shapes_rec(layout.layer(*METAL1))).with_area(40000, 40001, False)
    assert sorted((p.bbox().left, p.bbox().bottom) for p in marks.each()) == [(100, 1000), (1060, 12240), (2020, 12240)]


def test_cell_moved_off_its_row_fails(tmp_path):
    out = tmp_path / "two_rows.gds"
    merge.merge(CASES / "two_rows.def", [CASES / "demo.lef"], [demo_gds(tmp_path)], out)

    # move one flipped cell a row down, as a stream-out that mistakes FS would
    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell("two_rows")
    names = iter(["south", "north", "north2"])
    for instance in sorted(top.each_inst(), key=lambda i: i.bbox().left):
        instance.set_property(merge.NAME_PROPERTY, next(names))
    for instance in top.each_inst():
        if instance.property(merge.NAME_PROPERTY) == "north2":
            instance.transform(db.Trans(0, -6720))
    with pytest.raises(merge.MergeError, match=r"north2 \(FS\) lies at \(1920, 0\) in the GDS and at \(1920, 6720\)"):
        merge.check_placement(CASES / "two_rows.def", [CASES / "demo.lef"], layout, top)


def test_cell_without_boundary_fails(tmp_path):
    with pytest.raises(merge.MergeError, match="no boundary"):
        merge.merge(CASES / "two_rows.def", [CASES / "demo.lef"], [demo_gds(tmp_path, boundary=False)],
                    tmp_path / "out.gds")


def test_missing_inputs_fail(tmp_path):
    gds = demo_gds(tmp_path)
    with pytest.raises(merge.MergeError, match="missing"):
        merge.merge(tmp_path / "none.def", [CASES / "demo.lef"], [gds], tmp_path / "out.gds")
    with pytest.raises(merge.MergeError, match="missing"):
        merge.merge(CASES / "two_rows.def", [tmp_path / "none.lef"], [gds], tmp_path / "out.gds")


def test_cell_without_gds_fails(tmp_path):
    other = tmp_path / "other"
    other.mkdir()
    layout = db.Layout()
    layout.create_cell("unrelated").shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(other / "unrelated.gds"))
    with pytest.raises(merge.MergeError, match="no GDS for demo"):
        merge.merge(CASES / "two_rows.def", [CASES / "demo.lef"], [other / "unrelated.gds"], tmp_path / "out.gds")


def test_cut_def_fails(tmp_path):
    print("merging a DEF cut off inside its COMPONENTS")
    cut = tmp_path / "cut.def"
    text = (CASES / "two_rows.def").read_text()
    cut.write_text(text[:text.index("- north2")])
    with pytest.raises(merge.MergeError, match="cut.def: cannot read the DEF: Unexpected end of file"):
        merge.merge(cut, [CASES / "demo.lef"], [demo_gds(tmp_path)], tmp_path / "out.gds")


def test_placement_check_fails_on_an_unreadable_def(tmp_path):
    print("checking the placement against a DEF without components")
    out = tmp_path / "two_rows.gds"
    merge.merge(CASES / "two_rows.def", [CASES / "demo.lef"], [demo_gds(tmp_path)], out)
    layout = db.Layout()
    layout.read(str(out))
    with pytest.raises(merge.MergeError, match="no_components.def: no placed component"):
        merge.check_placement(TAP_CASES / "no_components.def", [TAP_CASES / "cells.lef"], layout,
                              layout.cell("two_rows"))
    with pytest.raises(merge.MergeError, match="none.lef: cannot read"):
        merge.check_placement(CASES / "two_rows.def", [tmp_path / "none.lef"], layout, layout.cell("two_rows"))
