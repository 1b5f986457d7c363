# edtile

edtile is a library of Positive Feedback Adiabatic Logic (PFAL) cells for IHP SG13G2. The cells use the kit's 3.3 V thick-oxide devices (`sg13_hv_nmos`, `sg13_hv_pmos`, L = 0.45 um) on one row template, `pal3v3`, and are driven by four-phase trapezoidal power clocks. The project draws the cells, writes their views, tiles and routes them into blocks, and signs them off. The first routed block is `pal_chain4`, a four-stage chain over the four phases. The four-phase pipeline macro, whose peak supply current will be compared with that of static CMOS on extracted layout, is not built yet.

## Set-up

On a machine with the kit under `$PDK_ROOT/ihp-sg13g2` and the tools below on `PATH`, two commands do all the set-up and checking:

```
make         # builds the Python environment, the cells and their views, characterises the cells, builds the routed block and the studies, and runs the sign-off
make test    # the project's own tests (pytest)
```

`make` stops with the name of a missing kit, tool or file. The stages can also be run one by one: `make venv`, `make cells`, `make benches`, `make extract`, `make char`, `make block`, `make studies`, `make signoff`. `make char` writes the measured table and datasheets of the power-clocked cells and the Liberty of the static cells, and `make views` copies them, with the LEF, into the committed views. `make block` tiles, routes and streams out `pal_chain4`, and `make taps` runs the tap check on its placement.

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, abutment and LEF of every cell, originality of the cells that hold devices, the logic of the five PFAL cells, `tie` and `pal_chain4` (benches stand in for `tap` and `fill`, which have no logic), the routed block, and the specification's rows |
| OpenROAD | the DC grid, pin placement and routing of the blocks |
| ngspice 45 with the kit's OSDI models | characterisation, the studies and benches |
| KLayout 0.30, Magic, Netgen | called by `signoff` |
| Python 3.11 | the `build/venv` environment, pinned in `requirements.txt` |
| GNU Make, patch | the build and the planted faults |

`signoff run signoff/edtile.toml` prints a verdict on its last line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on the pending list, `signoff/pending`, which lists everything that is not met or not built yet.

## Layout of the repository

| Path | Holds |
|---|---|
| `edtile/` | the Python package: row template, schematic reader, layout backends, cell generators, view writers, measurements, studies, and the tiler with its OpenROAD script, GDS merge and tap check |
| `macro/` | the hand-written structural Verilog of the blocks |
| `cells/spice/` | the hand-written schematics, which are the LVS reference |
| `views/` | committed LEF, Verilog and Liberty views and the measured table of the power-clocked cells |
| `benches/` | SPICE benches for the sign-off; `pfal_swing.sp` and `pal_chain4_function.sp` are written by `edtile/characterise/benches.py` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, with own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the user guide, the design review table, study reports and the datasheets of the power-clocked cells |

Everything that is built goes to `build/`, which is never committed.
