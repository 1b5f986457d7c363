"""pal_chain4 netlist, function bench and logic vectors"""

import itertools
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from edtile import schematic
from edtile.characterise import benches, ngspice
from edtile.clocks import PHASES, pwl, source
from edtile.tile import netlist, verilog

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "chain4"
SOURCE = ROOT / "macro" / "pal_chain4.v"
BENCH = ROOT / "benches" / "pal_chain4_function.sp"
CONFIG = ROOT / "signoff" / "pal_chain4.toml"
AMPLITUDE = 3.3
FLAT = 2e-9
CELL_FUNCTIONS = {
    "pfal_buf": lambda pins: {"Y": pins["A"]},
    "pfal_and2": lambda pins: {"Y": pins["A"] & pins["B"]},
    "pfal_xor2": lambda pins: {"Y": pins["A"] ^ pins["B"]},
    "pfal_mux2": lambda pins: {"Y": pins["B"] if pins["S"] else pins["A"]},
    "spare_pfal_and2": lambda pins: {"Y": pins["A"] & pins["B"]},
    "tie": lambda pins: {"HI": 1, "LO": 0},
}


# netlister

def test_netlist_keeps_the_port_orders(tmp_path):
    out = tmp_path / "pal_chain4.spice"
    assert netlist.main([str(SOURCE), "--out", str(out)]) == 0
    text = out.read_text()
    print(text)
    lines = text.splitlines()
    assert lines[0].startswith("* pal_chain4:")
    assert lines[1] == f"* written by {netlist.PROGRAM} {SOURCE} --out {out}"

    module = verilog.read_module(SOURCE)
    cards = [line.split() for line in lines if line and not line.startswith("*")]
    assert cards[0] == [".subckt", "pal_chain4", *module.ports]
    assert cards[-1] == [".ends", "pal_chain4"]
    assert len(cards) == len(module.instances) + 2
    for card, instance in zip(cards[1:-1], module.instances):
        ports = schematic.load(instance.cell, ROOT / "cells" / "spice").ports
        assert card[0] == f"X{instance.name}" and card[-1] == instance.cell
        assert card[1:-1] == [instance.pins[port] for port in ports]


def test_netlist_leaves_the_cells_to_the_reader():
    text = netlist.netlist(SOURCE, "command")
    assert text.lower().count(".subckt") == 1


@pytest.mark.parametrize("case, words", [
    ("wrong_pin", "x0: pfal_buf has no pin B"),
    ("open_pin", "x0: pin Y_N of pfal_buf is not connected"),
    ("unknown_cell", "x0: unknown cell pfal_nor2"),
    ("case_clash", "nets m and M differ only in case"),
    ("unused_port", "port B of unused_port reaches no instance"),
    ("double_pin", "x0.A is connected twice, to A and to A_N"),
])
def test_netlist_refuses_a_bad_source(tmp_path, capsys, case, words):
    path = CASES / f"{case}.v"
    with pytest.raises(netlist.NetlistError, match=words) as failure:
        netlist.netlist(path, "command")
    assert str(path) in str(failure.value)

    out = tmp_path / f"{case}.spice"
    assert netlist.main([str(path), "--out", str(out)]) == 1
    assert words in capsys.readouterr().err and not out.exists()


# committed bench

def test_committed_bench_is_the_generated_one():
    committed = BENCH.read_text()
    assert committed == benches.chain_bench(), "benches/pal_chain4_function.sp differs from its generator"
    assert committed.splitlines()[1] == f"* written by {benches.PROGRAM} --out benches"
    assert "pal_chain4_function.sp" in benches.BENCHES


