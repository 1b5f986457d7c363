"""Characterisation measurement tests"""

import re
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from edtile.characterise import measure, ngspice, pfal
from edtile.characterise.run import Run, RunError, run_all
from edtile.template import LAYERS

CASES = Path(__file__).parent / "cases" / "char"
VDD = 3.3
CORNER = pfal.Corner("typ_3p3V_25C", "tt", VDD, 25.0)
SLOW = pfal.Corner("slow_3p0V_125C", "ss", 3.0, 125.0)
STATED = measure.StatedSwing(0.5, 0.9, 0.5)
SAMPLES_PER_PERIOD = 2000

# The central difference gives a corner of a ramp half the current, so a figure whose window ends
# on a corner, or that squares the current, is off by about one sample in 500.
CORNER_ERROR = 2e-3

# levels of the synthetic output rails: the high as a fraction of the amplitude, the residue in V
HIGH_FRACTION = 0.95
RESIDUE = 0.12

# capacitances in F that a synthetic port charges on a rising slope and gives back on a falling one
PC_CAPACITANCE = (20e-15, 16e-15)
INPUT_CAPACITANCE = {"a": (3e-15, 5e-15), "a_n": (4e-15, 5e-15), "b": (2e-15, 2e-15), "b_n": (2.5e-15, 2.5e-15),
                     "s": (3.5e-15, 3.5e-15), "s_n": (1.5e-15, 1.5e-15)}
LOAD_CAPACITANCE = (2.5e-15, 2e-15)

# energy in J of each VDD lobe before half the cycle's net is added to one and taken from the other
LOBE = 2e-15


def buffer_case(corner=CORNER):
    return pfal.Case("pfal_buf", corner, "alternating")


def lobes(time, starts, period, nets, amplitude=VDD):
    """VDD current of one delivering and one returning triangle a cycle, each half a period wide.

    Cycle k delivers LOBE + nets[k] / 2 and takes back LOBE - nets[k] / 2, so its net is nets[k].
    """
    current = np.zeros_like(time)
    for begin, net in zip(starts, nets):
        for offset, energy, sign in ((0.0, LOBE + net / 2, -1.0), (period / 2, LOBE - net / 2, 1.0)):
            peak = 4 * energy / (amplitude * period)
            corners = [begin + offset, begin + offset + period / 4, begin + offset + period / 2]
            current += sign * peak * np.interp(time, corners, [0.0, 1.0, 0.0], left=0.0, right=0.0)
    return current


