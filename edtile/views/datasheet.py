"""Datasheets of the power-clocked cells"""

import argparse
import csv
import io
import math
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from matplotlib import style
from matplotlib.figure import Figure

from edtile import schematic
from edtile.characterise import measure, pfal
from edtile.template import DEVICES, PAL3V3
from edtile.tile.lef import LefError, read_macros

PROGRAM = "build/venv/bin/python -m edtile.views.datasheet"
DEFAULT_TABLE = Path("build/tables/pfal_cells.csv")
DEFAULT_TRACES = Path("build/char/traces")
DEFAULT_OUT = Path("build/datasheets")
DEFAULT_SPICE = Path("cells/spice")
DEFAULT_LEF = Path("views/lef")

# folder of the characterisation runs when a note does not give its --out
DEFAULT_RUNS = "build/char"

FUNCTIONS = {"pfal_buf": "Y = A", "pfal_and2": "Y = A & B", "pfal_xor2": "Y = A ^ B", "pfal_mux2": "Y = S ? B : A",
             "spare_pfal_and2": "Y = A & B"}
KINDS = {"pfal_buf": "buffer", "pfal_and2": "AND gate", "pfal_xor2": "XOR gate", "pfal_mux2": "multiplexer",
         "spare_pfal_and2": "spare AND gate"}
NETWORKS = {
    "pfal_buf": "one NMOS from PC to Y with A on its gate, and one from PC to Y_N with A_N",
    "pfal_and2": "NMOS A and B in series from PC to Y, and NMOS A_N and B_N in parallel from PC to Y_N",
    "pfal_xor2": "the series pairs A, B_N and A_N, B from PC to Y, and the series pairs A, B and A_N, B_N from PC "
                 "to Y_N",
    "pfal_mux2": "the series pairs S, B and S_N, A from PC to Y, and the series pairs S, B_N and S_N, A_N from PC "
                 "to Y_N, the select next to PC in every pair",
    "spare_pfal_and2": "NMOS A and B in series from PC to Y, and NMOS A_N and B_N in parallel from PC to Y_N",
}

# what a cell is for beyond its function, as paragraphs after the design
USES = {
    "pfal_xor2": [
        "Taking Y_N as the true rail and Y as the complement gives XNOR, so no XNOR cell is needed.",
    ],
    "spare_pfal_and2": [
        "The cell is a spare for metal-only changes. It has the ports, the function and the devices of "
        "``pfal_and2``, and a change in the metal layers alone can connect it to a power clock and to inputs in "
        "place of a gate that must be added.",
        "In a block the spare sits idle, with its inputs and its PC pin on the LO net of a ``tie`` cell, so it "
        "draws no power and does not resolve a random state. Its PMOS therefore sit in an NWell island of their own, "
        "tied to the cell's own PC pin and at least 1.8 um from the row's wells. In the row's shared well its PC, "
        "and with it LO, would join the row's power clock through the taps. Its LEF gives PC as USE SIGNAL, so that "
        "the router wires it to LO, and the tiler leaves it out of the row's PC power net.",
        "The outline also carries the row's NWell band, which no port of the cell reaches and which the taps hold "
        "on the row's clock. That band is no load on the spare's PC. The figures below are those of the spare put "
        "to use, with its PC driven as a power clock in the same way as that of ``pfal_and2``.",
    ],
}
PATTERNS = {
    "alternating": "the input word alternating between 1 and 0 from cycle to cycle",
    "vectors": "a word sequence in which every input word follows every other",
    "transitions": "a shorter word sequence in which every input word follows a word of each output level once, "
                   "so that it holds every input word and every output transition",
}

TRACE_COLUMNS = ["time_ns", "pc_v", "y_v", "y_n_v", "i_pc_ua"]
TRACE_RUN = re.compile(r"^# (?P<run>[\w.]+/(?P<cell>\w+)/\w+), (?P<detail>cycle \d+, word [01]+)$")
MINIMUM_SAMPLES = 9
TEXT_COLUMNS = pfal.TEXT_COLUMNS
PHASE_NAMES = ("evaluate", "hold", "recover", "wait")


class DatasheetError(ValueError):
    """An input from which no datasheet can be written."""


# read the notes of the table

