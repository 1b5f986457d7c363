"""Physical and static cells on the pal3v3 canvas"""

import math

from edtile.layout.canvas import (C4mError, CUT, Column, GATE_L, GRID, HEIGHT, MARGIN, PAD, PC_PAD, PC_Y, PITCH,
                                   POLY_PAD, Plan, RAIL_HALF, RULES_NM, SITE, STRIP, SUPPLIES, TEMPLATE, VIA_HALF,
                                   WELL, ceil_to, centred, check_pins, draw_chain, draw_rails, fingers, nm,
                                   place_chain, substrate_tie, track_in, um)
from edtile.template import RULES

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

