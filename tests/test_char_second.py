"""Second figures of the pfal_buf characterisation"""

import dataclasses
import math
import re

import pytest

from edtile.characterise import ngspice, pfal
from edtile.characterise.run import Run, run_all
from edtile.clocks import pwl

DECK = pfal.ROOT / "tests" / "cases" / "char_second" / "pfal_buf_typ.cir"
EXTRACTED = pfal.ROOT / "build" / "extracted"
OUTPUT = "second.txt"

# the corner, port order and NWell that the separate deck states in its own lines
DECK_CORNER = ("tt", 3.3, 25.0)
DECK_PORTS = ("A", "A_N", "PC", "Y", "Y_N", "VDD", "VSS")
DECK_WELL_AREA = 15.5232

# Each figure of the characterisation, the separate deck's figure in SI units, and the largest ratio either
# way. On the true load the separate deck agrees within 0.1 % on charge and capacitance and 0.6 % on the
# energy, a difference of two large ramp energies that moves more with the time step. Removing the 2 fF of
# output wiring moves the charge by 19 % and the energy by 39 %, and the NWell junction holds 2.6 fC of the
# 35 fC (0.80 fF times 3.3 V), so 2 % and 5 % catch either load going missing.
COMPARED = (
    ("pc_charge_fc", "pc_charge", 1e15, 1.02),
    ("energy_pc_fj", "pc_energy", 1e15, 1.05),
    ("cin_a_ff", "cin_a", 1e15, 1.02),
    ("cin_a_n_ff", "cin_a_n", 1e15, 1.02),
)


def compare(figures, second):
    """Each compared figure as (name, figure, second figure, ratio), and the reasons for each that misses.

    A figure that is missing, not finite or not positive on either side is a miss.
    """
    rows, misses = [], []
    for name, second_name, scale, tolerance in COMPARED:
        figure = figures.get(name)
        other = second.get(second_name)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
                   for value in (figure, other)):
            misses.append(f"{name}: no positive figure to compare ({figure!r} against {other!r})")
            continue
        other *= scale
        ratio = figure / other
        rows.append((name, figure, other, ratio))
        if not 1 / tolerance <= ratio <= tolerance:
            misses.append(f"{name}: {figure:.4g} against {other:.4g}, ratio {ratio:.4f} outside "
                          f"1/{tolerance:g} to {tolerance:g}")
    return rows, misses


def strip_wiring(deck):
    """The characterisation's deck without its wiring capacitors; fails unless it finds one on each of four rails."""
    lines = deck.splitlines()
    kept = [line for line in lines if not line.upper().startswith("CW")]
    if len(lines) - len(kept) != 4:
        raise AssertionError(f"expected four wiring capacitors in the deck, found {len(lines) - len(kept)}")
    return "\n".join(kept) + "\n"


def clock_on_input_phase(deck, case):
    """The characterisation's deck with the cell's power clock on phase 0, so that PC1 rises with the inputs.

    Fails unless it finds the deck's PC1 card on phase 1 exactly once.
    """
    cycles = len(pfal.input_words(case))
    card = f"VPC1 pc1 0 {pwl(case.clocks.clock(pfal.DUT_PHASE, cycles))}\n"
    found = deck.count(card)
    if found != 1:
        raise AssertionError(f"expected the PC1 card on phase {pfal.DUT_PHASE} once in the deck, "
                             f"found it {found} times")
    return deck.replace(card, f"VPC1 pc1 0 {pwl(case.clocks.clock(0, cycles))}\n")


@pytest.fixture(scope="module")
def characterisation(tmp_path_factory):
    return pfal.Characterisation(EXTRACTED, pfal.ROOT / "build" / "gds", tmp_path_factory.mktemp("char"), 1)


@pytest.fixture(scope="module")
def typical(characterisation):
    return next(corner for corner in characterisation.corners if corner.name == "typ_3p3V_25C")


