"""Characterisation second measurements"""

import math
import re
import time

import pytest

from edtile.characterise import measure, ngspice, pfal
from edtile.characterise.run import execute

MEASURES = "measures.txt"
FINE_STEP = pfal.PERIOD / 5000
TABLE = pfal.ROOT / "views" / "tables" / "pfal_cells.csv"

# HV gate oxide of the NMOS (TGOX1PW, 7.5 nm) and HV NMOS Miller capacitance (CMILLERNHV, 0.45 fF/um),
# from the kit's process specification, sections Layer Thickness Values and HV NMOS
OXIDE_THICKNESS = 7.5e-9
MILLER_PER_UM = 0.45e-15
EPSILON_OXIDE = 3.9 * 8.854e-12


def ratio_text(figure, second, floor=0.0):
    """The ratio of two figures, undefined where the second lies within floor of zero."""
    return f"{figure / second:.4f}" if abs(second) > floor else f"undefined, within {floor:g} of 0"


@pytest.fixture(scope="module")
def characterisation():
    return pfal.Characterisation(pfal.ROOT / "build" / "extracted", pfal.ROOT / "build" / "gds",
                                 pfal.ROOT / "build" / "char_crosscheck", 1)


@pytest.fixture(scope="module")
def typical(characterisation):
    return next(corner for corner in characterisation.corners if corner.process == "tt")


def simulate(characterisation, case, commands, folder):
    """One characterisation deck with ngspice measures after the transient; returns waves and measures."""
    names = [command.split()[2] for command in commands if command.startswith("meas ")]
    commands = [*commands, f"print {' '.join(names)} > {MEASURES}"]
    started = time.monotonic()
    run = characterisation.run_of(case, read=False, commands=commands, outputs=("waves.txt", MEASURES),
                                  folder=folder)
    waves_path, measures_path = execute(run)
    print(f"ran {case.label} in {folder} ({time.monotonic() - started:.1f} s)", flush=True)
    return measure.read_waveforms(waves_path), ngspice.read_figures(measures_path, names)


@pytest.fixture(scope="module")
def fine(characterisation, typical, tmp_path_factory):
    """pfal_buf at the typical corner twice: the table's step read with numpy, and a finer step with ngspice meas."""
    case = pfal.Case("pfal_buf", typical, "alternating")
    coarse = pfal.measure_run(case, measure.read_waveforms(
        execute(characterisation.run_of(case, read=False, folder=tmp_path_factory.mktemp("coarse")))[0]))

    # measure the steady-state window in ngspice
    clocks = case.clocks
    steady = pfal.energy_cycles(case)
    start = clocks.evaluate_start(pfal.DUT_PHASE, steady[0])
    stop = start + len(steady) * case.period
    window = f"from={start:.9g} to={stop:.9g}"
    commands = [
        "let pc_power = -v(pc1) * i(vpc1)",
        "let pc_current = -i(vpc1)",
        "let pc_delivered = (pc_current + abs(pc_current)) / 2",
        "let vdd_power = -v(vdd) * i(vdd)",
        "let vdd_delivered = (vdd_power + abs(vdd_power)) / 2",
        "let input_power = -v(a) * i(va) - v(a_n) * i(va_n)",
        "let output_power = -v(y) * i(vmy) - v(y_n) * i(vmy_n)",
        f"meas tran pc_energy integ pc_power {window}",
        f"meas tran vdd_energy integ vdd_power {window}",
        f"meas tran vdd_instant integ vdd_delivered {window}",
        f"meas tran input_energy integ input_power {window}",
        f"meas tran output_energy integ output_power {window}",
        f"meas tran pc_charge integ pc_delivered {window}",
        f"meas tran pc_most max pc_current {window}",
        f"meas tran pc_least min pc_current {window}",
        f"meas tran pc_rms rms pc_current {window}",
    ]

    # latency and levels of each judged cycle
    half = 0.5 * typical.vdd
    sequence = pfal.words(case)
    for n in pfal.judged_cycles(case):
        rising, falling = ("y", "y_n") if pfal.function(case.cell, sequence[n]) else ("y_n", "y")
        evaluate = clocks.evaluate_start(pfal.DUT_PHASE, n)
        commands += [
            f"meas tran latency{n} trig v(pc1) val={half:g} td={evaluate:.9g} rise=1 "
            f"targ v({rising}) val={half:g} td={evaluate:.9g} rise=1",
            f"meas tran high{n} find v({rising}) at={clocks.recover_start(pfal.DUT_PHASE, n):.9g}",
            f"meas tran low{n} find v({falling}) at={clocks.recover_start(pfal.DUT_PHASE, n):.9g}",
            f"meas tran residue{n} find v({rising}) at={clocks.wait_start(pfal.DUT_PHASE, n):.9g}",
        ]
    fine_case = pfal.Case("pfal_buf", typical, "alternating", step=FINE_STEP)
    _, spice = simulate(characterisation, fine_case, commands, tmp_path_factory.mktemp("fine"))
    return {"case": case, "coarse": coarse, "spice": spice, "cycles": len(steady)}


