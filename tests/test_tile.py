"""Tiler tests"""

import os
import re
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from edtile.template import LAYERS, PAL3V3
from edtile.tile import tiler
from edtile.tile.__main__ import main as tile_main
from edtile.tile.lef import LefError, read_macros
from edtile.tile.verilog import VerilogError, read_module

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "tile"
LEFS = [ROOT / "views" / "lef" / f"{cell}.lef" for cell in ("pfal_buf", "pfal_and2", "tap", "tie", "fill")]
SITE_LEF = ROOT / "views" / "lef" / "pal3v3_site.lef"
CHAIN_LEFS = [*LEFS, *(ROOT / "views" / "lef" / f"{cell}.lef" for cell in ("pfal_xor2", "pfal_mux2", "spare_pfal_and2"))]
CHAIN = ROOT / "macro" / "pal_chain4.v"
DOUBLE_PIN = Path(__file__).parent / "cases" / "chain4" / "double_pin.v"
HEIGHT = tiler.nm(PAL3V3.height)
RAIL = tiler.nm(PAL3V3.rail_width)

# PC wiring of a block in nm, with joins at x = 0.96 (k + 1) um for PCk
STRAP_WIDTH = 300
JOIN_WIDTH = 300
JOIN_PITCH = 960
PATCH = (210, 720)


@pytest.fixture(scope="module")
def macros():
    return read_macros(LEFS)


@pytest.fixture(scope="module")
def chain_macros():
    return read_macros(CHAIN_LEFS)


@pytest.fixture(scope="module")
def chain(chain_macros):
    return tiler.plan(read_module(CHAIN), chain_macros)


@pytest.fixture(scope="module")
def chain_block(chain, tmp_path_factory):
    path = tmp_path_factory.mktemp("chain") / "placed.def"
    tiler.write_def(chain, path)
    print(f"reading {path} with KLayout")
    return read_block(path)


def module_text(instances, ports="A, A_N, PC0, VDD, VSS", declarations=""):
    body = "\n".join(instances)
    return (f"module demo ({ports});\n  input A, A_N, PC0;\n  inout VDD, VSS;\n{declarations}{body}\nendmodule\n")


def write_module(folder, text):
    path = folder / "demo.v"
    path.write_text(text)
    return read_module(path)


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "ihp-sg13g2" / relative
    assert path.is_file(), f"kit file {path} is missing"
    return str(path)


def read_block(path):
    """A placed DEF as KLayout reads it, with the kit's tech LEF and layer map and the cells' LEF geometry."""
    config = db.LEFDEFReaderConfiguration()
    config.map_file = kit_file("libs.tech/klayout/tech/sg13g2.map")
    config.lef_files = [kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"), str(SITE_LEF), *map(str, CHAIN_LEFS)]
    config.macro_resolution_mode = 1
    config.instance_property_name = "name"
    config.net_property_name = "net"
    config.pin_property_name = "pin"
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(path), options)
    assert round(layout.dbu * tiler.UNITS, 9) == 1, f"{path} reads at {layout.dbu} um a unit"
    return layout


def block_rows(layout):
    """Rows of placed cells from south to north, each as its outline, the y of its PC track and its instances."""
    top = layout.top_cell()
    boundary = layout.layer(*LAYERS["prBoundary"])
    rows = {}
    for instance in top.each_inst():
        if instance.cell.name.startswith("VIA_"):
            continue
        box = instance.cell.bbox_per_layer(boundary)
        assert not box.empty(), f"{instance.cell.name} has no outline"
        box = box.transformed(instance.trans)
        track = instance.trans * db.Point(0, tiler.nm(PAL3V3.pc_track))
        rows.setdefault(box.bottom, []).append((instance, box, track.y))
    result = []
    for bottom in sorted(rows):
        cells = rows[bottom]
        tracks = {y for _, _, y in cells}
        assert len(tracks) == 1, f"the cells of the row at y = {bottom} put the PC track at {sorted(tracks)}"
        outline = db.Box(min(box.left for _, box, _ in cells), bottom,
                         max(box.right for _, box, _ in cells), max(box.top for _, box, _ in cells))
        assert outline.height() == HEIGHT
        result.append((outline, tracks.pop(), [instance for instance, _, _ in cells]))
    return result


def paths(layout, layer):
    return [shape for shape in layout.top_cell().shapes(layout.layer(*LAYERS[layer])).each() if shape.is_path()]


