"""PFAL gate generators"""

import klayout.db as db

from edtile.layout import kdb
from edtile.layout.kdb import CONT, ENDCAP, METAL_SPACE, POLY_END, Column, Gate, nm
from edtile.template import PAL3V3, RULES

BACKEND = kdb.NAME
WHY = "the project's main path while the PDKMaster and c4m-flexcell route is tried apart"

# function NMOS stand this high, over a Metal1 channel that joins output columns below them
FUNCTION_BOTTOM = 820
UNDER = (460, 660)
# latch NMOS start here, so that their drain contacts keep M1.e from the VSS rail
LATCH_BOTTOM = 440
PAD = 290  # height of pin pads and wires: a Via1 then has its endcap along y
LEVEL = 480  # pitch of pin levels above the function NMOS
EDGE = 90  # half of M1.b and Gat.b, kept from the side edges
CROSS = (2520, 3360)  # Y and Y_N cross-coupling wires over the latch
NTAP = 360
MOST_FINGERS = 2


class LayoutError(Exception):
    pass


# read the schematic's roles

def roles(schematic):
    """(latch devices by role, {output: (topology, devices, internal net)})."""
    missing = [port for port in ("PC", "Y", "Y_N", "VDD", "VSS") if port not in schematic.ports]
    if missing:
        raise LayoutError(f"{schematic.path}: a PFAL cell needs the ports {', '.join(missing)}")
    latch, function = {}, []
    shapes = {("pmos", "Y", "Y_N", "PC"): "P1", ("pmos", "Y_N", "Y", "PC"): "P2",
              ("nmos", "Y", "Y_N", "VSS"): "N1", ("nmos", "Y_N", "Y", "VSS"): "N2"}
    for device in schematic.devices:
        body = "PC" if device.kind == "pmos" else "VSS"
        if device.bulk != body:
            raise LayoutError(f"{schematic.path}: {device.name} has its bulk on {device.bulk}, not {body}")
        role = next((role for (kind, out, gate, supply), role in shapes.items() if kind == device.kind and device.gate == gate
                     and {device.drain, device.source} == {out, supply}), None)
        if role and role not in latch:
            latch[role] = device
        elif device.kind == "nmos":
            function.append(device)
        else:
            raise LayoutError(f"{schematic.path}: {device.name} is no part of a PFAL latch")
    if len(latch) != 4:
        raise LayoutError(f"{schematic.path}: the latch lacks {', '.join(sorted(set(shapes.values()) - set(latch)))}")
    for device in function:
        if device.gate not in schematic.ports:
            raise LayoutError(f"{schematic.path}: function NMOS {device.name} has its gate on {device.gate}, which is no port")
    sides = {}
    for out in ("Y", "Y_N"):
        sides[out] = network(schematic, [device for device in function if reaches(device, out, function)], out)
    if sum(len(side[1]) for side in sides.values()) != len(function):
        raise LayoutError(f"{schematic.path}: some function NMOS join neither Y nor Y_N")
    return latch, sides


def reaches(device, out, function, seen=()):
    fixed = {"PC", "VSS", "Y", "Y_N"}
    if out in device.terminals:
        return True
    inner = [net for net in device.terminals if net not in fixed]
    return any(reaches(other, out, function, seen + (device,)) for other in function
               if other is not device and other not in seen and set(inner) & set(other.terminals))


def network(schematic, devices, out):
    nets = [set(device.terminals) for device in devices]
    if len(devices) == 1 and nets[0] == {"PC", out}:
        return "single", devices, None
    if len(devices) == 2 and nets[0] == nets[1] == {"PC", out}:
        return "parallel", devices, None
    if len(devices) == 2 and len(nets[0] & nets[1]) == 1:
        inner = (nets[0] & nets[1]).pop()
        first = next((device for device in devices if "PC" in device.terminals), None)
        last = next((device for device in devices if out in device.terminals), None)
        if inner not in ("PC", out, "VSS") and first and last and first is not last:
            return "series", [first, last], inner
    raise LayoutError(f"{schematic.path}: the function network to {out} is none of one NMOS, a series pair or a parallel pair "
                      f"({', '.join(device.name for device in devices) or 'no device'})")


def fingers(device, count):
    """Finger widths on the grid, summing to the device width."""
    total = nm(device.w)
    if total % 5:
        raise LayoutError(f"{device.name}: w = {device.w} um is off the 5 nm grid")
    each = total // count // 5 * 5
    return [each] * (count - 1) + [total - each * (count - 1)]


def length(device):
    value = nm(device.l)
    if value % 5 or value < nm(PAL3V3.gate_length):
        raise LayoutError(f"{device.name}: l = {device.l} um is off the grid or under Gat.a3 ({PAL3V3.gate_length} um)")
    return value


# build each side's chain

