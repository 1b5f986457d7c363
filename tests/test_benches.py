"""Sign-off bench tests"""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from edtile.characterise import benches, measure, ngspice
from edtile.clocks import FourPhase, pwl, source
from edtile.studies import schematic

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LOGIC = ROOT / "signoff" / "logic.toml"
AMPLITUDE = 3.3
FLAT = 2e-9


def run_deck(folder, text):
    """Run a deck on one thread and return what it printed."""
    [log] = ngspice.run(folder, text, outputs=("deck.log",))
    return ngspice.read_figures(log)


# generated bench

def test_committed_swing_bench_is_the_generated_one():
    committed = (ROOT / "benches" / "pfal_swing.sp").read_text()
    assert committed == benches.swing_bench(), "benches/pfal_swing.sp differs from its generator"
    assert committed.splitlines()[1] == f"* written by {benches.PROGRAM} --out benches"


def run_benches(folder, *arguments):
    """The benches command in a fresh interpreter, on the package that this test imported."""
    environment = dict(os.environ, PYTHONPATH=str(Path(benches.__file__).resolve().parents[2]))
    return subprocess.run([sys.executable, "-m", "edtile.characterise.benches", *arguments], cwd=folder,
                          env=environment, capture_output=True, text=True)


def test_vectors_print_as_toml_and_exit_with_zero(tmp_path):
    result = run_benches(tmp_path, "--vectors", "--out", str(tmp_path / "benches"))
    print(f"exit {result.returncode}, {len(result.stdout.splitlines())} lines, stderr {result.stderr!r}")
    assert result.returncode == 0 and result.stderr == ""
    assert tomllib.loads(result.stdout)["vectors"] == benches.chain_vectors()
    assert not (tmp_path / "benches").exists()


def test_vectors_of_a_wrong_word_exit_with_an_error(monkeypatch, capsys):
    monkeypatch.setattr(benches, "CHAIN_WORDS", ((0, 0, 0, 0), (1, 1, 1)))
    assert benches.main(["--vectors"]) == 1
    out, error = capsys.readouterr()
    print(error)
    assert out == "" and "every word needs 4 bits" in error


def test_vectors_with_an_unknown_option_exit_with_two(tmp_path):
    result = run_benches(tmp_path, "--vectors", "--nokit")
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 2 and result.stdout == "" and "unrecognized arguments: --nokit" in result.stderr


# truth tables of the cells on PC1, by word (A, B, S)
TRUTH = {
    "pfal_buf": {(0, 0, 0): 0, (0, 0, 1): 0, (0, 1, 0): 0, (0, 1, 1): 0,
                 (1, 0, 0): 1, (1, 0, 1): 1, (1, 1, 0): 1, (1, 1, 1): 1},
    "pfal_and2": {(0, 0, 0): 0, (0, 0, 1): 0, (0, 1, 0): 0, (0, 1, 1): 0,
                  (1, 0, 0): 0, (1, 0, 1): 0, (1, 1, 0): 1, (1, 1, 1): 1},
    "pfal_xor2": {(0, 0, 0): 0, (0, 0, 1): 0, (0, 1, 0): 1, (0, 1, 1): 1,
                  (1, 0, 0): 1, (1, 0, 1): 1, (1, 1, 0): 0, (1, 1, 1): 0},
    "pfal_mux2": {(0, 0, 0): 0, (0, 0, 1): 0, (0, 1, 0): 0, (0, 1, 1): 1,
                  (1, 0, 0): 1, (1, 0, 1): 0, (1, 1, 0): 1, (1, 1, 1): 1},
}
TRUTH["spare_pfal_and2"] = TRUTH["pfal_and2"]
CELLS = tuple(TRUTH)

# judged words of the swing bench, and the index of the last
JUDGED = 64
LAST = JUDGED - 1


def test_swing_stages_are_every_pfal_cell():
    assert [stage.cell for stage in benches.SWING_STAGES] == list(CELLS)


@pytest.mark.parametrize("stage", benches.SWING_STAGES, ids=lambda stage: stage.cell)
def test_stage_function_for_every_vector(stage):
    for word, bit in TRUTH[stage.cell].items():
        assert stage.bit(word) == bit, f"{stage.cell} gives {stage.bit(word)} for ABS = {word}, not {bit}"


def test_swing_words_put_every_vector_after_every_other():
    words = benches.swing_words()
    pairs = {(words[n], words[n + 1]) for n in range(len(words) - 1)}
    print(f"{len(words)} words, {len(pairs)} ordered pairs")
    assert len(words) == 65 and len(pairs) == 64 and words[0] == words[-1]
    assert {word[:2] for word in words} == {(a, b) for a in (0, 1) for b in (0, 1)}
    assert len({(words[n][:2], words[n + 1][:2]) for n in range(len(words) - 1)}) == 16