def edges(box):
    return box.left, box.bottom, box.right, box.top


def buffers(count, phase=0, first_input="A"):
    """A chain of `count` pfal_buf on one clock, written as Verilog instance lines."""
    lines, wires = [], []
    previous = (first_input, f"{first_input}_N")
    for n in range(count):
        wires += [f"w{n}", f"w{n}_n"]
        lines.append(f"  pfal_buf b{n} (.A({previous[0]}), .A_N({previous[1]}), .PC(PC{phase}), "
                     f".Y(w{n}), .Y_N(w{n}_n), .VDD(VDD), .VSS(VSS));")
        previous = (f"w{n}", f"w{n}_n")
    return lines, f"  wire {', '.join(wires)};\n"


# rows and placement

def test_every_cell_sits_in_its_phase_pair(chain):
    print("checking the rows of pal_chain4")
    module = chain.module
    rows = {placed.name: row for row in chain.rows for placed in row.placed}
    for instance in module.instances:
        row = rows[instance.name]
        pc = instance.pins.get("PC", "")
        if pc.startswith("PC"):
            assert row.index // 2 == int(pc[2:]), f"{instance.name} on {pc} sits in row {row.index}"
        print(f"{instance.name} ({instance.cell}) on {pc or '-'}: row {row.index}")

    # the spare follows the stage 3 cells listed before it, and the tie joins the spare that it feeds
    assert rows["s3_spare"].index // 2 == 2
    assert rows["tie0"].index // 2 == 2


def test_rows_alternate_and_pairs_share_vdd(chain):
    assert [row.orient for row in chain.rows] == ["N", "FS"] * 4
    for row in chain.rows:
        assert chain.row_y(row) == chain.core_y + row.index * HEIGHT
        assert chain.row_y(row) % tiler.nm(PAL3V3.track_pitch) == 0, "rows must stay on the Metal1 track grid"


def test_rows_start_and_end_with_taps_and_fill_to_one_width(chain, macros):
    site = tiler.nm(PAL3V3.site_width)
    for row in chain.rows:
        assert row.placed[0].cell == "tap" and row.placed[-1].cell == "tap"
        x = 0
        for placed in row.placed:
            assert placed.x == x, f"row {row.index}: gap or overlap at {placed.name}"
            x += placed.width
        assert x == chain.row_sites * site
    assert any(p.cell == "fill" for row in chain.rows for p in row.placed)


def test_long_row_gets_taps_within_the_pitch(tmp_path, macros):
    print("tiling 16 buffers on one clock")
    lines, wires = buffers(16)
    module = write_module(tmp_path, module_text(lines, declarations=wires))
    floorplan = tiler.plan(module, macros)
    pitch = tiler.nm(PAL3V3.tap_pitch_max)
    tap_half = tiler.nm(macros["tap"].width) // 2
    for row in floorplan.rows[:2]:
        centres = [p.x + tap_half for p in row.placed if p.cell == "tap"]
        assert len(centres) >= 3, f"row {row.index} needs a tap inside it"
        gaps = [b - a for a, b in zip(centres, centres[1:])]
        assert max(gaps) <= pitch
        # a tap goes in only where the next cell would break the pitch
        assert max(gaps) > pitch - tiler.nm(macros["pfal_buf"].width) - 2 * tap_half


@pytest.mark.parametrize("total_um", [31.68, 32.16, 32.64, 33.12, 33.6, 61.44])
def test_fill_row_keeps_the_tap_pitch_up_to_its_end(macros, total_um):
    print(f"laying an empty row of {total_um} um")
    row = tiler.Row(0, 0)
    end = tiler.lay_row(row, macros, tiler.nm(total_um))
    assert end == tiler.nm(total_um)
    tap_half = tiler.nm(macros["tap"].width) // 2
    centres = [p.x + tap_half for p in row.placed if p.cell == "tap"]
    assert max(b - a for a, b in zip(centres, centres[1:])) <= tiler.nm(PAL3V3.tap_pitch_max)
    x = 0
    for placed in row.placed:
        assert placed.x == x
        x += placed.width