class Side:
    """The function network of one output, laid out as if the latch were to its right."""

    def __init__(self, out, topology, devices, inner, top):
        self.out, self.chains, self.tail, self.levels, self.under = out, [], [], [], False
        most = top - FUNCTION_BOTTOM

        def split(device, count=None):
            count = count or -(-nm(device.w) // most)
            if count > MOST_FINGERS:
                raise LayoutError(f"{device.name}: w = {device.w} um needs more than {MOST_FINGERS} fingers under "
                                  f"y = {top / 1000:g} um")
            return [Gate(device.gate, width, length(device), FUNCTION_BOTTOM, device.name) for width in fingers(device, count)]

        if topology == "single":
            (device,) = devices
            parts = split(device)
            if len(parts) == 1:
                self.tail = [Column("PC", "pc"), parts[0]]
                self.levels = [[("pad", parts)]]
            else:
                self.tail = [Column(out, "down"), parts[0], Column("PC", "pc"), parts[1]]
                self.levels = [[("bar", parts)]]
                self.under = True
        elif topology == "series":
            first, last = devices
            count = max(len(split(first)), len(split(last)))
            near, far = split(first, count), split(last, count)
            if count == 1:
                self.tail = [Column("PC", "pc"), near[0], Column(inner, "", contacted=False), far[0]]
                self.levels = [[("pad", near)], [("pad", far)]]
            else:
                inner_columns = [Column(inner, "inner"), Column(inner, "inner")]
                self.chains = [[Column("PC", "pc"), near[0], inner_columns[0], far[0], Column(out, "down"), far[1],
                                inner_columns[1], near[1], Column("PC", "pc")]]
                self.levels = [[("bar", far)], [("wire", inner_columns)], [("bar", near)]]
                self.under = True
        else:
            # fingers alternate about PC and output columns, outward from the latch's shared output column
            parts = [split(device) for device in devices]
            for n, gate in enumerate(parts[0] + parts[1]):
                self.tail = [Column("PC", "pc") if n % 2 == 0 else Column(out, "down"), gate] + self.tail
            self.levels = [[("pad" if len(part) == 1 else "bar", part) for part in parts]]
            self.under = any(isinstance(item, Column) and item.route == "down" for item in self.tail)
        self.gates = [item for chain in self.chains + [self.tail] for item in chain if isinstance(item, Gate)]
        self.columns = [item for chain in self.chains + [self.tail] for item in chain if isinstance(item, Column)]

    @property
    def top(self):
        return max(gate.top for gate in self.gates)

    def level(self, index, floor=0):
        return max(self.top + kdb.CONT_POLY_ACTIV + CONT // 2, floor) + index * LEVEL


# draw a whole cell

def pfal(name, schematic, template=PAL3V3):
    latch, sides = roles(schematic)
    top = nm(template.nmos_band[1])
    left = Side("Y", *sides["Y"], top)
    right = Side("Y_N", *sides["Y_N"], top)
    gates = {role: Gate(device.gate, nm(device.w), length(device), LATCH_BOTTOM, device.name)
             for role, device in latch.items() if role[0] == "N"}
    for role in ("P1", "P2"):
        if length(latch[role]) != gates["N" + role[1]].length:
            raise LayoutError(f"{latch[role].name} and {gates['N' + role[1]].device} share a gate line, so they need one l")
    shared = {"Y": Column("Y", "shared"), "Y_N": Column("Y_N", "shared")}
    ground = Column("VSS", "rail")
    row = [shared["Y"], gates["N1"], ground, gates["N2"], shared["Y_N"]]
    chains = (left.chains + [left.tail + row + right.tail[::-1]] + [chain[::-1] for chain in right.chains[::-1]])
    wide = [nm(latch[role].w) for role in ("P1", "P2")]
    needed = kdb.CONTACTED if wide[0] == wide[1] else kdb.STEPPED
    ground.extra = max(0, needed - (kdb.CONTACTED if gates["N1"].width == gates["N2"].width else kdb.STEPPED))
    pins = [pin for side in (left, right) for level in side.levels for kind, pin in level if kind != "wire"]
    for attempt in range(200):
        canvas, widen = draw(name, template, chains, left, right, latch, gates, shared, ground)
        if not widen:
            return canvas
        for column, amount in widen:
            column.extra += amount
    raise LayoutError(f"{name}: the pins {', '.join(pin[0].net for pin in pins)} found no Metal2 track after 200 tries")


def draw(name, template, chains, left, right, latch, gates, shared, ground):
    """Draw once; returns (canvas, [(column, extra nm it needs)])."""
    canvas = kdb.Canvas(name, template)
    edge = kdb.place(chains, kdb.ACTIV_SPACE // 2)
    width = kdb.sites_for(canvas, edge + kdb.ACTIV_SPACE // 2)
    height = nm(template.height)
    pc_y, well = nm(template.pc_track), nm(template.nwell_bottom)
    n1, n2 = gates["N1"], gates["N2"]

    # place the PMOS on the latch's gate lines
    pmos_bottom = nm(template.pmos_band[0])
    p_wide = {role: nm(latch[role].w) for role in ("P1", "P2")}
    p_top = pmos_bottom + max(p_wide.values())
    if p_top > nm(template.pmos_band[1]):
        raise LayoutError(f"{name}: PMOS of w = {max(p_wide.values()) / 1000:g} um rise above y = {template.pmos_band[1]} um")
    p_y = Column("Y", "")
    p_pc = Column("PC", "pc")
    p_yn = Column("Y_N", "")
    p_y.x = n1.left - kdb.END
    p_pc.x = (n1.right + n2.left) // 2
    p_yn.x = n2.right + kdb.END
    p1 = Gate("Y_N", p_wide["P1"], n1.length, pmos_bottom)
    p2 = Gate("Y", p_wide["P2"], n2.length, pmos_bottom)
    p1.left, p2.left = n1.left, n2.left
    pmos = [p_y, p1, p_pc, p2, p_yn]
    for column, around in ((p_y, [p1]), (p_pc, [p1, p2]), (p_yn, [p2])):
        column.bottom = min(gate.bottom for gate in around)
        column.top = max(gate.top for gate in around)

    # keep the NWell tie clear of the PMOS and of the cell's left edge
    widen = []
    tie_left = nm(RULES["NW.e1"])
    psd_left = p_y.x - CONT // 2 - kdb.ACTIV_CONT - nm(RULES["pSD.c"])
    shortfall = tie_left + NTAP + nm(RULES["pSD.d1"]) - psd_left
    if shortfall > 0:
        widen.append((shared["Y"], -(-shortfall // 10) * 10))
    psd_right = p_yn.x + CONT // 2 + kdb.ACTIV_CONT + nm(RULES["pSD.c"])
    if p_yn.x + CONT // 2 + kdb.ACTIV_CONT > width - tie_left:
        widen.append((chains[-1][-1], 10))
    if widen:
        return canvas, widen

    # draw Activ, implants and wells
    for chain in chains + [pmos]:
        for box in kdb.actives(chain):
            canvas.box("Activ", *box)
    tie_y = pc_y - NTAP // 2
    canvas.box("Activ", tie_left, tie_y, tie_left + NTAP, tie_y + NTAP)
    kdb.contact(canvas, tie_left + NTAP // 2, pc_y)
    psd_top = max(p_top + nm(RULES["pSD.i1"]), well + nm(RULES["pSD.a"]))
    canvas.box("pSD", psd_left, well, psd_right, psd_top)
    kdb.frame(canvas, width)

    # draw the latch gate lines and the cross-coupling
    for gate, pgate in ((n1, p1), (n2, p2)):
        canvas.box("GatPoly", gate.left, gate.bottom - POLY_END, gate.right, pgate.top + POLY_END)
    y_wire, yn_wire = CROSS
    if y_wire - CONT // 2 - kdb.CONT_POLY_ACTIV < max(n1.top, n2.top):
        raise LayoutError(f"{name}: latch NMOS of w up to {max(n1.width, n2.width) / 1000:g} um reach the cross-coupling")
    kdb.contact(canvas, n2.centre, y_wire)
    kdb.contact(canvas, n1.centre, yn_wire)

    # contact the NMOS columns
    rail_top = nm(template.rail_width) // 2
    lowest = rail_top + nm(RULES["M1.e"]) + ENDCAP
    metal = []
    for chain in chains:
        for column in chain[::2]:
            if not column.contacted:
                continue
            floor = lowest if column.route in ("rail", "shared", "down") else UNDER[1] + METAL_SPACE + ENDCAP
            if column.route == "rail":
                floor = column.bottom + kdb.ACTIV_CONT
            bottom, top = kdb.column_contacts(canvas, column, floor, height)
            x = (column.x - CONT // 2, column.x + CONT // 2)
            if column.route == "rail":
                metal.append((x[0], 0, x[1], top))
            elif column.route == "pc":
                metal.append((x[0], bottom, x[1], pc_y))
            elif column.route == "down":
                metal.append((x[0], UNDER[0], x[1], top))
            elif column.route == "shared":
                reach = y_wire if column.net == "Y" else yn_wire
                metal.append((x[0], UNDER[0], x[1], max(top, reach)))
            elif column.route == "inner":
                metal.append((x[0], bottom, x[1], top))

    # contact the PMOS columns below the PC bar
    bar = (pc_y - PAD // 2, pc_y + PAD // 2)
    drain_top = bar[0] - METAL_SPACE - ENDCAP
    for column, wire in ((p_y, y_wire), (p_yn, yn_wire)):
        bottom, top = kdb.column_contacts(canvas, column, column.bottom, drain_top)
        metal.append((column.x - CONT // 2, wire, column.x + CONT // 2, top))
    bottom, top = kdb.column_contacts(canvas, p_pc, p_pc.bottom, height)
    metal.append((p_pc.x - CONT // 2, bottom, p_pc.x + CONT // 2, pc_y))

    # join the output columns under the function NMOS
    for side, end in ((left, shared["Y"]), (right, shared["Y_N"])):
        downs = [column for column in side.columns if column.route == "down"]
        if downs:
            xs = [column.x for column in downs + [end]]
            metal.append((min(xs) - CONT // 2, UNDER[0], max(xs) + CONT // 2, UNDER[1]))

    # join the PC columns and the NWell tie on the PC bar
    pcs = [column.x for chain in chains for column in chain[::2] if column.route == "pc"] + [p_pc.x]
    bar_box = (min(pcs + [tie_left]) - CONT // 2, bar[0], max(pcs) + CONT // 2, bar[1])

    # draw the cross-coupling wires
    y_box = (shared["Y"].x - CONT // 2, y_wire - PAD // 2, n2.centre + PAD // 2, y_wire + PAD // 2)
    yn_box = (n1.centre - PAD // 2, yn_wire - PAD // 2, shared["Y_N"].x + CONT // 2, yn_wire + PAD // 2)

    # draw the function gates, their bars and inner wires, with the pins a Metal1 track clear of the VBIAS strap's vias
    pads = []
    floor = nm(template.vbias_track) + nm(template.track_pitch)
    for side in (left, right):
        for index, level in enumerate(side.levels):
            y = side.level(index, floor)
            if y + PAD // 2 + METAL_SPACE > bar[0] or y + nm(template.track_pitch) > pc_y:
                raise LayoutError(f"{name}: the pins of the {side.out} network rise into the PC bar")
            for kind, items in level:
                if kind == "wire":
                    xs = [column.x for column in items]
                    metal.append((min(xs) - CONT // 2, y - 100, max(xs) + CONT // 2, y + 100))
                    for column in items:
                        metal.append((column.x - CONT // 2, column.contacts[0] - CONT // 2 - ENDCAP, column.x + CONT // 2, y))
                    continue
                for gate in items:
                    canvas.box("GatPoly", gate.left, gate.bottom - POLY_END, gate.right, y + 150)
                if kind == "bar":
                    canvas.box("GatPoly", min(gate.left for gate in items), y - 150, max(gate.right for gate in items), y + 150)
                pads.append((items, y, kind))

    for box in metal + [bar_box]:
        canvas.box("Metal1", *box)
    canvas.pin("Y", *y_box, at=label_at(template, name, "Y", y_box))
    canvas.pin("Y_N", *yn_box, at=label_at(template, name, "Y_N", yn_box))
    canvas.pin("PC", *bar_box, at=label_at(template, name, "PC", bar_box))

    # fit each pin pad between the Metal1 already drawn
    taken = canvas.region("Metal1")
    for items, y, kind in pads:
        found = None
        for gate in items:
            low, high = slot(taken, gate.centre, y, width)
            x = kdb.track_window(template, low, high)
            if low <= gate.centre - CONT // 2 and gate.centre + CONT // 2 <= high:
                found = found or (gate, low, high, x)
                if x is not None:
                    found = (gate, low, high, x)
                    break
        if found is None:
            raise LayoutError(f"{name}: no room for the contact of {items[0].net}")
        gate, low, high, x = found
        if x is None:
            following = next_column(chains, gate)
            return canvas, [(following, 10)]
        kdb.contact(canvas, gate.centre, y)
        box = (low, y - PAD // 2, high, y + PAD // 2)
        canvas.pin(gate.net, *box, at=(x, y))
        taken = canvas.region("Metal1")
    return canvas, []


def slot(taken, x, y, width):
    """The free x range at height y, PAD high, around x, keeping M1.b from the Metal1 already drawn."""
    band = db.Box(EDGE, y - PAD // 2 - METAL_SPACE, width - EDGE, y + PAD // 2 + METAL_SPACE)
    low, high = EDGE, width - EDGE
    for box in (taken & db.Region(band)).each():
        box = box.bbox()
        if box.right <= x:
            low = max(low, box.right + METAL_SPACE)
        elif box.left >= x:
            high = min(high, box.left - METAL_SPACE)
        else:
            return x, x
    return low, high


def next_column(chains, gate):
    for chain in chains:
        if gate in chain:
            return chain[chain.index(gate) + 1]
    raise LayoutError(f"gate {gate} is in no chain")


def label_at(template, name, net, box):
    x = kdb.track_window(template, box[0], box[2])
    if x is None:
        raise LayoutError(f"{name}: the {net} pin crosses no Metal2 track")
    return x, (box[1] + box[3]) // 2 // 5 * 5
