"""Liberty of the static cells"""

import argparse
import functools
import math
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from edtile.characterise import ngspice
from edtile.characterise.corners import read_corners
from edtile.characterise.extracted import NetlistError, read_netlist
from edtile.characterise import pfal
from edtile.characterise.pfal import WELL_MODEL
from edtile.characterise.run import Run, RunError, run_all
from edtile.tile.lef import LefError, read_macros

PROGRAM = "build/venv/bin/python -m edtile.views.liberty"
LIBRARY = "edtile"
CELLS = ("tie", "tap", "fill")
FIGURES = "figures.txt"

# supply pins: pg_type, LEF USE and level as a share of the corner's vdd
SUPPLIES = {
    "VDD": ("primary_power", "POWER", 1.0),
    "VSS": ("primary_ground", "GROUND", 0.0),
    # The tap ties the row's NWell to the power clock and feeds no device, so PC is a well pin.
    # Its level is the clock's peak, which the well holds through hold.
    "PC": ("nwell", "POWER", 1.0),
}

# physical cells that synthesis and sizing must leave alone
ATTRIBUTES = {
    "tap": ("dont_touch : true", "dont_use : true"),
    "fill": ("dont_touch : true", "dont_use : true", "is_filler_cell : true"),
}

# leakage bench
GMIN_SPREAD = 0.1
RAIL_SHARE = 0.1

# At ngspice's default gmin of 1e-12 S the shunt that the solver puts across a junction carries
# 3.3 pA at 3.3 V, and at 1e-15 S still 3.3 fA, against 0.7 fA from the tie's well junction at
# 25 C. The bench therefore solves at two far lower gmins and takes their agreement as the sign
# that gmin no longer counts.
GMINS = {"fine": 1e-18, "finer": 1e-21}

# The tie's transistors, on with no voltage across them, gave about 1e-17 W of solver noise, of
# either sign, while one off HV transistor leaks about 0.2 pW and the tie's well junction about
# 2 fW at 25 C. Figures under this floor are written as 0 so that a rebuild gives the same text.
FLOOR_WATTS = 1e-15

# ngspice's default abstol of 1 pA is far coarser than the floor, so the bench sets its own. At
# 1e-18 A Newton's method failed on a tie netlist, and so did gmin and source stepping.
ABSTOL = 1e-16

LEAKAGE_UNIT = 1e-12
DIGITS = 4


class LibertyError(ValueError):
    """An input, a run or a figure from which no Liberty can be written."""


@dataclass(frozen=True)
class Pin:
    name: str
    use: str
    direction: str


@dataclass(frozen=True)
class Cell:
    name: str
    area: float
    ports: tuple
    pins: tuple
    netlist: str
    wells: tuple

    @property
    def supplies(self):
        return [pin for pin in self.pins if pin.name in SUPPLIES]

    @property
    def outputs(self):
        return [pin for pin in self.pins if pin.name not in SUPPLIES]

    def supply(self, pg_type):
        return next(pin.name for pin in self.supplies if SUPPLIES[pin.name][0] == pg_type)

    @property
    def tied_wells(self):
        return [well for well in self.wells if well.net]


@dataclass(frozen=True)
class Leakage:
    watts: float
    functions: dict


# read the inputs

