"""Liberty writer tests"""

import math
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from edtile.characterise import ngspice
from edtile.characterise.pfal import WELL_MODEL, WELL_MODEL_FILE
from edtile.studies.schematic import TYPICAL, read_corners
from edtile.template import LAYERS
from edtile.views import liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty"
LEF = ROOT / "views" / "lef"
LIBRARIES = ("edtile_typ_3p3V_25C.lib", "edtile_slow_3p0V_125C.lib")
FLOOR = liberty.FLOOR_WATTS

# Boltzmann constant over the elementary charge, in V/K
K_OVER_Q = 1.380649e-23 / 1.602176634e-19


def read_layouts():
    """{cell: [(layer, (left, bottom, right, top))]} from the case file."""
    shapes = {}
    for line in (CASES / "layouts.txt").read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            shapes.setdefault(words[0], []).append((words[1], tuple(float(word) for word in words[2:6])))
    return shapes


def write_layouts(folder, change=None):
    """Each case cell's layout in a GDS of its own; change maps a cell to a function of its shapes."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, shapes in read_layouts().items():
        if change and name in change:
            shapes = change[name](shapes)
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        for layer, box in shapes:
            top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
        layout.write(str(folder / f"{name}.gds"))
    return folder


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return write_layouts(tmp_path_factory.mktemp("gds"))


@pytest.fixture(scope="module")
def tie(gds):
    return liberty.read_cell("tie", CASES, LEF, gds)


def typical():
    return read_corners()[TYPICAL]


def figures(power_fine=0.0, power_finer=0.0, hi=3.3, lo=0.0, hi_finer=None, lo_finer=None):
    return {"power_fine": power_fine, "power_finer": power_finer,
            "level_hi_fine": hi, "level_lo_fine": lo,
            "level_hi_finer": hi if hi_finer is None else hi_finer, "level_lo_finer": lo if lo_finer is None else lo_finer}


def extracted_copy(folder, replace=None):
    """The three case netlists in a folder of their own, one of them swapped for another case."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in liberty.CELLS:
        shutil.copyfile(CASES / f"{name}.spice", folder / f"{name}.spice")
    if replace:
        shutil.copyfile(CASES / replace[1], folder / f"{replace[0]}.spice")
    return folder


def lef_copy(folder, replace=None):
    folder.mkdir(parents=True, exist_ok=True)
    for name in liberty.CELLS:
        shutil.copyfile(LEF / f"{name}.lef", folder / f"{name}.lef")
    if replace:
        if replace[1] is None:
            (folder / f"{replace[0]}.lef").unlink()
        else:
            shutil.copyfile(CASES / replace[1], folder / f"{replace[0]}.lef")
    return folder


def run_main(tmp_path, extracted, lef, gds):
    out = tmp_path / "lib"
    code = liberty.main(["--extracted", str(extracted), "--lef", str(lef), "--gds", str(gds),
                         "--runs", str(tmp_path / "runs"), "--out", str(out), "--jobs", "2"])
    return code, out


def cell_block(text, name):
    match = re.search(rf"\n  cell \({name}\) \{{\n(.*?)\n  \}}\n", text, re.S)
    assert match, f"no cell {name}"
    return match[1]


def leakage_pw(text, name):
    return float(re.search(r"cell_leakage_power : (\S+) ;", cell_block(text, name))[1])


def kit_card():
    """The kit's junction card as {name: text}, read here apart from the writer."""
    text = (ngspice.kit_path() / WELL_MODEL_FILE).read_text()
    card = re.search(rf"^\.model\s+{WELL_MODEL}\s+d\s*\((.*?)\)", text, re.IGNORECASE | re.MULTILINE)
    assert card, f"no {WELL_MODEL} in the kit"
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", card[1])}


def hand_watts(card, area, corner):
    """Reverse current of the level 1 diode over area um2 at the corner's vdd, times vdd.

    IS(T) = IS area exp((T/Tnom - 1) EG / (N k T / q) + XTI / N ln(T/Tnom)), and far past -3 N kT/q
    the reverse current is IS(T) itself.
    """
    saturation, emission = float(card["is"]), float(card.get("n", "1"))
    gap, exponent = float(card.get("eg", "1.11")), float(card.get("xti", "3"))
    temp, nominal = corner.temp + 273.15, float(card.get("tnom", "27")) + 273.15
    thermal = K_OVER_Q * temp
    current = saturation * area * math.exp((temp / nominal - 1) * gap / (emission * thermal)
                                           + exponent / emission * math.log(temp / nominal))
    return corner.vdd * current


