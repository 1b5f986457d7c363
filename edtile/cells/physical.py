"""Physical and static cells: tap, tie and fill"""

from edtile.layout import kdb
from edtile.layout.kdb import CONT, ENDCAP, METAL_SPACE, POLY_END, Column, Gate, nm
from edtile.template import PAL3V3, RULES

BACKEND = kdb.NAME
WHY = "no transistor to compose: rails, wells, ties and oxide only"
TIE_WHY = "two transistors in a VDD well island, drawn with the PFAL gates' chain helpers"
PAD = 290
NTAP = 360
CONT_GAP = 180
PSD_MARGIN = 200
PSD_EDGE = 160
PAD_REACH = 80  # the PC pad reaches past the NWell tie, so that a Via1 fits on either Metal2 track
NMOS_BOTTOM = 440

# PC NWell along the tie's VDD edge. With the flipped row's well it makes at least 3.1 um of NWell across the edge,
# so the nBuLay that the kit derives from NWell wider than 2.99 um runs unbroken along every row pair (NBL.a, NBL.b)
TIE_BAND = 1.55


class LayoutError(Exception):
    pass


def devices_of(schematic, expected):
    if len(schematic.devices) != expected:
        raise LayoutError(f"{schematic.path}: {schematic.name} should hold {expected} devices, not {len(schematic.devices)}")


def ports_of(schematic, expected):
    if set(schematic.ports) != set(expected):
        raise LayoutError(f"{schematic.path}: {schematic.name} has ports {' '.join(schematic.ports)}, not {' '.join(expected)}")


def fill(name, schematic, template=PAL3V3):
    ports_of(schematic, ("VDD", "VSS"))
    devices_of(schematic, 0)
    canvas = kdb.Canvas(name, template)
    kdb.frame(canvas, nm(template.site_width))
    return canvas


