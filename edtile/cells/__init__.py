"""Cell generators"""

import os
from dataclasses import dataclass
from pathlib import Path

from edtile import schematic
from edtile.cells import pfal, physical
from edtile.template import PAL3V3

KIT = "ihp-sg13g2"


@dataclass(frozen=True)
class Generator:
    draw: object
    backend: str
    why: str


GENERATORS = {
    "pfal_buf": Generator(pfal.pfal, pfal.BACKEND, pfal.WHY),
    "pfal_and2": Generator(pfal.pfal, pfal.BACKEND, pfal.WHY),
    "tap": Generator(physical.tap, physical.BACKEND, physical.WHY),
    "tie": Generator(physical.tie, physical.BACKEND, physical.TIE_WHY),
    "fill": Generator(physical.fill, physical.BACKEND, physical.WHY),
}


class CellError(Exception):
    pass


@dataclass
class Built:
    name: str
    path: Path
    backend: str
    why: str
    sites: int


def check_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CellError("PDK_ROOT is not set, so the kit ihp-sg13g2 cannot be found")
    if not (Path(root) / KIT).is_dir():
        raise CellError(f"kit {KIT} not found under $PDK_ROOT ({root})")


def generator(name):
    if name not in GENERATORS:
        raise CellError(f"unknown cell {name}; the generators draw {', '.join(GENERATORS)}")
    return GENERATORS[name]


def draw(name, spice="cells/spice", template=PAL3V3):
    """The cell's canvas, drawn from its schematic."""
    chosen = generator(name)
    try:
        source = schematic.load(name, spice)
        return chosen.draw(name, source, template)
    except (schematic.SchematicError, pfal.LayoutError, physical.LayoutError) as error:
        raise CellError(f"{name}: {error}") from None


def build(name, out="build", spice="cells/spice", template=PAL3V3):
    chosen = generator(name)
    canvas = draw(name, spice, template)
    path = canvas.write(Path(out) / "gds" / f"{name}.gds")
    width = canvas.region("prBoundary").bbox().width() * canvas.layout.dbu
    return Built(name, path, chosen.backend, chosen.why, template.sites(round(width, 3)))
