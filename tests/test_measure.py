"""Measurement code tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from edtile.characterise import measure, ngspice
from edtile.characterise.measure import MeasurementError, Waveforms
from edtile.clocks import FourPhase, pwl
from edtile.studies import schematic

# a plain RC on a 25 ns trapezoid: RC = 1 ns, so T_ramp = 25 RC
R = 10e3
C = 100e-15
TAU = R * C
V = 3.3
PERIOD = 100e-9
RAMP = PERIOD / 4


def exact_rc(clocks, cycles, samples=4000):
    """Exact RC response to the PWL clock, in ngspice's sign for the source current."""
    corners = [time for time, _ in clocks.clock(0, cycles)]
    stop = clocks.evaluate_start(0, cycles)
    time = np.unique(np.concatenate([np.linspace(0, stop, samples * cycles), corners]))
    source = np.interp(time, *zip(*clocks.clock(0, cycles)))
    out = np.zeros_like(time)
    for k in range(1, time.size):
        step = time[k] - time[k - 1]
        slope = (source[k] - source[k - 1]) / step
        decay = math.exp(-step / TAU)
        out[k] = source[k] - slope * TAU + (out[k - 1] - source[k - 1] + slope * TAU) * decay
    current = -(source - out) / R
    return Waveforms(Path("exact-rc"), time, {"v(in)": source, "i(vin)": current, "v(out)": out})


def ramp_loss():
    ratio = TAU / RAMP
    return ratio * C * V ** 2 * (1 - ratio * (1 - math.exp(-1 / ratio)))


def waves(time, **vectors):
    return Waveforms(Path("made-up"), np.asarray(time, dtype=float),
                     {name.replace("_", "(", 1) + ")": np.asarray(values, dtype=float)
                      for name, values in vectors.items()})


# the RC, exactly

def test_rc_peak_energy_and_latency():
    clocks = FourPhase(PERIOD, V)
    rc = exact_rc(clocks, 3)
    start = clocks.evaluate_start(0, 1)

    peak = measure.peak_current(rc, "i(vin)", start, start + PERIOD)
    print(f"peak {peak * 1e6:.4f} uA against C V / T_ramp {C * V / RAMP * 1e6:.4f} uA")
    assert peak == pytest.approx(C * V / RAMP, rel=1e-3)

    clock_energy, _ = measure.energy_per_cycle(rc, start, PERIOD, 1, clocks=[("v(in)", "i(vin)")])
    print(f"energy {clock_energy * 1e15:.4f} fJ against 2 RC/T C V^2 {2 * TAU / RAMP * C * V ** 2 * 1e15:.4f} fJ")
    assert clock_energy * 1e15 == pytest.approx(2 * ramp_loss() * 1e15, rel=5e-3)
    assert clock_energy * 1e15 == pytest.approx(2 * TAU / RAMP * C * V ** 2 * 1e15, rel=0.05)

    delay = measure.latency(rc, "v(in)", "v(out)", V, start, start + 2 * RAMP)
    print(f"latency {delay * 1e9:.4f} ns against RC {TAU * 1e9:.4f} ns")
    assert delay == pytest.approx(TAU, rel=0.01)


def test_rc_in_ngspice(tmp_path):
    clocks = FourPhase(PERIOD, V)
    deck = "\n".join([
        "* RC under a trapezoid power clock",
        f"VIN in 0 {pwl(clocks.clock(0, 3))}",
        f"R1 in out {R:g}",
        f"C1 out 0 {C:g}",
        ".control",
        "set num_threads=1",
        "tran 0.02n 300n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt v(in) i(vin) v(out)",
        "set filetype=ascii",
        "write rc.raw v(in) i(vin) v(out)",
        ".endc",
        ".end",
    ])
    print("running ngspice in", tmp_path)
    table, raw = ngspice.run(tmp_path, deck, outputs=("waves.txt", "rc.raw"))
    simulated = measure.read_waveforms(table)
    stored = measure.read_waveforms(raw)
    assert stored.time == pytest.approx(simulated.time, rel=1e-6)
    assert stored["i(vin)"] == pytest.approx(simulated["i(vin)"], rel=1e-5, abs=1e-12)

    start = clocks.evaluate_start(0, 1)
    clock_energy, _ = measure.energy_per_cycle(simulated, start, PERIOD, 1, clocks=[("v(in)", "i(vin)")])
    assert measure.peak_current(simulated, "i(vin)", start, start + PERIOD) == pytest.approx(C * V / RAMP, rel=0.02)
    assert clock_energy * 1e15 == pytest.approx(2 * ramp_loss() * 1e15, rel=0.03)
    assert measure.latency(simulated, "v(in)", "v(out)", V, start, start + 2 * RAMP) == pytest.approx(TAU, rel=0.03)


