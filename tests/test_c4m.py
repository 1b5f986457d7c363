"""PDKMaster backend tests"""

from pathlib import Path

import klayout.db as db
import pytest

from edtile.layout import c4m, canvas
from edtile.template import DEVICE_WIDTHS, LAYERS, PAL3V3
from layout_shapes import VIA_Y, draw_cases, nm, pin_misses, pins, region, resized

CASES = Path(__file__).parent / "cases"
# the cells whose layouts these tests check; test_c4m_crossing.py and test_c4m_spare.py hold the others
FIRST = ("pfal_buf", "pfal_and2", "tap", "tie", "fill")


def variant(tmp_path, cell, **widths):
    """The test case of cell with some devices' w (um) changed."""
    return resized(CASES / f"c4m_{cell}.spice", tmp_path, **widths)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw_cases(c4m.draw, FIRST, CASES, tmp_path_factory.mktemp("c4m"))


def test_one_top_cell_named_as_the_cell(drawn):
    for (cell, case), (layout, plan) in drawn.items():
        assert [one.name for one in layout.each_cell()] == [cell]
        assert layout.dbu == pytest.approx(0.001)


def test_outline_is_whole_sites(drawn):
    site, height = nm(PAL3V3.site_width), nm(PAL3V3.height)
    for (cell, case), (layout, plan) in drawn.items():
        outline = db.Region(layout.top_cell().shapes(layout.layer(*LAYERS["prBoundary"]))).bbox()
        assert (outline.left, outline.bottom, outline.top) == (0, 0, height)
        assert outline.width() % site == 0 and outline.width() == plan.width, f"{cell} ({case}) is {outline.width()} nm wide"
        oxide = db.Region(layout.top_cell().shapes(layout.layer(*LAYERS["ThickGateOx"]))).bbox()
        assert oxide == outline


def test_pc_pad_on_the_pc_track(drawn):
    for (cell, case), (layout, plan) in drawn.items():
        if "PC" not in plan.ports:
            continue
        pad = pins(layout)["PC"]
        assert pad.center().y == nm(PAL3V3.pc_track), f"{cell} ({case}): PC pad at {pad}"
        assert pad.height() >= 2 * VIA_Y


def test_every_port_has_metal_pin_and_label(drawn):
    for (cell, case), (layout, plan) in drawn.items():
        found = pins(layout)
        assert set(found) == set(plan.ports), f"{cell} ({case}) labels {sorted(found)}"
        metal = db.Region(layout.top_cell().shapes(layout.layer(*LAYERS["Metal1"])))
        for port, box in found.items():
            assert (db.Region(box) - metal).is_empty(), f"{cell} ({case}): pin {port} is not all on Metal1"


def test_each_signal_pin_crosses_a_metal2_track(drawn):
    for (cell, case), (layout, plan) in drawn.items():
        assert not pin_misses(layout, f"{cell} ({case})")


@pytest.mark.parametrize("name", ["dcdb_pfal_buf", "decap", "taps"])
def test_unknown_cell_fails(tmp_path, name):
    with pytest.raises(c4m.C4mError, match=f"not '{name}'"):
        c4m.draw(name, tmp_path)
    assert c4m.main(["--out", str(tmp_path), name]) == 1
    assert not list(tmp_path.glob("*.gds"))


def test_device_outside_the_range_fails(tmp_path):
    with pytest.raises(c4m.C4mError, match=r"XP1 has w = 1.5 um, outside the pmos range of 0.3 to 1.2 um"):
        c4m.draw("pfal_buf", tmp_path, CASES / "c4m_wide_pmos.spice")
    assert not list(tmp_path.glob("*.gds"))


LIMITS = [("XP1", "pmos"), ("XN2", "latch"), ("XF1", "function")]


