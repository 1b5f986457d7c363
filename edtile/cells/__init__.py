"""Cell layouts"""

import os
from dataclasses import dataclass
from pathlib import Path

from edtile.layout import c4m

KIT = "ihp-sg13g2"
CELLS = c4m.CELLS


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


def build(name, out="build", spice="cells/spice"):
    """Draw cell name from SPICE/NAME.spice into OUT/gds/NAME.gds."""
    if name not in CELLS:
        raise CellError(f"unknown cell {name}; the {c4m.NAME} backend draws {', '.join(CELLS)}")
    folder = Path(out) / "gds"
    try:
        plan = c4m.draw(name, folder, Path(spice) / f"{name}.spice")
    except c4m.C4mError as error:
        raise CellError(f"{name}: {error}") from None
    return Built(name, folder / f"{name}.gds", c4m.NAME, c4m.WHY[name], plan.sites)
