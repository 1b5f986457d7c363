"""PFAL cells whose inputs cross the latch"""

from pathlib import Path

import klayout.db as db
import pytest

from edtile import schematic
from edtile.layout import c4m, canvas, pfal
from edtile.template import DEVICE_WIDTHS, LAYERS, PAL3V3
from layout_shapes import SUPPLIES, draw_cases, nm, pin_misses, pins, region, resized

CASES = Path(__file__).parent / "cases"
CELLS = ("pfal_xor2", "pfal_mux2")
CROSSING = {"pfal_xor2": ["A", "A_N", "B", "B_N"], "pfal_mux2": ["S", "S_N"]}
FUNCTION = [f"XF{k}" for k in range(1, 9)]


def variant(tmp_path, cell, **widths):
    """The committed schematic of cell with some devices' w (um) changed."""
    return resized(c4m.SPICE / f"{cell}.spice", tmp_path, **widths)


def labels(layout):
    """{label: point} of the top cell's Metal1 labels."""
    top = layout.top_cell()
    return {shape.text.string: db.Point(shape.text.x, shape.text.y)
            for shape in top.shapes(layout.layer(*LAYERS["Metal1.text"])).each() if shape.is_text()}


def walk(layout, point):
    """(Metal1, poly) joined to the Metal1 under point through contacts on poly; contacts on Activ end the walk."""
    metal, poly, cut, activ = (region(layout, layer) for layer in ("Metal1", "GatPoly", "Cont", "Activ"))
    on_poly = cut - cut.interacting(activ)
    found_metal = metal.interacting(db.Region(db.Box(point, point).enlarged(1)))
    found_poly = db.Region()
    size = -1
    while size != found_metal.area() + found_poly.area():
        size = found_metal.area() + found_poly.area()
        joints = on_poly.interacting(found_metal) + on_poly.interacting(found_poly)
        found_poly = poly.interacting(joints)
        found_metal = metal.interacting(joints) + found_metal
        found_metal.merge()
    return found_metal, found_poly


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw_cases(c4m.draw, CELLS, CASES, tmp_path_factory.mktemp("crossing"))


def test_one_top_cell_of_whole_sites(drawn):
    site, height = nm(PAL3V3.site_width), nm(PAL3V3.height)
    for (cell, case), (layout, plan) in drawn.items():
        assert [one.name for one in layout.each_cell()] == [cell]
        outline = region(layout, "prBoundary").bbox()
        assert (outline.left, outline.bottom, outline.top) == (0, 0, height)
        assert outline.width() % site == 0 and outline.width() == plan.width, f"{cell} ({case}) is {outline.width()} nm wide"
        assert len(plan.transistors) == 12


def test_every_port_has_metal_pin_and_label(drawn):
    for (cell, case), (layout, plan) in drawn.items():
        found = pins(layout)
        assert set(found) == set(plan.ports), f"{cell} ({case}) labels {sorted(found)}"
        metal = region(layout, "Metal1")
        for port, box in found.items():
            assert (db.Region(box) - metal).is_empty(), f"{cell} ({case}): pin {port} is not all on Metal1"


def test_each_signal_pin_crosses_a_metal2_track(drawn):
    for (cell, case), (layout, plan) in drawn.items():
        assert not pin_misses(layout, f"{cell} ({case})")


def test_each_input_reaches_exactly_its_gates_and_crossers_span_the_latch(drawn):
    for (cell, case), (layout, plan) in drawn.items():
        activ = region(layout, "Activ")
        points = labels(layout)
        latch = [x for gate, kind, x, y in plan.transistors if gate.device.name in ("XN1", "XN2")]
        for port in plan.ports:
            if port in SUPPLIES or port in ("Y", "Y_N"):
                continue
            metal, poly = walk(layout, points[port])
            gates = poly & activ
            expected = [(x, y) for gate, kind, x, y in plan.transistors if gate.net == port]
            for x, y in expected:
                assert gates.interacting(db.Region(db.Box(int(x) - 1, int(y) - 1, int(x) + 1, int(y) + 1))).count() == 1, \
                    f"{cell} ({case}): {port} does not reach its gate at ({x}, {y})"
            assert gates.count() == len(expected), f"{cell} ({case}): {port} reaches {gates.count()} gates, not {len(expected)}"
            others = [text for text, point in points.items() if text != port and metal.interacting(
                db.Region(db.Box(point, point).enlarged(1))).count()]
            assert not others, f"{cell} ({case}): {port} shares its Metal1 with {others}"
            xs = [x for x, y in expected]
            spans = min(xs) < min(latch) and max(latch) < max(xs)
            assert spans == (port in CROSSING[cell]), f"{cell} ({case}): {port} spans the latch: {spans}"
            print(f"{cell} ({case}): {port} joins {len(expected)} gates from x = {min(xs) / 1000:g} to {max(xs) / 1000:g} um")