@pytest.mark.parametrize("device,role", LIMITS)
def test_sizes_just_past_each_limit_fail(tmp_path, device, role):
    low, high = DEVICE_WIDTHS[role]
    for w in (round(low - 0.005, 3), round(high + 0.005, 3)):
        with pytest.raises(c4m.C4mError, match=rf"{device} has w = {w:g} um, outside the {role} range"):
            c4m.plan_for("pfal_buf", variant(tmp_path, "pfal_buf", **{device: w}))


@pytest.mark.parametrize("device,role", LIMITS)
def test_sizes_at_each_limit_are_placed(tmp_path, device, role):
    for w in DEVICE_WIDTHS[role]:
        plan = c4m.plan_for("pfal_buf", variant(tmp_path, "pfal_buf", **{device: w}))
        widths = sum(gate.width for gate, *_ in plan.transistors if gate.device.name == device)
        assert widths == nm(w)


@pytest.mark.parametrize("near,far", [(3.0, 1.0), (1.0, 3.0)])
def test_series_pair_of_unequal_widths_folds_alike(tmp_path, near, far):
    plan = c4m.plan_for("pfal_and2", variant(tmp_path, "pfal_and2", XFA=near, XFB=far))
    for device, w in (("XFA", near), ("XFB", far)):
        gates = [gate for gate, *_ in plan.transistors if gate.device.name == device]
        assert len(gates) == 2 and sum(gate.width for gate in gates) == nm(w)


@pytest.mark.parametrize("one,two", [("XF1", "XF2"), ("XF2", "XF1")])
def test_function_nmos_folds_just_past_one_finger(tmp_path, one, two):
    most = canvas.FINGER_MAX / 1000
    print(f"{one} at {most:g} um, {two} at {most + 0.005:g} um")
    plan = c4m.plan_for("pfal_buf", variant(tmp_path, "pfal_buf", **{one: most, two: round(most + 0.005, 3)}))
    gates = [gate.device.name for gate, *_ in plan.transistors]
    assert gates.count(one) == 1 and gates.count(two) == 2


def test_series_pair_too_unequal_to_fold_fails(tmp_path):
    with pytest.raises(c4m.C4mError, match=r"XFB: w = 0.5 um would fold into fingers under 0.3 um"):
        c4m.plan_for("pfal_and2", variant(tmp_path, "pfal_and2", XFA=3.0, XFB=0.5))


@pytest.mark.parametrize("p1,p2", [(0.3, 1.2), (1.2, 0.3)])
def test_shared_column_takes_the_shorter_gate(tmp_path, p1, p2):
    plan = c4m.plan_for("pfal_buf", variant(tmp_path, "pfal_buf", XP1=p1, XP2=p2))
    strips = [box for net, kind, box in plan.actives if net == "PC" and kind == "p" and box[2] - box[0] == canvas.STRIP]
    assert len(strips) == 1 and strips[0][3] - strips[0][1] == nm(min(p1, p2))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(c4m.C4mError, match="does not exist"):
        c4m.plan_for("pfal_buf", tmp_path / "pfal_buf.spice")


def test_garbled_schematics_fail(tmp_path):
    text = (CASES / "c4m_pfal_buf.spice").read_text()
    path = tmp_path / "pfal_buf.spice"
    path.write_text(text.replace("XP1 Y Y_N PC PC", "XP1 Y Y_N PC VDD"))
    with pytest.raises(c4m.C4mError, match="XP1 has its bulk on VDD, not PC"):
        c4m.plan_for("pfal_buf", path)
    path.write_text(text.replace("w=1.5u l=0.45u\nXF2", "w=wide l=0.45u\nXF2"))
    with pytest.raises(c4m.C4mError, match="'wide' is not a number"):
        c4m.plan_for("pfal_buf", path)
    path.write_text(text.replace("XF2 PC A_N Y_N", "XF2 PC A_N Y"))
    with pytest.raises(c4m.C4mError, match="function network to Y"):
        c4m.plan_for("pfal_buf", path)


# physical and static cells