def test_failed_ngspice_run_names_the_deck(tmp_path):
    deck = "* broken\nX1 a b nosuchcell\n.control\ntran 1n 10n\nwrdata waves.txt v(a)\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match=r"deck\.cir"):
        ngspice.run(tmp_path / "broken", deck)


def test_runner_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.SimulationError, match="PDK_ROOT"):
        ngspice.run(tmp_path, "* empty\n.end\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ngspice.SimulationError, match="not found"):
        ngspice.run(tmp_path, "* empty\n.end\n")


# energy sign rules

def test_a_sinking_power_clock_counts_negative_and_a_sinking_supply_counts_nothing():
    time = [0, 10e-9]
    sink = waves(time, v_x=[3.3, 3.3], i_x=[1e-6, 1e-6])
    assert measure.delivered_energy(sink, "v(x)", "i(x)", 0, 10e-9, signed=True) * 1e15 == pytest.approx(-33.0)
    assert measure.delivered_energy(sink, "v(x)", "i(x)", 0, 10e-9, signed=False) == 0.0


def test_supply_counts_only_where_it_delivers():
    time = [0, 5e-9, 5e-9 + 1e-15, 10e-9]
    mixed = waves(time, v_pc=[3.3] * 4, i_pc=[-1e-6, -1e-6, 1e-6, 1e-6],
                  v_vdd=[3.3] * 4, i_vdd=[-1e-6, -1e-6, 1e-6, 1e-6],
                  v_vbias=[0.5] * 4, i_vbias=[2e-6] * 4)
    clock_energy, supply_energy = measure.energy_per_cycle(
        mixed, 0, 10e-9, 1, clocks=[("v(pc)", "i(pc)")], supplies=[("v(vdd)", "i(vdd)"), ("v(vbias)", "i(vbias)")])
    assert clock_energy == pytest.approx(0.0, abs=1e-20)
    assert supply_energy * 1e15 == pytest.approx(3.3 * 1e-6 * 5e-9 * 1e15, rel=1e-6)


def test_energy_needs_a_source_and_a_cycle():
    flat = waves([0, 1e-9], v_x=[1, 1], i_x=[0, 0])
    with pytest.raises(MeasurementError, match="no source"):
        measure.energy_per_cycle(flat, 0, 1e-9, 1)
    with pytest.raises(MeasurementError, match="at least one cycle"):
        measure.energy_per_cycle(flat, 0, 1e-9, 0, clocks=[("v(x)", "i(x)")])


# worst and greatest in both orders

@pytest.mark.parametrize("currents", [[2e-6, -3e-6], [-3e-6, 2e-6], [3e-6, -2e-6], [-2e-6, 3e-6]])
def test_peak_is_the_largest_magnitude(currents):
    trace = waves([0, 1e-9, 2e-9, 3e-9], i_pc=[0, currents[0], currents[1], 0])
    assert measure.peak_current(trace, "i(pc)", 0, 3e-9) == pytest.approx(3e-6)


@pytest.mark.parametrize("levels", [[0.2, 0.4], [0.4, 0.2]])
def test_residue_is_the_highest_level(levels):
    trace = waves([0, 1e-9, 2e-9], v_y=[0, levels[0], levels[1]], v_yn=[0, 0.1, 0.1])
    assert measure.residue(trace, ["v(y)", "v(yn)"], [1e-9, 2e-9]) == pytest.approx(0.4)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_swing_takes_the_lowest_high_and_the_highest_low(order):
    highs, lows = [3.1, 3.3], [0.05, 0.1]
    highs = [highs[k] for k in order]
    lows = [lows[k] for k in order]
    # word 1 then word 0, so each rail is high once
    trace = waves([0, 1e-9, 2e-9], v_y=[0, highs[0], lows[1]], v_yn=[0, lows[0], highs[1]])
    assert measure.swing(trace, "v(y)", "v(yn)", [1e-9, 2e-9], [1, 0]) == pytest.approx((3.1, 0.1))


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_study_worst_in_both_orders(order):
    figures = [{"lowest_high_v": 3.1, "residue_v": 0.2, "peak_pc_ua": 5.0},
               {"lowest_high_v": 3.3, "residue_v": 0.4, "peak_pc_ua": 4.0}]
    picked = schematic.worst([figures[k] for k in order])
    assert picked == {"lowest_high_v": 3.1, "residue_v": 0.4, "peak_pc_ua": 5.0}


def test_wrong_logic_shows_as_a_low_high():
    trace = waves([0, 1e-9], v_y=[0, 0.0], v_yn=[0, 3.3])
    lowest_high, highest_low = measure.swing(trace, "v(y)", "v(yn)", [1e-9], [1])
    assert lowest_high == 0.0 and highest_low == 3.3


# values just past each limit

def test_swing_limits():
    stated = measure.stated_swing()
    low, fraction, residue = stated.highest_low, stated.high_fraction, stated.residue
    print(f"stated swing: highest 0 {low} V, lowest 1 {fraction:.0%}, residue {residue} V")
    assert measure.swing_misses(3.3, residue, fraction * 3.3, low) == []
    assert "lowest high" in measure.swing_misses(3.3, 0.3, fraction * 3.3 - 1e-6, 0.0)[0]
    assert "highest low" in measure.swing_misses(3.3, 0.3, 3.3, low + 1e-6)[0]
    assert "residue" in measure.swing_misses(3.3, residue + 1e-6, 3.3, 0.0)[0]
    assert measure.swing_misses(3.3, 0.45 - 1e-6, 3.3, 0.0, threshold=0.45) == []
    assert "threshold" in measure.swing_misses(3.3, 0.45, 3.3, 0.0, threshold=0.45)[0]
    with pytest.raises(MeasurementError, match="not a number"):
        measure.swing_misses(3.3, float("nan"), 3.3, 0.0)


def test_stated_swing_is_the_sign_off_rows():
    stated = measure.stated_swing()
    assert (stated.highest_low, stated.high_fraction, stated.residue) == (0.5, 0.9, 0.5)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("[[spec]\nname = 1\n", "not readable"),
    ('[[spec]]\nname = "pfal_highest_low"\nmax = 0.5\n', "pfal_lowest_high has no numeric min"),
    ('[[spec]]\nname = "pfal_highest_low"\nmax = "0.5"\n', "pfal_highest_low has no numeric max"),
])
def test_stated_swing_fails_on_a_missing_or_garbled_configuration(tmp_path, text, message):
    path = tmp_path / "edtile.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        measure.stated_swing(path)


