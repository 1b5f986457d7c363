"""LEF writer tests"""

import re

import klayout.db as db
import pytest

from edtile.views import lef

SCHEMATIC = """* demo: a PFAL-like stage for the LEF tests
.subckt demo A PC Y VDD VSS
XP1 Y A PC PC sg13_hv_pmos w=0.6u l=0.45u
XN1 Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends demo
"""

METAL1, METAL2, VIA1, LABEL1, BOUNDARY = (8, 0), (10, 0), (19, 0), (8, 25), (189, 4)

# (layer, box in um)
SHAPES = [
    (METAL1, (0, -0.24, 1.44, 0.24)),      # VSS rail
    (METAL1, (0, 6.48, 1.44, 6.96)),       # VDD rail
    (METAL1, (0.14, 2.0, 0.34, 3.0)),      # A pad
    (METAL1, (1.0, 1.0, 1.2, 2.0)),        # Y, first piece
    (METAL1, (1.0, 4.0, 1.2, 5.0)),        # Y, second piece
    (METAL2, (1.0, 1.5, 1.2, 4.5)),        # Y, jumper
    (VIA1, (1.05, 1.55, 1.15, 1.65)),
    (VIA1, (1.05, 4.35, 1.15, 4.45)),
    (METAL1, (0.5, 1.0, 0.7, 3.0)),        # inner wire, an L with the next
    (METAL1, (0.5, 1.0, 0.9, 1.2)),
    (METAL1, (0.5, 5.3, 0.9, 5.6)),        # PC pad
]
LABELS = [("VSS", 0.72, 0.0), ("VDD", 0.72, 6.72), ("A", 0.24, 2.5), ("Y", 1.1, 1.2), ("PC", 0.7, 5.46)]


