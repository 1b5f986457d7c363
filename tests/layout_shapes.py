"""Shapes of drawn cells for the layout tests"""

import re

import klayout.db as db

from edtile.template import LAYERS, PAL3V3

SUPPLIES = {"PC", "VDD", "VSS"}
VIA_X, VIA_Y = 105, 145  # half the Metal1 a Via1 needs, across and along a pad


def nm(microns):
    return int(round(microns * 1000))


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def region(layout, layer):
    return db.Region(layout.top_cell().shapes(layout.layer(*LAYERS[layer]))).merged()


def pins(layout):
    """{label: pin box in nm} of the top cell."""
    top = layout.top_cell()
    boxes = [shape.box for shape in top.shapes(layout.layer(*LAYERS["Metal1.pin"])).each()]
    found = {}
    for shape in top.shapes(layout.layer(*LAYERS["Metal1.text"])).each():
        if shape.is_text():
            point = shape.text.trans.disp
            inside = [box for box in boxes if box.contains(db.Point(point.x, point.y))]
            assert inside, f"label {shape.text.string} lies on no pin shape"
            found[shape.text.string] = inside[0]
    return found


def pin_misses(layout, name):
    """Signal pins of a drawn cell with no room for a Via1 on a Metal2 track, or within a track of PC or VBIAS."""
    pitch, offset = nm(PAL3V3.m2_pitch), nm(PAL3V3.m2_offset)
    avoid = [nm(PAL3V3.pc_track), nm(PAL3V3.vbias_track)]
    misses = []
    for port, box in pins(layout).items():
        if port in SUPPLIES:
            continue
        y = box.center().y
        tracks = [offset + k * pitch for k in range(box.right // pitch + 1)]
        room = [x for x in tracks if box.left <= x - VIA_X and x + VIA_X <= box.right and box.bottom <= y - VIA_Y
                and y + VIA_Y <= box.top]
        if not room:
            misses.append(f"{name}: pin {port} at {box} has no Via1 on a Metal2 track")
        if min(abs(y - track) for track in avoid) < nm(PAL3V3.track_pitch):
            misses.append(f"{name}: pin {port} at y = {y} nm lies within a track of PC or VBIAS")
    return misses


def resized(source, folder, **widths):
    """A copy of the schematic at source, in folder, with some devices' w (um) changed."""
    text = source.read_text()
    for device, w in widths.items():
        text, count = re.subn(rf"^({device} .*?)w=\S+", rf"\g<1>w={w}u", text, flags=re.M)
        assert count == 1, f"{device} is not in {source}"
    path = folder / f"{source.stem}_{'_'.join(f'{k}{v}' for k, v in widths.items())}.spice"
    path.write_text(text)
    return path


def draw_cases(draw, cells, cases, out):
    """{(cell, case): (layout, plan)} of each cell drawn from its committed schematic ("built") and its test case."""
    drawn = {}
    for cell in cells:
        for case in ("built", "case"):
            folder = out / case
            plan = draw(cell, folder, None if case == "built" else cases / f"c4m_{cell}.spice")
            print(f"drew {cell} from the {case} schematic, {plan.sites} sites, {len(plan.transistors)} transistors")
            drawn[cell, case] = (read(folder / f"{cell}.gds"), plan)
    return drawn
