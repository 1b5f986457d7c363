"""The spare PFAL gate on the pal3v3 canvas"""

import math

from edtile.layout.canvas import (C4mError, CUT, Column, GRID, Gap, HEIGHT, LEVEL, MARGIN, PAD, PC_PAD, PMOS,
                                  POLY_PAD, RULES_NM, SITE, STRIP, TIE, UNDER, WELL, ceil_to, centred, draw_chain,
                                  draw_rails, fingers, nm, place_chain, substrate_tie, um)
from edtile.layout.pfal import Cell
from edtile.layout.physical import EDGE_WELL, TIE_BAND, WELL_SPACE
from edtile.template import RULES

SPARE_WHY = ("PDKMaster's circuit layouter with hand placement on edtile's own pal3v3 canvas draws the gate of "
             "pfal_and2 with its two PMOS in an NWell island of their own, tied to the cell's PC pin, and keeps the "
             "row's PC NWell as a band and side strips, as the tie cell does. The active columns of c4m-flexcell "
             "can't, because they put every PMOS in the canvas's NWell band with an NWell tie on VDD, and route no "
             "gate over the PMOS.")
PORTS = ("A", "A_N", "B", "B_N", "PC", "Y", "Y_N", "VDD", "VSS")

# The island keeps NW.b1 from the row's band, from a neighbour's well and from the island of a spare mirrored across
# VSS. Its bottom is set by the substrate tie, which it keeps NW.f1 away.
BAND = HEIGHT - TIE_BAND
ISLAND_TOP = BAND - WELL_SPACE
ISLAND_BOTTOM = max(WELL_SPACE // 2, TIE[1] + RULES_NM["NW.f1"])
ISLAND_SIDE = EDGE_WELL + WELL_SPACE
ENCLOSURE = RULES_NM["NW.c1"]
P_LOW = ISLAND_BOTTOM + ENCLOSURE
P_HIGH = ISLAND_TOP - ENCLOSURE
ENDCAP = nm(PMOS.computed.min_polyactive_extension)

# The well tie is one contact's strip wide and as tall as the Activ area rule (Act.d) asks, which keeps the cell at
# 24 sites where the tie cell's square tie would need 25.
TIE_HEIGHT = ceil_to(math.ceil(RULES["Act.d"] * 1e6 / STRIP), 10)


class Spare(Cell):
    """pfal_and2 with its PMOS in a PC island between the Y network and the latch NMOS.

    The island holds [well tie | Y | P1 | PC | P2 | Y_N]. Y and P2's gate drop to the output channel under the island,
    the PC column and the well tie rise to the PC pad, and P1's gate bends over the PC column in poly to the Y_N column,
    whose wire runs above the PMOS to N1's gate and the latch Y_N column.
    """

    def __init__(self, name, schematic):
        if set(schematic.ports) != set(PORTS):
            raise C4mError(f"{schematic.path}: {name} has ports {' '.join(schematic.ports)}, not {' '.join(PORTS)}")
        super().__init__(name, schematic)

        # rebuild the PMOS chain at the bottom of the island
        p1, p2 = self.pmos[1].device, self.pmos[3].device
        gates = [fingers(device, 1, P_LOW)[0] for device in (p1, p2)]
        highest = max(gates, key=lambda gate: gate.top)
        if highest.top > P_HIGH:
            raise C4mError(f"{name}: a PMOS of w = {highest.device.w:g} um lifts its NWell island above "
                           f"y = {um(ISLAND_TOP):g} um, within NW.b1 of the row's band (the most is "
                           f"{um(P_HIGH - P_LOW):g} um)")
        self.pmos = [Column("Y", "down"), gates[0], Column("PC", "up"), gates[1], Column("Y_N", "wire")]
        self.gaps = [Gap(), Gap(), Gap(), Gap()]

    def place(self, plan):
        left, right, gaps = self.left, self.right, self.gaps
        edge = place_chain(left.chain, MARGIN)
        gaps[0].x = edge

        # the island: its well tie at the outer end, then the PMOS right of the tie's pSD space
        island_left = max(edge + RULES_NM["NW.d1"], ISLAND_SIDE) + gaps[0].extra
        tie_left = island_left + ENCLOSURE
        self.tie = (tie_left, P_LOW, tie_left + STRIP, P_LOW + TIE_HEIGHT)
        self.p_left = self.tie[2] + RULES_NM["pSD.d1"] + RULES_NM["pSD.c"]
        self.p_right = place_chain(self.pmos, self.p_left)
        p_top = max(gate.top for gate in self.pmos[1::2])
        self.island = (island_left, P_LOW - ENCLOSURE, self.p_right + ENCLOSURE, max(p_top, self.tie[3]) + ENCLOSURE)
        gaps[1].x = self.island[2]

        # the latch NMOS and the Y_N network right of the island
        edge = place_chain(self.nmos, self.island[2] + RULES_NM["NW.d1"] + gaps[1].extra)
        gaps[2].x = edge
        edge = place_chain(right.chain, edge + RULES_NM["Act.b"] + gaps[2].extra)
        gaps[3].x = math.inf
        plan.width = ceil_to(edge + MARGIN + gaps[3].extra, SITE)

    def draw_devices(self, plan):
        for chain, kind in ((self.left.chain, "n"), (self.nmos, "n"), (self.right.chain, "n"), (self.pmos, "p")):
            draw_chain(plan, chain, kind)
        for chain, kind in ((self.left.chain, "n"), (self.nmos, "n"), (self.right.chain, "n"), (self.pmos, "p")):
            for column in chain[0::2]:
                if column.contacted:
                    column.metal = plan.column_contacts(column, kind)

    def draw_rails(self, plan):
        draw_rails(plan)
        width = plan.width
        plan.nets.add("pc_well")
        plan.wells += [("pc_well", (0, BAND, width, HEIGHT)), ("pc_well", (0, WELL, EDGE_WELL, BAND)),
                       ("pc_well", (width - EDGE_WELL, WELL, width, BAND)), ("PC", self.island)]
        p_bottom = min(gate.bottom for gate in self.pmos[1::2])
        p_top = max(gate.top for gate in self.pmos[1::2])
        plan.psd.append((self.p_left - RULES_NM["pSD.c"], p_bottom - RULES_NM["pSD.i1"],
                         self.p_right + RULES_NM["pSD.c"], p_top + RULES_NM["pSD.i1"]))
        substrate_tie(plan)

    def wire_columns(self, plan):
        # wire the island: Y down to the channel, PC up to the pad
        drain, source = self.pmos[0], self.pmos[2]
        plan.metal("Y", (drain.x - CUT // 2, UNDER[0], drain.x + CUT // 2, drain.metal[1]))
        plan.metal("PC", (source.x - CUT // 2, source.metal[0], source.x + CUT // 2, PC_PAD[1]))

        # drop P2's gate to the channel under it
        p2 = self.pmos[3]
        low = (p2.bottom - RULES_NM["Cnt.e"] - CUT // 2) // GRID * GRID
        plan.polys.append(("Y", (p2.left, low - POLY_PAD // 2, p2.right, p2.bottom)))
        plan.contacts.append(("Y", "poly", p2.centre, low, 1, 1))
        plan.metal("Y", (p2.centre - CUT // 2, UNDER[0], p2.centre + CUT // 2, low + CUT // 2 + RULES_NM["M1.c1"]))

        # wire the networks: PC up to the pad, outputs down to the channel and along it to the latch
        drops = {"Y": [drain.x, p2.centre, self.nmos[0].x], "Y_N": [self.nmos[-1].x]}
        for island in (self.left, self.right):
            for column in island.columns:
                left, right = column.x - CUT // 2, column.x + CUT // 2
                if column.route == "up":
                    plan.metal("PC", (left, column.metal[0], right, PC_PAD[1]))
                elif column.route == "down":
                    plan.metal(column.net, (left, UNDER[0], right, column.metal[1]))
                    drops[island.out].append(column.x)
        for net, xs in drops.items():
            plan.metal(net, (min(xs) - CUT // 2, UNDER[0], max(xs) + CUT // 2, UNDER[1]))

    def draw_latch(self, plan):
        """The latch gates: Y low over the latch NMOS, Y_N above the PMOS from the island to the latch."""
        y_column, n1, ground, n2, yn_column = self.nmos
        p1, p2, p_yn = self.pmos[1], self.pmos[3], self.pmos[4]
        p_top = max(p1.top, p2.top)
        plan.metal("VSS", (ground.x - CUT // 2, 0, ground.x + CUT // 2, ground.metal[1]))

        # Y_N clears the Y wire, and its poly bend clears P2's end cap by Gat.b
        lowest = max(max(n1.top, n2.top) + RULES_NM["Cnt.e"] + CUT // 2, ground.metal[1] + RULES_NM["M1.b"] + PAD // 2)
        y_wire = ceil_to(lowest, GRID)
        yn_wire = ceil_to(max(y_wire + LEVEL, p_top + ENDCAP + RULES_NM["Gat.b"] + POLY_PAD // 2,
                              self.pmos[0].metal[1] + RULES_NM["M1.b"] + PAD // 2), GRID)
        if yn_wire + PAD // 2 + RULES_NM["M1.b"] > PC_PAD[0]:
            raise C4mError(f"{self.name}: the Y_N wire over the PMOS rises into the PC pad")

        # draw the gate lines, P1's bending over the PC column to the island's Y_N column
        plan.polys.append(("Y", (n2.left, n2.top, n2.right, y_wire + POLY_PAD // 2)))
        plan.polys.append(("Y_N", (n1.left, n1.top, n1.right, yn_wire + POLY_PAD // 2)))
        plan.polys.append(("Y_N", (p1.left, p1.top, p1.right, yn_wire + POLY_PAD // 2)))
        plan.polys.append(("Y_N", (p1.left, yn_wire - POLY_PAD // 2, p_yn.x + POLY_PAD // 2, yn_wire + POLY_PAD // 2)))
        plan.contacts.append(("Y", "poly", n2.centre, y_wire, 1, 1))
        plan.contacts.append(("Y_N", "poly", n1.centre, yn_wire, 1, 1))
        plan.contacts.append(("Y_N", "poly", p_yn.x, yn_wire, 1, 1))

        # wire the columns to their wires, which are the Y and Y_N pins
        plan.metal("Y", (y_column.x - CUT // 2, UNDER[0], y_column.x + CUT // 2, max(y_column.metal[1], y_wire)))
        plan.metal("Y_N", (yn_column.x - CUT // 2, UNDER[0], yn_column.x + CUT // 2, yn_wire))
        plan.metal("Y_N", (p_yn.x - CUT // 2, p_yn.metal[0], p_yn.x + CUT // 2, yn_wire))
        end = CUT // 2 + RULES_NM["M1.c1"]
        plan.metal("Y", centred((y_column.x - CUT // 2, y_wire - PAD // 2, n2.centre + end, y_wire + PAD // 2)), pin=True)
        plan.metal("Y_N", centred((p_yn.x - end, yn_wire - PAD // 2, yn_column.x + CUT // 2, yn_wire + PAD // 2), side=0),
                   pin=True)

    def draw_well_tie(self, plan):
        """The island's NWell tie, which rises to the PC pad; the pad joins every PC column."""
        tie = self.tie
        x, y = (tie[0] + tie[2]) // 2, (tie[1] + tie[3]) // 2
        plan.actives.append(("PC", "ntap", tie))
        plan.contacts.append(("PC", "ntap", x, y, 1, 1))
        plan.metal("PC", (x - CUT // 2, y - CUT // 2 - RULES_NM["M1.c1"], x + CUT // 2, PC_PAD[1]))
        xs = [column.x for island in (self.left, self.right) for column in island.columns if column.route == "up"]
        xs += [self.pmos[2].x, x]
        plan.metal("PC", centred((min(xs) - CUT // 2, PC_PAD[0], max(xs) + CUT // 2, PC_PAD[1])), pin=True)


def spare_plan(name, schematic):
    return Spare(name, schematic).plan()