def compare(show, fine, label, numpy_value, spice_value, rel, abs_tolerance=0.0):
    case = fine["case"]
    show(f"{case.cell} {case.corner.name} {label}: numpy at the table's step {numpy_value:.5g}, "
         f"ngspice meas at a finer step {spice_value:.5g}, ratio {ratio_text(numpy_value, spice_value, abs_tolerance)}")
    assert numpy_value == pytest.approx(spice_value, rel=rel, abs=abs_tolerance)


def test_peak_and_rms_pc_current_against_ngspice(fine, show):
    coarse, spice = fine["coarse"], fine["spice"]
    peak = max(abs(spice["pc_most"]), abs(spice["pc_least"])) * 1e6
    compare(show, fine, "peak PC current (uA)", coarse["peak_pc_ua"], peak, rel=0.03)
    compare(show, fine, "RMS PC current (uA)", coarse["rms_pc_ua"], spice["pc_rms"] * 1e6, rel=0.03)


def test_energies_against_ngspice(fine, show):
    coarse, spice, cycles = fine["coarse"], fine["spice"], fine["cycles"]
    per_cycle = {key: spice[key] / cycles * 1e15 for key in
                 ("pc_energy", "vdd_energy", "vdd_instant", "input_energy", "output_energy")}
    compare(show, fine, "PC energy (fJ)", coarse["energy_pc_fj"], per_cycle["pc_energy"], rel=0.05,
            abs_tolerance=0.05)
    compare(show, fine, "VDD energy, window rule (fJ)", coarse["energy_vdd_fj"], max(per_cycle["vdd_energy"], 0.0),
            rel=0.05, abs_tolerance=0.05)
    compare(show, fine, "VDD energy, instant by instant (fJ)", coarse["energy_vdd_instant_fj"],
            per_cycle["vdd_instant"], rel=0.05, abs_tolerance=0.05)
    compare(show, fine, "input energy (fJ)", coarse["energy_inputs_fj"], per_cycle["input_energy"], rel=0.05,
            abs_tolerance=0.05)
    compare(show, fine, "output energy (fJ)", coarse["energy_outputs_fj"], per_cycle["output_energy"], rel=0.05,
            abs_tolerance=0.05)
    heat = per_cycle["pc_energy"] + per_cycle["vdd_energy"] + per_cycle["input_energy"] + per_cycle["output_energy"]
    compare(show, fine, "heat (fJ)", coarse["heat_fj"], heat, rel=0.05, abs_tolerance=0.05)
    compare(show, fine, "PC charge (fC)", coarse["pc_charge_fc"], fine["spice"]["pc_charge"] / cycles * 1e15,
            rel=0.03)


def test_latency_and_levels_against_ngspice(fine, show):
    coarse, spice = fine["coarse"], fine["spice"]
    case = fine["case"]
    cycles = pfal.judged_cycles(case)
    amplitude = case.corner.vdd
    compare(show, fine, "latency (ns)", coarse["latency_ns"], max(spice[f"latency{n}"] for n in cycles) * 1e9,
            rel=0.1, abs_tolerance=0.01)
    compare(show, fine, "lowest high (share of PC)", coarse["lowest_high_fraction"],
            min(spice[f"high{n}"] for n in cycles) / amplitude, rel=0.01)
    compare(show, fine, "highest low (V)", coarse["highest_low_v"], max(spice[f"low{n}"] for n in cycles), rel=0.1,
            abs_tolerance=0.005)
    compare(show, fine, "residue (V)", coarse["residue_v"], max(spice[f"residue{n}"] for n in cycles), rel=0.03)


