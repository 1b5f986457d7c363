"""Four-phase clock tests"""

import dataclasses
import random
import re

import numpy as np
import pytest

from edtile.clocks import FourPhase, _append, covering_words, pwl, source

PERIOD = 100e-9
RAMP = PERIOD / 4


def sample(points, times):
    time, volts = zip(*points)
    return np.interp(times, time, volts)


def parse(text):
    numbers = [float(field) for field in re.findall(r"[-+]?[0-9][0-9.]*(?:e[-+]?[0-9]+)?", text)]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_phase_zero_is_a_trapezoid_in_quarters():
    clocks = FourPhase(PERIOD, 3.3)
    points = clocks.clock(0, 2)
    print("PC0 points", points)
    times = np.array([0, 0.5, 1, 1.5, 2, 2.5, 3, 3.5, 4, 5]) * RAMP
    expected = [0, 1.65, 3.3, 3.3, 3.3, 1.65, 0, 0, 0, 3.3]
    assert sample(points, times) == pytest.approx(expected)


@pytest.mark.parametrize("phase", [0, 1, 2, 3])
def test_phase_k_lags_phase_zero_by_k_quarters(phase):
    clocks = FourPhase(PERIOD, 3.0)
    shifted = clocks.clock(phase, 3)
    reference = clocks.clock(0, 3)
    times = np.linspace(phase * RAMP, 2 * PERIOD, 401)
    assert sample(shifted, times) == pytest.approx(sample(reference, times - phase * RAMP), abs=1e-9)
    assert clocks.evaluate_start(phase, 1) == pytest.approx(PERIOD + phase * RAMP)


def test_rails_follow_the_protocol():
    # a stage on PC1: inputs rise in its wait, hold through evaluate, fall in hold, 00 in recover
    clocks = FourPhase(PERIOD, 3.3)
    bits = [1, 0, 0, 1]
    true_rail, false_rail = clocks.rails(bits, 1)
    for cycle, bit in enumerate(bits):
        evaluate = clocks.evaluate_start(1, cycle)
        high, low = (true_rail, false_rail) if bit else (false_rail, true_rail)
        evaluating = np.linspace(evaluate, evaluate + RAMP, 11)
        assert sample(high, evaluating) == pytest.approx(3.3)
        assert sample(low, evaluating) == pytest.approx(0.0)
        assert sample(high, [evaluate - RAMP / 2, evaluate + 1.5 * RAMP]) == pytest.approx([1.65, 1.65])
        recovering = np.linspace(clocks.recover_start(1, cycle), clocks.wait_start(1, cycle), 11)
        assert sample(true_rail, recovering) == pytest.approx(0.0)
        assert sample(false_rail, recovering) == pytest.approx(0.0)


def test_rails_are_never_both_high_and_are_low_in_every_recover():
    generator = random.Random(7)
    bits = [generator.randint(0, 1) for _ in range(32)]
    clocks = FourPhase(PERIOD, 3.3)
    for phase in (1, 2, 3):
        true_rail, false_rail = clocks.rails(bits, phase)
        times = np.linspace(0, clocks.evaluate_start(phase, len(bits)), 20001)
        assert np.all(np.minimum(sample(true_rail, times), sample(false_rail, times)) < 1e-9)
        for cycle in range(len(bits)):
            recover = np.linspace(clocks.recover_start(phase, cycle), clocks.wait_start(phase, cycle), 5)
            assert max(sample(true_rail, recover).max(), sample(false_rail, recover).max()) < 1e-9


def test_phase_zero_inputs_need_a_quarter_period_of_lead():
    bits = [1, 0]
    FourPhase(PERIOD, 3.3, start=RAMP).rails(bits, 0)
    with pytest.raises(ValueError, match="before t = 0"):
        FourPhase(PERIOD, 3.3, start=RAMP * (1 - 1e-6)).rails(bits, 0)


@pytest.mark.parametrize("phase", [-1, 4])
def test_phase_out_of_range_fails(phase):
    clocks = FourPhase(PERIOD, 3.3)
    with pytest.raises(ValueError, match="phase"):
        clocks.clock(phase, 1)
    with pytest.raises(ValueError, match="phase"):
        clocks.rails([1], phase)


