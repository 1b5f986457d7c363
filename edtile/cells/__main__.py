"""Draw cells to GDS"""

import argparse
import sys
from pathlib import Path

from edtile.cells import CellError, build, check_kit

COMMAND = "build/venv/bin/python -m edtile.cells --out build"

WELL_NOTE = """Each PFAL cell holds an NWell tie inside its own outline, contacted to its PC pad on the PC track.
LVS of a cell alone then finds every PMOS bulk on PC without `joined` in the sign-off configuration, and every PFAL
cell also ties the row's PC well right beside its own PMOS. The `tap` cell ties the same well at the row ends and at
the tap pitch, and it ties the substrate to VSS.

The `tie` cell carries its PMOS in a VDD well island of its own, at least 1.8 um (NW.b1) from every PC well and at
least 0.9 um from its VSS edge, so that two ties mirrored across VSS keep NW.b1 too. Unlike the plan, the tie does
carry PC NWell: a band 1.55 um high along its VDD edge and 0.31 um wide strips down its side edges. Without it, two
ties in the two rows of a pair cut the row pair's well into pieces that the unrouted abutment array sees as different
nets (NW.b, NW.b1), and a one-site `fill` between two ties is a well 0.48 um wide (NW.a). The band's height makes at
least 3.1 um of NWell across every VDD edge, so the nBuLay that the kit derives from wide NWell runs unbroken along the
row pair wherever ties sit (NBL.a, NBL.b)."""


def report(built, folder, names):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"<!-- written by {COMMAND} {' '.join(names)} -->", "", "# Cell layouts", "",
             "| Cell | Backend | Why | Width (sites) |", "|---|---|---|---|"]
    lines += [f"| `{one.name}` | {one.backend} | {one.why} | {one.sites} |" for one in built]
    lines += ["", "## Well of a lone cell", "", WELL_NOTE, ""]
    path = folder / "cells.md"
    path.write_text("\n".join(lines))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m edtile.cells", description="Draw edtile cells to GDS.")
    parser.add_argument("--out", default="build", help="build folder; GDS goes to OUT/gds, the report to OUT/report")
    parser.add_argument("--spice", default="cells/spice", help="folder of the hand-written schematics")
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(argv)
    try:
        check_kit()
        built = []
        for name in options.cells:
            one = build(name, options.out, options.spice)
            print(f"{name}: {one.sites} sites, {one.backend}, {one.path}")
            built.append(one)
    except CellError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"report: {report(built, Path(options.out) / 'report', options.cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