@pytest.mark.parametrize("sites, steps", [(16, 16), (17, 18)])
def test_fill_takes_at_most_one_step_a_site(macros, sites, steps):
    half = replace(macros["fill"], width=PAL3V3.site_width / 2)
    total = sites * tiler.nm(PAL3V3.site_width)
    assert (total - 2 * tiler.nm(macros["tap"].width)) // tiler.nm(half.width) == steps
    print(f"laying an empty row of {sites} sites, which takes {steps} fill steps of half a site")
    row = tiler.Row(0, 0)
    if steps <= sites:
        assert tiler.lay_row(row, macros | {"fill": half}, total) == total
        assert sum(placed.cell == "fill" for placed in row.placed) == steps
    else:
        with pytest.raises(tiler.TileError, match=f"^row0: the fill stops at .* after {sites} steps"):
            tiler.lay_row(row, macros | {"fill": half}, total)


def test_pairs_take_the_widest_cell_first(tmp_path, macros):
    lines, wires = buffers(2)
    lines.append("  pfal_and2 g (.A(w0), .A_N(w0_n), .B(w1), .B_N(w1_n), .PC(PC0), .Y(z), .Y_N(z_n), "
                 ".VDD(VDD), .VSS(VSS));")
    module = write_module(tmp_path, module_text(lines, declarations=wires + "  wire z, z_n;\n"))
    rows, phases = tiler.assign_rows(module, macros)
    tiler.fill_pairs(module, macros, rows, phases)
    assert [i.name for i in rows[0].cells] == ["g"]
    assert [i.name for i in rows[1].cells] == ["b0", "b1"]


# an idle spare, its PC on the tie's LO

SPARE_LEF = CASES / "spare_pfal_and2.lef"
SPARE_POWER_LEF = CASES / "spare_power_pc.lef"


def spare_module(folder, spare_after="b1", spare_pc="l"):
    """b0 on PC0, b1 on PC1, a tie, and a spare with its PC on spare_pc listed after spare_after."""
    lines = [
        "  pfal_buf b0 (.A(A), .A_N(A_N), .PC(PC0), .Y(w0), .Y_N(w0_n), .VDD(VDD), .VSS(VSS));",
        "  pfal_buf b1 (.A(w0), .A_N(w0_n), .PC(PC1), .Y(w1), .Y_N(w1_n), .VDD(VDD), .VSS(VSS));",
        "  tie t (.HI(h), .LO(l), .VDD(VDD), .VSS(VSS));",
    ]
    spare = (f"  spare_pfal_and2 xs (.A(l), .A_N(l), .B(l), .B_N(l), .PC({spare_pc}), .Y(sy), .Y_N(sy_n), "
             ".VDD(VDD), .VSS(VSS));")
    if spare_after is None:
        lines.insert(0, spare)
    else:
        lines.insert([n for n, line in enumerate(lines) if f" {spare_after} (" in line][0] + 1, spare)
    text = ("module demo (A, A_N, PC0, PC1, VDD, VSS);\n  input A, A_N, PC0, PC1;\n  inout VDD, VSS;\n"
            "  wire w0, w0_n, w1, w1_n, h, l, sy, sy_n;\n" + "\n".join(lines) + "\nendmodule\n")
    return write_module(folder, text)


@pytest.fixture(scope="module")
def spare_macros():
    return read_macros([*LEFS, SPARE_LEF])


def test_lef_reader_takes_the_use_of_pc(spare_macros):
    assert (spare_macros["spare_pfal_and2"].pins["PC"].direction, spare_macros["spare_pfal_and2"].pins["PC"].use) == \
        ("INPUT", "SIGNAL")
    assert tiler.pc_is_signal(spare_macros["spare_pfal_and2"])
    for cell in ("pfal_buf", "pfal_and2", "tap"):
        assert spare_macros[cell].pins["PC"].use == "POWER" and not tiler.pc_is_signal(spare_macros[cell]), cell
    assert not tiler.pc_is_signal(spare_macros["tie"])


@pytest.mark.parametrize("after, pair", [("b0", 0), ("b1", 1)])
def test_spare_takes_the_stage_listed_before_it(tmp_path, spare_macros, after, pair):
    module = spare_module(tmp_path, spare_after=after)
    floorplan = tiler.plan(module, spare_macros)
    rows = {placed.name: row for row in floorplan.rows for placed in row.placed}
    print(f"spare listed after {after}: row {rows['xs'].index}, tie in row {rows['t'].index}")
    assert rows["xs"].index // 2 == pair

    # the spare is the tie's only load, so the tie joins it
    assert rows["t"].index // 2 == pair