def test_pmos_drain_contacts_stay_below_the_pc_pad(drawn):
    for (cell, case), (layout, plan) in drawn.items():
        pad = plan.pins["PC"]
        for net, kind, x, y, rows, columns in plan.contacts:
            if kind == "p" and net in ("Y", "Y_N"):
                top = y + (canvas.CUT + (rows - 1) * canvas.PITCH) // 2 + canvas.RULES_NM["M1.c1"]
                assert top + canvas.RULES_NM["M1.b"] <= pad[1], f"{cell} ({case}): {net} drain contacts reach y = {top} nm"


def test_cells_without_crossings_take_no_band():
    for cell in ("pfal_buf", "pfal_and2"):
        one = pfal.Cell(cell, schematic.read(c4m.SPICE / f"{cell}.spice", cell))
        assert one.crossing == [] and one.jumpers == [] and one.p_bottom == canvas.P_BOTTOM


# limits of the widths

@pytest.fixture
def wide_range(monkeypatch):
    """Ranges past what the row holds, so that the template's own limits show."""
    monkeypatch.setitem(DEVICE_WIDTHS, "pmos", (0.3, 2.0))
    monkeypatch.setitem(DEVICE_WIDTHS, "latch", (0.3, 2.0))


def widths(devices, w):
    return {device: w for device in devices}


def placed(tmp_path, cell, sizes):
    plan = c4m.plan_for(cell, variant(tmp_path, cell, **sizes))
    print(f"{cell} with {sizes} is placed in {plan.sites} sites")
    return plan


@pytest.mark.parametrize("cell", CELLS)
def test_pmos_at_the_range_limit_is_placed_and_just_past_fails(tmp_path, cell):
    high = DEVICE_WIDTHS["pmos"][1]
    placed(tmp_path, cell, widths(["XP1", "XP2"], high))
    with pytest.raises(c4m.C4mError, match=rf"XP1 has w = {high + 0.005:g} um, outside the pmos range"):
        c4m.plan_for(cell, variant(tmp_path, cell, **widths(["XP1", "XP2"], round(high + 0.005, 3))))


TEMPLATE_LIMITS = [
    # the PMOS under the top of the PMOS band, above the raised PMOS of pfal_xor2
    ("pfal_xor2", ["XP1", "XP2"], 1.255, r"the PMOS rise above y = 6.1 um \(from y = 4.845 um they hold at most w = 1.255 um\)"),
    ("pfal_mux2", ["XP1", "XP2"], 1.7, r"the PMOS rise above y = 6.1 um \(from y = 4.4 um they hold at most w = 1.7 um\)"),
    # NMOS that lift the band until the PMOS drain contacts would meet the PC pad
    ("pfal_xor2", ["XN1", "XN2"], 0.51, r"the 4 crossing wires need the PMOS at y = 4.86 um, and their drain contacts stay below the PC pad only up to y = 4.855 um"),
    ("pfal_xor2", FUNCTION, 1.005, r"the 4 crossing wires need the PMOS at y = 4.86 um"),
    ("pfal_mux2", ["XN1", "XN2"], 1.415, r"the 2 crossing wires need the PMOS at y = 4.86 um"),
    ("pfal_mux2", FUNCTION, 1.415, r"the 2 crossing wires need the PMOS at y = 4.86 um"),
]


@pytest.mark.parametrize("cell,devices,limit,message", TEMPLATE_LIMITS)
def test_template_limit_is_placed_and_just_past_fails(tmp_path, wide_range, cell, devices, limit, message):
    placed(tmp_path, cell, widths(devices, limit))
    with pytest.raises(c4m.C4mError, match=message):
        c4m.plan_for(cell, variant(tmp_path, cell, **widths(devices, round(limit + 0.005, 3))))


