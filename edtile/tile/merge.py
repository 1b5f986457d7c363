"""Merge the cell GDS into a routed block"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

from edtile.tile.taps import NAME_PROPERTY, TapError, read_placement

TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = "libs.tech/klayout/tech/sg13g2.map"
BOUNDARY = (189, 4)


class MergeError(RuntimeError):
    pass


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MergeError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / relative
    if not path.is_file():
        raise MergeError(f"kit file {path} is missing")
    return str(path)


def merge(def_path, lef_paths, gds_paths, out_path):
    """Read the routed DEF with the cells' own GDS in place of their LEF abstracts, and write GDS.

    KLayout places each DEF orientation itself, so flipped rows land where the DEF puts them.
    """
    for path in [def_path, *lef_paths, *gds_paths]:
        if not Path(path).is_file():
            raise MergeError(f"{path} is missing")

    # the cells as drawn
    layouts = []
    names = set()
    for path in gds_paths:
        layout = db.Layout()
        layout.read(str(path))
        layouts.append(layout)
        names |= {cell.name for cell in layout.top_cells()}

    config = db.LEFDEFReaderConfiguration()
    config.map_file = kit_file(LAYER_MAP)
    config.lef_files = [kit_file(TECH_LEF), *(str(Path(path).resolve()) for path in lef_paths)]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.macro_layouts = layouts
    config.instance_property_name = NAME_PROPERTY
    options = db.LoadLayoutOptions()
    options.lefdef_config = config

    # read the routed block
    block = db.Layout()
    try:
        block.read(str(def_path), options)
    except RuntimeError as error:
        raise MergeError(f"{def_path}: cannot read the DEF: {error}") from None
    tops = block.top_cells()
    if len(tops) != 1:
        raise MergeError(f"{def_path} gave {len(tops)} top cells")
    top = tops[0]

    # every placed cell must come from its GDS, not from an empty abstract
    used = {instance.cell.name for instance in top.each_inst()}
    for name in sorted(used):
        cell = block.cell(name)
        if name in names and cell.bbox().empty():
            raise MergeError(f"cell {name} came out empty")
    missing = sorted(name for name in used if name not in names and not name.startswith("VIA")
                     and not block.cell(name).name.startswith("Via"))
    if missing:
        raise MergeError(f"no GDS for {', '.join(missing)}")

    check_placement(def_path, lef_paths, block, top)
    for instance in top.each_inst():
        instance.delete_property(NAME_PROPERTY)

    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    block.write(str(out_path))
    return top.name, len(list(top.each_inst()))


def check_placement(def_path, lef_paths, block, top):
    """Every cell's boundary lies where its DEF component puts it, flipped rows included."""
    try:
        placement = read_placement(def_path, lef_paths)
    except TapError as error:
        raise MergeError(str(error)) from None
    scale = placement.dbu / block.dbu
    boundary = block.layer(*BOUNDARY)

    placed = {}
    for instance in top.each_inst():
        name = instance.property(NAME_PROPERTY)
        if name is not None:
            placed[name] = instance
    for component in placement.instances:
        instance = placed.get(component.name)
        if instance is None:
            raise MergeError(f"{component.name} is in the DEF but not in the GDS")
        box = instance.cell.bbox_per_layer(boundary)
        if box.empty():
            raise MergeError(f"cell {component.macro} has no boundary on layer {BOUNDARY[0]}/{BOUNDARY[1]}")
        box = box.transformed(instance.cplx_trans)
        left = round(component.x * scale)
        bottom = round(component.y * scale)
        if (box.left, box.bottom) != (left, bottom):
            raise MergeError(
                f"{component.name} ({component.orient}) lies at ({box.left}, {box.bottom}) in the GDS "
                f"and at ({left}, {bottom}) in the DEF, in database units")
    return len(placement.instances)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m edtile.tile.merge",
                                     description="Write the GDS of a routed block from its DEF and the cell GDS.")
    parser.add_argument("def_path", metavar="DEF")
    parser.add_argument("--lef", nargs="+", required=True, help="site and cell LEF files")
    parser.add_argument("--gds", nargs="+", required=True, help="cell GDS files")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    try:
        name, count = merge(options.def_path, options.lef, options.gds, options.out)
    except MergeError as error:
        print(f"merge error: {error}", file=sys.stderr)
        return 2
    print(f"wrote {options.out}: {name} with {count} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
