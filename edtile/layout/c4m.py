"""PDKMaster backend for edtile cells"""

import argparse
import sys
from pathlib import Path

from pdkmaster.design import library as design_library
from pdkmaster.io.klayout import export2db

from edtile import schematic as schematics
from edtile.layout.canvas import BOUNDARY, NAME, TEMPLATE, C4mError, PlanCell, canvas, flexcell_factory, kit
from edtile.layout.pfal import Cell
from edtile.layout.physical import PLANNERS
from edtile.layout.spare import SPARE_WHY, spare_plan
from edtile.template import LAYERS

PFAL_WHY = ("PDKMaster's circuit layouter with hand placement on edtile's own pal3v3 canvas, written to GDS by "
            "pdkmaster-io-klayout. The active columns of c4m-flexcell can't draw a PFAL gate, because they put every "
            "PMOS bulk and an NWell tie on VDD, size a device only as the canvas minimum or the largest that fits, and "
            "route no gate over the PMOS.")
WHY = {
    "pfal_buf": PFAL_WHY,
    "pfal_and2": PFAL_WHY,
    "pfal_xor2": PFAL_WHY,
    "pfal_mux2": PFAL_WHY,
    "spare_pfal_and2": SPARE_WHY,
    "tap": ("PDKMaster's circuit layouter draws its NWell tie, PC pad and substrate tie as wires on edtile's own pal3v3 "
            "canvas. There is no transistor for c4m-flexcell to compose."),
    "tie": ("PDKMaster's circuit layouter with hand placement draws its two transistors, the VDD well island and the "
            "PC NWell band and side strips. The active columns of c4m-flexcell can't, because they put the PMOS in the "
            "canvas's NWell band, which is the row's PC well."),
    "fill": ("PDKMaster's circuit layouter draws its rails, PC NWell band and oxide on edtile's own pal3v3 canvas. "
             "There is no transistor for c4m-flexcell to compose."),
}
PFAL = ("pfal_buf", "pfal_and2", "pfal_xor2", "pfal_mux2")
CELLS = PFAL + ("spare_pfal_and2", "tap", "tie", "fill")
SPICE = Path(__file__).resolve().parents[2] / "cells" / "spice"


def plan_for(name, spice_path=None):
    """The plan of cell name from the schematic at spice_path (default cells/spice/NAME.spice)."""
    if name not in CELLS:
        raise C4mError(f"the {NAME} backend draws {', '.join(CELLS[:-1])} and {CELLS[-1]}, not '{name}'")
    path = Path(spice_path) if spice_path else SPICE / f"{name}.spice"
    try:
        schematic = schematics.read(path, name)
    except schematics.SchematicError as error:
        raise C4mError(str(error)) from error
    if name == "spare_pfal_and2":
        return spare_plan(name, schematic)
    if name in PLANNERS:
        return PLANNERS[name](name, schematic)
    return Cell(name, schematic).plan()


def draw(name, folder, spice_path=None):
    """Write folder/NAME.gds with the top cell NAME; returns its plan."""
    plan = plan_for(name, spice_path)
    grid = canvas()
    library = design_library.RoutingGaugeLibrary(name="edtile_c4m", tech=kit.tech, routinggauge=grid.routinggauge)
    factory = flexcell_factory.StdCellFactory(lib=library, cktfab=kit.cktfab, layoutfab=kit.layoutfab, canvas=grid)
    factory.new_cell(name=name, cell_class=PlanCell, plan=plan)

    # The kit maps prBoundary to 189/0, and the row's outline is on 189/4.
    layers = {**kit.gds_layers, BOUNDARY.name: LAYERS["prBoundary"]}
    layout = export2db(library, gds_layers=layers, textgds_layers=kit.textgds_layers, add_pin_label=True)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    layout.cell(name).write(str(path))
    return plan


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m edtile.layout.c4m",
                                     description=f"Draw edtile cells with {NAME} on the {TEMPLATE.name} row.")
    parser.add_argument("--out", type=Path, default=Path("build/c4m"), help="folder for NAME.gds (default build/c4m)")
    parser.add_argument("--spice", type=Path, help="folder of the schematics NAME.spice (default cells/spice)")
    parser.add_argument("cells", nargs="+", metavar="cell", help=" or ".join(CELLS))
    options = parser.parse_args(argv)
    failed = 0
    for name in options.cells:
        try:
            plan = draw(name, options.out, options.spice / f"{name}.spice" if options.spice else None)
        except C4mError as error:
            print(f"FAIL  {name}: {error}")
            failed += 1
            continue
        print(f"wrote {options.out / name}.gds ({plan.sites} sites, {len(plan.transistors)} transistors)")
    if failed:
        print(f"error: {failed} of {len(options.cells)} cells were not drawn", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