@pytest.fixture(scope="module")
def figures(characterisation, typical, tmp_path_factory):
    """The characterisation's deck of pfal_buf at typ_3p3V_25C, the same without wiring or with PC1 on phase 0,
    and the separate deck."""
    folder = tmp_path_factory.mktemp("second")
    case = pfal.Case("pfal_buf", typical, "alternating")
    true = characterisation.run_of(case, folder=folder / "characterisation")
    stripped = dataclasses.replace(true, label=f"{case.label} without wiring", folder=folder / "stripped",
                                   deck=strip_wiring(true.deck))
    early = dataclasses.replace(true, label=f"{case.label} with PC1 on phase 0", folder=folder / "early_clock",
                                deck=clock_on_input_phase(true.deck, case))
    netlist = EXTRACTED / "pfal_buf.spice"
    if not netlist.is_file():
        raise AssertionError(f"{netlist}: extracted netlist is missing")
    names = [name for _, name, _, _ in COMPARED]
    second = Run("separate deck", folder / "separate", DECK.read_text(), outputs=(OUTPUT,),
                 read=lambda paths: ngspice.read_figures(paths[0], names),
                 files={netlist.name: netlist.read_text()})
    results = run_all([true, stripped, early, second], 2, title="second figures of pfal_buf")
    return dict(zip(("true", "stripped", "early_clock", "second"), results))


def test_the_separate_deck_states_the_characterised_corner_ports_and_well(characterisation, typical):
    text = DECK.read_text()
    assert re.search(rf"^\.lib cornerMOShv\.lib mos_{DECK_CORNER[0]}$", text, re.MULTILINE)
    assert (typical.process, typical.vdd, typical.temp) == DECK_CORNER
    assert characterisation.netlists["pfal_buf"].ports == DECK_PORTS
    assert text.count(f"area={DECK_WELL_AREA:g}") == 2
    assert characterisation.wells["pfal_buf"].area == pytest.approx(DECK_WELL_AREA, abs=1e-4)


def test_the_characterisation_agrees_with_the_separate_deck(figures, show):
    rows, misses = compare(figures["true"], figures["second"])
    for name, figure, second, ratio in rows:
        show(f"pfal_buf typ_3p3V_25C {name}: characterisation {figure:.4g}, separate deck {second:.4g}, "
             f"ratio {ratio:.4f}")
    assert not misses
    assert len(rows) == len(COMPARED)


def test_the_deck_without_wiring_misses_the_pc_charge_and_energy(figures, show):
    rows, misses = compare(figures["stripped"], figures["second"])
    for name, figure, second, ratio in rows:
        show(f"pfal_buf typ_3p3V_25C without wiring {name}: characterisation {figure:.4g}, separate deck "
             f"{second:.4g}, ratio {ratio:.4f}")
    missed = {miss.split(":")[0] for miss in misses}
    assert {"pc_charge_fc", "energy_pc_fj"} <= missed


@pytest.mark.xfail(strict=True, reason="the input capacitance does not see the output wiring: PC1 is at 0 V "
                                      "while an input rises and the output rail stays at 0 V, so the deck "
                                      "without wiring gives the same figure within 0.3 %")
def test_the_deck_without_wiring_misses_the_input_capacitance(figures):
    _, misses = compare(figures["stripped"], figures["second"])
    missed = {miss.split(":")[0] for miss in misses}
    assert {"cin_a_ff", "cin_a_n_ff"} <= missed


# With PC1 rising beside the input, the input transistor's PC terminal and then Y follow its gate up, so its
# channel hardly inverts and the A to PC coupling sees no change of voltage, and the input capacitance falls.
# The PMOS latch then settles on the residue left on Y, so in every A_N word X5 fights X1 and PC carries
# about 170 uA through hold; the charge and energy miss by far more than the capacitance.
def test_the_deck_with_pc1_on_the_input_phase_misses_the_input_capacitance(figures, show):
    rows, misses = compare(figures["early_clock"], figures["second"])
    for name, figure, second, ratio in rows:
        show(f"pfal_buf typ_3p3V_25C with PC1 on phase 0 {name}: characterisation {figure:.4g}, separate deck "
             f"{second:.4g}, ratio {ratio:.4f}")
    missed = {miss.split(":")[0] for miss in misses}
    assert {"cin_a_ff", "cin_a_n_ff"} <= missed
    assert all(ratio < 1 for name, _, _, ratio in rows if name.startswith("cin_"))