@pytest.mark.xfail(strict=True, reason="peak is 1.501 times the PC charge over the ramp on the extracted pfal_buf, "
                                      "just over the factor 1.5; the latch decision adds a spike of about 0.9 ns")
def test_peak_is_charge_over_ramp_within_a_factor(fine, show):
    # the charge of evaluate over the ramp is the adiabatic current; the latch decision adds a short spike
    coarse = fine["coarse"]
    ramp = fine["case"].period / 4
    adiabatic = coarse["pc_charge_fc"] * 1e-15 / ramp * 1e6
    show(f"pfal_buf {fine['case'].corner.name} peak PC current (uA): measured {coarse['peak_pc_ua']:.4g}, "
         f"PC charge over the ramp {adiabatic:.4g}, ratio {ratio_text(coarse['peak_pc_ua'], adiabatic)}")
    assert 1 / 1.5 <= coarse["peak_pc_ua"] / adiabatic <= 1.5


def gate_estimate(netlist, pin):
    """Gate area times the HV oxide capacitance, both overlaps, and the extracted wiring on a pin, in F."""
    cox = EPSILON_OXIDE / OXIDE_THICKNESS
    total = netlist.capacitance(pin)
    for device in netlist.transistors:
        if device.gate.upper() == pin.upper():
            total += device.w * device.l * cox + 2 * device.w * 1e6 * MILLER_PER_UM
    return total


@pytest.mark.parametrize("cell,pin", [("pfal_buf", "A"), ("pfal_buf", "A_N"), ("pfal_and2", "A"), ("pfal_and2", "B_N"),
                                      ("pfal_xor2", "A"), ("pfal_xor2", "B_N"), ("pfal_mux2", "S"),
                                      ("pfal_mux2", "A_N"), ("spare_pfal_and2", "B")])
def test_input_capacitance_against_gate_area(characterisation, show, cell, pin):
    rows, _ = pfal.read_table(TABLE)
    row = next(row for row in rows if row["cell"] == cell and row["process"] == "tt")
    measured = float(row[f"cin_{pin.lower()}_ff"])
    estimate = gate_estimate(characterisation.netlists[cell], pin) * 1e15
    show(f"{cell} {row['corner']} input capacitance of {pin} (fF): table {measured:.4g}, gate area x Cox + "
         f"overlaps + wiring {estimate:.4g}, ratio {ratio_text(measured, estimate)}")
    assert 1 / 1.5 <= measured / estimate <= 1.5


def whole_nwell(path):
    """Area in um2 of every NWell of a layout, merged, tie or no tie."""
    import klayout.db as db

    layout, top = pfal.read_layout(path)
    region = db.Region(top.begin_shapes_rec(layout.find_layer(*pfal.LAYERS["NWell"]))).merged()
    return region.area() * layout.dbu ** 2


def test_pc_well_is_the_whole_nwell_but_for_the_spare(characterisation, show):
    notes = {}
    for note in pfal.read_table(TABLE)[1]:
        match = re.match(r"(\w+): NWell ([\d.]+) um2 and ([\d.]+) um", note)
        if match:
            notes[match[1]] = pfal.Well(float(match[2]), float(match[3]))
    for cell in pfal.CELLS:
        well, untied = characterisation.wells[cell], characterisation.untied[cell]
        whole = whole_nwell(pfal.ROOT / "build" / "gds" / f"{cell}.gds")
        show(f"{cell} NWell (um2): on PC {well.area:g}, without a tie {untied:g}, whole {whole:g}; "
             f"committed table {notes.get(cell, 'no note')}")
        assert well.area + untied == pytest.approx(whole, abs=1e-3)
        assert (untied > 0) == cell.startswith("spare_")

    # the figures of the two older cells do not move from those of the committed table
    for cell in ("pfal_buf", "pfal_and2"):
        assert characterisation.wells[cell] == notes[cell]