def make_case(folder, shapes=SHAPES, labels=LABELS, boundary=(0, 0, 1.44, 6.72), name="demo", schematic=SCHEMATIC):
    """Write folder/gds/NAME.gds and folder/spice/NAME.spice, and return the folder."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for text, x, y in labels:
        cell.shapes(layout.layer(*LABEL1)).insert(db.DText(text, db.DTrans(db.DPoint(x, y))))
    if boundary:
        cell.shapes(layout.layer(*BOUNDARY)).insert(db.DBox(*boundary))
    (folder / "gds").mkdir(exist_ok=True)
    (folder / "spice").mkdir(exist_ok=True)
    layout.write(str(folder / "gds" / f"{name}.gds"))
    (folder / "spice" / f"{name}.spice").write_text(schematic)
    return folder


def build(folder, name="demo"):
    return lef.abstract(folder / "gds" / f"{name}.gds", name, folder / "spice" / f"{name}.spice")


def parse(text):
    """{PIN name or OBS: {'direction', 'use', 'ports': [{layer: [rect]}]}} from the written LEF."""
    found, current, shapes, layer = {}, None, None, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] == "#":
            continue
        if words[0] == "PIN":
            current = found.setdefault(words[1], {"ports": []})
        elif words[0] == "OBS":
            current = found.setdefault("OBS", {"ports": []})
            shapes = {}
            current["ports"].append(shapes)
        elif words[0] in ("DIRECTION", "USE") and current is not None:
            current[words[0].lower()] = words[1]
        elif words[0] == "PORT":
            shapes = {}
            current["ports"].append(shapes)
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            shapes.setdefault(layer, []).append(tuple(float(word) for word in words[1:5]))
    return found


def drawn_metal(folder, name="demo"):
    layout = db.Layout()
    layout.read(str(folder / "gds" / f"{name}.gds"))
    cell = layout.cell(name)
    return {metal: db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged() for metal, layer in (("Metal1", METAL1), ("Metal2", METAL2))}


def region_of(rects):
    region = db.Region()
    for rect in rects:
        region.insert(db.Box(*(round(value * 1000) for value in rect)))
    return region.merged()


def test_pins_obstructions_and_cover(tmp_path):
    print("writing the LEF of a cell with a two-shape pin")
    make_case(tmp_path)
    errors = lef.write(["demo"], tmp_path / "gds", tmp_path / "lef", tmp_path / "spice")
    assert errors == []
    text = (tmp_path / "lef" / "demo.lef").read_text()

    assert text.splitlines()[0] == f"# written by python -m edtile.views.lef --gds {tmp_path / 'gds'} --out {tmp_path / 'lef'} demo"
    assert "  SIZE 1.44 BY 6.72 ;" in text
    assert "  SITE pal3v3 ;" in text and "  SYMMETRY X Y ;" in text and "  ORIGIN 0 0 ;" in text

    found = parse(text)
    assert {name: (found[name]["direction"], found[name]["use"]) for name in ("A", "PC", "Y", "VDD", "VSS")} == {
        "A": ("INPUT", "SIGNAL"), "Y": ("OUTPUT", "SIGNAL"), "PC": ("INOUT", "POWER"), "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}

    print("checking that both Metal1 pieces of Y and their jumper are one port")
    assert len(found["Y"]["ports"]) == 1
    port = found["Y"]["ports"][0]
    assert sorted(port["Metal1"]) == [(1.0, 1.0, 1.2, 2.0), (1.0, 4.0, 1.2, 5.0)]
    assert port["Metal2"] == [(1.0, 1.5, 1.2, 4.5)]

    print("checking that the inner wire is under OBS and that all metal is covered")
    assert (region_of(found["OBS"]["ports"][0]["Metal1"]) ^ region_of([(0.5, 1.0, 0.7, 3.0), (0.5, 1.0, 0.9, 1.2)])).is_empty()
    assert "Metal2" not in found["OBS"]["ports"][0]
    metal = drawn_metal(tmp_path)
    for layer, drawn in metal.items():
        covered = region_of([rect for entry in found.values() for port in entry["ports"] for rect in port.get(layer, [])])
        assert (drawn ^ covered).is_empty(), layer


def test_site(tmp_path):
    lef.write([], tmp_path / "gds", tmp_path / "lef", tmp_path / "spice")
    text = (tmp_path / "lef" / "pal3v3_site.lef").read_text()
    assert text.startswith("# written by python -m edtile.views.lef --out ")
    assert re.search(r"SITE pal3v3\s+CLASS CORE ;\s+SYMMETRY Y ;\s+SIZE 0.48 BY 6.72 ;\s+END pal3v3", text)


def test_same_label_on_two_pieces_gives_two_ports(tmp_path):
    print("labelling VSS on two rails that no metal joins")
    shapes = SHAPES + [(METAL1, (0, 3.0, 0.1, 3.2))]
    make_case(tmp_path, shapes=shapes, labels=LABELS + [("VSS", 0.05, 3.1)])
    macro = build(tmp_path)
    vss = next(pin for pin in macro.pins if pin.name == "VSS")
    assert len(vss.ports) == 2
    obstructed = sum((region for k, region in macro.obstructions if k == 0), db.Region())
    assert (obstructed & db.Region(db.Box(0, 3000, 100, 3200))).is_empty()


def test_label_on_the_edge_is_taken(tmp_path):
    make_case(tmp_path, labels=[label for label in LABELS if label[0] != "A"] + [("A", 0.34, 2.5)])
    assert [pin.name for pin in build(tmp_path).pins] == ["A", "PC", "Y", "VDD", "VSS"]


def test_label_just_off_metal_fails(tmp_path):
    print("moving label A 5 nm off its pad")
    make_case(tmp_path, labels=[label for label in LABELS if label[0] != "A"] + [("A", 0.345, 2.5)])
    with pytest.raises(lef.LefError, match=r"label A at \(0.345, 2.5\) on Metal1 lies on no Metal1 shape of demo"):
        build(tmp_path)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(lef.LefError, match="demo.gds does not exist"):
        build(tmp_path)


def test_no_boundary_fails(tmp_path):
    make_case(tmp_path, boundary=None)
    with pytest.raises(lef.LefError, match=r"has no prBoundary \(189/4\)"):
        build(tmp_path)


def test_width_off_the_site_grid_fails(tmp_path):
    make_case(tmp_path, boundary=(0, 0, 1.445, 6.72))
    with pytest.raises(lef.LefError, match="not a multiple of the site width"):
        build(tmp_path)


def test_port_without_label_fails(tmp_path):
    make_case(tmp_path, labels=[label for label in LABELS if label[0] != "PC"])
    with pytest.raises(lef.LefError, match="no label on metal for port PC"):
        build(tmp_path)


def test_two_nets_on_one_piece_fail(tmp_path):
    make_case(tmp_path, labels=LABELS + [("A", 1.1, 4.5)])
    with pytest.raises(lef.LefError, match="shorts"):
        build(tmp_path)


def test_missing_schematic_fails(tmp_path):
    make_case(tmp_path)
    (tmp_path / "spice" / "demo.spice").unlink()
    with pytest.raises(lef.LefError, match="demo.spice does not exist"):
        build(tmp_path)


def test_garbled_schematic_fails(tmp_path):
    make_case(tmp_path)
    path = tmp_path / "spice" / "demo.spice"
    path.write_text(path.read_text().replace(".ends", "XBAD A Y\n.ends", 1))
    with pytest.raises(lef.LefError, match="XBAD needs four nets and a model"):
        build(tmp_path)


def test_failed_cell_leaves_no_lef_and_exits_non_zero(tmp_path):
    print("rebuilding a cell whose layout lost its prBoundary")
    make_case(tmp_path)
    arguments = ["--gds", str(tmp_path / "gds"), "--out", str(tmp_path / "lef"), "--spice", str(tmp_path / "spice"), "demo"]
    assert lef.main(arguments) == 0
    make_case(tmp_path, boundary=None)
    assert lef.main(arguments) == 1
    assert not (tmp_path / "lef" / "demo.lef").exists()


def test_copy_to_views(tmp_path):
    make_case(tmp_path)
    arguments = ["--gds", str(tmp_path / "gds"), "--out", str(tmp_path / "lef"), "--spice", str(tmp_path / "spice")]
    assert lef.main(arguments + ["--copy-to", str(tmp_path / "views"), "demo"]) == 0
    assert sorted(path.name for path in (tmp_path / "views").iterdir()) == ["demo.lef", "pal3v3_site.lef"]
    with pytest.raises(lef.LefError, match="holds no LEF"):
        lef.copy_views(tmp_path / "empty", tmp_path / "views")


@pytest.mark.parametrize("name, pc", [
    ("spare_pfal_and2", ("INPUT", "SIGNAL")),
    ("pfal_buf", ("INOUT", "POWER")),
    ("pfal_and2", ("INOUT", "POWER")),
    ("pfal_xor2", ("INOUT", "POWER")),
    ("pfal_mux2", ("INOUT", "POWER")),
    ("dcdb_pfal_buf", ("INOUT", "POWER")),
    ("tap", ("INOUT", "POWER")),
])
def test_pc_is_a_signal_of_the_spare_only(tmp_path, name, pc):
    print(f"writing the LEF of the demo stage as {name}")
    make_case(tmp_path, name=name, schematic=SCHEMATIC.replace("demo", name))
    assert lef.write([name], tmp_path / "gds", tmp_path / "lef", tmp_path / "spice") == []
    found = parse((tmp_path / "lef" / f"{name}.lef").read_text())
    assert (found["PC"]["direction"], found["PC"]["use"]) == pc
    assert (found["A"]["direction"], found["A"]["use"]) == ("INPUT", "SIGNAL")
    assert (found["VDD"]["use"], found["VSS"]["use"]) == ("POWER", "GROUND")
