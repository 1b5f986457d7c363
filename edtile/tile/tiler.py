"""Row tiler for power-clocked blocks"""

from dataclasses import dataclass, field

from edtile.template import PAL3V3

TAP = "tap"
FILL = "fill"
PHASES = 4

# DEF units of one um
UNITS = 1000

# block margins in nm: the west one holds the joins of the PC straps
WEST_MARGIN = 4800
EAST_MARGIN = 1920
SOUTH_MARGIN = 1680
NORTH_MARGIN = 1680

# PC strap, join and via stack, in nm
STRAP_WIDTH = 300
JOIN_WIDTH = 300
JOIN_PITCH = 960
PATCH = (210, 720)
VIA1 = "Via1_YX"
VIA2 = "Via2_YX"
VIA1_METAL1_HALF_WIDTH = 105
METAL2_PITCH = 480


class TileError(ValueError):
    pass


def nm(value):
    return int(round(value * UNITS))


@dataclass
class Placed:
    name: str
    cell: str
    x: int
    width: int
    pc_net: str = ""


@dataclass
class Row:
    index: int
    phase: int
    cells: list = field(default_factory=list)
    placed: list = field(default_factory=list)

    @property
    def name(self):
        return f"row{self.index}"

    @property
    def orient(self):
        return "N" if self.index % 2 == 0 else "FS"

    @property
    def net(self):
        return f"PC{self.phase}"


@dataclass
class Floorplan:
    design: str
    width: int
    height: int
    core_x: int
    core_y: int
    row_sites: int
    rows: list
    module: object
    macros: dict
    template: object = PAL3V3

    def row_y(self, row):
        return self.core_y + row.index * nm(self.template.height)

    def pc_track_y(self, row):
        """The PC track of a row, in block coordinates; it flips with the row."""
        track = nm(self.template.pc_track)
        if row.orient == "FS":
            track = nm(self.template.height) - track
        return self.row_y(row) + track


def _clock_phase(net):
    if net.startswith("PC") and net[2:].isdigit() and int(net[2:]) < PHASES:
        return int(net[2:])
    return None


def pc_is_signal(macro):
    """True for a cell whose LEF gives its PC pin as a signal, such as an idle spare."""
    pin = macro.pins.get("PC")
    return pin is not None and pin.use == "SIGNAL"


def _phase_of(instance, macros):
    pc = instance.pins.get("PC")
    if pc is None:
        return None
    if instance.cell not in macros:
        raise TileError(f"no LEF for cell {instance.cell}")
    phase = _clock_phase(pc)
    if pc_is_signal(macros[instance.cell]):
        if phase is not None:
            raise TileError(f"{instance.name}: the LEF of {instance.cell} gives PC as a signal, "
                            f"and it is on clock {pc}")
        return None
    if phase is None:
        raise TileError(f"{instance.name}: PC is on {pc}, not on one of PC0 to PC{PHASES - 1}")
    return phase