def test_spare_stays_off_the_pc_net_and_the_via_list(tmp_path, spare_macros):
    module = spare_module(tmp_path)
    floorplan = tiler.plan(module, spare_macros)
    [(row, spare)] = [(row, placed) for row in floorplan.rows for placed in row.placed if placed.name == "xs"]
    assert spare.pc_net == ""

    # no connection and no via stack on the spare's PC pad
    wiring = tiler.pc_wiring(floorplan)
    assert all("xs" not in net["connections"] for net in wiring.values())
    left, y = floorplan.core_x + spare.x, floorplan.pc_track_y(row)
    in_row = [x for net in wiring.values() for x, stack_y in net["stacks"] if stack_y == y]
    stacks = [x for x in in_row if left <= x < left + spare.width]
    print(f"spare in row {row.index} from x = {left} to {left + spare.width} nm, stacks of its row {in_row}")
    assert in_row and stacks == []
    clocked = sum(placed.pc_net != "" for row in floorplan.rows for placed in row.placed)
    assert sum(len(net["stacks"]) for net in wiring.values()) == clocked

    # the router wires the spare's PC with the tie's LO
    path = tmp_path / "placed.def"
    tiler.write_def(floorplan, path)
    text = path.read_text()
    assert "- l ( xs A ) ( xs A_N ) ( xs B ) ( xs B_N ) ( xs PC ) ( t LO ) ;" in text
    specials = text[text.index("SPECIALNETS"):text.index("END SPECIALNETS")]
    assert "xs" not in specials
    assert "( tap_r2_0 PC )" in specials


def test_pc_on_a_signal_net_fails_when_the_lef_gives_power(tmp_path):
    print("tiling a spare whose LEF gives PC as a power pin")
    module = spare_module(tmp_path)
    with pytest.raises(tiler.TileError, match="^xs: PC is on l, not on one of PC0 to PC3$"):
        tiler.plan(module, read_macros([*LEFS, SPARE_POWER_LEF]))


def test_spare_on_a_clock_fails(tmp_path, spare_macros):
    module = spare_module(tmp_path, spare_pc="PC1")
    with pytest.raises(tiler.TileError, match="^xs: the LEF of spare_pfal_and2 gives PC as a signal, and it is on clock PC1$"):
        tiler.plan(module, spare_macros)


def test_clocked_cell_without_a_lef_fails(tmp_path, macros):
    module = spare_module(tmp_path)
    with pytest.raises(tiler.TileError, match="^no LEF for cell spare_pfal_and2$"):
        tiler.plan(module, macros)


def test_spare_before_every_clocked_cell_fails(tmp_path, spare_macros):
    module = spare_module(tmp_path, spare_after=None)
    with pytest.raises(tiler.TileError, match=r"^xs \(spare_pfal_and2\) has its PC on signal l and no clocked cell before it"):
        tiler.plan(module, spare_macros)


# PC wiring

def test_pc_vias_land_on_pc_pads_on_metal2_tracks(chain, chain_macros):
    for row in chain.rows:
        y = chain.pc_track_y(row)
        for placed in row.placed:
            if not placed.pc_net:
                continue
            x = tiler.pc_via_x(chain, placed)
            assert x % tiler.METAL2_PITCH == 0
            local_x = (x - chain.core_x - placed.x) / 1000
            pads = chain_macros[placed.cell].pins["PC"].on_layer("Metal1")
            half = tiler.VIA1_METAL1_HALF_WIDTH / 1000
            assert any(low <= local_x - half and local_x + half <= high and bottom < PAL3V3.pc_track < top
                       for low, bottom, high, top in pads), f"{placed.name}: via at {x} misses its PC pad"
            assert y == chain.row_y(row) + (tiler.nm(PAL3V3.pc_track) if row.orient == "N"
                                            else HEIGHT - tiler.nm(PAL3V3.pc_track))


def test_pc_straps_and_stacks_keep_off_the_dc_rails(chain):
    wiring = tiler.pc_wiring(chain)
    rails = [chain.core_y + n * HEIGHT for n in range(len(chain.rows) + 1)]
    patch_half = tiler.PATCH[1] // 2
    for name, net in wiring.items():
        for _, y, _, _ in net["straps"]:
            for rail in rails:
                assert abs(y - rail) >= tiler.STRAP_WIDTH // 2 + RAIL // 2 + 420, f"{name} strap at {y} near rail {rail}"
        for _, y in net["stacks"]:
            for rail in rails:
                assert abs(y - rail) >= patch_half + RAIL // 2 + 210, f"{name} stack at {y} near rail {rail}"


