"""klayout.db drawing backend"""

from pathlib import Path

import klayout.db as db

from edtile.template import LAYERS, PAL3V3, RULES

NAME = "klayout.db"


class OffGrid(ValueError):
    pass


def nm(microns):
    """Microns as integer nanometres."""
    return int(round(microns * 1000))


class Canvas:
    """One top cell drawn in nanometres on the kit's layers, named as in template.LAYERS."""

    def __init__(self, name, template=PAL3V3):
        self.name = name
        self.template = template
        self.grid = nm(template.grid)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.pins = {}

    def layer(self, name):
        if name not in LAYERS:
            raise KeyError(f"layer {name} is not one of the kit's layers in template.LAYERS")
        return self.layout.layer(*LAYERS[name])

    def check(self, *values):
        for value in values:
            if not isinstance(value, int) or value % self.grid:
                raise OffGrid(f"{self.name}: {value} nm is off the {self.grid} nm grid")

    def box(self, layer, left, bottom, right, top):
        self.check(left, bottom, right, top)
        if right <= left or top <= bottom:
            raise ValueError(f"{self.name}: empty {layer} box ({left}, {bottom}; {right}, {top})")
        self.cell.shapes(self.layer(layer)).insert(db.Box(left, bottom, right, top))
        return db.Box(left, bottom, right, top)

    def text(self, layer, string, x, y):
        self.check(x, y)
        self.cell.shapes(self.layer(layer)).insert(db.Text(string, db.Trans(x, y)))

    def pin(self, net, left, bottom, right, top, at=None):
        """Metal1 with its pin shape, and the net's label at a point inside it."""
        self.box("Metal1", left, bottom, right, top)
        self.box("Metal1.pin", left, bottom, right, top)
        x, y = at or ((left + right) // 2 // self.grid * self.grid, (bottom + top) // 2 // self.grid * self.grid)
        if not (left <= x <= right and bottom <= y <= top):
            raise ValueError(f"{self.name}: the label of {net} lies outside its pin")
        if net not in self.pins:
            self.text("Metal1.text", net, x, y)
        self.pins.setdefault(net, []).append(db.Box(left, bottom, right, top))

    def region(self, layer):
        return db.Region(self.cell.shapes(self.layer(layer)))

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


# kit rules in nanometres
CONT = nm(RULES["Cnt.a"])
CONT_SPACE = nm(RULES["Cnt.b"])
ACTIV_CONT = nm(RULES["Cnt.c"])
CONT_GATE = nm(RULES["Cnt.f"])
POLY_CONT = nm(RULES["Cnt.d"])
CONT_POLY_ACTIV = nm(RULES["Cnt.e"])
ENDCAP = nm(RULES["M1.c1"])
METAL_SPACE = nm(RULES["M1.b"])
POLY_END = nm(RULES["Gat.c"])
POLY_ACTIV = nm(RULES["Gat.d"])
ACTIV_SPACE = nm(RULES["Act.b"])
CONTACTED = 2 * CONT_GATE + CONT  # gate to gate across a contacted column
STEPPED = 2 * (CONT // 2 + ACTIV_CONT + POLY_ACTIV)  # the same, where the two sides differ in height
UNCONTACTED = 300  # gate to gate across an uncontacted column (Gat.b1 and a bridge of Activ)
END = CONT_GATE + CONT // 2  # gate edge to the contact centre of a chain's end column


class Column:
    """A source or drain column between gates; x is its contact centre."""

    def __init__(self, net, route="", contacted=True):
        self.net, self.route, self.contacted = net, route, contacted
        self.extra = 0
        self.stepped = False
        self.x = 0
        self.bottom = self.top = 0
        self.contacts = []

    def __repr__(self):
        return f"Column({self.net}, {self.route}, x={self.x})"


class Gate:
    """A transistor of the chain; width is its channel width, from bottom upward."""

    def __init__(self, net, width, length, bottom, device=""):
        self.net, self.width, self.length, self.bottom, self.device = net, width, length, bottom, device
        self.left = 0

    @property
    def right(self):
        return self.left + self.length

    @property
    def top(self):
        return self.bottom + self.width

    @property
    def centre(self):
        return self.left + self.length // 2

    def __repr__(self):
        return f"Gate({self.net}, w={self.width}, left={self.left})"


def place(chains, start):
    """Set the x of every column and gate, chains left to right from the active edge start; returns the last active edge.

    A contacted column beside transistors narrower than one contact grows taller than them, and then keeps Gat.d from
    their gates as a stepped column does."""
    edge = start
    for chain in chains:
        if len(chain) < 3 or len(chain) % 2 == 0:
            raise ValueError(f"a chain alternates columns and gates and ends in columns: {chain}")
        for at, column in enumerate(chain[::2]):
            around = [item for item in chain[max(0, 2 * at - 1):2 * at + 2] if isinstance(item, Gate)]
            column.bottom = min(gate.bottom for gate in around)
            column.top = max([gate.top for gate in around] + [column.bottom + STRIP if column.contacted else 0])
            column.stepped = any((gate.bottom, gate.top) != (column.bottom, column.top) for gate in around)
        first = chain[0]
        first.x = edge + CONT // 2 + ACTIV_CONT
        chain[1].left = first.x + END + first.extra + (STEPPED - CONTACTED) // 2 * first.stepped
        for at in range(1, len(chain), 2):
            gate, right = chain[at], chain[at + 1]
            if at + 1 == len(chain) - 1:
                right.x = gate.right + END + right.extra + (STEPPED - CONTACTED) // 2 * right.stepped
                break
            following = chain[at + 2]
            if not right.contacted:
                span = UNCONTACTED
            elif right.stepped:
                span = STEPPED
            else:
                span = CONTACTED
            if right.extra % 10:
                raise ValueError(f"extra space {right.extra} nm at {right} must be a multiple of 10 nm")
            span += right.extra
            right.x = gate.right + span // 2
            following.left = gate.right + span
        edge = chain[-1].x + CONT // 2 + ACTIV_CONT + ACTIV_SPACE
    return edge - ACTIV_SPACE


STRIP = CONT + 2 * ACTIV_CONT


def actives(chain):
    """The Activ boxes of one chain: one for each transistor and one strip for each contacted column."""
    boxes = []
    for at in range(1, len(chain), 2):
        left, gate, right = chain[at - 1], chain[at], chain[at + 1]
        start = left.x - CONT // 2 - ACTIV_CONT if left.contacted else chain[at - 2].right + POLY_ACTIV
        end = right.x + CONT // 2 + ACTIV_CONT if right.contacted else chain[at + 2].left - POLY_ACTIV
        boxes.append((start, gate.bottom, end, gate.top))
    for column in chain[::2]:
        if column.contacted:
            boxes.append((column.x - CONT // 2 - ACTIV_CONT, column.bottom, column.x + CONT // 2 + ACTIV_CONT, column.top))
    return boxes


def contact_row(low, high):
    """Centres of as many contacts as fit, evenly, with their edges between low and high."""
    count = (high - low + CONT_SPACE) // (CONT + CONT_SPACE)
    if count < 1:
        return []
    used = count * CONT + (count - 1) * CONT_SPACE
    first = low + (high - low - used) // 2 // 5 * 5 + CONT // 2
    return [first + n * (CONT + CONT_SPACE) for n in range(count)]


def column_contacts(canvas, column, low, high):
    """Contacts up the column between low and high and within its Activ; returns (bottom, top) of the Metal1 that covers them."""
    centres = contact_row(max(low, column.bottom + ACTIV_CONT), min(high, column.top - ACTIV_CONT))
    if not centres:
        raise ValueError(f"{canvas.name}: no contact fits in the {column.net} column at x = {column.x} nm")
    for y in centres:
        canvas.box("Cont", column.x - CONT // 2, y - CONT // 2, column.x + CONT // 2, y + CONT // 2)
    column.contacts = centres
    return centres[0] - CONT // 2 - ENDCAP, centres[-1] + CONT // 2 + ENDCAP


def contact(canvas, x, y):
    """One contact centred on (x, y); on GatPoly the poly under it must be 300 nm across."""
    canvas.box("Cont", x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2)


def frame(canvas, width, nwell=True):
    """Outline, oxide, rails and the NWell band of a row cell width nm wide."""
    template = canvas.template
    height, rail = nm(template.height), nm(template.rail_width)
    canvas.box("prBoundary", 0, 0, width, height)
    canvas.box("ThickGateOx", 0, 0, width, height)
    if nwell:
        canvas.box("NWell", 0, nm(template.nwell_bottom), width, height)
    canvas.pin("VSS", 0, -rail // 2, width, rail // 2)
    canvas.pin("VDD", 0, height - rail // 2, width, height + rail // 2)


def sites_for(canvas, extent):
    """The cell width in nm, in whole sites, for content that reaches extent."""
    site = nm(canvas.template.site_width)
    return -(-extent // site) * site


def track_window(template, left, right, half=105):
    """The first Metal2 track x (nm) whose via, half wide either side, lies inside left..right; None if none does."""
    pitch, offset = nm(template.m2_pitch), nm(template.m2_offset)
    k = max(0, -(-(left + half - offset) // pitch))
    x = offset + k * pitch
    return x if x + half <= right else None