# the comparison itself

TRUE = {"pc_charge_fc": 35.0, "energy_pc_fj": 1.6, "cin_a_ff": 1.4, "cin_a_n_ff": 1.4}
SECOND = {"pc_charge": 35e-15, "pc_energy": 1.6e-15, "cin_a": 1.4e-15, "cin_a_n": 1.4e-15}


def test_equal_figures_pass():
    rows, misses = compare(TRUE, SECOND)
    assert not misses and [row[3] for row in rows] == pytest.approx([1.0] * 4)


@pytest.mark.parametrize("name,second_name,tolerance", [(row[0], row[1], row[3]) for row in COMPARED])
@pytest.mark.parametrize("side", ["figure", "second"])
def test_a_ratio_just_past_the_tolerance_misses_either_way(name, second_name, tolerance, side):
    for factor, expected in ((tolerance * 0.999, []), (tolerance * 1.001, [name]),
                             (1 / (tolerance * 0.999), []), (1 / (tolerance * 1.001), [name])):
        figures, second = dict(TRUE), dict(SECOND)
        if side == "figure":
            figures[name] *= factor
        else:
            second[second_name] *= factor
        _, misses = compare(figures, second)
        assert [miss.split(":")[0] for miss in misses] == expected, factor


@pytest.mark.parametrize("value", [None, math.nan, math.inf, 0.0, -1.4, "1.4"])
@pytest.mark.parametrize("side", ["figure", "second"])
def test_a_missing_or_garbled_figure_misses(value, side):
    figures, second = dict(TRUE), dict(SECOND)
    if side == "figure":
        figures["cin_a_ff"] = value
    else:
        second["cin_a"] = value
    rows, misses = compare(figures, second)
    assert len(rows) == 3 and len(misses) == 1 and misses[0].startswith("cin_a_ff:")


def test_a_figure_absent_on_either_side_misses():
    for figures, second in (({key: value for key, value in TRUE.items() if key != "energy_pc_fj"}, SECOND),
                            (TRUE, {key: value for key, value in SECOND.items() if key != "pc_energy"})):
        _, misses = compare(figures, second)
        assert [miss.split(":")[0] for miss in misses] == ["energy_pc_fj"]


def test_stripping_fails_on_a_deck_without_four_wiring_capacitors():
    deck = "* title\nCWY y 0 2e-15\nCWY_N y_n 0 2e-15\nCWZ z 0 2e-15\nCWZ_N z_n 0 2e-15\n.end\n"
    assert strip_wiring(deck) == "* title\n.end\n"
    with pytest.raises(AssertionError, match="found 3"):
        strip_wiring(deck.replace("CWZ_N z_n 0 2e-15\n", ""))


def test_the_clock_fault_fails_on_a_deck_without_its_pc1_card(typical):
    case = pfal.Case("pfal_buf", typical, "alternating")
    cycles = len(pfal.input_words(case))
    card = f"VPC1 pc1 0 {pwl(case.clocks.clock(pfal.DUT_PHASE, cycles))}\n"
    deck = f"* title\n{card}.end\n"
    assert clock_on_input_phase(deck, case) == f"* title\nVPC1 pc1 0 {pwl(case.clocks.clock(0, cycles))}\n.end\n"
    for wrong, found in (("* title\n.end\n", 0), (deck + card, 2)):
        with pytest.raises(AssertionError, match=f"found it {found} times"):
            clock_on_input_phase(wrong, case)
