"""PFAL schematic study"""

import argparse
import csv
import math
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from edtile import functions, schematic as schematics
from edtile.characterise import measure, ngspice
from edtile.characterise.corners import Corner, read_corners
from edtile.characterise.run import Run, RunError, run_all
from edtile.clocks import FourPhase, covering_words, pwl
from edtile.template import DEVICE_WIDTHS

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells" / "spice"
COMMAND = "build/venv/bin/python -m edtile.studies.schematic --out build/studies/schematic --jobs N"

PERIOD = 100e-9
TYPICAL = "typ_3p3V_25C"
DUT_PHASE = 1
LOAD_PHASE = 2
WIRE_CAPACITANCE = 2e-15
STEADY_CYCLES = 2
BUFFER_WORDS = 6
RATIOS = (1, 2, 3, 4, 5, 6)

# the gates beside pfal_and2, run at their committed sizes only
NEW_GATES = ("pfal_xor2", "pfal_mux2")
STUDY_CELLS = ("pfal_buf", "pfal_and2", *NEW_GATES)

# pfal_and2 words (A, B), every vector following every vector once
AND2_WORDS = covering_words(2)

# short ramps of the sweep, to show where the residue crosses the threshold
FAST_PERIODS = (10e-9, 2e-9)

# NMOS threshold by constant current at a small drain voltage
THRESHOLD_CURRENT_PER_SQUARE = 100e-9
THRESHOLD_DRAIN_VOLTAGE = 0.1

# read the committed schematic

def role(device):
    if device.kind == "pmos":
        return "pmos"
    if device.name.upper().startswith("XF"):
        return "function"
    if device.name.upper() in ("XN1", "XN2"):
        return "latch"
    raise ValueError(f"device {device.name} is neither function, latch nor PMOS")


@dataclass
class Subckt:
    path: Path
    name: str
    ports: tuple
    lines: list
    devices: dict

    def widths(self, kind):
        return sorted({device.w for device in self.devices.values() if role(device) == kind})

    def width(self, kind):
        widths = self.widths(kind)
        if len(widths) != 1:
            raise ValueError(f"{self.path}: {kind} devices of {self.name} have widths {widths} um, "
                             f"the study expects one")
        return widths[0]


def read_subckt(path):
    path = Path(path)
    try:
        cell = schematics.read(path)
    except schematics.SchematicError as error:
        raise ValueError(str(error)) from None
    if not cell.devices:
        raise ValueError(f"{path}: no subcircuit with devices")
    return Subckt(path, cell.name, cell.ports, path.read_text().splitlines(),
                  {device.name: device for device in cell.devices})


def write_variant(subckt, path, widths=None, pmos_bulk=None):
    """Copy of a subcircuit with new widths by role (um) or with its PMOS bulk on another port."""
    widths = widths or {}
    out = []
    for line in subckt.lines:
        fields = line.split()
        if fields and fields[0] in subckt.devices:
            device = subckt.devices[fields[0]]
            kind = role(device)
            width = widths.get(kind, device.w)
            bulk = pmos_bulk if pmos_bulk and kind == "pmos" else device.bulk
            line = (f"{device.name} {device.drain} {device.gate} {device.source} {bulk} {device.model} "
                    f"w={width:.3f}u l={device.l:g}u")
        out.append(line)
    Path(path).write_text("\n".join(out) + "\n")
    return read_subckt(path)


# study cases

@dataclass(frozen=True)
class Case:
    study: str
    cell: str
    corner: Corner
    bulk: str
    pattern: str
    ratio: float = None
    period: float = PERIOD

    @property
    def label(self):
        ratio = "committed" if self.ratio is None else f"r{self.ratio:g}"
        period = "" if self.period == PERIOD else f"_t{self.period * 1e9:g}ns"
        return f"{self.study}/{self.corner.name}/{self.cell}_{ratio}_bulk_{self.bulk}_{self.pattern}{period}"


def sized(cell, ratio):
    """Widths by role for a function-to-latch ratio on the committed latch and PMOS widths."""
    latch = cell.width("latch")
    widths = {"function": round(ratio * latch, 3), "latch": latch, "pmos": cell.width("pmos")}
    for kind, value in widths.items():
        low, high = DEVICE_WIDTHS[kind]
        if not low - 1e-9 <= value <= high + 1e-9:
            return None
    return widths


