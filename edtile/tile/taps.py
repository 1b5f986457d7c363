"""Tap check of a placed block"""

import argparse
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from edtile.template import PAL3V3

TAP = "tap"
NAME_PROPERTY = "name"

# DEF orientations by KLayout's (angle, mirror) of a placed instance
ORIENTS = {
    (0, False): "N", (1, False): "W", (2, False): "S", (3, False): "E",
    (0, True): "FS", (1, True): "FW", (2, True): "FN", (3, True): "FE",
}

# rows flip N, FS, N, FS from the lowest one, and a cell may also be mirrored about the y axis, since the site has
# SYMMETRY Y
ROW_ORIENTS = (("N", "FN"), ("FS", "S"))


class TapError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    macro: str
    x: int
    y: int
    orient: str
    width: int
    height: int


@dataclass
class Placement:
    path: str
    dbu: float
    instances: list


@dataclass(frozen=True)
class Finding:
    subject: str
    text: str

    def __str__(self):
        return self.text


def read_placement(def_path, lef_paths):
    """The placed components of a DEF as read by KLayout with the cell LEFs, in database units of `dbu` um.

    x and y are the lower left corner of the macro's LEF outline as placed, which is where DEF puts a component, and
    width and height are those of the placed outline. KLayout rounds DEF coordinates to its database unit of 1 nm,
    and it drops a component that is UNPLACED or has no placement without a word.
    """
    if not lef_paths:
        raise TapError("no LEF given")
    # KLayout skips a LEF file that is missing, so look first
    for path in [def_path, *lef_paths]:
        if not Path(path).is_file():
            raise TapError(f"{path}: cannot read: no such file")

    # read LEF outlines for every macro
    config = db.LEFDEFReaderConfiguration()
    config.lef_files = [str(Path(path).resolve()) for path in lef_paths]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 1
    config.produce_cell_outlines = True
    config.instance_property_name = NAME_PROPERTY
    options = db.LoadLayoutOptions()
    options.lefdef_config = config

    # Warnings are turned off, because without the kit's technology LEF every via of the nets draws one. The only
    # warning about components, a macro that no LEF gives, is found below from its empty outline.
    options.warn_level = 0

    layout = db.Layout()
    try:
        layout.read(str(def_path), options)
    except RuntimeError as error:
        raise TapError(f"{def_path}: cannot read the DEF: {error}") from None

    # take the components
    tops = layout.top_cells()
    if len(tops) != 1:
        raise TapError(f"{def_path}: {len(tops)} top cells, not a DEF")
    outline = layout.find_layer(db.LayerInfo(config.cell_outline_layer))
    instances = []
    names = set()
    for instance in tops[0].each_inst():
        # the vias and fills of the nets come without a component name
        name = instance.property(NAME_PROPERTY)
        macro = instance.cell.name
        if name is None:
            continue
        if name in names:
            raise TapError(f"{def_path}: component {name} appears twice")
        names.add(name)
        box = db.Box() if outline is None else instance.cell.bbox_per_layer(outline)
        if box.empty():
            raise TapError(f"{def_path}: no LEF gives macro {macro} of component {name}")
        trans = instance.trans
        placed = box.transformed(trans)
        orient = ORIENTS[(trans.angle, trans.is_mirror())]
        instances.append(Instance(name, macro, placed.left, placed.bottom, orient, placed.width(), placed.height()))

    # KLayout reads a text that is not DEF into an empty layout, without an error
    if not instances:
        raise TapError(f"{def_path}: no placed component")
    return Placement(str(def_path), layout.dbu, instances)