def test_physical_cell_widths(drawn):
    most = {"tap": 4, "tie": 15, "fill": 1}
    for (cell, case), (layout, plan) in drawn.items():
        if cell in most:
            print(f"{cell} ({case}) is {plan.sites} sites wide")
            assert plan.sites <= most[cell], f"{cell} ({case}) is {plan.sites} sites wide"
    assert drawn["fill", "built"][1].sites == 1


def test_every_cell_has_rails_band_and_oxide(drawn):
    height, half = nm(PAL3V3.height), nm(PAL3V3.rail_width) // 2
    for (cell, case), (layout, plan) in drawn.items():
        found = pins(layout)
        assert found["VSS"] == db.Box(0, -half, plan.width, half), f"{cell} ({case}) VSS rail at {found['VSS']}"
        assert found["VDD"] == db.Box(0, height - half, plan.width, height + half), f"{cell} ({case}) VDD rail at {found['VDD']}"
        band = db.Region(db.Box(0, height - nm(PAL3V3.tie_band), plan.width, height))
        assert (band - region(layout, "NWell")).is_empty(), f"{cell} ({case}) lacks NWell along its VDD edge"


def test_fill_holds_nothing_else(drawn):
    layout, plan = drawn["fill", "built"]
    for layer in ("Activ", "GatPoly", "Cont", "pSD"):
        assert region(layout, layer).is_empty(), f"fill has {layer}"
    band = db.Region(db.Box(0, nm(PAL3V3.nwell_bottom), plan.width, nm(PAL3V3.height)))
    assert (region(layout, "NWell") ^ band).is_empty(), "fill's NWell is not the row's band"


def test_tap_ties_the_well_under_its_pc_pad_and_the_substrate_under_vss(drawn):
    for case in ("built", "case"):
        layout, plan = drawn["tap", case]
        activ, cont, well, psd = (region(layout, layer) for layer in ("Activ", "Cont", "NWell", "pSD"))
        metal = region(layout, "Metal1")
        pad, vss = pins(layout)["PC"], pins(layout)["VSS"]
        ntap = activ & db.Region(db.Box(0, nm(PAL3V3.nwell_bottom), plan.width, nm(PAL3V3.height)))
        ptap = activ - ntap
        assert ntap.count() == 1 and ptap.count() == 1
        assert (ntap - well).is_empty(), "the NWell tie lies outside the well"
        assert (ntap & psd).is_empty() and (ptap - psd).is_empty()
        assert (cont & ntap).count() >= 2 and ((cont & ntap) - db.Region(pad)).is_empty()
        assert (cont & ptap).count() >= 2 and ((cont & ptap) - metal.interacting(db.Region(vss))).is_empty()
        print(f"tap ({case}): {(cont & ntap).count()} contacts under the PC pad, {(cont & ptap).count()} on VSS")


def test_tie_has_one_vdd_island_a_pc_band_and_side_strips(drawn):
    strip = nm(PAL3V3.edge_well)
    height, bottom = nm(PAL3V3.height), nm(PAL3V3.nwell_bottom)
    for case in ("built", "case"):
        layout, plan = drawn["tie", case]
        well = region(layout, "NWell")
        pc = well.interacting(db.Region(db.Box(0, height - 10, plan.width, height)))
        islands = well - pc
        assert islands.count() == 1, f"tie ({case}) has {islands.count()} VDD islands"
        (island,) = list(islands.each())
        print(f"tie ({case}): island {island.bbox()}")
        for box in (db.Box(0, bottom, strip, height), db.Box(plan.width - strip, bottom, plan.width, height)):
            assert (db.Region(box) - pc).is_empty(), f"tie ({case}) lacks the {strip} nm side strip {box}"
        inner = pc & db.Region(db.Box(strip, 0, plan.width - strip, height))
        assert inner.bbox().bottom == height - nm(PAL3V3.tie_band), f"tie ({case}): PC band down to {inner.bbox().bottom} nm"

        # the PMOS sits in the island, the NMOS outside every well
        gates = region(layout, "GatPoly") & region(layout, "Activ")
        assert (gates - well).count() == 1 and (gates & islands).count() == 1