def read_cell(name, extracted, lef, gds):
    """One cell from its extracted netlist, its LEF and its layout, with its pins checked against both."""
    try:
        netlist = read_netlist(Path(extracted) / f"{name}.spice", name)
    except NetlistError as error:
        raise LibertyError(str(error)) from None
    ports = netlist.ports
    lef_path = Path(lef) / f"{name}.lef"
    if not lef_path.is_file():
        raise LibertyError(f"{lef_path}: LEF of {name} is missing")
    try:
        macros = read_macros([lef_path])
    except LefError as error:
        raise LibertyError(str(error)) from None
    if name not in macros:
        raise LibertyError(f"{lef_path}: no MACRO {name}")
    macro = macros[name]
    if sorted(macro.pins) != sorted(ports):
        raise LibertyError(f"{name}: LEF pins {' '.join(macro.pins)} and netlist ports {' '.join(ports)} differ")

    # sort the pins into supplies and outputs
    pins = []
    for pin in macro.pins.values():
        use, direction = pin.use.upper(), pin.direction.upper()
        if pin.name in SUPPLIES:
            pg_type, wanted, _ = SUPPLIES[pin.name]
            if use != wanted:
                raise LibertyError(f"{lef_path}: {pin.name} has USE {use}, and its pg_type {pg_type} needs {wanted}")
        elif use in ("POWER", "GROUND"):
            raise LibertyError(f"{lef_path}: no level is known for the supply pin {pin.name} of {name}")
        elif direction != "OUTPUT":
            raise LibertyError(f"{lef_path}: {pin.name} of {name} is {direction or 'without direction'}; an input "
                               f"needs timing tables, and only cells whose signal pins are all outputs are written here")
        pins.append(Pin(pin.name, use, direction))
    wells = read_wells(name, gds, netlist, pins)
    cell = Cell(name, macro.width * macro.height, ports, tuple(pins), netlist.text, wells)

    # check the rails of the outputs and the well pins
    kinds = {SUPPLIES[pin.name][0] for pin in cell.supplies}
    if cell.outputs and not {"primary_power", "primary_ground"} <= kinds:
        raise LibertyError(f"{lef_path}: {name} has outputs but not both a power and a ground pin")
    for pin in cell.supplies:
        if SUPPLIES[pin.name][0] == "nwell" and any(
                pin.name in (device.drain, device.gate, device.source) for device in netlist.transistors):
            raise LibertyError(f"{netlist.path}: the well pin {pin.name} of {name} reaches a transistor's drain, gate or source")
    return cell


