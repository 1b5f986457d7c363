"""Schematic study second measurements"""

import time

import pytest

from edtile.characterise import measure, ngspice
from edtile.clocks import FourPhase
from edtile.studies import schematic

MEASURES = "measures.txt"


def steady(bulk):
    """The alternating pfal_buf case at the typical corner, its clocks, words and steady cycles."""
    corner = schematic.read_corners()[schematic.TYPICAL]
    case = schematic.Case("crosscheck", "pfal_buf", corner, bulk, "alternating")
    sequence = schematic.words(case)
    cycles = list(range(len(sequence) - schematic.STEADY_CYCLES, len(sequence)))
    return case, FourPhase(case.period, corner.vdd), sequence, cycles


def simulate(tmp_path_factory, case, commands):
    """The study's deck of one case with commands after the transient; returns waves and measures."""
    names = [command.split()[2] for command in commands if command.startswith("meas ")]
    commands = [*commands, f"print {' '.join(names)} > {MEASURES}"]
    folder = tmp_path_factory.mktemp("crosscheck") / case.label
    folder.mkdir(parents=True)
    print(f"running {case.label} in {folder}", flush=True)
    started = time.monotonic()
    dut, load = schematic.prepare_cells(case, folder)
    waves_path, measures_path = ngspice.run(folder, schematic.cell_deck(case, dut, load, commands),
                                            outputs=("waves.txt", MEASURES))
    waves = measure.read_waveforms(waves_path)
    print(f"ngspice done in {time.monotonic() - started:.1f} s", flush=True)
    return waves, ngspice.read_figures(measures_path, names)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """One study deck of pfal_buf with ngspice's own measures of the steady cycles beside the waveforms."""
    case, clocks, sequence, cycles = steady("pc")
    half = 0.5 * case.corner.vdd

    # measure each steady cycle with ngspice
    commands = [
        "let power = -v(pc1) * i(vpc1)",
        "let current = -i(vpc1)",
        "let supply = -v(vdd) * i(vdd)",
        "let delivered = (supply + abs(supply)) / 2",
        "let inputs = -v(a) * i(va) - v(a_n) * i(va_n)",
        "let ports = power + supply + inputs - v(y) * i(vmy) - v(y_n) * i(vmy_n)",
    ]
    for n in cycles:
        evaluate, hold = clocks.evaluate_start(1, n), clocks.hold_start(1, n)
        recover, wait = clocks.recover_start(1, n), clocks.wait_start(1, n)
        rising, falling = ("y", "y_n") if schematic.expected(case, sequence[n]) else ("y_n", "y")
        commands += [
            f"meas tran evaluate{n} integ power from={evaluate:.9g} to={hold:.9g}",
            f"meas tran recover{n} integ power from={recover:.9g} to={wait:.9g}",
            f"meas tran charge{n} integ current from={evaluate:.9g} to={hold:.9g}",
            f"meas tran latency{n} trig v(pc1) val={half:g} td={evaluate:.9g} rise=1 "
            f"targ v({rising}) val={half:g} td={evaluate:.9g} rise=1",
            f"meas tran high{n} find v({rising}) at={recover:.9g}",
            f"meas tran low{n} find v({falling}) at={recover:.9g}",
            f"meas tran residue_y{n} find v(y) at={wait:.9g}",
            f"meas tran residue_y_n{n} find v(y_n) at={wait:.9g}",
        ]
    start = clocks.evaluate_start(1, cycles[0])
    stop = start + len(cycles) * case.period
    commands += [
        f"meas tran cycles integ power from={start:.9g} to={stop:.9g}",
        f"meas tran most max current from={start:.9g} to={stop:.9g}",
        f"meas tran least min current from={start:.9g} to={stop:.9g}",
        f"meas tran vdd_cycles integ delivered from={start:.9g} to={stop:.9g}",
        f"meas tran vdd_most max supply from={start:.9g} to={stop:.9g}",
        f"meas tran vdd_least min supply from={start:.9g} to={stop:.9g}",
        f"meas tran input_cycles integ inputs from={start:.9g} to={stop:.9g}",
        f"meas tran heat_cycles integ ports from={start:.9g} to={stop:.9g}",
    ]

    # run the study's deck and measure it as the study does
    waves, spice = simulate(tmp_path_factory, case, commands)
    return {
        "case": case, "clocks": clocks, "cycles": cycles, "waves": waves,
        "figures": schematic.measure_cell(case, waves)["-"], "ngspice": spice,
    }