def inputs(cell):
    if cell not in STUDY_CELLS:
        raise ValueError(f"the study has no inputs or function for cell {cell}")
    return tuple(name.lower() for name in functions.INPUTS[cell])


def words(case):
    """The words the cell evaluates, one per cycle of its clock."""
    if case.pattern == "vectors":
        return covering_words(len(inputs(case.cell)))
    if case.cell != "pfal_buf":
        raise ValueError(f"{case.cell} runs the vector sequence, not {case.pattern} words")
    if case.pattern == "alternating":
        return tuple((n + 1) % 2 for n in range(BUFFER_WORDS))
    return tuple(1 for _ in range(BUFFER_WORDS))


def input_words(case):
    """The words on the inputs: one more than the cell evaluates.

    A cycle window starts and ends in evaluate, where the inputs are valid, so the word after the
    last measured cycle must be driven as well or the window would not close on the state it
    opened with.
    """
    sequence = words(case)
    return sequence + (sequence[1] if case.pattern == "vectors" else sequence[-2],)


def expected(case, word):
    if case.pattern == "vectors":
        return functions.function(case.cell, word)
    return word


def input_bits(case, sequence):
    """Bits of each input node over a sequence of words."""
    if case.pattern == "vectors":
        return {node: [word[n] for word in sequence] for n, node in enumerate(inputs(case.cell))}
    return {"a": list(sequence)}


def check_ports(cell, name):
    """Stop on a schematic whose ports are not those that the bench connects."""
    wanted = [port for node in inputs(name) for port in (node.upper(), f"{node.upper()}_N")]
    wanted += ["PC", "Y", "Y_N", "VDD", "VSS"]
    missing = [port for port in wanted if port not in cell.ports]
    if missing:
        raise ValueError(f"{cell.path}: {cell.name} has no port {', '.join(missing)}")
    extra = [port for port in cell.ports if port not in wanted]
    if extra:
        raise ValueError(f"{cell.path}: {cell.name} has ports {', '.join(extra)} that the bench leaves open")
    return cell


def prepare_cells(case, folder):
    """Copy or rewrite the cells of one case into its folder; returns (dut, load)."""
    buffer = check_ports(read_subckt(CELLS / "pfal_buf.spice"), "pfal_buf")
    dut = check_ports(read_subckt(CELLS / f"{case.cell}.spice"), case.cell)
    bulk = "VDD" if case.bulk == "vdd" else None

    if case.ratio is None and bulk is None:
        shutil.copyfile(dut.path, folder / dut.path.name)
        dut = read_subckt(folder / dut.path.name)
    else:
        widths = sized(dut, case.ratio) if case.ratio is not None else None
        dut = write_variant(dut, folder / dut.path.name, widths=widths, pmos_bulk=bulk)

    # the load is one following pfal_buf of the same variant as the stage it loads
    if case.cell == "pfal_buf":
        return dut, dut
    if case.ratio is None:
        shutil.copyfile(buffer.path, folder / buffer.path.name)
        return dut, read_subckt(folder / buffer.path.name)
    return dut, write_variant(buffer, folder / buffer.path.name, widths=sized(buffer, case.ratio))


