"""Characterisation of the power-clocked cells"""

import argparse
import csv
import functools
import io
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from edtile.characterise import measure, ngspice
from edtile.characterise.corners import Corner, CornerError, read_corners
from edtile.characterise.extracted import NetlistError, read_netlist, spice_number
from edtile.characterise.run import Run, RunError, run_all
from edtile.clocks import FourPhase, covering_words, pwl
from edtile.functions import INPUTS, function
from edtile.template import LAYERS

ROOT = Path(__file__).resolve().parents[2]
COMMAND = ("build/venv/bin/python -m edtile.characterise.pfal --extracted build/extracted --gds build/gds "
           "--out build/char --table build/tables/pfal_cells.csv")

CELLS = ("pfal_buf", "pfal_and2", "pfal_xor2", "pfal_mux2", "spare_pfal_and2")
LOAD_CELL = "pfal_buf"

# cells whose energy and peak PC current the table's notes set beside those of the reference
REFERENCE_CELL = "pfal_and2"
COMPARED_CELLS = ("pfal_xor2", "pfal_mux2", "spare_pfal_and2")
COMPARED_COLUMNS = (("energy_pc_fj", "fJ"), ("peak_pc_ua", "uA"))

PERIOD = 100e-9
DUT_PHASE = 1
LOAD_PHASE = 2
WIRE_CAPACITANCE = 2e-15
STEPS_PER_PERIOD = 1000
BUFFER_WORDS = 6
STEADY_CYCLES = 2

# clock periods of the rate search, longest first, in ns
RATE_PERIODS_NS = (100, 50, 40, 30, 20, 15, 10, 7, 5, 3, 2)

# A rate search below the main period runs the switching sequence up to this many words, and the shorter
# transitions sequence for a longer one: the 65 words of pfal_mux2 would take about four times the
# run time of a two-input cell at every period.
RATE_WORDS = 17

# word sequences that end on the word they start with, and are judged and measured whole
CLOSED_PATTERNS = ("vectors", "transitions")

# the table's notes of the library rate of one cell and of a cell set beside the reference
LIBRARY_RATE_NOTE = re.compile(r"(\w+): maximum PC rate of the library (\S+) MHz, set by (\S+)")
COMPARISON_NOTE = re.compile(rf"(\w+) against {REFERENCE_CELL} at (\w+): .*")

# The plain NWell to substrate junction is the substrate diode of the kit's ESD diodes (model
# dsub_2kv_mod, whose NWell sits on VDD). Its model has no sidewall capacitance, so the
# perimeter passed as pj changes no figure.
WELL_MODEL = "dsub_2kv_mod"
WELL_MODEL_FILE = "libs.tech/ngspice/models/sg13g2_esd.lib"


class CharacterisationError(RuntimeError):
    """An input or a result that stops the characterisation."""


# inputs

@dataclass(frozen=True)
class Well:
    """A drawn NWell of a cell, in um2 and um, and the net of its tie where one is known."""

    area: float
    perimeter: float
    net: str | None = None

    @classmethod
    def of(cls, region, dbu, net=None):
        return cls(round(region.area() * dbu ** 2, 4), round(region.perimeter() * dbu, 4), net)


def read_layout(path):
    """A cell's GDS and its one top cell."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: layout is missing (run make cells)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CharacterisationError(f"{path}: not readable as GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CharacterisationError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def nwell_ties(layout, top):
    """The merged NWell of a cell and the well ties inside it: n+ Activ, that is Activ outside pSD."""
    import klayout.db as db

    def region(layer):
        index = layout.find_layer(*LAYERS[layer])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    nwell = region("NWell")
    return nwell, (region("Activ") - region("pSD")) & nwell


def split_well(path):
    """The NWell regions of a cell's GDS that hold a well tie, as one Well, and the area of the others in um2.

    A region without a tie reaches no port of the cell, such as the row's band in the outline of the
    spare or the tie cell, which the taps hold on the row's clock. A cell without a tied region fails.
    """
    layout, top = read_layout(path)
    nwell, ties = nwell_ties(layout, top)
    if nwell.is_empty():
        raise CharacterisationError(f"{path}: no NWell")
    tied = nwell.interacting(ties)
    if tied.is_empty():
        raise CharacterisationError(f"{path}: no NWell holds a well tie (n+ Activ outside pSD), "
                                    "so none is known to be on PC")
    untied = nwell - tied
    return Well.of(tied, layout.dbu), round(untied.area() * layout.dbu ** 2, 4)


def read_well(path):
    """Area and perimeter of the NWell regions of a cell's GDS that hold a well tie: the well on PC."""
    return split_well(path)[0]


@dataclass(frozen=True)
class Junction:
    """Zero-bias area capacitance (F/um2), built-in voltage and grading of the well junction."""

    cj: float
    vj: float
    m: float

    def capacitance(self, area, voltage):
        return self.cj * area / (1 + voltage / self.vj) ** self.m

    def charge(self, area, voltage):
        """Charge that a reverse bias from 0 to `voltage` puts on the junction."""
        return self.cj * area * self.vj * ((1 + voltage / self.vj) ** (1 - self.m) - 1) / (1 - self.m)