def deck_sources(text):
    """PWL points of every voltage source of a deck by its node, levels in units of vdd."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    sources = {}
    for card in cards:
        if card[:1].lower() == "v" and "PWL(" in card:
            node = card.split()[1]
            values = card[card.index("PWL(") + 4:card.rindex(")")].split()
            levels = [float(value.strip("{}").replace("*vdd", "").replace("vdd", "1")) for value in values[1::2]]
            sources[node] = list(zip(map(float, values[0::2]), levels))
    return sources


def deck_stages(text):
    """Input nodes of every cell on PC1 of a deck, by instance."""
    stages = {}
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("x") and "pc1" in fields:
            stages[fields[0]] = fields[1:fields.index("pc1")]
    return stages


def test_swing_bench_drives_every_stage_by_the_protocol():
    words = benches.swing_words()
    text = benches.swing_bench()
    sources = deck_sources(text)
    stages = deck_stages(text)
    assert sorted(stages) == sorted(stage.instance for stage in benches.SWING_STAGES)

    # every input is 00 through every recover of PC1 and valid through every evaluate
    clocks = FourPhase(benches.PERIOD, 1.0)
    for stage in benches.SWING_STAGES:
        nodes = stages[stage.instance]
        print(f"{stage.instance} {stage.cell}: inputs {' '.join(nodes)}")
        assert nodes == [rail for name in stage.inputs for rail in (name, f"{name}_n")]
        for true_node, false_node in zip(nodes[0::2], nodes[1::2]):
            bit = benches.SWING_INPUTS.index(true_node)
            for n, word in enumerate(words):
                start, end = clocks.recover_start(1, n), clocks.wait_start(1, n)
                for time in (start, (start + end) / 2, end):
                    levels = (level(sources[true_node], time), level(sources[false_node], time))
                    assert levels == pytest.approx((0, 0), abs=1e-9), \
                        f"{stage.instance} input {true_node} is not 00 at {time:g} s in recover of word {n}"
                evaluate = (clocks.evaluate_start(1, n) + clocks.hold_start(1, n)) / 2
                assert level(sources[true_node if word[bit] else false_node], evaluate) == pytest.approx(1)
                assert level(sources[false_node if word[bit] else true_node], evaluate) == pytest.approx(0, abs=1e-9)


def level(points, time):
    return float(np.interp(time, *zip(*points)))


def subckt_ports(cell):
    for line in (ROOT / "cells" / "spice" / f"{cell}.spice").read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    raise AssertionError(f"{cell}.spice has no .subckt line")


@pytest.mark.parametrize("stage", benches.SWING_STAGES, ids=lambda stage: stage.cell)
def test_stage_cards_follow_the_ports_of_the_cells(stage):
    cell_card, load_card = stage.cards()
    print(cell_card)
    print(load_card)
    true_rail, false_rail = stage.outputs
    nets = {"PC": "pc1", "Y": true_rail, "Y_N": false_rail, "VDD": "vdd", "VSS": "0"}
    expected = [nets.get(port, port.lower()) for port in subckt_ports(stage.cell)]
    assert cell_card.split() == [stage.instance, *expected, stage.cell]
    load = dict(zip(subckt_ports("pfal_buf"), load_card.split()[1:-1]))
    assert load_card.split()[-1] == "pfal_buf"
    assert (load["A"], load["A_N"], load["PC"]) == (true_rail, false_rail, "pc2")


def test_garbled_cell_name_fails():
    with pytest.raises(ValueError, match="xand: no function known for pfal_adn2"):
        benches.Stage("xand", "pfal_adn2", ("a", "b"), ("z", "z_n"))


@pytest.mark.parametrize("cell, inputs, expected", [
    ("pfal_mux2", ("a", "b"), "takes inputs a b s, got a b"),
    ("pfal_xor2", ("a", "b", "s"), "takes inputs a b, got a b s"),
    ("pfal_and2", ("b", "a"), "takes inputs a b, got b a"),
    ("pfal_buf", (), "takes inputs a, got none"),
])
def test_stage_with_the_inputs_of_another_cell_fails(cell, inputs, expected):
    with pytest.raises(ValueError, match=expected):
        benches.Stage("xdut", cell, inputs, ("q", "q_n"))


def test_stage_judges_only_whole_words():
    with pytest.raises(ValueError, match="needs 3 bits"):
        benches.SWING_STAGES[0].bit((1, 0))


def test_swing_bench_with_a_repeated_rail_fails():
    stages = (*benches.SWING_STAGES, benches.Stage("xand2", "pfal_and2", ("a", "b"), ("z", "q_n")))
    with pytest.raises(ValueError, match="repeat the output rail z"):
        benches.swing_bench(stages=stages)


def test_swing_bench_needs_a_word_to_judge():
    with pytest.raises(ValueError, match="no word to judge"):
        benches.swing_instants(benches.swing_words()[:1])


def test_logic_levels_are_the_stated_swing():
    stated = measure.stated_swing()
    with LOGIC.open("rb") as handle:
        cells = {cell["name"]: cell for cell in tomllib.load(handle)["cell"]}
    for name in CELLS:
        for port, (low, high) in cells[name]["levels"].items():
            print(f"{name} {port}: highest 0 {low}, lowest 1 {high}")
            assert low == stated.highest_low
            assert high == f"{stated.high_fraction:g} * vdd"


# the bench's own measure, run on PWL levels in place of the cells

def rails(words, stage, raised=AMPLITUDE, kept=0.0, residue=0.3, changes=None, function=None):
    """PWL points of a stage's two rails that hold given levels at each sampled instant.

    changes maps (judged word, 'raised' | 'kept' | 'true_recover' | 'false_recover') to a level, and
    function, given a word (A, B, S), puts the rails to another function than the stage's.
    """
    changes = changes or {}
    function = function or stage.bit
    hold, recover = benches.swing_instants(words)
    judged = words[benches.FIRST_CYCLE:]
    true_points, false_points = [(0.0, 0.0)], [(0.0, 0.0)]
    for n, (t_hold, t_recover) in enumerate(zip(hold, recover)):
        high = changes.get((n, "raised"), raised)
        low = changes.get((n, "kept"), kept)
        true_hold, false_hold = (high, low) if function(judged[n]) else (low, high)
        for points, value, rest in ((true_points, true_hold, changes.get((n, "true_recover"), residue)),
                                    (false_points, false_hold, changes.get((n, "false_recover"), residue))):
            points += [(t_hold - FLAT, value), (t_hold + FLAT, value),
                       (t_recover - FLAT, rest), (t_recover + FLAT, rest)]
    return true_points, false_points


def measure_deck(folder, swapped=(), stop=None, **levels):
    """The bench's control block on PWL rails; levels are per stage name, swapped names an inverted stage."""
    words = benches.swing_words()
    clocks = FourPhase(benches.PERIOD, 1.0)
    stop = stop or clocks.evaluate_start(benches.DUT_PHASE, len(words))
    lines = ["pfal swing measure on PWL levels", f".param vdd={AMPLITUDE:g}",
             source("vpc1", "pc1", "0", clocks.clock(benches.DUT_PHASE, len(words)), "vdd")]
    for stage in benches.SWING_STAGES:
        true_points, false_points = rails(words, stage, **levels.get(stage.cell, {}))
        if stage.cell in swapped:
            true_points, false_points = false_points, true_points
        for node, points in zip(stage.outputs, (true_points, false_points)):
            lines.append(f"v{node} {node} 0 {pwl(points)}")
            lines.append(f"r{node} {node} 0 1meg")
    lines.append(f".tran {benches.TIME_STEP:g} {stop:.9g}")
    lines += benches.swing_control(words) + [".end"]
    print(f"running the swing measure in {folder}", flush=True)
    return run_deck(folder, "\n".join(lines))