def tie_variant(tmp_path, **widths):
    return c4m.plan_for("tie", variant(tmp_path, "tie", **widths))


def test_tie_sizes_come_from_the_schematic(tmp_path):
    plan = c4m.plan_for("tie", CASES / "c4m_tie.spice")
    widths = {gate.device.name: gate.width for gate, *_ in plan.transistors}
    assert widths == {"XP": 800, "XN": 700}


@pytest.mark.parametrize("pmos,lower", [(0.3, "tie"), (0.6, "pmos")])
def test_tie_island_bottom_follows_the_lower_of_pmos_and_well_tie(tmp_path, pmos, lower):
    plan = tie_variant(tmp_path, XP=pmos)
    island = next(box for net, box in plan.wells if net == "VDD")
    p_bottom = next(gate.bottom for gate, kind, *_ in plan.transistors if kind == "p")
    ntap = next(box for net, kind, box in plan.actives if kind == "ntap")
    assert island[1] == min(p_bottom, ntap[1]) - nm(0.62)
    assert (p_bottom < ntap[1]) == (lower == "pmos")


def test_tie_pmos_past_its_limit_fails(tmp_path):
    tie_variant(tmp_path, XP=1.23)
    with pytest.raises(c4m.C4mError, match="within NW.b1 of the island of a tie mirrored across VSS"):
        tie_variant(tmp_path, XP=1.235)


def test_tie_nmos_past_its_limit_fails(tmp_path):
    tie_variant(tmp_path, XN=1.84)
    with pytest.raises(c4m.C4mError, match="leaves no room for the HI wire"):
        tie_variant(tmp_path, XN=1.845)


@pytest.mark.parametrize("nmos", [0.3, 1.5])
def test_tie_hi_wire_keeps_off_the_vbias_track_and_above_the_nmos(tmp_path, nmos):
    plan = tie_variant(tmp_path, XN=nmos)
    hi = plan.pins["HI"]
    n_top = next(gate.top for gate, kind, *_ in plan.transistors if kind == "n")
    assert (hi[1] + hi[3]) // 2 - nm(PAL3V3.vbias_track) >= nm(PAL3V3.track_pitch)
    assert hi[1] > n_top


def test_tie_narrow_device_fails(tmp_path):
    with pytest.raises(c4m.C4mError, match=r"XN has w = 0.295 um, under 0.3 um"):
        tie_variant(tmp_path, XN=0.295)


def test_garbled_tie_schematics_fail(tmp_path):
    text = (CASES / "c4m_tie.spice").read_text()
    path = tmp_path / "tie.spice"
    path.write_text(text.replace("XP HI LO VDD VDD", "XP HI LO VDD PC"))
    with pytest.raises(c4m.C4mError, match="needs a PMOS from HI to VDD with gate LO and bulk VDD"):
        c4m.plan_for("tie", path)
    path.write_text(text.replace("w=0.7u l=0.45u", "w=0.7u l=0.5u"))
    with pytest.raises(c4m.C4mError, match="XN has l = 0.5 um"):
        c4m.plan_for("tie", path)
    path.write_text(text.replace("XN LO HI VSS VSS sg13_hv_nmos w=0.7u l=0.45u\n", ""))
    with pytest.raises(c4m.C4mError, match="should hold 2 devices, not 1"):
        c4m.plan_for("tie", path)
    path.write_text(text.replace(".subckt tie HI LO VDD VSS", ".subckt tie HI VDD VSS"))
    with pytest.raises(c4m.C4mError, match="has ports HI VDD VSS"):
        c4m.plan_for("tie", path)


def test_physical_cell_with_a_device_fails(tmp_path):
    path = tmp_path / "tap.spice"
    path.write_text("* tap with a stray device\n.subckt tap PC VDD VSS\nXN PC VSS VSS VSS sg13_hv_nmos w=0.5u l=0.45u\n.ends tap\n")
    with pytest.raises(c4m.C4mError, match="tap should hold 0 devices, not 1"):
        c4m.plan_for("tap", path)