@dataclass(frozen=True)
class Bench:
    """Conditions and constants of the characterisation, as the table's notes give them."""

    runs: str
    dut_phase: int
    load_cell: str
    load_phase: int
    wire_ff: str
    well_model: str
    cj: str
    vj: str
    m: str
    wells: dict
    rate_periods: tuple


def option(line, name, default):
    match = re.search(rf"--{name}\s+(\S+)", line or "")
    return match[1] if match else default


def read_notes(path, notes):
    def find(pattern, what):
        for note in notes:
            match = re.search(pattern, note)
            if match:
                return match
        raise DatasheetError(f"{path}: no note gives {what}")

    setup = find(r"the cell on PC(\d) of four-phase clocks.*loaded by an extracted (\w+) on PC(\d) "
                 r"and ([\d.]+) fF of wiring on each output rail", "the bench of the runs")
    junction = find(r"NWell junction: the kit's (\w+) .*cj = ([\d.eE+-]+) aF/um2, vj = ([\d.eE+-]+) V, "
                    r"m = ([\d.eE+-]+)", "the NWell junction")
    rates = find(r"shortest period of ([\d. ]+) ns", "the periods of the rate search")
    wells = {}
    for note in notes:
        match = re.match(r"(\w+): NWell ([\d.]+) um2 and [\d.]+ um, PC to VDD ([\d.eE+-]+) fF", note)
        if match:
            wells[match[1]] = (match[2], match[3])
    writer = notes[0] if notes and notes[0].startswith("written by ") else ""
    return Bench(option(writer, "out", DEFAULT_RUNS), int(setup[1]), setup[2], int(setup[3]), setup[4],
                 junction[1], junction[2], junction[3], junction[4], wells, tuple(rates[1].split()))


# read and check the table

def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def input_rails(cell):
    return [rail for name in pfal.INPUTS[cell] for rail in (name, f"{name}_N")]


def check_row(path, line, row, corners):
    where = f"{path}: row {line}"
    if None in row or None in row.values():
        raise DatasheetError(f"{where} does not have exactly the table's {len(pfal.COLUMNS)} columns")
    cell, corner = row["cell"], row["corner"]
    where = f"{path}: {cell} {corner}"
    if cell not in FUNCTIONS or cell not in pfal.INPUTS:
        raise DatasheetError(f"{where}: no datasheet is known for cell {cell!r}")
    if corner not in corners:
        raise DatasheetError(f"{where}: {corner!r} is not a corner of the sign-off")
    for column in ("pattern", "rate_pattern"):
        if row[column] not in PATTERNS:
            raise DatasheetError(f"{where}: unknown input pattern {row[column]!r} in {column}")

    # check every figure
    rails = {f"cin_{rail.lower()}_ff" for rail in input_rails(cell)}
    for column in pfal.COLUMNS:
        if column in TEXT_COLUMNS:
            if not row[column]:
                raise DatasheetError(f"{where}: {column} is empty")
            continue
        if column.startswith("cin_") and column not in rails:
            if row[column]:
                raise DatasheetError(f"{where}: {column} is given, but {cell} has no such pin")
            continue
        if column == "first_miss_ns" and not row[column]:
            continue
        number(row[column], f"{where}: {column}")

    expected = corners[corner]
    if (row["process"] != expected.process or not math.isclose(number(row["vdd_v"], where), expected.vdd)
            or not math.isclose(number(row["temp_c"], where), expected.temp)):
        raise DatasheetError(f"{where}: process, vdd or temperature is not that of the sign-off corner")


def read_rows(path, corners):
    """Rows by cell and corner, every cell at every sign-off corner, with the table's notes."""
    try:
        rows, notes = pfal.read_table(path)
    except pfal.CharacterisationError as error:
        raise DatasheetError(str(error)) from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{path}: not readable: {error}") from None
    if not rows:
        raise DatasheetError(f"{path}: the table has no row")

    by_cell = {}
    for line, row in enumerate(rows, 1):
        check_row(path, line, row, corners)
        found = by_cell.setdefault(row["cell"], {})
        if row["corner"] in found:
            raise DatasheetError(f"{path}: {row['cell']} has two rows at {row['corner']}")
        found[row["corner"]] = row
    for cell, found in by_cell.items():
        missing = [corner for corner in corners if corner not in found]
        if missing:
            raise DatasheetError(f"{path}: {cell} has no row at {', '.join(missing)}")
    return by_cell, notes