def test_measure_on_correct_rails(tmp_path):
    figures = measure_deck(tmp_path)
    print(figures)
    assert figures["words"] == JUDGED
    assert figures["errors"] == 0
    assert figures["high_fraction"] == pytest.approx(1.0, abs=1e-6)
    assert figures["low"] == pytest.approx(0.0, abs=1e-6)
    assert figures["residue"] == pytest.approx(0.3, abs=1e-6)


def test_measure_fails_when_the_run_ends_before_the_last_word(tmp_path):
    hold, recover = benches.swing_instants(benches.swing_words())
    with pytest.raises(ngspice.SimulationError, match="deck.cir"):
        measure_deck(tmp_path, stop=recover[-1] - 10e-9)


@pytest.mark.parametrize("swapped", [*((cell,) for cell in CELLS), ("pfal_buf", "pfal_and2"), CELLS])
def test_measure_counts_inverted_words(tmp_path, swapped):
    figures = measure_deck(tmp_path, swapped=swapped)
    print(swapped, figures)
    assert figures["errors"] == JUDGED * len(swapped)
    assert figures["high_fraction"] == pytest.approx(0.0, abs=1e-6)
    assert figures["low"] == pytest.approx(AMPLITUDE, abs=1e-6)


# a wrong function of each new cell, and the judged words on which it differs from the cell's
WRONG_FUNCTIONS = {
    "pfal_xor2": ("A | B", lambda word: word[0] | word[1], 16),
    "pfal_mux2": ("A with S ignored", lambda word: word[0], 16),
    "spare_pfal_and2": ("A & !B", lambda word: word[0] & (1 - word[1]), 32),
}