def assign_rows(module, macros):
    """Rows 2k and 2k+1 take the cells on PCk, a spare the pair of the cell listed before it, and a cell
    without a PC pin its first load's pair."""
    rows = [Row(index, index // 2) for index in range(2 * PHASES)]
    phases = {instance.name: _phase_of(instance, macros) for instance in module.instances}

    # An idle spare has its PC on a signal net and drives nothing, so no net ties it to a stage. It
    # takes the stage of the clocked cell listed before it, which lets the source put a spare into a
    # stage by listing it among that stage's cells.
    stage = None
    for instance in module.instances:
        if phases[instance.name] is not None:
            stage = phases[instance.name]
        elif "PC" in instance.pins:
            if stage is None:
                raise TileError(f"{instance.name} ({instance.cell}) has its PC on signal {instance.pins['PC']} "
                                f"and no clocked cell before it in the source, so it has no stage")
            phases[instance.name] = stage

    # static cells follow the first clocked cell or spare that reads one of their nets
    for instance in module.instances:
        if phases[instance.name] is not None:
            continue
        outputs = set(instance.pins.values()) - {"VDD", "VSS"}
        loads = [other for other in module.instances
                 if phases[other.name] is not None and outputs & set(other.pins.values())]
        if not loads:
            raise TileError(f"{instance.name} ({instance.cell}) has no PC pin and drives no clocked cell or spare")
        phases[instance.name] = phases[loads[0].name]
    return rows, phases


def fill_pairs(module, macros, rows, phases):
    """Share each pair's cells between its two rows, widest first into the lighter row."""
    order = {instance.name: n for n, instance in enumerate(module.instances)}
    for phase in range(PHASES):
        pair = rows[2 * phase:2 * phase + 2]
        members = [instance for instance in module.instances if phases[instance.name] == phase]
        members.sort(key=lambda instance: (-_width(macros, instance.cell), order[instance.name]))
        for instance in members:
            lighter = min(pair, key=lambda row: (sum(_width(macros, i.cell) for i in row.cells), row.index))
            lighter.cells.append(instance)
        for row in pair:
            row.cells.sort(key=lambda instance: order[instance.name])


def _width(macros, cell):
    if cell not in macros:
        raise TileError(f"no LEF for cell {cell}")
    return nm(macros[cell].width)


def lay_row(row, macros, total=None, template=PAL3V3):
    """Place a row: a tap at each end, taps so that no two are over the tap pitch apart, cells, then fill.

    Without `total` the row is as short as it can be. Returns the row's width in nm.
    """
    tap_width = _width(macros, TAP)
    fill_width = _width(macros, FILL)
    pitch = nm(template.tap_pitch_max)
    row.placed = []
    taps = 0

    def put(name, cell, x):
        width = _width(macros, cell)
        if width <= 0:
            raise TileError(f"{row.name}: {name} ({cell}) is {width} nm wide, so placing it does not advance the row")
        row.placed.append(Placed(name, cell, x, width))
        return x + width

    def put_tap(x):
        nonlocal taps
        end = put(f"{TAP}_r{row.index}_{taps}", TAP, x)
        taps += 1
        return end

    def room(x, width):
        # a tap after this cell must still sit within the pitch of the last tap
        last = max(p.x for p in row.placed if p.cell == TAP) + tap_width // 2
        return x + width + tap_width // 2 - last <= pitch

    x = put_tap(0)
    for instance in row.cells:
        width = _width(macros, instance.cell)
        if not room(x, width):
            x = put_tap(x)
        if not room(x, width):
            raise TileError(f"{instance.name} ({instance.cell}) is too wide to sit between two taps")
        x = put(instance.name, instance.cell, x)

    if total is not None:
        # take at most one step a site, so that a step that does not advance cannot loop
        end = total - tap_width
        steps = total // nm(template.site_width)
        fills = 0
        for _ in range(steps):
            if x >= end:
                break
            if not room(x, fill_width):
                # a tap that would reach into the end tap moves back over the fill before it
                while x + tap_width > end and row.placed[-1].cell == FILL:
                    x = row.placed.pop().x
                    fills -= 1
                x = put_tap(x)
                continue
            x = put(f"{FILL}_r{row.index}_{fills}", FILL, x)
            fills += 1
        if x < end:
            raise TileError(f"{row.name}: the fill stops at {x} nm after {steps} steps, one for each site of the row, "
                            f"short of the end tap at {end} nm")
        if x != end:
            raise TileError(f"{row.name} does not come out at {total} nm")
    return put_tap(x)


def plan(module, macros, template=PAL3V3):
    """Rows, placement and size of the block for a structural module."""
    for cell in (TAP, FILL):
        if cell not in macros:
            raise TileError(f"no LEF for the {cell} cell")
    rows, phases = assign_rows(module, macros)
    fill_pairs(module, macros, rows, phases)

    site = nm(template.site_width)
    natural = max(lay_row(row, macros, template=template) for row in rows)
    total = -(-natural // site) * site
    for row in rows:
        lay_row(row, macros, total, template)

    # PC nets of the placed cells; a PC pin that the LEF gives as a signal is routed on its own net
    for row in rows:
        for placed in row.placed:
            if "PC" in macros[placed.cell].pins and not pc_is_signal(macros[placed.cell]):
                placed.pc_net = row.net

    height = nm(template.height)
    return Floorplan(
        design=module.name,
        width=WEST_MARGIN + total + EAST_MARGIN,
        height=SOUTH_MARGIN + len(rows) * height + NORTH_MARGIN,
        core_x=WEST_MARGIN,
        core_y=SOUTH_MARGIN,
        row_sites=total // site,
        rows=rows,
        module=module,
        macros=macros,
        template=template,
    )


def pc_via_x(floorplan, placed):
    """The Metal2 track nearest the middle of a cell's PC pad, in block coordinates."""
    template = floorplan.template
    macro = floorplan.macros[placed.cell]
    track = template.pc_track
    pads = [rect for rect in macro.pins["PC"].on_layer("Metal1") if rect[1] < track < rect[3]]
    if not pads:
        raise TileError(f"{placed.cell}: no PC pad on the PC track at y = {track} um")
    low, _, high, _ = max(pads, key=lambda rect: rect[2] - rect[0])
    low = floorplan.core_x + placed.x + nm(low) + VIA1_METAL1_HALF_WIDTH
    high = floorplan.core_x + placed.x + nm(high) - VIA1_METAL1_HALF_WIDTH
    tracks = [x for x in range(-(-low // METAL2_PITCH) * METAL2_PITCH, high + 1, METAL2_PITCH)]
    if not tracks:
        raise TileError(f"{placed.name} ({placed.cell}): no Metal2 track fits a via on its PC pad")
    middle = (low + high) / 2
    return min(tracks, key=lambda x: (abs(x - middle), x))


def join_x(phase):
    """x of the Metal2 join of one phase's straps, in the west margin."""
    return JOIN_PITCH * (phase + 1)


def pc_wiring(floorplan):
    """Special wiring of every PC net: straps, via stacks, the west joins and the pin."""
    nets = {}
    for row in floorplan.rows:
        net = nets.setdefault(row.net, {"connections": [], "straps": [], "stacks": []})
        y = floorplan.pc_track_y(row)
        for placed in row.placed:
            if placed.pc_net:
                net["connections"].append(placed.name)
                net["stacks"].append((pc_via_x(floorplan, placed), y))
        net["straps"].append(y)

    wiring = {}
    row_end = floorplan.core_x + floorplan.row_sites * nm(floorplan.template.site_width)
    for name in sorted(nets):
        net = nets[name]
        phase = int(name[2:])
        x = join_x(phase)
        ys = sorted(net["straps"])
        wiring[name] = {
            "connections": net["connections"],
            "straps": [(x - JOIN_WIDTH // 2, y, row_end, y) for y in ys],
            "join": (x, ys[0] - STRAP_WIDTH // 2, x, ys[-1] + STRAP_WIDTH // 2) if len(ys) > 1 else None,
            "join_vias": [(x, y) for y in ys] if len(ys) > 1 else [],
            "stacks": net["stacks"],
            "pin": (0, ys[0], x, ys[0]),
        }
    return wiring


def write_def(floorplan, path):
    """The placed block as DEF: rows, fixed cells, pins and the PC special nets."""
    template = floorplan.template
    site = nm(template.site_width)
    module = floorplan.module
    wiring = pc_wiring(floorplan)
    lines = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        f"DESIGN {floorplan.design} ;",
        f"UNITS DISTANCE MICRONS {UNITS} ;",
        f"DIEAREA ( 0 0 ) ( {floorplan.width} {floorplan.height} ) ;",
    ]

    # rows in pairs that share VDD
    for row in floorplan.rows:
        lines.append(f"ROW {row.name} {template.name} {floorplan.core_x} {floorplan.row_y(row)} {row.orient} "
                     f"DO {floorplan.row_sites} BY 1 STEP {site} 0 ;")

    # components
    placed = [(row, p) for row in floorplan.rows for p in row.placed]
    lines.append(f"COMPONENTS {len(placed)} ;")
    for row, p in placed:
        lines.append(f"- {p.name} {p.cell} + FIXED ( {floorplan.core_x + p.x} {floorplan.row_y(row)} ) {row.orient} ;")
    lines.append("END COMPONENTS")

    # pins: signals are placed later, PC pins sit on their straps at the west edge
    power = {"VDD": "POWER", "VSS": "GROUND"}
    lines.append(f"PINS {len(module.ports)} ;")
    for port in module.ports:
        direction = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}[module.directions[port]]
        if port in wiring:
            x0, y, x1, _ = wiring[port]["pin"]
            half = STRAP_WIDTH // 2
            lines.append(f"- {port} + NET {port} + SPECIAL + DIRECTION INPUT + USE POWER")
            lines.append(f"  + PORT + LAYER Metal3 ( 0 {-half} ) ( {x1 - x0} {half} ) + FIXED ( {x0} {y} ) N ;")
        elif port in power:
            lines.append(f"- {port} + NET {port} + SPECIAL + DIRECTION INOUT + USE {power[port]} ;")
        elif port.startswith("PC"):
            raise TileError(f"port {port} has no row on its clock")
        else:
            lines.append(f"- {port} + NET {port} + DIRECTION {direction} + USE SIGNAL ;")
    lines.append("END PINS")

    # PC nets as power nets with their straps and via stacks
    lines.append(f"SPECIALNETS {len(wiring) + 2} ;")
    for name, net in wiring.items():
        connections = " ".join(f"( {instance} PC )" for instance in net["connections"])
        lines.append(f"- {name} ( PIN {name} ) {connections}")
        shapes = []
        for x0, y, x1, _ in net["straps"]:
            shapes.append(f"Metal3 {STRAP_WIDTH} + SHAPE STRIPE ( {x0} {y} ) ( {x1} {y} )")
        x0, y, x1, _ = net["pin"]
        shapes.append(f"Metal3 {STRAP_WIDTH} + SHAPE STRIPE ( {x0} {y} ) ( {x1} {y} )")
        if net["join"]:
            x, y0, _, y1 = net["join"]
            shapes.append(f"Metal2 {JOIN_WIDTH} + SHAPE STRIPE ( {x} {y0} ) ( {x} {y1} )")
            for x, y in net["join_vias"]:
                shapes.append(f"Metal2 0 + SHAPE STRIPE ( {x} {y} ) {VIA2}")
        for x, y in net["stacks"]:
            width, height = PATCH
            shapes.append(f"Metal2 {width} + SHAPE STRIPE ( {x} {y - height // 2} ) ( {x} {y + height // 2} )")
            shapes.append(f"Metal1 0 + SHAPE STRIPE ( {x} {y} ) {VIA1}")
            shapes.append(f"Metal2 0 + SHAPE STRIPE ( {x} {y} ) {VIA2}")
        lines.append("  + ROUTED " + shapes[0])
        lines += [f"    NEW {shape}" for shape in shapes[1:]]
        lines.append("  + USE POWER ;")
    lines.append("- VDD ( * VDD ) + USE POWER ;")
    lines.append("- VSS ( * VSS ) + USE GROUND ;")
    lines.append("END SPECIALNETS")

    # signal nets
    signals = {net: pins for net, pins in module.nets().items()
               if net not in wiring and net not in power}
    lines.append(f"NETS {len(signals)} ;")
    for net, pins in signals.items():
        terms = " ".join(f"( {instance} {pin} )" for instance, pin in pins)
        if net in module.directions:
            terms = f"( PIN {net} ) " + terms
        lines.append(f"- {net} {terms} ;")
    lines.append("END NETS")
    lines.append("END DESIGN")

    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")
    return wiring
