"""Waveform measurements"""

import math
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

SIGNOFF = Path(__file__).resolve().parents[2] / "signoff" / "edtile.toml"

# rows of the sign-off configuration that state the swing of a PFAL output
SWING_ROWS = {"highest_low": ("pfal_highest_low", "max"), "high_fraction": ("pfal_lowest_high", "min"),
              "residue": ("pfal_residue", "max")}


class MeasurementError(RuntimeError):
    """A waveform file or a measurement that cannot give a trustworthy number."""


@dataclass(frozen=True)
class StatedSwing:
    """Highest 0 and residue in volts, lowest 1 as a fraction of the PC amplitude."""

    highest_low: float
    high_fraction: float
    residue: float


@lru_cache(maxsize=None)
def stated_swing(path=SIGNOFF):
    """The stated swing as the sign-off configuration's specification rows give it."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: sign-off configuration is missing")
    try:
        with path.open("rb") as handle:
            rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: not readable as TOML: {error}") from None
    values = {}
    for field, (name, bound) in SWING_ROWS.items():
        value = rows.get(name, {}).get(bound)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise MeasurementError(f"{path}: specification row {name} has no numeric {bound}")
        values[field] = float(value)
    return StatedSwing(**values)


@dataclass
class Waveforms:
    """Sampled vectors of one simulation, all on the same time axis."""

    path: Path
    time: np.ndarray
    vectors: dict

    def __post_init__(self):
        if self.time.size < 2:
            raise MeasurementError(f"{self.path}: fewer than two time points")
        if not np.all(np.isfinite(self.time)) or np.any(np.diff(self.time) < 0):
            raise MeasurementError(f"{self.path}: the time axis is not finite and rising")
        for name, values in self.vectors.items():
            if values.shape != self.time.shape:
                raise MeasurementError(f"{self.path}: vector {name} has {values.size} points, "
                                       f"time has {self.time.size}")
            if not np.all(np.isfinite(values)):
                raise MeasurementError(f"{self.path}: vector {name} holds NaN or infinite values")

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise MeasurementError(f"{self.path}: no vector {name!r} (has {', '.join(self.vectors)})")
        return self.vectors[key]

    def require(self, start, stop):
        """Fail unless the window [start, stop] lies inside the simulated time."""
        if stop <= start:
            raise MeasurementError(f"{self.path}: empty window {start:g} s to {stop:g} s")
        slack = 1e-6 * (self.time[-1] - self.time[0])
        if start < self.time[0] - slack or stop > self.time[-1] + slack:
            raise MeasurementError(
                f"{self.path}: window {start:g} s to {stop:g} s lies outside the simulated "
                f"{self.time[0]:g} s to {self.time[-1]:g} s")

    def at(self, name, time):
        """Level of a vector at one instant, interpolated linearly."""
        slack = 1e-6 * (self.time[-1] - self.time[0])
        if time < self.time[0] - slack or time > self.time[-1] + slack:
            raise MeasurementError(f"{self.path}: {time:g} s lies outside the simulated "
                                   f"{self.time[0]:g} s to {self.time[-1]:g} s")
        return float(np.interp(time, self.time, self[name]))

    def window(self, name, start, stop):
        """Time and values of a vector over [start, stop], with both ends interpolated."""
        self.require(start, stop)
        inside = (self.time > start) & (self.time < stop)
        time = np.concatenate(([start], self.time[inside], [stop]))
        values = np.interp(time, self.time, self[name])
        return time, values


# read the simulator's output

def _numbers(path, lines, first_line):
    rows = []
    for offset, line in enumerate(lines):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise MeasurementError(f"{path}: line {first_line + offset} is not numeric: "
                                   f"{line.strip()[:80]!r}") from None
    return rows


def read_wrdata(path):
    """Read a file written by ngspice `wrdata` with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: waveform file is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasurementError(f"{path}: waveform file is empty")

    names = [name.lower() for name in lines[0].split()]
    if not names or not (names[0] in ("time", "frequency") or names[0].endswith("-sweep")):
        raise MeasurementError(f"{path}: first line is not a wrdata header with vector names "
                               f"(set wr_vecnames and wr_singlescale)")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated vector names in the header")

    rows = _numbers(path, lines[1:], 2)
    if not rows:
        raise MeasurementError(f"{path}: header but no data")
    for number, row in enumerate(rows):
        if len(row) != len(names):
            raise MeasurementError(f"{path}: data row {number + 1} has {len(row)} columns, "
                                   f"the header names {len(names)}")
    data = np.array(rows, dtype=float)
    return Waveforms(path, data[:, 0].copy(), {name: data[:, column].copy()
                                               for column, name in enumerate(names) if column})


