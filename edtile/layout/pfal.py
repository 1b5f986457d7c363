"""PFAL gates on the pal3v3 canvas"""

import math
from dataclasses import dataclass

from edtile.layout.canvas import (C4mError, CUT, Column, EDGE, END, FINGER_MAX, GATE_L, GRID, Gap, Gate, HEIGHT,
                                   INNER, LEVEL, MARGIN, NAME, N_TOP, PAD, PC_PAD, PC_Y, PITCH, POLY_PAD, P_BOTTOM,
                                   P_TOP, Plan, RULES_NM, SITE, STRIP, SUPPLIES, TEMPLATE, UNDER, WELL, WIDEN_LIMIT,
                                   WIDEN_STEP, ceil_to, centred, check_pins, draw_chain, draw_rails, finger_count,
                                   fingers, nm, place_chain, span_columns, substrate_tie, track_in, um)
from edtile.template import DEVICE_WIDTHS

# crossings of the latch
# A jumper column keeps Gat.b between its poly and the gate lines beside it.
JUMPER_END = POLY_PAD // 2 + RULES_NM["Gat.b"] - (END - STRIP // 2)
JUMPER_INNER = POLY_PAD + 2 * RULES_NM["Gat.b"] - INNER
WIRE_PITCH = PAD + RULES_NM["M1.b"]
# highest PMOS bottom whose drain contacts stay below the PC pad
P_HIGHEST = PC_PAD[0] - RULES_NM["M1.b"] - RULES_NM["M1.c1"] - CUT - RULES_NM["Cnt.c"]

# read the schematic's roles

@dataclass
class Network:
    out: str
    topology: str  # single, series, parallel or pairs
    devices: list  # a series pair from PC to out; for pairs both pairs, each from PC to out
    inner: str = ""
    inners: tuple = ()  # the inner nets of pairs, in the order of devices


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
    if len(side) == 4 and len(inner) == 2:
        pairs = [series_pair(side, net, out) for net in dict.fromkeys(net for device in side for net in device.terminals
                                                                      if net in inner)]
        if all(pairs) and len({device for pair in pairs for device in pair}) == 4:
            return Network(out, "pairs", [device for pair in pairs for device in pair],
                           inners=tuple(pair[0].drain if pair[0].drain != "PC" else pair[0].source for pair in pairs))
    names = ", ".join(device.name for device in side) or "no device"
    raise C4mError(f"{schematic.path}: the function network to {out} is none of one NMOS, a series pair, a parallel pair "
                   f"or two series pairs in parallel ({names})")


