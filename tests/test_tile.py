"""Tiler tests"""

from pathlib import Path

import pytest

from edtile.template import PAL3V3
from edtile.tile import tiler
from edtile.tile.lef import LefError, read_macros
from edtile.tile.verilog import VerilogError, read_module

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "tile"
LEFS = [ROOT / "views" / "lef" / f"{cell}.lef" for cell in ("pfal_buf", "pfal_and2", "tap", "tie", "fill")]
CHAIN = ROOT / "macro" / "pal_chain4.v"
HEIGHT = tiler.nm(PAL3V3.height)
RAIL = tiler.nm(PAL3V3.rail_width)


@pytest.fixture(scope="module")
def macros():
    return read_macros(LEFS)


@pytest.fixture(scope="module")
def chain(macros):
    return tiler.plan(read_module(CHAIN), macros)


def module_text(instances, ports="A, A_N, PC0, VDD, VSS", declarations=""):
    body = "\n".join(instances)
    return (f"module demo ({ports});\n  input A, A_N, PC0;\n  inout VDD, VSS;\n{declarations}{body}\nendmodule\n")


def write_module(folder, text):
    path = folder / "demo.v"
    path.write_text(text)
    return read_module(path)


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
        pc = instance.pins.get("PC")
        if pc:
            assert row.index // 2 == int(pc[2:]), f"{instance.name} on {pc} sits in row {row.index}"
    # the tie joins the pair of the cell that it feeds
    assert rows["tie0"].index // 2 == 3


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


def test_pairs_take_the_widest_cell_first(tmp_path, macros):
    lines, wires = buffers(2)
    lines.append("  pfal_and2 g (.A(w0), .A_N(w0_n), .B(w1), .B_N(w1_n), .PC(PC0), .Y(z), .Y_N(z_n), "
                 ".VDD(VDD), .VSS(VSS));")
    module = write_module(tmp_path, module_text(lines, declarations=wires + "  wire z, z_n;\n"))
    rows, phases = tiler.assign_rows(module)
    tiler.fill_pairs(module, macros, rows, phases)
    assert [i.name for i in rows[0].cells] == ["g"]
    assert [i.name for i in rows[1].cells] == ["b0", "b1"]


# PC wiring

def test_pc_vias_land_on_pc_pads_on_metal2_tracks(chain, macros):
    for row in chain.rows:
        y = chain.pc_track_y(row)
        for placed in row.placed:
            if not placed.pc_net:
                continue
            x = tiler.pc_via_x(chain, placed)
            assert x % tiler.METAL2_PITCH == 0
            local_x = (x - chain.core_x - placed.x) / 1000
            pads = macros[placed.cell].pins["PC"].on_layer("Metal1")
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


def test_def_holds_rows_cells_and_nets(chain, tmp_path):
    path = tmp_path / "placed.def"
    tiler.write_def(chain, path)
    text = path.read_text()
    assert text.count("\nROW ") == 8
    assert "ROW row1 pal3v3 4800 8400 FS" in text
    assert "- s1_and pfal_and2 + FIXED ( " in text
    assert "- PC0 + NET PC0 + SPECIAL + DIRECTION INPUT + USE POWER" in text
    assert "- A + NET A + DIRECTION INPUT + USE SIGNAL ;" in text
    assert "- p1 ( s1_and Y ) ( s2_and A ) ;" in text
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
