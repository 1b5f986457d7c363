"""Spare PFAL gate tests"""

from pathlib import Path

import klayout.db as db
import pytest

from edtile.layout import c4m, spare
from edtile.template import PAL3V3
from layout_shapes import VIA_Y, draw_cases, nm, pin_misses, pins, region, resized

CASES = Path(__file__).parent / "cases"
CELL = "spare_pfal_and2"
WELL_SPACE = 1800  # NW.b1, between wells on different clocks
MOST_PMOS = 0.94  # um, the widest PMOS whose island keeps NW.b1 below the row's band


def variant(tmp_path, **widths):
    """The test case with some devices' w (um) changed."""
    return resized(CASES / f"c4m_{CELL}.spice", tmp_path, **widths)


def wells(layout):
    """(island, row) NWell regions: the wells joined to the PC pin through an n+ tie, and the others."""
    well, activ, psd, cont = (region(layout, layer) for layer in ("NWell", "Activ", "pSD", "Cont"))
    pc_metal = region(layout, "Metal1").interacting(db.Region(pins(layout)["PC"]))
    ntap = (activ & well) - psd
    tied = ntap.interacting(cont & pc_metal)
    island = well.interacting(tied)
    return island, well - island


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    cases = draw_cases(c4m.draw, [CELL], CASES, tmp_path_factory.mktemp("spare"))
    return {case: found for (cell, case), found in cases.items()}


def test_outline_is_whole_sites(drawn):
    site, height = nm(PAL3V3.site_width), nm(PAL3V3.height)
    for case, (layout, plan) in drawn.items():
        assert [one.name for one in layout.each_cell()] == [CELL]
        outline = region(layout, "prBoundary").bbox()
        assert (outline.left, outline.bottom, outline.top) == (0, 0, height)
        assert outline.width() % site == 0 and outline.width() == plan.width, f"{case}: {outline.width()} nm wide"
        assert region(layout, "ThickGateOx").bbox() == outline
        print(f"{case}: {plan.sites} sites, {outline.width() * height / 1e6:g} um2")


def test_every_port_has_metal_pin_and_label(drawn):
    for case, (layout, plan) in drawn.items():
        found = pins(layout)
        assert set(found) == set(plan.ports) == set(spare.PORTS), f"{case} labels {sorted(found)}"
        metal = region(layout, "Metal1")
        for port, box in found.items():
            assert (db.Region(box) - metal).is_empty(), f"{case}: pin {port} is not all on Metal1"


def test_each_signal_pin_crosses_a_metal2_track(drawn):
    for case, (layout, plan) in drawn.items():
        assert not pin_misses(layout, case)


def test_pc_pad_on_the_pc_track(drawn):
    for case, (layout, plan) in drawn.items():
        pad = pins(layout)["PC"]
        assert pad.center().y == nm(PAL3V3.pc_track), f"{case}: PC pad at {pad}"
        assert pad.height() >= 2 * VIA_Y


def test_one_island_on_pc_keeps_nw_b1_from_every_other_well(drawn):
    for case, (layout, plan) in drawn.items():
        island, row = wells(layout)
        assert island.count() == 1, f"{case}: {island.count()} NWell regions are tied to the PC pin"
        assert not row.is_empty(), f"{case}: no row well besides the island"
        box = island.bbox()
        gap = min(pair.distance() for pair in island.separation_check(row, plan.width).each())
        print(f"{case}: island {box}, {island.area() / 1e6:g} um2, {gap} nm from the row's well, "
              f"{box.left} and {plan.width - box.right} nm from the side edges, {box.bottom} nm above VSS")
        assert island.separation_check(row, WELL_SPACE).is_empty(), f"{case}: the island comes within NW.b1 of the row's well"

        # a neighbour's well may reach the side edges, and the flipped row's island lies as far below VSS as this above
        assert box.left >= WELL_SPACE and plan.width - box.right >= WELL_SPACE, f"{case}: island {box} near a side edge"
        assert nm(PAL3V3.height) - box.top >= WELL_SPACE, f"{case}: island {box} near the VDD edge"
        assert box.bottom >= WELL_SPACE // 2, f"{case}: island {box} near the VSS edge"


