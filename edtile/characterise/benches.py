"""Sign-off benches"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from edtile.clocks import FourPhase, covering_words, protocol_vectors, source
from edtile.functions import INPUTS, function
from edtile.tile import verilog

PROGRAM = "build/venv/bin/python -m edtile.characterise.benches"
ROOT = Path(__file__).resolve().parents[2]

PERIOD = 100e-9
DUT_PHASE = 1
LOAD_PHASE = 2
TIME_STEP = 0.1e-9

# cycle 0 starts from the operating point, so the first judged word is the second
FIRST_CYCLE = 1


# inputs of the swing bench, one bit of each word, in the order of the word
SWING_INPUTS = ("a", "b", "s")


@dataclass(frozen=True)
class Stage:
    """One PFAL cell under test, its input rails and its output rails."""

    instance: str
    cell: str
    inputs: tuple
    outputs: tuple

    def __post_init__(self):
        if self.cell not in INPUTS:
            raise ValueError(f"{self.instance}: no function known for {self.cell}")
        inputs = tuple(name.lower() for name in INPUTS[self.cell])
        if self.inputs != inputs:
            raise ValueError(f"{self.instance}: {self.cell} takes inputs {' '.join(inputs)}, "
                             f"got {' '.join(self.inputs) or 'none'}")

    def bit(self, word):
        """The bit of Y for a word (A, B, S)."""
        if len(word) != len(SWING_INPUTS):
            raise ValueError(f"a word of the swing bench needs {len(SWING_INPUTS)} bits, got {word}")
        return function(self.cell, tuple(word[SWING_INPUTS.index(name)] for name in self.inputs))

    def cards(self):
        """The instance card of the cell on PC1 and that of its pfal_buf load on PC2."""
        true_rail, false_rail = self.outputs
        rails = " ".join(f"{name} {name}_n" for name in self.inputs)
        return [f"{self.instance} {rails} pc1 {true_rail} {false_rail} vdd 0 {self.cell}",
                f"{self.instance}load {true_rail} {false_rail} pc2 {true_rail}l {true_rail}l_n vdd 0 pfal_buf"]


SWING_STAGES = (
    Stage("xbuf", "pfal_buf", ("a",), ("y", "y_n")),
    Stage("xand", "pfal_and2", ("a", "b"), ("z", "z_n")),
    Stage("xxor", "pfal_xor2", ("a", "b"), ("x", "x_n")),
    Stage("xmux", "pfal_mux2", ("a", "b", "s"), ("m", "m_n")),
    Stage("xspare", "spare_pfal_and2", ("a", "b"), ("w", "w_n")),
)


def swing_words():
    """Words (A, B, S) of the swing bench: every vector follows every vector once, and so every (A, B) does."""
    return covering_words(len(SWING_INPUTS))


def swing_instants(words, clocks=None):
    """Ends of hold and ends of recover of the stage on PC1 for every judged word."""
    clocks = clocks or FourPhase(PERIOD, 1.0)
    cycles = range(FIRST_CYCLE, len(words))
    if not cycles:
        raise ValueError(f"{len(words)} words leave no word to judge after cycle {FIRST_CYCLE - 1}")
    return ([clocks.recover_start(DUT_PHASE, n) for n in cycles],
            [clocks.wait_start(DUT_PHASE, n) for n in cycles])


def judge_rails(label, true_rail, false_rail, bits, wrong):
    """Control lines that take the rail a word should raise and the one it should keep low at t_hold.

    `wrong` is the statement run when the raised rail is below half the amplitude or the kept one above it.
    """
    return [
        "",
        f"  * {label}: judge the rail that the word should raise",
        f"  meas tran true_hold find v({true_rail}) at=$&t_hold",
        f"  meas tran false_hold find v({false_rail}) at=$&t_hold",
        f"  if {bits}[k] = 1",
        "    let raised = true_hold",
        "    let kept = false_hold",
        "  else",
        "    let raised = false_hold",
        "    let kept = true_hold",
        "  end",
        "  if raised < half | kept > half",
        f"    {wrong}",
        "  end",
    ]


def numbers(values):
    return " ".join(f"{value:.9g}" for value in values)


def swing_control(words, stages=SWING_STAGES):
    """The .control block that samples the rails of each stage and prints the swing figures."""
    hold, recover = swing_instants(words)
    judged = words[FIRST_CYCLE:]
    lines = [
        ".control",
        "set num_threads=1",
        "run",
        "",
        "* ends of hold and of recover of PC1, and the bit each stage should give",
        f"compose hold values {numbers(hold)}",
        f"compose recover values {numbers(recover)}",
    ]
    lines += [f"compose {stage.instance}_bits values {' '.join(str(stage.bit(word)) for word in judged)}"
              for stage in stages]
    lines += [
        "let errors = 0",
        "let k = 0",
        "while k < length(hold)",
        "  let t_hold = hold[k]",
        "  let t_recover = recover[k]",
        "  meas tran amplitude find v(pc1) at=$&t_hold",
        "  let half = amplitude / 2",
    ]
    for index, stage in enumerate(stages):
        true_rail, false_rail = stage.outputs
        lines += judge_rails(stage.cell, true_rail, false_rail, f"{stage.instance}_bits", "let errors = errors + 1")
        lines += [
            f"  meas tran true_recover find v({true_rail}) at=$&t_recover",
            f"  meas tran false_recover find v({false_rail}) at=$&t_recover",
            "  let fraction = raised / amplitude",
        ]
        if index == 0:
            lines += [
                "  if k = 0",
                "    let high_fraction = fraction",
                "    let low = kept",
                "    let residue = true_recover",
                "  end",
            ]
        lines += [
            "  if fraction < high_fraction",
            "    let high_fraction = fraction",
            "  end",
            "  if kept > low",
            "    let low = kept",
            "  end",
            "  if true_recover > residue",
            "    let residue = true_recover",
            "  end",
            "  if false_recover > residue",
            "    let residue = false_recover",
            "  end",
        ]
    lines += [
        "  let k = k + 1",
        "end",
        "",
        "echo \"words = $&k\"",
        "echo \"errors = $&errors\"",
        "echo \"high_fraction = $&high_fraction\"",
        "echo \"low = $&low\"",
        "echo \"residue = $&residue\"",
        ".endc",
    ]
    return lines


def cell_list(names):
    names = list(dict.fromkeys(names))
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def swing_bench(words=None, stages=SWING_STAGES):
    """The pfal_swing deck: every stage on PC1, each loaded by a pfal_buf on PC2."""
    words = words or swing_words()
    for kind, names in (("instance", [stage.instance for stage in stages]),
                        ("output rail", [rail for stage in stages for rail in stage.outputs])):
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise ValueError(f"swing stages repeat the {kind} {' '.join(repeated)}")
    clocks = FourPhase(PERIOD, 1.0)
    stop = clocks.evaluate_start(DUT_PHASE, len(words))
    lines = [
        f"pfal swing: levels and function of {cell_list(stage.cell for stage in stages)} on four-phase clocks "
        "at T = 100 ns",
        f"* written by {PROGRAM} --out benches",
        "",
        "* power clocks of the cells and of their loads, 25 ns ramps",
        source("vpc1", "pc1", "0", clocks.clock(DUT_PHASE, len(words)), "vdd"),
        source("vpc2", "pc2", "0", clocks.clock(LOAD_PHASE, len(words)), "vdd"),
        "vdd vdd 0 {vdd}",
        "",
        "* inputs shaped as outputs of a stage on PC0, one word per period, 00 in every recover",
        f"* words {''.join(SWING_INPUTS).upper()}: " + " ".join("".join(map(str, word)) for word in words),
    ]
    for bit, name in enumerate(SWING_INPUTS):
        lines += clocks.input_sources(name, [word[bit] for word in words], DUT_PHASE, name, f"{name}_n", "vdd")
    lines += ["", "* cells under test on PC1, each loaded by a pfal_buf on PC2"]
    for stage in stages:
        lines += stage.cards()
    lines += [
        "",
        f".tran {TIME_STEP:.3g} {stop:.9g}",
        "",
    ]
    lines += swing_control(words, stages)
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


# pal_chain4 function

CHAIN_SOURCE = ROOT / "macro" / "pal_chain4.v"
CHAIN_INPUTS = ("A", "B", "C", "D")
CHAIN_OUTPUTS = ("Y", "Z")
CLOCKS = ("PC0", "PC1", "PC2", "PC3")
OUTPUT_PHASE = 3
CLOCK_RESISTANCE = 10

# the first word starts from the operating point, with no residue on any rail, so it is not judged
CHAIN_FIRST_WORD = 1

# The judged words give s1_xnor, s1_and, s3_and and s2_mux each vector that their inputs can take, and
# the output of every PFAL cell, Y and Z among them, each transition, with repeated and changed words.
CHAIN_WORDS = (
    (0, 0, 0, 0), (0, 0, 1, 1), (0, 0, 1, 1), (1, 1, 0, 1), (1, 1, 1, 0), (1, 0, 1, 1), (0, 1, 1, 0),
    (1, 0, 0, 0), (1, 1, 1, 1), (0, 1, 1, 1), (0, 0, 1, 0),
)


def chain_words():
    """Words (A, B, C, D) of the pal_chain4 function bench."""
    return CHAIN_WORDS


def chain_bits(word):
    """Y = D ? B & C : A XNOR B and Z = B & C & D."""
    a, b, c, d = word
    return (b & c) if d else 1 - (a ^ b), b & c & d


def chain_clocks(amplitude=1.0):
    """The block's clocks, started a quarter period late so that the first word can rise before PC0 does."""
    return FourPhase(PERIOD, amplitude, start=PERIOD / 4)