# read a trace

@dataclass(frozen=True)
class Trace:
    path: Path
    runs: str
    run: str
    detail: str
    columns: dict

    @property
    def corner(self):
        return self.run.split("/")[0]


def read_trace(path, cell, corners):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: trace of {cell} is missing")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not readable: {error}") from None

    # check the notes and the header
    if len(lines) < 3 or not lines[0].startswith("# "):
        raise DatasheetError(f"{path}: no note of the trace's writer")
    run = TRACE_RUN.match(lines[1])
    if not run:
        raise DatasheetError(f"{path}: second line does not name the run, cycle and word")
    if run["cell"] != cell or run["run"].split("/")[0] not in corners:
        raise DatasheetError(f"{path}: run {run['run']} is not one of {cell} at a sign-off corner")
    if lines[2].split(",") != TRACE_COLUMNS:
        raise DatasheetError(f"{path}: header is not {','.join(TRACE_COLUMNS)}")
    samples = []
    for line_number, line in enumerate(lines[3:], 4):
        fields = line.split(",")
        if len(fields) != len(TRACE_COLUMNS):
            raise DatasheetError(f"{path}: line {line_number} has {len(fields)} fields")
        samples.append([number(field, f"{path}: line {line_number}") for field in fields])
    if len(samples) < MINIMUM_SAMPLES:
        raise DatasheetError(f"{path}: {len(samples)} samples, fewer than {MINIMUM_SAMPLES}")
    times = [sample[0] for sample in samples]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise DatasheetError(f"{path}: times do not rise")
    columns = {name: tuple(sample[k] for sample in samples) for k, name in enumerate(TRACE_COLUMNS)}
    trace = Trace(path, option(lines[0], "out", DEFAULT_RUNS), run["run"], run["detail"], columns)
    phases(trace)
    return trace


def crossing(times, values, level, rising, after=-math.inf):
    for k in range(len(values) - 1):
        if times[k] < after:
            continue
        first, second = values[k], values[k + 1]
        if (first < level <= second) if rising else (first > level >= second):
            return times[k] + (level - first) / (second - first) * (times[k + 1] - times[k])
    return None


def phases(trace):
    """(name, start, stop) of each phase of PC within the trace, found from its half-amplitude crossings."""
    times, pc = trace.columns["time_ns"], trace.columns["pc_v"]
    period = times[-1] - times[0]
    half = max(pc) / 2
    rise = crossing(times, pc, half, rising=True)
    fall = crossing(times, pc, half, rising=False, after=rise if rise is not None else math.inf)

    # A trapezoid of equal quarters crosses half its amplitude half a period apart.
    if rise is None or fall is None or abs(fall - rise - period / 2) > period / 20:
        raise DatasheetError(f"{trace.path}: PC is not one cycle of a four-phase trapezoid")
    evaluate = rise - period / 8
    found = []
    for quarter in range(-1, 5):
        start = max(evaluate + quarter * period / 4, times[0])
        stop = min(evaluate + (quarter + 1) * period / 4, times[-1])
        if stop - start > period / 100:
            found.append((PHASE_NAMES[quarter % 4], start, stop))
    return found


# draw the cycle

# The styles start from matplotlib's defaults, so that no matplotlibrc of the machine changes the plot, and fix
# the SVG hash salt, so that the ids of clip paths are the same in every run.
PLOT_STYLE = {"svg.hashsalt": "edtile datasheet", "svg.fonttype": "none", "font.size": 9}
COLOURS = {"pc_v": "#222222", "y_v": "#1f5fbf", "y_n_v": "#d0402a", "i_pc_ua": "#2a8a3a"}
LABELS = {"pc_v": "PC", "y_v": "Y", "y_n_v": "Y_N", "i_pc_ua": "PC current"}
RAMPS = ("evaluate", "recover")


def plot_style():
    return style.context(["default", PLOT_STYLE])


