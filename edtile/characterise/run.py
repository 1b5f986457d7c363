"""Characterisation runner"""

import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from edtile.characterise import measure, ngspice


class RunError(RuntimeError):
    """A run whose simulation or reading failed, named by its deck."""


@dataclass(frozen=True)
class Run:
    """One ngspice deck in its own folder, and how to read what it wrote.

    `read` takes the output paths and returns the run's figures; it runs in the worker, so a
    reading that fails stops the build as a failed simulation does.
    """

    label: str
    folder: Path
    deck: str
    outputs: tuple = ("waves.txt",)
    read: object = None
    files: dict = field(default_factory=dict)

    @property
    def deck_path(self):
        return Path(self.folder) / "deck.cir"


def execute(run, ngspice_program="ngspice"):
    """Run one deck and read its outputs; any failure is raised with the deck's path."""
    folder = Path(run.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in run.files.items():
        (folder / name).write_text(text)
    try:
        paths = ngspice.run(folder, run.deck, outputs=run.outputs, ngspice=ngspice_program)
    except ngspice.SimulationError as error:
        raise RunError(str(error)) from None
    if run.read is None:
        return paths
    try:
        return run.read(paths)
    except (measure.MeasurementError, ngspice.SimulationError, ValueError) as error:
        raise RunError(f"{run.deck_path}: {error}") from None


def run_all(runs, jobs, ngspice_program="ngspice", title="runs"):
    """Run a fixed list of decks, at most `jobs` at a time, and return their results in list order.

    The first failure cancels the runs that have not started and is raised once the others end.
    """
    runs = list(runs)
    if jobs < 1:
        raise ValueError(f"jobs must be at least 1, got {jobs}")
    labels = [run.label for run in runs]
    folders = [str(Path(run.folder).resolve()) for run in runs]
    if len(set(labels)) != len(labels) or len(set(folders)) != len(folders):
        raise ValueError("every run needs its own label and folder")

    lock = threading.Lock()
    done = [0]
    print(f"{title}: {len(runs)} ngspice runs, at most {jobs} at a time", flush=True)

    def one(run):
        started = time.monotonic()
        result = execute(run, ngspice_program)
        with lock:
            done[0] += 1
            print(f"[{done[0]:3d}/{len(runs)}] {run.label} ({time.monotonic() - started:.1f} s)", flush=True)
        return result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, run) for run in runs]
        _, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
    failures = [future.exception() for future in futures if not future.cancelled() and future.exception()]
    if failures:
        raise failures[0]
    return [future.result() for future in futures]