def series_pair(side, net, out):
    """(first, last) of the one series pair through net, or None."""
    first = [device for device in side if set(device.terminals) == {"PC", net}]
    last = [device for device in side if set(device.terminals) == {net, out}]
    return (first[0], last[0]) if len(first) == len(last) == 1 else None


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
        if net.topology == "pairs":
            self.pairs(net)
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

    def pairs(self, net):
        """PC at both ends and the output in the middle, each pair's inner column uncontacted."""
        for device in net.devices:
            count = finger_count(device)
            if count > 1:
                raise C4mError(f"{device.name}: w = {device.w:g} um needs {count} fingers, and two series pairs in "
                               f"parallel are drawn with one finger a device (w up to {um(FINGER_MAX):g} um)")
        first, last, other_first, other_last = (fingers(device, 1)[0] for device in net.devices)
        inner, other_inner = net.inners
        self.chain = [Column("PC", "up"), first, Column(inner, contacted=False), last, Column(net.out, "down"),
                      other_last, Column(other_inner, contacted=False), other_first, Column("PC", "up")]
        self.levels = [("gate", gate.net, [gate]) for gate in (last, other_last, first, other_first)]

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
        self.p_bottom = P_BOTTOM
        self.crossing, self.jumpers = self.find_crossings(schematic)
        self.low = {}  # y of each jumper's lower contact

    def find_crossings(self, schematic):
        """The inputs that cross the latch, in port order, and the columns between their gates that rise in poly.

        A crossing input is one Metal1 wire in a band above the latch's cross-coupling wires, from its leftmost to its
        rightmost gate, and each of its gates rises in poly to a contact on the wire. Every column that would rise in
        Metal1 through the band becomes a jumper: contact, poly through the band, contact. An input with gates of two
        devices in one island takes a band wire too, so that no poly bar joins them across other gate lines.
        """
        order = self.left.chain + self.nmos + self.right.chain
        sides = {}
        for side, island in enumerate((self.left, self.right)):
            for gate in island.gates:
                sides.setdefault(gate.net, []).append((side, gate.device))
        crossing = []
        for net in schematic.ports:
            found = sides.get(net, [])
            islands = {side for side, _ in found}
            if len(islands) > 1 or len({device for _, device in found}) > len(islands):
                crossing.append(net)
        jumpers = []
        for net in crossing:
            at = [index for index, item in enumerate(order) if isinstance(item, Gate) and item.net == net]
            for index in range(min(at) + 1, max(at)):
                column = order[index]
                if isinstance(column, Column) and column.route in ("up", "latch") and column not in jumpers:
                    jumpers.append(column)
        for column in jumpers:
            chain = next(chain for chain in (self.left.chain, self.nmos, self.right.chain) if column in chain)
            column.extra += JUMPER_END if column in (chain[0], chain[-1]) else JUMPER_INNER
        return crossing, jumpers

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
        if self.crossing:
            needed = self.draw_band(plan)
            if needed > self.p_bottom:
                self.p_bottom = needed
                return self.draw()
            check_poly(plan)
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
                p_item.bottom = self.p_bottom
            else:
                p_item.x = n_item.x
        span_columns(self.pmos)
        if max(gate.top for gate in self.pmos[1::2]) > P_TOP:
            raise C4mError(f"{self.name}: the PMOS rise above y = {TEMPLATE.pmos_band[1]:g} um (from y = "
                           f"{um(self.p_bottom):g} um they hold at most w = {um(P_TOP - self.p_bottom):g} um)")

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
            if n_column in self.jumpers:
                continue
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
                if column in self.jumpers:
                    # the jumper's lower contact, as low as Cnt.e leaves it above the Activ
                    low = self.low[column] = ceil_to(column.top + RULES_NM["Cnt.e"] + CUT // 2, GRID)
                    plan.contacts.append((column.net, "poly", column.x, low, 1, 1))
                    plan.metal(column.net, (left, column.metal[0], right, low + CUT // 2 + RULES_NM["M1.c1"]))
                elif column.route == "up":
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

        # jumper latch columns end on their own cross-coupling wire
        for column, y in ((self.nmos[0], y_wire), (self.nmos[-1], yn_wire)):
            if column in self.jumpers:
                self.low[column] = y
                plan.contacts.append((column.net, "poly", column.x, y, 1, 1))
                plan.metal(column.net, (column.x - CUT // 2, UNDER[0], column.x + CUT // 2, y))

    def draw_well_tie(self, plan):
        """pSD over the PMOS, and left of it an NWell tie under the PC pad, which joins every PC column."""
        p1, p2 = self.pmos[1], self.pmos[3]

        # a jumper's spacing moves a drain column out from its gate
        psd_left = min(p1.left - END, self.pmos[0].x - STRIP // 2) - RULES_NM["pSD.c"]
        psd_right = max(p2.right + END, self.pmos[-1].x + STRIP // 2) + RULES_NM["pSD.c"]
        plan.psd.append((psd_left, WELL, psd_right, max(p1.top, p2.top) + RULES_NM["pSD.i1"]))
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
        stack = [(kind, net, members) for kind, net, members in island.levels if kind != "gate" or net not in self.crossing]
        if not stack:
            return None
        levels = [(base + index * LEVEL, kind, net, members) for index, (kind, net, members) in enumerate(stack)]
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
            found = pad_room(plan, y, members, self.pad_limits(island))
            if not isinstance(found, tuple):
                return found
            gate, low, high = found
            plan.contacts.append((net, "poly", gate.centre, y, 1, 1))
            plan.metal(net, (low, y - PAD // 2, high, y + PAD // 2), pin=True)
        return None

    def draw_band(self, plan):
        """The crossing wires, the gate lines up to them and the jumpers; returns the PMOS bottom they need.

        The wires are pin pads (PAD high, so that a Via1 has its endcaps along y) at WIRE_PITCH, above all Metal1 that
        lies under their span. Above the top wire come M1.b, the jumpers' upper contacts and Cnt.e to the PMOS, so the
        PMOS bottom rises with the number of wires. It can rise to P_HIGHEST, where the drain contacts still fit below
        the PC pad, and the PMOS then hold at most P_TOP - P_BOTTOM of the cell.

        With the committed sizes the four wires of pfal_xor2 put the PMOS bottom at y = 4.845 um, so its PMOS can be
        up to w = 1.255 um, and the two wires of pfal_mux2 leave it at 4.40 um (up to 1.70 um). Both are above the
        1.2 um of the pmos range, which therefore sets the limit. The NMOS are held by the band instead. In pfal_xor2
        the band is 10 nm short of P_HIGHEST, so its latch NMOS can be at most 0.51 um, its function NMOS on PC at most
        1.005 um (the jumper beside them rises with them) and those on the output at most 1.435 um. In pfal_mux2 the
        latch and function NMOS can each be up to 1.415 um.
        """
        gates = [gate for island in (self.left, self.right) for gate in island.gates]
        end = CUT // 2 + RULES_NM["M1.c1"]
        spans = {}
        for net in self.crossing:
            centres = [gate.centre for gate in gates if gate.net == net]
            spans[net] = (min(centres) - end, max(centres) + end)
        left = min(span[0] for span in spans.values()) - RULES_NM["M1.b"]
        right = max(span[1] for span in spans.values()) + RULES_NM["M1.b"]

        # stack the wires above the Metal1 under their span
        floor = max(box[3] for net, box in plan.metals if box[1] < N_TOP and box[0] < right and box[2] > left)
        lowest = max(floor + RULES_NM["M1.b"] + PAD // 2,
                     max(gate.top for gate in gates if gate.net in spans) + RULES_NM["Cnt.e"] + CUT // 2)
        lowest = ceil_to(lowest, GRID)
        ys = {net: lowest + index * WIRE_PITCH for index, net in enumerate(self.crossing)}
        upper = lowest + (len(ys) - 1) * WIRE_PITCH + PAD // 2 + RULES_NM["M1.b"] + CUT // 2 + RULES_NM["M1.c1"]
        needed = ceil_to(upper + max(CUT // 2 + RULES_NM["Cnt.e"], POLY_PAD // 2 + RULES_NM["Gat.d"]), GRID)
        if needed > P_HIGHEST:
            raise C4mError(f"{self.name}: the {len(ys)} crossing wires need the PMOS at y = {um(needed):g} um, and their "
                           f"drain contacts stay below the PC pad only up to y = {um(P_HIGHEST):g} um")
        if needed > self.p_bottom:
            return needed

        # draw each wire, which is its input's pin, and the gate lines up to it
        for net, y in ys.items():
            plan.metal(net, centred((spans[net][0], y - PAD // 2, spans[net][1], y + PAD // 2)), pin=True)
            for gate in gates:
                if gate.net == net:
                    plan.polys.append((net, (gate.left, gate.top, gate.right, y + POLY_PAD // 2)))
                    plan.contacts.append((net, "poly", gate.centre, y, 1, 1))

        # carry every jumper through the band in poly
        for column in self.jumpers:
            left, right = column.x - CUT // 2, column.x + CUT // 2
            plan.polys.append((column.net, (column.x - POLY_PAD // 2, self.low[column] - POLY_PAD // 2,
                                            column.x + POLY_PAD // 2, upper + POLY_PAD // 2)))
            plan.contacts.append((column.net, "poly", column.x, upper, 1, 1))
            bottom = upper - CUT // 2 - RULES_NM["M1.c1"]
            if column.route == "latch":
                drain = next(item for item in self.pmos[0::2] if item.x == column.x)
                plan.metal(column.net, (left, bottom, right, drain.metal[1]))
            else:
                plan.metal(column.net, (left, bottom, right, PC_PAD[1]))
        return self.p_bottom

    def pad_limits(self, island):
        """How far an island's pads may reach: never past the latch's outer columns, which a jumper leaves open."""
        if island is self.left:
            return EDGE, self.nmos[0].x + CUT // 2
        return self.nmos[-1].x - CUT // 2, math.inf

    def check_pins(self, plan):
        short = check_pins(plan)
        return (None, short) if short is not None else (plan, None)


def check_poly(plan):
    """Refuse poly of two nets closer than Gat.b, such as a gate line to the band that meets a level's bar."""
    spacing = RULES_NM["Gat.b"]
    for at, (net, box) in enumerate(plan.polys):
        for other, other_box in plan.polys[at + 1:]:
            if other != net and box[0] < other_box[2] + spacing and other_box[0] < box[2] + spacing \
                    and box[1] < other_box[3] + spacing and other_box[1] < box[3] + spacing:
                raise C4mError(f"{plan.name}: the poly of {net} at {box} nm comes within Gat.b of the poly of {other} "
                               f"at {other_box} nm")


def pad_room(plan, y, members, limits=(EDGE, math.inf)):
    """(gate, low, high) of a pad at height y over one of the gates, crossing a Metal2 track; else the x right of which room is short."""
    band = (y - PAD // 2 - RULES_NM["M1.b"], y + PAD // 2 + RULES_NM["M1.b"])
    blocking = [box for net, box in plan.metals if box[1] < band[1] and box[3] > band[0]]
    short = None
    for gate in members:
        low, high, inside = max(EDGE, limits[0]), min(plan.width - EDGE, limits[1]), False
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