def synthetic(case, delays=None, highs=None, sags=None, kept=None, tails=None, flipped=(), rises=None,
              pc=PC_CAPACITANCE, inputs=INPUT_CAPACITANCE, load=LOAD_CAPACITANCE, vdd_nets=None, drop=(), cut=0.0,
              hold_currents=None):
    """Waveforms of an ideal cell on PC1 whose ports are capacitors, currents in ngspice's sign.

    Per cycle: delays holds the raised rail's delay of rise, highs the level it rises to, sags the
    level it sags to by the end of hold, tails its level at the end of recover, and kept the level the
    other rail reaches in hold; flipped cycles raise the wrong rail. rises maps (rail, cycle) to an
    input's rising capacitance, vdd_nets a cycle to its net VDD energy in J. hold_currents maps an input
    rail to a current in A that its source delivers through every hold of PC0 in which the rail is raised.
    """
    delays, highs, sags, kept, tails, rises, vdd_nets, hold_currents = (
        value or {} for value in (delays, highs, sags, kept, tails, rises, vdd_nets, hold_currents))
    clocks = case.clocks
    amplitude = case.corner.vdd
    period, ramp = case.period, clocks.ramp
    sequence = pfal.input_words(case)
    cycles = len(pfal.words(case))

    # sample a quarter past the deck's stop, so that every ramp in the window ends on a central difference
    stop = clocks.evaluate_start(pfal.DUT_PHASE, cycles) + ramp - cut
    time = np.linspace(0.0, stop, round(stop / period * SAMPLES_PER_PERIOD) + 1)

    def shaped(points):
        return np.interp(time, *zip(*points))

    # shape the clock and the input rails
    volts = {"pc1": shaped(clocks.clock(pfal.DUT_PHASE, len(sequence)))}
    for bit, name in enumerate(case.inputs):
        true_points, false_points = clocks.rails([word[bit] for word in sequence], pfal.DUT_PHASE)
        volts[name.lower()], volts[f"{name.lower()}_n"] = shaped(true_points), shaped(false_points)

    # raise one output rail a cycle and keep the other at the residue
    points = {"y": [(0.0, RESIDUE)], "y_n": [(0.0, RESIDUE)]}
    for n in range(len(sequence)):
        begin = clocks.evaluate_start(pfal.DUT_PHASE, n)
        delay, high = delays.get(n, 0.0), highs.get(n, HIGH_FRACTION * amplitude)
        raised, other = ("y", "y_n") if pfal.function(case.cell, sequence[n]) != (n in flipped) else ("y_n", "y")
        points[raised] += [(begin + delay, RESIDUE), (begin + ramp + delay, high),
                           (begin + 2 * ramp, sags.get(n, high)), (begin + 3 * ramp, tails.get(n, RESIDUE)),
                           (begin + 3.5 * ramp, RESIDUE)]
        if n in kept:
            points[other] += [(begin, RESIDUE), (begin + ramp, kept[n]), (begin + 2 * ramp, kept[n]),
                              (begin + 3 * ramp, RESIDUE)]
    volts.update({rail: shaped(rail_points) for rail, rail_points in points.items()})

    # drive every port as a capacitor
    slopes = {node: np.gradient(values, time) for node, values in volts.items()}

    def charging(node, rise, fall):
        return np.where(slopes[node] > 0, rise, fall) * slopes[node]

    # an input rail of word n rises in [n T, n T + T/4]
    cycle_of = np.minimum((time // period).astype(int), len(sequence))
    vectors = {"v(pc1)": volts["pc1"], "i(vpc1)": -charging("pc1", *pc)}
    for rail, (rise, fall) in inputs.items():
        if rail in volts:
            by_cycle = np.array([rises.get((rail, n), rise) for n in range(len(sequence) + 1)])
            vectors[f"v({rail})"] = volts[rail]
            vectors[f"i(v{rail})"] = -charging(rail, by_cycle[cycle_of], fall)

    # deliver a current into a raised input through the hold of PC0, ramped in and out inside it
    for rail, current in hold_currents.items():
        corners = []
        for n in range(len(sequence)):
            begin, end = clocks.hold_start(0, n), clocks.recover_start(0, n)
            corners += [(begin + ramp / 10, 0.0), (begin + ramp / 5, current), (end - ramp / 5, current),
                        (end - ramp / 10, 0.0)]
        raised = volts[rail] > 0.99 * amplitude
        vectors[f"i(v{rail})"] -= np.where(raised, np.interp(time, *zip(*corners), left=0.0, right=0.0), 0.0)
    for rail in ("y", "y_n"):
        vectors[f"v({rail})"] = volts[rail]
        vectors[f"i(vm{rail})"] = charging(rail, *load)
    starts = [clocks.evaluate_start(pfal.DUT_PHASE, n) for n in vdd_nets]
    vectors["v(vdd)"] = np.full(time.shape, amplitude)
    vectors["i(vdd)"] = lobes(time, starts, period, list(vdd_nets.values()), amplitude)

    return measure.Waveforms(Path("made-up"), time,
                             {name: vectors[name] for name in pfal.vectors(case) if name not in drop})


def ramp_latency(case, delay):
    """Latency of a rail that rises from the residue to its high over one ramp, starting `delay` after PC."""
    amplitude = case.corner.vdd
    return delay + case.clocks.ramp * ((amplitude / 2 - RESIDUE) / (HIGH_FRACTION * amplitude - RESIDUE) - 0.5)


# the word sequences

def test_alternating_words_and_their_windows():
    case = buffer_case()
    print("words", pfal.words(case), "input words", pfal.input_words(case))
    assert pfal.words(case) == ((1,), (0,), (1,), (0,), (1,), (0,))
    assert pfal.input_words(case) == pfal.words(case) + ((1,),)
    assert pfal.judged_cycles(case) == [1, 2, 3, 4, 5]
    assert pfal.energy_cycles(case) == [4, 5]
    with pytest.raises(ValueError, match="unknown pattern"):
        pfal.words(pfal.Case("pfal_buf", CORNER, "random"))


# the functions and word sequences of the new cells

TRUTH = {
    "pfal_xor2": {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0},
    "pfal_mux2": {(0, 0, 0): 0, (0, 0, 1): 0, (0, 1, 0): 0, (0, 1, 1): 1,
                  (1, 0, 0): 1, (1, 0, 1): 0, (1, 1, 0): 1, (1, 1, 1): 1},
    "spare_pfal_and2": {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1},
}


@pytest.mark.parametrize("cell, word", [(cell, word) for cell, table in TRUTH.items() for word in table])
def test_function_of_every_vector(cell, word):
    inputs = dict(zip(pfal.INPUTS[cell], word))
    print(f"{cell} {inputs}: Y = {pfal.function(cell, word)}")
    assert pfal.function(cell, word) == TRUTH[cell][word]


def test_new_cells_have_their_ports_and_patterns():
    assert pfal.INPUTS["pfal_mux2"] == ("A", "B", "S")
    assert pfal.INPUTS["pfal_xor2"] == pfal.INPUTS["spare_pfal_and2"] == ("A", "B")
    patterns = {cell: (pfal.switching_pattern(cell), pfal.rate_pattern(cell)) for cell in pfal.CELLS}
    print(patterns)
    assert patterns == {"pfal_buf": ("alternating", "alternating"), "pfal_and2": ("vectors", "vectors"),
                        "pfal_xor2": ("vectors", "vectors"), "pfal_mux2": ("vectors", "transitions"),
                        "spare_pfal_and2": ("vectors", "vectors")}
    with pytest.raises(ValueError, match="no function known"):
        pfal.function("pfal_nand3", (1, 1, 1))


@pytest.mark.parametrize("cell, count", [("pfal_xor2", 17), ("pfal_mux2", 65), ("spare_pfal_and2", 17)])
def test_vectors_of_a_new_cell_follow_every_word_by_every_word(cell, count):
    case = pfal.Case(cell, CORNER, "vectors")
    sequence = pfal.words(case)
    pairs = {(sequence[n - 1], sequence[n]) for n in pfal.judged_cycles(case)}
    print(f"{cell}: {len(sequence)} words, {len(pairs)} distinct pairs over the judged cycles")
    assert len(sequence) == count and len(pairs) == (count - 1) == 4 ** len(case.inputs)
    assert sequence[0] == sequence[-1]
    assert pfal.input_words(case) == sequence + (sequence[1],)
    assert pfal.energy_cycles(case) == pfal.judged_cycles(case) == list(range(1, count))


def test_transitions_of_the_mux_hold_every_word_after_each_output_level():
    case = pfal.Case("pfal_mux2", CORNER, "transitions")
    sequence = pfal.words(case)
    judged = pfal.judged_cycles(case)
    after = [(pfal.function("pfal_mux2", sequence[n - 1]), sequence[n]) for n in judged]
    transitions = {(pfal.function("pfal_mux2", sequence[n - 1]), pfal.function("pfal_mux2", sequence[n]))
                   for n in judged}
    print(f"{len(sequence)} words: {sequence}")
    print(f"output transitions {sorted(transitions)}")
    assert len(sequence) == 17 and sequence[0] == sequence[-1]
    assert sorted(after) == sorted((level, word) for level in (0, 1) for word in TRUTH["pfal_mux2"])
    assert {sequence[n] for n in judged} == set(TRUTH["pfal_mux2"])
    assert transitions == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert pfal.input_words(case) == sequence + (sequence[1],)
    assert pfal.energy_cycles(case) == judged
    assert len(sequence) < len(pfal.words(pfal.Case("pfal_mux2", CORNER, "vectors"))) / 3


def test_rate_cases_of_the_mux_run_the_transitions_below_the_main_period():
    main = pfal.rate_case("pfal_mux2", CORNER, pfal.PERIOD * 1e9)
    short = pfal.rate_case("pfal_mux2", CORNER, 20)
    print(main.label, short.label)
    assert main == pfal.Case("pfal_mux2", CORNER, "vectors")
    assert short.label == "typ_3p3V_25C/pfal_mux2/transitions_t20ns"
    assert pfal.rate_case("pfal_xor2", CORNER, 20).label == "typ_3p3V_25C/pfal_xor2/vectors_t20ns"


def test_transitions_of_a_function_that_has_none_fail():
    # pfal_and2 raises Y on one word only, so the 1 level cannot be left by four words and closed again
    with pytest.raises(pfal.CharacterisationError, match="no closed sequence") as failure:
        pfal.transition_words("pfal_and2")
    print(failure.value)


# figures of a synthetic run

@pytest.mark.parametrize("corner", [CORNER, SLOW], ids=lambda corner: corner.name)
def test_figures_of_a_capacitive_buffer(corner):
    case = buffer_case(corner)
    figures = pfal.measure_run(case, synthetic(case))
    print({key: round(value, 6) for key, value in figures.items()})
    amplitude, ramp = corner.vdd, case.clocks.ramp

    # swing
    assert figures["wrong_words"] == 0
    assert figures["amplitude_v"] == amplitude
    assert figures["lowest_high_fraction"] == pytest.approx(0.95, rel=1e-9)
    assert figures["highest_low_v"] == pytest.approx(RESIDUE, rel=1e-9)
    assert figures["residue_v"] == pytest.approx(RESIDUE, rel=1e-9)
    assert pfal.swing_met(figures, STATED) == []

    # PC current and charge of a capacitor taking 20 fF on the rise and 16 fF on the fall
    rise, fall = PC_CAPACITANCE
    peak = rise * amplitude / ramp
    rms = amplitude / ramp * np.sqrt((rise ** 2 + fall ** 2) / 4)
    print(f"PC peak {figures['peak_pc_ua']:.4f} uA against {peak * 1e6:.4f} uA, "
          f"RMS {figures['rms_pc_ua']:.4f} uA against {rms * 1e6:.4f} uA")
    assert figures["peak_pc_ua"] == pytest.approx(peak * 1e6, rel=1e-9)
    assert figures["rms_pc_ua"] == pytest.approx(rms * 1e6, rel=CORNER_ERROR)
    assert figures["pc_charge_fc"] == pytest.approx(rise * amplitude * 1e15, rel=1e-9)
    assert figures["energy_pc_fj"] == pytest.approx((rise - fall) * amplitude ** 2 / 2 * 1e15, rel=1e-9)

    # input capacitance from the rising ramp of each rail
    print(f"cin a {figures['cin_a_ff']:.4f} fF, a_n {figures['cin_a_n_ff']:.4f} fF")
    assert figures["cin_a_ff"] == pytest.approx(3.0, rel=CORNER_ERROR)
    assert figures["cin_a_n_ff"] == pytest.approx(4.0, rel=CORNER_ERROR)

    # latency of a rail rising from the residue to 95 % over the ramp
    print(f"latency {figures['latency_ns']:.4f} ns against {ramp_latency(case, 0.0) * 1e9:.4f} ns")
    assert figures["latency_ns"] == pytest.approx(ramp_latency(case, 0.0) * 1e9, rel=1e-9)
    assert figures["energy_vdd_fj"] == 0.0 and figures["energy_vdd_instant_fj"] == 0.0


def test_figures_of_a_capacitive_and2():
    case = pfal.Case("pfal_and2", CORNER, "vectors")
    figures = pfal.measure_run(case, synthetic(case))
    print({key: round(value, 6) for key, value in figures.items()})
    assert figures["wrong_words"] == 0
    assert figures["lowest_high_fraction"] == pytest.approx(0.95, rel=1e-9)
    assert figures["highest_low_v"] == pytest.approx(RESIDUE, rel=1e-9)
    assert figures["pc_charge_fc"] == pytest.approx(PC_CAPACITANCE[0] * VDD * 1e15, rel=1e-9)
    assert figures["latency_ns"] == pytest.approx(ramp_latency(case, 0.0) * 1e9, rel=1e-9)
    for rail in ("a", "a_n", "b", "b_n"):
        assert figures[f"cin_{rail}_ff"] == pytest.approx(INPUT_CAPACITANCE[rail][0] * 1e15, rel=CORNER_ERROR), rail
    assert "cin_s_ff" not in figures


@pytest.mark.parametrize("cell, pattern", [("pfal_xor2", "vectors"), ("pfal_mux2", "vectors"),
                                           ("pfal_mux2", "transitions"), ("spare_pfal_and2", "vectors")])
def test_figures_of_a_capacitive_new_cell(cell, pattern):
    case = pfal.Case(cell, CORNER, pattern)
    figures = pfal.measure_run(case, synthetic(case))
    print(f"{case.label}: {figures['wrong_words']} wrong words, "
          + ", ".join(f"{key} {value:.4f}" for key, value in figures.items() if key.startswith("cin_")))
    assert figures["wrong_words"] == 0
    assert figures["lowest_high_fraction"] == pytest.approx(0.95, rel=1e-9)
    assert figures["pc_charge_fc"] == pytest.approx(PC_CAPACITANCE[0] * VDD * 1e15, rel=1e-9)
    rails = [rail for name in case.inputs for rail in (name.lower(), f"{name.lower()}_n")]
    assert sorted(key for key in figures if key.startswith("cin_")) == sorted(f"cin_{rail}_ff" for rail in rails)
    for rail in rails:
        assert figures[f"cin_{rail}_ff"] == pytest.approx(INPUT_CAPACITANCE[rail][0] * 1e15, rel=CORNER_ERROR), rail


@pytest.mark.parametrize("cell", ["pfal_xor2", "pfal_mux2"])
def test_a_word_judged_by_the_and_function_is_wrong_for_the_new_cells(cell):
    # raise the rails as an AND gate would: every word on which the cell's function differs is wrong
    case = pfal.Case(cell, CORNER, "vectors")
    sequence = pfal.words(case)
    differing = [n for n in pfal.judged_cycles(case) if pfal.function(cell, sequence[n]) != all(sequence[n])]
    figures = pfal.measure_run(case, synthetic(case, flipped=differing))
    print(f"{cell}: {len(differing)} words differ from AND, {figures['wrong_words']} wrong words")
    assert differing and figures["wrong_words"] == len(differing)


@pytest.mark.parametrize("delays", [(1e-9, 2.5e-9), (2.5e-9, 1e-9)])
def test_latency_is_the_worst_cycle(delays):
    case = buffer_case()
    figures = pfal.measure_run(case, synthetic(case, delays=dict(zip((2, 3), delays))))
    expected = ramp_latency(case, 2.5e-9) * 1e9
    print(f"delays {delays[0] * 1e9:g} and {delays[1] * 1e9:g} ns: latency {figures['latency_ns']:.4f} ns "
          f"against {expected:.4f} ns")
    assert figures["latency_ns"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("levels", [(0.91, 0.93), (0.93, 0.91)])
def test_lowest_high_is_the_worst_cycle(levels):
    case = buffer_case()
    figures = pfal.measure_run(case, synthetic(case, highs={2: levels[0] * VDD, 3: levels[1] * VDD}))
    print(f"highs {levels}: lowest high {figures['lowest_high_fraction']:.4f} of the amplitude")
    assert figures["lowest_high_fraction"] == pytest.approx(0.91, rel=1e-9)


@pytest.mark.parametrize("levels", [(0.3, 0.4), (0.4, 0.3)])
def test_highest_low_and_residue_are_the_worst_cycle(levels):
    case = buffer_case()
    figures = pfal.measure_run(case, synthetic(case, kept={2: levels[0], 3: levels[1]},
                                               tails={2: levels[1], 4: levels[0]}))
    print(f"kept {levels}: highest low {figures['highest_low_v']:.4f} V, residue {figures['residue_v']:.4f} V")
    assert figures["highest_low_v"] == pytest.approx(0.4, rel=1e-9)
    assert figures["residue_v"] == pytest.approx(0.4, rel=1e-9)
    assert figures["wrong_words"] == 0


@pytest.mark.parametrize("capacitances", [(3e-15, 3.5e-15), (3.5e-15, 3e-15)])
def test_input_capacitance_is_the_largest_rise(capacitances):
    case = buffer_case()
    figures = pfal.measure_run(case, synthetic(case, rises={("a", 2): capacitances[0], ("a", 4): capacitances[1]}))
    print(f"rises {capacitances}: cin_a {figures['cin_a_ff']:.4f} fF")
    assert figures["cin_a_ff"] == pytest.approx(3.5, rel=CORNER_ERROR)


def test_input_capacitance_leaves_out_the_hold():
    case = buffer_case()
    plain = pfal.measure_run(case, synthetic(case))
    figures = pfal.measure_run(case, synthetic(case, hold_currents={"a": 1e-6, "a_n": 1e-6}))
    print(f"1 uA into a and a_n through each hold: cin_a {figures['cin_a_ff']:.4f} fF, "
          f"cin_a_n {figures['cin_a_n_ff']:.4f} fF, input energy {figures['energy_inputs_fj']:.4f} fJ "
          f"against {plain['energy_inputs_fj']:.4f} fJ without")

    # the current is in the waveforms, but not in the charge of the rising ramp
    assert figures["energy_inputs_fj"] > plain["energy_inputs_fj"] + 1.0
    assert figures["cin_a_ff"] == pytest.approx(3.0, rel=CORNER_ERROR)
    assert figures["cin_a_n_ff"] == pytest.approx(4.0, rel=CORNER_ERROR)


@pytest.mark.parametrize("kept, wrong", [(0.5 * VDD - 1e-3, 0), (0.5 * VDD + 1e-3, 1)])
def test_a_kept_rail_past_half_the_amplitude_is_a_wrong_word(kept, wrong):
    case = buffer_case()
    figures = pfal.measure_run(case, synthetic(case, kept={3: kept}))
    print(f"kept rail at {kept:.4f} V: {figures['wrong_words']} wrong words, "
          f"highest low {figures['highest_low_v']:.4f} V")
    assert figures["wrong_words"] == wrong
    assert figures["highest_low_v"] == pytest.approx(kept, rel=1e-9)
    assert pfal.swing_met(figures, STATED)


@pytest.mark.parametrize("sag, wrong", [(0.5 * VDD + 1e-3, 0), (0.5 * VDD - 1e-3, 1)])
def test_a_raised_rail_sagging_below_half_the_amplitude_is_a_wrong_word(sag, wrong):
    case = buffer_case()
    figures = pfal.measure_run(case, synthetic(case, sags={3: sag}))
    print(f"raised rail sags to {sag:.4f} V: {figures['wrong_words']} wrong words")
    assert figures["wrong_words"] == wrong
    assert figures["lowest_high_fraction"] == pytest.approx(sag / VDD, rel=1e-9)


def test_a_raised_rail_that_never_reaches_half_the_amplitude_is_a_wrong_word():
    case = buffer_case()
    high = 0.5 * VDD - 1e-3
    figures = pfal.measure_run(case, synthetic(case, highs={3: high}))
    print(f"raised rail at {high:.4f} V: {figures['wrong_words']} wrong words")
    assert figures["wrong_words"] == 1
    assert figures["lowest_high_fraction"] == pytest.approx(high / VDD, rel=1e-9)


def test_a_flipped_word_is_counted():
    case = buffer_case()
    figures = pfal.measure_run(case, synthetic(case, flipped=(3,)))
    print(f"flipped cycle 3: {figures['wrong_words']} wrong words")
    assert figures["wrong_words"] == 1
    assert pfal.swing_met(figures, STATED)[0] == "1 wrong words"


@pytest.mark.parametrize("change, message", [
    ({"drop": ("i(va_n)",)}, r"no vector 'i\(va_n\)'"),
    ({"drop": ("v(y)",)}, r"no vector 'v\(y\)'"),
    ({"cut": 0.5 * pfal.PERIOD}, "outside"),
])
def test_a_missing_vector_or_a_short_run_fails(change, message):
    case = buffer_case()
    with pytest.raises(measure.MeasurementError, match=message) as failure:
        pfal.measure_run(case, synthetic(case, **change))
    print(failure.value)


# energy rules

NETS = (1.45e-15, 0.04e-15, -1.48e-15)


@pytest.mark.parametrize("nets", [NETS, NETS[::-1]])
def test_supply_energy_counts_the_window_once(nets):
    period = pfal.PERIOD
    time = np.linspace(0.0, 3 * period, 3 * SAMPLES_PER_PERIOD + 1)
    current = lobes(time, [0.0, period, 2 * period], period, nets)
    waves = measure.Waveforms(Path("made-up"), time, {"v(vdd)": np.full(time.shape, VDD), "i(vdd)": current})

    window, instant = measure.supply_energy(waves, "v(vdd)", "i(vdd)", 0.0, 3 * period, 3)
    print(f"nets {[round(net * 1e15, 2) for net in nets]} fJ: window {window * 1e15:.6f} fJ, "
          f"instant {instant * 1e15:.6f} fJ per cycle")
    assert window * 1e15 == pytest.approx(0.01 / 3, abs=1e-12)
    assert instant * 1e15 == pytest.approx(sum(LOBE + net / 2 for net in nets) / 3 * 1e15, abs=1e-12)
    assert instant > window


@pytest.mark.parametrize("first, cycles, expected", [
    (0, 1, 1.45), (1, 1, 0.04), (2, 1, 0.0), (1, 2, 0.0), (0, 2, 0.745),
])
def test_supply_energy_gives_no_credit(first, cycles, expected):
    period = pfal.PERIOD
    time = np.linspace(0.0, 3 * period, 3 * SAMPLES_PER_PERIOD + 1)
    current = lobes(time, [0.0, period, 2 * period], period, NETS)
    waves = measure.Waveforms(Path("made-up"), time, {"v(vdd)": np.full(time.shape, VDD), "i(vdd)": current})

    start = first * period
    window, instant = measure.supply_energy(waves, "v(vdd)", "i(vdd)", start, start + cycles * period, cycles)
    signed = measure.delivered_energy(waves, "v(vdd)", "i(vdd)", start, start + cycles * period, signed=True)
    print(f"cycles {first} to {first + cycles - 1}: signed {signed / cycles * 1e15:.4f} fJ, "
          f"counted {window * 1e15:.4f} fJ, instant {instant * 1e15:.4f} fJ per cycle")
    assert window * 1e15 == pytest.approx(expected, abs=1e-12)
    assert window >= 0.0
    assert instant > window


def test_supply_energy_needs_a_cycle():
    time = np.array([0.0, 1e-9])
    waves = measure.Waveforms(Path("made-up"), time, {"v(vdd)": np.full(2, VDD), "i(vdd)": np.full(2, -1e-6)})
    window, instant = measure.supply_energy(waves, "v(vdd)", "i(vdd)", 0.0, 1e-9, 1)
    print(f"1 uA from 3.3 V for 1 ns: window {window * 1e15:.4f} fJ, instant {instant * 1e15:.4f} fJ")
    assert window * 1e15 == pytest.approx(3.3, rel=1e-9) and instant * 1e15 == pytest.approx(3.3, rel=1e-9)
    with pytest.raises(measure.MeasurementError, match="at least one cycle"):
        measure.supply_energy(waves, "v(vdd)", "i(vdd)", 0.0, 1e-9, 0)


@pytest.mark.parametrize("steady_nets, counted", [((1.45e-15, 0.04e-15), 0.745), ((1.45e-15, -1.48e-15), 0.0)])
def test_heat_sums_every_port_signed(steady_nets, counted):
    case = buffer_case()
    # a lobe in cycle 3 lies before the steady window and must not count
    vdd_nets = {3: 3e-15, 4: steady_nets[0], 5: steady_nets[1]}
    figures = pfal.measure_run(case, synthetic(case, vdd_nets=vdd_nets))
    energies = {key: round(value, 6) for key, value in figures.items() if key.endswith("_fj")}
    print(energies)

    # over the two steady cycles a falls once and rises once, and a_n rises and falls once
    pc = (PC_CAPACITANCE[0] - PC_CAPACITANCE[1]) * VDD ** 2 / 2 * 1e15
    inputs = (INPUT_CAPACITANCE["a"][0] + INPUT_CAPACITANCE["a_n"][0] - INPUT_CAPACITANCE["a"][1]
              - INPUT_CAPACITANCE["a_n"][1]) * VDD ** 2 / 2 / 2 * 1e15
    outputs = -(LOAD_CAPACITANCE[0] - LOAD_CAPACITANCE[1]) * ((HIGH_FRACTION * VDD) ** 2 - RESIDUE ** 2) / 2 * 1e15
    vdd_signed = sum(steady_nets) / 2 * 1e15
    instant = sum(LOBE + net / 2 for net in steady_nets) / 2 * 1e15
    print(f"expected: pc {pc:.4f}, inputs {inputs:.4f}, outputs {outputs:.4f}, VDD signed {vdd_signed:.4f} fJ")

    assert figures["energy_pc_fj"] == pytest.approx(pc, rel=1e-9)
    assert figures["energy_vdd_fj"] == pytest.approx(counted, abs=1e-12)
    assert figures["energy_vdd_instant_fj"] == pytest.approx(instant, rel=1e-9)
    assert figures["energy_vdd_instant_fj"] > figures["energy_vdd_fj"]
    assert inputs < 0 and figures["energy_inputs_fj"] == pytest.approx(inputs, rel=1e-9)
    assert figures["energy_outputs_fj"] == pytest.approx(outputs, rel=1e-9)
    assert figures["heat_fj"] == pytest.approx(pc + vdd_signed + inputs + outputs, rel=1e-9)


# stated swing and maximum rate

def swing_figures(**change):
    return {"amplitude_v": VDD, "wrong_words": 0, "highest_low_v": 0.5, "lowest_high_fraction": 0.9,
            "residue_v": 0.5, **change}


def test_swing_met_at_each_limit():
    misses = pfal.swing_met(swing_figures(), STATED)
    print(swing_figures(), misses)
    assert misses == []


@pytest.mark.parametrize("change, reason", [
    ({"highest_low_v": 0.5 + 1e-6}, "highest low 0.500 V is above 0.50 V"),
    ({"lowest_high_fraction": 0.9 - 1e-6}, "lowest high 2.970 V is below 90% of 3.30 V"),
    ({"residue_v": 0.5 + 1e-6}, "residue 0.500 V is above 0.50 V"),
    ({"wrong_words": 1}, "1 wrong words"),
])
def test_swing_missed_just_past_each_limit(change, reason):
    misses = pfal.swing_met(swing_figures(**change), STATED)
    print(change, misses)
    assert misses == [reason]


def test_a_wrong_word_is_the_first_miss():
    misses = pfal.swing_met(swing_figures(wrong_words=2, residue_v=0.6), STATED)
    print(misses)
    assert misses[0] == "2 wrong words" and "residue" in misses[1]


@pytest.mark.parametrize("figures, error", [
    ({key: value for key, value in swing_figures().items() if key != "residue_v"}, KeyError),
    (swing_figures(residue_v=float("nan")), measure.MeasurementError),
])
def test_swing_of_missing_or_garbled_figures_fails(figures, error):
    with pytest.raises(error) as failure:
        pfal.swing_met(figures, STATED)
    print(repr(failure.value))


@pytest.mark.parametrize("results, expected", [
    ({100: [], 50: [], 40: ["residue"], 30: []}, (50, 40)),
    ({100: [], 50: ["residue"]}, (100, 50)),
    ({100: [], 50: [], 20: []}, (20, None)),
    ({100: [], 10: [], 7: ["lowest high"], 5: ["lowest high"], 3: []}, (10, 7)),
])
@pytest.mark.parametrize("order", ["descending", "ascending"])
def test_max_rate_period(results, expected, order):
    ordered = dict(sorted(results.items(), reverse=order == "descending"))
    found = pfal.max_rate_period(ordered)
    print(f"{order} {list(ordered)}: rate period {found[0]} ns, first miss {found[1]}")
    assert found == expected


@pytest.mark.parametrize("results, message", [
    ({100: ["residue 0.6 V"], 50: []}, "longest period, 100 ns: residue 0.6 V"),
    ({}, "no period"),
])
def test_max_rate_period_fails(results, message):
    with pytest.raises(pfal.CharacterisationError, match=message) as failure:
        pfal.max_rate_period(results)
    print(failure.value)


# the table

@pytest.mark.parametrize("value, text", [
    (1234.5, "1230"), (3.14159, "3.14"), (12.0, "12.0"), (99.96, "100"), (-2.5, "-2.50"),
    (0.0123456, "0.0123"), (0.001, "0.00100"), (0.00099951, "0.00100"), (0.000999, "9.99e-04"),
    (0, "0"), (None, ""), ("pfal_buf", "pfal_buf"),
])
def test_significant(value, text):
    print(f"{value!r} -> {pfal.significant(value)!r}")
    assert pfal.significant(value) == text


@pytest.mark.parametrize("value, text", [
    (1e-3, "0.00100"), (0.000999, "0"), (-0.000999, "0"), (-1e-3, "-0.00100"), (0.0, "0"),
])
def test_significant_floor(value, text):
    print(f"{value!r} with a floor of 1e-3 -> {pfal.significant(value, floor=1e-3)!r}")
    assert pfal.significant(value, floor=1e-3) == text


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_significant_refuses_a_non_finite_figure(value):
    with pytest.raises(pfal.CharacterisationError, match="not finite") as failure:
        pfal.significant(value)
    print(failure.value)


def table_row(**change):
    row = {key: 1.0 for key in pfal.COLUMNS}
    row.update(cell="pfal_buf", corner="typ_3p3V_25C", process="tt", pattern="alternating",
               energy_pc_fj=12.345, first_miss_ns="", misses={100.0: []})
    row.update(change)
    return row


def test_table_reads_back(tmp_path):
    path = tmp_path / "pfal_cells.csv"
    rows = [table_row(energy_vdd_fj=0.000999, energy_inputs_fj=-0.001),
            table_row(cell="pfal_and2", heat_fj=-0.000123, energy_vdd_fj=-0.000999)]
    path.write_text(pfal.table_text(rows, ["a note"]))
    rows, notes = pfal.read_table(path)
    print(path.read_text())
    assert notes[1:] == ["a note"] and notes[0].startswith("written by")
    assert [row["cell"] for row in rows] == ["pfal_buf", "pfal_and2"]
    assert rows[0]["energy_pc_fj"] == "12.3" and rows[0]["first_miss_ns"] == ""

    # energies below the floor are written as 0, other figures keep their exponent
    assert rows[0]["energy_vdd_fj"] == "0" and rows[1]["energy_vdd_fj"] == "0"
    assert rows[0]["energy_inputs_fj"] == "-0.00100"
    assert rows[1]["heat_fj"] == "-1.23e-04"


def test_table_row_lacking_a_column_fails():
    row = table_row()
    del row["latency_ns"]
    with pytest.raises(pfal.CharacterisationError, match="lacks latency_ns") as failure:
        pfal.table_text([row], [])
    print(failure.value)
    with pytest.raises(pfal.CharacterisationError, match="not finite"):
        pfal.table_text([table_row(heat_fj=float("nan"))], [])


def test_missing_table_or_wrong_columns_fail(tmp_path):
    with pytest.raises(pfal.CharacterisationError, match="table is missing"):
        pfal.read_table(tmp_path / "nowhere.csv")

    path = tmp_path / "pfal_cells.csv"
    text = pfal.table_text([table_row()], [])
    for columns in (pfal.COLUMNS[:-1], pfal.COLUMNS + ["extra"], [pfal.COLUMNS[1], pfal.COLUMNS[0], *pfal.COLUMNS[2:]]):
        lines = text.splitlines()
        lines[1] = ",".join(columns)
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(pfal.CharacterisationError, match="columns are not the table's") as failure:
            pfal.read_table(path)
        print(failure.value)


def test_table_row_cut_short_fails(tmp_path):
    path = tmp_path / "pfal_cells.csv"
    text = pfal.table_text([table_row()], [])
    path.write_text(text.rsplit(",", 3)[0] + "\n")
    print("row cut to", path.read_text().splitlines()[-1])
    with pytest.raises(pfal.CharacterisationError):
        pfal.read_table(path)


# netlists, numbers and the well junction

def test_netlist_ports_and_capacitance():
    netlist = pfal.read_netlist(CASES / "pfal_buf.spice", "pfal_buf")
    figures = {"PC": netlist.capacitance("PC") * 1e15, "PC-VDD": netlist.capacitance("PC", "VDD") * 1e15,
               "vdd-pc": netlist.capacitance("vdd", "pc") * 1e15, "Y": netlist.capacitance("Y") * 1e15}
    print(netlist.ports, {key: round(value, 6) for key, value in figures.items()})
    assert netlist.ports == ("A", "A_N", "PC", "Y", "Y_N", "VDD", "VSS")
    assert len(netlist.capacitors) == 5
    assert figures["PC"] == pytest.approx(0.65, abs=1e-12)
    assert figures["PC-VDD"] == pytest.approx(0.25, abs=1e-12)
    assert figures["vdd-pc"] == pytest.approx(0.25, abs=1e-12)
    assert figures["Y"] == pytest.approx(1.5, abs=1e-12)
    assert netlist.capacitance("Y", "VDD") == 0.0


@pytest.mark.parametrize("change, cell, message", [
    (None, "pfal_buf", "extracted netlist of pfal_buf is missing"),
    (("", ""), "pfal_and2", "no .subckt pfal_and2"),
    ((".ends pfal_buf", ""), "pfal_buf", ".subckt pfal_buf has no .ends"),
    (("Cw4 Y Y_N 1.5f", "Cw4 Y Y_N"), "pfal_buf", "line 9 is not a capacitor: 'Cw4 Y Y_N'"),
    (("Cw4 Y Y_N 1.5f", "Cw4 Y Y_N 1.5x"), "pfal_buf", "line 9 is not a capacitor"),
    (("Cw1 PC VDD 2e-16", "Cw1 PC VDD two"), "pfal_buf", "line 6 is not a capacitor"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, change, cell, message):
    path = tmp_path / "pfal_buf.spice"
    if change is not None:
        path.write_text((CASES / "pfal_buf.spice").read_text().replace(*change))
    with pytest.raises(pfal.NetlistError, match=re.escape(message)) as failure:
        pfal.read_netlist(path, cell)
    print(failure.value)
    assert str(path) in str(failure.value)


@pytest.mark.parametrize("text, value", [
    ("1.5f", 1.5e-15), ("2e-15", 2e-15), ("3p", 3e-12), ("0.1u", 1e-7), ("1meg", 1e6), ("1MEG", 1e6),
    ("4.7n", 4.7e-9), ("-2.5m", -2.5e-3), ("2k", 2e3), (".5", 0.5), ("99.77E-018", 99.77e-18),
])
def test_spice_number(text, value):
    print(f"{text} -> {pfal.spice_number(text)!r}")
    assert pfal.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0.0)


@pytest.mark.parametrize("text", ["", "abc", "1.5x", "1..5", "1e", "f", "meg", "1.5 f", "--1"])
def test_spice_number_refuses_garbage(text):
    with pytest.raises(ValueError, match="not a SPICE number") as failure:
        pfal.spice_number(text)
    print(failure.value)


def test_junction_from_its_card():
    junction = pfal.read_junction(CASES / "junction.lib")
    print(junction)
    assert junction == pfal.Junction(99.77e-18, 0.4547, 0.42)


@pytest.mark.parametrize("change, message", [
    (None, "diode models are missing"),
    (("dsub_2kv_mod", "dsub_1kv_mod"), "no model dsub_2kv_mod"),
    (("m = 0.42", "m = 0.42 cjsw = 1e-18"), "figures this bench does not expect"),
    (("m = 0.42", "m = 1"), "figures this bench does not expect"),
    (("vj = 0.4547", "vj = 0"), "figures this bench does not expect"),
    (("cj = 99.77E-018", "cj = 0"), "figures this bench does not expect"),
    (("cj = 99.77E-018", "cj = 99.77x"), "not a SPICE number: '99.77x'"),
    (("cj = 99.77E-018", "cjo_missing = 1"), "gives no cj"),
    (("vj = 0.4547", "vj = {vdio}"), "not a SPICE number"),
    (("m = 0.42", "m = 0.42 cjsw = 1e-18x"), "not a SPICE number"),
])
def test_missing_or_unexpected_junction_fails(tmp_path, change, message):
    path = tmp_path / "junction.lib"
    if change is not None:
        path.write_text((CASES / "junction.lib").read_text().replace(*change))
    with pytest.raises(pfal.CharacterisationError, match=re.escape(message)) as failure:
        pfal.read_junction(path)
    print(failure.value)
    assert str(path) in str(failure.value)


def test_junction_just_inside_its_grading(tmp_path):
    path = tmp_path / "junction.lib"
    path.write_text((CASES / "junction.lib").read_text().replace("m = 0.42", "m = 0.999"))
    junction = pfal.read_junction(path)
    print(junction)
    assert junction.m == 0.999


@pytest.mark.parametrize("grading", [0.5, 0.42, 0.33])
@pytest.mark.parametrize("voltage", [0.5, 3.0, 3.3])
def test_junction_charge_is_the_integral_of_its_capacitance(grading, voltage):
    junction = pfal.Junction(99.77e-18, 0.4547, grading)
    area = 12.5
    bias = np.linspace(0.0, voltage, 200001)
    integral = np.trapezoid(junction.capacitance(area, bias), bias)
    charge = junction.charge(area, voltage)
    print(f"m {grading}, {voltage} V: charge {charge * 1e15:.6f} fC, integral {integral * 1e15:.6f} fC")
    assert charge * 1e15 == pytest.approx(integral * 1e15, rel=1e-6)
    assert junction.capacitance(area, 0.0) * 1e18 == pytest.approx(99.77 * area, rel=1e-12)


# the drawn well

def write_layout(path, boxes, layer=LAYERS["NWell"], tops=1, shapes=()):
    """A layout of boxes on one layer, and of (layer name, box) pairs on others."""
    layout = db.Layout()
    layout.dbu = 0.001
    index = layout.layer(*layer)
    for k in range(tops):
        cell = layout.create_cell(f"cell{k}")
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
        for name, box in shapes:
            cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


# a well tie and a PMOS active inside the island (4, 1) to (9, 3) of the spare's layout below
TIE = ("Activ", (4.5, 1.5, 5.0, 2.0))
PMOS = [("Activ", (6.0, 1.5, 8.0, 2.5)), ("pSD", (5.8, 1.3, 8.2, 2.7))]


def test_well_of_two_overlapping_boxes(tmp_path):
    well = pfal.read_well(write_layout(tmp_path / "cell.gds", [(0, 0, 10, 5), (8, 0, 12, 5)],
                                       shapes=[("Activ", (1, 1, 2, 2))]))
    print(well)
    assert well == pfal.Well(60.0, 34.0)


@pytest.mark.parametrize("order", [1, -1])
def test_well_of_a_tied_island_leaves_out_the_untied_band(tmp_path, order):
    # the row's band along the top and a side strip, no tie in either, and the island with its tie and PMOS
    boxes = [(0, 5, 12, 7), (0, 3, 1, 5), (4, 1, 9, 3)][::order]
    path = write_layout(tmp_path / "spare.gds", boxes, shapes=[TIE, *PMOS])
    well, untied = pfal.split_well(path)
    print(f"boxes {boxes}: PC well {well}, {untied} um2 without a tie")
    assert well == pfal.Well(10.0, 14.0)
    assert untied == pytest.approx(26.0, abs=1e-9)
    assert pfal.read_well(path) == well


def test_a_tie_in_the_band_puts_the_band_on_pc(tmp_path):
    path = write_layout(tmp_path / "cell.gds", [(0, 5, 12, 7), (4, 1, 9, 3)],
                        shapes=[TIE, ("Activ", (2, 5.5, 3, 6.5))])
    well, untied = pfal.split_well(path)
    print(f"ties in both: {well}, {untied} um2 without a tie")
    assert well == pfal.Well(34.0, 42.0) and untied == 0


@pytest.mark.parametrize("shapes", [
    [],
    PMOS,
    [("Activ", (4.5, 1.5, 5.0, 2.0)), ("pSD", (4.0, 1.0, 5.5, 2.5))],
    [("Activ", (10.0, 1.0, 11.0, 2.0))],
], ids=["no active", "p+ active only", "tie under pSD", "tie outside the NWell"])
def test_a_cell_with_no_tied_nwell_fails(tmp_path, shapes):
    path = write_layout(tmp_path / "cell.gds", [(0, 5, 12, 7), (4, 1, 9, 3)], shapes=shapes)
    with pytest.raises(pfal.CharacterisationError, match="no NWell holds a well tie") as failure:
        pfal.read_well(path)
    print(failure.value)
    assert str(path) in str(failure.value)


@pytest.mark.parametrize("kind, message", [
    ("missing", "layout is missing"),
    ("text", "not readable as GDS"),
    ("no well", "no NWell"),
    ("two tops", "2 top cells"),
])
def test_missing_or_wrong_layout_fails(tmp_path, kind, message):
    path = tmp_path / "cell.gds"
    if kind == "text":
        path.write_text("not a layout\n")
    elif kind == "no well":
        write_layout(path, [(0, 0, 10, 5)], layer=(8, 0))
    elif kind == "two tops":
        write_layout(path, [(0, 0, 10, 5)], tops=2)
    with pytest.raises(pfal.CharacterisationError, match=message) as failure:
        pfal.read_well(path)
    print(failure.value)


# the runner with a stand-in for ngspice

FAKE = """#!/bin/sh
sleep "$(sed -n 's/^\\* sleep //p' "$2")"
if grep -q '^\\* fail' "$2"; then
    echo "Error: made to fail"
    exit 1
fi
echo "Circuit: fake" > "$4"
sed -n 's/^\\* label //p' "$2" > waves.txt
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """A kit that holds only the ngspice init, and a stand-in for ngspice -b deck.cir -o deck.log."""
    init = tmp_path / "pdk" / ngspice.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("* made-up init\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(FAKE)
    program.chmod(0o755)
    return str(program)


def fake_run(folder, label, sleep=0.0, fail=False, read=lambda paths: paths[0].read_text().strip(), files=None):
    deck = f"* label {label}\n* sleep {sleep:g}\n" + ("* fail\n" if fail else "") + ".end\n"
    return Run(label, folder / label, deck, read=read, files=files or {})


def test_results_come_back_in_list_order(tmp_path, fake):
    runs = [fake_run(tmp_path, "first", 0.4, files={"cell.spice": "* cell\n"}), fake_run(tmp_path, "second"),
            fake_run(tmp_path, "third", 0.2)]
    results = run_all(runs, 3, ngspice_program=fake)
    print("results", results)
    assert results == ["first", "second", "third"]
    assert (tmp_path / "first" / "cell.spice").read_text() == "* cell\n"


def test_a_failing_run_names_its_deck(tmp_path, fake):
    runs = [fake_run(tmp_path, "broken", fail=True), fake_run(tmp_path, "slow", 0.5), fake_run(tmp_path, "late")]
    deck = tmp_path / "broken" / "deck.cir"
    with pytest.raises(RunError, match=re.escape(str(deck))) as failure:
        run_all(runs, 1, ngspice_program=fake)
    print(failure.value)
    assert "made to fail" in str(failure.value)
    assert not (tmp_path / "late" / "deck.cir").exists()


def test_a_failed_reading_names_its_deck(tmp_path, fake):
    runs = [fake_run(tmp_path, "good"),
            fake_run(tmp_path, "unread", read=lambda paths: measure.read_waveforms(paths[0]))]
    deck = tmp_path / "unread" / "deck.cir"
    with pytest.raises(RunError, match=re.escape(str(deck))) as failure:
        run_all(runs, 2, ngspice_program=fake)
    print(failure.value)
    assert "not a wrdata header" in str(failure.value)


def test_repeated_labels_or_folders_and_no_jobs_fail(tmp_path, fake):
    first = fake_run(tmp_path, "one")
    same_label = Run("one", tmp_path / "other", first.deck)
    same_folder = Run("two", tmp_path / "x" / ".." / "one", first.deck)
    for runs in ([first, same_label], [first, same_folder]):
        with pytest.raises(ValueError, match="its own label and folder") as failure:
            run_all(runs, 1, ngspice_program=fake)
        print([run.folder for run in runs], failure.value)
    with pytest.raises(ValueError, match="at least 1") as failure:
        run_all([first], 0, ngspice_program=fake)
    print(failure.value)
    assert run_all([first], 1, ngspice_program=fake) == ["one"]


# rate of the library

@pytest.mark.parametrize("order", [1, -1])
def test_library_rate_is_the_least_over_the_corners(order):
    rows = [{"corner": "typ_3p3V_25C", "max_rate_mhz": "50.0"}, {"corner": "slow_3p0V_125C", "max_rate_mhz": "66.7"}]
    assert pfal.library_rate(rows[::order]) == (50.0, "typ_3p3V_25C")


@pytest.mark.parametrize("order", [1, -1])
def test_library_rate_set_by_the_slow_corner(order):
    rows = [{"corner": "typ_3p3V_25C", "max_rate_mhz": 66.7}, {"corner": "slow_3p0V_125C", "max_rate_mhz": 50.0}]
    assert pfal.library_rate(rows[::order]) == (50.0, "slow_3p0V_125C")


def test_library_rate_of_equal_rates_names_the_first_corner():
    rows = [{"corner": "slow_3p0V_125C", "max_rate_mhz": "50"}, {"corner": "typ_3p3V_25C", "max_rate_mhz": "50"}]
    assert pfal.library_rate(rows) == (50.0, "slow_3p0V_125C")


@pytest.mark.parametrize("rows", [
    [],
    [{"corner": "typ_3p3V_25C", "max_rate_mhz": ""}],
    [{"corner": "typ_3p3V_25C", "max_rate_mhz": "fast"}],
    [{"corner": "typ_3p3V_25C", "max_rate_mhz": "nan"}],
    [{"corner": "typ_3p3V_25C", "max_rate_mhz": "0"}],
    [{"corner": "", "max_rate_mhz": "50"}],
    [{"max_rate_mhz": "50"}],
])
def test_library_rate_of_missing_or_garbled_rows_fails(rows):
    with pytest.raises(pfal.CharacterisationError):
        pfal.library_rate(rows)


# the comparison with pfal_and2

CORNERS = ["typ_3p3V_25C", "slow_3p0V_125C"]


def comparison_rows(energy, peak, garble=None):
    """Rows of the reference and the compared cells at both corners, energy and peak of the mux as given."""
    rows = []
    for corner in CORNERS:
        for cell in ("pfal_and2", *pfal.COMPARED_CELLS):
            row = {"cell": cell, "corner": corner, "pattern": "vectors", "energy_pc_fj": 6.16, "peak_pc_ua": 2.57}
            if cell == "pfal_mux2":
                row.update(energy_pc_fj=energy, peak_pc_ua=peak)
            rows.append(row)
    if garble:
        cell, corner, column, value = garble
        next(row for row in rows if row["cell"] == cell and row["corner"] == corner)[column] = value
    return rows


@pytest.mark.parametrize("energy, peak, ratios", [
    (9.1, 3.1, ("1.48", "1.21")),
    (3.08, 1.5, ("0.500", "0.584")),
])
def test_comparison_notes_set_each_cell_beside_the_reference(energy, peak, ratios):
    notes = pfal.comparison_notes(comparison_rows(energy, peak), CORNERS)
    for note in notes:
        print(note)
    assert len(notes) == len(CORNERS) * len(pfal.COMPARED_CELLS)
    assert all(pfal.COMPARISON_NOTE.fullmatch(note) for note in notes)
    mux = [note for note in notes if note.startswith("pfal_mux2 ")]
    assert mux[1] == (f"pfal_mux2 against pfal_and2 at slow_3p0V_125C: energy_pc_fj {pfal.significant(energy)} fJ "
                      f"against 6.16 fJ ({ratios[0]} times), peak_pc_ua {pfal.significant(peak)} uA against 2.57 uA "
                      f"({ratios[1]} times), from the runs slow_3p0V_125C/pfal_mux2/vectors and "
                      "slow_3p0V_125C/pfal_and2/vectors")
    assert "energy_pc_fj 6.16 fJ against 6.16 fJ (1.00 times)" in notes[0]


def test_comparison_uses_the_figures_as_the_table_writes_them():
    # 9.2468 is written as 9.25, and the ratio is taken of the written figures
    note = pfal.comparison_notes(comparison_rows(9.2468, 2.57), CORNERS)[1]
    print(note)
    assert "energy_pc_fj 9.25 fJ against 6.16 fJ (1.50 times)" in note
    rows = comparison_rows("9.25", "2.57")
    assert pfal.comparison_notes(rows, CORNERS)[1] == note


@pytest.mark.parametrize("change, message", [
    (("drop", "pfal_and2", "slow_3p0V_125C"), "0 rows of pfal_and2 at slow_3p0V_125C"),
    (("drop", "pfal_xor2", "typ_3p3V_25C"), "0 rows of pfal_xor2 at typ_3p3V_25C"),
    (("twice", "spare_pfal_and2", "slow_3p0V_125C"), "2 rows of spare_pfal_and2 at slow_3p0V_125C"),
    (("garble", "pfal_mux2", "typ_3p3V_25C", "energy_pc_fj", "lots"), "energy_pc_fj is not a number: 'lots'"),
    (("garble", "pfal_and2", "slow_3p0V_125C", "peak_pc_ua", ""), "peak_pc_ua is not a number: ''"),
    (("garble", "pfal_and2", "typ_3p3V_25C", "peak_pc_ua", float("nan")), "not finite"),
    (("garble", "pfal_and2", "typ_3p3V_25C", "energy_pc_fj", 0.0004), "energy_pc_fj is 0, so no ratio"),
    (("remove", "pfal_and2", "typ_3p3V_25C", "peak_pc_ua"), "no peak_pc_ua"),
])
def test_comparison_of_a_missing_or_garbled_row_fails(change, message):
    kind, cell, corner, *rest = change
    rows = comparison_rows(9.2, 3.1)
    row = next(row for row in rows if row["cell"] == cell and row["corner"] == corner)
    if kind == "drop":
        rows.remove(row)
    elif kind == "twice":
        rows.append(dict(row))
    elif kind == "garble":
        row[rest[0]] = rest[1]
    elif kind == "remove":
        del row[rest[0]]
    with pytest.raises(pfal.CharacterisationError, match=re.escape(message)) as failure:
        pfal.comparison_notes(rows, CORNERS)
    print(failure.value)