def check(placement, template=PAL3V3, tap=TAP, report=None):
    """Findings of the tap policy of the row template on a placement.

    Every row needs a `tap` as its first and as its last cell, and neighbouring taps at most `tap_pitch_max`
    apart, centre to centre. Cells off the row grid, in the wrong orientation for their row or overlapping are
    found too. `report` is called with one line for each row as it is checked.
    """
    dbu = placement.dbu

    def um(value):
        return f"{value * dbu:.4f}".rstrip("0").rstrip(".")

    # KLayout does not read ROW statements, so rows come from the template: one row height apart from the lowest
    # cell, and named row0, row1, ... upwards from there
    height = round(template.height / dbu)
    pitch_max = round(template.tap_pitch_max / dbu)
    bottom = min(instance.y for instance in placement.instances)
    findings = []

    # place each cell in its row
    rows = {}
    for instance in placement.instances:
        label = f"{instance.name} ({instance.macro})"
        index, rest = divmod(instance.y - bottom, height)
        if rest:
            findings.append(Finding(instance.name, f"{label} at x {um(instance.x)} y {um(instance.y)} um sits in no "
                                                   f"row, the rows lie {um(height)} um apart from y {um(bottom)} um"))
            continue
        fitting = ROW_ORIENTS[index % 2]
        if instance.orient not in fitting:
            findings.append(Finding(instance.name, f"{label} is {instance.orient} in row{index}, which takes "
                                                   f"{' or '.join(fitting)}"))
        rows.setdefault(index, []).append(instance)

    for index in range(max(rows) + 1):
        name = f"row{index}"
        y = bottom + index * height
        cells = sorted(rows.get(index, []), key=lambda cell: (cell.x, cell.macro != tap))

        # check the taps at the row ends
        if not cells:
            findings.append(Finding(name, f"{name}: no cell at y {um(y)} um, so no {tap}"))
            continue
        first = cells[0]
        if first.macro != tap:
            findings.append(Finding(name, f"{name}: no {tap} at its start, the first cell is {first.name} "
                                          f"({first.macro}) at x {um(first.x)} um"))
        last = max(cells, key=lambda cell: (cell.x + cell.width, cell.macro == tap))
        if last.macro != tap:
            findings.append(Finding(name, f"{name}: no {tap} at its end, the last cell is {last.name} ({last.macro}) "
                                          f"ending at x {um(last.x + last.width)} um"))

        # check the tap pitch
        taps = [cell for cell in cells if cell.macro == tap]
        widest = None
        for left, right in zip(taps, taps[1:]):
            apart = (right.x + right.width / 2) - (left.x + left.width / 2)
            widest = apart if widest is None else max(widest, apart)
            if apart > pitch_max:
                findings.append(Finding(name, f"{name}: taps {left.name} and {right.name} are {um(apart)} um apart, "
                                              f"over {um(pitch_max)} um"))

        # find overlaps
        reach = None
        for cell in cells:
            if reach and cell.x < reach.x + reach.width:
                overlap = min(reach.x + reach.width, cell.x + cell.width) - cell.x
                findings.append(Finding(cell.name, f"{reach.name} ({reach.macro}) and {cell.name} ({cell.macro}) "
                                                   f"overlap by {um(overlap)} um in {name}"))
            if reach is None or cell.x + cell.width > reach.x + reach.width:
                reach = cell

        if report:
            names = " ".join(cell.name for cell in taps) or "none"
            spread = "" if widest is None else f", widest tap pitch {um(widest)} um"
            report(f"{name} y {um(y)} um: {len(cells)} cells from x {um(first.x)} to {um(last.x + last.width)} um, "
                   f"taps {names}{spread}")
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m edtile.tile.taps", description="Check the taps of a placed DEF.")
    parser.add_argument("def_path", metavar="DEF")
    parser.add_argument("lef_paths", metavar="LEF", nargs="+")
    parser.add_argument("--tap", default=TAP, help="name of the tap cell")
    arguments = parser.parse_args(argv)

    try:
        placement = read_placement(arguments.def_path, arguments.lef_paths)
        findings = check(placement, PAL3V3, arguments.tap, report=print)
    except TapError as error:
        print(f"tap check error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        traceback.print_exc()
        print(f"tap check error: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for finding in findings:
        print(finding)
    if findings:
        print(f"tap check failed: {len(findings)} findings")
        return 1
    rows = len({instance.y for instance in placement.instances})
    print(f"tap check: {rows} rows, {len(placement.instances)} cells, no finding")
    return 0


if __name__ == "__main__":
    sys.exit(main())