@pytest.mark.parametrize("first,second", [("XP1", "XP2"), ("XP2", "XP1"), ("XN1", "XN2"), ("XN2", "XN1")])
def test_the_wider_of_unequal_latch_devices_sets_the_limit(tmp_path, wide_range, first, second):
    limit = {"P": 1.255, "N": 0.51}[first[1]]
    placed(tmp_path, "pfal_xor2", {first: limit, second: 0.3})
    with pytest.raises(c4m.C4mError, match="the PMOS rise above|the 4 crossing wires need"):
        c4m.plan_for("pfal_xor2", variant(tmp_path, "pfal_xor2", **{first: round(limit + 0.005, 3), second: 0.3}))


# The jumper's lower contact in the PC column next to the latch follows the device beside it, so the devices on PC
# lift the band more than those on the output.
@pytest.mark.parametrize("wide,narrow,limit", [(["XF1", "XF3", "XF5", "XF7"], ["XF2", "XF4", "XF6", "XF8"], 1.005),
                                               (["XF2", "XF4", "XF6", "XF8"], ["XF1", "XF3", "XF5", "XF7"], 1.435)])
def test_unequal_function_devices_have_their_own_limits(tmp_path, wide, narrow, limit):
    placed(tmp_path, "pfal_xor2", {**widths(wide, limit), **widths(narrow, 0.5)})
    with pytest.raises(c4m.C4mError, match="the 4 crossing wires need"):
        c4m.plan_for("pfal_xor2", variant(tmp_path, "pfal_xor2", **widths(wide, round(limit + 0.005, 3)), **widths(narrow, 0.5)))


def test_device_of_a_pair_past_one_finger_fails(tmp_path):
    with pytest.raises(c4m.C4mError, match=r"XF1: w = 2.075 um needs 2 fingers, and two series pairs in parallel are drawn "
                                           r"with one finger a device \(w up to 2.07 um\)"):
        c4m.plan_for("pfal_mux2", variant(tmp_path, "pfal_mux2", XF1=2.075))


# garbled networks

def garbled(tmp_path, cell, old, new):
    text = (c4m.SPICE / f"{cell}.spice").read_text()
    assert old in text
    path = tmp_path / f"{cell}.spice"
    path.write_text(text.replace(old, new))
    return path


def test_inner_net_on_the_other_output_fails(tmp_path):
    path = garbled(tmp_path, "pfal_xor2", "XF6 n3 B Y_N", "XF6 n1 B Y_N")
    with pytest.raises(c4m.C4mError, match=r"the function network to Y is none of .* or two series pairs in parallel "
                                           r"\(XF2, XF4, XF1, XF3, XF6\)"):
        c4m.plan_for("pfal_xor2", path)


def test_three_series_pairs_fail(tmp_path):
    path = garbled(tmp_path, "pfal_xor2", ".ends pfal_xor2", "XF9 PC A n5 VSS sg13_hv_nmos w=0.5u l=0.45u\n"
                                                              "XF10 n5 B Y VSS sg13_hv_nmos w=0.5u l=0.45u\n.ends pfal_xor2")
    with pytest.raises(c4m.C4mError, match=r"the function network to Y is none of .*\(XF2, XF4, XF10, XF1, XF3, XF9\)"):
        c4m.plan_for("pfal_xor2", path)


def test_pair_that_skips_pc_fails(tmp_path):
    path = garbled(tmp_path, "pfal_mux2", "XF3 PC S_N n2", "XF3 n1 S_N n2")
    with pytest.raises(c4m.C4mError, match="the function network to Y is none of"):
        c4m.plan_for("pfal_mux2", path)


def test_gate_line_to_the_band_across_a_bar_fails(tmp_path):
    # the far device of a folded series pair crosses to the other island, and its lines would meet the near bar
    text = (CASES / "c4m_pfal_and2.spice").read_text().replace("w=1.5u", "w=3.0u").replace("XFAN PC A_N Y_N", "XFAN PC B Y_N")
    path = tmp_path / "pfal_and2.spice"
    path.write_text(text)
    with pytest.raises(c4m.C4mError, match=r"the poly of A at .* comes within Gat.b of the poly of B"):
        c4m.plan_for("pfal_and2", path)