def chain_instants(words, clocks=None):
    """Ends of PC3's hold for every judged word, one period after the word entered on PC0."""
    clocks = clocks or chain_clocks()
    cycles = range(CHAIN_FIRST_WORD, len(words))
    if not cycles:
        raise ValueError(f"{len(words)} words leave no word to judge after word {CHAIN_FIRST_WORD - 1}")
    return [clocks.recover_start(OUTPUT_PHASE, n) for n in cycles]


def chain_stop(words, clocks=None):
    """End of the last recover of PC3."""
    clocks = clocks or chain_clocks()
    return clocks.wait_start(OUTPUT_PHASE, len(words) - 1)


def chain_control(words):
    """The .control block that judges Y and Z of each word and prints the wrong words."""
    judged = words[CHAIN_FIRST_WORD:]
    lines = [
        ".control",
        "set num_threads=1",
        "run",
        "",
        "* ends of hold of PC3, and the bits that Y and Z should hold",
        f"compose hold values {numbers(chain_instants(words))}",
    ]
    for index, output in enumerate(CHAIN_OUTPUTS):
        bits = " ".join(str(chain_bits(word)[index]) for word in judged)
        lines.append(f"compose {output.lower()}_bits values {bits}")
    lines += [
        "",
        "* errors is set by the first judged word, so that a run that judges none fails",
        "let k = 0",
        "while k < length(hold)",
        "  let t_hold = hold[k]",
        "  meas tran amplitude find v(clock3) at=$&t_hold",
        "  let half = amplitude / 2",
        "  let wrong = 0",
    ]
    for output in CHAIN_OUTPUTS:
        true_rail, false_rail = output.lower(), f"{output.lower()}_n"
        lines += judge_rails(output, true_rail, false_rail, f"{true_rail}_bits", "let wrong = 1")
    lines += [
        "",
        "  if k = 0",
        "    let errors = 0",
        "  end",
        "  let errors = errors + wrong",
        "  let k = k + 1",
        "end",
        "",
        "echo \"words = $&k\"",
        "echo \"errors = $&errors\"",
        ".endc",
    ]
    return lines