def test_bad_arguments_fail():
    with pytest.raises(ValueError, match="period"):
        FourPhase(0.0, 3.3)
    with pytest.raises(ValueError, match="amplitude"):
        FourPhase(PERIOD, -1.0)
    with pytest.raises(ValueError, match="cycle"):
        FourPhase(PERIOD, 3.3).clock(1, 0)
    with pytest.raises(ValueError, match="bits"):
        FourPhase(PERIOD, 3.3).rails([1, 2], 1)
    with pytest.raises(ValueError, match="at least one word"):
        FourPhase(PERIOD, 3.3).rails([], 1)


def test_pwl_text_round_trips_and_rejects_bad_times():
    clocks = FourPhase(PERIOD, 3.3)
    points = clocks.clock(2, 4)
    text = pwl(points)
    assert text.startswith("PWL(") and text.endswith(")")
    assert np.array(parse(text)) == pytest.approx(np.array(points))
    assert source("VPC2", "pc2", "0", points).startswith("VPC2 pc2 0 PWL(")
    with pytest.raises(ValueError, match="rise"):
        pwl([(0.0, 0.0), (1e-9, 1.0), (1e-9, 2.0)])
    with pytest.raises(ValueError, match="negative"):
        pwl([(-1e-12, 0.0)])
    with pytest.raises(ValueError, match="at least one point"):
        pwl([])


def test_constant_word_leaves_the_other_rail_flat():
    true_rail, false_rail = FourPhase(PERIOD, 3.3).rails([1, 1, 1], 1)
    assert false_rail == [(0.0, 0.0)]
    # the first trapezoid starts at t = 0
    assert len(true_rail) == 3 * 4


def test_a_corner_on_the_last_point_replaces_it():
    points = [(0.0, 0.0), (RAMP, 3.3), (2 * RAMP, 3.3)]
    _append(points, 2 * RAMP + 0.9e-15, 0.0)
    print("merged", points)
    assert points == [(0.0, 0.0), (RAMP, 3.3), (2 * RAMP, 0.0)]

    # just over a femtosecond past the last point is a corner of its own
    _append(points, 2 * RAMP + 1.1e-15, 1.0)
    assert points == [(0.0, 0.0), (RAMP, 3.3), (2 * RAMP, 0.0), (2 * RAMP + 1.1e-15, 1.0)]


def test_a_cycle_starting_at_zero_keeps_one_point_there():
    points = FourPhase(PERIOD, 3.3).clock(0, 2)
    times = [time for time, _ in points]
    assert times[0] == 0.0 and times.count(0.0) == 1
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert len(points) == 2 * 4


def test_clocks_cannot_be_changed():
    clocks = FourPhase(PERIOD, 3.3)
    with pytest.raises(dataclasses.FrozenInstanceError):
        clocks.period = 2 * PERIOD
    with pytest.raises(dataclasses.FrozenInstanceError):
        clocks.amplitude = 1.0
    assert (clocks.period, clocks.amplitude) == (PERIOD, 3.3)


def test_pwl_in_units_of_a_parameter():
    text = pwl([(0.0, 0.0), (1e-9, 1.0), (2e-9, 0.5)], "vdd")
    print(text)
    assert text == "PWL(0 0 1e-09 {vdd} 2e-09 {0.5*vdd})"
    assert pwl([(0.0, 0.0), (1e-9, 1.0)]) == "PWL(0 0 1e-09 1)"


@pytest.mark.parametrize("inputs", [1, 2, 3])
def test_covering_words_put_every_vector_after_every_other(inputs):
    words = covering_words(inputs)
    pairs = [(words[n], words[n + 1]) for n in range(len(words) - 1)]
    print(f"{inputs} inputs: {len(words)} words")
    assert len(words) == 4 ** inputs + 1 and words[0] == words[-1]
    assert len(set(pairs)) == len(pairs) == 4 ** inputs
    assert all(len(word) == inputs for word in words)


def test_covering_words_need_an_input():
    with pytest.raises(ValueError, match="at least one input"):
        covering_words(0)
