"""Sign-off benches"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from edtile.clocks import FourPhase, covering_words, source

PROGRAM = "build/venv/bin/python -m edtile.characterise.benches"

PERIOD = 100e-9
DUT_PHASE = 1
LOAD_PHASE = 2
TIME_STEP = 0.1e-9

# cycle 0 starts from the operating point, so the first judged word is the second
FIRST_CYCLE = 1


@dataclass(frozen=True)
class Stage:
    """One PFAL cell under test, its input rails and its output rails."""

    instance: str
    cell: str
    inputs: tuple
    outputs: tuple

    def bit(self, word):
        if self.cell == "pfal_buf":
            return word[0]
        if self.cell == "pfal_and2":
            return word[0] & word[1]
        raise ValueError(f"no function known for {self.cell}")


SWING_STAGES = (
    Stage("xbuf", "pfal_buf", ("a",), ("y", "y_n")),
    Stage("xand", "pfal_and2", ("a", "b"), ("z", "z_n")),
)


def swing_words():
    """Words (A, B) of the swing bench: every vector of pfal_and2 follows every vector once."""
    return covering_words(2)


def swing_instants(words, clocks=None):
    """Ends of hold and ends of recover of the stage on PC1 for every judged word."""
    clocks = clocks or FourPhase(PERIOD, 1.0)
    cycles = range(FIRST_CYCLE, len(words))
    if not cycles:
        raise ValueError(f"{len(words)} words leave no word to judge after cycle {FIRST_CYCLE - 1}")
    return ([clocks.recover_start(DUT_PHASE, n) for n in cycles],
            [clocks.wait_start(DUT_PHASE, n) for n in cycles])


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
    lines += [f"compose {stage.cell}_bits values {' '.join(str(stage.bit(word)) for word in judged)}"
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
        lines += [
            "",
            f"  * {stage.cell}: judge the rail that the word should raise",
            f"  meas tran true_hold find v({true_rail}) at=$&t_hold",
            f"  meas tran false_hold find v({false_rail}) at=$&t_hold",
            f"  meas tran true_recover find v({true_rail}) at=$&t_recover",
            f"  meas tran false_recover find v({false_rail}) at=$&t_recover",
            f"  if {stage.cell}_bits[k] = 1",
            "    let raised = true_hold",
            "    let kept = false_hold",
            "  else",
            "    let raised = false_hold",
            "    let kept = true_hold",
            "  end",
            "  if raised < half | kept > half",
            "    let errors = errors + 1",
            "  end",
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


def swing_bench(words=None):
    """The pfal_swing deck: pfal_buf and pfal_and2 on PC1, each loaded by a pfal_buf on PC2."""
    words = words or swing_words()
    clocks = FourPhase(PERIOD, 1.0)
    stop = clocks.evaluate_start(DUT_PHASE, len(words))
    lines = [
        "pfal swing: levels and function of pfal_buf and pfal_and2 on four-phase clocks at T = 100 ns",
        f"* written by {PROGRAM} --out benches",
        "",
        "* power clocks of the cells and of their loads, 25 ns ramps",
        source("vpc1", "pc1", "0", clocks.clock(DUT_PHASE, len(words)), "vdd"),
        source("vpc2", "pc2", "0", clocks.clock(LOAD_PHASE, len(words)), "vdd"),
        "vdd vdd 0 {vdd}",
        "",
        "* inputs shaped as outputs of a stage on PC0, one word per period, 00 in every recover",
        "* words AB: " + " ".join(f"{a}{b}" for a, b in words),
    ]
    for bit, name in enumerate(("a", "b")):
        lines += clocks.input_sources(name, [word[bit] for word in words], DUT_PHASE, name, f"{name}_n", "vdd")
    lines += [
        "",
        "* cells under test on PC1, each loaded by a pfal_buf on PC2",
        "xbuf a a_n pc1 y y_n vdd 0 pfal_buf",
        "xbufload y y_n pc2 yl yl_n vdd 0 pfal_buf",
        "xand a a_n b b_n pc1 z z_n vdd 0 pfal_and2",
        "xandload z z_n pc2 zl zl_n vdd 0 pfal_buf",
        "",
        f".tran {TIME_STEP:.3g} {stop:.9g}",
        "",
    ]
    lines += swing_control(words)
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


BENCHES = {"pfal_swing.sp": swing_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m edtile.characterise.benches",
                                     description="Write the generated sign-off benches.")
    parser.add_argument("--out", default="build/benches", help="folder of the decks")
    options = parser.parse_args(argv)
    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, writer in BENCHES.items():
        path = folder / name
        path.write_text(writer())
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