def test_window_limits():
    trace = waves([0, 1e-9, 2e-9], v_x=[0, 1, 2])
    assert measure.peak_current(trace, "v(x)", 0, 2e-9) == 2
    with pytest.raises(MeasurementError, match="outside"):
        measure.peak_current(trace, "v(x)", 0, 2e-9 * (1 + 1e-4))
    with pytest.raises(MeasurementError, match="outside"):
        trace.at("v(x)", -1e-12)
    with pytest.raises(MeasurementError, match="empty window"):
        measure.peak_current(trace, "v(x)", 1e-9, 1e-9)


def test_crossing_limits():
    trace = waves([0, 1e-9, 2e-9], v_pc=[0, 1.0, 2.0], v_out=[0, 0.5, 0.999])
    assert measure.latency(trace, "v(pc)", "v(out)", 2.0 - 2e-3, 0, 2e-9) > 0
    with pytest.raises(MeasurementError, match="does not rise"):
        measure.latency(trace, "v(pc)", "v(out)", 2.0, 0, 2e-9)


def test_threshold_limits():
    sweep = Waveforms(Path("made-up"), np.array([0.0, 0.5, 1.0]), {"i(vd)": np.array([1e-12, 1e-7, 1e-5])})
    assert measure.threshold_voltage(sweep, "i(vd)", 1e-7) == pytest.approx(0.5)
    with pytest.raises(MeasurementError, match="never crosses"):
        measure.threshold_voltage(sweep, "i(vd)", 1e-5 * (1 + 1e-6))


