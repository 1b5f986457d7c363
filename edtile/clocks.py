"""Four-phase power clocks"""

from dataclasses import dataclass

PHASES = 4


def pwl(points, unit=None):
    """SPICE PWL text for a list of (time, voltage) points, times in seconds.

    With a unit, such as the parameter `vdd`, each voltage is written as a multiple of it.
    """
    if not points:
        raise ValueError("a PWL source needs at least one point")
    previous = None
    for time, _ in points:
        if time < 0:
            raise ValueError(f"PWL time {time:g} s is negative")
        if previous is not None and time <= previous:
            raise ValueError(f"PWL times must rise, got {time:g} s after {previous:g} s")
        previous = time

    pairs = [f"{time:.9g} {level(voltage, unit)}" for time, voltage in points]
    lines = [" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    return "PWL(" + "\n+ ".join(lines) + ")"


def level(voltage, unit=None):
    """A PWL voltage as a number, or as a multiple of a parameter in braces."""
    if unit is None:
        return f"{voltage:.6g}"
    if voltage == 0:
        return "0"
    if voltage == 1:
        return f"{{{unit}}}"
    return f"{{{voltage:.6g}*{unit}}}"


def source(name, plus, minus, points, unit=None):
    """A voltage source card with a PWL waveform."""
    return f"{name} {plus} {minus} {pwl(points, unit)}"


def covering_words(inputs):
    """Words of `inputs` bits in which every input vector follows every vector once.

    The sequence is the de Bruijn sequence of order 2 over the 2**inputs vectors, closed by its
    first word, so a bench that runs it ends on the word it started with.
    """
    if inputs < 1:
        raise ValueError(f"a word needs at least one input, got {inputs}")
    size = 2 ** inputs

    # the Lyndon words of length 1 and 2 in lexicographic order, joined
    symbols = []
    for first in range(size):
        symbols.append(first)
        for second in range(first + 1, size):
            symbols += [first, second]

    symbols.append(symbols[0])
    return tuple(tuple((symbol >> (inputs - 1 - bit)) & 1 for bit in range(inputs)) for symbol in symbols)


def _append(points, time, voltage):
    # merge a corner that falls on the previous point
    if points and abs(points[-1][0] - time) < 1e-15:
        points[-1] = (points[-1][0], voltage)
    else:
        points.append((time, voltage))


@dataclass(frozen=True)
class FourPhase:
    """Trapezoid power clocks of period T in four equal quarters, phase k lagging phase 0 by k T/4.

    Cycle n of phase k starts its evaluate ramp at start + n T + k T/4.
    """

    period: float
    amplitude: float
    start: float = 0.0

    def __post_init__(self):
        if self.period <= 0:
            raise ValueError(f"period must be positive, got {self.period:g} s")
        if self.amplitude <= 0:
            raise ValueError(f"amplitude must be positive, got {self.amplitude:g} V")
        if self.start < 0:
            raise ValueError(f"start must not be negative, got {self.start:g} s")

    @property
    def ramp(self):
        return self.period / PHASES

    def evaluate_start(self, phase, cycle):
        return self.start + cycle * self.period + phase * self.ramp

    def hold_start(self, phase, cycle):
        return self.evaluate_start(phase, cycle) + self.ramp

    def recover_start(self, phase, cycle):
        return self.evaluate_start(phase, cycle) + 2 * self.ramp

    def wait_start(self, phase, cycle):
        return self.evaluate_start(phase, cycle) + 3 * self.ramp

    def _trapezoids(self, phase, cycles):
        points = [(0.0, 0.0)]
        for cycle in cycles:
            begin = self.evaluate_start(phase, cycle)
            if begin < 0:
                raise ValueError(
                    f"phase {phase} cycle {cycle} would start at {begin:g} s, before t = 0; "
                    f"raise the start time to at least a quarter period")
            if begin < points[-1][0] - 1e-15:
                raise ValueError("trapezoids must come in time order")
            _append(points, begin, 0.0)
            _append(points, begin + self.ramp, self.amplitude)
            _append(points, begin + 2 * self.ramp, self.amplitude)
            _append(points, begin + 3 * self.ramp, 0.0)
        return points

    def clock(self, phase, cycles):
        """PWL points of power clock PC<phase> over the given number of cycles."""
        if phase not in range(PHASES):
            raise ValueError(f"phase must be 0 to {PHASES - 1}, got {phase}")
        if cycles < 1:
            raise ValueError(f"a clock needs at least one cycle, got {cycles}")
        return self._trapezoids(phase, range(cycles))

    def rails(self, bits, phase):
        """PWL points of the true and complement rail of an input to a stage on PC<phase>.

        The rails behave as outputs of a stage on the previous phase, so the rail of word n
        rises during the wait before evaluate n, is valid through evaluate n, falls during
        hold and is low through recover.
        """
        if phase not in range(PHASES):
            raise ValueError(f"phase must be 0 to {PHASES - 1}, got {phase}")
        bits = [int(bit) for bit in bits]
        if not bits:
            raise ValueError("an input needs at least one word")
        if any(bit not in (0, 1) for bit in bits):
            raise ValueError(f"bits must be 0 or 1, got {bits}")

        # the driving stage sits on the previous phase, one quarter earlier
        driver = phase - 1
        true_cycles = [n for n, bit in enumerate(bits) if bit]
        false_cycles = [n for n, bit in enumerate(bits) if not bit]
        return self._trapezoids(driver, true_cycles), self._trapezoids(driver, false_cycles)

    def clock_sources(self, cycles, nodes=("pc0", "pc1", "pc2", "pc3")):
        """Source cards for the four power clocks, named V<NODE>."""
        return [source(f"V{node.upper()}", node, "0", self.clock(phase, cycles))
                for phase, node in enumerate(nodes)]

    def input_sources(self, name, bits, phase, true_node, false_node, unit=None):
        """Source cards for one dual-rail input of a stage on PC<phase>."""
        true_points, false_points = self.rails(bits, phase)
        return [source(f"V{name}", true_node, "0", true_points, unit),
                source(f"V{name}_N", false_node, "0", false_points, unit)]


def protocol_vectors(words, inputs, judged_phase, first_judged=0, clocks=("PC0", "PC1", "PC2", "PC3")):
    """Four-phase vectors for signoff's logic check of a pipeline whose first stage is on PC0.

    There is one line a quarter period, and each sets every clock and input rail to its level at the
    end of that quarter. The inputs behave as outputs of a stage on PC3, as in `FourPhase.rails`. The
    lines run from the quarter before PC0's first evaluate to the hold of PC<judged_phase> for the last
    word, and only that hold is judged, for words from first_judged on.
    """
    if not words:
        raise ValueError("vectors need at least one word")
    if judged_phase not in range(len(clocks)):
        raise ValueError(f"judged phase must be 0 to {len(clocks) - 1}, got {judged_phase}")
    if any(len(word) != len(inputs) for word in words):
        raise ValueError(f"every word needs {len(inputs)} bits, one for each of {' '.join(inputs)}")
    cycles = len(words)

    def high(quarter, phase):
        # cycle n of a phase rises in quarter 4 n + phase and stays high through the next
        cycle, state = divmod(quarter - phase, PHASES)
        return state in (0, 1) and 0 <= cycle < cycles, cycle

    lines = []
    last = PHASES * (cycles - 1) + judged_phase + 1
    for quarter in range(-1, last + 1):
        levels = [f"{name}={int(high(quarter, phase)[0])}" for phase, name in enumerate(clocks)]
        valid, cycle = high(quarter, -1)
        for bit, name in enumerate(inputs):
            value = int(words[cycle][bit]) if valid else None
            levels += [f"{name}={int(value == 1)}", f"{name}_N={int(value == 0)}"]
        held, cycle = high(quarter, judged_phase)
        judged = held and (quarter - judged_phase) % PHASES == 1 and cycle >= first_judged
        lines.append(("" if judged else "? ") + " ".join(levels))
    return lines