def read_well_card(path=None):
    """The figures of the kit's NWell junction card by lower-case name, every one a number."""
    path = Path(path) if path else ngspice.kit_path() / WELL_MODEL_FILE
    if not path.is_file():
        raise CharacterisationError(f"{path}: the kit's diode models are missing")
    card = re.search(rf"^\.model\s+{WELL_MODEL}\s+d\s*\((.*?)\)", path.read_text(errors="replace"),
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not card:
        raise CharacterisationError(f"{path}: no model {WELL_MODEL}")
    text = re.sub(r"\n\s*\+", " ", card[1])
    figures = {}
    for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", text):
        try:
            figures[key.lower()] = spice_number(value)
        except ValueError as error:
            raise CharacterisationError(f"{path}: {WELL_MODEL}: {key}: {error}") from None
    leftover = re.sub(r"(\w+)\s*=\s*(\S+)", "", text).strip()
    if leftover:
        raise CharacterisationError(f"{path}: {WELL_MODEL}: garbled card near {leftover[:40]!r}")
    return figures


def read_junction(path=None):
    """The kit's plain NWell to substrate junction from its model card."""
    figures = read_well_card(path)
    if "cj" not in figures and "cj0" not in figures:
        raise CharacterisationError(f"{path}: {WELL_MODEL} gives no cj")
    cj = figures.get("cj", figures.get("cj0"))
    vj = figures.get("vj", 1.0)
    m = figures.get("m", 0.5)
    if not (cj > 0 and vj > 0 and 0 < m < 1) or figures.get("cjsw", 0) != 0:
        raise CharacterisationError(f"{path}: {WELL_MODEL} has figures this bench does not expect: {figures}")
    return Junction(cj, vj, m)


# cases and decks

@dataclass(frozen=True)
class Case:
    cell: str
    corner: Corner
    pattern: str
    period: float = PERIOD
    step: float = None

    @property
    def label(self):
        period = "" if self.period == PERIOD else f"_t{self.period * 1e9:g}ns"
        step = "" if self.step is None else f"_step{self.step * 1e12:g}ps"
        return f"{self.corner.name}/{self.cell}/{self.pattern}{period}{step}"

    @property
    def inputs(self):
        return INPUTS[self.cell]

    @property
    def clocks(self):
        return FourPhase(self.period, self.corner.vdd)


def words(case):
    """Words the cell evaluates, one per cycle of PC1."""
    if case.pattern == "vectors":
        return covering_words(len(case.inputs))
    if case.pattern == "transitions":
        return transition_words(case.cell)
    if case.pattern == "alternating":
        return tuple(((n + 1) % 2,) * len(case.inputs) for n in range(BUFFER_WORDS))
    if case.pattern == "constant":
        return tuple((1,) * len(case.inputs) for _ in range(BUFFER_WORDS))
    raise ValueError(f"unknown pattern {case.pattern!r}")


def input_words(case):
    """The words on the inputs: one more than the cell evaluates, so that a window closes on the state it opened in."""
    sequence = words(case)
    return sequence + (sequence[1] if case.pattern in CLOSED_PATTERNS else sequence[-2],)


def switching_pattern(cell):
    return "vectors" if len(INPUTS[cell]) > 1 else "alternating"


def rate_pattern(cell):
    """The pattern of the rate search below the main period: the switching one unless it is too long."""
    pattern = switching_pattern(cell)
    if pattern == "vectors" and len(covering_words(len(INPUTS[cell]))) > RATE_WORDS:
        return "transitions"
    return pattern


@functools.lru_cache(maxsize=None)
def transition_words(cell):
    """A closed word sequence in which every input word follows a word of each output level exactly once.

    It holds every input word and every output transition, in fewer words than covering_words for three
    inputs or more. Each step of the sequence is an edge from the level of the word before to the level of
    the word after, named by that word, so the sequence is an Euler circuit of the two levels with one edge
    from each level for every word. The circuit exists when both levels are reached by equally many words,
    a balanced function. It is walked by Hierholzer's method, the lowest word first, and turned to start on
    the all-zero word.
    """
    count = len(INPUTS[cell])
    every = [tuple((value >> (count - 1 - bit)) & 1 for bit in range(count)) for value in range(2 ** count)]
    if sum(function(cell, word) for word in every) * 2 != len(every):
        raise CharacterisationError(f"{cell}: no closed sequence follows each output level by every word, "
                                    "because its function is not balanced")

    # walk the circuit over the levels
    unused = {level: list(reversed(every)) for level in (0, 1)}
    stack, circuit = [(0, None)], []
    while stack:
        level = stack[-1][0]
        if unused[level]:
            word = unused[level].pop()
            stack.append((function(cell, word), word))
        else:
            circuit.append(stack.pop()[1])
    steps = circuit[-2::-1]

    # end on the all-zero word and start from it
    last = steps.index(every[0])
    sequence = (every[0], *steps[last + 1:], *steps[:last + 1])
    pairs = {(function(cell, before), after) for before, after in zip(sequence, sequence[1:])}
    if len(sequence) != 2 * len(every) + 1 or len(pairs) != 2 * len(every):
        raise CharacterisationError(f"{cell}: the sequence does not follow each level by every word once")
    return sequence


def judged_cycles(case):
    """Cycles whose levels are judged: all but the first, which starts from the operating point."""
    return list(range(1, len(words(case))))


def energy_cycles(case):
    """Cycles of the steady-state window: the whole closed sequence, or the last cycles of a repeated one."""
    if case.pattern in CLOSED_PATTERNS:
        return judged_cycles(case)
    return list(range(len(words(case)) - STEADY_CYCLES, len(words(case))))


def vectors(case):
    names = ["v(pc1)", "i(vpc1)", "v(vdd)", "i(vdd)", "v(y)", "v(y_n)", "i(vmy)", "i(vmy_n)"]
    for name in case.inputs:
        node = name.lower()
        names += [f"v({node})", f"i(v{node})", f"v({node}_n)", f"i(v{node}_n)"]
    return names


def deck(case, dut, load, wells, commands=()):
    """A deck of one cell on PC1, its inputs shaped as outputs of a stage on PC0, loaded by a pfal_buf on PC2."""
    corner = case.corner
    clocks = case.clocks
    sequence = input_words(case)
    stop = clocks.evaluate_start(DUT_PHASE, len(words(case)))
    step = case.step or case.period / STEPS_PER_PERIOD

    lines = [
        f"* characterisation {case.label}",
        f"* written by {COMMAND}",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".lib cornerDIO.lib dio_{corner.process}",
        f".include {dut.path.name}",
    ]
    if load.path.name != dut.path.name:
        lines.append(f".include {load.path.name}")
    lines += [f".temp {corner.temp:g}", ""]

    # power clocks, supplies and protocol inputs
    lines += [
        "* power clocks of the cell and of its load, and separate supplies",
        f"VPC1 pc1 0 {pwl(clocks.clock(DUT_PHASE, len(sequence)))}",
        f"VPC2 pc2 0 {pwl(clocks.clock(LOAD_PHASE, len(sequence)))}",
        f"VDD vdd 0 {corner.vdd:g}",
        f"VDDL vddl 0 {corner.vdd:g}",
        "",
        "* inputs shaped as outputs of a stage on PC0, 00 in every recover",
    ]
    for bit, name in enumerate(case.inputs):
        node = name.lower()
        lines += clocks.input_sources(name, [word[bit] for word in sequence], DUT_PHASE, node, f"{node}_n")

    # cell, ammeters, load and wiring
    nets = {"PC": "pc1", "Y": "y_cell", "Y_N": "y_n_cell", "VDD": "vdd", "VSS": "0"}
    for name in case.inputs:
        nets[name] = name.lower()
        nets[f"{name}_N"] = f"{name.lower()}_n"
    load_nets = {"A": "y", "A_N": "y_n", "PC": "pc2", "Y": "z", "Y_N": "z_n", "VDD": "vddl", "VSS": "0"}
    lines += [
        "",
        "* cell under test, its output ammeters, and a pfal_buf on PC2 as its load",
        "XDUT " + " ".join(nets[port.upper()] for port in dut.ports) + f" {dut.name}",
        "VMY y_cell y 0",
        "VMY_N y_n_cell y_n 0",
        "XLOAD " + " ".join(load_nets[port.upper()] for port in load.ports) + f" {load.name}",
        *(f"CW{node.upper()} {node} 0 {WIRE_CAPACITANCE:g}" for node in ("y", "y_n", "z", "z_n")),
        "",
        "* NWell to substrate junctions on the power clocks, which extraction leaves out",
        f"DWELLDUT 0 pc1 {WELL_MODEL} area={wells[dut.name].area:g} pj={wells[dut.name].perimeter:g}",
        f"DWELLLOAD 0 pc2 {WELL_MODEL} area={wells[load.name].area:g} pj={wells[load.name].perimeter:g}",
        "",
    ]
    lines.append(ngspice.control(f"tran {step:.6g} {stop:.9g}", vectors(case), commands=commands))
    lines.append(".end")
    return "\n".join(lines) + "\n"


# figures of one run

def rms_current(waves, current, start, stop):
    time, values = waves.window(current, start, stop)
    return float(math.sqrt(np.trapezoid(values ** 2, time) / (stop - start)))


def delivered_charge(waves, current, start, stop):
    """Charge that a source delivers over [start, stop], counting only where it delivers."""
    time, values = waves.window(current, start, stop)
    return float(np.trapezoid(np.maximum(-values, 0.0), time))


def measure_run(case, waves):
    """Figures of one run: swing over the judged cycles, the rest over the steady-state window."""
    clocks = case.clocks
    amplitude = case.corner.vdd
    sequence = words(case)
    judged = judged_cycles(case)
    steady = energy_cycles(case)
    bits = [function(case.cell, sequence[n]) for n in judged]
    rails = [rail for name in case.inputs for rail in (name.lower(), f"{name.lower()}_n")]

    # levels at the ends of hold and of recover
    lowest_high, highest_low = measure.swing(
        waves, "v(y)", "v(y_n)", [clocks.recover_start(DUT_PHASE, n) for n in judged], bits)
    residue = measure.residue(waves, ["v(y)", "v(y_n)"], [clocks.wait_start(DUT_PHASE, n) for n in judged])

    # A word is wrong when its raised rail ends hold below half the amplitude, the other rail ends it
    # above, or the raised rail does not rise through half after PC does; the latency of a right word
    # is the delay of that rise.
    wrong = 0
    latencies = []
    for n, bit in zip(judged, bits):
        instant = clocks.recover_start(DUT_PHASE, n)
        raised, kept = ("v(y)", "v(y_n)") if bit else ("v(y_n)", "v(y)")
        if waves.at(raised, instant) < 0.5 * amplitude or waves.at(kept, instant) > 0.5 * amplitude:
            wrong += 1
            continue
        try:
            latencies.append(measure.latency(waves, "v(pc1)", raised, amplitude,
                                             clocks.evaluate_start(DUT_PHASE, n), instant))
        except measure.MeasurementError:
            wrong += 1

    # energy by the rule of each source over the steady-state window
    start = clocks.evaluate_start(DUT_PHASE, steady[0])
    stop = start + len(steady) * case.period
    count = len(steady)
    pc = measure.delivered_energy(waves, "v(pc1)", "i(vpc1)", start, stop, signed=True) / count
    vdd_window, vdd_instant = measure.supply_energy(waves, "v(vdd)", "i(vdd)", start, stop, count)
    inputs = sum(measure.delivered_energy(waves, f"v({rail})", f"i(v{rail})", start, stop, signed=True)
                 for rail in rails) / count
    outputs = sum(measure.delivered_energy(waves, f"v({rail})", f"i(vm{rail})", start, stop, signed=True)
                  for rail in ("y", "y_n")) / count
    vdd_signed = measure.delivered_energy(waves, "v(vdd)", "i(vdd)", start, stop, signed=True) / count

    # charge of each input's rising ramp
    capacitances = {}
    for bit, name in enumerate(case.inputs):
        for rail, level in ((name.lower(), 1), (f"{name.lower()}_n", 0)):
            rises = [n for n in judged if sequence[n][bit] == level]
            if rises:
                capacitances[rail] = max(
                    delivered_charge(waves, f"i(v{rail})", clocks.evaluate_start(0, n), clocks.hold_start(0, n))
                    for n in rises) / amplitude

    return {
        "amplitude_v": amplitude,
        "wrong_words": wrong,
        "highest_low_v": highest_low,
        "lowest_high_fraction": lowest_high / amplitude,
        "residue_v": residue,
        "peak_pc_ua": measure.peak_current(waves, "i(vpc1)", start, stop) * 1e6,
        "rms_pc_ua": rms_current(waves, "i(vpc1)", start, stop) * 1e6,
        "energy_pc_fj": pc * 1e15,
        "energy_vdd_fj": vdd_window * 1e15,
        "energy_vdd_instant_fj": vdd_instant * 1e15,
        "energy_inputs_fj": inputs * 1e15,
        "energy_outputs_fj": outputs * 1e15,
        "heat_fj": (pc + vdd_signed + inputs + outputs) * 1e15,
        "pc_charge_fc": delivered_charge(waves, "i(vpc1)", start, stop) / count * 1e15,
        "latency_ns": max(latencies) * 1e9 if latencies else math.nan,
        **{f"cin_{rail}_ff": value * 1e15 for rail, value in capacitances.items()},
    }


def swing_met(figures, stated=None):
    """Reasons why a run misses the stated swing or gives a wrong word; empty when it meets both."""
    amplitude = figures["amplitude_v"]
    misses = measure.swing_misses(amplitude, figures["residue_v"], figures["lowest_high_fraction"] * amplitude,
                                  figures["highest_low_v"], stated=stated)
    if figures["wrong_words"]:
        misses.insert(0, f"{figures['wrong_words']} wrong words")
    return misses


def search_periods():
    """Periods of the rate search in ns, longest first: the main run's period and those of RATE_PERIODS_NS."""
    return tuple(sorted({round(PERIOD * 1e9, 6), *RATE_PERIODS_NS}, reverse=True))


def rate_case(cell, corner, period):
    """The case of a cell at a period of the rate search in ns; the main period is the main run."""
    if math.isclose(period * 1e-9, PERIOD):
        return Case(cell, corner, switching_pattern(cell))
    return Case(cell, corner, rate_pattern(cell), period * 1e-9)


def max_rate_period(results):
    """Shortest period at which this period and every longer one meet the swing.

    results maps a period in ns to its list of misses. Returns (period, next shorter period or None).
    """
    if not results:
        raise CharacterisationError("the rate search has no period")
    periods = sorted(results, reverse=True)
    if results[periods[0]]:
        raise CharacterisationError(f"the cell misses the swing at the longest period, {periods[0]:g} ns: "
                                    f"{'; '.join(results[periods[0]])}")
    found = periods[0]
    for period in periods[1:]:
        if results[period]:
            return found, period
        found = period
    return found, None


def library_rate(rows):
    """Least maximum PC rate over the corners of one cell's rows, as (rate in MHz, corner that sets it).

    rows holds mappings with the keys corner and max_rate_mhz, as numbers or as the table's text.
    Of equal rates the first row's corner is given.
    """
    least = None
    for row in rows:
        try:
            rate = float(row["max_rate_mhz"])
            corner = row["corner"]
        except (KeyError, TypeError, ValueError):
            raise CharacterisationError(f"no corner and rate in row {row!r}") from None
        if not (math.isfinite(rate) and rate > 0) or not corner:
            raise CharacterisationError(f"no corner and rate in row {row!r}")
        if least is None or rate < least[0]:
            least = (rate, corner)
    if least is None:
        raise CharacterisationError("no row gives a maximum rate")
    return least


# the table

# Energies under this magnitude per cycle are written as 0. The window integral of the displacement current
# into VDD cancels to about 1e-13 fJ, far below what the integration resolves (0.02 fJ between time steps).
ENERGY_FLOOR_FJ = 1e-3

COLUMNS = [
    "cell", "corner", "process", "vdd_v", "temp_c", "period_ns", "pattern",
    "highest_low_v", "lowest_high_fraction", "residue_v",
    "peak_pc_ua", "rms_pc_ua",
    "energy_pc_fj", "energy_vdd_fj", "energy_vdd_instant_fj", "energy_inputs_fj", "energy_outputs_fj", "heat_fj",
    "latency_ns", "cin_a_ff", "cin_a_n_ff", "cin_b_ff", "cin_b_n_ff", "cin_s_ff", "cin_s_n_ff",
    "rate_pattern", "max_rate_mhz", "rate_period_ns", "first_miss_ns", "rate_limit",
    "peak_pc_constant_ua", "energy_pc_constant_fj", "heat_constant_fj",
    "pc_charge_fc", "pc_charge_constant_fc", "pc_wiring_ff", "pc_well_ff",
]

# columns of text, which a kept row need not give as numbers
TEXT_COLUMNS = ("cell", "corner", "process", "pattern", "rate_pattern", "rate_limit")


def significant(value, digits=3, floor=0.0):
    """A figure rounded to three significant digits, written without an exponent where that is short.

    A magnitude below `floor` is written as 0.
    """
    if value is None or value == "":
        return ""
    if isinstance(value, str):
        return value
    if not math.isfinite(value):
        raise CharacterisationError(f"figure is not finite: {value!r}")
    if abs(value) < floor or value == 0:
        return "0"
    rounded = float(f"{value:.{digits}g}")
    text = f"{rounded:.{max(digits - 1 - math.floor(math.log10(abs(rounded))), 0)}f}"
    return text if abs(rounded) >= 1e-3 else f"{rounded:.{digits - 1}e}"


def table_text(rows, notes):
    out = io.StringIO()
    out.write(f"# written by {COMMAND}\n")
    for note in notes:
        out.write(f"# {note}\n")
    writer = csv.DictWriter(out, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        missing = [key for key in COLUMNS if key not in row]
        if missing:
            raise CharacterisationError(f"row {row.get('cell')} {row.get('corner')} lacks {', '.join(missing)}")
        writer.writerow({key: significant(row[key], floor=ENERGY_FLOOR_FJ if key.startswith("energy_") else 0.0)
                         for key in COLUMNS})
    return out.getvalue()


def read_table(path):
    """Rows of a written table, keyed by column, with its notes."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: table is missing")
    try:
        lines = path.read_text().splitlines()
        notes = [line[2:] for line in lines if line.startswith("# ")]
        body = [line for line in lines if not line.startswith("#")]
        reader = csv.DictReader(body)
        if reader.fieldnames != COLUMNS:
            raise CharacterisationError(f"{path}: columns are not the table's")
        rows = list(reader)
    except (UnicodeDecodeError, csv.Error) as error:
        raise CharacterisationError(f"{path}: not readable as the table: {error}") from None
    for number, row in enumerate(rows, 1):
        if None in row or None in row.values():
            raise CharacterisationError(f"{path}: row {number} does not have the table's {len(COLUMNS)} columns")
    return rows, notes


# the runs

class Characterisation:
    def __init__(self, extracted, gds, out, jobs, corners=None):
        self.out = Path(out)
        self.jobs = jobs
        self.corners = corners or list(read_corners().values())
        self.netlists = {cell: read_netlist(Path(extracted) / f"{cell}.spice", cell)
                         for cell in (*CELLS, LOAD_CELL)}
        split = {cell: split_well(Path(gds) / f"{cell}.gds") for cell in (*CELLS, LOAD_CELL)}
        self.wells = {cell: well for cell, (well, _) in split.items()}
        self.untied = {cell: area for cell, (_, area) in split.items()}
        self.junction = read_junction()

    def run_of(self, case, read=True, commands=(), outputs=("waves.txt",), folder=None):
        dut, load = self.netlists[case.cell], self.netlists[LOAD_CELL]
        files = {dut.path.name: dut.text, load.path.name: load.text}
        return Run(case.label, Path(folder) if folder else self.out / case.label,
                   deck(case, dut, load, self.wells, commands), outputs=outputs,
                   read=(lambda paths: measure_run(case, measure.read_waveforms(paths[0]))) if read else None,
                   files=files)

    def execute(self, cells=CELLS):
        """Rows of the given cells at every corner, in the table's order.

        The first round runs the main and constant runs, and the main run is the rate search's longest
        period. Each later round runs the next shorter period of every search that has not missed yet,
        because the rate needs every longer period to meet the swing.
        """
        searches = [(corner, cell) for corner in self.corners for cell in cells]
        results = {(corner.name, cell): {} for corner, cell in searches}
        figures = {}
        rounds = 0
        for period in search_periods():
            going = [(corner, cell) for corner, cell in searches if not any(results[corner.name, cell].values())]
            if not going:
                break

            # run this round's decks, the main and constant runs in the first
            wanted = [rate_case(cell, corner, period) for corner, cell in going]
            if not figures:
                wanted += [case for corner, cell in searches
                           for case in (Case(cell, corner, switching_pattern(cell)), Case(cell, corner, "constant"))]
            # start the longest sequences first, so that no long run is left alone at the end of the round
            wanted.sort(key=lambda case: len(input_words(case)) * len(case.inputs), reverse=True)
            runs = {case.label: self.run_of(case) for case in wanted if case.label not in figures}
            if runs:
                title = f"characterisation round {rounds + 1} ({period:g} ns)"
                figures.update(zip(runs, run_all(runs.values(), self.jobs, title=title)))
                rounds += 1

            # judge the swing and stop each search at its first miss
            for corner, cell in going:
                misses = swing_met(figures[rate_case(cell, corner, period).label])
                results[corner.name, cell][period] = misses
                if misses:
                    print(f"rate search: {cell} at {corner.name} misses at {period:g} ns and stops", flush=True)

                    # a miss at the longest period fails here, before another round
                    searched_rate(cell, corner, results[corner.name, cell])
        print(f"characterisation: {len(figures)} ngspice runs in {rounds} rounds", flush=True)

        rows = []
        for corner, cell in searches:
            switching = Case(cell, corner, switching_pattern(cell))
            constant = Case(cell, corner, "constant")
            row = figures[switching.label]
            by_period = results[corner.name, cell]
            found, first_miss = searched_rate(cell, corner, by_period)
            dut = self.netlists[cell]
            well = self.wells[cell]
            rows.append({
                "cell": cell, "corner": corner.name, "process": corner.process, "vdd_v": corner.vdd,
                "temp_c": corner.temp, "period_ns": PERIOD * 1e9, "pattern": switching.pattern,
                **{key: row.get(key, "") for key in COLUMNS if key in row or key.startswith("cin_")},
                "rate_pattern": rate_pattern(cell), "max_rate_mhz": 1e3 / found, "rate_period_ns": found,
                "first_miss_ns": "" if first_miss is None else first_miss,
                "rate_limit": "none in the search" if first_miss is None else by_period[first_miss][0],
                "peak_pc_constant_ua": figures[constant.label]["peak_pc_ua"],
                "energy_pc_constant_fj": figures[constant.label]["energy_pc_fj"],
                "heat_constant_fj": figures[constant.label]["heat_fj"],
                "pc_charge_constant_fc": figures[constant.label]["pc_charge_fc"],
                "pc_wiring_ff": dut.capacitance("PC") * 1e15,
                "pc_well_ff": self.junction.charge(well.area, corner.vdd) / corner.vdd * 1e15,
                "misses": by_period,
            })
        return rows

    def kept_rows(self, path, rows, notes, cells):
        """Rows of the cells not run from an old table, by corner name and cell, checked to be this bench's."""
        kept = {}
        for number, row in enumerate(rows, 1):
            where = f"{path}: row {number} ({row['cell']} at {row['corner']})"
            if row["cell"] not in CELLS:
                raise CharacterisationError(f"{where}: not a characterised cell")
            if row["cell"] in cells:
                continue
            corner = next((corner for corner in self.corners if corner.name == row["corner"]), None)
            if corner is None:
                raise CharacterisationError(f"{where}: not a corner of this run")
            if (row["corner"], row["cell"]) in kept:
                raise CharacterisationError(f"{where}: a second row of that cell and corner")
            fixed = {"process": corner.process, "vdd_v": significant(corner.vdd), "temp_c": significant(corner.temp),
                     "period_ns": significant(PERIOD * 1e9), "pattern": switching_pattern(row["cell"]),
                     "rate_pattern": rate_pattern(row["cell"])}
            wrong = [key for key, value in fixed.items() if row[key] != value]
            if wrong:
                raise CharacterisationError(f"{where}: this run's corner gives another {', '.join(wrong)}")
            for key in COLUMNS:
                if key in TEXT_COLUMNS or (row[key] == "" and (key.startswith("cin_") or key == "first_miss_ns")):
                    continue
                try:
                    value = float(row[key])
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise CharacterisationError(f"{where}: {key} is not a number: {row[key]!r}")
            kept[row["corner"], row["cell"]] = row

        missing = [f"{cell} at {corner.name}" for corner in self.corners for cell in CELLS
                   if cell not in cells and (corner.name, cell) not in kept]
        if missing:
            raise CharacterisationError(f"{path}: no row of {', '.join(missing)}")

        # rows written by another bench or from other inputs would not match the notes
        expected = [f"written by {COMMAND}", *self.method_notes()]
        found = [note for note in notes
                 if not (LIBRARY_RATE_NOTE.fullmatch(note) or COMPARISON_NOTE.fullmatch(note))]
        if found != expected:
            differing = next((note for note, want in zip(found, expected) if note != want),
                             "a note too many or too few")
            raise CharacterisationError(f"{path}: its notes are not those of this run ({differing!r}), "
                                        "so its rows cannot be kept; run without --cells")
        return kept

    def method_notes(self):
        notes = [
            f"one row per cell and corner: the cell on PC1 of four-phase clocks at T = {PERIOD * 1e9:g} ns "
            f"(ramps of T/4), inputs shaped as outputs of a stage on PC0 (00 in every recover), "
            f"loaded by an extracted {LOAD_CELL} on PC2 and {WIRE_CAPACITANCE * 1e15:g} fF of wiring on each output rail",
            "netlists: build/extracted/CELL.spice from signoff extract; figures rounded to three significant digits",
            f"NWell junction: the kit's {WELL_MODEL} ({WELL_MODEL_FILE}), the substrate diode of its ESD diodes, "
            f"cj = {self.junction.cj * 1e18:g} aF/um2, vj = {self.junction.vj:g} V, m = {self.junction.m:g}, "
            "no sidewall term; one diode on each PC net per cell, sized by the cell's drawn NWell regions that hold "
            "a well tie (n+ Activ outside pSD); a region without a tie reaches no port and is left out",
        ]
        for cell in CELLS:
            well = self.wells[cell]
            untied = f", {self.untied[cell]:g} um2 of NWell without a tie left out" if self.untied[cell] else ""
            notes.append(f"{cell}: NWell {well.area:g} um2 and {well.perimeter:g} um, "
                         f"PC to VDD {self.netlists[cell].capacitance('PC', 'VDD') * 1e15:.3g} fF in the extracted "
                         f"netlist{untied}")
        notes += [
            "swing: highest_low_v and lowest_high_fraction at the ends of hold, residue_v at the ends of recover, "
            "over every judged word",
            "energies per cycle over the steady-state window: energy_pc_fj signed; energy_vdd_fj the VDD integral "
            "over the whole window counted once if positive, with energy_vdd_instant_fj its positive part taken "
            "instant by instant beside it; energy_inputs_fj the input sources signed (negative where the cell hands "
            "energy back to the PC0 stage they stand for); energy_outputs_fj what the load hands into the cell "
            "through Y and Y_N, signed; heat_fj the sum of the four, VDD signed",
            "cin_*_ff: charge of the input's rising ramp over the amplitude; pc_charge_fc and pc_charge_constant_fc: "
            "charge PC delivers per cycle in the switching and the constant run; "
            "pc_wiring_ff: extracted capacitance on PC; pc_well_ff: junction charge from 0 V to vdd over vdd",
            "max_rate_mhz: 1 / rate_period_ns, the shortest period of "
            + " ".join(f"{period:g}" for period in search_periods())
            + " ns at which it and every longer period meet the stated swing; the search runs the periods "
            "longest first and stops at the first that misses, first_miss_ns, and rate_limit is the first way "
            "in which that period misses",
            f"rate_pattern: the word sequence of the rate runs below T = {PERIOD * 1e9:g} ns (at {PERIOD * 1e9:g} ns "
            f"the search takes the main run); the switching sequence where it has at most {RATE_WORDS} words, and "
            "transitions where it has more, a closed sequence in which every input word follows a word of each output "
            "level once, so that it holds every input word and every output transition ("
            + ", ".join(f"{len(transition_words(cell))} words for {cell}" for cell in CELLS
                        if rate_pattern(cell) == "transitions")
            + ")",
            f"energies of less than {ENERGY_FLOOR_FJ:g} fJ per cycle are written as 0",
            f"{REFERENCE_CELL} comparison: for each of {', '.join(COMPARED_CELLS)} at each corner, "
            + " and ".join(column for column, _ in COMPARED_COLUMNS)
            + " of this table beside those of the reference, with their ratio and the main runs "
            "(CORNER/CELL/PATTERN under --out) that made them",
        ]
        return notes

    def notes(self, rows):
        """The notes of the method, then the library rate of each cell from the rows."""
        notes = self.method_notes()
        for cell in CELLS:
            rate, corner = library_rate([row for row in rows if row["cell"] == cell])
            notes.append(f"{cell}: maximum PC rate of the library {significant(rate)} MHz, set by {corner}")
        return notes + comparison_notes(rows, [corner.name for corner in self.corners])


def table_figure(row, column):
    """A figure of a row as the table writes it, as a number; fails on a figure that is missing or no number."""
    where = f"{row.get('cell')} at {row.get('corner')}"
    if column not in row:
        raise CharacterisationError(f"{where}: no {column}")
    text = significant(row[column], floor=ENERGY_FLOOR_FJ if column.startswith("energy_") else 0.0)
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise CharacterisationError(f"{where}: {column} is not a number: {row[column]!r}")
    return text, value


def comparison_notes(rows, corners):
    """Notes setting the energy and peak PC current of each compared cell beside the reference's, corner by corner.

    The figures are the table's own, rounded as it writes them, and each note names the two main runs.
    """
    by_key = {}
    for row in rows:
        by_key.setdefault((row.get("corner"), row.get("cell")), []).append(row)
    notes = []
    for corner in corners:
        for cell in COMPARED_CELLS:
            pair = []
            for name in (cell, REFERENCE_CELL):
                found = by_key.get((corner, name), [])
                if len(found) != 1:
                    raise CharacterisationError(f"{len(found)} rows of {name} at {corner}, so no comparison of "
                                                f"{cell} with {REFERENCE_CELL} there")
                pair.append(found[0])
            parts = []
            for column, unit in COMPARED_COLUMNS:
                (text, value), (reference_text, reference) = (table_figure(row, column) for row in pair)
                if reference == 0:
                    raise CharacterisationError(f"{REFERENCE_CELL} at {corner}: {column} is 0, so no ratio")
                parts.append(f"{column} {text} {unit} against {reference_text} {unit} "
                             f"({significant(value / reference)} times)")
            runs = " and ".join(f"{corner}/{row['cell']}/{row['pattern']}" for row in pair)
            notes.append(f"{cell} against {REFERENCE_CELL} at {corner}: {', '.join(parts)}, from the runs {runs}")
    return notes


def searched_rate(cell, corner, results):
    """The rate search's period and first miss, or the failure named by cell and corner."""
    try:
        return max_rate_period(results)
    except CharacterisationError as error:
        raise CharacterisationError(f"{cell} at {corner.name}: {error}") from None


def merged_rows(corners, rows, kept):
    """Rows run and rows kept, by corner and then by cell in the order of CELLS."""
    run = {(row["corner"], row["cell"]): row for row in rows}
    return [run.get((corner.name, cell)) or kept[corner.name, cell] for corner in corners for cell in CELLS]


def write_traces(characterisation, folder, cells=CELLS):
    """One cycle of the typical switching run of each cell, for the datasheet plots."""
    corner = characterisation.corners[0]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        case = Case(cell, corner, switching_pattern(cell))
        waves = measure.read_waveforms(characterisation.out / case.label / "waves.txt")
        sequence = words(case)
        cycle = max(n for n in judged_cycles(case) if function(cell, sequence[n]))
        start = case.clocks.evaluate_start(DUT_PHASE, cycle) - case.period / 8
        instants = np.linspace(start, start + case.period, 401)
        lines = [f"# written by {COMMAND}", f"# {case.label}, cycle {cycle}, word "
                 + "".join(map(str, sequence[cycle])),
                 "time_ns,pc_v,y_v,y_n_v,i_pc_ua"]
        for instant in instants:
            lines.append(",".join(f"{value:.5g}" for value in (
                (instant - start) * 1e9, waves.at("v(pc1)", instant), waves.at("v(y)", instant),
                waves.at("v(y_n)", instant), -waves.at("i(vpc1)", instant) * 1e6)))
        (folder / f"{cell}_cycle.csv").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m edtile.characterise.pfal",
                                     description="Characterise the power-clocked cells on their extracted netlists.")
    parser.add_argument("--extracted", default="build/extracted", help="folder of signoff extract's netlists")
    parser.add_argument("--gds", default="build/gds", help="folder of the cells' layouts")
    parser.add_argument("--out", default="build/char", help="folder of the runs")
    parser.add_argument("--table", default="build/tables/pfal_cells.csv", help="table to write")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--cells", nargs="+", choices=CELLS, metavar="CELL",
                        help=f"characterise only these of {', '.join(CELLS)}, and keep the other cells' rows "
                             "of the table at --table")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    cells = [cell for cell in CELLS if cell in (options.cells or CELLS)]

    # read the rows kept from the old table, then clear it so that a failed run leaves none behind
    table = Path(options.table)
    started = time.monotonic()
    try:
        try:
            old = read_table(table) if len(cells) < len(CELLS) else None
        finally:
            table.unlink(missing_ok=True)
        characterisation = Characterisation(options.extracted, options.gds, options.out, options.jobs)
        kept = characterisation.kept_rows(table, *old, cells) if old else {}
        rows = merged_rows(characterisation.corners, characterisation.execute(cells), kept)
        text = table_text(rows, characterisation.notes(rows))
        write_traces(characterisation, Path(options.out) / "traces", cells)
    except (CharacterisationError, CornerError, NetlistError, RunError, measure.MeasurementError,
            ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for row in rows:
        for period, misses in sorted(row.get("misses", {}).items(), reverse=True):
            if misses:
                print(f"{row['cell']} {row['corner']} at {period:g} ns: {'; '.join(misses)}")
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text(text)
    print(f"wrote {table} in {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