def test_pmos_sit_in_the_island(drawn):
    for case, (layout, plan) in drawn.items():
        island, row = wells(layout)
        gates = region(layout, "GatPoly") & region(layout, "Activ")
        pmos = gates & region(layout, "pSD")
        assert pmos.count() == 2 and (pmos - island).is_empty(), f"{case}: PMOS outside the island"
        assert (gates & row).is_empty(), f"{case}: a gate in the row's well"


def test_row_band_and_side_strips_join_no_port(drawn):
    height, bottom = nm(PAL3V3.height), nm(PAL3V3.nwell_bottom)
    band, strip = nm(PAL3V3.tie_band), nm(PAL3V3.edge_well)
    for case, (layout, plan) in drawn.items():
        island, row = wells(layout)
        for box in (db.Box(0, height - band, plan.width, height), db.Box(0, bottom, strip, height),
                    db.Box(plan.width - strip, bottom, plan.width, height)):
            assert (db.Region(box) - row).is_empty(), f"{case} lacks the row well {box}"
        assert (region(layout, "Activ") & row).is_empty(), f"{case}: Activ in the row's well"


@pytest.mark.parametrize("p1,p2", [(MOST_PMOS, 0.3), (0.3, MOST_PMOS)])
def test_pmos_at_the_island_limit_are_placed(tmp_path, p1, p2):
    plan = c4m.plan_for(CELL, variant(tmp_path, XP1=p1, XP2=p2))
    widths = {gate.device.name: gate.width for gate, kind, *_ in plan.transistors if kind == "p"}
    island = next(box for net, box in plan.wells if net == "PC")
    print(f"XP1 {p1} um, XP2 {p2} um: island {island} nm")
    assert widths == {"XP1": nm(p1), "XP2": nm(p2)}
    assert island[3] == nm(PAL3V3.height - PAL3V3.tie_band) - WELL_SPACE


@pytest.mark.parametrize("p1,p2", [(MOST_PMOS + 0.005, 0.3), (0.3, MOST_PMOS + 0.005)])
def test_pmos_just_past_the_island_limit_fail(tmp_path, p1, p2):
    wide = max(p1, p2)
    with pytest.raises(c4m.C4mError, match=rf"a PMOS of w = {wide:g} um lifts its NWell island above y = 3.37 um, "
                                           rf"within NW.b1 of the row's band \(the most is {MOST_PMOS:g} um\)"):
        c4m.plan_for(CELL, variant(tmp_path, XP1=p1, XP2=p2))


@pytest.mark.parametrize("widths", [{"XN1": 0.3, "XN2": 0.3}, {"XN1": 1.0, "XN2": 1.0},
                                    {"XFA": 3.0, "XFB": 3.0, "XFAN": 3.0, "XFBN": 3.0}])
def test_nmos_at_their_range_ends_are_placed(tmp_path, widths):
    plan = c4m.plan_for(CELL, variant(tmp_path, **widths))
    island = next(box for net, box in plan.wells if net == "PC")
    print(f"{widths}: {plan.sites} sites, island {island} nm")
    for device, w in widths.items():
        assert sum(gate.width for gate, *_ in plan.transistors if gate.device.name == device) == nm(w)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(c4m.C4mError, match="does not exist"):
        c4m.plan_for(CELL, tmp_path / f"{CELL}.spice")


def test_garbled_schematics_fail(tmp_path):
    text = (CASES / f"c4m_{CELL}.spice").read_text()
    path = tmp_path / f"{CELL}.spice"
    path.write_text(text.replace("XP2 Y_N Y PC PC", "XP2 Y_N Y PC VDD"))
    with pytest.raises(c4m.C4mError, match="XP2 has its bulk on VDD, not PC"):
        c4m.plan_for(CELL, path)
    path.write_text(text.replace("PC Y Y_N VDD VSS", "PC Y Y_N VDD VSS VBIAS"))
    with pytest.raises(c4m.C4mError, match="has ports A A_N B B_N PC Y Y_N VDD VSS VBIAS, not"):
        c4m.plan_for(CELL, path)
    path.write_text(text.replace("A A_N B B_N PC Y", "A A_N B B_N Y"))
    with pytest.raises(c4m.C4mError, match="has ports A A_N B B_N Y Y_N VDD VSS, not"):
        c4m.plan_for(CELL, path)
    path.write_text(text.replace("XFBN PC B_N Y_N", "XFBN PC B_N Y"))
    with pytest.raises(c4m.C4mError, match="function network to Y"):
        c4m.plan_for(CELL, path)
