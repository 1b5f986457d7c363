"""Schematic study tests"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from edtile.characterise.measure import Waveforms
from edtile.clocks import FourPhase, covering_words
from edtile.studies import schematic

CASES = Path(__file__).parent / "cases" / "schematic"
CORNERS = schematic.read_corners()

# constant port currents of the synthetic run, in ngspice's sign (into the source's + terminal)
CLOCK_CURRENT = -1e-6
SUPPLY_CURRENT = -1e-6
INPUT_CURRENT = -0.25e-6
OUTPUT_CURRENT = 0.5e-6


def trapezoid(clocks, begin):
    ramp = clocks.ramp
    return [(begin, 0.0), (begin + ramp, clocks.amplitude), (begin + 2 * ramp, clocks.amplitude),
            (begin + 3 * ramp, 0.0)]


def synthetic_run(case, delays, wrong=()):
    """Waveforms of an ideal cell: each output rail is PC1 delayed by delays[n] in the cycles of its word.

    In the cycles listed in wrong the other rail rises.
    """
    clocks = FourPhase(case.period, case.corner.vdd)
    sequence = schematic.words(case)
    stop = clocks.evaluate_start(schematic.DUT_PHASE, len(sequence))

    # shape the clock, the output rails and the input rails
    rails = {"v(y)": [(0.0, 0.0)], "v(y_n)": [(0.0, 0.0)]}
    for n, word in enumerate(sequence):
        begin = clocks.evaluate_start(schematic.DUT_PHASE, n) + delays[n]
        bit = schematic.expected(case, word) ^ (n in wrong)
        rails["v(y)" if bit else "v(y_n)"] += trapezoid(clocks, begin)
    rails["v(pc1)"] = clocks.clock(schematic.DUT_PHASE, len(sequence))
    driven = schematic.input_bits(case, schematic.input_words(case))
    for node, bits in driven.items():
        rails[f"v({node})"], rails[f"v({node}_n)"] = clocks.rails(bits, schematic.DUT_PHASE)

    # sample every corner, so that the trapezoid rule is exact
    corners = [time for points in rails.values() for time, _ in points]
    time = np.unique(np.concatenate([np.linspace(0, stop, 2001), corners]))
    time = time[time <= stop]
    vectors = {name: np.interp(time, *zip(*points)) for name, points in rails.items()}
    vectors["v(vdd)"] = np.full(time.shape, case.corner.vdd)
    currents = {"i(vpc1)": CLOCK_CURRENT, "i(vdd)": SUPPLY_CURRENT, "i(vmy)": OUTPUT_CURRENT,
                "i(vmy_n)": OUTPUT_CURRENT}
    currents.update({f"i(v{rail})": INPUT_CURRENT for node in driven for rail in (node, f"{node}_n")})
    vectors.update({name: np.full(time.shape, amps) for name, amps in currents.items()})
    return Waveforms(Path("synthetic"), time, vectors)


def buffer_case(corner_name):
    return schematic.Case("main", "pfal_buf", CORNERS[corner_name], "pc", "alternating")


# measure_cell on synthetic waveforms

@pytest.mark.parametrize("steady_delays", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_latency_is_the_larger_of_the_steady_cycles(steady_delays):
    case = buffer_case(schematic.TYPICAL)
    delays = [2e-9] * (schematic.BUFFER_WORDS - 2) + list(steady_delays)
    figures = schematic.measure_cell(case, synthetic_run(case, delays))["-"]
    print(f"delays {steady_delays}: latency {figures['latency_ns']:.4f} ns, residue {figures['residue_v']:.4f} V")
    assert figures["latency_ns"] == pytest.approx(3.0, rel=1e-6)

    # the falling rail at the end of recover is still at the delay's share of the ramp
    assert figures["residue_v"] == pytest.approx(case.corner.vdd * 3e-9 / (case.period / 4), rel=1e-6)
    assert figures["lowest_high_v"] == pytest.approx(case.corner.vdd)
    assert figures["highest_low_v"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("corner_name", sorted(CORNERS))
def test_energies_of_every_port(corner_name):
    case = buffer_case(corner_name)
    figures = schematic.measure_cell(case, synthetic_run(case, [2e-9] * schematic.BUFFER_WORDS))["-"]
    amplitude, period = case.corner.vdd, case.period

    # each rail and the clock hold one trapezoid of area amplitude T / 2 per cycle
    area = amplitude * period / 2
    clock = -CLOCK_CURRENT * area
    supply = -SUPPLY_CURRENT * amplitude * period
    inputs = -INPUT_CURRENT * area
    outputs = -OUTPUT_CURRENT * area
    expected = {
        "energy_pc_fj": clock * 1e15,
        "energy_vdd_fj": supply * 1e15,
        "energy_fj": (clock + supply) * 1e15,
        "energy_inputs_fj": inputs * 1e15,
        "dissipated_fj": (clock + supply + inputs + outputs) * 1e15,
        "peak_pc_ua": 1.0,
    }
    print(corner_name, {key: round(figures[key], 4) for key in expected})
    if corner_name == schematic.TYPICAL:
        assert expected["energy_vdd_fj"] == pytest.approx(330.0)
        assert expected["dissipated_fj"] == pytest.approx(165.0 + 330.0 + 41.25 - 82.5)
    for key, value in expected.items():
        assert figures[key] == pytest.approx(value, rel=1e-6), key


# the threshold deck

def test_threshold_deck_takes_the_latch_length():
    latch = schematic.read_subckt(CASES / "long_latch.spice")
    lengths = {schematic.role(device): device.l for device in latch.devices.values()}
    assert lengths == {"pmos": 0.45, "latch": 0.8, "function": 0.5}

    deck, squares = schematic.threshold_deck(CORNERS[schematic.TYPICAL], latch)
    device = next(line for line in deck.splitlines() if line.startswith("XN "))
    print(device, f"({squares:.4f} squares)")
    assert re.search(r"\bw=0\.500u\b", device) and re.search(r"\bl=0\.800u\b", device)
    assert squares == pytest.approx(0.5 / 0.8)


# cases outside the generator's range

def cells_with_latch(folder, width):
    for name in ("pfal_buf", "pfal_and2"):
        text = (schematic.CELLS / f"{name}.spice").read_text()
        text = re.sub(r"^(XN[12] .*?)w=\S+", rf"\g<1>w={width}u", text, flags=re.M)
        (folder / f"{name}.spice").write_text(text)
    return folder


@pytest.mark.parametrize("width, outside", [(0.5, False), (0.505, True)])
def test_study_stops_on_a_case_outside_the_range(tmp_path, monkeypatch, width, outside):
    monkeypatch.setattr(schematic, "CELLS", cells_with_latch(tmp_path, width))
    latch = schematic.read_subckt(tmp_path / "pfal_buf.spice").width("latch")
    print(f"latch {latch} um, function at ratio {max(schematic.RATIOS)}: {latch * max(schematic.RATIOS):g} um")
    assert latch == width
    study = schematic.Study(tmp_path / "out", 1, sweep=False)
    if outside:
        with pytest.raises(ValueError, match="outside the generator's range: sweep/typ_3p3V_25C/pfal_buf_r6"):
            study.cases()
    else:
        assert len(study.cases()) == 32


# the gates beside pfal_and2

TRUTH = {
    "pfal_and2": {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1},
    "pfal_xor2": {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0},
    # (A, B, S): Y = S ? B : A
    "pfal_mux2": {(0, 0, 0): 0, (0, 0, 1): 0, (0, 1, 0): 0, (0, 1, 1): 1,
                  (1, 0, 0): 1, (1, 0, 1): 0, (1, 1, 0): 1, (1, 1, 1): 1},
}


def gate_case(cell, corner_name=schematic.TYPICAL):
    return schematic.Case("main", cell, CORNERS[corner_name], "pc", "vectors")


@pytest.mark.parametrize("cell", sorted(TRUTH))
def test_expected_function_of_every_vector(cell):
    case = gate_case(cell)
    sequence = schematic.words(case)
    print(cell, "words", " ".join("".join(map(str, word)) for word in sequence))
    assert set(sequence) == set(TRUTH[cell])
    for word, bit in TRUTH[cell].items():
        assert schematic.expected(case, word) == bit, word


@pytest.mark.parametrize("inputs", [1, 2, 3])
def test_covering_sequence_has_every_pair_once(inputs):
    sequence = covering_words(inputs)
    pairs = list(zip(sequence, sequence[1:]))
    print(f"{inputs} inputs: {len(sequence)} words, {len(set(pairs))} distinct pairs")
    assert len(sequence) == 4 ** inputs + 1
    assert sequence[0] == sequence[-1]
    assert all(len(word) == inputs for word in sequence)
    assert len(set(pairs)) == len(pairs) == 4 ** inputs


def test_mux2_drives_a_b_and_s_from_the_covering_sequence():
    case = gate_case("pfal_mux2")
    sequence = schematic.words(case)
    driven = schematic.input_bits(case, schematic.input_words(case))
    print({node: "".join(map(str, bits)) for node, bits in driven.items()})
    assert sequence == covering_words(3)
    assert list(driven) == ["a", "b", "s"]
    assert [tuple(bits) for bits in zip(*driven.values())] == list(sequence) + [sequence[1]]


def test_mux2_deck_connects_every_port(tmp_path):
    case = gate_case("pfal_mux2")
    dut, load = schematic.prepare_cells(case, tmp_path)
    deck = schematic.cell_deck(case, dut, load)
    line = next(line for line in deck.splitlines() if line.startswith("XDUT "))
    print(line)
    assert line == "XDUT a a_n b b_n s s_n pc1 y_cell y_n_cell vdd 0 pfal_mux2"
    for source in ("VA ", "VA_N ", "VB ", "VB_N ", "VS ", "VS_N "):
        assert any(text.startswith(source) for text in deck.splitlines()), source


@pytest.mark.parametrize("cell", schematic.NEW_GATES)
def test_gate_rows_by_vector_and_pattern(cell):
    case = gate_case(cell)
    sequence = schematic.words(case)
    bits = [schematic.expected(case, word) for word in sequence]

    # one slow cycle in each pattern, the alternating one first for one cell and last for the other
    alternating = [n for n in range(1, len(sequence)) if bits[n] != bits[n - 1]]
    constant = [n for n in range(1, len(sequence)) if sequence[n] == sequence[n - 1]]
    delays = [1e-9] * len(sequence)
    delays[alternating[0]], delays[constant[-1]] = (3e-9, 2e-9) if cell == "pfal_xor2" else (2e-9, 3e-9)
    rows = schematic.measure_cell(case, synthetic_run(case, delays))
    print(cell, {label: round(figures["latency_ns"], 4) for label, figures in rows.items()})

    labels = {"".join(map(str, word)) for word in sequence} | {"alternating", "constant", "all"}
    assert set(rows) == labels
    assert rows["alternating"]["latency_ns"] == pytest.approx(delays[alternating[0]] * 1e9, rel=1e-6)
    assert rows["constant"]["latency_ns"] == pytest.approx(delays[constant[-1]] * 1e9, rel=1e-6)
    assert rows["all"]["latency_ns"] == pytest.approx(3.0, rel=1e-6)
    assert all(figures["wrong_words"] == 0 for figures in rows.values())


def test_wrong_word_counts_in_its_vector_pattern_and_all():
    case = gate_case("pfal_mux2")
    sequence = schematic.words(case)
    wrong = 20
    rows = schematic.measure_cell(case, synthetic_run(case, [1e-9] * len(sequence), wrong={wrong}))
    vector = "".join(map(str, sequence[wrong]))
    print(f"cycle {wrong} ({vector}) wrong:", {label: figures["wrong_words"] for label, figures in rows.items()})
    assert rows[vector]["wrong_words"] == 1
    assert rows["all"]["wrong_words"] == 1
    assert sum(figures["wrong_words"] for label, figures in rows.items() if len(label) == 3 and
               label.isdigit()) == 1
    assert rows[vector]["lowest_high_v"] == pytest.approx(0.0, abs=1e-12)


def level_waves(y, y_n):
    time = np.array([0.0, 1.0])
    return Waveforms(Path("levels"), time, {"v(y)": np.full(2, y), "v(y_n)": np.full(2, y_n)})


@pytest.mark.parametrize("bit", [0, 1])
@pytest.mark.parametrize("high, low, wrong", [
    (1.651, 0.0, False), (1.649, 0.0, True), (3.3, 1.649, False), (3.3, 1.651, True)])
def test_wrong_word_at_half_the_amplitude(bit, high, low, wrong):
    waves = level_waves(high, low) if bit else level_waves(low, high)
    result = schematic.wrong_word(waves, 0.5, bit, 3.3)
    print(f"bit {bit}: raised rail {high} V, other {low} V: wrong {result}")
    assert result is wrong


def test_worst_sums_wrong_words_and_skips_missing_latency():
    first = {"wrong_words": 1, "latency_ns": math.nan, "lowest_high_v": 3.2, "residue_v": 0.3}
    second = {"wrong_words": 0, "latency_ns": 0.05, "lowest_high_v": 3.3, "residue_v": 0.4}
    for order in ([first, second], [second, first]):
        picked = schematic.worst(order)
        print(picked)
        assert picked == {"wrong_words": 1, "latency_ns": 0.05, "lowest_high_v": 3.2, "residue_v": 0.4}
    assert math.isnan(schematic.worst([first])["latency_ns"])


# schematics that the study cannot run

def cells_with(folder, name, text):
    for cell in ("pfal_buf", "pfal_and2", *schematic.NEW_GATES):
        (folder / f"{cell}.spice").write_text((schematic.CELLS / f"{cell}.spice").read_text())
    if text is None:
        (folder / f"{name}.spice").unlink()
    else:
        (folder / f"{name}.spice").write_text(text)
    return folder


MUX2 = (schematic.CELLS / "pfal_mux2.spice").read_text()


@pytest.mark.parametrize("text, message", [
    (None, "does not exist"),
    ((CASES / "garbled.spice").read_text(), "holds no .subckt pfal_mux2"),
    (MUX2.replace(".ends", "R1 Y VSS 1k\n.ends"), "cannot read 'R1 Y VSS 1k'"),
    (MUX2.replace(" S S_N PC", " PC"), "has no port S, S_N"),
    (MUX2.replace(" VDD VSS\n", " VDD VSS EN\n", 1), "has ports EN that the bench leaves open"),
])
def test_study_stops_on_a_missing_or_garbled_schematic(tmp_path, monkeypatch, text, message):
    monkeypatch.setattr(schematic, "CELLS", cells_with(tmp_path, "pfal_mux2", text))
    study = schematic.Study(tmp_path / "out", 1, sweep=False)
    case = next(case for case in study.cases() if case.cell == "pfal_mux2")
    with pytest.raises(ValueError, match=re.escape(message)) as error:
        study.case_run(case)
    print(error.value)


def test_study_reads_the_committed_gates(tmp_path):
    study = schematic.Study(tmp_path / "out", 1, sweep=False)
    for case in study.cases():
        if case.cell in schematic.NEW_GATES:
            run = study.case_run(case)
            print(run.label)
            assert f".include {case.cell}.spice" in run.deck