@pytest.fixture(scope="module")
def run_vdd_bulk(tmp_path_factory):
    """The same case with the PMOS bulk on VDD, where VDD delivers, with ngspice's VDD energy."""
    case, clocks, _, cycles = steady("vdd")

    # measure the positive part of the VDD power per ramp and over the steady cycles
    commands = ["let supply = -v(vdd) * i(vdd)", "let delivered = (supply + abs(supply)) / 2"]
    for n in cycles:
        commands += [
            f"meas tran evaluate{n} integ delivered from={clocks.evaluate_start(1, n):.9g} "
            f"to={clocks.hold_start(1, n):.9g}",
            f"meas tran recover{n} integ delivered from={clocks.recover_start(1, n):.9g} "
            f"to={clocks.wait_start(1, n):.9g}",
        ]
    start = clocks.evaluate_start(1, cycles[0])
    stop = start + len(cycles) * case.period
    commands += [
        f"meas tran cycles integ delivered from={start:.9g} to={stop:.9g}",
        f"meas tran signed integ supply from={start:.9g} to={stop:.9g}",
    ]

    waves, spice = simulate(tmp_path_factory, case, commands)
    return {
        "clocks": clocks, "cycles": cycles, "waves": waves,
        "figures": schematic.measure_cell(case, waves)["-"], "ngspice": spice,
    }


@pytest.fixture(scope="module")
def run_xor2(tmp_path_factory):
    """The study's pfal_xor2 deck at the typical corner, with ngspice's rail levels at every end of hold."""
    corner = schematic.read_corners()[schematic.TYPICAL]
    case = schematic.Case("crosscheck", "pfal_xor2", corner, "pc", "vectors")
    clocks = FourPhase(case.period, corner.vdd)
    sequence = schematic.words(case)

    # find both rails where hold ends, in every cycle after the first
    commands = []
    for n in range(1, len(sequence)):
        end = clocks.recover_start(1, n)
        commands += [f"meas tran y{n} find v(y) at={end:.9g}", f"meas tran y_n{n} find v(y_n) at={end:.9g}"]

    waves, spice = simulate(tmp_path_factory, case, commands)
    return {"case": case, "sequence": sequence, "rows": schematic.measure_cell(case, waves), "ngspice": spice}


def test_pc_energy_against_the_ngspice_integral(run):
    clocks, waves, spice = run["clocks"], run["waves"], run["ngspice"]
    for n in run["cycles"]:
        evaluate = measure.delivered_energy(waves, "v(pc1)", "i(vpc1)", clocks.evaluate_start(1, n),
                                            clocks.hold_start(1, n), signed=True)
        recover = measure.delivered_energy(waves, "v(pc1)", "i(vpc1)", clocks.recover_start(1, n),
                                           clocks.wait_start(1, n), signed=True)
        print(f"cycle {n}: evaluate {evaluate * 1e15:.4f} fJ (ngspice {spice[f'evaluate{n}'] * 1e15:.4f}), "
              f"recover {recover * 1e15:.4f} fJ (ngspice {spice[f'recover{n}'] * 1e15:.4f})")
        assert evaluate > 0 and spice[f"evaluate{n}"] > 0
        assert recover < 0 and spice[f"recover{n}"] < 0
        assert evaluate * 1e15 == pytest.approx(spice[f"evaluate{n}"] * 1e15, rel=0.02)
        assert recover * 1e15 == pytest.approx(spice[f"recover{n}"] * 1e15, rel=0.02)

    # The cycle nets a few percent of one ramp's energy, and 2 % of that net is held without an absolute floor.
    per_cycle = spice["cycles"] / len(run["cycles"])
    print(f"per cycle {run['figures']['energy_pc_fj']:.4f} fJ (ngspice {per_cycle * 1e15:.4f})")
    assert run["figures"]["energy_pc_fj"] == pytest.approx(per_cycle * 1e15, rel=0.02)


