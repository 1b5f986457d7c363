"""The spare PFAL gate on the pal3v3 canvas"""

from edtile.layout.canvas import C4mError

SPARE_WHY = "not drawn yet"


def spare_plan(name, schematic):
    raise C4mError(f"{name}: the spare's own NWell island is not drawn yet")