def case_area(name, box=None):
    """Area of a case cell's NWell rectangles, all of them or the one of the given box."""
    boxes = [shape for layer, shape in read_layouts()[name] if layer == "NWell" and (box is None or shape == box)]
    assert boxes
    return sum((right - left) * (top - bottom) for left, bottom, right, top in boxes)


# judge the figures of one run

def test_a_tie_at_its_rails_gives_its_functions_and_its_junction_leakage(tie):
    path = CASES / "figures_tie.txt"
    found = liberty.read_leakage([path], tie, typical())
    print("tie from", path.name, ":", found)
    assert found.watts == 2.26318e-15
    assert found.functions == {"HI": "1", "LO": "0"}


@pytest.mark.parametrize("watts, written", [(0.99 * FLOOR, 0.0), (1.01 * FLOOR, 1.01 * FLOOR), (-0.99 * FLOOR, 0.0)])
def test_leakage_at_the_floor(tie, watts, written):
    found = liberty.judge(tie, typical(), figures(watts, watts), "case")
    print(f"{watts:.4g} W is written as {found.watts:.4g} W")
    assert found.watts == written


def test_power_given_back_just_past_the_floor_fails(tie):
    with pytest.raises(liberty.LibertyError, match="back to its supplies") as failure:
        liberty.judge(tie, typical(), figures(-1.01 * FLOOR, -1.01 * FLOOR), "case")
    print(failure.value)


@pytest.mark.parametrize("fine, finer", [(1e-12, 1.05e-12), (1.05e-12, 1e-12)])
def test_the_greater_of_the_two_gmins_is_taken(tie, fine, finer):
    found = liberty.judge(tie, typical(), figures(fine, finer), "case")
    print(f"{fine:.4g} and {finer:.4g} W give {found.watts:.4g} W")
    assert found.watts == 1.05e-12


@pytest.mark.parametrize("fine, finer", [(1e-12, 1.11e-12), (1.11e-12, 1e-12)])
def test_a_spread_just_inside_the_gmin_bound_passes(tie, fine, finer):
    found = liberty.judge(tie, typical(), figures(fine, finer), "case")
    print(f"{fine:.4g} and {finer:.4g} W agree")
    assert found.watts == 1.11e-12


@pytest.mark.parametrize("fine, finer", [(1e-12, 1.114e-12), (1.114e-12, 1e-12)])
def test_a_spread_just_past_the_gmin_bound_fails(tie, fine, finer):
    with pytest.raises(liberty.LibertyError, match="hangs on gmin") as failure:
        liberty.judge(tie, typical(), figures(fine, finer), "case")
    print(failure.value)


@pytest.mark.parametrize("pin, volts, function", [("hi", 0.9 * 3.3 + 1e-3, "1"), ("lo", 0.1 * 3.3 - 1e-3, "0")])
def test_an_output_just_inside_its_rail_is_a_constant(tie, pin, volts, function):
    found = liberty.judge(tie, typical(), figures(**{pin: volts}), "case")
    print(f"{pin.upper()} at {volts:.4g} V is {found.functions[pin.upper()]}")
    assert found.functions[pin.upper()] == function


@pytest.mark.parametrize("pin, volts", [("hi", 0.9 * 3.3 - 1e-3), ("lo", 0.1 * 3.3 + 1e-3)])
def test_an_output_just_outside_its_rail_fails(tie, pin, volts):
    with pytest.raises(liberty.LibertyError, match="within 10% of neither rail") as failure:
        liberty.judge(tie, typical(), figures(**{pin: volts}), "case")
    print(failure.value)


@pytest.mark.parametrize("levels", [{"hi": 3.3, "hi_finer": 0.0}, {"hi": 0.0, "hi_finer": 3.3}])
def test_an_output_that_changes_rail_with_gmin_fails(tie, levels):
    with pytest.raises(liberty.LibertyError, match="changes rail") as failure:
        liberty.judge(tie, typical(), figures(**levels), "case")
    print(failure.value)


def test_a_garbled_figure_fails(tie):
    with pytest.raises(ngspice.SimulationError, match="garbled figure") as failure:
        liberty.read_leakage([CASES / "figures_garbled.txt"], tie, typical())
    print(failure.value)