def test_peak_pc_current_against_ngspice_max(run):
    spice = run["ngspice"]
    peak = run["figures"]["peak_pc_ua"] * 1e-6
    simulated = max(abs(spice["most"]), abs(spice["least"]))
    print(f"peak {peak * 1e6:.4f} uA (ngspice max {simulated * 1e6:.4f})")
    assert peak == pytest.approx(simulated, rel=0.005)


# a listed miss in signoff/pending: the latch decision adds a 1 ns spike above the limit on alternating words
@pytest.mark.xfail(strict=True, reason="peak is 1.503 times C V / T_ramp on alternating words, over the factor 1.5")
def test_peak_pc_current_against_charge_over_ramp(run):
    peak = run["figures"]["peak_pc_ua"] * 1e-6
    spice = run["ngspice"]

    # C V / T_ramp, with C the evaluate charge over V, is the mean evaluate current. The current is not
    # flat. It is low while both rails still rise together and peaks where the latch decides, so the
    # peak is allowed up to 1.5 times the mean, and no less than the mean over 1.5.
    ramp = run["clocks"].ramp
    hand = max(spice[f"charge{n}"] for n in run["cycles"]) / ramp
    ratio = peak / hand
    print(f"peak {peak * 1e6:.4f} uA against C V / T_ramp {hand * 1e6:.4f} uA, ratio {ratio:.3f}")
    assert 1 / 1.5 <= ratio <= 1.5, (f"peak {peak * 1e6:.4f} uA is {ratio:.3f} times C V / T_ramp "
                                     f"{hand * 1e6:.4f} uA")


def test_latency_against_ngspice_trig_targ(run):
    spice = run["ngspice"]
    simulated = max(spice[f"latency{n}"] for n in run["cycles"])
    latency = run["figures"]["latency_ns"] * 1e-9
    print(f"latency {latency * 1e12:.3f} ps (ngspice {simulated * 1e12:.3f})")

    # The latency is tens of picoseconds, so 5 % is the bound and 0.1 ns would not catch a factor of 2.
    assert latency == pytest.approx(simulated, rel=0.05)


def test_residue_and_lowest_high_against_ngspice_find(run):
    spice, figures = run["ngspice"], run["figures"]
    residue = max(spice[f"residue_{rail}{n}"] for rail in ("y", "y_n") for n in run["cycles"])
    lowest_high = min(spice[f"high{n}"] for n in run["cycles"])
    print(f"residue {figures['residue_v']:.5f} V (ngspice {residue:.5f}), "
          f"lowest high {figures['lowest_high_v']:.5f} V (ngspice {lowest_high:.5f})")
    assert figures["residue_v"] == pytest.approx(residue, abs=1e-3)
    assert figures["lowest_high_v"] == pytest.approx(lowest_high, abs=1e-3)


def test_highest_low_against_ngspice_find(run):
    spice, figures = run["ngspice"], run["figures"]
    highest_low = max(spice[f"low{n}"] for n in run["cycles"])
    print(f"highest low {figures['highest_low_v'] * 1e6:.3f} uV (ngspice {highest_low * 1e6:.3f})")

    # The low rail ends hold some 60 uV above ground, where 1 mV would catch nothing, so the bound is
    # relative.
    assert figures["highest_low_v"] == pytest.approx(highest_low, rel=0.02)


def test_vdd_energy_with_the_bulk_on_pc_against_ngspice(run):
    spice, figures = run["ngspice"], run["figures"]
    per_cycle = spice["vdd_cycles"] / len(run["cycles"])
    print(f"VDD {figures['energy_vdd_fj']:.6f} fJ (ngspice {per_cycle * 1e15:.6f}), VDD power from "
          f"{spice['vdd_least']:.3g} W to {spice['vdd_most']:.3g} W")

    # VDD feeds no device of pfal_buf with its bulk on PC, so both figures are zero; the bulk-on-VDD deck
    # checks size and sense
    assert spice["vdd_most"] == spice["vdd_least"] == 0
    assert figures["energy_vdd_fj"] == pytest.approx(per_cycle * 1e15, abs=1e-6)


