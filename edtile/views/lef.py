"""LEF abstracts of the row cells"""

import argparse
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from edtile import schematic
from edtile.template import LAYERS, PAL3V3

# metal stack from the bottom up, with the cut from each metal to the next
METALS = [(name, LAYERS[name]) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")]
CUTS = [LAYERS[name] for name in ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")]
LABEL_PURPOSES = (25, 2)
BOUNDARY = LAYERS["prBoundary"]

# special nets that the tiler straps and the router leaves alone
SPECIAL = {
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
    "PC": ("INOUT", "POWER"),
    "VBIAS": ("INOUT", "POWER"),
}

# An idle spare has its PC on a tie net of the block, so its PC is a signal input that the router wires
# and the tiler keeps off the row's clock.
SPARE_PREFIX = "spare_"
SPARE_PC = ("INPUT", "SIGNAL")


class LefError(Exception):
    pass


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    ports: list = field(default_factory=list)  # one list of (metal index, Region) per connected piece


@dataclass
class Abstract:
    name: str
    width: int
    height: int
    dbu: float
    pins: list
    obstructions: list  # (metal index, Region)
    notes: list = field(default_factory=list)


def read_ports(spice_path, name):
    """(ports in order, {port: INPUT or OUTPUT}) from the hand-written schematic."""
    if not spice_path.is_file():
        raise LefError(f"{spice_path} does not exist, so the pin directions of {name} are unknown")
    try:
        cell = schematic.read(spice_path, name)
    except schematic.SchematicError as error:
        raise LefError(str(error)) from None

    # a port on a drain or source drives, one on gates only is driven
    drains = {net for device in cell.devices for net in device.terminals}
    return list(cell.ports), {port: "OUTPUT" if port in drains else "INPUT" for port in cell.ports}


def pin_use(cell, port, direction):
    """(DIRECTION, USE) of a pin, given the direction that the schematic implies."""
    if port == "PC" and cell.startswith(SPARE_PREFIX):
        return SPARE_PC
    return SPECIAL.get(port, (direction, "SIGNAL"))


def _region(cell, layout, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def _labels(cell, layout):
    """[(text, metal index, point)] of every label on a metal's label or pin purpose."""
    found = []
    for metal_index, (_, (number, _)) in enumerate(METALS):
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for text in db.Texts(cell.begin_shapes_rec(index)).each():
                found.append((text.string, metal_index, text.x, text.y))
    return [(text, metal_index, db.Point(x, y)) for text, metal_index, x, y in sorted(set(found))]


def _connected(start_index, polygon, metals, cuts):
    """The metal joined to polygon through the vias, as one Region per metal."""
    found = [db.Region() for _ in metals]
    found[start_index].insert(polygon)
    size = -1
    while size != sum(region.area() for region in found):
        size = sum(region.area() for region in found)
        for k, via in enumerate(cuts):
            joints = via.overlapping(found[k]) + via.overlapping(found[k + 1])
            found[k] = (found[k] + metals[k].overlapping(joints)).merged()
            found[k + 1] = (found[k + 1] + metals[k + 1].overlapping(joints)).merged()
    return found


def abstract(gds_path, name, spice_path, template=PAL3V3):
    """The abstract of one cell, read from its built layout."""
    if not gds_path.is_file():
        raise LefError(f"{gds_path} does not exist; build the layout of {name} first")
    layout = db.Layout()
    layout.read(str(gds_path))
    cell = layout.cell(name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise LefError(f"{gds_path} has no cell {name} (top cells: {tops})")
    dbu = layout.dbu

    # take the outline from prBoundary
    boundary = _region(cell, layout, BOUNDARY)
    if boundary.is_empty():
        raise LefError(f"{gds_path}: cell {name} has no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]}) shape, so its size is unknown")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{gds_path}: the prBoundary of {name} starts at ({box.left * dbu:g}, {box.bottom * dbu:g}) um, not at the origin")
    width, height = box.width() * dbu, box.height() * dbu
    try:
        template.sites(width)
    except ValueError as error:
        raise LefError(f"{gds_path}: {name}: {error}") from None
    if abs(height - template.height) > dbu / 2:
        raise LefError(f"{gds_path}: {name} is {height:g} um high, and the {template.name} row is {template.height:g} um")

    # trace every label's metal through the vias
    ports, directions = read_ports(spice_path, name)
    metals = [_region(cell, layout, layer) for _, layer in METALS]
    cuts = [_region(cell, layout, layer) for layer in CUTS]
    pins, taken, owner, notes = {}, {}, [db.Region() for _ in METALS], []
    for text, metal_index, point in _labels(cell, layout):
        where = f"label {text} at ({point.x * dbu:g}, {point.y * dbu:g}) on {METALS[metal_index][0]}"
        under = [polygon for polygon in metals[metal_index].each() if polygon.inside(point)]
        if not under:
            raise LefError(f"{gds_path}: {where} lies on no {METALS[metal_index][0]} shape of {name}")
        if text not in ports:
            notes.append(f"{where} is no port of the schematic, so its metal goes under OBS")
            continue
        if text in taken and not taken[text][metal_index].overlapping(db.Region(under[0])).is_empty():
            continue
        pieces = _connected(metal_index, under[0], metals, cuts)
        for other, other_pieces in taken.items():
            if other != text and any(not (mine & theirs).is_empty() for mine, theirs in zip(pieces, other_pieces)):
                raise LefError(f"{gds_path}: {where} shares its metal with label {other}, which shorts {text} to {other}")
        taken[text] = [a + b for a, b in zip(taken.get(text, [db.Region() for _ in METALS]), pieces)]
        pins.setdefault(text, []).append(pieces)
        owner = [a + b for a, b in zip(owner, pieces)]

    missing = [port for port in ports if port not in pins]
    if missing:
        raise LefError(f"{gds_path}: {name} has no label on metal for port {', '.join(missing)} of its schematic")

    found = []
    for port in ports:
        direction, use = pin_use(name, port, directions[port])
        ports_of_pin = [[(k, region) for k, region in enumerate(pieces) if not region.is_empty()] for pieces in pins[port]]
        found.append(Pin(port, direction, use, ports_of_pin))
    obstructions = [(k, (metal - owner[k]).merged()) for k, metal in enumerate(metals)]
    obstructions = [(k, region) for k, region in obstructions if not region.is_empty()]
    return Abstract(name, box.width(), box.height(), dbu, found, obstructions, notes)


def _um(value, dbu):
    text = f"{value * dbu:.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def _shapes(region, dbu, indent):
    """RECT lines for the region, and POLYGON lines for any piece that is not Manhattan."""
    parts = []
    for polygon in region.merged().each():
        parts += polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids) if not polygon.is_box() else [polygon]
    lines = []
    for part in sorted(parts, key=lambda part: (part.bbox().bottom, part.bbox().left, part.bbox().top, part.bbox().right)):
        if part.is_box():
            box = part.bbox()
            corners = (box.left, box.bottom, box.right, box.top)
            lines.append(f"{indent}RECT {' '.join(_um(value, dbu) for value in corners)} ;")
        else:
            points = " ".join(f"{_um(point.x, dbu)} {_um(point.y, dbu)}" for point in part.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def lef_text(macro, command, template=PAL3V3):
    dbu = macro.dbu
    lines = [f"# written by {command}", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {macro.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {macro.name} 0 0 ;",
             f"  SIZE {_um(macro.width, dbu)} BY {_um(macro.height, dbu)} ;", "  SYMMETRY X Y ;", f"  SITE {template.name} ;"]
    for pin in macro.pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        for port in pin.ports:
            lines.append("    PORT")
            for k, region in port:
                lines += [f"      LAYER {METALS[k][0]} ;", *_shapes(region, dbu, "        ")]
            lines.append("    END")
        lines.append(f"  END {pin.name}")
    if macro.obstructions:
        lines.append("  OBS")
        for k, region in macro.obstructions:
            lines += [f"    LAYER {METALS[k][0]} ;", *_shapes(region, dbu, "      ")]
        lines.append("  END")
    lines += [f"END {macro.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def site_text(command, template=PAL3V3):
    return "\n".join([
        f"# written by {command}", "VERSION 5.8 ;", "",
        f"SITE {template.name}", "  CLASS CORE ;", "  SYMMETRY Y ;", f"  SIZE {template.site_width:g} BY {template.height:g} ;",
        f"END {template.name}", "", "END LIBRARY", ""])


def write(names, gds_dir, out_dir, spice_dir, template=PAL3V3):
    """Write the site and one LEF per cell. Returns the error messages; a failed cell leaves no LEF behind."""
    out_dir.mkdir(parents=True, exist_ok=True)
    base = f"python -m edtile.views.lef --gds {gds_dir} --out {out_dir}"
    site = out_dir / f"{template.name}_site.lef"
    site.write_text(site_text(f"python -m edtile.views.lef --out {out_dir}", template))
    print(f"wrote {site}")

    errors = []
    for name in names:
        target = out_dir / f"{name}.lef"
        try:
            macro = abstract(gds_dir / f"{name}.gds", name, spice_dir / f"{name}.spice", template)
        except LefError as error:
            target.unlink(missing_ok=True)
            errors.append(str(error))
            print(f"FAIL  {name}: {error}")
            continue
        for note in macro.notes:
            print(f"note  {name}: {note}")
        target.write_text(lef_text(macro, f"{base} {name}", template))
        print(f"wrote {target} ({len(macro.pins)} pins, OBS on {len(macro.obstructions)} metals)")
    return errors


def copy_views(out_dir, views_dir):
    """Copy every built LEF into the committed views."""
    built = sorted(out_dir.glob("*.lef"))
    if not built:
        raise LefError(f"{out_dir} holds no LEF to copy")
    views_dir.mkdir(parents=True, exist_ok=True)
    for path in built:
        shutil.copyfile(path, views_dir / path.name)
        print(f"copied {path} to {views_dir / path.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m edtile.views.lef", description="Write LEF abstracts from the built layouts.")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of NAME.gds")
    parser.add_argument("--out", type=Path, default=Path("build/lef"), help="folder for NAME.lef and the site")
    parser.add_argument("--spice", type=Path, default=Path("cells/spice"), help="folder of the schematics NAME.spice")
    parser.add_argument("--copy-to", type=Path, help="then copy every LEF of --out into this folder")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    errors = write(args.cells, args.gds, args.out, args.spice)
    if errors:
        print(f"error: {len(errors)} of {len(args.cells)} cells have no LEF", file=sys.stderr)
        return 1
    if args.copy_to:
        try:
            copy_views(args.out, args.copy_to)
        except LefError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