def test_a_missing_figure_fails(tie, tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("\n".join((CASES / "figures_tie.txt").read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(ngspice.SimulationError, match="no value for level_lo_finer") as failure:
        liberty.read_leakage([path], tie, typical())
    print(failure.value)


def test_a_figure_that_is_not_finite_fails(tie):
    with pytest.raises(liberty.LibertyError, match="power_finer is nan") as failure:
        liberty.judge(tie, typical(), figures(0.0, float("nan")), "case")
    print(failure.value)


@pytest.mark.parametrize("value, text", [(0.0, "0"), (1.23456, "1.235"), (120.0, "120"), (2.5e-5, "2.5e-05"), (0.5, "0.5")])
def test_figures_are_rounded_to_four_digits(value, text):
    print(f"{value!r} is written {liberty.number(value)}")
    assert liberty.number(value) == text


# read the netlists, LEF and layouts

def test_the_cells_are_read_with_their_pins_areas_and_wells(gds):
    for name, area, supplies, outputs, wells in [
            ("tie", 48.384, ["VDD", "VSS"], ["HI", "LO"], [(5.4832, 9.64, "VDD"), (12.0218, 23.06, None)]),
            ("tap", 12.9024, ["PC", "VDD", "VSS"], [], [(5.6448, 9.72, "PC")]),
            ("fill", 3.2256, ["VDD", "VSS"], [], [(1.4112, 6.84, None)])]:
        cell = liberty.read_cell(name, CASES, LEF, gds)
        print(f"{name}: {cell.area:g} um2, supplies {cell.supplies}, outputs {cell.outputs}, wells {cell.wells}")
        assert cell.area == pytest.approx(area, abs=1e-9)
        assert [pin.name for pin in cell.supplies] == supplies
        assert [pin.name for pin in cell.outputs] == outputs
        assert [(well.area, well.perimeter, well.net) for well in cell.wells] == wells


def moved_well_tie(left):
    """The tie's layout with the well tie of its VDD island moved to start at left."""
    def change(shapes):
        return [(layer, (left, box[1], left + 0.35, box[3]) if box == (4.07, 2.4, 4.42, 2.75) else box)
                for layer, box in shapes]
    return {"tie": change}


def test_a_well_tie_just_inside_its_island_ties_it(tmp_path):
    # The island's right edge is at x = 5.09 um.
    cell = liberty.read_cell("tie", CASES, LEF, write_layouts(tmp_path, moved_well_tie(5.09 - 0.355)))
    print(cell.wells)
    assert [well.net for well in cell.wells] == ["VDD", None]


def test_a_well_tie_just_outside_its_island_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no NWell tie in its layout, but its NWell must reach VDD") as failure:
        liberty.read_cell("tie", CASES, LEF, write_layouts(tmp_path, moved_well_tie(5.09 + 0.005)))
    print(failure.value)


def test_a_well_tie_under_psd_is_no_tie(tmp_path):
    def cover(shapes):
        return shapes + [("pSD", (4.0, 2.3, 4.5, 2.85))]
    with pytest.raises(liberty.LibertyError, match="no NWell tie in its layout") as failure:
        liberty.read_cell("tie", CASES, LEF, write_layouts(tmp_path, {"tie": cover}))
    print(failure.value)


def test_a_well_tie_without_a_net_to_reach_fails(tmp_path):
    def tied(shapes):
        return shapes + [("Activ", (0.1, 4.0, 0.3, 4.3))]
    with pytest.raises(liberty.LibertyError, match="give no single net for it: none") as failure:
        liberty.read_cell("fill", CASES, LEF, write_layouts(tmp_path, {"fill": tied}))
    print(failure.value)


def no_ends_folder(folder):
    shutil.copyfile(CASES / "tie_no_ends.spice", folder / "tie.spice")
    return folder


def test_a_netlist_without_ends_fails(gds, tmp_path):
    with pytest.raises(liberty.LibertyError, match="has no .ends") as failure:
        liberty.read_cell("tie", no_ends_folder(tmp_path), LEF, gds)
    print(failure.value)


def test_a_well_pin_on_a_channel_fails(gds, tmp_path):
    (tmp_path / "tap.spice").write_text("* tap with PC on a drain\n.subckt tap PC VDD VSS\n"
                                        "X0 PC VSS VSS VSS sg13_hv_nmos w=0.5u l=0.45u\n.ends tap\n")
    with pytest.raises(liberty.LibertyError, match="well pin PC of tap reaches") as failure:
        liberty.read_cell("tap", tmp_path, LEF, gds)
    print(failure.value)


# read the kit's junction card

def kit_copy(folder, old=None, new=None):
    """The kit's diode models in a kit folder of their own, with one piece of the junction card replaced."""
    models = folder / "ihp-sg13g2" / Path(WELL_MODEL_FILE).parent
    models.mkdir(parents=True)
    text = (ngspice.kit_path() / WELL_MODEL_FILE).read_text()
    if old is not None:
        line = re.search(rf"^\.MODEL {WELL_MODEL} .*$", text, re.MULTILINE)[0]
        assert old in line, f"{old!r} not in the kit's card {line!r}"
        text = text.replace(line, line.replace(old, new, 1))
    (models / Path(WELL_MODEL_FILE).name).write_text(text)
    return folder


def test_the_kit_card_is_read():
    figures = liberty.read_well_model()
    print(figures)
    assert figures["is"] == pytest.approx(1.7e-16)
    assert figures["n"] == 1


@pytest.mark.parametrize("old, new, says", [
    (None, None, "diode models are missing"),
    (f"{WELL_MODEL} D", "dsub_2kv_nomod D", f"no model {WELL_MODEL}"),
    ("is = 1.7E-016", "is = 1.7E-O16", "is: not a SPICE number"),
    ("is = 1.7E-016 ", "", "gives no positive IS"),
    ("is = 1.7E-016", "is = 0", "gives no positive IS"),
    ("tnom = 27", "tnom = 27 level = 3", "of level 3"),
    ("ikf = 10m", "ikf 10m", "garbled card near 'ikf 10m'"),
])
def test_a_missing_or_garbled_junction_card_fails(tmp_path, old, new, says):
    path = kit_copy(tmp_path, old, new) / "ihp-sg13g2" / WELL_MODEL_FILE
    if old is None:
        path.unlink()
    with pytest.raises(liberty.LibertyError, match=re.escape(says)) as failure:
        liberty.read_well_model(path)
    print(failure.value)


def test_a_garbled_kit_card_stops_the_build(tmp_path, gds, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path / "kit", "is = 1.7E-016 ", "")))
    code, out = run_main(tmp_path, CASES, LEF, gds)
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert "gives no positive IS" in error
    assert not out.exists() or not list(out.iterdir())


# the whole command

def garbled_gds(folder):
    (folder / "tie.gds").write_text("not a layout\n")


def renamed_gds(folder):
    layout = db.Layout()
    layout.read(str(folder / "tie.gds"))
    layout.top_cells()[0].name = "nokit_tie"
    layout.write(str(folder / "tie.gds"))


def gds_without_nwell(folder):
    layout = db.Layout()
    layout.read(str(folder / "tie.gds"))
    layout.clear_layer(layout.find_layer(*LAYERS["NWell"]))
    layout.write(str(folder / "tie.gds"))


@pytest.mark.parametrize("netlist, lef, layout, says", [
    (("tie", None), None, None, "netlist of tie is missing"),
    (("tie", "tie_no_ends.spice"), None, None, "has no .ends"),
    (None, ("tie", None), None, "LEF of tie is missing"),
    (None, ("tie", "tie_garbled.lef"), None, "garbled SIZE"),
    (None, ("tie", "tie_no_lo.lef"), None, "LEF pins HI VDD VSS and netlist ports HI LO VDD VSS differ"),
    (("tie", "tie_unknown_model.spice"), None, None, "ngspice exited"),
    (None, None, lambda folder: (folder / "tie.gds").unlink(), "layout of tie is missing"),
    (None, None, garbled_gds, "not readable as GDS"),
    (None, None, renamed_gds, "top cell nokit_tie, expected tie"),
    (None, None, gds_without_nwell, "tie.gds: no NWell"),
])
def test_a_bad_input_stops_the_build_and_writes_nothing(tmp_path, capsys, netlist, lef, layout, says):
    extracted = extracted_copy(tmp_path / "extracted")
    if netlist and netlist[1] is None:
        (extracted / f"{netlist[0]}.spice").unlink()
    elif netlist:
        shutil.copyfile(CASES / netlist[1], extracted / f"{netlist[0]}.spice")
    gds = write_layouts(tmp_path / "gds")
    if layout:
        layout(gds)
    code, out = run_main(tmp_path, extracted, lef_copy(tmp_path / "lef", lef), gds)
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert says in error
    assert not out.exists() or not list(out.iterdir())


def test_a_failed_run_names_its_deck(tmp_path, gds, capsys):
    extracted = extracted_copy(tmp_path / "extracted", ("tie", "tie_unknown_model.spice"))
    code, _ = run_main(tmp_path, extracted, LEF, gds)
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert re.search(r"runs/\w+/tie/deck\.cir", error)


def test_a_failed_build_removes_older_libraries(tmp_path, gds, capsys):
    out = tmp_path / "lib"
    out.mkdir()
    for name in LIBRARIES:
        (out / name).write_text("/* an older build */\n")
    extracted = extracted_copy(tmp_path / "extracted")
    (extracted / "fill.spice").unlink()
    code, _ = run_main(tmp_path, extracted, LEF, gds)
    print(capsys.readouterr().err)
    assert code == 1
    assert not list(out.iterdir())


def test_the_decks_put_each_tied_well_junction_on_its_pin(gds):
    corner = typical()
    for name, line in [("tie", f"DWELL0 0 vdd {WELL_MODEL} area=5.4832 pj=9.64"),
                       ("tap", f"DWELL0 0 pc {WELL_MODEL} area=5.6448 pj=9.72"),
                       ("fill", None)]:
        deck = liberty.leakage_deck(liberty.read_cell(name, CASES, LEF, gds), corner)
        junctions = [text for text in deck.splitlines() if text.startswith("DWELL")]
        print(name, junctions)
        assert junctions == ([line] if line else [])
        assert f".lib cornerDIO.lib dio_{corner.process}" in deck
        assert "option gmin=1e-18" in deck and "option gmin=1e-21" in deck
        if name == "tap":
            assert "Vpc pc 0 3.3" in deck


@pytest.fixture(scope="module")
def built(tmp_path_factory, gds):
    """The libraries from the case netlists and layouts and the committed LEF, built twice."""
    folder = tmp_path_factory.mktemp("liberty")
    texts = []
    for turn in ("first", "second"):
        print(f"building the libraries, {turn} time", flush=True)
        code = liberty.main(["--extracted", str(CASES), "--lef", str(LEF), "--gds", str(gds),
                             "--runs", str(folder / "runs"), "--out", str(folder / "lib"), "--jobs", "2",
                             "--copy-to", str(folder / f"{turn}_views")])
        assert code == 0
        texts.append({name: (folder / "lib" / name).read_text() for name in LIBRARIES})
        for name in LIBRARIES:
            assert (folder / f"{turn}_views" / name).read_text() == texts[-1][name]
    return texts


def test_the_libraries_name_their_command_first(built):
    for name, text in built[0].items():
        first = text.splitlines()[0]
        print(name, first)
        assert first.startswith("/* written by build/venv/bin/python -m edtile.views.liberty --extracted ")
        assert " --gds " in first


def test_the_libraries_hold_the_areas_and_the_tie_functions(built):
    for name, text in built[0].items():
        print(f"checking {name}")
        for cell, area in (("tie", "48.384"), ("tap", "12.9024"), ("fill", "3.2256")):
            assert f"    area : {area} ;" in cell_block(text, cell)
        tie = cell_block(text, "tie")
        assert re.search(r"pin \(HI\) \{\s*direction : output ;\s*function : \"1\" ;", tie)
        assert re.search(r"pin \(LO\) \{\s*direction : output ;\s*function : \"0\" ;", tie)
        assert "pg_type : nwell" in cell_block(text, "tap")


def test_the_libraries_state_their_corner_and_the_pc_bias(built):
    for corner in read_corners().values():
        text = built[0][f"edtile_{corner.name}.lib"]
        print(f"{corner.name}: {corner.vdd:g} V, {corner.temp:g} C")
        assert f"  nom_voltage : {corner.vdd:g} ;" in text
        assert f"  nom_temperature : {corner.temp:g} ;" in text
        assert f"  voltage_map (VDD, {corner.vdd:g}) ;" in text
        assert f"  voltage_map (PC, {corner.vdd:g}) ;" in text
        assert f"PC held at the power clock's peak of {corner.vdd:g} V" in text


def test_the_libraries_state_each_cell_well(built):
    for name, text in built[0].items():
        print(f"checking {name}")
        assert "/* NWell junction 5.4832 um2 on VDD, and 12.0218 um2 of NWell without a tie */" in cell_block(text, "tie")
        assert "/* NWell junction 5.6448 um2 on PC */" in cell_block(text, "tap")
        assert "/* 1.4112 um2 of NWell without a tie, so no junction leakage of its own */" in cell_block(text, "fill")


def test_a_rebuild_gives_the_same_text(built):
    for name in LIBRARIES:
        print(f"{name}: {len(built[0][name])} characters each time")
        assert built[0][name] == built[1][name]


# a second calculation of the leakage

def test_the_kit_card_has_no_reverse_current_that_the_hand_calculation_leaves_out():
    card = kit_card()
    print(card)
    assert card.get("level", "1") == "1"
    assert card.get("tlev", "0") == "0"
    assert not {"jsw", "isw", "isr", "jtun", "jtunsw", "ikr"} & set(card)
    assert float(card["bv"]) > 2 * max(corner.vdd for corner in read_corners().values())


@pytest.mark.parametrize("cell, box", [("tie", (2.11, 1.53, 5.09, 3.37)), ("tap", None)])
def test_the_junction_leakage_agrees_with_a_hand_calculation(built, cell, box):
    # The written figure holds the gmin shunt (gmin V^2, 0.5 % at 25 C) and, for the tie, about
    # 1e-17 W of solver noise from its transistors (0.4 % at 25 C), so the bound is 2 %.
    card = kit_card()
    for corner in read_corners().values():
        hand = hand_watts(card, case_area(cell, box), corner)
        written = leakage_pw(built[0][f"edtile_{corner.name}.lib"], cell) * 1e-12
        print(f"{corner.name} {cell}: written {written:.4g} W, by hand {hand:.4g} W, ratio {written / hand:.4f}")
        assert written / hand == pytest.approx(1, abs=0.02)


def test_the_tie_leaks_about_a_quarter_nanowatt_at_125_c_and_femtowatts_at_25_c(built):
    slow = leakage_pw(built[0]["edtile_slow_3p0V_125C.lib"], "tie")
    typ = leakage_pw(built[0]["edtile_typ_3p3V_25C.lib"], "tie")
    print(f"tie: {slow:g} pW at slow_3p0V_125C, {typ:g} pW at typ_3p3V_25C")
    assert 100 < slow < 1000
    assert 1e-3 < typ < 1e-2


def test_the_fill_leaks_nothing_of_its_own(built):
    for name, text in built[0].items():
        print(name, leakage_pw(text, "fill"))
        assert leakage_pw(text, "fill") == 0


def lone_off_nmos(folder, corner):
    """VDD times the drain current of the kit's HV NMOS at the tie's size, off, in its own deck."""
    deck = "\n".join([
        "* lone off HV NMOS, w 0.5 um, l 0.45 um",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f"VD d 0 {corner.vdd:g}",
        "VG g 0 0",
        "VS s 0 0",
        "VB b 0 0",
        "XN d g s b sg13_hv_nmos w=0.5u l=0.45u",
        ".control",
        "set num_threads=1",
        "op",
        f"let drain_watts = -{corner.vdd:g} * i(vd)",
        "echo \"drain_watts = $&drain_watts\" > figures.txt",
        ".endc",
        ".end",
    ])
    [path] = ngspice.run(folder, deck, outputs=("figures.txt",))
    return ngspice.read_figures(path, ["drain_watts"])["drain_watts"]


def test_the_bench_gives_a_lone_off_transistor_its_leakage(tmp_path, gds):
    corner = typical()
    hand = lone_off_nmos(tmp_path / "lone", corner)
    texts = liberty.build(["leaker"], CASES, CASES, gds, tmp_path / "runs", tmp_path / "lib", 1, corners={corner.name: corner})
    bench = leakage_pw(texts[f"edtile_{corner.name}.lib"], "leaker") * 1e-12
    print(f"off NMOS at {corner.name}: bench {bench:.4g} W, lone operating point {hand:.4g} W, ratio {bench / hand:.4f}")
    assert hand > 100 * FLOOR
    assert bench / hand == pytest.approx(1, abs=0.05)


def test_the_tie_transistors_add_far_less_than_one_off_transistor(built, tmp_path):
    # Both transistors of the tie are on with no voltage across them, so by hand they add nothing to
    # its junction.
    card = kit_card()
    for corner in read_corners().values():
        transistor = lone_off_nmos(tmp_path / corner.name, corner)
        junction = hand_watts(card, case_area("tie", (2.11, 1.53, 5.09, 3.37)), corner)
        written = leakage_pw(built[0][f"edtile_{corner.name}.lib"], "tie") * 1e-12
        print(f"{corner.name}: tie {written:.4g} W, its junction by hand {junction:.4g} W, one off NMOS {transistor:.4g} W")
        assert transistor > 100 * FLOOR
        assert abs(written - junction) < 0.01 * transistor
