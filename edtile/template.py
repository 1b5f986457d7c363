"""The pal3v3 row template"""

from dataclasses import dataclass

# kit layers as (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}

DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

# widths in um that the PFAL generator places and wires, by device role
DEVICE_WIDTHS = {"function": (0.5, 3.0), "latch": (0.3, 1.0), "pmos": (0.3, 1.2)}

# kit rules that the generators draw to, in um
RULES = {
    "Act.b": 0.21,
    "Act.d": 0.122,
    "Gat.b": 0.18,
    "Gat.b1": 0.25,
    "Gat.d": 0.07,
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,
    "M1.e": 0.22,
    "V1.a": 0.19,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "NW.c1": 0.62,
    "NW.d1": 0.62,
    "NW.e1": 0.62,
    "NW.f1": 0.62,
    "pSD.b": 0.31,
    "pSD.c": 0.18,
    "pSD.c1": 0.03,
    "pSD.d1": 0.03,
    "pSD.i1": 0.40,
    "pSD.j1": 0.40,
}


@dataclass(frozen=True)
class Template:
    name: str = "pal3v3"
    site_width: float = 0.48
    height: float = 6.72
    grid: float = 0.005
    gate_length: float = 0.45

    # Metal1 tracks run every 0.42 um from y = 0
    track_pitch: float = 0.42
    rail_width: float = 0.48

    # NWell from this edge to the top edge, and on into the flipped row above
    nwell_bottom: float = 3.78

    # NMOS and PMOS active stay inside these bands (TGO.a, NW.c1 and NW.d1 of the kit's rules)
    nmos_band: tuple = (0.27, 3.16)
    pmos_band: tuple = (4.40, 6.10)

    pc_track: float = 5.46
    vbias_track: float = 1.26
    second_clock_track: float = 4.62

    # Metal2 tracks, x = offset + pitch * k
    m2_pitch: float = 0.48
    m2_offset: float = 0.24

    # taps at both row ends and at most this far apart, centre to centre
    tap_pitch_max: float = 30.0
    latchup_distance: float = 20.0

    # wells on different clocks (NW.b1)
    well_spacing: float = 1.8

    # PC NWell of the tie cell, a band along its VDD edge and a strip down each side edge, so that ties keep a row
    # pair's well whole. With the flipped row's well the band makes at least 3.1 um of NWell across the VDD edge,
    # so the nBuLay that the kit derives from wide NWell runs unbroken (NBL.a, NBL.b). The strips keep a one-site fill
    # between two ties at NW.a.
    tie_band: float = 1.55
    edge_well: float = 0.31

    def track_y(self, index):
        return round(index * self.track_pitch, 3)

    def m2_track_x(self, index):
        return round(self.m2_offset + index * self.m2_pitch, 3)

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 3)

    def sites(self, width):
        count = round(width / self.site_width)
        if abs(count * self.site_width - width) > 1e-6:
            raise ValueError(f"width {width} um is not a multiple of the site width {self.site_width} um")
        return count


PAL3V3 = Template()