def cell_deck(case, dut, load, commands=()):
    corner = case.corner
    clocks = FourPhase(case.period, corner.vdd)
    sequence = words(case)
    stop = clocks.evaluate_start(DUT_PHASE, len(sequence))

    lines = [
        f"* schematic study {case.label}",
        f"* written by {COMMAND}",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".include {dut.path.name}",
    ]
    if load.path != dut.path:
        lines.append(f".include {load.path.name}")
    lines += [f".temp {corner.temp:g}", ""]

    # power clocks, supplies and protocol inputs
    lines.append(f"VPC1 pc1 0 {pwl(clocks.clock(DUT_PHASE, len(sequence)))}")
    lines.append(f"VPC2 pc2 0 {pwl(clocks.clock(LOAD_PHASE, len(sequence)))}")
    lines.append(f"VDD vdd 0 {corner.vdd:g}")
    lines.append(f"VDDL vddl 0 {corner.vdd:g}")
    driven = input_bits(case, input_words(case))
    for node, bits in driven.items():
        lines += clocks.input_sources(node.upper(), bits, DUT_PHASE, node, f"{node}_n")
    lines.append("")

    # stage under test, its output ammeters, its load stage and the wiring
    ports = {"PC": "pc1", "Y": "y_cell", "Y_N": "y_n_cell", "VDD": "vdd", "VSS": "0"}
    for node in driven:
        ports[node.upper()] = node
        ports[f"{node.upper()}_N"] = f"{node}_n"
    lines.append("XDUT " + " ".join(ports[port] for port in dut.ports) + f" {dut.name}")
    lines.append("VMY y_cell y 0")
    lines.append("VMY_N y_n_cell y_n 0")
    load_ports = {"A": "y", "A_N": "y_n", "PC": "pc2", "Y": "z", "Y_N": "z_n", "VDD": "vddl", "VSS": "0"}
    lines.append("XLOAD " + " ".join(load_ports[port] for port in load.ports) + f" {load.name}")
    for node in ("y", "y_n", "z", "z_n"):
        lines.append(f"CW{node.upper()} {node} 0 {WIRE_CAPACITANCE:g}")
    lines.append("")

    vectors = ["v(pc1)", "i(vpc1)", "v(vdd)", "i(vdd)", "v(y)", "v(y_n)", "i(vmy)", "i(vmy_n)"]
    for node in driven:
        vectors += [f"v({node})", f"i(v{node})", f"v({node}_n)", f"i(v{node}_n)"]
    lines.append(ngspice.control(f"tran {case.period / 1000:.6g} {stop:.6g}", vectors, commands=commands))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def measure_cell(case, waves):
    """Figures of one cell run, worst over the steady cycles, or for a gate per vector and pattern."""
    corner = case.corner
    clocks = FourPhase(case.period, corner.vdd)
    sequence = words(case)
    rails = [rail for node in input_bits(case, sequence) for rail in (node, f"{node}_n")]

    def cycle_figures(cycles):
        start = clocks.evaluate_start(DUT_PHASE, cycles[0])
        clock_energy, supply_energy = measure.energy_per_cycle(
            waves, start, case.period, len(cycles), clocks=[("v(pc1)", "i(vpc1)")],
            supplies=[("v(vdd)", "i(vdd)")])
        input_energy, _ = measure.energy_per_cycle(
            waves, start, case.period, len(cycles),
            clocks=[(f"v({rail})", f"i(v{rail})") for rail in rails])

        # every port of the cell, signed, gives the heat inside it over whole cycles
        port_energy, _ = measure.energy_per_cycle(
            waves, start, case.period, len(cycles),
            clocks=[("v(pc1)", "i(vpc1)"), ("v(vdd)", "i(vdd)"), ("v(y)", "i(vmy)"),
                    ("v(y_n)", "i(vmy_n)")] + [(f"v({rail})", f"i(v{rail})") for rail in rails])
        bits = [expected(case, sequence[n]) for n in cycles]
        lowest_high, highest_low = measure.swing(
            waves, "v(y)", "v(y_n)", [clocks.recover_start(DUT_PHASE, n) for n in cycles], bits)
        wrong = [wrong_word(waves, clocks.recover_start(DUT_PHASE, n), bit, corner.vdd)
                 for n, bit in zip(cycles, bits)]

        # a wrong word never raises the rail its latency would be timed on
        latencies = [measure.latency(waves, "v(pc1)", "v(y)" if bit else "v(y_n)", corner.vdd,
                                     clocks.evaluate_start(DUT_PHASE, n),
                                     clocks.recover_start(DUT_PHASE, n))
                     for n, bit, miss in zip(cycles, bits, wrong) if not miss]
        return {
            "wrong_words": sum(wrong),
            "residue_v": measure.residue(waves, ["v(y)", "v(y_n)"],
                                         [clocks.wait_start(DUT_PHASE, n) for n in cycles]),
            "lowest_high_v": lowest_high,
            "highest_low_v": highest_low,
            "energy_fj": (clock_energy + supply_energy) * 1e15,
            "energy_pc_fj": clock_energy * 1e15,
            "energy_vdd_fj": supply_energy * 1e15,
            "energy_inputs_fj": input_energy * 1e15,
            "dissipated_fj": port_energy * 1e15,
            "peak_pc_ua": measure.peak_current(waves, "i(vpc1)", start,
                                               start + len(cycles) * case.period) * 1e6,
            "latency_ns": max(latencies) * 1e9 if latencies else math.nan,
        }

    if case.pattern != "vectors":
        steady = list(range(len(sequence) - STEADY_CYCLES, len(sequence)))
        return {"-": cycle_figures(steady)}

    # each word after the first is its own cycle, gathered by input vector
    per_cycle = {n: cycle_figures([n]) for n in range(1, len(sequence))}
    results = {}
    for vector in sorted({sequence[n] for n in per_cycle}):
        figures = [per_cycle[n] for n in per_cycle if sequence[n] == vector]
        results["".join(map(str, vector))] = worst(figures)

    # Both data patterns sit inside the sequence. A cycle whose output differs from the cycle before
    # is one of alternating words, and a cycle that repeats the word before is one of a constant word.
    bits = [expected(case, word) for word in sequence]
    patterns = {
        "alternating": [per_cycle[n] for n in per_cycle if bits[n] != bits[n - 1]],
        "constant": [per_cycle[n] for n in per_cycle if sequence[n] == sequence[n - 1]],
    }
    for pattern, figures in patterns.items():
        if figures:
            results[pattern] = worst(figures)

    # the sequence returns to its first word, so its mean energy is a steady-state figure
    results["all"] = worst(list(per_cycle.values()))
    mean = cycle_figures(list(per_cycle))
    results["all"].update({key: mean[key] for key in ENERGIES})
    return results