def test_vdd_energy_with_the_bulk_on_vdd_against_ngspice(run_vdd_bulk):
    clocks, waves, spice = run_vdd_bulk["clocks"], run_vdd_bulk["waves"], run_vdd_bulk["ngspice"]

    # Over whole cycles VDD takes back nearly all it gives, so only the ramps tell the giving sense from
    # the taking one. Energies are compared in fJ, since approx's default absolute 1e-12 would pass any
    # energy in joules.
    for n in run_vdd_bulk["cycles"]:
        evaluate = measure.delivered_energy(waves, "v(vdd)", "i(vdd)", clocks.evaluate_start(1, n),
                                            clocks.hold_start(1, n), signed=False)
        recover = measure.delivered_energy(waves, "v(vdd)", "i(vdd)", clocks.recover_start(1, n),
                                           clocks.wait_start(1, n), signed=False)
        print(f"cycle {n}: VDD delivers {evaluate * 1e15:.4f} fJ in evaluate (ngspice "
              f"{spice[f'evaluate{n}'] * 1e15:.4f}), {recover * 1e15:.4f} fJ in recover (ngspice "
              f"{spice[f'recover{n}'] * 1e15:.4f})")
        assert evaluate * 1e15 == pytest.approx(spice[f"evaluate{n}"] * 1e15, rel=0.02)
        assert recover * 1e15 == pytest.approx(spice[f"recover{n}"] * 1e15, rel=0.02)

    per_cycle = spice["cycles"] / len(run_vdd_bulk["cycles"])
    signed = spice["signed"] / len(run_vdd_bulk["cycles"])
    print(f"VDD per cycle {run_vdd_bulk['figures']['energy_vdd_fj']:.4f} fJ (ngspice {per_cycle * 1e15:.4f}, "
          f"signed {signed * 1e15:.4f})")
    assert run_vdd_bulk["figures"]["energy_vdd_fj"] == pytest.approx(per_cycle * 1e15, rel=0.02)


def test_input_energy_against_the_ngspice_integral(run):
    spice, figures = run["ngspice"], run["figures"]
    per_cycle = spice["input_cycles"] / len(run["cycles"])
    print(f"inputs {figures['energy_inputs_fj']:.4f} fJ (ngspice {per_cycle * 1e15:.4f})")

    # The inputs net energy back: they take some 10 fJ during evaluate, where they hold still and PC1
    # couples into the function gates.
    assert figures["energy_inputs_fj"] == pytest.approx(per_cycle * 1e15, rel=0.02)


def test_heat_against_the_ngspice_integral(run):
    spice, figures = run["ngspice"], run["figures"]
    per_cycle = spice["heat_cycles"] / len(run["cycles"])
    print(f"heat {figures['dissipated_fj']:.4f} fJ (ngspice {per_cycle * 1e15:.4f})")

    # The heat nets PC1, the inputs and the outputs, each several times larger, and a passive cell
    # cannot give energy out over whole cycles.
    assert figures["dissipated_fj"] > 0 and per_cycle > 0
    assert figures["dissipated_fj"] == pytest.approx(per_cycle * 1e15, rel=0.02)


