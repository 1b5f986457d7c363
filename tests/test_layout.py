"""Tests of the cell generators"""

from pathlib import Path

import klayout.db as db
import pytest

from edtile.cells import CellError, build, check_kit, draw
from edtile.cells.__main__ import main
from edtile.layout.kdb import nm
from edtile.template import LAYERS, PAL3V3

CASES = Path(__file__).parent / "cases"
CELLS = ["pfal_buf", "pfal_and2", "tap", "tie", "fill"]
SIGNALS = {"A", "A_N", "B", "B_N", "Y", "Y_N", "HI", "LO"}
VIA, SIDE, END = 190, 10, 50


def shapes(canvas):
    layout = canvas.layout
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in canvas.cell.shapes(index).each():
            yield (info.layer, info.datatype), shape


def pins(canvas):
    """{net: [pin boxes]} from the labels on Metal1 and the pin shapes under them."""
    boxes = list(db.Region(canvas.cell.shapes(canvas.layout.layer(*LAYERS["Metal1.pin"]))).each())
    found = {}
    for layer, shape in shapes(canvas):
        if layer == LAYERS["Metal1.text"]:
            point = shape.text.trans.disp
            found[shape.text.string] = [box.bbox() for box in boxes if box.bbox().contains(point)]
    return found


def via_sites(box, template=PAL3V3):
    """Centres (x, y) where a Via1 on a Metal2 track fits in box with its enclosure."""
    pitch, offset = nm(template.m2_pitch), nm(template.m2_offset)
    sites = []
    for x in range(offset, box.right, pitch):
        for across, along in ((VIA // 2 + SIDE, VIA // 2 + END), (VIA // 2 + END, VIA // 2 + SIDE)):
            if box.left <= x - across and x + across <= box.right and box.height() >= 2 * along:
                sites.append((x, box.center().y))
    return sites


@pytest.fixture(scope="module", params=[("cells/spice", name) for name in CELLS]
                + [(str(CASES / folder), name) for folder in ("sizes_a", "sizes_b") for name in ("pfal_buf", "pfal_and2", "tie")])
def drawn(request):
    folder, name = request.param
    print(f"drawing {name} from {folder}")
    return name, draw(name, folder)


def test_every_shape_on_the_grid(drawn):
    name, canvas = drawn
    grid = nm(PAL3V3.grid)
    for layer, shape in shapes(canvas):
        points = [shape.text.trans.disp] if shape.is_text() else list(shape.polygon.each_point_hull())
        assert all(point.x % grid == 0 and point.y % grid == 0 for point in points), f"{name}: {layer} {shape} off grid"


def test_width_in_whole_sites(drawn):
    name, canvas = drawn
    outline = db.Region(canvas.cell.shapes(canvas.layout.layer(*LAYERS["prBoundary"]))).bbox()
    assert outline.left == 0 and outline.bottom == 0 and outline.height() == nm(PAL3V3.height)
    assert outline.width() % nm(PAL3V3.site_width) == 0
    assert PAL3V3.sites(outline.width() / 1000) >= 1


def test_ports_labelled_on_pins(drawn):
    name, canvas = drawn
    found = pins(canvas)
    from edtile.schematic import load
    ports = set(load(name, "cells/spice").ports)
    assert set(found) == ports, f"{name}: labels {sorted(found)} against ports {sorted(ports)}"
    assert all(found[port] for port in ports), f"{name}: a label lies on no pin shape"


def test_pc_pad_on_the_pc_track(drawn):
    name, canvas = drawn
    pad = pins(canvas).get("PC")
    if name in ("tie", "fill"):
        assert pad is None
        return
    track = nm(PAL3V3.pc_track)
    assert any(box.bottom < track < box.top and via_sites(box) for box in pad), f"{name}: no PC pad with a via on y = {track}"


def test_signal_pins_cross_a_metal2_track(drawn):
    name, canvas = drawn
    away = [nm(PAL3V3.pc_track), nm(PAL3V3.vbias_track)]
    for net, boxes in pins(canvas).items():
        if net not in SIGNALS:
            continue
        sites = [site for box in boxes for site in via_sites(box)]
        assert sites, f"{name}: pin {net} crosses no Metal2 track with room for a Via1"
        assert any(all(abs(y - track) >= nm(PAL3V3.track_pitch) for track in away) for _, y in sites), \
            f"{name}: pin {net} is reachable only beside the PC or VBIAS track"


def gate_count(canvas):
    active = db.Region(canvas.cell.shapes(canvas.layout.layer(*LAYERS["Activ"])))
    poly = db.Region(canvas.cell.shapes(canvas.layout.layer(*LAYERS["GatPoly"])))
    return (active & poly).merged().count()


def test_function_nmos_folds_just_past_the_band():
    print("pfal_buf with function NMOS of 2.34 and 2.345 um")
    # sizes_a holds XF1 = 2.34 um (one finger) and XF2 = 2.345 um (two), sizes_b the reverse
    for folder in ("sizes_a", "sizes_b"):
        assert gate_count(draw("pfal_buf", str(CASES / folder))) == 4 + 1 + 2
    assert gate_count(draw("pfal_buf")) == 6


def test_too_wide_a_device_fails_clearly():
    with pytest.raises(CellError, match="XF1: w = 4.7 um needs more than 2 fingers"):
        draw("pfal_buf", str(CASES / "too_wide"))
    with pytest.raises(CellError, match="rise above y = 6.1 um"):
        draw("pfal_buf", str(CASES / "tall_pmos"))


def test_unknown_cell_fails_clearly(tmp_path):
    with pytest.raises(CellError, match="unknown cell nocell"):
        build("nocell", tmp_path)
    assert main(["--out", str(tmp_path), "nocell"]) == 1


def test_missing_schematic_fails_clearly(tmp_path):
    with pytest.raises(CellError, match="pfal_buf: schematic .*pfal_buf.spice does not exist"):
        build("pfal_buf", tmp_path, spice=str(tmp_path))


def test_missing_kit_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CellError, match="kit ihp-sg13g2 not found under"):
        check_kit()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CellError, match="PDK_ROOT is not set"):
        check_kit()


def test_command_writes_gds_and_report(tmp_path):
    assert main(["--out", str(tmp_path)] + CELLS) == 0
    for name in CELLS:
        layout = db.Layout()
        layout.read(str(tmp_path / "gds" / f"{name}.gds"))
        assert layout.top_cell().name == name
    report = (tmp_path / "report" / "cells.md").read_text()
    assert report.startswith("<!-- written by build/venv/bin/python -m edtile.cells")
    assert all(f"| `{name}` | klayout.db |" in report for name in CELLS)