def test_each_phase_has_one_pin_and_a_joined_pair(chain):
    wiring = tiler.pc_wiring(chain)
    assert sorted(wiring) == ["PC0", "PC1", "PC2", "PC3"]
    for phase, (name, net) in enumerate(sorted(wiring.items())):
        assert len(net["straps"]) == 2
        x, low, _, high = net["join"]
        assert x == tiler.join_x(phase) < chain.core_x
        ys = [y for _, y, _, _ in net["straps"]]
        assert low < min(ys) and high > max(ys)
        assert [y for _, y in net["join_vias"]] == sorted(ys)
        x0, y, x1, _ = net["pin"]
        assert x0 == 0 and y == min(ys) and x1 == x
    # joins of different phases keep Metal2 spacing
    assert tiler.JOIN_PITCH - tiler.JOIN_WIDTH >= 210


def test_stacks_cover_every_clocked_cell(chain):
    wiring = tiler.pc_wiring(chain)
    clocked = {p.name for row in chain.rows for p in row.placed if p.pc_net}
    connected = {name for net in wiring.values() for name in net["connections"]}
    assert connected == clocked
    assert sum(len(net["stacks"]) for net in wiring.values()) == len(clocked)
    taps = sum(p.cell == "tap" for row in chain.rows for p in row.placed)
    assert len(clocked) == taps + 9
    assert "s3_spare" not in clocked


# PC wiring as KLayout reads the DEF

