"""ngspice runner"""

import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

# log lines that mean the run cannot be trusted, whatever the exit status
FAILURES = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|simulation interrupted"
    r"|no such vector|could not find|can't find|cannot open|singular matrix|gmin stepping failed"
    r"|source stepping failed|iteration limit reached|unknown (subckt|model|parameter)",
    re.IGNORECASE)


# a figure as ngspice's print, echo and meas write it
FIGURE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")


class SimulationError(RuntimeError):
    """An ngspice run that failed or left output that cannot be used."""


def kit_path():
    """The kit's folder under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's models cannot be found")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise SimulationError(f"kit {KIT} not found under PDK_ROOT ({root})")
    return kit


def control(analysis, vectors, output="waves.txt", commands=()):
    """A .control block that runs one analysis, then any commands, and writes the vectors with wrdata."""
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        analysis,
        *commands,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {output} " + " ".join(vectors),
        ".endc",
    ])


def run(folder, deck_text, outputs=("waves.txt",), name="deck.cir", ngspice="ngspice"):
    """Write the deck into its own folder, run ngspice -b on one thread, return the output paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / name
    log = deck.with_suffix(".log")

    # copy the kit's init beside the deck and clear the outputs of an earlier run
    shutil.copyfile(kit_path() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    deck.write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")
    paths = [folder / output for output in outputs]
    for path in paths + [log]:
        path.unlink(missing_ok=True)

    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", deck.name, "-o", log.name], cwd=folder,
                                env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError(f"{deck}: {ngspice} is not on PATH") from None

    text = (log.read_text(errors="replace") if log.is_file() else "") + result.stdout + result.stderr
    bad = [line.strip() for line in text.splitlines() if FAILURES.search(line)]
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) if bad else (text.strip().splitlines() or ["no output"])[-1]
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}: {detail}")
    for path in paths:
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"{deck}: ngspice wrote no {path.name} (see {log})")
    return paths


def read_figures(path, names=()):
    """Figures written as `name = number`, one a line, the last value of each name; names must all be there."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: ngspice wrote no figures")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.fullmatch(line)
        if match:
            try:
                figures[match[1].lower()] = float(match[2])
            except ValueError:
                raise SimulationError(f"{path}: garbled figure {line.strip()!r}") from None
    missing = [name for name in names if name.lower() not in figures]
    if missing:
        raise SimulationError(f"{path}: no value for {', '.join(missing)}")
    return figures
