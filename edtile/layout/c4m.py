"""PDKMaster backend for edtile cells"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from c4m.flexcell import factory as flexcell_factory
from c4m.pdk import ihpsg13g2 as kit
from pdkmaster.design import factory as design_factory, library as design_library
from pdkmaster.io.klayout import export2db
from pdkmaster.technology import geometry, property_

from edtile import schematic as schematics
from edtile.template import DEVICE_WIDTHS, LAYERS, PAL3V3, RULES

NAME = "PDKMaster"
PFAL_WHY = ("PDKMaster's circuit layouter with hand placement on edtile's own pal3v3 canvas, written to GDS by "
            "pdkmaster-io-klayout. The active columns of c4m-flexcell can't draw a PFAL gate, because they put every "
            "PMOS bulk and an NWell tie on VDD, size a device only as the canvas minimum or the largest that fits, and "
            "route no gate over the PMOS.")
WHY = {
    "pfal_buf": PFAL_WHY,
    "pfal_and2": PFAL_WHY,
    "tap": ("PDKMaster's circuit layouter draws its NWell tie, PC pad and substrate tie as wires on edtile's own pal3v3 "
            "canvas. There is no transistor for c4m-flexcell to compose."),
    "tie": ("PDKMaster's circuit layouter with hand placement draws its two transistors, the VDD well island and the "
            "PC NWell band and side strips. The active columns of c4m-flexcell can't, because they put the PMOS in the "
            "canvas's NWell band, which is the row's PC well."),
    "fill": ("PDKMaster's circuit layouter draws its rails, PC NWell band and oxide on edtile's own pal3v3 canvas. "
             "There is no transistor for c4m-flexcell to compose."),
}
PFAL = ("pfal_buf", "pfal_and2")
CELLS = PFAL + ("tap", "tie", "fill")
SPICE = Path(__file__).resolve().parents[2] / "cells" / "spice"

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


# read the schematic's roles

@dataclass
class Network:
    out: str
    topology: str  # single, series or parallel
    devices: list  # a series pair from PC to out
    inner: str = ""


def roles(schematic):
    """({P1, P2, N1, N2: device}, {Y, Y_N: Network}) of a PFAL schematic."""
    missing = [port for port in ("PC", "Y", "Y_N", "VDD", "VSS") if port not in schematic.ports]
    if missing:
        raise C4mError(f"{schematic.path}: a PFAL cell needs the ports {', '.join(missing)}")
    shapes = {("pmos", "Y", "Y_N", "PC"): "P1", ("pmos", "Y_N", "Y", "PC"): "P2",
              ("nmos", "Y", "Y_N", "VSS"): "N1", ("nmos", "Y_N", "Y", "VSS"): "N2"}
    latch, function = {}, []
    for device in schematic.devices:
        body = "PC" if device.kind == "pmos" else "VSS"
        if device.bulk != body:
            raise C4mError(f"{schematic.path}: {device.name} has its bulk on {device.bulk}, not {body}")
        if nm(device.l) != GATE_L:
            raise C4mError(f"{schematic.path}: {device.name} has l = {device.l:g} um, and the row is drawn for "
                           f"l = {TEMPLATE.gate_length:g} um")
        role = next((role for (kind, out, gate, supply), role in shapes.items() if kind == device.kind
                     and device.gate == gate and {device.drain, device.source} == {out, supply}), None)
        if role and role not in latch:
            latch[role] = device
        elif device.kind == "nmos":
            function.append(device)
        else:
            raise C4mError(f"{schematic.path}: PMOS {device.name} is no part of a PFAL latch")
    if len(latch) != 4:
        raise C4mError(f"{schematic.path}: the latch lacks {', '.join(sorted(set(shapes.values()) - set(latch)))}")
    for device in function:
        if device.gate not in schematic.ports or device.gate in SUPPLIES + ("Y", "Y_N"):
            raise C4mError(f"{schematic.path}: function NMOS {device.name} has its gate on {device.gate}, which is no input port")
    networks = {out: network(schematic, function, out) for out in ("Y", "Y_N")}
    if sum(len(one.devices) for one in networks.values()) != len(function):
        raise C4mError(f"{schematic.path}: some function NMOS join neither Y nor Y_N")
    check_sizes(schematic, [("pmos", latch["P1"]), ("pmos", latch["P2"]), ("latch", latch["N1"]), ("latch", latch["N2"])]
                + [("function", device) for device in function])
    return latch, networks


def network(schematic, function, out):
    side = [device for device in function if out in device.terminals]
    inner = {net for device in side for net in device.terminals if net not in {"PC", "VSS", "Y", "Y_N"}}
    side += [device for device in function if device not in side and inner & set(device.terminals)]
    terminals = [set(device.terminals) for device in side]
    if len(side) == 1 and terminals[0] == {"PC", out}:
        return Network(out, "single", side)
    if len(side) == 2 and terminals[0] == terminals[1] == {"PC", out}:
        return Network(out, "parallel", side)
    if len(side) == 2 and len(inner) == 1:
        (net,) = inner
        first = next((device for device in side if set(device.terminals) == {"PC", net}), None)
        last = next((device for device in side if set(device.terminals) == {net, out}), None)
        if first and last:
            return Network(out, "series", [first, last], net)
    names = ", ".join(device.name for device in side) or "no device"
    raise C4mError(f"{schematic.path}: the function network to {out} is none of one NMOS, a series pair or a parallel pair ({names})")


def check_sizes(schematic, devices):
    for role, device in devices:
        low, high = DEVICE_WIDTHS[role]
        if not low <= device.w <= high:
            raise C4mError(f"{schematic.path}: {device.name} has w = {device.w:g} um, outside the {role} range of "
                           f"{low:g} to {high:g} um that the {NAME} backend places and wires")
        if nm(device.w) % GRID:
            raise C4mError(f"{schematic.path}: {device.name} has w = {device.w:g} um, off the {TEMPLATE.grid:g} um grid")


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


class Island:
    """The function network of one output, in the order it takes left of the latch.

    levels holds, from the bottom up, what lies above the network: a gate net (its lines, a bar across its fingers
    and a pin pad) or the Metal1 wire that joins the inner columns of a folded series pair.
    """

    def __init__(self, net):
        self.out = net.out
        if net.topology == "series":
            self.series(net)
            return

        # fold each device on its own; the columns alternate between PC and the output, which ends next to the latch
        groups = [fingers(device, finger_count(device)) for device in net.devices]
        parts = [gate for group in groups for gate in group]

        def column(index):
            return Column(net.out, "down") if (index + len(parts)) % 2 == 0 else Column("PC", "up")

        self.chain = [column(0)]
        for index, gate in enumerate(parts):
            self.chain += [gate, column(index + 1)]
        self.levels = [("gate", device.gate, group) for device, group in zip(net.devices, groups)]

    def series(self, net):
        first, last = net.devices
        count = max(finger_count(device) for device in net.devices)
        near, far = fingers(first, count), fingers(last, count)
        narrow = min(near + far, key=lambda gate: gate.width)
        if narrow.width < STRIP:
            raise C4mError(f"{narrow.device.name}: w = {narrow.device.w:g} um would fold into fingers under {um(STRIP):g} um, "
                           f"because its series partner needs {count}")
        out = net.out
        if count == 1:
            self.chain = [Column("PC", "up"), near[0], Column(net.inner, contacted=False), far[0], Column(out, "down")]
            self.levels = [("gate", first.gate, near), ("gate", last.gate, far)]
        else:
            # The two inner columns are joined in Metal1, so that LVS sees each device's fingers in parallel.
            inner = [Column(net.inner, "wire"), Column(net.inner, "wire")]
            self.chain = [Column("PC", "up"), near[0], inner[0], far[0], Column(out, "down"), far[1], inner[1],
                          near[1], Column("PC", "up")]
            self.levels = [("gate", last.gate, far), ("wire", net.inner, inner), ("gate", first.gate, near)]

    def mirrored(self):
        self.chain = self.chain[::-1]
        return self

    @property
    def gates(self):
        return self.chain[1::2]

    @property
    def columns(self):
        return self.chain[0::2]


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


class Cell:
    """The chains of one PFAL cell, placed and wired again on every try until each pin crosses a Metal2 track."""

    def __init__(self, name, schematic):
        self.name, self.schematic = name, schematic
        latch, networks = roles(schematic)
        self.left = Island(networks["Y"])
        self.right = Island(networks["Y_N"]).mirrored()
        n_gates = {role: fingers(latch[role], 1)[0] for role in ("N1", "N2")}
        p_gates = {role: fingers(latch[role], 1, P_BOTTOM)[0] for role in ("P1", "P2")}
        self.nmos = [Column("Y", "latch"), n_gates["N1"], Column("VSS", "rail"), n_gates["N2"], Column("Y_N", "latch")]
        self.pmos = [Column("Y", "drain"), p_gates["P1"], Column("PC", "up"), p_gates["P2"], Column("Y_N", "drain")]
        self.gaps = [Gap(), Gap(), Gap()]

    def plan(self):
        spacers = [item for chain in (self.left.chain, self.nmos, self.right.chain) for item in chain[0::2]] + self.gaps
        for attempt in range(WIDEN_LIMIT):
            plan, short = self.draw()
            if short is None:
                return plan
            after = min((item for item in spacers if item.x > short), key=lambda item: item.x)
            after.extra += WIDEN_STEP
        raise C4mError(f"{self.name}: a pin found no Metal2 track after {WIDEN_LIMIT} steps of {WIDEN_STEP} nm")

    def draw(self):
        """One try: (plan, None), or (None, x) when a pin needs more room right of x."""
        schematic = self.schematic
        nets = {*schematic.ports} | {net for device in schematic.devices for net in device.terminals}
        plan = Plan(self.name, schematic.ports, nets)
        self.place(plan)
        self.draw_devices(plan)
        self.draw_rails(plan)
        self.wire_columns(plan)
        self.draw_latch(plan)
        self.draw_well_tie(plan)
        for island in (self.left, self.right):
            short = self.draw_levels(plan, island)
            if short is not None:
                return None, short
        return self.check_pins(plan)

    def place(self, plan):
        left, right, gaps = self.left, self.right, self.gaps
        edge = place_chain(left.chain, MARGIN)
        gaps[0].x = edge
        edge = place_chain(self.nmos, edge + RULES_NM["Act.b"] + gaps[0].extra)
        gaps[1].x = edge
        edge = place_chain(right.chain, edge + RULES_NM["Act.b"] + gaps[1].extra)
        gaps[2].x = math.inf
        plan.width = ceil_to(edge + MARGIN + gaps[2].extra, SITE)

        # stack the PMOS on the latch NMOS gate lines
        for n_item, p_item in zip(self.nmos, self.pmos):
            if isinstance(n_item, Gate):
                p_item.left = n_item.left
            else:
                p_item.x = n_item.x
        span_columns(self.pmos)
        if max(gate.top for gate in self.pmos[1::2]) > P_TOP:
            raise C4mError(f"{self.name}: the PMOS rise above y = {TEMPLATE.pmos_band[1]:g} um")

    def draw_devices(self, plan):
        for chain, kind in ((self.left.chain, "n"), (self.nmos, "n"), (self.right.chain, "n"), (self.pmos, "p")):
            draw_chain(plan, chain, kind)

        # contact the columns, the PMOS drains below the PC pad
        for chain in (self.left.chain, self.nmos, self.right.chain):
            for column in chain[0::2]:
                if column.contacted:
                    column.metal = plan.column_contacts(column, "n")
        drain_top = PC_PAD[0] - RULES_NM["M1.b"] - RULES_NM["M1.c1"]
        for column in self.pmos[0::2]:
            column.metal = plan.column_contacts(column, "p", math.inf if column.route == "up" else drain_top)

    def draw_rails(self, plan):
        draw_rails(plan)
        plan.wells.append(("PC", (0, WELL, plan.width, HEIGHT)))
        substrate_tie(plan)

    def wire_columns(self, plan):
        # wire the latch: VSS to the rail, Y and Y_N from the channel to the PMOS drains, PC to the pad
        for n_column, p_column in zip(self.nmos[0::2], self.pmos[0::2]):
            left, right = n_column.x - CUT // 2, n_column.x + CUT // 2
            if n_column.net == "VSS":
                plan.metal("VSS", (left, 0, right, n_column.metal[1]))
            else:
                plan.metal(n_column.net, (left, UNDER[0], right, p_column.metal[1]))
        source = self.pmos[2]
        plan.metal("PC", (source.x - CUT // 2, source.metal[0], source.x + CUT // 2, PC_PAD[1]))

        # wire the islands: PC up to the pad, outputs down to the channel and along it to the latch
        for island, latch_column in ((self.left, self.nmos[0]), (self.right, self.nmos[-1])):
            for column in island.columns:
                left, right = column.x - CUT // 2, column.x + CUT // 2
                if column.route == "up":
                    plan.metal("PC", (left, column.metal[0], right, PC_PAD[1]))
                elif column.route == "down":
                    plan.metal(column.net, (left, UNDER[0], right, column.metal[1]))
            xs = [column.x for column in island.columns if column.route == "down"] + [latch_column.x]
            plan.metal(island.out, (min(xs) - CUT // 2, UNDER[0], max(xs) + CUT // 2, UNDER[1]))

    def draw_latch(self, plan):
        """Gate lines from the NMOS to the PMOS, and the cross-coupling wires, which are the Y and Y_N pins."""
        n1, n2 = self.nmos[1], self.nmos[3]
        for n_gate, p_gate in ((n1, self.pmos[1]), (n2, self.pmos[3])):
            plan.polys.append((n_gate.net, (n_gate.left, n_gate.top, n_gate.right, p_gate.bottom)))
        lowest = max(max(n1.top, n2.top) + RULES_NM["Cnt.e"] + CUT // 2, self.nmos[2].metal[1] + RULES_NM["M1.b"] + PAD // 2)
        y_wire = ceil_to(lowest, GRID)
        yn_wire = y_wire + LEVEL
        if yn_wire + PAD // 2 + RULES_NM["M1.b"] > self.pmos[2].metal[0] or yn_wire + CUT // 2 + RULES_NM["Cnt.e"] > P_BOTTOM:
            raise C4mError(f"{self.name}: the cross-coupling does not fit between the latch NMOS and the PMOS")
        plan.contacts.append(("Y", "poly", n2.centre, y_wire, 1, 1))
        plan.contacts.append(("Y_N", "poly", n1.centre, yn_wire, 1, 1))

        # Each pin's free end gives way by 5 nm where needed, so that its label, at the centre, lies on the grid.
        end = CUT // 2 + RULES_NM["M1.c1"]
        y_box = [self.nmos[0].x - CUT // 2, y_wire - PAD // 2, n2.centre + end, y_wire + PAD // 2]
        y_box[2] -= (y_box[0] + y_box[2]) % (2 * GRID)
        yn_box = [n1.centre - end, yn_wire - PAD // 2, self.nmos[-1].x + CUT // 2, yn_wire + PAD // 2]
        yn_box[0] += (yn_box[0] + yn_box[2]) % (2 * GRID)
        plan.metal("Y", y_box, pin=True)
        plan.metal("Y_N", yn_box, pin=True)

    def draw_well_tie(self, plan):
        """pSD over the PMOS, and left of it an NWell tie under the PC pad, which joins every PC column."""
        p1, p2 = self.pmos[1], self.pmos[3]
        psd_left = p1.left - END - RULES_NM["pSD.c"]
        plan.psd.append((psd_left, WELL, p2.right + END + RULES_NM["pSD.c"], max(p1.top, p2.top) + RULES_NM["pSD.i1"]))
        tie_left = RULES_NM["NW.e1"]
        count = (psd_left - RULES_NM["pSD.d1"] - tie_left - STRIP) // PITCH + 1
        if count < 1:
            raise C4mError(f"{self.name}: no room for the NWell tie left of the PMOS")
        tie_right = tie_left + STRIP + (count - 1) * PITCH
        plan.actives.append(("PC", "ntap", (tie_left, PC_Y - STRIP // 2, tie_right, PC_Y + STRIP // 2)))
        plan.contacts.append(("PC", "ntap", (tie_left + tie_right) // 2, PC_Y, 1, count))
        xs = [column.x for island in (self.left, self.right) for column in island.columns if column.route == "up"]
        xs += [self.pmos[2].x, tie_left + STRIP // 2]
        pad = [min(xs) - CUT // 2, PC_PAD[0], max(xs) + CUT // 2, PC_PAD[1]]
        pad[2] += (pad[0] + pad[2]) % (2 * GRID)
        plan.metal("PC", pad, pin=True)

    def draw_levels(self, plan, island):
        """Inner wires first, then gate lines, bars and pin pads; returns x when a pad needs more room right of it."""
        lowest = max(gate.top for gate in island.gates) + RULES_NM["Cnt.e"] + CUT // 2
        for column in island.columns:
            if column.route == "down":
                lowest = max(lowest, column.metal[1] + RULES_NM["M1.b"] + PAD // 2)
        base = ceil_to(lowest, GRID)
        levels = [(base + index * LEVEL, kind, net, members) for index, (kind, net, members) in enumerate(island.levels)]
        if levels[-1][0] + PAD // 2 + RULES_NM["M1.b"] > PC_PAD[0]:
            raise C4mError(f"{self.name}: the pins of the {island.out} network rise into the PC pad")
        for y, kind, net, members in levels:
            if kind == "wire":
                xs = [column.x for column in members]
                plan.metal(net, (min(xs) - CUT // 2, y - CUT // 2, max(xs) + CUT // 2, y + CUT // 2))
                for column in members:
                    plan.metal(net, (column.x - CUT // 2, column.metal[0], column.x + CUT // 2, y))
        for y, kind, net, members in levels:
            if kind != "gate":
                continue
            for gate in members:
                plan.polys.append((net, (gate.left, gate.top, gate.right, y + POLY_PAD // 2)))
            if len(members) > 1:
                plan.polys.append((net, (min(gate.left for gate in members), y - POLY_PAD // 2,
                                         max(gate.right for gate in members), y + POLY_PAD // 2)))
            found = pad_room(plan, y, members)
            if not isinstance(found, tuple):
                return found
            gate, low, high = found
            plan.contacts.append((net, "poly", gate.centre, y, 1, 1))
            plan.metal(net, (low, y - PAD // 2, high, y + PAD // 2), pin=True)
        return None

    def check_pins(self, plan):
        short = check_pins(plan)
        return (None, short) if short is not None else (plan, None)


def pad_room(plan, y, members):
    """(gate, low, high) of a pad at height y over one of the gates, crossing a Metal2 track; else the x right of which room is short."""
    band = (y - PAD // 2 - RULES_NM["M1.b"], y + PAD // 2 + RULES_NM["M1.b"])
    blocking = [box for net, box in plan.metals if box[1] < band[1] and box[3] > band[0]]
    short = None
    for gate in members:
        low, high, inside = EDGE, plan.width - EDGE, False
        for box in blocking:
            if box[2] <= gate.centre:
                low = max(low, box[2] + RULES_NM["M1.b"])
            elif box[0] >= gate.centre:
                high = min(high, box[0] - RULES_NM["M1.b"])
            else:
                inside = True
        high -= (low + high) % (2 * GRID)
        if not inside and low <= gate.centre - CUT // 2 and gate.centre + CUT // 2 <= high and track_in(low, high) is not None:
            return gate, low, high
        short = gate.centre if short is None else short
    return short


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


# physical and static cells

TIE_BAND = nm(TEMPLATE.tie_band)
EDGE_WELL = nm(TEMPLATE.edge_well)
WELL_SPACE = nm(TEMPLATE.well_spacing)

# A square NWell tie meets the Activ area rule (Act.d) with one contact.
NTAP = ceil_to(math.ceil(math.sqrt(RULES["Act.d"]) * 1000), 10)

# The tie's NMOS sits low, with its contacts clear of the VSS rail by the wide-metal space (M1.e).
TIE_NMOS_BOTTOM = RAIL_HALF + RULES_NM["M1.e"] + RULES_NM["M1.c1"] - RULES_NM["Cnt.c"]


def physical_schematic(name, schematic, ports, count):
    if set(schematic.ports) != set(ports):
        raise C4mError(f"{schematic.path}: {name} has ports {' '.join(schematic.ports)}, not {' '.join(ports)}")
    if len(schematic.devices) != count:
        raise C4mError(f"{schematic.path}: {name} should hold {count} devices, not {len(schematic.devices)}")


def fill_plan(name, schematic):
    physical_schematic(name, schematic, ("VDD", "VSS"), 0)
    plan = Plan(name, schematic.ports, {"VDD", "VSS", "pc_well"}, SITE)
    draw_rails(plan)
    plan.wells.append(("pc_well", (0, WELL, plan.width, HEIGHT)))
    return plan


def tap_plan(name, schematic):
    physical_schematic(name, schematic, SUPPLIES, 0)
    margin = RULES_NM["NW.e1"]
    width = ceil_to(2 * margin + STRIP + PITCH, SITE)
    plan = Plan(name, schematic.ports, set(SUPPLIES), width)
    draw_rails(plan)
    plan.wells.append(("PC", (0, WELL, width, HEIGHT)))
    substrate_tie(plan)

    # tie the NWell to the PC pad, which reaches past it to a Via1 on the Metal2 tracks at either end
    left, right = margin, width - margin
    count = (right - left - STRIP) // PITCH + 1
    plan.actives.append(("PC", "ntap", (left, PC_Y - STRIP // 2, right, PC_Y + STRIP // 2)))
    plan.contacts.append(("PC", "ntap", (left + right) // 2, PC_Y, 1, count))
    first = track_in(left - VIA_HALF, right)
    last = first + (right - first) // nm(TEMPLATE.m2_pitch) * nm(TEMPLATE.m2_pitch)
    plan.metal("PC", centred((min(left, first - VIA_HALF), PC_PAD[0], max(right, last + VIA_HALF), PC_PAD[1])), pin=True)
    return plan


def tie_devices(name, schematic):
    physical_schematic(name, schematic, ("HI", "LO", "VDD", "VSS"), 2)
    pmos = next((device for device in schematic.devices if device.kind == "pmos"), None)
    nmos = next((device for device in schematic.devices if device.kind == "nmos"), None)
    if not (pmos and nmos and {pmos.drain, pmos.source} == {"HI", "VDD"} and pmos.gate == "LO" and pmos.bulk == "VDD"
            and {nmos.drain, nmos.source} == {"LO", "VSS"} and nmos.gate == "HI" and nmos.bulk == "VSS"):
        raise C4mError(f"{schematic.path}: {name} needs a PMOS from HI to VDD with gate LO and bulk VDD, and an NMOS from LO "
                       "to VSS with gate HI and bulk VSS")
    for device in (pmos, nmos):
        if nm(device.l) != GATE_L:
            raise C4mError(f"{schematic.path}: {device.name} has l = {device.l:g} um, and the row is drawn for "
                           f"l = {TEMPLATE.gate_length:g} um")
        if nm(device.w) % GRID or nm(device.w) < STRIP:
            raise C4mError(f"{schematic.path}: {device.name} has w = {device.w:g} um, under {um(STRIP):g} um or off the "
                           f"{TEMPLATE.grid:g} um grid")
    return pmos, nmos


def tie_plan(name, schematic):
    """PMOS and its VDD tie in an NWell island, NMOS left of it; PC NWell only in the band and side strips."""
    pmos, nmos = tie_devices(name, schematic)
    enclosure = RULES_NM["NW.c1"]
    island_left = EDGE_WELL + WELL_SPACE
    band = HEIGHT - TIE_BAND
    island_top = band - WELL_SPACE

    # place the NMOS at the left, clear of the island by NW.d1
    n_gate = fingers(nmos, 1, TIE_NMOS_BOTTOM)[0]
    n_chain = [Column("LO"), n_gate, Column("VSS")]
    n_right = place_chain(n_chain, MARGIN)
    if n_right > island_left - RULES_NM["NW.d1"]:
        raise C4mError(f"{name}: the NMOS does not fit left of the PMOS island")

    # place the PMOS below the island top, and right of it its VDD tie
    p_top = island_top - enclosure
    p_gate = fingers(pmos, 1, p_top - nm(pmos.w))[0]
    p_chain = [Column("HI"), p_gate, Column("VDD")]
    p_left = island_left + enclosure
    p_right = place_chain(p_chain, p_left)
    tie_left = p_right + RULES_NM["pSD.c"] + RULES_NM["pSD.d1"]
    tie_box = (tie_left, p_top - NTAP, tie_left + NTAP, p_top)
    width = ceil_to(tie_box[2] + enclosure + WELL_SPACE + EDGE_WELL, SITE)
    island = (island_left, min(p_gate.bottom, tie_box[1]) - enclosure, width - island_left, island_top)
    if island[1] < WELL_SPACE // 2:
        raise C4mError(f"{name}: a PMOS of w = {pmos.w:g} um brings its island within NW.b1 of the island of a tie "
                       "mirrored across VSS")

    # HI runs under the PMOS and over the NMOS, LO over the PMOS
    clear = -RULES_NM["Cnt.c"] + RULES_NM["M1.c1"] + RULES_NM["M1.b"] + PAD // 2
    hi_y = ceil_to(max(n_gate.top + clear, n_gate.top + RULES_NM["Cnt.e"] + CUT // 2,
                       nm(TEMPLATE.vbias_track) + nm(TEMPLATE.track_pitch)), GRID)
    lo_y = ceil_to(p_top + clear, GRID)
    if hi_y + PAD + RULES_NM["M1.b"] > lo_y:
        raise C4mError(f"{name}: an NMOS of w = {nmos.w:g} um leaves no room for the HI wire below the LO wire")

    plan = Plan(name, schematic.ports, {"HI", "LO", "VDD", "VSS", "pc_well"}, width, body="VDD")
    draw_rails(plan)
    plan.wells += [("pc_well", (0, band, width, HEIGHT)), ("pc_well", (0, WELL, EDGE_WELL, band)),
                   ("pc_well", (width - EDGE_WELL, WELL, width, band)), ("VDD", island)]
    plan.psd.append((p_left - RULES_NM["pSD.c"], p_gate.bottom - RULES_NM["pSD.i1"], p_right + RULES_NM["pSD.c"],
                     p_top + RULES_NM["pSD.i1"]))
    draw_chain(plan, n_chain, "n")
    draw_chain(plan, p_chain, "p")
    low, ground = n_chain[0::2]
    drain, source = p_chain[0::2]
    for column in n_chain[0::2]:
        column.metal = plan.column_contacts(column, "n")
    for column in p_chain[0::2]:
        column.metal = plan.column_contacts(column, "p")
    plan.actives.append(("VDD", "ntap", tie_box))
    tie_x, tie_y = (tie_box[0] + tie_box[2]) // 2, (tie_box[1] + tie_box[3]) // 2
    plan.contacts.append(("VDD", "ntap", tie_x, tie_y, 1, 1))

    # draw the gate lines up to their contacts
    for gate, y in ((n_gate, hi_y), (p_gate, lo_y)):
        plan.polys.append((gate.net, (gate.left, gate.top, gate.right, y + POLY_PAD // 2)))
        plan.contacts.append((gate.net, "poly", gate.centre, y, 1, 1))

    # wire VDD and VSS to the rails
    rail = HEIGHT - RAIL_HALF
    plan.metal("VDD", (source.x - CUT // 2, source.metal[0], source.x + CUT // 2, rail))
    plan.metal("VDD", (tie_x - CUT // 2, tie_y - CUT // 2 - RULES_NM["M1.c1"], tie_x + CUT // 2, rail))
    plan.metal("VSS", (ground.x - CUT // 2, 0, ground.x + CUT // 2, ground.metal[1]))

    # wire LO up and over to the PMOS gate, HI down and over to the NMOS gate
    plan.metal("LO", (low.x - CUT // 2, low.metal[0], low.x + CUT // 2, lo_y))
    plan.metal("HI", (drain.x - CUT // 2, min(hi_y, drain.metal[0]), drain.x + CUT // 2, drain.metal[1]))
    end = CUT // 2 + RULES_NM["M1.c1"]
    plan.metal("LO", centred((low.x - CUT // 2, lo_y - PAD // 2, p_gate.centre + end, lo_y + PAD // 2)), pin=True)
    plan.metal("HI", centred((n_gate.centre - end, hi_y - PAD // 2, drain.x + CUT // 2, hi_y + PAD // 2), side=0), pin=True)
    if check_pins(plan) is not None:
        raise C4mError(f"{name}: a pin crosses no Metal2 track")
    return plan


PLANNERS = {"tap": tap_plan, "tie": tie_plan, "fill": fill_plan}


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


def plan_for(name, spice_path=None):
    """The plan of cell name from the schematic at spice_path (default cells/spice/NAME.spice)."""
    if name not in CELLS:
        raise C4mError(f"the {NAME} backend draws {', '.join(CELLS[:-1])} and {CELLS[-1]}, not '{name}'")
    path = Path(spice_path) if spice_path else SPICE / f"{name}.spice"
    try:
        schematic = schematics.read(path, name)
    except schematics.SchematicError as error:
        raise C4mError(str(error)) from error
    if name in PLANNERS:
        return PLANNERS[name](name, schematic)
    return Cell(name, schematic).plan()


def draw(name, folder, spice_path=None):
    """Write folder/NAME.gds with the top cell NAME; returns its plan."""
    plan = plan_for(name, spice_path)
    grid = canvas()
    library = design_library.RoutingGaugeLibrary(name="edtile_c4m", tech=kit.tech, routinggauge=grid.routinggauge)
    factory = flexcell_factory.StdCellFactory(lib=library, cktfab=kit.cktfab, layoutfab=kit.layoutfab, canvas=grid)
    factory.new_cell(name=name, cell_class=PlanCell, plan=plan)

    # The kit maps prBoundary to 189/0, and the row's outline is on 189/4.
    layers = {**kit.gds_layers, BOUNDARY.name: LAYERS["prBoundary"]}
    layout = export2db(library, gds_layers=layers, textgds_layers=kit.textgds_layers, add_pin_label=True)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    layout.cell(name).write(str(path))
    return plan


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m edtile.layout.c4m",
                                     description=f"Draw edtile cells with {NAME} on the {TEMPLATE.name} row.")
    parser.add_argument("--out", type=Path, default=Path("build/c4m"), help="folder for NAME.gds (default build/c4m)")
    parser.add_argument("--spice", type=Path, help="folder of the schematics NAME.spice (default cells/spice)")
    parser.add_argument("cells", nargs="+", metavar="cell", help=" or ".join(CELLS))
    options = parser.parse_args(argv)
    failed = 0
    for name in options.cells:
        try:
            plan = draw(name, options.out, options.spice / f"{name}.spice" if options.spice else None)
        except C4mError as error:
            print(f"FAIL  {name}: {error}")
            failed += 1
            continue
        print(f"wrote {options.out / name}.gds ({plan.sites} sites, {len(plan.transistors)} transistors)")
    if failed:
        print(f"error: {failed} of {len(options.cells)} cells were not drawn", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