def wrong_word(waves, time, bit, amplitude):
    """True when, at the end of hold, the raised rail is below half the amplitude or the other above it."""
    high, low = ("v(y)", "v(y_n)") if bit else ("v(y_n)", "v(y)")
    return waves.at(high, time) < amplitude / 2 or waves.at(low, time) > amplitude / 2


def greatest(values):
    """Greatest of the values that are numbers; NaN when none is."""
    return max((value for value in values if not math.isnan(value)), default=math.nan)


ENERGIES = ("energy_fj", "energy_pc_fj", "energy_vdd_fj", "energy_inputs_fj", "dissipated_fj")


def worst(figures):
    """Worst of each figure over several cycles: the least high level, the sum of wrong words, the
    greatest of the rest."""
    picks = {"lowest_high_v": min, "wrong_words": sum, "latency_ns": greatest}
    return {key: picks.get(key, max)(entry[key] for entry in figures) for key in figures[0]}


def threshold_deck(corner, latch):
    width = latch.width("latch")
    length = next(device.l for device in latch.devices.values() if role(device) == "latch")
    return "\n".join([
        f"* schematic study NMOS threshold {corner.name}",
        f"* written by {COMMAND}",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f"VD d 0 {THRESHOLD_DRAIN_VOLTAGE:g}",
        "VG g 0 0",
        f"XN d g 0 0 sg13_hv_nmos w={width:.3f}u l={length:.3f}u",
        ngspice.control("dc VG 0 1.5 0.002", ["i(vd)"]),
        ".end",
    ]) + "\n", width / length


# run the study

