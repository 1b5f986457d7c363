"""The pal3v3 canvas and the PDKMaster drawing of a plan"""

import math
from dataclasses import dataclass, field

from c4m.flexcell import factory as flexcell_factory
from c4m.pdk import ihpsg13g2 as kit
from pdkmaster.design import factory as design_factory
from pdkmaster.technology import geometry, property_

from edtile.template import DEVICE_WIDTHS, PAL3V3, RULES

NAME = "PDKMaster"
PRIMITIVES = kit.tech.primitives
ACTIVE = PRIMITIVES["Activ"]
POLY = PRIMITIVES["GatPoly"]
CONTACT = PRIMITIVES["Cont"]
METAL1 = PRIMITIVES["Metal1"]
NWELL = PRIMITIVES["NWell"]
PSD = PRIMITIVES["pSD"]
OXIDE = PRIMITIVES["ThickGateOx"]
BOUNDARY = PRIMITIVES["prBoundary"]
NMOS = PRIMITIVES["sg13g2_hv_nmos"]
PMOS = PRIMITIVES["sg13g2_hv_pmos"]
SUPPLIES = ("PC", "VDD", "VSS")


class C4mError(Exception):
    pass


def nm(microns):
    return int(round(microns * 1000))


def um(value):
    return value / 1000