@pytest.mark.parametrize("cell", WRONG_FUNCTIONS)
def test_measure_counts_the_words_of_a_wrong_function(tmp_path, cell):
    name, function, differing = WRONG_FUNCTIONS[cell]
    judged = benches.swing_words()[benches.FIRST_CYCLE:]
    assert sum(function(word) != TRUTH[cell][word] for word in judged) == differing
    figures = measure_deck(tmp_path, **{cell: {"function": function}})
    print(f"{cell} giving {name}: {figures}")
    assert figures["errors"] == differing


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("word", [0, LAST])
def test_measure_counts_one_wrong_word(tmp_path, cell, word):
    figures = measure_deck(tmp_path, **{cell: {"changes": {(word, "raised"): 1.6}}})
    assert figures["errors"] == 1


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("word", [0, LAST])
def test_measure_limits_just_past(tmp_path, cell, word):
    stated = measure.stated_swing()
    past = {
        "low": stated.highest_low + 1e-3,
        "high_fraction": stated.high_fraction - 1e-3,
        "residue": stated.residue + 1e-3,
    }
    changes = {(word, "kept"): past["low"], (word, "raised"): past["high_fraction"] * AMPLITUDE,
               (word, "false_recover" if word % 2 else "true_recover"): past["residue"]}
    figures = measure_deck(tmp_path, **{cell: {"changes": changes}})
    print(cell, word, figures)
    assert figures["errors"] == 0
    assert figures["low"] == pytest.approx(past["low"], abs=1e-6) and figures["low"] > stated.highest_low
    assert figures["high_fraction"] == pytest.approx(past["high_fraction"], abs=1e-6)
    assert figures["high_fraction"] < stated.high_fraction
    assert figures["residue"] == pytest.approx(past["residue"], abs=1e-6) and figures["residue"] > stated.residue


def test_measure_limits_just_inside(tmp_path):
    stated = measure.stated_swing()
    changes = {(3, "kept"): stated.highest_low - 1e-3, (3, "raised"): (stated.high_fraction + 1e-3) * AMPLITUDE,
               (3, "true_recover"): stated.residue - 1e-3}
    figures = measure_deck(tmp_path, pfal_and2={"changes": changes})
    assert figures["low"] <= stated.highest_low
    assert figures["high_fraction"] >= stated.high_fraction
    assert figures["residue"] <= stated.residue


# the isolation benches on fixtures that leak just past and just inside 1 nA

def isolation_limits():
    with LOGIC.open("rb") as handle:
        return {row["figure"]: row["max"] for row in tomllib.load(handle)["spec"]}


def corner_supplies():
    return sorted({corner.vdd for corner in schematic.read_corners().values()})


def run_isolation(folder, bench, fixture, vdd):
    text = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    deck = [text[0], f".param vdd={vdd:g}", f".include {CASES / 'isolation' / fixture}", *text[1:]]
    print(f"running {bench} on {fixture} at {vdd:g} V in {folder}", flush=True)
    return run_deck(folder, "\n".join(deck))


@pytest.mark.parametrize("bench, fixture, figure, fails", [
    ("tap_isolation", "tap_pc_over.spice", "leak_pc", True),
    ("tap_isolation", "tap_pc_under.spice", "leak_pc", False),
    ("tap_isolation", "tap_vdd_over.spice", "leak_vdd", True),
    ("tap_isolation", "tap_vdd_under.spice", "leak_vdd", False),
    ("fill_isolation", "fill_vdd_over.spice", "leak_vdd", True),
    ("fill_isolation", "fill_vdd_under.spice", "leak_vdd", False),
])
def test_isolation_bench_flags_a_leak(tmp_path, bench, fixture, figure, fails):
    limit = isolation_limits()[f"{bench}.{figure}"]
    worst = 0.0
    for vdd in corner_supplies():
        figures = run_isolation(tmp_path / f"{vdd:g}", bench, fixture, vdd)
        assert figure in figures, f"{bench} printed no {figure}"
        print(f"{bench} {fixture} at {vdd:g} V: {figure} = {figures[figure]:.4g} A")
        worst = max(worst, figures[figure])
    assert (worst > limit) == fails


def test_isolation_bench_on_an_empty_cell_reads_zero(tmp_path):
    figures = run_isolation(tmp_path, "tap_isolation", ROOT / "cells" / "spice" / "tap.spice", 3.3)
    assert figures == {"leak_pc": 0.0, "leak_vdd": 0.0}