def test_def_straps_run_from_their_join_to_the_row_end(chain_block):
    rows = block_rows(chain_block)
    assert len(rows) == 8
    west = min(outline.left for outline, _, _ in rows)
    half = STRAP_WIDTH // 2

    # one Metal2 join a phase in the west margin, across both straps of its pair
    joins = sorted((shape.property("net"), edges(shape.bbox())) for shape in paths(chain_block, "Metal2")
                   if shape.bbox().right <= west)
    expected_joins = []
    for phase in range(4):
        x = JOIN_PITCH * (phase + 1)
        low, high = rows[2 * phase][1], rows[2 * phase + 1][1]
        expected_joins.append((f"PC{phase}", (x - JOIN_WIDTH // 2, low - half, x + JOIN_WIDTH // 2, high + half)))
    assert joins == expected_joins

    # a strap a row from the join's west edge to the row's east end, and the pin's wire on the lower row
    expected = []
    for index, (outline, y, _) in enumerate(rows):
        net, x = f"PC{index // 2}", JOIN_PITCH * (index // 2 + 1)
        expected.append((net, (x - JOIN_WIDTH // 2, y - half, outline.right, y + half)))
        if index % 2 == 0:
            expected.append((net, (0, y - half, x, y + half)))
        print(f"row at y = {outline.bottom}: {net} strap on y = {y} to x = {outline.right}")
    straps = paths(chain_block, "Metal3")
    assert all(shape.path_width == STRAP_WIDTH and shape.path.num_points() == 2 for shape in straps)
    assert sorted((shape.property("net"), edges(shape.bbox())) for shape in straps) == sorted(expected)


def test_def_patches_sit_on_metal2_tracks_over_pc_pads(chain_block, chain_macros):
    top = chain_block.top_cell()
    rows = block_rows(chain_block)
    west = min(outline.left for outline, _, _ in rows)
    pin_layer = chain_block.layer(*LAYERS["Metal1.pin"])
    landing = chain_block.cell("VIA_Via1_YX").bbox_per_layer(chain_block.layer(*LAYERS["Metal1"]))
    assert not landing.empty()
    vias = {(instance.cell.name, instance.trans.disp.x, instance.trans.disp.y)
            for instance in top.each_inst() if instance.cell.name.startswith("VIA_")}

    def pc_pads(instance):
        region = db.Region()
        for shape in instance.cell.shapes(pin_layer).each():
            if shape.property("pin") == "PC":
                region.insert(shape.box)
        return region.transformed(instance.trans)

    clocked = sorted(instance.property("name") for _, _, cells in rows for instance in cells
                     if not pc_pads(instance).is_empty() and not tiler.pc_is_signal(chain_macros[instance.cell.name]))
    assert "s3_spare" not in clocked
    covered = []
    for shape in paths(chain_block, "Metal2"):
        box = shape.bbox()
        if box.right <= west:
            continue
        centre = box.center()
        assert (box.width(), box.height()) == PATCH, f"patch {box}"

        # the tech LEF's Metal2 tracks start at x = 0, not at the template's offset inside a cell
        assert centre.x % tiler.nm(PAL3V3.m2_pitch) == 0, f"patch {box} is off the Metal2 tracks"

        [(index, (outline, y, cells))] = [(n, row) for n, row in enumerate(rows) if row[0].contains(centre)]
        assert centre.y == y, f"patch {box} is off the PC track of its row"
        assert shape.property("net") == f"PC{index // 2}"
        assert {("VIA_Via1_YX", centre.x, centre.y), ("VIA_Via2_YX", centre.x, centre.y)} <= vias
        via = db.Region(landing.moved(centre.x, centre.y))
        [pad] = [instance for instance in cells
                 if instance.property("name") in clocked and (via - pc_pads(instance)).is_empty()]
        covered.append(pad.property("name"))
    print(f"{len(covered)} patches of {PATCH[0]} x {PATCH[1]} nm on {len(clocked)} clocked cells")
    assert sorted(covered) == clocked


def test_def_holds_rows_cells_and_nets(chain, tmp_path):
    path = tmp_path / "placed.def"
    tiler.write_def(chain, path)
    text = path.read_text()
    assert text.count("\nROW ") == 8
    assert "ROW row1 pal3v3 4800 8400 FS" in text
    assert "- s1_and pfal_and2 + FIXED ( " in text
    assert "- PC0 + NET PC0 + SPECIAL + DIRECTION INPUT + USE POWER" in text
    assert "- A + NET A + DIRECTION INPUT + USE SIGNAL ;" in text
    assert "- p1 ( s1_and Y ) ( s2_mux B ) ;" in text
    assert "- e1 ( s1_xnor Y_N ) ( s2_mux A ) ;" in text
    assert "- lo ( s3_spare A ) ( s3_spare A_N ) ( s3_spare B ) ( s3_spare B_N ) ( s3_spare PC ) ( tie0 LO ) ;" in text
    assert "- Y ( PIN Y ) ( s4_buf Y ) ;" in text


# inputs that must fail

def test_cell_on_a_net_that_is_no_clock_fails(tmp_path, macros):
    lines, wires = buffers(1)
    lines[0] = lines[0].replace(".PC(PC0)", ".PC(A)")
    module = write_module(tmp_path, module_text(lines, declarations=wires))
    with pytest.raises(tiler.TileError, match="not on one of PC0"):
        tiler.plan(module, macros)


def test_static_cell_that_feeds_no_clocked_cell_fails(tmp_path, macros):
    lines, wires = buffers(1)
    lines.append("  tie t (.HI(h), .LO(l), .VDD(VDD), .VSS(VSS));")
    module = write_module(tmp_path, module_text(lines, declarations=wires + "  wire h, l;\n"))
    with pytest.raises(tiler.TileError, match="drives no clocked cell"):
        tiler.plan(module, macros)


def test_missing_tap_lef_fails(tmp_path):
    lines, wires = buffers(1)
    module = write_module(tmp_path, module_text(lines, declarations=wires))
    macros = read_macros([LEFS[0], LEFS[4]])
    with pytest.raises(tiler.TileError, match="no LEF for the tap cell"):
        tiler.plan(module, macros)


def test_clock_port_without_a_row_fails(tmp_path, macros):
    lines, wires = buffers(1)
    text = module_text(lines, ports="A, A_N, PC0, PC4, VDD, VSS", declarations=wires).replace(
        "input A, A_N, PC0;", "input A, A_N, PC0, PC4;")
    module = write_module(tmp_path, text)
    floorplan = tiler.plan(module, macros)
    with pytest.raises(tiler.TileError, match="PC4 has no row"):
        tiler.write_def(floorplan, tmp_path / "placed.def")


def swapped_lefs(case):
    """The cell LEFs with the one of the case's cell swapped for the case."""
    cell = case.split("_")[0]
    return [path for path in CHAIN_LEFS if path.stem != cell] + [CASES / case]


def test_fill_of_no_width_fails_in_the_lef_reader_and_in_the_tiler(chain_macros):
    print("reading a fill LEF of SIZE 0 BY 6.72")
    with pytest.raises(LefError, match="MACRO fill has no SIZE"):
        read_macros(swapped_lefs("fill_zero.lef"))

    # give the tiler the fill that the LEF reader refuses
    print("tiling pal_chain4 with a fill of no width")
    with pytest.raises(tiler.TileError, match=r"^row0: fill_r0_0 \(fill\) is 0 nm wide, so placing it does not advance"):
        tiler.plan(read_module(CHAIN), chain_macros | {"fill": replace(chain_macros["fill"], width=0.0)})


@pytest.mark.parametrize("case, words", [
    ("fill_below_1nm.lef", "row0: fill_r0_0 (fill) is 0 nm wide, so placing it does not advance the row"),
    ("tap_below_1nm.lef", "row0: tap_r0_0 (tap) is 0 nm wide, so placing it does not advance the row"),
])
def test_cell_that_does_not_advance_its_row_fails_with_the_row(tmp_path, capsys, case, words):
    print(f"tiling pal_chain4 with {case}")
    out = tmp_path / "placed.def"
    assert tile_main([str(CHAIN), "--lef", *map(str, swapped_lefs(case)), "--out", str(out)]) == 2
    assert f"tile error: {words}" in capsys.readouterr().err
    assert not out.exists()


def test_fill_of_1nm_stops_short_after_one_step_a_site(tmp_path, capsys, chain, chain_macros):
    print("tiling pal_chain4 with fill_1nm.lef")
    out = tmp_path / "placed.def"
    assert tile_main([str(CHAIN), "--lef", *map(str, swapped_lefs("fill_1nm.lef")), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    print(error)

    # the rows are as long as with the drawn fill, since fill does not set their length
    end = chain.row_sites * tiler.nm(PAL3V3.site_width) - tiler.nm(chain_macros["tap"].width)
    match = re.fullmatch(rf"tile error: row0: the fill stops at (\d+) nm after {chain.row_sites} steps, one for each "
                         rf"site of the row, short of the end tap at {end} nm\n", error)
    assert match and int(match[1]) < end
    assert not out.exists()


@pytest.mark.parametrize("connections, nets", [
    (".A(A), .A(A_N)", "A and to A_N"),
    (".A(A_N), .A(A)", "A_N and to A"),
    (".A(A), .A(A)", "A and to A"),
])
def test_pin_connected_twice_fails(tmp_path, connections, nets):
    lines, wires = buffers(1)
    lines[0] = lines[0].replace(".A(A), ", f"{connections}, ")
    with pytest.raises(VerilogError, match=f"b0.A is connected twice, to {nets}$"):
        write_module(tmp_path, module_text(lines, declarations=wires))


def test_tiler_refuses_a_pin_connected_twice(tmp_path, capsys):
    out = tmp_path / "placed.def"
    assert tile_main([str(DOUBLE_PIN), "--lef", *map(str, LEFS), "--out", str(out)]) == 2
    assert f"tile error: {DOUBLE_PIN}: x0.A is connected twice, to A and to A_N" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_verilog_and_lef_fail(tmp_path):
    path = tmp_path / "bad.v"
    path.write_text("module demo (A);\n  input A;\n  pfal_buf b0 (A, B);\nendmodule\n")
    with pytest.raises(VerilogError, match="named connections"):
        read_module(path)
    with pytest.raises(VerilogError, match="cannot read"):
        read_module(tmp_path / "missing.v")
    lef = tmp_path / "bad.lef"
    lef.write_text("MACRO demo\n  CLASS CORE ;\n  SIZE 1 BY ;\nEND demo\n")
    with pytest.raises(LefError):
        read_macros([lef])
    lef.write_text("MACRO demo\n  CLASS CORE ;\nEND demo\n")
    with pytest.raises(LefError, match="no SIZE"):
        read_macros([lef])
    lef.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    with pytest.raises(LefError, match="not a cell LEF"):
        read_macros([lef])

    # one macro, two sizes, in either order
    wide = tmp_path / "wide.lef"
    wide.write_text(LEFS[0].read_text().replace("SIZE 5.28 BY 6.72", "SIZE 5.76 BY 6.72"))
    for paths in ([LEFS[0], wide], [wide, LEFS[0]]):
        with pytest.raises(LefError, match=r"macro pfal_buf is 5\.(28|76) x 6\.72 um here and 5\.(28|76) x 6\.72 um in"):
            read_macros(paths)
