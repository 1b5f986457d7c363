"""PFAL gates on the pal3v3 canvas"""

import math
from dataclasses import dataclass

from edtile.layout.canvas import (C4mError, CUT, Column, EDGE, END, GATE_L, GRID, Gap, Gate, HEIGHT, LEVEL, MARGIN,
                                   NAME, PAD, PC_PAD, PC_Y, PITCH, POLY_PAD, P_BOTTOM, P_TOP, Plan, RULES_NM, SITE,
                                   STRIP, SUPPLIES, TEMPLATE, UNDER, WELL, WIDEN_LIMIT, WIDEN_STEP, ceil_to,
                                   check_pins, draw_chain, draw_rails, finger_count, fingers, nm, place_chain,
                                   span_columns, substrate_tie, track_in, um)
from edtile.template import DEVICE_WIDTHS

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