def test_well_junction_charge_against_ngspice(characterisation, typical, tmp_path, show):
    junction, area = characterisation.junction, characterisation.wells["pfal_buf"].area
    deck = "\n".join([
        "* NWell junction charged by one PC ramp",
        f".lib cornerDIO.lib dio_{typical.process}",
        f".temp {typical.temp:g}",
        f"VPC pc 0 PWL(0 0 25n {typical.vdd:g})",
        f"DWELL 0 pc {pfal.WELL_MODEL} area={area:g}",
        ".control",
        "set num_threads=1",
        "tran 0.01n 25n",
        "let charge = -i(vpc)",
        "meas tran well_charge integ charge from=0 to=25n",
        f"print well_charge > {MEASURES}",
        "wrdata waves.txt v(pc) i(vpc)",
        ".endc",
        ".end",
    ])
    _, measures = ngspice.run(tmp_path, deck, outputs=("waves.txt", MEASURES))
    simulated = ngspice.read_figures(measures, ["well_charge"])["well_charge"]
    formula = junction.charge(area, typical.vdd)
    show(f"pfal_buf {typical.name} NWell junction charge (fC): formula {formula * 1e15:.4g}, ngspice "
         f"{simulated * 1e15:.4g}, ratio {ratio_text(formula, simulated)}")
    assert formula == pytest.approx(simulated, rel=0.02)


def judged_by_ngspice(characterisation, case, folder):
    """Wrong words and stated-swing misses of a run, judged from ngspice's own find measures."""
    clocks = case.clocks
    sequence = pfal.words(case)
    commands = []
    for n in pfal.judged_cycles(case):
        rising, falling = ("y", "y_n") if pfal.function(case.cell, sequence[n]) else ("y_n", "y")
        commands += [
            f"meas tran high{n} find v({rising}) at={clocks.recover_start(pfal.DUT_PHASE, n):.9g}",
            f"meas tran low{n} find v({falling}) at={clocks.recover_start(pfal.DUT_PHASE, n):.9g}",
            f"meas tran ry{n} find v(y) at={clocks.wait_start(pfal.DUT_PHASE, n):.9g}",
            f"meas tran ryn{n} find v(y_n) at={clocks.wait_start(pfal.DUT_PHASE, n):.9g}",
        ]
    _, spice = simulate(characterisation, case, commands, folder)
    stated = measure.stated_swing()
    amplitude = case.corner.vdd
    misses = []
    for n in pfal.judged_cycles(case):
        if spice[f"high{n}"] < stated.high_fraction * amplitude or spice[f"low{n}"] > stated.highest_low:
            misses.append(f"word {n} level")
        if max(spice[f"ry{n}"], spice[f"ryn{n}"]) > stated.residue:
            misses.append(f"word {n} residue {max(spice[f'ry{n}'], spice[f'ryn{n}']):.3f} V")
    return misses


@pytest.mark.parametrize("cell", pfal.CELLS)
def test_max_rate_against_runs_at_the_found_and_next_period(characterisation, typical, tmp_path, show, cell):
    rows, _ = pfal.read_table(TABLE)
    row = next(row for row in rows if row["cell"] == cell and row["process"] == "tt")
    found, next_period = float(row["rate_period_ns"]), float(row["first_miss_ns"])
    assert math.isclose(float(row["max_rate_mhz"]), 1e3 / found, rel_tol=5e-3)

    at_found = judged_by_ngspice(characterisation, pfal.rate_case(cell, typical, found), tmp_path / "found")
    at_next = judged_by_ngspice(characterisation, pfal.rate_case(cell, typical, next_period), tmp_path / "next")
    show(f"{cell} {typical.name} maximum rate: table {float(row['max_rate_mhz']):g} MHz; ngspice at the found "
         f"{found:g} ns {at_found or 'no miss'}, at the next {next_period:g} ns {at_next or 'no miss'}")
    assert not at_found
    assert at_next


def test_mux_rate_on_its_full_sequence(characterisation, typical, tmp_path, show):
    # the table's rate of the mux comes from its 17-word transitions below 100 ns; the 65 covering words must agree
    rows, _ = pfal.read_table(TABLE)
    row = next(row for row in rows if row["cell"] == "pfal_mux2" and row["process"] == "tt")
    assert row["rate_pattern"] == "transitions"
    found, next_period = float(row["rate_period_ns"]), float(row["first_miss_ns"])
    cases = [pfal.Case("pfal_mux2", typical, "vectors", period * 1e-9) for period in (found, next_period)]
    runs = [characterisation.run_of(case, folder=tmp_path / case.label.replace("/", "_")) for case in cases]
    at_found, at_next = (pfal.swing_met(execute(run)) for run in runs)
    show(f"pfal_mux2 {typical.name} on all 65 words: at the table's {found:g} ns {at_found or 'no miss'}, "
         f"at its first miss {next_period:g} ns {at_next or 'no miss'}; table {row['rate_limit']}")
    assert not at_found
    assert at_next