def deck_sources(text):
    """{node: PWL points in units of vdd} of every PWL source in a deck, and its other cards."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+"):
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    sources, others = {}, []
    for card in cards:
        match = re.fullmatch(r"(v\w+) (\w+) 0 PWL\((.*)\)", card, re.I)
        if not match:
            others.append(card)
            continue
        values = [1.0 if word == "{vdd}" else float(word) for word in match[3].split()]
        sources[match[2]] = list(zip(values[0::2], values[1::2]))
    return sources, others


def level(points, times):
    return np.interp(times, *zip(*points))


def test_bench_instantiates_the_block_by_its_port_order():
    _, cards = deck_sources(BENCH.read_text())
    [instance] = [card.split() for card in cards if card.lower().startswith("x")]
    ports = verilog.read_module(SOURCE).ports
    assert instance[-1] == "pal_chain4"
    assert instance[1:-1] == ["0" if port == "VSS" else port.lower() for port in ports]
    assert not any(card.lower().startswith((".lib", ".include", ".subckt", ".param")) for card in cards)


def test_bench_clocks_are_trapezoids_in_phase_order():
    sources, cards = deck_sources(BENCH.read_text())
    words = benches.chain_words()
    ramp = benches.PERIOD / PHASES
    start = ramp
    for phase in range(PHASES):
        points = sources[f"clock{phase}"]
        assert f"rpc{phase} clock{phase} pc{phase} {benches.CLOCK_RESISTANCE}" in cards
        for n in range(len(words)):
            begin = start + n * benches.PERIOD + phase * ramp
            times = begin + np.array([0, 0.5, 1, 1.5, 2, 2.5, 3, 3.5]) * ramp
            assert level(points, times) == pytest.approx([0, 0.5, 1, 1, 1, 0.5, 0, 0])
        print(f"PC{phase}: {len(words)} trapezoids from {start + phase * ramp:g} s")


def test_bench_drives_the_inputs_by_the_protocol():
    sources, _ = deck_sources(BENCH.read_text())
    words = benches.chain_words()
    clocks = benches.chain_clocks()
    for bit, name in enumerate(benches.CHAIN_INPUTS):
        true_rail, false_rail = sources[name.lower()], sources[f"{name.lower()}_n"]
        for n, word in enumerate(words):
            evaluate = np.linspace(clocks.evaluate_start(0, n), clocks.hold_start(0, n), 11)
            recover = np.linspace(clocks.recover_start(0, n), clocks.wait_start(0, n), 11)
            raised, kept = (true_rail, false_rail) if word[bit] else (false_rail, true_rail)
            assert level(raised, evaluate) == pytest.approx(1.0)
            assert level(kept, evaluate) == pytest.approx(0.0)
            assert level(true_rail, recover) == pytest.approx(0.0)
            assert level(false_rail, recover) == pytest.approx(0.0)

        # never both high, and 00 after the last word
        times = np.linspace(0, benches.chain_stop(words), 20001)
        assert np.all(np.minimum(level(true_rail, times), level(false_rail, times)) < 1e-9)
        assert level(true_rail, [benches.chain_stop(words)]) == level(false_rail, [benches.chain_stop(words)]) == 0
    print(f"{len(words)} words on A to D: valid through every PC0 evaluate, 00 through every PC0 recover")


# word list

def evaluate(module, word):
    """Each instance's input bits and each net's level for one word, from the cell functions."""
    nets = {name: bit for name, bit in zip(benches.CHAIN_INPUTS, word)}
    nets |= {f"{name}_N": 1 - bit for name, bit in zip(benches.CHAIN_INPUTS, word)}
    inputs, pending = {}, list(module.instances)
    while pending:
        instance = pending.pop(0)
        pins = {pin: net for pin, net in instance.pins.items() if pin not in ("PC", "VDD", "VSS")}
        outputs = {pin for pin in pins if pin.startswith(("Y", "HI", "LO"))}
        if any(pins[pin] not in nets for pin in pins if pin not in outputs):
            pending.append(instance)
            continue
        bits = {pin: nets[pins[pin]] for pin in pins if pin not in outputs}
        inputs[instance.name] = bits
        for pin, value in CELL_FUNCTIONS[instance.cell](bits).items():
            nets[pins[pin]] = value
            if pin == "Y":
                nets[pins["Y_N"]] = 1 - value
    return inputs, nets


def cell_inputs(instance):
    return tuple(pin for pin in instance.pins if pin not in ("PC", "VDD", "VSS") and not pin.startswith("Y")
                 and not pin.endswith("_N"))


def test_words_cover_every_vector_and_output_transition():
    module = verilog.read_module(SOURCE)
    words = benches.chain_words()
    judged = words[benches.CHAIN_FIRST_WORD:]
    assert len(words) <= 16
    assert any(a == b for a, b in zip(judged, judged[1:])) and any(a != b for a, b in zip(judged, judged[1:]))
    clocked = [instance for instance in module.instances if instance.pins.get("PC", "").startswith("PC")]
    assert {instance.cell for instance in clocked} == {"pfal_buf", "pfal_and2", "pfal_xor2", "pfal_mux2"}

    def vectors(sequence):
        seen, levels = {}, []
        for word in sequence:
            inputs, nets = evaluate(module, word)
            levels.append(nets)
            for instance in clocked:
                seen.setdefault(instance.name, set()).add(tuple(inputs[instance.name][pin]
                                                                for pin in cell_inputs(instance)))
        return seen, levels

    # every vector that a cell's inputs can take over all 16 words, in the judged words
    possible, _ = vectors(itertools.product((0, 1), repeat=len(benches.CHAIN_INPUTS)))
    seen, levels = vectors(judged)
    for instance in clocked:
        name = instance.name
        print(f"{name} ({instance.cell}, {' '.join(cell_inputs(instance))}): {sorted(seen[name])}")
        assert seen[name] == possible[name], name
    for name in ("s1_xnor", "s1_and", "s3_and"):
        assert len(possible[name]) == 4, name
    assert len(possible["s2_mux"]) == 8

    # the outputs give the bench's bits, and every PFAL output takes each transition
    for word, nets in zip(judged, levels):
        assert (nets["Y"], nets["Z"]) == benches.chain_bits(word)
    for instance in clocked:
        net = instance.pins["Y"]
        transitions = {(a[net], b[net]) for a, b in zip(levels, levels[1:])}
        print(f"{instance.name}.Y on {net}: transitions {sorted(transitions)}")
        assert transitions == {(0, 0), (0, 1), (1, 0), (1, 1)}, instance.name
    assert {instance.pins["Y"] for instance in clocked} >= set(benches.CHAIN_OUTPUTS)


def test_chain_uses_the_xor_as_xnor_and_keeps_the_spare_idle():
    module = verilog.read_module(SOURCE)
    cells = {instance.name: instance for instance in module.instances}
    xnor = cells["s1_xnor"]
    assert (xnor.cell, xnor.pins["Y"], xnor.pins["Y_N"]) == ("pfal_xor2", "e1_n", "e1")
    for word in itertools.product((0, 1), repeat=4):
        _, nets = evaluate(module, word)
        assert nets["e1"] == 1 - (word[0] ^ word[1])

    # the spare's PC and every input are on the tie's LO, and nothing reads its outputs
    [spare] = [instance for instance in module.instances if instance.cell == "spare_pfal_and2"]
    [tie] = [instance for instance in module.instances if instance.cell == "tie"]
    assert {spare.pins[pin] for pin in ("A", "A_N", "B", "B_N", "PC")} == {tie.pins["LO"]}
    readers = [(name, pin) for name, pin in module.nets()[spare.pins["Y"]] + module.nets()[spare.pins["Y_N"]]
               if name != spare.name]
    assert readers == []


def test_bench_lists_its_words():
    words = benches.chain_words()
    assert f"* words ABCD: {' '.join(''.join(map(str, word)) for word in words)}" in BENCH.read_text()


# logic vectors

def read_config():
    with CONFIG.open("rb") as handle:
        return tomllib.load(handle)


def test_committed_vectors_are_the_generated_ones():
    [cell] = read_config()["cell"]
    assert cell["vectors"] == benches.chain_vectors()
    print(f"{len(cell['vectors'])} vectors, {sum(not line.startswith('?') for line in cell['vectors'])} judged")


def test_vectors_follow_the_protocol():
    words = benches.chain_words()
    clocks = benches.chain_clocks()
    sources, _ = deck_sources(BENCH.read_text())
    ramp = benches.PERIOD / PHASES
    judged = []
    for row, line in enumerate(benches.chain_vectors()):
        quarter = row - 1
        levels = dict(field.split("=") for field in line.lstrip("? ").split())
        assert set(levels) == {*benches.CLOCKS, *benches.CHAIN_INPUTS, *(f"{name}_N" for name in benches.CHAIN_INPUTS)}

        # each line holds the bench's levels at the end of its quarter
        end = clocks.start + (quarter + 1) * ramp
        for name, value in levels.items():
            node = f"clock{name[2]}" if name in benches.CLOCKS else name.lower()
            assert level(sources[node], [end])[0] == pytest.approx(int(value)), (row, name)
        if not line.startswith("?"):
            judged.append(quarter)

        # inputs are 00 in every PC0 recover and complementary in every PC0 evaluate
        if quarter % PHASES in (0, 2) and quarter // PHASES < len(words):
            pairs = {(levels[name], levels[f"{name}_N"]) for name in benches.CHAIN_INPUTS}
            assert pairs <= ({("1", "0"), ("0", "1")} if quarter % PHASES == 0 else {("0", "0")})

    # judged lines are PC3's holds, one period after their word entered on PC0
    expected = [PHASES * n + benches.OUTPUT_PHASE + 1 for n in range(benches.CHAIN_FIRST_WORD, len(words))]
    assert judged == expected
    assert [clocks.start + quarter * ramp + ramp for quarter in judged] == pytest.approx(benches.chain_instants(words))


def test_configuration_names_the_block_views():
    config = read_config()
    [cell] = config["cell"]
    assert cell["name"] == "pal_chain4" and cell["row"] is False
    assert cell["ports"].split() == verilog.read_module(SOURCE).ports
    assert cell["schematic"] == "build/pal_chain4/pal_chain4.spice"
    assert cell["verilog"][0] == "macro/pal_chain4.v"
    assert {Path(path).stem for path in cell["verilog"][1:]} == {instance.cell for instance in
                                                                 verilog.read_module(SOURCE).instances}
    assert cell["levels"] == {pin: [0.5, "0.9 * vdd"] for pin in ("Y", "Y_N", "Z", "Z_N")}
    assert cell["legal"] == " & ".join(f"!({name} & {name}_N)" for name in benches.CHAIN_INPUTS)
    assert cell["step_ns"] == 3000
    [row] = config["spec"]
    assert (row["figure"], row["max"], row["cell"]) == ("pal_chain4_function.errors", 0, "pal_chain4")
    assert config["bench"] == [{"name": "pal_chain4_function", "deck": "benches/pal_chain4_function.sp"}]
    assert config["rebuilt"] == [{"committed": "benches/pal_chain4_function.sp",
                                  "built": "build/benches/pal_chain4_function.sp"}]


# the bench's judgement, run on PWL rails in place of the block

def output_rails(words, changes=None, raised=AMPLITUDE, kept=0.0):
    """{node: PWL points} of Y, Y_N, Z and Z_N holding given levels at each judged instant.

    changes maps (judged word, output, 'raised' | 'kept') to a level.
    """
    changes = changes or {}
    judged = words[benches.CHAIN_FIRST_WORD:]
    rails = {}
    for index, output in enumerate(benches.CHAIN_OUTPUTS):
        true_points, false_points = [(0.0, 0.0)], [(0.0, 0.0)]
        for n, instant in enumerate(benches.chain_instants(words)):
            high = changes.get((n, output, "raised"), raised)
            low = changes.get((n, output, "kept"), kept)
            true_level, false_level = (high, low) if benches.chain_bits(judged[n])[index] else (low, high)
            true_points += [(instant - FLAT, true_level), (instant + FLAT, true_level)]
            false_points += [(instant - FLAT, false_level), (instant + FLAT, false_level)]
        rails[output.lower()], rails[f"{output.lower()}_n"] = true_points, false_points
    return rails


def judge(folder, changes=None, stop=None):
    words = benches.chain_words()
    clocks = benches.chain_clocks()
    stop = stop or benches.chain_stop(words)
    lines = ["pal chain4 judgement on PWL rails", f".param vdd={AMPLITUDE:g}",
             source("vpc3", "clock3", "0", clocks.clock(benches.OUTPUT_PHASE, len(words)), "vdd")]
    for node, points in output_rails(words, changes).items():
        lines += [f"v{node} {node} 0 {pwl(points)}", f"r{node} {node} 0 1meg"]
    lines.append(f".tran {benches.TIME_STEP:g} {stop:.9g}")
    lines += benches.chain_control(words) + [".end"]
    print(f"running the chain judgement in {folder}", flush=True)
    [log] = ngspice.run(folder, "\n".join(lines), outputs=("deck.log",))
    return ngspice.read_figures(log, ("words", "errors"))


def test_judgement_of_correct_rails(tmp_path):
    figures = judge(tmp_path)
    print(figures)
    assert figures["words"] == len(benches.chain_words()) - benches.CHAIN_FIRST_WORD
    assert figures["errors"] == 0


@pytest.mark.parametrize("changes, errors", [
    ({(0, "Y", "raised"): 1.0}, 1),
    ({(9, "Z", "kept"): 2.5}, 1),
    ({(3, "Y", "raised"): 0.0, (3, "Z", "kept"): AMPLITUDE}, 1),
    ({(3, "Y", "kept"): 2.0, (7, "Z", "raised"): 0.3}, 2),
])
def test_judgement_counts_wrong_words(tmp_path, changes, errors):
    figures = judge(tmp_path, changes)
    print(changes, figures)
    assert figures["errors"] == errors


@pytest.mark.parametrize("role, offset, errors", [
    ("raised", -1e-3, 1),
    ("raised", 1e-3, 0),
    ("kept", 1e-3, 1),
    ("kept", -1e-3, 0),
])
def test_judgement_limit_is_half_the_amplitude(tmp_path, role, offset, errors):
    figures = judge(tmp_path, {(5, "Z", role): AMPLITUDE / 2 + offset})
    print(role, f"{offset * 1e3:+g} mV from half", figures)
    assert figures["errors"] == errors


def test_judgement_fails_when_the_run_ends_early(tmp_path):
    last = benches.chain_instants(benches.chain_words())[-1]
    with pytest.raises(ngspice.SimulationError, match="deck.cir"):
        judge(tmp_path, stop=last - 10e-9)


def test_judgement_needs_a_word():
    with pytest.raises(ValueError, match="no word to judge"):
        benches.chain_instants(benches.chain_words()[:1])