def ceil_to(value, step):
    return -(-value // step) * step


# kit rules in nm
RULES_NM = {rule: nm(value) for rule, value in RULES.items()}
SD_EXTENSION = nm(NMOS.computed.min_sd_width)  # Act.c
GRID = nm(PAL3V3.grid)
CUT = RULES_NM["Cnt.a"]
PITCH = CUT + RULES_NM["Cnt.b"]
STRIP = CUT + 2 * RULES_NM["Cnt.c"]  # Activ around one column of contacts
END = RULES_NM["Cnt.f"] + CUT + RULES_NM["Cnt.c"]  # gate edge to the Activ end of a chain
INNER = 2 * RULES_NM["Cnt.f"] + CUT  # gate to gate across a contacted column
BRIDGE = max(RULES_NM["Gat.b1"], SD_EXTENSION + RULES_NM["Gat.d"])  # gate to gate across an uncontacted column
PAD = RULES_NM["V1.a"] + 2 * RULES_NM["V1.c1"]  # height of every pin and pad, so that a Via1 has its endcaps along y
VIA_HALF = RULES_NM["V1.a"] // 2 + RULES_NM["V1.c"]  # half the Metal1 that a Via1 needs across a pad
POLY_PAD = CUT + 2 * RULES_NM["Cnt.d"]
LEVEL = max(PAD + RULES_NM["M1.b"], POLY_PAD + RULES_NM["Gat.b"])
EDGE = RULES_NM["M1.b"] // 2
WIDEN_STEP = 10
WIDEN_LIMIT = 200
MOST_FINGERS = 2

# the row in nm
TEMPLATE = PAL3V3
HEIGHT = nm(TEMPLATE.height)
SITE = nm(TEMPLATE.site_width)
GATE_L = nm(TEMPLATE.gate_length)
WELL = nm(TEMPLATE.nwell_bottom)
MARGIN = nm(TEMPLATE.nmos_band[0])
N_TOP = nm(TEMPLATE.nmos_band[1])
P_BOTTOM, P_TOP = nm(TEMPLATE.pmos_band[0]), nm(TEMPLATE.pmos_band[1])
PC_Y = nm(TEMPLATE.pc_track)
PC_PAD = (PC_Y - PAD // 2, PC_Y + PAD // 2)
RAIL_HALF = nm(TEMPLATE.rail_width) // 2

# substrate tie under the VSS rail, Metal1 channel above it, NMOS row
# The tie's pSD keeps half of pSD.b from every edge, like the tap's, so that neither comes near the other's.
PSD_EDGE = ceil_to(RULES_NM["pSD.b"] // 2, 10)
TIE = (MARGIN, MARGIN + STRIP)
TIE_PSD = TIE[1] + RULES_NM["pSD.c1"]
TIE_METAL = (TIE[0] + TIE[1]) // 2 + CUT // 2 + RULES_NM["M1.c1"]
UNDER = (TIE_METAL + RULES_NM["M1.e"], TIE_METAL + RULES_NM["M1.e"] + RULES_NM["M1.a"])
N_BOTTOM = max(TIE_PSD + RULES_NM["pSD.j1"], UNDER[1] + RULES_NM["M1.b"] - RULES_NM["Cnt.c"] + RULES_NM["M1.c1"])
FINGER_MAX = N_TOP - N_BOTTOM


# chains of columns and gates

@dataclass(eq=False)
class Column:
    net: str
    route: str = ""  # up to the PC pad, down to the channel, wire to its level, or a latch route
    contacted: bool = True
    extra: int = 0
    x: int = 0
    bottom: int = 0
    top: int = 0
    metal: tuple = ()


@dataclass(eq=False)
class Gate:
    device: object
    name: str
    width: int
    bottom: int
    left: int = 0

    @property
    def net(self):
        return self.device.gate

    @property
    def right(self):
        return self.left + GATE_L

    @property
    def centre(self):
        return self.left + GATE_L // 2

    @property
    def top(self):
        return self.bottom + self.width


@dataclass(eq=False)
class Gap:
    extra: int = 0
    x: int = 0


def finger_count(device):
    count = -(-nm(device.w) // FINGER_MAX)
    if count > MOST_FINGERS:
        raise C4mError(f"{device.name}: w = {device.w:g} um needs more than {MOST_FINGERS} fingers")
    return count


def fingers(device, count, bottom=N_BOTTOM):
    """Gates of equal width, but for the last, which takes what the grid leaves."""
    total = nm(device.w)
    each = total // count // GRID * GRID
    widths = [each] * (count - 1) + [total - each * (count - 1)]
    return [Gate(device, device.name if count == 1 else f"{device.name}_{k + 1}", width, bottom) for k, width in enumerate(widths)]


def place_chain(chain, start):
    """Set x of every column and gate from the Activ edge start; returns the Activ edge at the other end."""
    first = chain[0]
    first.x = start + STRIP // 2
    chain[1].left = start + END + first.extra
    for at in range(1, len(chain) - 2, 2):
        gate, column = chain[at], chain[at + 1]
        span = (INNER if column.contacted else BRIDGE) + column.extra
        column.x = gate.right + span // 2
        chain[at + 2].left = gate.right + span
    last = chain[-1]
    last.x = chain[-2].right + END - STRIP // 2 + last.extra
    span_columns(chain)
    return last.x + STRIP // 2


def span_columns(chain):
    """A column's Activ strip is as tall as the shorter of its gates, so that it keeps Gat.d from the other's end cap."""
    for at, column in enumerate(chain[0::2]):
        around = [item for item in chain[max(0, 2 * at - 1):2 * at + 2] if isinstance(item, Gate)]
        column.bottom = min(gate.bottom for gate in around)
        column.top = min(gate.top for gate in around)


def contact_rows(low, high):
    """(centre, rows) of the most contacts whose edges fit between low and high, on the grid."""
    rows = (high - low - CUT) // PITCH + 1
    if rows < 1:
        return None
    used = CUT + (rows - 1) * PITCH
    return low + (high - low - used) // 2 // GRID * GRID + used // 2, rows


def track_in(low, high):
    """The first Metal2 track x (nm) with a Via1's Metal1 between low and high, or None."""
    pitch, offset = nm(TEMPLATE.m2_pitch), nm(TEMPLATE.m2_offset)
    x = offset + max(0, ceil_to(low + VIA_HALF - offset, pitch) // pitch) * pitch
    return x if x + VIA_HALF <= high else None


# plan the cell in nm

@dataclass
class Plan:
    name: str
    ports: tuple
    nets: set
    width: int = 0
    transistors: list = field(default_factory=list)  # (gate, kind, x, y)
    actives: list = field(default_factory=list)  # (net, kind, box)
    contacts: list = field(default_factory=list)  # (net, kind, x, y, rows, columns)
    polys: list = field(default_factory=list)  # (net, box)
    metals: list = field(default_factory=list)  # (net, box)
    pins: dict = field(default_factory=dict)  # {net: box}
    psd: list = field(default_factory=list)
    wells: list = field(default_factory=list)  # NWell (net, box)
    body: str = "PC"  # the well net of PMOS columns and NWell ties

    @property
    def sites(self):
        return self.width // SITE

    def metal(self, net, box, pin=False):
        self.metals.append((net, tuple(box)))
        if pin:
            self.pins[net] = tuple(box)

    def column_contacts(self, column, kind, high=math.inf):
        """Contacts up the column, below high; returns the Metal1 that covers them, as (bottom, top)."""
        found = contact_rows(column.bottom + RULES_NM["Cnt.c"], min(high, column.top - RULES_NM["Cnt.c"]))
        if found is None:
            raise C4mError(f"{self.name}: no contact fits in the {column.net} column at x = {column.x} nm")
        centre, rows = found
        self.contacts.append((column.net, kind, column.x, centre, rows, 1))
        half = (CUT + (rows - 1) * PITCH) // 2
        return centre - half - RULES_NM["M1.c1"], centre + half + RULES_NM["M1.c1"]


def draw_chain(plan, chain, kind):
    """The transistors of a placed chain, each gate's Activ bridged to its columns, and the columns' strips."""
    for at in range(1, len(chain), 2):
        gate = chain[at]
        plan.transistors.append((gate, kind, gate.centre, gate.bottom + gate.width / 2))

        # bridge the gate's Activ to its columns
        for side, column in ((-1, chain[at - 1]), (1, chain[at + 1])):
            edge = gate.left if side < 0 else gate.right
            height = gate.width
            if column.contacted:
                span = sorted((edge, column.x))
            else:
                other = chain[at + 2 * side]
                span = sorted((edge, other.right if side < 0 else other.left))
                height = min(gate.width, other.width)
            if span[1] > span[0]:
                plan.actives.append((column.net, kind, (span[0], gate.bottom, span[1], gate.bottom + height)))
    for column in chain[0::2]:
        if column.contacted:
            plan.actives.append((column.net, kind, (column.x - STRIP // 2, column.bottom, column.x + STRIP // 2, column.top)))


def draw_rails(plan):
    plan.metal("VSS", (0, -RAIL_HALF, plan.width, RAIL_HALF), pin=True)
    plan.metal("VDD", (0, HEIGHT - RAIL_HALF, plan.width, HEIGHT + RAIL_HALF), pin=True)


def substrate_tie(plan):
    """Substrate tie to VSS under the rail."""
    width = plan.width
    plan.actives.append(("VSS", "ptap", (MARGIN, TIE[0], width - MARGIN, TIE[1])))
    count = (width - 2 * MARGIN - 2 * RULES_NM["Cnt.c"] - CUT) // PITCH + 1
    plan.contacts.append(("VSS", "ptap", width // 2, (TIE[0] + TIE[1]) // 2, 1, count))
    plan.psd.append((PSD_EDGE, PSD_EDGE, width - PSD_EDGE, TIE_PSD))
    plan.metal("VSS", (MARGIN, 0, width - MARGIN, TIE_METAL))


def check_pins(plan):
    """None when every signal pin crosses a Metal2 track, else the left edge of the first that doesn't."""
    for net, box in plan.pins.items():
        if net in SUPPLIES:
            continue
        y = (box[1] + box[3]) // 2
        if min(abs(y - PC_Y), abs(y - nm(TEMPLATE.vbias_track))) < nm(TEMPLATE.track_pitch):
            raise C4mError(f"{plan.name}: the {net} pin lies within one track of the PC or VBIAS track")
        if track_in(box[0], box[2]) is None:
            return box[0]
    return None


def centred(box, side=2):
    """box with one side edge (0 left, 2 right) and its top moved out by 5 nm where needed, so that its centre, where
    the label goes, is on the grid."""
    box = list(box)
    box[side] += (box[0] + box[2]) % (2 * GRID) * (1 if side else -1)
    box[3] += (box[1] + box[3]) % (2 * GRID)
    return tuple(box)


# draw the plan with PDKMaster

def canvas():
    return flexcell_factory.StdCellCanvas(
        tech=kit.tech,
        nmos=NMOS, nmos_min_w=DEVICE_WIDTHS["latch"][0],
        pmos=PMOS, pmos_min_w=DEVICE_WIDTHS["pmos"][0],
        l=TEMPLATE.gate_length, cell_height=TEMPLATE.height, cell_horplacement_grid=TEMPLATE.site_width,
        m1_vssrail_width=TEMPLATE.rail_width, m1_vddrail_width=TEMPLATE.rail_width,
        well_edge_height=TEMPLATE.nwell_bottom,
    )


def rectangle(box):
    if box[2] <= box[0] or box[3] <= box[1]:
        raise C4mError(f"empty box {box} nm")
    return geometry.Rect(left=um(box[0]), bottom=um(box[1]), right=um(box[2]), top=um(box[3]))


class PlanCell(design_factory.FactoryCell):
    def __init__(self, *, name, fab, plan):
        super().__init__(name=name, fab=fab)
        circuit = self.new_circuit()
        nets = {net: circuit.new_net(name=net, external=net in plan.ports) for net in sorted(plan.nets)}
        layouter = self.new_circuitlayouter()
        body = nets.get(plan.body)
        in_well = {"well": NWELL, "well_net": body}

        # place the transistors
        for gate, kind, x, y in plan.transistors:
            device = gate.device
            instance = circuit.instantiate(NMOS if kind == "n" else PMOS, name=gate.name, l=um(GATE_L), w=um(gate.width))
            for port, net in (("sourcedrain1", device.drain), ("gate", device.gate), ("sourcedrain2", device.source),
                              ("bulk", device.bulk)):
                nets[net].childports += instance.ports[port]
            layouter.place(instance, x=um(x), y=um(y))

        # draw Activ, contacts, poly and Metal1
        tie_implant = {"implant": PSD, "implant_enclosure": property_.Enclosure(um(RULES_NM["pSD.c1"]))}
        for net, kind, box in plan.actives:
            extra = {"p": {"implant": PSD, **in_well}, "ntap": in_well, "ptap": tie_implant}.get(kind, {})
            layouter.add_wire(net=nets[net], wire=ACTIVE, shape=rectangle(box), **extra)
        for net, kind, x, y, rows, columns in plan.contacts:
            if kind == "poly":
                extra = {"bottom": POLY, "bottom_enclosure": property_.Enclosure(um(RULES_NM["Cnt.d"]))}
            else:
                extra = {"bottom": ACTIVE, "bottom_enclosure": property_.Enclosure(um(RULES_NM["Cnt.c"]))}
                if kind == "p":
                    extra.update(bottom_implant=PSD, bottom_well=NWELL, well_net=body)
                elif kind == "ntap":
                    extra.update(bottom_well=NWELL, well_net=body)
                elif kind == "ptap":
                    extra.update(bottom_implant=PSD, bottom_implant_enclosure=property_.Enclosure(um(RULES_NM["pSD.c1"])))
            layouter.add_wire(net=nets[net], wire=CONTACT, x=um(x), y=um(y), rows=rows, columns=columns, **extra)
        for net, box in plan.polys:
            layouter.add_wire(net=nets[net], wire=POLY, shape=rectangle(box))
        for net, box in plan.metals:
            pin = {"pin": METAL1.pin} if plan.pins.get(net) == box else {}
            layouter.add_wire(net=nets[net], wire=METAL1, shape=rectangle(box), **pin)

        # draw the well, implants, oxide and outline
        outline = rectangle((0, 0, plan.width, HEIGHT))
        for net, box in plan.wells:
            layouter.add_wire(net=nets[net], wire=NWELL, shape=rectangle(box))
        for box in plan.psd:
            layouter.add_portless(prim=PSD, shape=rectangle(box))
        layouter.add_portless(prim=OXIDE, shape=outline)
        layouter.add_portless(prim=BOUNDARY, shape=outline)
        layouter.layout.boundary = outline

