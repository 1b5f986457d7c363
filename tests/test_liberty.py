"""Liberty writer tests"""

import re
import shutil
from pathlib import Path

import pytest

from edtile.characterise import ngspice
from edtile.studies.schematic import TYPICAL, read_corners
from edtile.views import liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty"
LEF = ROOT / "views" / "lef"
LIBRARIES = ("edtile_typ_3p3V_25C.lib", "edtile_slow_3p0V_125C.lib")
FLOOR = liberty.FLOOR_WATTS


def tie_cell():
    return liberty.read_cell("tie", CASES, LEF)


def typical():
    return read_corners()[TYPICAL]


def figures(power_default=0.0, power_fine=0.0, hi=3.3, lo=0.0, hi_fine=None, lo_fine=None):
    return {"power_default": power_default, "power_fine": power_fine,
            "level_hi_default": hi, "level_lo_default": lo,
            "level_hi_fine": hi if hi_fine is None else hi_fine, "level_lo_fine": lo if lo_fine is None else lo_fine}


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


def run_main(tmp_path, extracted, lef):
    out = tmp_path / "lib"
    code = liberty.main(["--extracted", str(extracted), "--lef", str(lef), "--runs", str(tmp_path / "runs"),
                         "--out", str(out), "--jobs", "2"])
    return code, out


def cell_block(text, name):
    match = re.search(rf"\n  cell \({name}\) \{{\n(.*?)\n  \}}\n", text, re.S)
    assert match, f"no cell {name}"
    return match[1]


def leakage_pw(text, name):
    return float(re.search(r"cell_leakage_power : (\S+) ;", cell_block(text, name))[1])


# judge the figures of one run

def test_a_tie_at_its_rails_gives_its_functions_and_no_leakage():
    path = CASES / "figures_tie.txt"
    found = liberty.read_leakage([path], tie_cell(), typical())
    print("tie from", path.name, ":", found)
    assert found.watts == 0.0
    assert found.functions == {"HI": "1", "LO": "0"}


@pytest.mark.parametrize("watts, written", [(0.99 * FLOOR, 0.0), (1.01 * FLOOR, 1.01 * FLOOR), (-0.99 * FLOOR, 0.0)])
def test_leakage_at_the_floor(watts, written):
    found = liberty.judge(tie_cell(), typical(), figures(watts, watts), "case")
    print(f"{watts:.4g} W is written as {found.watts:.4g} W")
    assert found.watts == written


def test_power_given_back_just_past_the_floor_fails():
    with pytest.raises(liberty.LibertyError, match="back to its supplies") as failure:
        liberty.judge(tie_cell(), typical(), figures(-1.01 * FLOOR, -1.01 * FLOOR), "case")
    print(failure.value)


@pytest.mark.parametrize("default, fine", [(1e-12, 1.05e-12), (1.05e-12, 1e-12)])
def test_the_greater_of_the_two_gmins_is_taken(default, fine):
    found = liberty.judge(tie_cell(), typical(), figures(default, fine), "case")
    print(f"{default:.4g} and {fine:.4g} W give {found.watts:.4g} W")
    assert found.watts == 1.05e-12


@pytest.mark.parametrize("default, fine", [(1e-12, 1.11e-12), (1.11e-12, 1e-12)])
def test_a_spread_just_inside_the_gmin_bound_passes(default, fine):
    found = liberty.judge(tie_cell(), typical(), figures(default, fine), "case")
    print(f"{default:.4g} and {fine:.4g} W agree")
    assert found.watts == 1.11e-12


@pytest.mark.parametrize("default, fine", [(1e-12, 1.114e-12), (1.114e-12, 1e-12)])
def test_a_spread_just_past_the_gmin_bound_fails(default, fine):
    with pytest.raises(liberty.LibertyError, match="hangs on gmin") as failure:
        liberty.judge(tie_cell(), typical(), figures(default, fine), "case")
    print(failure.value)


@pytest.mark.parametrize("pin, volts, function", [("hi", 0.9 * 3.3 + 1e-3, "1"), ("lo", 0.1 * 3.3 - 1e-3, "0")])
def test_an_output_just_inside_its_rail_is_a_constant(pin, volts, function):
    found = liberty.judge(tie_cell(), typical(), figures(**{pin: volts}), "case")
    print(f"{pin.upper()} at {volts:.4g} V is {found.functions[pin.upper()]}")
    assert found.functions[pin.upper()] == function