def read_raw_ascii(path):
    """Read an ngspice raw file written in ASCII (`set filetype=ascii`), real data only."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: raw file is missing")
    lines = path.read_text(errors="replace").splitlines()

    header = {}
    index = 0
    while index < len(lines) and not lines[index].lower().startswith("variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    if index == len(lines) or "no. variables" not in header or "no. points" not in header:
        raise MeasurementError(f"{path}: not an ngspice ASCII raw file")
    if "complex" in header.get("flags", "").lower():
        raise MeasurementError(f"{path}: complex data is not read here")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise MeasurementError(f"{path}: garbled variable or point count") from None

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise MeasurementError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1].lower())
    index += 1 + count
    if len(names) != count or index >= len(lines) or not lines[index].lower().startswith("values:"):
        raise MeasurementError(f"{path}: the variable list is cut short")

    fields = " ".join(lines[index + 1:]).split()
    if len(fields) != points * (count + 1):
        raise MeasurementError(f"{path}: expected {points} points of {count} variables, "
                               f"found {len(fields)} fields")
    try:
        table = np.array([float(field) for field in fields], dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasurementError(f"{path}: a value is not numeric") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasurementError(f"{path}: point indices are out of order")
    data = table[:, 1:]
    return Waveforms(path, data[:, 0].copy(), {name: data[:, column].copy()
                                               for column, name in enumerate(names) if column})


def read_waveforms(path):
    """Read wrdata or ASCII raw output by its content."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: waveform file is missing")
    with path.open(errors="replace") as handle:
        first = handle.readline()
    if first.lower().startswith("title:"):
        return read_raw_ascii(path)
    return read_wrdata(path)


# figures of one run

def peak_current(waves, current, start, stop):
    """Largest magnitude of a current over [start, stop]."""
    _, values = waves.window(current, start, stop)
    return float(np.max(np.abs(values)))


def delivered_energy(waves, voltage, current, start, stop, signed):
    """Energy a voltage source delivers over [start, stop].

    ngspice gives a source's current into its positive terminal, so the source delivers
    -v i. A power clock is counted signed, because its generator can take energy back. A DC
    supply or bias is counted only where it delivers, because it cannot.
    """
    time, volts = waves.window(voltage, start, stop)
    _, amps = waves.window(current, start, stop)
    power = -volts * amps
    if not signed:
        power = np.maximum(power, 0.0)
    return float(np.trapezoid(power, time))


def supply_energy(waves, voltage, current, start, stop, cycles):
    """Energy per cycle of a DC supply or bias over a steady-state window of whole cycles.

    Returns the window's signed integral counted once where it is positive, and beside it the
    positive part taken instant by instant. A decoupled rail absorbs displacement charge that the
    wells hand back a cycle later, so only the first is charged to the cell, but a DC source is never
    credited for energy it takes net.
    """
    if cycles < 1:
        raise MeasurementError(f"{waves.path}: energy needs at least one cycle, got {cycles}")
    window = delivered_energy(waves, voltage, current, start, stop, signed=True)
    instant = delivered_energy(waves, voltage, current, start, stop, signed=False)
    return max(window, 0.0) / cycles, instant / cycles


def energy_per_cycle(waves, start, period, cycles, clocks=(), supplies=()):
    """Energy per cycle over `cycles` whole periods from `start`.

    clocks and supplies are (voltage vector, current vector) pairs: clocks are integrated
    signed and supplies by their positive part only.
    """
    if cycles < 1:
        raise MeasurementError(f"{waves.path}: energy needs at least one cycle, got {cycles}")
    if not clocks and not supplies:
        raise MeasurementError(f"{waves.path}: energy asked for no source")
    stop = start + cycles * period
    clock_energy = sum(delivered_energy(waves, v, i, start, stop, signed=True) for v, i in clocks)
    supply_energy = sum(delivered_energy(waves, v, i, start, stop, signed=False) for v, i in supplies)
    return clock_energy / cycles, supply_energy / cycles