def cycle_figure(trace):
    """Figure of one cycle: PC, Y and Y_N in the upper panel, the PC current in the lower, the ramps shaded."""
    times = trace.columns["time_ns"]
    with plot_style():
        plot = Figure(figsize=(6.4, 4.2))
        volts, current = plot.subplots(2, 1, sharex=True, height_ratios=(9, 5))
        plot.subplots_adjust(left=0.1, right=0.97, top=0.92, bottom=0.2, hspace=0.08)

        # shade the ramps and name the phases
        for name, start, stop in phases(trace):
            if name in RAMPS:
                for axes in (volts, current):
                    axes.axvspan(start, stop, color="#eeeeee", linewidth=0, zorder=0)
            volts.text((start + stop) / 2, 1.02, name, transform=volts.get_xaxis_transform(),
                       ha="center", va="bottom")

        # The raised rail lies on PC through evaluate and hold, so PC is drawn last and dashed.
        curves = {}
        for axes, names in ((volts, ("y_v", "y_n_v", "pc_v")), (current, ("i_pc_ua",))):
            axes.axhline(0, color="#999999", linewidth=0.6, zorder=1)
            axes.grid(axis="y", color="#dddddd", linewidth=0.6)
            axes.set_axisbelow(True)
            for name in names:
                curves[name], = axes.plot(times, trace.columns[name], color=COLOURS[name], linewidth=1.4,
                                          label=LABELS[name], linestyle="--" if name == "pc_v" else "-", zorder=2)

        # label the axes and the curves
        volts.set_xlim(times[0], times[-1])
        volts.set_ylabel("voltage (V)")
        current.set_ylabel("current (uA)")
        current.set_xlabel("time (ns)")
        plot.legend(handles=[curves[name] for name in TRACE_COLUMNS[1:]], loc="lower center", ncols=4, frameon=False)
    return plot


def xml_comment(text):
    if "--" in text:
        raise DatasheetError(f"{text!r} cannot stand in an XML comment, which may not hold a double hyphen")
    return f"<!-- {text} -->"


def cycle_svg(trace, cell, note):
    """The cycle plot as SVG, with notes of its writer and of its run after the XML declaration."""
    notes = [xml_comment(f"written by {note}"), xml_comment(f"{trace.run}, {trace.detail}")]
    buffer = io.StringIO()
    with plot_style():
        cycle_figure(trace).savefig(buffer, format="svg",
                                   metadata={"Date": None, "Title": f"{cell}, one cycle at {trace.corner}"})
    declaration, rest = buffer.getvalue().split("\n", 1)
    return "\n".join([declaration, *notes, rest])