def test_ratio_limits():
    buffer = schematic.read_subckt(schematic.CELLS / "pfal_buf.spice")
    latch = buffer.width("latch")
    assert schematic.sized(buffer, 3.0 / latch)["function"] == pytest.approx(3.0)
    assert schematic.sized(buffer, 3.01 / latch) is None
    assert schematic.sized(buffer, 0.5 / latch)["function"] == pytest.approx(0.5)
    assert schematic.sized(buffer, 0.49 / latch) is None


def test_variant_moves_the_pmos_bulk(tmp_path):
    buffer = schematic.read_subckt(schematic.CELLS / "pfal_buf.spice")
    variant = schematic.write_variant(buffer, tmp_path / "pfal_buf.spice", widths={"function": 2.0},
                                      pmos_bulk="VDD")
    assert variant.ports == buffer.ports
    assert variant.width("function") == 2.0
    assert variant.width("latch") == buffer.width("latch")
    assert {device.bulk for device in variant.devices.values() if schematic.role(device) == "pmos"} == {"VDD"}
    assert {device.bulk for device in buffer.devices.values() if schematic.role(device) == "pmos"} == {"PC"}


# missing and garbled waveform files

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("0 1 2\n1 2 3\n", "header"),
    ("time v(y)\n", "no data"),
    ("time v(y)\n0 1\n1e-9 x\n", "not numeric"),
    ("time v(y)\n0 1\n1e-9\n", "columns"),
    ("time v(y)\n0 1\n1e-9 nan\n", "NaN"),
    ("time v(y)\n1e-9 1\n0 1\n", "time axis"),
    ("time v(y) v(y)\n0 1 1\n1e-9 1 1\n", "repeated"),
])
def test_garbled_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message) as failure:
        measure.read_waveforms(path)
    assert str(path) in str(failure.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        measure.read_waveforms(tmp_path / "nowhere.txt")
    with pytest.raises(MeasurementError, match="missing"):
        measure.read_raw_ascii(tmp_path / "nowhere.raw")


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(y)\n0 1\n1e-9 1\n")
    with pytest.raises(MeasurementError, match="no vector 'v\\(z\\)'"):
        measure.read_waveforms(path)["v(z)"]


RAW = """Title: * rc
Date: none
Plotname: Transient Analysis
Flags: real
No. Variables: 2
No. Points: 2
Variables:
	0	time	time
	1	v(out)	voltage
Values:
 0	0.000000000000000e+00
	1.000000000000000e+00
 1	1.000000000000000e-09
	2.000000000000000e+00
"""


def test_raw_ascii_reads_and_truncation_fails(tmp_path):
    path = tmp_path / "good.raw"
    path.write_text(RAW)
    read = measure.read_waveforms(path)
    assert list(read.time) == [0.0, 1e-9] and list(read["v(out)"]) == [1.0, 2.0]

    cut = tmp_path / "cut.raw"
    cut.write_text(RAW.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(MeasurementError, match="expected 2 points"):
        measure.read_waveforms(cut)
    bad = tmp_path / "bad.raw"
    bad.write_text(RAW.replace("No. Points: 2", "No. Points: two"))
    with pytest.raises(MeasurementError, match="garbled"):
        measure.read_waveforms(bad)


# edges, first crossings and window slack

def test_falling_crossing_differs_from_the_rising_one():
    trace = waves([0, 1e-9, 2e-9, 3e-9], v_x=[0, 2.0, 2.0, 0])
    rise = measure.crossing(trace, "v(x)", 1.0, 0, 3e-9)
    fall = measure.crossing(trace, "v(x)", 1.0, 0, 3e-9, rising=False)
    print(f"rise {rise * 1e9:.3f} ns, fall {fall * 1e9:.3f} ns")
    assert rise == pytest.approx(0.5e-9)
    assert fall == pytest.approx(2.5e-9)
    with pytest.raises(MeasurementError, match="does not fall"):
        measure.crossing(trace, "v(x)", 1.0, 0, 2e-9, rising=False)


@pytest.mark.parametrize("rising, first", [(True, 0.5e-9), (False, 1.5e-9)])
def test_crossing_returns_the_first_of_two(rising, first):
    trace = waves([0, 1e-9, 2e-9, 3e-9, 4e-9], v_x=[0, 2.0, 0, 2.0, 0])
    found = measure.crossing(trace, "v(x)", 1.0, 0, 4e-9, rising=rising)
    print(f"{'rise' if rising else 'fall'} at {found * 1e9:.3f} ns")
    assert found == pytest.approx(first)


def test_window_end_within_the_slack_is_accepted():
    trace = waves([0, 1e-9, 2e-9], v_x=[0, 1, 2])
    slack = 1e-6 * 2e-9
    assert measure.peak_current(trace, "v(x)", 0, 2e-9 + 0.5 * slack) == 2
    assert measure.peak_current(trace, "v(x)", -0.5 * slack, 2e-9) == 2
    with pytest.raises(MeasurementError, match="outside"):
        measure.peak_current(trace, "v(x)", 0, 2e-9 + 1.5 * slack)
    with pytest.raises(MeasurementError, match="outside"):
        measure.peak_current(trace, "v(x)", -1.5 * slack, 2e-9)


# threshold sweeps as ngspice gives them

def test_threshold_of_a_negative_drain_current():
    sweep = Waveforms(Path("made-up"), np.array([0.0, 0.5, 1.0]), {"i(vd)": -np.array([1e-12, 1e-7, 1e-5])})
    assert measure.threshold_voltage(sweep, "i(vd)", 1e-7) == pytest.approx(0.5)
    assert measure.threshold_voltage(sweep, "i(vd)", 1e-6) == pytest.approx(0.75)


def test_threshold_from_zero_current_interpolates_linearly():
    sweep = Waveforms(Path("made-up"), np.array([0.0, 0.5, 1.0]), {"i(vd)": np.array([0.0, 0.0, 2e-7])})
    found = measure.threshold_voltage(sweep, "i(vd)", 1e-7)
    print(f"threshold {found:.3f} V")
    assert found == pytest.approx(0.75)


def test_threshold_sweep_starting_above_the_current_fails():
    sweep = Waveforms(Path("made-up"), np.array([0.0, 0.5, 1.0]), {"i(vd)": np.array([1e-7, 1e-6, 1e-5])})
    for current in (5e-8, 1e-7):
        with pytest.raises(MeasurementError, match="never crosses"):
            measure.threshold_voltage(sweep, "i(vd)", current)
    assert measure.threshold_voltage(sweep, "i(vd)", 1e-7 * (1 + 1e-6)) == pytest.approx(0.5 * math.log10(1 + 1e-6), abs=1e-9)


# supply energy

def test_supply_energy_is_what_it_delivers():
    time = [0, 5e-9, 10e-9]
    trace = waves(time, v_pc=[0, 3.3, 0], i_pc=[-2e-6] * 3, v_vdd=[3.3] * 3, i_vdd=[-1e-6] * 3,
                  v_sink=[3.3] * 3, i_sink=[2e-6] * 3)
    clock_energy, supply_energy = measure.energy_per_cycle(
        trace, 0, 5e-9, 2, clocks=[("v(pc)", "i(pc)")], supplies=[("v(vdd)", "i(vdd)"), ("v(sink)", "i(sink)")])
    print(f"clock {clock_energy * 1e15:.3f} fJ, supply {supply_energy * 1e15:.3f} fJ per cycle")
    assert clock_energy * 1e15 == pytest.approx(0.5 * 3.3 * 10e-9 * 2e-6 / 2 * 1e15)
    assert supply_energy * 1e15 == pytest.approx(3.3 * 1e-6 * 10e-9 / 2 * 1e15)

    _, sunk = measure.energy_per_cycle(trace, 0, 5e-9, 2, supplies=[("v(sink)", "i(sink)")])
    assert sunk == 0.0
