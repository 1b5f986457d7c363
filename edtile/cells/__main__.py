"""Draw cells to GDS"""

import argparse
import sys
from pathlib import Path

from edtile.cells import CellError, build, check_kit
from edtile.template import PAL3V3

PROGRAM = "build/venv/bin/python -m edtile.cells"

# widths in sites that the klayout.db generator drew at commit 38a11ff, before it was removed
KLAYOUT_DB_SITES = {"pfal_buf": 9, "pfal_and2": 12, "tap": 4, "tie": 15, "fill": 1}
KLAYOUT_DB_COMMIT = "38a11ff"

WELL_NOTE = """Each PFAL cell holds an NWell tie inside its own outline, left of its PMOS and under its PC pad on the PC
track, and the pad joins the tie to every PC column of the cell. LVS of a cell alone then finds every PMOS bulk on PC
without `joined` in the sign-off configuration, and every PFAL cell ties the row's PC well right beside its own PMOS.
Each PFAL cell carries a substrate tie to VSS as well, a row of contacts on pSD Activ along its VSS edge that Metal1
joins to the VSS rail, so its NMOS bulk is tied inside the cell too. The `tap` cell ties the same PC well under its
PC pad and the substrate to VSS in the same way, at the row ends and at the tap pitch. The `fill` cell carries the
rails, the row's PC NWell band and the thick-gate oxide only.

The spare `spare_pfal_and2` is the exception among the PFAL cells. It sits idle in a block with its PC pin on the LO
net of a tie, so a well tie onto its PC pad in the row's shared well would join that row's power clock to LO. It
therefore carries its PMOS and its NWell tie in an NWell island of its own on its PC pin, at least {spacing:g} um (NW.b1)
from every other well, and keeps the row's PC NWell whole across its outline in a band and side strips as the tie cell
does, with no port on them.

The `tie` cell carries its PMOS in a VDD well island of its own, at least {spacing:g} um (NW.b1) from every PC well and
at least {half:g} um from its VSS edge, so that two ties mirrored across VSS keep NW.b1 too. Its NMOS sits outside every
well, and it has no substrate tie of its own. Unlike the tie cell of the edtile architecture (section Row template),
this tie also carries PC NWell, in a band {band:g} um high along its VDD edge and in strips {strip:g} um wide down its
side edges (`tie_band` and `edge_well` of the row template). Without them, two ties in the two rows of a pair cut the
row pair's well into pieces that the unrouted abutment array sees as different nets (NW.b, NW.b1), and a one-site `fill`
between two ties is a well {site:g} um wide (NW.a). With the flipped row's well the band makes
at least {across:g} um of NWell across every VDD edge, so the nBuLay that the kit derives from wide NWell runs unbroken
along the row pair wherever ties sit (NBL.a, NBL.b)."""



def well_note(template=PAL3V3):
    return WELL_NOTE.format(spacing=template.well_spacing, half=template.well_spacing / 2, band=template.tie_band,
                            strip=template.edge_well, site=template.site_width, across=round(2 * template.tie_band, 3))


def density(built):
    """The density finding against the klayout.db generator, as lines of the report."""
    known = [one for one in built if one.name in KLAYOUT_DB_SITES]
    lines = [f"A klayout.db generator drew these cells before (`{PROGRAM}` at commit {KLAYOUT_DB_COMMIT}). It is no "
             f"longer in the tree and stays in the git history at commit {KLAYOUT_DB_COMMIT}. The table gives both "
             "widths in sites.",
             "", f"| Cell | klayout.db ({KLAYOUT_DB_COMMIT}) | PDKMaster | Difference |", "|---|---|---|---|"]
    lines += [f"| `{one.name}` | {KLAYOUT_DB_SITES[one.name]} | {one.sites} | "
              f"{one.sites - KLAYOUT_DB_SITES[one.name]:+d} |" for one in known]
    wider = [f"`{one.name}` in {one.sites} sites against {KLAYOUT_DB_SITES[one.name]}" for one in known
             if one.sites > KLAYOUT_DB_SITES[one.name]]
    same = [f"`{one.name}`" for one in known if one.sites == KLAYOUT_DB_SITES[one.name]]
    narrower = [f"`{one.name}` in {one.sites} sites against {KLAYOUT_DB_SITES[one.name]}" for one in known
                if one.sites < KLAYOUT_DB_SITES[one.name]]
    sentences = []
    if wider:
        sentences.append(f"The PDKMaster backend draws {listed(wider)}, so those cells take more row length than before.")
    if narrower:
        sentences.append(f"It draws {listed(narrower)}, so those cells take less row length than before.")
    if same:
        sentences.append(f"{listed(same)} {'is' if len(same) == 1 else 'are'} as wide from both backends.")
    return lines + ["", " ".join(sentences)]


def listed(items):
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def report(built, folder, command):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"<!-- written by {command} -->", "", "# Cell layouts", "",
             "| Cell | Backend | Why | Width (sites) |", "|---|---|---|---|"]
    lines += [f"| `{one.name}` | {one.backend} | {one.why} | {one.sites} |" for one in built]
    lines += ["", "## Well of a lone cell", "", well_note(), "", "## Density", ""] + density(built) + [""]
    path = folder / "cells.md"
    path.write_text("\n".join(lines))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m edtile.cells", description="Draw edtile cells to GDS.")
    parser.add_argument("--out", default="build", help="build folder; GDS goes to OUT/gds, the report to OUT/report")
    parser.add_argument("--spice", default="cells/spice", help="folder of the hand-written schematics")
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(argv)
    command = f"{PROGRAM} --out {options.out}"
    if options.spice != "cells/spice":
        command += f" --spice {options.spice}"
    command += " " + " ".join(options.cells)
    try:
        check_kit()
        built = []
        for name in options.cells:
            one = build(name, options.out, options.spice)
            print(f"{name}: {one.sites} site{'' if one.sites == 1 else 's'}, {one.backend}, {one.path}")
            built.append(one)
    except CellError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"report: {report(built, Path(options.out) / 'report', command)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
