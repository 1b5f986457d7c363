"""Schematic study second measurements"""

import re
import time

import pytest

from edtile.characterise import measure, ngspice
from edtile.clocks import FourPhase
from edtile.studies import schematic

MEASURES = "measures.txt"


def read_measures(path, names):
    """Values that the deck's `print` wrote as `name = value`, one a line."""
    if not path.is_file():
        raise AssertionError(f"{path}: ngspice wrote no measures")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise AssertionError(f"{path}: garbled measure {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise AssertionError(f"{path}: no value for {', '.join(missing)}")
    return values


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """One study deck of pfal_buf with ngspice's own measures of the steady cycles beside the waveforms."""
    corner = schematic.read_corners()[schematic.TYPICAL]
    case = schematic.Case("crosscheck", "pfal_buf", corner, "pc", "alternating")
    clocks = FourPhase(case.period, corner.vdd)
    sequence = schematic.words(case)
    cycles = list(range(len(sequence) - schematic.STEADY_CYCLES, len(sequence)))
    half = 0.5 * corner.vdd

    # measure each steady cycle with ngspice
    commands = ["let power = -v(pc1) * i(vpc1)", "let current = -i(vpc1)"]
    for n in cycles:
        evaluate, hold = clocks.evaluate_start(1, n), clocks.hold_start(1, n)
        recover, wait = clocks.recover_start(1, n), clocks.wait_start(1, n)
        rising = "y" if schematic.expected(case, sequence[n]) else "y_n"
        commands += [
            f"meas tran evaluate{n} integ power from={evaluate:.9g} to={hold:.9g}",
            f"meas tran recover{n} integ power from={recover:.9g} to={wait:.9g}",
            f"meas tran charge{n} integ current from={evaluate:.9g} to={hold:.9g}",
            f"meas tran latency{n} trig v(pc1) val={half:g} td={evaluate:.9g} rise=1 "
            f"targ v({rising}) val={half:g} td={evaluate:.9g} rise=1",
            f"meas tran high{n} find v({rising}) at={recover:.9g}",
            f"meas tran residue_y{n} find v(y) at={wait:.9g}",
            f"meas tran residue_y_n{n} find v(y_n) at={wait:.9g}",
        ]
    start = clocks.evaluate_start(1, cycles[0])
    stop = start + len(cycles) * case.period
    commands += [
        f"meas tran cycles integ power from={start:.9g} to={stop:.9g}",
        f"meas tran most max current from={start:.9g} to={stop:.9g}",
        f"meas tran least min current from={start:.9g} to={stop:.9g}",
    ]
    names = [command.split()[2] for command in commands if command.startswith("meas ")]
    commands.append(f"print {' '.join(names)} > {MEASURES}")

    # run the study's deck and measure it as the study does
    folder = tmp_path_factory.mktemp("crosscheck") / case.label
    folder.mkdir(parents=True)
    print(f"running {case.label} in {folder}", flush=True)
    started = time.monotonic()
    dut, load = schematic.prepare_cells(case, folder)
    waves_path, measures_path = ngspice.run(folder, schematic.cell_deck(case, dut, load, commands),
                                            outputs=("waves.txt", MEASURES))
    waves = measure.read_waveforms(waves_path)
    print(f"ngspice done in {time.monotonic() - started:.1f} s", flush=True)
    return {
        "case": case, "clocks": clocks, "cycles": cycles, "waves": waves,
        "figures": schematic.measure_cell(case, waves)["-"],
        "ngspice": read_measures(measures_path, names),
    }


def test_pc_energy_against_the_ngspice_integral(run):
    clocks, waves, spice = run["clocks"], run["waves"], run["ngspice"]
    for n in run["cycles"]:
        evaluate = measure.delivered_energy(waves, "v(pc1)", "i(vpc1)", clocks.evaluate_start(1, n),
                                            clocks.hold_start(1, n), signed=True)
        recover = measure.delivered_energy(waves, "v(pc1)", "i(vpc1)", clocks.recover_start(1, n),
                                           clocks.wait_start(1, n), signed=True)
        print(f"cycle {n}: evaluate {evaluate * 1e15:.4f} fJ (ngspice {spice[f'evaluate{n}'] * 1e15:.4f}), "
              f"recover {recover * 1e15:.4f} fJ (ngspice {spice[f'recover{n}'] * 1e15:.4f})")
        assert evaluate > 0 and spice[f"evaluate{n}"] > 0
        assert recover < 0 and spice[f"recover{n}"] < 0
        assert evaluate == pytest.approx(spice[f"evaluate{n}"], rel=0.02)
        assert recover == pytest.approx(spice[f"recover{n}"], rel=0.02)

    # The cycle nets a few percent of one ramp's energy, and 2 % of that net is held without an absolute floor.
    per_cycle = spice["cycles"] / len(run["cycles"])
    print(f"per cycle {run['figures']['energy_pc_fj']:.4f} fJ (ngspice {per_cycle * 1e15:.4f})")
    assert run["figures"]["energy_pc_fj"] * 1e-15 == pytest.approx(per_cycle, rel=0.02)


def test_peak_pc_current_against_ngspice_max(run):
    spice = run["ngspice"]
    peak = run["figures"]["peak_pc_ua"] * 1e-6
    simulated = max(abs(spice["most"]), abs(spice["least"]))
    print(f"peak {peak * 1e6:.4f} uA (ngspice max {simulated * 1e6:.4f})")
    assert peak == pytest.approx(simulated, rel=0.005)


# a listed miss in signoff/pending: the latch decision adds a 1 ns spike above the limit on alternating words
@pytest.mark.xfail(strict=True, reason="peak is 1.503 times C V / T_ramp on alternating words, over the factor 1.5")
def test_peak_pc_current_against_charge_over_ramp(run):
    peak = run["figures"]["peak_pc_ua"] * 1e-6
    spice = run["ngspice"]

    # C V / T_ramp, with C the evaluate charge over V, is the mean evaluate current. The current is not
    # flat. It is low while both rails still rise together and peaks where the latch decides, so the
    # peak is allowed up to 1.5 times the mean, and no less than the mean over 1.5.
    ramp = run["clocks"].ramp
    hand = max(spice[f"charge{n}"] for n in run["cycles"]) / ramp
    ratio = peak / hand
    print(f"peak {peak * 1e6:.4f} uA against C V / T_ramp {hand * 1e6:.4f} uA, ratio {ratio:.3f}")
    assert 1 / 1.5 <= ratio <= 1.5, (f"peak {peak * 1e6:.4f} uA is {ratio:.3f} times C V / T_ramp "
                                     f"{hand * 1e6:.4f} uA")


def test_latency_against_ngspice_trig_targ(run):
    spice = run["ngspice"]
    simulated = max(spice[f"latency{n}"] for n in run["cycles"])
    latency = run["figures"]["latency_ns"] * 1e-9
    print(f"latency {latency * 1e12:.3f} ps (ngspice {simulated * 1e12:.3f})")

    # The latency is tens of picoseconds, so 5 % is the bound and 0.1 ns would not catch a factor of 2.
    assert latency == pytest.approx(simulated, rel=0.05)


def test_residue_and_lowest_high_against_ngspice_find(run):
    spice, figures = run["ngspice"], run["figures"]
    residue = max(spice[f"residue_{rail}{n}"] for rail in ("y", "y_n") for n in run["cycles"])
    lowest_high = min(spice[f"high{n}"] for n in run["cycles"])
    print(f"residue {figures['residue_v']:.5f} V (ngspice {residue:.5f}), "
          f"lowest high {figures['lowest_high_v']:.5f} V (ngspice {lowest_high:.5f})")
    assert figures["residue_v"] == pytest.approx(residue, abs=1e-3)
    assert figures["lowest_high_v"] == pytest.approx(lowest_high, abs=1e-3)
