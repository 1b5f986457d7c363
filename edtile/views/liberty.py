"""Liberty of the static cells"""

import argparse
import functools
import math
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from edtile.characterise import ngspice
from edtile.characterise.run import Run, RunError, run_all
from edtile.characterise.corners import read_corners
from edtile.characterise.extracted import NetlistError, read_netlist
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
FINE_GMIN = 1e-15
GMIN_SPREAD = 0.1
RAIL_SHARE = 0.1
GMINS = ("default", "fine")

# A cell with no DC path gave about 1e-17 W of solver noise, of either sign, while one off HV
# transistor leaks about 0.2 pW. Figures under this floor are written as 0 so that a rebuild gives
# the same text.
FLOOR_WATTS = 1e-15

# ngspice's default abstol of 1 pA is far coarser than the floor, so the bench sets its own.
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

    @property
    def supplies(self):
        return [pin for pin in self.pins if pin.name in SUPPLIES]

    @property
    def outputs(self):
        return [pin for pin in self.pins if pin.name not in SUPPLIES]

    def supply(self, pg_type):
        return next(pin.name for pin in self.supplies if SUPPLIES[pin.name][0] == pg_type)


@dataclass(frozen=True)
class Leakage:
    watts: float
    functions: dict


# read the inputs

def read_cell(name, extracted, lef):
    """One cell from its extracted netlist and its LEF, with its pins checked against both."""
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
    cell = Cell(name, macro.width * macro.height, ports, tuple(pins), netlist.text)

    # check the rails of the outputs and the well pins
    kinds = {SUPPLIES[pin.name][0] for pin in cell.supplies}
    if cell.outputs and not {"primary_power", "primary_ground"} <= kinds:
        raise LibertyError(f"{lef_path}: {name} has outputs but not both a power and a ground pin")
    for pin in cell.supplies:
        if SUPPLIES[pin.name][0] == "nwell" and any(
                pin.name in (device.drain, device.gate, device.source) for device in netlist.transistors):
            raise LibertyError(f"{netlist.path}: the well pin {pin.name} of {name} reaches a transistor's drain, gate or source")
    return cell


# leakage bench

def level(pin, vdd):
    return SUPPLIES[pin.name][2] * vdd


def figure_names(cell):
    return {gmin: [f"power_{gmin}"] + [f"level_{pin.name.lower()}_{gmin}" for pin in cell.outputs] for gmin in GMINS}


def leakage_deck(cell, corner, command=PROGRAM):
    """Each supply pin at its level and each output open, at the default gmin and at a fine one."""
    sources = {pin.name.lower(): level(pin, corner.vdd) for pin in cell.supplies}
    power = " + ".join(f"{volts:g} * i(v{name})" for name, volts in sources.items())
    lines = [
        f"* leakage of {cell.name} at {corner.name}",
        f"* written by {command}",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".include {cell.name}.spice",
        f".temp {corner.temp:g}",
        f".option abstol={ABSTOL:g}",
        "",
        *(f"V{name} {name} 0 {volts:g}" for name, volts in sources.items()),
        f"XDUT {' '.join(port.lower() for port in cell.ports)} {cell.name}",
        "",
        ".control",
        "set num_threads=1",
    ]
    redirect = ">"
    for gmin, names in figure_names(cell).items():
        if gmin == "fine":
            lines.append(f"option gmin={FINE_GMIN:g}")
        lines += ["op", f"let power_{gmin} = -({power})"]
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
    default, fine = figures["power_default"], figures["power_fine"]
    if abs(default - fine) > GMIN_SPREAD * max(abs(default), abs(fine)) + FLOOR_WATTS:
        raise LibertyError(f"{where}: leakage of {cell.name} is {default:.4g} W at the default gmin and "
                           f"{fine:.4g} W at {FINE_GMIN:g} S, so it hangs on gmin")
    watts = max(default, fine)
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


def library_text(corner, cells, leakages, command):
    """One corner's library: header, conditions, supplies and the cells."""
    maps = {pin.name: level(pin, corner.vdd) for cell in cells for pin in cell.supplies}
    lines = [
        f"/* written by {command} */",
        f"/* {LIBRARY} static cells at {corner.name}: process {corner.process}, {corner.vdd:g} V, {corner.temp:g} C.",
        "   Leakage is the DC power from every supply pin of the extracted netlist with the outputs open,",
        f"   the greater of the operating points at the default gmin and at {FINE_GMIN:g} S, and 0 under",
        f"   {FLOOR_WATTS / LEAKAGE_UNIT:g} pW. The extracted netlists hold no NWell-to-substrate junction. */",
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
        lines += ["", f"  cell ({cell.name}) {{", f"    area : {area_text(cell.area)} ;",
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


def build(names, extracted, lef, runs_dir, out_dir, jobs, corners=None):
    """{file name: text} of every corner's library; nothing is written but the run folders."""
    corners = list((corners or read_corners()).values())
    command = f"{PROGRAM} --extracted {extracted} --lef {lef} --runs {runs_dir} --out {out_dir}"

    # read the cells
    cells = [read_cell(name, extracted, lef) for name in names]
    for cell in cells:
        print(f"read {cell.name}: {cell.area:g} um2, pins {' '.join(pin.name for pin in cell.pins)}", flush=True)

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
    parser.add_argument("--runs", type=Path, default=Path("build/char/static"), help="folder for one ngspice run folder per cell and corner")
    parser.add_argument("--out", type=Path, default=Path("build/lib"), help="folder for the libraries")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time")
    parser.add_argument("--copy-to", type=Path, help="then copy the libraries into this folder")
    args = parser.parse_args(argv)

    try:
        texts = build(CELLS, args.extracted, args.lef, args.runs, args.out, args.jobs)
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
