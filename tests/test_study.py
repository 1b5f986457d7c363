"""Schematic study tests"""

import re
from pathlib import Path

import numpy as np
import pytest

from edtile.characterise.measure import Waveforms
from edtile.clocks import FourPhase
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


def synthetic_run(case, delays):
    """Waveforms of an ideal pfal_buf: each output rail is PC1 delayed by delays[n] in the cycles of its word."""
    clocks = FourPhase(case.period, case.corner.vdd)
    sequence = schematic.words(case)
    stop = clocks.evaluate_start(schematic.DUT_PHASE, len(sequence))

    # shape the clock, the output rails and the input rails
    rails = {"v(y)": [(0.0, 0.0)], "v(y_n)": [(0.0, 0.0)]}
    for n, word in enumerate(sequence):
        begin = clocks.evaluate_start(schematic.DUT_PHASE, n) + delays[n]
        rails["v(y)" if schematic.expected(case, word) else "v(y_n)"] += trapezoid(clocks, begin)
    rails["v(pc1)"] = clocks.clock(schematic.DUT_PHASE, len(sequence))
    rails["v(a)"], rails["v(a_n)"] = clocks.rails(schematic.input_words(case), schematic.DUT_PHASE)

    # sample every corner, so that the trapezoid rule is exact
    corners = [time for points in rails.values() for time, _ in points]
    time = np.unique(np.concatenate([np.linspace(0, stop, 2001), corners]))
    time = time[time <= stop]
    vectors = {name: np.interp(time, *zip(*points)) for name, points in rails.items()}
    vectors["v(vdd)"] = np.full(time.shape, case.corner.vdd)
    currents = {"i(vpc1)": CLOCK_CURRENT, "i(vdd)": SUPPLY_CURRENT, "i(va)": INPUT_CURRENT,
                "i(va_n)": INPUT_CURRENT, "i(vmy)": OUTPUT_CURRENT, "i(vmy_n)": OUTPUT_CURRENT}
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
        assert len(study.cases()) == 28