class Study:
    def __init__(self, out, jobs, sweep):
        self.out = Path(out)
        self.jobs = jobs
        self.sweep = sweep
        self.corners = read_corners()
        self.thresholds = {}

    def cases(self):
        cases = []
        for corner in self.corners.values():
            for bulk in ("pc", "vdd"):
                for pattern in ("alternating", "constant"):
                    cases.append(Case("main", "pfal_buf", corner, bulk, pattern))
            cases.append(Case("main", "pfal_and2", corner, "pc", "vectors"))
            for cell in NEW_GATES:
                cases.append(Case("main", cell, corner, "pc", "vectors"))

        # the ratio sweep at the typical corner, and with --sweep at every corner and short ramps
        typical = self.corners[TYPICAL]
        for corner in self.corners.values() if self.sweep else [typical]:
            for ratio in RATIOS:
                cases.append(Case("sweep", "pfal_buf", corner, "pc", "alternating", ratio))
                cases.append(Case("sweep", "pfal_and2", corner, "pc", "vectors", ratio))
        for ratio in RATIOS:
            cases.append(Case("sweep", "pfal_buf", typical, "vdd", "alternating", ratio))
        if self.sweep:
            for corner in self.corners.values():
                for period in FAST_PERIODS:
                    for ratio in RATIOS:
                        cases.append(Case("sweep", "pfal_buf", corner, "pc", "alternating", ratio, period))
                        cases.append(Case("sweep", "pfal_and2", corner, "pc", "vectors", ratio, period))
        outside = [case.label for case in cases if case.ratio is not None
                   and sized(read_subckt(CELLS / f"{case.cell}.spice"), case.ratio) is None]
        if outside:
            raise ValueError(f"{len(outside)} study cases have widths outside the generator's range: "
                             f"{', '.join(outside)}")
        return cases

    def threshold_run(self, corner):
        """The DC run of one corner that reads the latch NMOS threshold."""
        latch = read_subckt(CELLS / "pfal_buf.spice")
        deck, squares = threshold_deck(corner, latch)

        def read(paths):
            waves = measure.read_waveforms(paths[0])
            return measure.threshold_voltage(waves, "i(vd)", THRESHOLD_CURRENT_PER_SQUARE * squares)

        return Run(f"{corner.name} NMOS threshold", self.out / corner.name / "nmos_threshold", deck, read=read)

    def case_run(self, case):
        """The run of one case, with its cells copied or rewritten into its folder first."""
        folder = self.out / case.label
        folder.mkdir(parents=True, exist_ok=True)
        dut, load = prepare_cells(case, folder)

        def read(paths):
            rows = []
            for vector, figures in measure_cell(case, measure.read_waveforms(paths[0])).items():
                rows.append({
                    "study": case.study, "cell": case.cell, "corner": case.corner.name,
                    "bulk": case.bulk, "pattern": case.pattern, "vector": vector,
                    "ratio": round(dut.width("function") / dut.width("latch"), 3),
                    "w_function_um": dut.width("function"), "w_latch_um": dut.width("latch"),
                    "w_pmos_um": dut.width("pmos"), "amplitude_v": case.corner.vdd,
                    "period_ns": round(case.period * 1e9, 3), **figures,
                    "deck": str(folder.relative_to(self.out) / "deck.cir"),
                })
            return rows

        return Run(case.label, folder, cell_deck(case, dut, load), read=read)

    def execute(self):
        self.out.mkdir(parents=True, exist_ok=True)
        cases = self.cases()
        corners = list(self.corners.values())
        runs = [self.threshold_run(corner) for corner in corners] + [self.case_run(case) for case in cases]

        # start the longest runs first, so that no long run is left alone at the end
        lengths = [0] * len(corners) + [len(words(case)) for case in cases]
        order = sorted(range(len(runs)), key=lambda n: -lengths[n])
        finished = run_all([runs[n] for n in order], self.jobs, title="schematic study")
        results = [None] * len(runs)
        for n, result in zip(order, finished):
            results[n] = result
        self.thresholds = {corner.name: value for corner, value in zip(corners, results)}
        rows = [row for case_rows in results[len(corners):] for row in case_rows]

        for row in rows:
            row["nmos_threshold_v"] = self.thresholds[row["corner"]]
            misses = measure.swing_misses(row["amplitude_v"], row["residue_v"], row["lowest_high_v"],
                                          row["highest_low_v"], threshold=row["nmos_threshold_v"])
            if row["wrong_words"]:
                misses.append(f"{row['wrong_words']} wrong words")
            row["meets_swing"] = "yes" if not misses else "no: " + "; ".join(misses)
        return rows


# results and report

COLUMNS = ["study", "cell", "corner", "period_ns", "bulk", "pattern", "vector", "ratio", "w_function_um",
           "w_latch_um", "w_pmos_um", "amplitude_v", "nmos_threshold_v", "wrong_words", "residue_v",
           "lowest_high_v", "highest_low_v", "energy_fj", "energy_pc_fj", "energy_vdd_fj",
           "energy_inputs_fj", "dissipated_fj", "peak_pc_ua", "latency_ns", "meets_swing", "deck"]