def crossing(waves, name, level, start, stop, rising=True):
    """First time in [start, stop] at which a vector crosses a level, interpolated."""
    time, values = waves.window(name, start, stop)
    above = values >= level if rising else values <= level
    hits = np.nonzero(~above[:-1] & above[1:])[0]
    if hits.size == 0:
        edge = "rise" if rising else "fall"
        raise MeasurementError(f"{waves.path}: {name} does not {edge} through {level:g} "
                               f"between {start:g} s and {stop:g} s")
    k = hits[0]
    v0, v1 = values[k], values[k + 1]
    fraction = 0.0 if v1 == v0 else (level - v0) / (v1 - v0)
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def latency(waves, clock, output, amplitude, start, stop):
    """Delay from the clock's 50 % rise to the output's 50 % rise within [start, stop]."""
    half = 0.5 * amplitude
    clock_time = crossing(waves, clock, half, start, stop)
    output_time = crossing(waves, output, half, clock_time, stop)
    return output_time - clock_time


def residue(waves, rails, instants):
    """Highest level of any rail at the given ends of recover: the level the falling rail kept."""
    if not instants:
        raise MeasurementError(f"{waves.path}: residue asked at no instant")
    return max(waves.at(rail, time) for rail in rails for time in instants)


def swing(waves, true_rail, false_rail, instants, bits):
    """Lowest high and highest low at the given ends of hold, each rail judged by its word bit."""
    if len(instants) != len(bits) or not instants:
        raise MeasurementError(f"{waves.path}: swing needs one bit per instant, got "
                               f"{len(bits)} bits for {len(instants)} instants")
    highs, lows = [], []
    for time, bit in zip(instants, bits):
        high_rail, low_rail = (true_rail, false_rail) if bit else (false_rail, true_rail)
        highs.append(waves.at(high_rail, time))
        lows.append(waves.at(low_rail, time))
    return min(highs), max(lows)


def swing_misses(amplitude, residue_level, lowest_high, highest_low, threshold=None, stated=None):
    """Reasons why the levels miss the stated swing; empty when they meet it."""
    stated = stated or stated_swing()
    for label, value in (("amplitude", amplitude), ("residue", residue_level),
                         ("lowest high", lowest_high), ("highest low", highest_low)):
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"{label} is not a number: {value!r}")
    misses = []
    if lowest_high < stated.high_fraction * amplitude:
        misses.append(f"lowest high {lowest_high:.3f} V is below {stated.high_fraction:.0%} of "
                      f"{amplitude:.2f} V")
    if highest_low > stated.highest_low:
        misses.append(f"highest low {highest_low:.3f} V is above {stated.highest_low:.2f} V")
    if residue_level > stated.residue:
        misses.append(f"residue {residue_level:.3f} V is above {stated.residue:.2f} V")
    if threshold is not None and residue_level >= threshold:
        misses.append(f"residue {residue_level:.3f} V is not below the NMOS threshold "
                      f"{threshold:.3f} V")
    return misses


def threshold_voltage(waves, current, drain_current):
    """Gate voltage at which a DC sweep of the gate first reaches the given drain current."""
    gate_values = waves.time
    amps = np.abs(waves[current])
    hits = np.nonzero(amps >= drain_current)[0]
    if hits.size == 0 or hits[0] == 0:
        raise MeasurementError(f"{waves.path}: drain current never crosses {drain_current:g} A "
                               f"inside the sweep")
    k = hits[0]
    if amps[k - 1] > 0:
        # interpolate on the logarithm of the current, which is close to linear below threshold
        low, high = math.log(amps[k - 1]), math.log(amps[k])
        fraction = (math.log(drain_current) - low) / (high - low)
    else:
        fraction = (drain_current - amps[k - 1]) / (amps[k] - amps[k - 1])
    return float(gate_values[k - 1] + fraction * (gate_values[k] - gate_values[k - 1]))