def read_wells(name, gds, netlist, pins):
    """Each merged NWell region of a cell's layout, and the supply pin that its well tie reaches.

    n+ active (Activ outside pSD) inside a region ties it. Every tie of a cell goes on the one net
    that can hold an NWell, a transistor bulk off the substrate or a well pin; a region without a tie
    has no net.
    """
    import klayout.db as db

    # read the layout
    path = Path(gds) / f"{name}.gds"
    if not path.is_file():
        raise LibertyError(f"{path}: layout of {name} is missing")
    try:
        layout, top = pfal.read_layout(path)
    except pfal.CharacterisationError as error:
        raise LibertyError(str(error)) from None
    if top.name != name:
        raise LibertyError(f"{path}: top cell {top.name}, expected {name}")

    nwell, ties = pfal.nwell_ties(layout, top)
    if nwell.is_empty():
        raise LibertyError(f"{path}: no NWell")

    # find the net that the ties reach
    substrate = {pin.name for pin in pins if pin.name in SUPPLIES and SUPPLIES[pin.name][0] == "primary_ground"}
    nets = {device.bulk for device in netlist.transistors if device.bulk not in substrate}
    nets |= {pin.name for pin in pins if pin.name in SUPPLIES and SUPPLIES[pin.name][0] == "nwell"}
    if ties.is_empty() and nets:
        raise LibertyError(f"{path}: {name} has no NWell tie in its layout, but its NWell must reach {' '.join(sorted(nets))}")
    if not ties.is_empty():
        if len(nets) != 1:
            raise LibertyError(f"{path}: {name} has an NWell tie, and its bulks off the substrate and its "
                               f"well pins give no single net for it: {' '.join(sorted(nets)) or 'none'}")
        [net] = nets
        if net not in SUPPLIES or net not in netlist.ports:
            raise LibertyError(f"{path}: the NWell of {name} is tied to {net}, which is no supply pin")

    # measure each region
    wells = []
    for polygon in sorted(nwell.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
        tied = not db.Region(polygon).interacting(ties).is_empty()
        wells.append(pfal.Well.of(polygon, layout.dbu, net if tied else None))
    return tuple(wells)


def read_well_model(path=None):
    """The figures of the kit's NWell junction card, which must all be numbers and give IS at level 1."""
    try:
        figures = pfal.read_well_card(path)
    except pfal.CharacterisationError as error:
        raise LibertyError(str(error)) from None

    # ngspice would take IS as 1e-14 A if it were left out. Only level 1, where area= is a plain
    # factor of IS, has been compared with a hand calculation.
    if not figures.get("is", 0) > 0:
        raise LibertyError(f"{path}: {WELL_MODEL} gives no positive IS")
    if figures.get("level", 1) != 1:
        raise LibertyError(f"{path}: {WELL_MODEL} is of level {figures['level']:g}, and the bench takes area= "
                           f"as a factor of IS, as level 1 does")
    return figures


# leakage bench

def level(pin, vdd):
    return SUPPLIES[pin.name][2] * vdd


def figure_names(cell):
    return {gmin: [f"power_{gmin}"] + [f"level_{pin.name.lower()}_{gmin}" for pin in cell.outputs] for gmin in GMINS}


def leakage_deck(cell, corner, command=PROGRAM):
    """Each supply pin at its level, each output open and each tied well's junction on its pin, at both gmins."""
    sources = {pin.name.lower(): level(pin, corner.vdd) for pin in cell.supplies}
    power = " + ".join(f"{volts:g} * i(v{name})" for name, volts in sources.items())
    lines = [
        f"* leakage of {cell.name} at {corner.name}",
        f"* written by {command}",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".lib cornerDIO.lib dio_{corner.process}",
        f".include {cell.name}.spice",
        f".temp {corner.temp:g}",
        f".option abstol={ABSTOL:g}",
        "",
        *(f"V{name} {name} 0 {volts:g}" for name, volts in sources.items()),
        f"XDUT {' '.join(port.lower() for port in cell.ports)} {cell.name}",
        "",
        "* NWell to substrate junctions of the tied wells, which extraction leaves out",
        *(f"DWELL{index} 0 {well.net.lower()} {WELL_MODEL} area={well.area:g} pj={well.perimeter:g}"
          for index, well in enumerate(cell.tied_wells)),
        "",
        ".control",
        "set num_threads=1",
    ]
    redirect = ">"
    for gmin, names in figure_names(cell).items():
        lines += [f"option gmin={GMINS[gmin]:g}", "op", f"let power_{gmin} = -({power})"]
        lines += [f"let level_{pin.name.lower()}_{gmin} = v({pin.name.lower()})" for pin in cell.outputs]
        for name in names:
            lines.append(f"echo \"{name} = $&{name}\" {redirect} {FIGURES}")
            redirect = ">>"
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def judge(cell, corner, figures, where):
    """Leakage in watts and each output's constant function, from both operating points."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise LibertyError(f"{where}: {name} is {value}")

    # take the greater of the two leakages once they agree
    [first, second] = GMINS
    one, other = figures[f"power_{first}"], figures[f"power_{second}"]
    if abs(one - other) > GMIN_SPREAD * max(abs(one), abs(other)) + FLOOR_WATTS:
        raise LibertyError(f"{where}: leakage of {cell.name} is {one:.4g} W at gmin {GMINS[first]:g} S and "
                           f"{other:.4g} W at {GMINS[second]:g} S, so it hangs on gmin")
    watts = max(one, other)
    if watts < -FLOOR_WATTS:
        raise LibertyError(f"{where}: {cell.name} gives {-watts:.4g} W back to its supplies at DC")
    if watts < FLOOR_WATTS:
        watts = 0.0

    # read each output's rail at both
    functions = {}
    for pin in cell.outputs:
        found = set()
        for gmin in GMINS:
            volts = figures[f"level_{pin.name.lower()}_{gmin}"]
            if volts >= (1 - RAIL_SHARE) * corner.vdd:
                found.add("1")
            elif volts <= RAIL_SHARE * corner.vdd:
                found.add("0")
            else:
                raise LibertyError(f"{where}: {pin.name} of {cell.name} sits at {volts:.4g} V, "
                                   f"within {RAIL_SHARE:.0%} of neither rail of {corner.vdd:g} V")
        if len(found) != 1:
            raise LibertyError(f"{where}: {pin.name} of {cell.name} changes rail with gmin")
        functions[pin.name] = found.pop()
    return Leakage(watts, functions)


def read_leakage(paths, cell, corner):
    [path] = paths
    names = [name for names in figure_names(cell).values() for name in names]
    return judge(cell, corner, ngspice.read_figures(path, names), path)


def leakage_runs(cells, corners, runs_dir, command=PROGRAM):
    return [Run(f"{corner.name}/{cell.name}", Path(runs_dir) / corner.name / cell.name, leakage_deck(cell, corner, command),
                outputs=(FIGURES,), read=functools.partial(read_leakage, cell=cell, corner=corner),
                files={f"{cell.name}.spice": cell.netlist})
            for corner in corners for cell in cells]


# write the library

def number(value, digits=DIGITS):
    """A figure to a fixed number of significant digits, so that a rebuild gives the same text."""
    if value == 0:
        return "0"
    text = f"{value:.{digits}g}"
    if "e" in text or "." not in text:
        return text
    return text.rstrip("0").rstrip(".")


def area_text(area):
    return f"{area:.6f}".rstrip("0").rstrip(".")


def well_note(cell):
    tied = ", ".join(f"{area_text(well.area)} um2 on {well.net}" for well in cell.tied_wells)
    untied = area_text(round(sum(well.area for well in cell.wells if not well.net), 4))
    if not tied:
        return f"{untied} um2 of NWell without a tie, so no junction leakage of its own"
    if untied == "0":
        return f"NWell junction {tied}"
    return f"NWell junction {tied}, and {untied} um2 of NWell without a tie"


def library_text(corner, cells, leakages, command):
    """One corner's library: header, conditions, supplies and the cells."""
    maps = {pin.name: level(pin, corner.vdd) for cell in cells for pin in cell.supplies}
    lines = [
        f"/* written by {command} */",
        f"/* {LIBRARY} static cells at {corner.name}: process {corner.process}, {corner.vdd:g} V, {corner.temp:g} C.",
        "   Leakage is the DC power from every supply pin of the extracted netlist with the outputs open",
        f"   and PC held at the power clock's peak of {SUPPLIES['PC'][2] * corner.vdd:g} V, where the tap's well junction leaks most.",
        f"   The bench adds the NWell to substrate junction that extraction leaves out, the kit's {WELL_MODEL}",
        "   over every NWell region of the layout that holds a well tie, on the pin that the tie reaches.",
        "   A region without a tie floats in a lone cell and draws nothing from its pins. In a row it joins",
        "   the PC well, whose junction leaks through the PC pins of the taps and the power-clocked cells.",
        f"   The figure is the greater of the operating points at gmin {' S and '.join(f'{gmin:g}' for gmin in GMINS.values())} S,",
        f"   and 0 under {FLOOR_WATTS / LEAKAGE_UNIT:g} pW. */",
        f"library ({LIBRARY}_{corner.name}) {{",
        "  delay_model : table_lookup ;",
        "  time_unit : \"1ns\" ;",
        "  voltage_unit : \"1V\" ;",
        "  current_unit : \"1uA\" ;",
        "  pulling_resistance_unit : \"1kohm\" ;",
        "  leakage_power_unit : \"1pW\" ;",
        "  capacitive_load_unit (1, ff) ;",
        "  input_threshold_pct_rise : 50 ;",
        "  input_threshold_pct_fall : 50 ;",
        "  output_threshold_pct_rise : 50 ;",
        "  output_threshold_pct_fall : 50 ;",
        "  slew_lower_threshold_pct_rise : 20 ;",
        "  slew_lower_threshold_pct_fall : 20 ;",
        "  slew_upper_threshold_pct_rise : 80 ;",
        "  slew_upper_threshold_pct_fall : 80 ;",
        "  nom_process : 1 ;",
        f"  nom_voltage : {corner.vdd:g} ;",
        f"  nom_temperature : {corner.temp:g} ;",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1 ;",
        f"    voltage : {corner.vdd:g} ;",
        f"    temperature : {corner.temp:g} ;",
        "  }",
        f"  default_operating_conditions : {corner.name} ;",
        *(f"  voltage_map ({pin}, {volts:g}) ;" for pin, volts in maps.items()),
    ]
    for cell in cells:
        leakage = leakages[cell.name]
        lines += ["", f"  cell ({cell.name}) {{", f"    /* {well_note(cell)} */", f"    area : {area_text(cell.area)} ;",
                  f"    cell_leakage_power : {number(leakage.watts / LEAKAGE_UNIT)} ;",
                  *(f"    {attribute} ;" for attribute in ATTRIBUTES.get(cell.name, ()))]
        for pin in cell.supplies:
            lines += [f"    pg_pin ({pin.name}) {{", f"      voltage_name : {pin.name} ;",
                      f"      pg_type : {SUPPLIES[pin.name][0]} ;", "    }"]
        for pin in cell.outputs:
            lines += [f"    pin ({pin.name}) {{", "      direction : output ;",
                      f"      function : \"{leakage.functions[pin.name]}\" ;",
                      f"      related_power_pin : {cell.supply('primary_power')} ;",
                      f"      related_ground_pin : {cell.supply('primary_ground')} ;", "    }"]
        lines.append("  }")
    lines += ["}", ""]
    return "\n".join(lines)


def library_path(folder, corner):
    return Path(folder) / f"{LIBRARY}_{corner.name}.lib"


def build(names, extracted, lef, gds, runs_dir, out_dir, jobs, corners=None):
    """{file name: text} of every corner's library; nothing is written but the run folders."""
    corners = list((corners or read_corners()).values())
    command = f"{PROGRAM} --extracted {extracted} --lef {lef} --gds {gds} --runs {runs_dir} --out {out_dir}"

    # read the cells and the junction card
    cells = [read_cell(name, extracted, lef, gds) for name in names]
    for cell in cells:
        print(f"read {cell.name}: {cell.area:g} um2, pins {' '.join(pin.name for pin in cell.pins)}, {well_note(cell)}", flush=True)
    model = read_well_model()
    print(f"read {WELL_MODEL}: is {model['is']:g} A per um2 of area", flush=True)

    # run the leakage benches
    runs = leakage_runs(cells, corners, runs_dir, PROGRAM)
    results = dict(zip([run.label for run in runs], run_all(runs, jobs, title="leakage")))

    # compose each corner's text
    texts = {}
    for corner in corners:
        leakages = {cell.name: results[f"{corner.name}/{cell.name}"] for cell in cells}
        for cell in cells:
            print(f"{corner.name} {cell.name}: leakage {leakages[cell.name].watts:.4g} W"
                  + "".join(f", {pin} = {function}" for pin, function in leakages[cell.name].functions.items()), flush=True)
        texts[library_path("", corner).name] = library_text(corner, cells, leakages, command)
    return texts


def write(texts, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out_dir / name).write_text(text)
        print(f"wrote {out_dir / name}", flush=True)


def copy_views(out_dir, views_dir, names):
    """Copy the built libraries into the committed views."""
    views_dir = Path(views_dir)
    views_dir.mkdir(parents=True, exist_ok=True)
    for name in names:
        shutil.copyfile(Path(out_dir) / name, views_dir / name)
        print(f"copied {Path(out_dir) / name} to {views_dir / name}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m edtile.views.liberty", description="Write the Liberty of the static cells, with leakage from ngspice.")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"), help="folder of the netlists NAME.spice from signoff extract")
    parser.add_argument("--lef", type=Path, default=Path("views/lef"), help="folder of NAME.lef")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of the layouts NAME.gds, for the NWell")
    parser.add_argument("--runs", type=Path, default=Path("build/char/static"), help="folder for one ngspice run folder per cell and corner")
    parser.add_argument("--out", type=Path, default=Path("build/lib"), help="folder for the libraries")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time")
    parser.add_argument("--copy-to", type=Path, help="then copy the libraries into this folder")
    args = parser.parse_args(argv)

    try:
        texts = build(CELLS, args.extracted, args.lef, args.gds, args.runs, args.out, args.jobs)
    except (RunError, ngspice.SimulationError, ValueError) as error:
        # An older library left in place would pass for this build's.
        for corner in read_corners().values():
            library_path(args.out, corner).unlink(missing_ok=True)
        print(f"error: {error}", file=sys.stderr)
        print(f"error: no Liberty written to {args.out}", file=sys.stderr)
        return 1
    write(texts, args.out)
    if args.copy_to:
        copy_views(args.out, args.copy_to, texts)
    return 0


if __name__ == "__main__":
    sys.exit(main())
