"""Tile a structural module into placed rows"""

import argparse
import sys
from pathlib import Path

from edtile.tile.lef import LefError, read_macros
from edtile.tile.tiler import TileError, plan, write_def
from edtile.tile.verilog import VerilogError, read_module


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m edtile.tile",
                                     description="Place a structural module on pal3v3 rows and write its DEF.")
    parser.add_argument("verilog", help="structural Verilog of the block")
    parser.add_argument("--lef", nargs="+", required=True, help="cell LEF files")
    parser.add_argument("--out", required=True, help="DEF to write")
    options = parser.parse_args(argv)

    try:
        module = read_module(options.verilog)
        macros = read_macros(options.lef)
        floorplan = plan(module, macros)
        Path(options.out).parent.mkdir(parents=True, exist_ok=True)
        wiring = write_def(floorplan, options.out)
    except (VerilogError, LefError, TileError) as error:
        print(f"tile error: {error}", file=sys.stderr)
        return 2

    # report the rows
    for row in floorplan.rows:
        cells = [p.name for p in row.placed if p.cell not in ("tap", "fill")]
        taps = sum(p.cell == "tap" for p in row.placed)
        fills = sum(p.cell == "fill" for p in row.placed)
        print(f"{row.name} {row.orient} {row.net}: {', '.join(cells) or '-'}; {taps} taps, {fills} fill")
    print(f"wrote {options.out}: {floorplan.width / 1000:.2f} x {floorplan.height / 1000:.2f} um, "
          f"{floorplan.row_sites} sites a row, {sum(len(net['stacks']) for net in wiring.values())} PC via stacks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