def formatted(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def write_results(rows, path):
    with path.open("w", newline="") as handle:
        handle.write(f"# written by {COMMAND}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: formatted(row[key]) for key in COLUMNS})


def table(title, header, body):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines = [title, "", rule, "  ".join(str(h).ljust(w) for h, w in zip(header, widths)), rule]
    lines += ["  ".join(str(item).ljust(w) for item, w in zip(line, widths)) for line in body]
    lines += [rule, ""]
    return "\n".join(lines)


def write_report(rows, corners, thresholds, path):
    out = [f".. written by {COMMAND}", "", "Schematic study results", "=======================", ""]

    # one table per corner for the committed sizes
    for corner in corners.values():
        body = [[row["cell"], row["bulk"], row["pattern"], row["vector"], row["wrong_words"],
                 f"{row['residue_v']:.3f}",
                 f"{row['lowest_high_v']:.3f}", f"{row['highest_low_v']:.3f}",
                 f"{row['energy_fj']:.1f}", f"{row['energy_pc_fj']:.1f}", f"{row['energy_vdd_fj']:.1f}",
                 f"{row['energy_inputs_fj']:.1f}", f"{row['dissipated_fj']:.1f}",
                 f"{row['peak_pc_ua']:.2f}", "yes" if row["meets_swing"] == "yes" else "no"]
                for row in rows if row["study"] == "main" and row["corner"] == corner.name]
        header = ["cell", "bulk", "pattern", "vector", "wrong words", "residue (V)", "lowest high (V)",
                  "highest low (V)", "energy (fJ)", "PC (fJ)", "VDD (fJ)", "inputs (fJ)",
                  "heat (fJ)", "peak (uA)", "swing met"]
        out.append(table(f"{corner.name}, NMOS threshold {thresholds[corner.name]:.3f} V", header, body))

    # the ratio sweep, one table per clock period
    sweep = [row for row in rows if row["study"] == "sweep" and row["vector"] in ("-", "all")]
    for period in sorted({row["period_ns"] for row in sweep}, reverse=True):
        body = [[row["cell"], row["corner"], row["bulk"], f"{row['ratio']:g}",
                 f"{row['w_function_um']:.2f}", f"{row['residue_v']:.3f}", f"{row['lowest_high_v']:.3f}",
                 f"{row['highest_low_v']:.3f}", f"{row['energy_fj']:.1f}", f"{row['energy_inputs_fj']:.1f}",
                 f"{row['dissipated_fj']:.1f}", f"{row['peak_pc_ua']:.2f}", f"{row['latency_ns']:.3f}"]
                for row in sorted(sweep, key=lambda row: (row["cell"] != "pfal_buf", row["bulk"],
                                                          row["corner"], row["ratio"]))
                if row["period_ns"] == period]
        header = ["cell", "corner", "bulk", "ratio", "function W (um)", "residue (V)",
                  "lowest high (V)", "highest low (V)", "energy (fJ)", "inputs (fJ)", "heat (fJ)",
                  "peak (uA)", "latency (ns)"]
        out.append(table(f"Ratio sweep at T = {period:g} ns", header, body))
    path.write_text("\n".join(out))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m edtile.studies.schematic",
                                     description="the PFAL gates as schematics at both corners")
    parser.add_argument("--out", default="build/studies/schematic", help="run folder")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--sweep", action="store_true",
                        help="add the ratio sweep at the slow corner and at short ramps")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    started = time.monotonic()
    study = Study(arguments.out, arguments.jobs, sweep=arguments.sweep)
    try:
        rows = study.execute()
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_results(rows, study.out / "results.csv")
    write_report(rows, study.corners, study.thresholds, study.out / "report.rst")
    print(f"wrote {study.out / 'results.csv'} and {study.out / 'report.rst'} "
          f"in {time.monotonic() - started:.0f} s", flush=True)

    # the committed cells with their bulk on PC must meet the stated swing
    misses = [row for row in rows if row["study"] == "main" and row["bulk"] == "pc"
              and row["meets_swing"] != "yes"]
    for row in misses:
        print(f"miss: {row['cell']} {row['corner']} {row['pattern']} {row['vector']}: "
              f"{row['meets_swing'][4:]}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