@pytest.mark.parametrize("pin, volts", [("hi", 0.9 * 3.3 - 1e-3), ("lo", 0.1 * 3.3 + 1e-3)])
def test_an_output_just_outside_its_rail_fails(pin, volts):
    with pytest.raises(liberty.LibertyError, match="within 10% of neither rail") as failure:
        liberty.judge(tie_cell(), typical(), figures(**{pin: volts}), "case")
    print(failure.value)


@pytest.mark.parametrize("levels", [{"hi": 3.3, "hi_fine": 0.0}, {"hi": 0.0, "hi_fine": 3.3}])
def test_an_output_that_changes_rail_with_gmin_fails(levels):
    with pytest.raises(liberty.LibertyError, match="changes rail") as failure:
        liberty.judge(tie_cell(), typical(), figures(**levels), "case")
    print(failure.value)


def test_a_garbled_figure_fails():
    with pytest.raises(ngspice.SimulationError, match="garbled figure") as failure:
        liberty.read_leakage([CASES / "figures_garbled.txt"], tie_cell(), typical())
    print(failure.value)


def test_a_missing_figure_fails(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("\n".join((CASES / "figures_tie.txt").read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(ngspice.SimulationError, match="no value for level_lo_fine") as failure:
        liberty.read_leakage([path], tie_cell(), typical())
    print(failure.value)


def test_a_figure_that_is_not_finite_fails():
    with pytest.raises(liberty.LibertyError, match="power_fine is nan") as failure:
        liberty.judge(tie_cell(), typical(), figures(0.0, float("nan")), "case")
    print(failure.value)


@pytest.mark.parametrize("value, text", [(0.0, "0"), (1.23456, "1.235"), (120.0, "120"), (2.5e-5, "2.5e-05"), (0.5, "0.5")])
def test_figures_are_rounded_to_four_digits(value, text):
    print(f"{value!r} is written {liberty.number(value)}")
    assert liberty.number(value) == text


# read the netlists and LEF

def test_the_cells_are_read_with_their_pins_and_areas():
    for name, area, supplies, outputs in [("tie", 48.384, ["VDD", "VSS"], ["HI", "LO"]),
                                          ("tap", 12.9024, ["PC", "VDD", "VSS"], []),
                                          ("fill", 3.2256, ["VDD", "VSS"], [])]:
        cell = liberty.read_cell(name, CASES, LEF)
        print(f"{name}: {cell.area:g} um2, supplies {cell.supplies}, outputs {cell.outputs}")
        assert cell.area == pytest.approx(area, abs=1e-9)
        assert [pin.name for pin in cell.supplies] == supplies
        assert [pin.name for pin in cell.outputs] == outputs


def no_ends_folder(folder):
    shutil.copyfile(CASES / "tie_no_ends.spice", folder / "tie.spice")
    return folder


def test_a_netlist_without_ends_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="has no .ends") as failure:
        liberty.read_cell("tie", no_ends_folder(tmp_path), LEF)
    print(failure.value)


def test_a_well_pin_on_a_channel_fails(tmp_path):
    (tmp_path / "tap.spice").write_text("* tap with PC on a drain\n.subckt tap PC VDD VSS\n"
                                        "X0 PC VSS VSS VSS sg13_hv_nmos w=0.5u l=0.45u\n.ends tap\n")
    with pytest.raises(liberty.LibertyError, match="well pin PC of tap reaches") as failure:
        liberty.read_cell("tap", tmp_path, LEF)
    print(failure.value)


# the whole command

@pytest.mark.parametrize("netlist, lef, says", [
    (("tie", None), None, "netlist of tie is missing"),
    (("tie", "tie_no_ends.spice"), None, "has no .ends"),
    (None, ("tie", None), "LEF of tie is missing"),
    (None, ("tie", "tie_garbled.lef"), "garbled SIZE"),
    (None, ("tie", "tie_no_lo.lef"), "LEF pins HI VDD VSS and netlist ports HI LO VDD VSS differ"),
    (("tie", "tie_unknown_model.spice"), None, "ngspice exited"),
])
def test_a_bad_input_stops_the_build_and_writes_nothing(tmp_path, capsys, netlist, lef, says):
    extracted = extracted_copy(tmp_path / "extracted")
    if netlist and netlist[1] is None:
        (extracted / f"{netlist[0]}.spice").unlink()
    elif netlist:
        shutil.copyfile(CASES / netlist[1], extracted / f"{netlist[0]}.spice")
    code, out = run_main(tmp_path, extracted, lef_copy(tmp_path / "lef", lef))
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert says in error
    assert not out.exists() or not list(out.iterdir())


def test_a_failed_run_names_its_deck(tmp_path, capsys):
    extracted = extracted_copy(tmp_path / "extracted", ("tie", "tie_unknown_model.spice"))
    code, _ = run_main(tmp_path, extracted, LEF)
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert re.search(r"runs/\w+/tie/deck\.cir", error)


def test_a_failed_build_removes_older_libraries(tmp_path, capsys):
    out = tmp_path / "lib"
    out.mkdir()
    for name in LIBRARIES:
        (out / name).write_text("/* an older build */\n")
    extracted = extracted_copy(tmp_path / "extracted")
    (extracted / "fill.spice").unlink()
    code, _ = run_main(tmp_path, extracted, LEF)
    print(capsys.readouterr().err)
    assert code == 1
    assert not list(out.iterdir())


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The libraries from the case netlists and the committed LEF, built twice."""
    folder = tmp_path_factory.mktemp("liberty")
    texts = []
    for turn in ("first", "second"):
        print(f"building the libraries, {turn} time", flush=True)
        code = liberty.main(["--extracted", str(CASES), "--lef", str(LEF), "--runs", str(folder / "runs"),
                             "--out", str(folder / "lib"), "--jobs", "2", "--copy-to", str(folder / f"{turn}_views")])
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


def test_the_libraries_hold_the_areas_and_the_tie_functions(built):
    for name, text in built[0].items():
        print(f"checking {name}")
        for cell, area in (("tie", "48.384"), ("tap", "12.9024"), ("fill", "3.2256")):
            assert f"    area : {area} ;" in cell_block(text, cell)
        tie = cell_block(text, "tie")
        assert re.search(r"pin \(HI\) \{\s*direction : output ;\s*function : \"1\" ;", tie)
        assert re.search(r"pin \(LO\) \{\s*direction : output ;\s*function : \"0\" ;", tie)
        assert "pg_type : nwell" in cell_block(text, "tap")


def test_the_libraries_state_their_corner(built):
    for corner in read_corners().values():
        text = built[0][f"edtile_{corner.name}.lib"]
        print(f"{corner.name}: {corner.vdd:g} V, {corner.temp:g} C")
        assert f"  nom_voltage : {corner.vdd:g} ;" in text
        assert f"  nom_temperature : {corner.temp:g} ;" in text
        assert f"  voltage_map (VDD, {corner.vdd:g}) ;" in text
        assert f"  voltage_map (PC, {corner.vdd:g}) ;" in text


def test_a_rebuild_gives_the_same_text(built):
    for name in LIBRARIES:
        print(f"{name}: {len(built[0][name])} characters each time")
        assert built[0][name] == built[1][name]


# a second calculation of the leakage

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


def test_the_bench_gives_a_lone_off_transistor_its_leakage(tmp_path):
    corner = typical()
    hand = lone_off_nmos(tmp_path / "lone", corner)
    texts = liberty.build(["leaker"], CASES, CASES, tmp_path / "runs", tmp_path / "lib", 1, corners={corner.name: corner})
    bench = leakage_pw(texts[f"edtile_{corner.name}.lib"], "leaker") * 1e-12
    print(f"off NMOS at {corner.name}: bench {bench:.4g} W, lone operating point {hand:.4g} W, ratio {bench / hand:.4f}")
    assert hand > 100 * FLOOR
    assert bench / hand == pytest.approx(1, abs=0.05)


def test_the_tie_leaks_far_less_than_one_off_transistor(built, tmp_path):
    # Both transistors of the tie are on with no voltage across them, so by hand it leaks nothing.
    for corner in read_corners().values():
        hand = lone_off_nmos(tmp_path / corner.name, corner)
        written = leakage_pw(built[0][f"edtile_{corner.name}.lib"], "tie") * 1e-12
        print(f"{corner.name}: tie {written:.4g} W, one off NMOS {hand:.4g} W")
        assert hand > 100 * FLOOR
        assert written < 0.01 * hand