# write the page

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        cells = [str(cell) for cell in row]
        lines.append(f"   * - {cells[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines + [""]


def heading(text, underline):
    return [text, underline * len(text), ""]


def figure(row, column, blank="none"):
    return row[column] or blank


def port_description(port, cell, uses_vdd):
    if port == "PC" and cell.startswith("spare_"):
        return ("power clock once the spare is put to use, which supplies the cell and biases its own NWell island, "
                "and the LO net of a tie cell while it sits idle")
    if port == "PC":
        return "power clock of the cell's phase, which supplies the cell and biases its NWell and PMOS bulks"
    if port == "VDD":
        return "DC supply" if uses_vdd else "row supply rail, which no device of the cell uses"
    if port == "VSS":
        return "ground of the NMOS latch and bulks, and of the substrate tie"
    if port == "Y":
        return "true rail of the output"
    if port == "Y_N":
        return "complement rail of the output"
    if port in pfal.INPUTS[cell]:
        return f"true rail of input {port}"
    if port.endswith("_N") and port[:-2] in pfal.INPUTS[cell]:
        return f"complement rail of input {port[:-2]}"
    raise DatasheetError(f"{cell}: no description known for port {port}")


@dataclass(frozen=True)
class Cell:
    name: str
    ports: list
    devices: tuple
    width: float
    height: float


def read_cell(name, spice, lef):
    """Ports from the schematic with direction and use from the LEF, devices and size."""
    try:
        drawn = schematic.read(Path(spice) / f"{name}.spice", name)
        macros = read_macros([Path(lef) / f"{name}.lef"])
    except (schematic.SchematicError, LefError) as error:
        raise DatasheetError(str(error)) from None
    if name not in macros:
        raise DatasheetError(f"{Path(lef) / f'{name}.lef'}: no macro {name}")
    macro = macros[name]
    if set(macro.pins) != set(drawn.ports):
        raise DatasheetError(f"{name}: the LEF pins {sorted(macro.pins)} are not the schematic's ports "
                             f"{sorted(drawn.ports)}")
    uses_vdd = any("VDD" in (device.drain, device.source, device.gate, device.bulk) for device in drawn.devices)
    ports = [(port, macro.pins[port].direction, macro.pins[port].use, port_description(port, name, uses_vdd))
             for port in drawn.ports]
    return Cell(name, ports, drawn.devices, macro.width, macro.height)


def rate_folder(row, name):
    """The folder name of the rate run at the shortest period met, or of the main run when that is the main period."""
    period = number(row["rate_period_ns"], name)
    if math.isclose(period, number(row["period_ns"], name)):
        return row["pattern"]
    return f"{row['rate_pattern']}_t{period:g}ns"


def page(cell, rows, bench, stated, trace, command):
    name = cell.name
    corners = list(rows)
    pmos = [device for device in cell.devices if device.kind == "pmos"]
    nmos = [device for device in cell.devices if device.kind == "nmos"]
    lengths = " and ".join(f"{length:g}" for length in sorted({device.l for device in cell.devices}))
    rails = input_rails(name)
    first = rows[corners[0]]
    lines = [f".. written by {command}", ""]

    # introduce the design
    lines += heading(f"{name} datasheet", "=")
    lines += [
        f"``{name}`` is a PFAL {KINDS[name]} for one phase of the four-phase power clocks. It evaluates "
        f"{FUNCTIONS[name]} in dual rail, and Y_N carries the complement of Y. Its function network ({NETWORKS[name]}) "
        "lifts one rail with PC, and a cross-coupled latch (two PMOS from PC, two NMOS to VSS) completes and holds "
        "the swing.",
        "",
        f"The cell holds {len(cell.devices)} transistors ({len(pmos)} ``{DEVICES['pmos']}`` "
        f"and {len(nmos)} ``{DEVICES['nmos']}``, L = {lengths} um) and is "
        f"{PAL3V3.sites(cell.width)} sites of ``{PAL3V3.name}`` wide ({cell.width:g} x {cell.height:g} um).",
        "",
    ]
    for paragraph in USES.get(name, []):
        lines += [paragraph, ""]

    # tabulate the function
    lines += heading("Function", "-")
    words = [[(value >> (len(pfal.INPUTS[name]) - 1 - k)) & 1 for k in range(len(pfal.INPUTS[name]))]
             for value in range(2 ** len(pfal.INPUTS[name]))]
    function_rows = []
    for word in words:
        out = pfal.function(name, word)
        function_rows.append([str(level) for bit in word for level in (bit, 1 - bit)] + [str(out), str(1 - out)])
    lines += list_table([*rails, "Y", "Y_N"], function_rows)
    lines += [
        "The outputs are valid in hold, when a cell on the next phase evaluates them.",
        "",
    ]

    # list the ports
    lines += heading("Ports", "-")
    lines += list_table(["Name", "Direction", "Use", "Description"],
                        [[port, direction, use, description] for port, direction, use, description in cell.ports],
                        widths=(12, 14, 12, 62))

    # state the protocol
    lines += heading("Protocol", "-")
    inputs = " and ".join(f"{rail}" for rail in rails) if len(rails) == 2 else ", ".join(rails)
    lines += [
        "The cell is placed on one phase PCk and takes its inputs from cells on PC(k-1). Each power clock is a "
        "trapezoid in four equal quarters of its period T, and PCk lags PC0 by k T/4. The inputs must follow the "
        "table below, as the outputs of a PFAL cell on the previous phase do.",
        "",
    ]
    lines += list_table(
        ["Phase of PCk", "PCk", f"Inputs ({inputs})", "Outputs (Y and Y_N)"],
        [["evaluate", "rises from 0 V to the amplitude", "valid, each pair complementary",
          "one rail follows PC up, the other stays low"],
         ["hold", "high", "fall to 00", "held by the latch"],
         ["recover", "falls to 0 V", "00", "the high rail follows PC down to the residue"],
         ["wait", "low", "valid again (the next word)", "residue on the old high rail, both rails undriven"]])
    lines += [
        "A pair that is not complementary while PC rises leaves the latch undecided, and the Verilog model then "
        "gives x on both outputs. Every output must meet the stated swing, whose limits are listed beside the "
        "measured levels below.",
        "",
    ]

    # tabulate the measured figures
    lines += heading("Measured figures", "-")
    folders = " and ".join(f"``{bench.runs}/{corner}/{name}/{rows[corner]['pattern']}``" for corner in corners)
    lines += [
        f"The cell was measured on its extracted netlist on PC{bench.dut_phase} of four-phase power clocks, with "
        f"ramps of T/4. Its inputs are shaped as the outputs of a stage on PC{bench.dut_phase - 1} (00 in every "
        f"recover), and its outputs drive an extracted ``{bench.load_cell}`` on PC{bench.load_phase} and "
        f"{bench.wire_ff} fF of wiring on each rail. The input pattern is {PATTERNS[first['pattern']]}. "
        f"The figures come from the characterisation run of ``make char``, in {folders}, and are rounded to three "
        "significant digits.",
        "",
    ]
    limits = {
        "highest_low_v": f"at most {stated.highest_low:g}",
        "lowest_high_fraction": f"at least {stated.high_fraction:g}",
        "residue_v": f"at most {stated.residue:g}",
    }
    measured = [
        ("Process", "", "process"),
        ("Supply and PC amplitude", "V", "vdd_v"),
        ("Temperature", "C", "temp_c"),
        ("PC period T", "ns", "period_ns"),
        ("Highest 0 at the end of hold", "V", "highest_low_v"),
        ("Lowest 1 at the end of hold", "share of amplitude", "lowest_high_fraction"),
        ("Residue at the end of recover", "V", "residue_v"),
        ("Latency, PC to the rising rail at half amplitude", "ns", "latency_ns"),
        ("Peak PC current", "uA", "peak_pc_ua"),
        ("RMS PC current", "uA", "rms_pc_ua"),
        ("PC energy per cycle", "fJ", "energy_pc_fj"),
        ("VDD energy per cycle, window rule", "fJ", "energy_vdd_fj"),
        ("VDD energy per cycle, instant by instant", "fJ", "energy_vdd_instant_fj"),
        ("Input energy per cycle", "fJ", "energy_inputs_fj"),
        ("Output energy per cycle", "fJ", "energy_outputs_fj"),
        ("Heat per cycle", "fJ", "heat_fj"),
    ]
    lines += list_table(["Figure", "Unit", *corners, "Limit"],
                        [[text, unit, *(figure(rows[corner], column) for corner in corners), limits.get(column, "")]
                         for text, unit, column in measured],
                        widths=(34, 14, *(14,) * len(corners), 12))
    lines += [
        "Currents and energies are taken over the steady-state window of the run and given per cycle. "
        "The levels are judged on every word but the first.",
        "",
        "- PC energy is signed, so the energy that the power clock takes back in recover is credited to the cell.",
        "- VDD energy is given by the window rule first and instant by instant second. The window rule integrates "
        "VDD over the whole window and counts the result once if it is positive, because the rail absorbs "
        "displacement charge that the well hands back later. The instant figure counts only the instants at which "
        "VDD delivers and is an upper bound.",
        "- Input energy is signed and is negative where the cell hands energy back to the stage that drives it.",
        "- Output energy is what the load hands into the cell through Y and Y_N, signed.",
        "- Heat is the sum of the PC, VDD, input and output energy, with VDD taken as its signed window integral.",
        "",
        "With every input held at 1 from cycle to cycle (the ``constant`` run beside each of the runs above), "
        "the cell gives the figures below.",
        "",
    ]
    constant = [
        ("Peak PC current", "uA", "peak_pc_constant_ua"),
        ("PC energy per cycle", "fJ", "energy_pc_constant_fj"),
        ("Heat per cycle", "fJ", "heat_constant_fj"),
    ]
    lines += list_table(["Figure", "Unit", *corners],
                        [[text, unit, *(figure(rows[corner], column) for corner in corners)]
                         for text, unit, column in constant])

    # describe the load on PC
    area, pc_vdd = bench.wells.get(name, (None, None))
    if area is None:
        raise DatasheetError(f"{name}: no note gives its NWell and its PC to VDD capacitance")
    lines += heading("Load on the power clock", "-")
    lines += [
        "The cell loads its phase with the charge that PC delivers into it every cycle. The charge counts only the "
        "instants at which PC delivers and includes the extracted wiring on PC, the NWell junction and the charge "
        "into the output load. It depends on the data, so it is given for the switching input of the runs above "
        "and for the constant input (every input held at 1), each with its effective capacitance (the charge "
        "divided by the amplitude). A power-clock generator must deliver the sum of the charge per cycle over "
        "every cell on its phase.",
        "",
        "The last three rows give the part of the load that does not depend on the data. It is contained in both "
        "charges and both effective capacitances and must not be added to them. The wiring is the extracted "
        f"capacitance on PC, which includes {pc_vdd} fF from PC to VDD. The junction is the kit's "
        f"``{bench.well_model}`` diode (cj = {bench.cj} aF/um2, vj = {bench.vj} V, m = {bench.m}, no sidewall term) "
        f"over the cell's NWell that holds a well tie ({area} um2), and its figure is its charge from 0 V to the "
        "amplitude, divided by the amplitude.",
        "",
    ]

    def given(column):
        return [rows[corner][column] for corner in corners]

    def effective(column):
        return [pfal.significant(number(rows[corner][column], name) / number(rows[corner]["vdd_v"], name))
                for corner in corners]

    fixed = [pfal.significant(number(rows[corner]["pc_wiring_ff"], name) + number(rows[corner]["pc_well_ff"], name))
             for corner in corners]
    lines += list_table(["Figure", "Unit", *corners],
                        [["PC charge per cycle, switching input", "fC", *given("pc_charge_fc")],
                         ["Effective PC capacitance, switching input", "fF", *effective("pc_charge_fc")],
                         ["PC charge per cycle, constant input", "fC", *given("pc_charge_constant_fc")],
                         ["Effective PC capacitance, constant input", "fF", *effective("pc_charge_constant_fc")],
                         ["PC wiring capacitance", "fF", *given("pc_wiring_ff")],
                         ["NWell junction capacitance", "fF", *given("pc_well_ff")],
                         ["Part that does not depend on the data", "fF", *fixed]])

    # tabulate the input capacitance
    lines += heading("Input capacitance", "-")
    lines += [
        "The input capacitance of a pin is the charge that its driver delivers during the pin's rising ramp, "
        "divided by the amplitude. The driving stage must supply it in its own evaluate.",
        "",
    ]
    lines += list_table(["Pin", "Unit", *corners],
                        [[rail, "fF", *(rows[corner][f"cin_{rail.lower()}_ff"] for corner in corners)]
                         for rail in rails])

    # state the rate
    try:
        rate, slowest = pfal.library_rate({"corner": corner, "max_rate_mhz": rows[corner]["max_rate_mhz"]}
                                          for corner in corners)
    except pfal.CharacterisationError as error:
        raise DatasheetError(f"{name}: {error}") from None
    lines += heading("Maximum rate", "-")
    lines += [
        f"The maximum PC rate of ``{name}`` is {pfal.significant(rate)} MHz. It is the least of the rates at the "
        f"corners below and is set at {slowest}. This rate holds for the load of the measured figures, one "
        f"extracted ``{bench.load_cell}`` on the next phase and {bench.wire_ff} fF of wiring on each rail. A rail "
        "that drives more is left with a higher residue, so its rate is lower, and ``pal_chain4`` fails the stated "
        "residue on its inner nets at T = 20 ns at ``typ_3p3V_25C``, with every word right.",
        "",
        "The maximum PC rate at a corner is 1 over the shortest period of the rate search "
        f"({', '.join(bench.rate_periods)} ns) at which the cell gives the right word and meets the stated swing, "
        "at that period and at every longer one. The search runs the periods longest first and stops at the "
        "first missed period, and the table gives the first way in which the cell misses there. "
        f"At T = {first['period_ns']} ns the search takes the runs above, and at every shorter period it runs "
        f"{PATTERNS[first['rate_pattern']]}. "
        f"The rate runs sit beside the runs above, with the period in the folder name (such as "
        f"``{bench.runs}/{corners[0]}/{name}/{rate_folder(first, name)}``). "
        f"Every other figure of this datasheet is taken at T = {first['period_ns']} ns.",
        "",
    ]
    lines += list_table(["Figure", "Unit", *corners],
                        [["Maximum PC rate", "MHz", *(rows[corner]["max_rate_mhz"] for corner in corners)],
                         ["Shortest period met", "ns", *(rows[corner]["rate_period_ns"] for corner in corners)],
                         ["First period missed", "ns", *(figure(rows[corner], "first_miss_ns") for corner in corners)],
                         ["Miss at that period", "", *(rows[corner]["rate_limit"] for corner in corners)],
                         ["Word sequence below T", "", *(rows[corner]["rate_pattern"] for corner in corners)]])

    # place the cycle plot
    lines += heading("One cycle", "-")
    lines += [
        f".. figure:: {name}.svg",
        f"   :alt: PC, Y, Y_N and the PC current of {name} over one cycle",
        "",
        f"   One cycle of ``{name}`` at {trace.corner} ({trace.detail}), from the characterisation run of "
        f"``make char`` in ``{trace.runs}/{trace.run}``. The upper panel shows PC, Y and Y_N in volts and the "
        "lower panel the current that PC delivers in uA. The ramps are shaded.",
        "",
    ]
    return "\n".join(lines)


# the command

def arguments(options):
    """The options that shape the pages, as (name, value) pairs; --copy-to changes no page."""
    pairs = [("table", options.table), ("traces", options.traces), ("out", options.out)]
    if options.spice != DEFAULT_SPICE:
        pairs.append(("spice", options.spice))
    if options.lef != DEFAULT_LEF:
        pairs.append(("lef", options.lef))
    return pairs


def command_line(pairs):
    return " ".join([PROGRAM, *(f"--{name} {value}" for name, value in pairs)])


def svg_note(pairs):
    # An XML comment may not hold a double hyphen, so the SVG names the options without their dashes.
    return f"{PROGRAM} ({', '.join(f'{name} {value}' for name, value in pairs)})"


def build(options):
    """Text of every file by name. Nothing is written before every input has been read."""
    pairs = arguments(options)
    command = command_line(pairs)
    try:
        corners = pfal.read_corners()
        stated = measure.stated_swing()
    except (pfal.CharacterisationError, pfal.CornerError, measure.MeasurementError) as error:
        raise DatasheetError(str(error)) from None
    rows, notes = read_rows(options.table, corners)
    bench = read_notes(options.table, notes)
    print(f"read {options.table}: {', '.join(rows)} at {', '.join(corners)}", flush=True)

    files = {}
    for name, by_corner in rows.items():
        cell = read_cell(name, options.spice, options.lef)
        trace = read_trace(Path(options.traces) / f"{name}_cycle.csv", name, corners)
        print(f"read {trace.path}: {trace.run}, {len(trace.columns['time_ns'])} samples", flush=True)
        ordered = {corner: by_corner[corner] for corner in corners}
        files[f"{name}.rst"] = page(cell, ordered, bench, stated, trace, command)
        files[f"{name}.svg"] = cycle_svg(trace, name, svg_note(pairs))
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m edtile.views.datasheet",
                                     description="Write the datasheets of the power-clocked cells.")
    parser.add_argument("--table", type=Path, default=DEFAULT_TABLE, help="table of edtile.characterise.pfal")
    parser.add_argument("--traces", type=Path, default=DEFAULT_TRACES, help="folder of CELL_cycle.csv")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="folder for CELL.rst and CELL.svg")
    parser.add_argument("--spice", type=Path, default=DEFAULT_SPICE, help="folder of the schematics CELL.spice")
    parser.add_argument("--lef", type=Path, default=DEFAULT_LEF, help="folder of the cell LEFs CELL.lef")
    parser.add_argument("--copy-to", type=Path, help="then copy the written datasheets into this folder")
    options = parser.parse_args(argv)

    try:
        files = build(options)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # write the pages, then copy them
    options.out.mkdir(parents=True, exist_ok=True)
    for file_name, text in files.items():
        (options.out / file_name).write_text(text)
        print(f"wrote {options.out / file_name} ({len(text.encode())} bytes)")
    if options.copy_to:
        options.copy_to.mkdir(parents=True, exist_ok=True)
        for file_name in files:
            shutil.copyfile(options.out / file_name, options.copy_to / file_name)
            print(f"copied {options.out / file_name} to {options.copy_to / file_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