def tap(name, schematic, template=PAL3V3):
    ports_of(schematic, ("PC", "VDD", "VSS"))
    devices_of(schematic, 0)
    canvas = kdb.Canvas(name, template)
    margin = nm(RULES["NW.e1"])
    width = kdb.sites_for(canvas, 2 * margin + 2 * CONT + CONT_GAP)
    kdb.frame(canvas, width)
    pc_y = nm(template.pc_track)

    # tie the NWell to the PC pad
    canvas.box("Activ", margin, pc_y - NTAP // 2, width - margin, pc_y + NTAP // 2)
    xs = kdb.contact_row(margin + kdb.ACTIV_CONT, width - margin - kdb.ACTIV_CONT)
    for x in xs:
        kdb.contact(canvas, x, pc_y)
    pad = (margin - PAD_REACH, pc_y - PAD // 2, width - margin + PAD_REACH, pc_y + PAD // 2)
    canvas.pin("PC", *pad, at=label_at(template, name, "PC", pad))

    # tie the substrate to VSS
    oxide = nm(RULES["TGO.a"])
    low = oxide
    high = low + CONT + 2 * kdb.ACTIV_CONT
    canvas.box("Activ", oxide, low, width - oxide, high)
    for x in kdb.contact_row(oxide + kdb.ACTIV_CONT, width - oxide - kdb.ACTIV_CONT):
        kdb.contact(canvas, x, (low + high) // 2)
    canvas.box("Metal1", oxide, 0, width - oxide, high - kdb.ACTIV_CONT + ENDCAP)
    # keep pSD off the VSS edge, where a tap of the row below may sit at another x
    canvas.box("pSD", PSD_MARGIN, PSD_EDGE, width - PSD_MARGIN, high + nm(0.07))
    return canvas




def tie(name, schematic, template=PAL3V3):
    ports_of(schematic, ("HI", "LO", "VDD", "VSS"))
    devices_of(schematic, 2)
    pmos = next((device for device in schematic.devices if device.kind == "pmos"), None)
    nmos = next((device for device in schematic.devices if device.kind == "nmos"), None)
    if not (pmos and nmos and {pmos.drain, pmos.source} == {"HI", "VDD"} and pmos.gate == "LO" and pmos.bulk == "VDD"
            and {nmos.drain, nmos.source} == {"LO", "VSS"} and nmos.gate == "HI" and nmos.bulk == "VSS"):
        raise LayoutError(f"{schematic.path}: tie needs a PMOS HI-LO-VDD-VDD and an NMOS LO-HI-VSS-VSS")
    for device in (pmos, nmos):
        if nm(device.l) % 5 or nm(device.l) < nm(template.gate_length) or nm(device.w) % 5:
            raise LayoutError(f"{device.name}: w = {device.w} um or l = {device.l} um is off the grid or l is under Gat.a3")
    canvas = kdb.Canvas(name, template)
    height = nm(template.height)
    strip, spacing, enclosure = nm(template.edge_well), nm(template.well_spacing), nm(RULES["NW.c1"])
    band = height - nm(TIE_BAND)
    island_left = strip + spacing
    island_top = band - spacing

    # place the NMOS at the left, clear of the island by NW.d1
    low, ground = Column("LO"), Column("VSS")
    n_gate = Gate("HI", nm(nmos.w), nm(nmos.l), NMOS_BOTTOM)
    n_right = kdb.place([[low, n_gate, ground]], kdb.ACTIV_SPACE // 2)
    if n_right > island_left - nm(RULES["NW.d1"]) or n_gate.top > nm(template.nmos_band[1]):
        raise LayoutError(f"{name}: an NMOS of w = {nmos.w} um, l = {nmos.l} um does not fit beside the PMOS island")

    # place the PMOS and, right of it, its VDD tie in the island
    p_top = island_top - enclosure
    p_bottom = p_top - nm(pmos.w)
    drain, source = Column("HI"), Column("VDD")
    p_gate = Gate("LO", nm(pmos.w), nm(pmos.l), p_bottom)
    active_right = kdb.place([[drain, p_gate, source]], island_left + enclosure)
    tie_left = active_right + nm(RULES["pSD.c"]) + nm(RULES["pSD.d1"])
    tie_bottom = p_top - NTAP
    width = kdb.sites_for(canvas, tie_left + NTAP + nm(RULES["NW.e1"]) + spacing + strip)
    island_bottom = min(p_bottom, tie_bottom) - enclosure
    if island_bottom < spacing // 2:
        raise LayoutError(f"{name}: a PMOS of w = {pmos.w} um brings its island within NW.b1 of the island of a tie "
                          "mirrored across VSS")

    # HI runs under the PMOS and over the NMOS, LO over the PMOS
    hi_y = max(n_gate.top - kdb.ACTIV_CONT + ENDCAP + METAL_SPACE + PAD // 2,
               nm(template.vbias_track) + nm(template.track_pitch))
    lo_y = p_top - kdb.ACTIV_CONT + ENDCAP + METAL_SPACE + PAD // 2
    if hi_y + PAD // 2 + METAL_SPACE > lo_y - PAD // 2:
        raise LayoutError(f"{name}: the HI and LO wires do not fit between the NMOS and the PMOS")

    # draw wells, implants and actives
    kdb.frame(canvas, width, nwell=False)
    well = nm(template.nwell_bottom)
    canvas.box("NWell", 0, band, width, height)
    canvas.box("NWell", 0, well, strip, band)
    canvas.box("NWell", width - strip, well, width, band)
    canvas.box("NWell", island_left, island_bottom, width - island_left, island_top)
    canvas.box("pSD", island_left + enclosure - nm(RULES["pSD.c"]), p_bottom - nm(RULES["pSD.i1"]),
               active_right + nm(RULES["pSD.c"]), p_top + nm(RULES["pSD.i1"]))
    for chain in ([drain, p_gate, source], [low, n_gate, ground]):
        for box in kdb.actives(chain):
            canvas.box("Activ", *box)
    canvas.box("Activ", tie_left, tie_bottom, tie_left + NTAP, tie_bottom + NTAP)
    tie_x, tie_y = tie_left + NTAP // 2, tie_bottom + NTAP // 2
    kdb.contact(canvas, tie_x, tie_y)

    # draw the gate lines to their contacts, the NMOS's up to HI and the PMOS's up to LO
    canvas.box("GatPoly", n_gate.left, n_gate.bottom - POLY_END, n_gate.right, hi_y + 150)
    canvas.box("GatPoly", p_gate.left, p_bottom - POLY_END, p_gate.right, lo_y + 150)
    kdb.contact(canvas, n_gate.centre, hi_y)
    kdb.contact(canvas, p_gate.centre, lo_y)

    # wire VDD and VSS to the rails
    rail_bottom = height - nm(template.rail_width) // 2
    bottom, _ = kdb.column_contacts(canvas, source, p_bottom, p_top)
    canvas.box("Metal1", source.x - CONT // 2, bottom, source.x + CONT // 2, rail_bottom)
    canvas.box("Metal1", tie_x - CONT // 2, tie_y - CONT // 2 - ENDCAP, tie_x + CONT // 2, rail_bottom)
    _, top = kdb.column_contacts(canvas, ground, n_gate.bottom, n_gate.top)
    canvas.box("Metal1", ground.x - CONT // 2, 0, ground.x + CONT // 2, top)

    # wire LO up and over to the PMOS gate, HI down and over to the NMOS gate
    lowest = nm(template.rail_width) // 2 + nm(RULES["M1.e"]) + ENDCAP
    bottom, _ = kdb.column_contacts(canvas, low, lowest, n_gate.top)
    canvas.box("Metal1", low.x - CONT // 2, bottom, low.x + CONT // 2, lo_y)
    _, top = kdb.column_contacts(canvas, drain, p_bottom, p_top)
    canvas.box("Metal1", drain.x - CONT // 2, min(hi_y, p_bottom), drain.x + CONT // 2, top)
    lo_box = (low.x - CONT // 2, lo_y - PAD // 2, p_gate.centre + PAD // 2, lo_y + PAD // 2)
    hi_box = (n_gate.centre - PAD // 2, hi_y - PAD // 2, drain.x + CONT // 2, hi_y + PAD // 2)
    canvas.pin("LO", *lo_box, at=label_at(template, name, "LO", lo_box))
    canvas.pin("HI", *hi_box, at=label_at(template, name, "HI", hi_box))
    return canvas


def label_at(template, name, net, box):
    x = kdb.track_window(template, box[0], box[2])
    if x is None:
        raise LayoutError(f"{name}: the {net} pin crosses no Metal2 track")
    return x, (box[1] + box[3]) // 2 // 5 * 5