@pytest.mark.parametrize("name", list(schematic.read_corners()))
def test_nmos_threshold_against_an_ngspice_operating_point(name, tmp_path):
    corner = schematic.read_corners()[name]
    latch = schematic.read_subckt(schematic.CELLS / "pfal_buf.spice")
    device = latch.devices["XN1"]
    target = schematic.THRESHOLD_CURRENT_PER_SQUARE * device.w / device.l

    # find the threshold as the study does, with ngspice's own crossing on the same sweep
    deck, squares = schematic.threshold_deck(corner, latch)
    commands = ["let drain = -i(vd)", f"meas dc crossing when drain={target:.9g}",
                f"print crossing > {MEASURES}"]
    deck = deck.replace("set wr_singlescale", "\n".join([*commands, "set wr_singlescale"]))
    waves_path, measures_path = ngspice.run(tmp_path / "sweep", deck, outputs=("waves.txt", MEASURES))
    found = measure.threshold_voltage(measure.read_waveforms(waves_path), "i(vd)",
                                      schematic.THRESHOLD_CURRENT_PER_SQUARE * squares)
    crossing = ngspice.read_figures(measures_path, ["crossing"])["crossing"]

    # bias the same device at the found threshold and 50 mV either side in a second deck
    gates = {"under": found - 0.05, "target": found, "over": found + 0.05}
    lines = [f"* NMOS drain current at the study's threshold {corner.name}",
             f".lib cornerMOShv.lib mos_{corner.process}", f".temp {corner.temp:g}"]
    for label, gate in gates.items():
        lines += [f"VD{label} d{label} 0 {schematic.THRESHOLD_DRAIN_VOLTAGE:g}",
                  f"VG{label} g{label} 0 {gate:.9g}",
                  f"XN{label} d{label} g{label} 0 0 {device.model} w={device.w:g}u l={device.l:g}u"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let {label} = -i(vd{label})" for label in gates]
    lines += [f"print {' '.join(gates)} > {MEASURES}", ".endc", ".end"]
    [operating_path] = ngspice.run(tmp_path / "op", "\n".join(lines), outputs=(MEASURES,))
    amps = ngspice.read_figures(operating_path, list(gates))
    print(f"{corner.name}: threshold {found:.5f} V (ngspice when {crossing:.5f}), drain current at "
          f"{found - 0.05:.4f} / {found:.4f} / {found + 0.05:.4f} V: {amps['under'] * 1e9:.2f} / "
          f"{amps['target'] * 1e9:.2f} / {amps['over'] * 1e9:.2f} nA, target {target * 1e9:.2f} nA")

    # 2 % of the current is about 1 mV of gate voltage here, and a factor of 2 some 30 mV
    assert squares == pytest.approx(device.w / device.l, rel=1e-9)
    assert amps["target"] * 1e9 == pytest.approx(target * 1e9, rel=0.02)
    assert amps["under"] < target < amps["over"]
    assert found == pytest.approx(crossing, abs=1e-3)


def test_gate_words_and_levels_against_ngspice_find(run_xor2):
    case, sequence, rows, spice = run_xor2["case"], run_xor2["sequence"], run_xor2["rows"], run_xor2["ngspice"]
    half = case.corner.vdd / 2

    # judge each cycle by A ^ B written out here, not by the study's function
    by_vector = {}
    for n in range(1, len(sequence)):
        a, b = sequence[n]
        y, y_n = spice[f"y{n}"], spice[f"y_n{n}"]
        high, low = (y, y_n) if a != b else (y_n, y)
        entry = by_vector.setdefault(f"{a}{b}", {"highs": [], "lows": [], "wrong": 0})
        entry["highs"].append(high)
        entry["lows"].append(low)
        entry["wrong"] += high < half or low > half

    for vector, entry in sorted(by_vector.items()):
        figures = rows[vector]
        print(f"{vector}: lowest high {figures['lowest_high_v']:.5f} V (ngspice {min(entry['highs']):.5f}), "
              f"highest low {figures['highest_low_v'] * 1e6:.2f} uV (ngspice {max(entry['lows']) * 1e6:.2f}), "
              f"wrong words {figures['wrong_words']} (ngspice {entry['wrong']})")
        assert figures["wrong_words"] == entry["wrong"]
        assert figures["lowest_high_v"] == pytest.approx(min(entry["highs"]), abs=1e-3)
        assert figures["highest_low_v"] * 1e6 == pytest.approx(max(entry["lows"]) * 1e6, abs=1.0)
    assert rows["all"]["wrong_words"] == sum(entry["wrong"] for entry in by_vector.values())