def chain_ports(source=CHAIN_SOURCE):
    return verilog.read_module(source).ports


def chain_bench(words=None):
    """The pal_chain4_function deck: the block on four-phase clocks, inputs as outputs of a stage on PC3."""
    words = words or chain_words()
    clocks = chain_clocks()
    cycles = len(words)
    lines = [
        "pal chain4 function: Y = D ? B & C : A XNOR B and Z = B & C & D of pal_chain4 on four-phase clocks "
        "at T = 100 ns",
        f"* written by {PROGRAM} --out benches",
        "",
        "* power clocks, 25 ns ramps, each through the clock generator's output resistance",
    ]
    for phase, clock in enumerate(CLOCKS):
        lines += [source(f"v{clock.lower()}", f"clock{phase}", "0", clocks.clock(phase, cycles), "vdd"),
                  f"r{clock.lower()} clock{phase} {clock.lower()} {CLOCK_RESISTANCE}"]
    lines += [
        "vdd vdd 0 {vdd}",
        "",
        "* inputs shaped as outputs of a stage on PC3, one word per period, 00 in every recover of PC0",
        "* words ABCD: " + " ".join("".join(map(str, word)) for word in words),
    ]
    for bit, name in enumerate(CHAIN_INPUTS):
        node = name.lower()
        lines += clocks.input_sources(name, [word[bit] for word in words], 0, node, f"{node}_n", "vdd")

    # block under test, every port on the node of its own name
    nets = {"VSS": "0"}
    lines += [
        "",
        "* block under test, its outputs unloaded",
        "xchain " + " ".join(nets.get(port, port.lower()) for port in chain_ports()) + " pal_chain4",
        "",
        f".tran {TIME_STEP:.3g} {chain_stop(words, clocks):.9g}",
        "",
    ]
    lines += chain_control(words)
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


def chain_vectors(words=None):
    """Vectors of pal_chain4 for signoff's logic check: one line a quarter period, the hold of PC3 judged."""
    words = words or chain_words()
    return protocol_vectors(words, CHAIN_INPUTS, OUTPUT_PHASE, CHAIN_FIRST_WORD, CLOCKS)


def toml_lines(name, lines):
    """A TOML array of strings, one a line."""
    return "\n".join([f"{name} = [", *(f'    "{line}",' for line in lines), "]"])


BENCHES = {"pfal_swing.sp": swing_bench, "pal_chain4_function.sp": chain_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m edtile.characterise.benches",
                                     description="Write the generated sign-off benches.")
    parser.add_argument("--out", default="build/benches", help="folder of the decks")
    parser.add_argument("--vectors", action="store_true",
                        help="print the vectors of pal_chain4 as TOML for its sign-off configuration, and write nothing")
    options = parser.parse_args(argv)
    if options.vectors:
        try:
            lines = chain_vectors()
        except ValueError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(toml_lines("vectors", lines))
        return 0
    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, writer in BENCHES.items():
        path = folder / name
        path.write_text(writer())
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
