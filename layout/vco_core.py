import os

import pya

# Device sizes, as in spice/vco_core.spice
C1 = {"w": "22u", "l": "22u"}
C2 = {"w": "21u", "l": "21u"}
C1_SWITCHED = {"w": "20.3u", "l": "20.3u"}
C2_SWITCHED = {"w": "27.2u", "l": "27.2u"}
C_BAND3 = {"w": "40u", "l": "25u"}
C_BASE = {"w": "36u", "l": "36u"}
C_CENTER = {"w": "50u", "l": "50u"}
R_BASE = {"w": "1u", "l": "3.85u", "b": "0"}
R_TAIL = {"w": "4u", "l": "1.5u", "b": "0"}
R_BLEED = {"w": "0.5u", "l": "96u", "b": "0"}
R_LEG_BAND3 = {"w": "0.5u", "l": "73.5u", "b": "0"}
R_LEG_EMITTER = {"w": "0.5u", "l": "44.1u", "b": "0"}
R_CENTER = {"w": "12u", "l": "2.7u", "b": "0"}
R_DAMP = {"w": "12u", "l": "1.4u", "b": "0"}
SWITCH_TAIL = {"w": "48u", "l": "0.13u", "ng": "2"}
SWITCH_C1 = {"w": "240u", "l": "0.13u", "ng": "8"}
# Odd finger count, so that switchp and switchn get three strips each
SWITCH_C2 = {"w": "320u", "l": "0.13u", "ng": "5"}
# drivers, left to right: input, output, nmos (w, ng), pmos (w, ng), left edge
INVERTERS = [
    ("en", "en_bar", ("1u", 1), ("2u", 1), -8.0),
    ("en_bar", "enable_gate", ("2u", 1), ("4u", 2), -5.5),
    ("band3", "band3_bar", ("1u", 1), ("2u", 1), -1.0),
    ("band3_bar", "band3_gate", ("4u", 2), ("8u", 4), 1.5),
]

# Devices of the tankp half at their lower left corners, um; the tankn half is its mirror image about x = 0
HALF = {
    # C1 sections in a column above the pair under the tank bus, the switched one nearer the pair, so that
    # C1 has the top edge to itself
    "c1": ("cmim", C1, (-55.0, 105.0)),
    "c2": ("cmim", C2, (-87.0, 25.0)),
    "c1_switched": ("cmim", C1_SWITCHED, (-54.15, 77.5)),
    "c2_switched": ("cmim", C2_SWITCHED, (-58.5, 15.3)),
    "c_base": ("cmim", C_BASE, (-102.0, 62.0)),
    "r_base": ("rppd", R_BASE, (-78.0, 48.0)),
    "r_tail": ("rppd", R_TAIL, (-75.0, 19.5)),
    "switch_tail": ("nmos", SWITCH_TAIL, (-90.0, 11.0)),
    "r_bleed": ("rppd", R_BLEED, (-63.25, 2.5)),
    "leg_band3": ("rhigh", R_LEG_BAND3, (-9.25, 24.0)),
    "leg_emitter": ("rhigh", R_LEG_EMITTER, (-7.25, 24.0)),
    # C1 section legs on both sides of the bleed, where only crossing wires pass
    "leg_c1_band3": ("rhigh", R_LEG_BAND3, (-65.2, 19.3)),
    "leg_c1_emitter": ("rhigh", R_LEG_EMITTER, (-61.2, 48.7)),
    "tie_tail": ("ptap1", {"w": "1u", "l": "24u"}, (-91.9, 11.0)),
    "tie_pair_inner": ("ptap1", {"w": "0.8u", "l": "16u"}, (-28.2, 47.0)),
    "tie_pair_outer": ("ptap1", {"w": "0.8u", "l": "8u"}, (-55.6, 45.8)),
    "tie_pair_top": ("ptap1", {"w": "19u", "l": "0.8u"}, (-51.2, 76.2)),
    "tie_switch": ("ptap1", {"w": "0.86u", "l": "62.5u"}, (-5.83, 25.5)),
    "tie_c1_switch": ("ptap1", {"w": "20u", "l": "0.5u"}, (-52.5, 98.1)),  # LU.b for the C1 section switch
}
# C1 section switch, turned and laid in the gap between the two bottom plates that it joins, so that every
# finger reaches both plates through short stripes: right end of its Activ, lower edge
SWITCH_C1_AT = (-27.5, 99.3)
STRIPES_C1 = (-54.5, 21)  # Metal2 stripes over it, left edge and count, on a 1 um pitch
# Clamp beside C1, between the tank bus and the vcc route from the center tap
CLAMP = (-28.0, 110.0)
# pair: sixteen fixed Nx 1 cells in four rows, rings shared; in each two rows the lower is mirrored so that the
# bases face, and the two middle rows share one collector bar
NPN_COLUMNS = [-33.0, -38.8, -44.6, -50.4]
NPN_ROW_PAIRS = [(58.0, 52.24), (70.42, 64.66)]  # upper, lower
BASE_JOIN = (-53.5, -52.5)  # Metal1 from the upper base bar down to the lower one
NPN_ROWS = [y for rows in NPN_ROW_PAIRS for y in rows]

CENTER = {
    "c_center": ("cmim", C_CENTER, (-25.0, 48.0)),
    # Cband3 on the axis above its driver, over the C2 switch and below Cct
    "c_band3": ("cmim", C_BAND3, (-20.0, 20.5)),
    "r_center": ("rppd", R_CENTER, (-14.0, 101.5)),
    "r_damp": ("rppd", R_DAMP, (2.0, 101.5)),
    "switch_c2": ("nmos", SWITCH_C2, (-1.425, 24.0)),
    "tie_drivers": ("ptap1", {"w": "14u", "l": "0.8u"}, (-8.5, 8.7)),
    "well_drivers": ("ntap1", {"w": "14u", "l": "1u"}, (-8.5, 16.4)),
}
NMOS_TOP = 12.0
PMOS_BOTTOM = 13.6

# Routing, um
TOP = 129.0
CT_TOP = 108.0
EDGE = 106.0
TANK_BUS = (-49.0, -39.0)  # TopMetal2
SPINE = (-58.5, -55.5)  # emitter node, Metal3 to TopMetal1
SPINE_BOTTOM = (43.8, 45.6)  # its joint with the top plates of C2 and the switched C2
BASE_RISER = (-68.5, -66.0)
EMITTER_FEED = (-73.5, -72.5)  # Metal2 down to Rtail
SWITCH_ROUTE = (23.3, 23.9)  # Metal2 from the legs to the switched C2's bottom plate
EMITTER_LEG_RISER = (-30.0, -28.5)  # Metal2 from the C2 section's emitter leg to the top strap
C1_SWITCH_STUB = (92.9, 93.5)  # Metal2 from the C1 section's legs to its bottom plate
BAND3_GATE_ROUTE = (102.6, 103.4)  # Metal4 across to the C1 section's switch gates
BAND3_BAR_RISER = (-10.3, -9.7)  # Metal3 up to the leg's far end
BAND3_BAR_ROUTE = (18.2, 18.8)
VB_TRACK = (5.0, 5.6)  # Metal3 across the cell
ENABLE_TRACK = (6.6, 7.2)
GND_RAIL = (0.2, 1.4)  # Metal1 across the cell
CT_PADS = (99.3, 101.2)

OUTPUT = "build/gds/vco_core.gds"
PR_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut from each metal to the next: size, space, enclosure
CUTS = [
    ("Via1", 0.19, 0.29, 0.05),
    ("Via2", 0.19, 0.29, 0.05),
    ("Via3", 0.19, 0.29, 0.05),
    ("Via4", 0.19, 0.29, 0.05),
    ("TopVia1", 0.42, 0.42, 0.42),
    ("TopVia2", 0.9, 1.06, 0.5),
]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vco_core")
kit_cells = pya.Layout()
kit_cells.read(PR_GDS)
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit_cells.cell("npn13G2"))


class Drawing:
    """Draws in the tankp half, or mirrored about the tank axis into the tankn half."""

    def __init__(self, mirror=False, side="p"):
        self.trans = pya.DTrans(pya.DTrans.M90) if mirror else pya.DTrans()
        self.side = side

    def box(self, name, x1, y1, x2, y2):
        top.shapes(layout.layer(*LAYERS[name])).insert(self.trans * pya.DBox(x1, y1, x2, y2))

    def place(self, index, x, y, mirror=False, rotation=0):
        top.insert(pya.DCellInstArray(index, self.trans * pya.DTrans(rotation, mirror, x, y)))

    def devices(self, table):
        for device, params, (x, y) in table.values():
            self.place(layout.create_cell(device, "SG13_dev", params).cell_index(), x, y)

    def cuts(self, cut, size, space, x1, y1, x2, y2):
        if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
            raise ValueError(f"no room for {cut} in {x1, y1, x2, y2}")
        pitch = size + space
        columns = int((x2 - x1 - size) / pitch + 1e-6) + 1
        rows = int((y2 - y1 - size) / pitch + 1e-6) + 1
        x0 = round(((x1 + x2) - (columns - 1) * pitch - size) / 2, 3)
        y0 = round(((y1 + y2) - (rows - 1) * pitch - size) / 2, 3)
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * pitch, y0 + row * pitch
                self.box(cut, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, lower, upper):
        """Metal on every level from lower to upper over the box, with cuts between them."""
        first, last = METALS.index(lower), METALS.index(upper)
        for name in METALS[first:last + 1]:
            self.box(name, x1, y1, x2, y2)
        for cut, size, space, margin in CUTS[first:last]:
            self.cuts(cut, size, space, x1 + margin, y1 + margin, x2 - margin, y2 - margin)

    def via(self, x, y, lower="Metal1", upper="Metal2"):
        self.stack(x - 0.145, y - 0.145, x + 0.145, y + 0.145, lower, upper)

    def label(self, metal, name, x1, y1, x2, y2):
        pin = layout.layer(LAYERS[metal][0], 2)
        top.shapes(pin).insert(self.trans * pya.DBox(x1, y1, x2, y2))
        middle = self.trans * pya.DPoint((x1 + x2) / 2, (y1 + y2) / 2)
        top.shapes(pin).insert(pya.DText(name.replace("*", self.side), pya.DTrans(middle - pya.DPoint())))

    def name(self, metal, name, x, y):
        """Net name only, not a port."""
        text = layout.layer(LAYERS[metal][0], 25)
        at = self.trans * pya.DPoint(x, y)
        top.shapes(text).insert(pya.DText(name.replace("*", self.side), pya.DTrans(at - pya.DPoint())))


def fingers(params, at):
    """Strip and gate centres and finger width of an sg13_lv PCell placed at its Activ's lower left corner."""
    x, _ = at
    ng = int(params["ng"])
    strips = [round(x + 0.15 + 0.51 * k, 3) for k in range(ng + 1)]
    gates = [round(x + 0.405 + 0.51 * k, 3) for k in range(ng)]
    return strips, gates, float(params["w"][:-1]) / ng


def gate_bar(drawing, gates, y):
    """Poly joining the gate ends below an Activ edge at y, contacted to Metal1."""
    drawing.box("GatPoly", gates[0] - 0.15, y - 0.66, gates[-1] + 0.15, y - 0.18)
    for x in gates:
        drawing.box("Cont", x - 0.08, y - 0.5, x + 0.08, y - 0.34)
    drawing.box("Metal1", gates[0] - 0.13, y - 0.55, gates[-1] + 0.13, y - 0.25)


def comb(drawing, strips, y, x1, x2):
    """Metal2 bar at height y over the given strips, from x1 to x2."""
    for x in strips:
        drawing.via(x, y)
    drawing.box("Metal2", x1, y - 0.15, x2, y + 0.15)


def draw_half(half):
    half.devices(HALF)
    at = {name: xy for name, (_, _, xy) in HALF.items()}

    # Pair
    left, right = NPN_COLUMNS[-1] - 1.1, NPN_COLUMNS[0] + 1.1
    base_bars = [(upper - 3.4, upper - 2.36) for upper, _ in NPN_ROW_PAIRS]
    bottom, top_row = NPN_ROW_PAIRS[0][1], NPN_ROW_PAIRS[-1][0]
    for (upper, lower), base_bar in zip(NPN_ROW_PAIRS, base_bars):
        for x in NPN_COLUMNS:
            half.place(npn.cell_index(), x, upper)
            half.place(npn.cell_index(), x, lower, mirror=True)
            half.box("Metal1", x - 0.915, upper + 1.01, x + 0.925, upper + 4.2)
            half.box("Metal1", x - 0.915, lower - 4.2, x + 0.925, lower - 1.01)
            half.box("Metal1", x - 0.965, base_bar[0], x + 0.975, upper - 1.02)
            half.box("Metal1", x - 0.965, lower + 1.02, x + 0.975, base_bar[1])
            for y in (upper, lower):
                half.cuts("Via2", 0.19, 0.29, x - 0.85, y - 0.7, x + 0.85, y + 0.7)

    # tankp: collector bars, TopMetal1 over the pair, TopMetal2 bus to the edge over the switched C1 and C1
    # Magic joins a large cap_cmim's top plate only through TopVia2 from above, since its
    # Vmim array leaves a border that TopMetal1 from the side does not cross.
    c1_x, c1_y = at["c1"]
    c1_size = float(C1["l"][:-1])
    c1b_x, c1b_y = at["c1_switched"]
    c1b_size = float(C1_SWITCHED["l"][:-1])
    bars = [(bottom - 4.2, bottom - 3.0), (top_row + 3.0, top_row + 4.2)]
    bars += [(lower - 4.2, upper + 4.2) for (upper, _), (_, lower) in zip(NPN_ROW_PAIRS, NPN_ROW_PAIRS[1:])]
    for y1, y2 in bars:
        half.stack(left, y1, right, y2, "Metal1", "Metal5")
        half.cuts("TopVia1", 0.42, 0.42, left + 0.1, y1 + 0.1, right - 0.1, y2 - 0.1)
    half.box("TopMetal1", left - 0.5, bottom - 4.7, right + 0.5, top_row + 4.7)
    half.box("TopMetal2", TANK_BUS[0], bottom - 4.7, TANK_BUS[1], TOP)
    half.cuts("TopVia2", 0.9, 1.06, TANK_BUS[0] + 0.5, bottom - 4.2, TANK_BUS[1] - 0.5, top_row + 4.2)
    half.cuts("TopVia2", 0.9, 1.06, TANK_BUS[0] + 0.5, c1b_y + 1.0, TANK_BUS[1] - 0.5, c1b_y + c1b_size - 1.0)
    half.cuts("TopVia2", 0.9, 1.06, TANK_BUS[0] + 0.5, c1_y + 1.0, TANK_BUS[1] - 0.5, min(c1_y + c1_size, TOP) - 1.0)
    half.label("TopMetal2", "tank*", TANK_BUS[0], TOP - 2, TANK_BUS[1], TOP)

    # emitp: straps to the spine, which runs past the switched C1 from C1's bottom plate down to the top plates
    # of C2 and the switched C2
    for y in NPN_ROWS:
        half.box("Metal3", SPINE[0], y - 0.7, right, y + 0.7)
    for metal in ("Metal3", "Metal4", "Metal5"):
        half.box(metal, SPINE[0], SPINE_BOTTOM[0], SPINE[1], c1_y + 2.0)
    half.box("Metal5", SPINE[0], c1_y - 0.6, c1_x + 1.0, c1_y + 2.0)
    for cut in ("Via3", "Via4"):
        half.cuts(cut, 0.19, 0.29, SPINE[0] + 0.05, 46.0, SPINE[1] - 0.05, 76.0)
    half.stack(SPINE[0], SPINE_BOTTOM[0], SPINE[1], SPINE_BOTTOM[1], "Metal2", "TopMetal1")
    half.box("TopMetal1", at["c2"][0] + 20.5, 42.0, SPINE[1], SPINE_BOTTOM[1])

    # basep: middle bars out to Rb and up to Cb's top plate
    r_x, r_y = at["r_base"]
    first_bar = base_bars[0][0]
    half.box("Metal1", r_x, base_bars[0][0], right, base_bars[0][1])
    half.box("Metal1", r_x + 0.02, r_y + 3.98, r_x + 0.98, base_bars[0][1])
    # Cb's bottom plate lies over the upper bar's end, so that bar joins the lower one beside the pair
    for bar in base_bars[1:]:
        half.box("Metal1", BASE_JOIN[0], bar[0], right, bar[1])
    half.box("Metal1", BASE_JOIN[0], first_bar, BASE_JOIN[1], base_bars[-1][1])
    half.stack(BASE_RISER[0], first_bar, BASE_RISER[1], first_bar + 3.0, "Metal1", "TopMetal1")
    half.box("TopMetal1", BASE_RISER[0], first_bar, BASE_RISER[1], at["c_base"][1] + 0.5)

    # vb: Rb down to its track
    x = r_x + 0.5
    half.via(x, r_y - 0.28)
    half.box("Metal2", x - 0.3, VB_TRACK[0], x + 0.3, r_y - 0.13)
    half.stack(x - 0.3, VB_TRACK[0], x + 0.3, VB_TRACK[1], "Metal2", "Metal3")
    half.box("Metal3", x - 0.3, VB_TRACK[0], 0, VB_TRACK[1])

    # Tail: spine to Rtail, Rtail across vb's drop on Metal3 to the switch's drain strip, sources to the tie
    strips, gates, _ = fingers(SWITCH_TAIL, at["switch_tail"])
    x0, y0 = at["switch_tail"]
    r_x, r_y = at["r_tail"]
    r_end = r_y + float(R_TAIL["l"][:-1])
    half.box("Metal2", EMITTER_FEED[0], 44.0, SPINE[0], 44.6)
    half.box("Metal2", EMITTER_FEED[0], r_end, EMITTER_FEED[1], 44.6)
    half.via(sum(EMITTER_FEED) / 2, r_end + 0.28)
    half.box("Metal1", r_x + 0.8, r_y - 0.7, r_x + 2.2, r_y - 0.13)
    for x in (strips[1], r_x + 1.5):
        half.via(x, r_y - 0.45, "Metal1", "Metal3")
        half.box("Metal2", x - 0.3, r_y - 0.6, x + 0.3, r_y - 0.3)
    half.box("Metal3", strips[1] - 0.15, r_y - 0.6, r_x + 1.65, r_y - 0.3)
    tie_x = at["tie_tail"][0]
    comb(half, strips[0::2], y0 + 0.6, tie_x + 0.2, strips[-1] + 0.15)
    half.via(tie_x + 0.5, y0 + 0.6)
    half.box("Metal1", tie_x + 0.1, GND_RAIL[0], tie_x + 0.9, y0 + 0.2)

    # enable_gate: switch gates down to their track
    gate_bar(half, gates, y0)
    x = gates[1]
    half.via(x, y0 - 0.4)
    half.box("Metal2", x - 0.2, ENABLE_TRACK[0], x + 0.2, y0 - 0.25)
    half.stack(x - 0.3, ENABLE_TRACK[0], x + 0.3, ENABLE_TRACK[1], "Metal2", "Metal3")
    half.box("Metal3", x - 0.3, ENABLE_TRACK[0], 0, ENABLE_TRACK[1])

    # Emitter bleed: spine to the gnd rail
    x, y = at["r_bleed"]
    half.stack(x - 0.1, y + 96.0, x + 0.6, y + 96.6, "Metal1", "Metal5")
    half.box("Metal5", x - 0.1, y + 96.0, SPINE[1], y + 96.6)
    half.box("Metal1", x + 0.02, GND_RAIL[0], x + 0.48, y - 0.15)

    # gnd: bottom plates of Cb and C2 to the outer edge, ties beside the pair to Cct's bottom plate
    c2_x, c2_y = at["c2"]
    base_y = at["c_base"][1]
    half.box("Metal5", c2_x, c2_y + 20, c2_x + 6, base_y + 1)
    half.box("Metal1", -EDGE, GND_RAIL[0], -EDGE + 1, base_y + 2)
    half.stack(-EDGE, base_y, at["c_base"][0] + 1, base_y + 2, "Metal1", "Metal5")
    x, y = at["tie_pair_inner"]
    top_tie_x, top_tie_y = at["tie_pair_top"]
    half.box("Metal1", x + 0.1, GND_RAIL[0], x + 0.7, top_tie_y + 0.8)
    half.box("Metal1", top_tie_x + 18.0, top_tie_y, x + 0.7, top_tie_y + 0.8)
    half.stack(x, y + 13.5, x + 3.2, y + 15.5, "Metal1", "Metal5")
    half.box("Metal2", at["tie_pair_outer"][0], 46.2, x + 0.8, 46.8)
    half.via(at["tie_pair_outer"][0] + 0.4, 46.5)
    half.via(x + 0.4, 46.5)

    # switchp: legs to the switched C2's bottom plate, far ends to band3_bar and to emitp
    for name in ("leg_band3", "leg_emitter"):
        x, y = at[name]
        half.box("Metal1", x + 0.02, y - 0.7, x + 0.48, y - 0.15)
        half.via(x + 0.25, y - 0.42)
    half.box("Metal2", -30.5, SWITCH_ROUTE[0], at["leg_emitter"][0] + 0.6, SWITCH_ROUTE[1])
    half.stack(-30.5, 22.6, -28.6, 24.6, "Metal2", "Metal5")
    half.box("Metal5", -32.0, 22.6, -28.6, 24.6)
    x, y = at["leg_band3"]
    length = float(R_LEG_BAND3["l"][:-1])
    half.stack(x - 0.1, y + length + 0.1, x + 0.6, y + length + 0.7, "Metal1", "Metal3")
    half.box("Metal3", BAND3_BAR_RISER[0], y + length + 0.1, x + 0.6, y + length + 0.7)
    half.box("Metal3", BAND3_BAR_RISER[0], BAND3_BAR_ROUTE[0], BAND3_BAR_RISER[1], y + length + 0.7)

    # emitp: leg to the top strap of the pair
    x, y = at["leg_emitter"]
    end = y + float(R_LEG_EMITTER["l"][:-1])
    half.stack(x - 0.2, end + 0.1, x + 0.7, end + 0.9, "Metal1", "Metal2")
    # The riser passes beside the pair's ring, clear of its collector bars, and the strap reaches out to it.
    riser_x1, riser_x2 = EMITTER_LEG_RISER
    half.box("Metal2", riser_x1, end + 0.1, x + 0.7, end + 0.9)
    half.box("Metal2", riser_x1, min(top_row - 0.7, end + 0.1), riser_x2, max(top_row + 0.7, end + 0.9))
    half.stack(riser_x1, top_row - 0.5, riser_x2, top_row + 0.5, "Metal2", "Metal3")
    half.box("Metal3", right, top_row - 0.7, riser_x2, top_row + 0.7)

    # Ties beside the shared switch, up to the gnd plates of Cct and Cband3
    x, y = at["tie_switch"]
    half.box("Metal1", x + 0.08, y, x + 0.93, 46.5)
    half.stack(x - 0.07, 45.4, x + 1.13, 48.2, "Metal1", "Metal5")

    draw_c1_section(half, at)
    draw_clamp(half)


def draw_c1_section(half, at):
    c1_x, c1_y = at["c1"]
    c1b_x, c1b_y = at["c1_switched"]
    c1b_top = c1b_y + float(C1_SWITCHED["l"][:-1])

    # Switch between the two bottom plates, sources up to C1 and drains down to the switched C1
    sx, sy = SWITCH_C1_AT
    switch = layout.create_cell("nmos", "SG13_dev", SWITCH_C1)
    half.place(switch.cell_index(), sx, sy, rotation=1)
    strips, gates, _ = fingers(SWITCH_C1, (sy, 0))
    stripe_x, count = STRIPES_C1
    for k in range(count):
        x1 = stripe_x + k
        x2 = x1 + 0.5
        if k % 2 == 0:
            for y in strips[0::2]:
                half.via((x1 + x2) / 2, y)
            half.box("Metal2", x1, strips[0] - 0.15, x2, c1_y)
            half.stack(x1, c1_y - 0.9, x2, c1_y, "Metal2", "Metal5")
        else:
            for y in strips[1::2]:
                half.via((x1 + x2) / 2, y)
            half.box("Metal2", x1, c1b_top + 0.1, x2, strips[-2] + 0.15)
            half.stack(x1, c1b_top + 0.1, x2, c1b_top + 1.0, "Metal2", "Metal5")

    # band3_gate: poly bar at the right end, up to Metal4 and across to the centre
    half.box("GatPoly", sx + 0.18, gates[0] - 0.15, sx + 0.66, gates[-1] + 0.15)
    for y in gates:
        half.box("Cont", sx + 0.34, y - 0.08, sx + 0.5, y + 0.08)
    half.box("Metal1", sx + 0.25, gates[0] - 0.13, sx + 0.55, gates[-1] + 0.13)
    y1, y2 = BAND3_GATE_ROUTE
    half.box("Metal1", sx + 0.25, y1 - 0.05, sx + 1.9, y2 + 0.05)
    half.stack(sx + 1.0, y1 - 0.05, sx + 1.9, y2 + 0.05, "Metal1", "Metal4")
    half.box("Metal4", sx + 1.0, y1, 0, y2)

    # c1_switchp: legs beside the bleed, joined under the spine to the switched C1's bottom plate
    y1, y2 = C1_SWITCH_STUB
    for name in ("leg_c1_band3", "leg_c1_emitter"):
        x, _ = at[name]
        half.stack(x - 0.1, y1, x + 0.6, y2, "Metal1", "Metal2")
    half.box("Metal2", at["leg_c1_band3"][0] - 0.1, y1, c1b_x - 0.05, y2)
    half.stack(c1b_x - 0.55, y1, c1b_x - 0.05, y2, "Metal2", "Metal5")
    half.name("Metal2", "c1_switch*", at["leg_c1_emitter"][0] + 2.0, (y1 + y2) / 2)

    # band3_bar: the long leg's far end down to the driver's route
    x, y = at["leg_c1_band3"]
    half.stack(x + 0.02, y - 0.7, x + 0.48, y - 0.15, "Metal1", "Metal3")
    half.box("Metal3", x + 0.05, BAND3_BAR_ROUTE[0], x + 0.45, y - 0.27)
    half.box("Metal3", x + 0.05, BAND3_BAR_ROUTE[0], BAND3_BAR_RISER[0], BAND3_BAR_ROUTE[1])

    # emitp: the short leg's far end across to the spine
    x, y = at["leg_c1_emitter"]
    half.stack(x + 0.02, y - 0.7, SPINE[0] + 0.5, y - 0.15, "Metal1", "Metal3")


def draw_clamp(half):
    # Emitter up to the tank bus, collector and base joined round the emitter and out to vcc
    x, y = CLAMP
    half.place(npn.cell_index(), x, y)
    half.cuts("Via2", 0.19, 0.29, x - 0.85, y - 0.7, x + 0.85, y + 0.7)
    half.stack(x - 1.2, y - 1.2, x + 1.2, y + 1.2, "Metal3", "TopMetal2")
    half.box("TopMetal2", TANK_BUS[1] - 1.0, y - 1.2, x + 1.2, y + 1.2)
    half.box("Metal1", x - 0.975, y + 1.01, x + 2.2, y + 1.9)
    half.box("Metal1", x - 0.975, y - 1.9, x + 2.2, y - 1.02)
    half.box("Metal1", x + 1.6, y - 1.9, x + 2.2, y + 1.9)
    half.stack(x + 1.6, y - 0.4, x + 2.2, y + 0.4, "Metal1", "Metal3")


def draw_center():
    center = Drawing()
    center.devices(CENTER)
    at = {name: xy for name, (_, _, xy) in CENTER.items()}

    # Center tap: vcc to Rct, Rdamp to Cct's top plate, ct on TopMetal2
    x, y = at["r_center"]
    center.box("Metal1", x + 0.02, CT_PADS[0], x + 11.98, y - 0.13)
    center.stack(x + 0.5, CT_PADS[0], x + 11.5, CT_PADS[1], "Metal1", "Metal3")
    center.label("Metal3", "vcc", x + 0.5, CT_PADS[0], x + 11.5, CT_PADS[1])
    x, y = at["r_damp"]
    center.box("Metal1", x + 0.02, CT_PADS[0], x + 11.98, y - 0.13)
    center.stack(x + 0.5, CT_PADS[0], x + 11.5, CT_PADS[1], "Metal1", "TopMetal1")
    center.box("TopMetal1", x + 0.5, 97.5, x + 11.5, CT_PADS[1])
    left, right = at["r_center"][0], at["r_damp"][0] + 12
    center.box("Metal1", left + 0.02, 103.03, right - 0.02, 104.4)
    center.stack(left, 104.2, right, CT_TOP, "Metal1", "TopMetal2")
    center.label("TopMetal2", "ct", left, CT_TOP - 2, right, CT_TOP)

    # vcc: pad out past ct and up to the clamps
    x, y = CLAMP
    center.box("Metal3", x + 1.6, y - 0.4, -x - 1.6, y + 0.4)
    center.box("Metal3", -16.0, CT_PADS[0], -15.0, y + 0.4)
    center.box("Metal3", -16.0, CT_PADS[0], at["r_center"][0] + 0.5, CT_PADS[1])

    # Shared C2 switch, centred on the axis so that the mirror takes the switchp strips onto the switchn strips.
    # Both sides get the same comb and route, and we draw the switchn comb 0.7 um higher, clear of the switchp comb.
    strips, gates, _ = fingers(SWITCH_C2, at["switch_c2"])
    y0 = at["switch_c2"][1]
    for side, y in ((Drawing(False, "p"), y0 + 0.7), (Drawing(True, "n"), y0 + 1.4)):
        comb(side, strips[0::2], y, strips[0] - 0.15, strips[-2] + 0.15)
        side.box("Metal2", HALF["leg_band3"][2][0], SWITCH_ROUTE[0], strips[0] + 0.1, y + 0.15)
    gate_bar(center, gates, y0)
    center.via(0.0, y0 - 0.4)

    # Drivers on vddd: gates joined between the rows, sources to the rails, drains on Metal2
    nets = {}
    for net_in, net_out, (wn, ngn), (wp, ngp), x in INVERTERS:
        nwidth = float(wn[:-1]) / ngn
        nstrips, ngates, _ = fingers({"w": wn, "ng": ngn}, (x, 0))
        pstrips, pgates, pwidth = fingers({"w": wp, "ng": ngp}, (x, 0))
        center.devices({"n": ("nmos", {"w": wn, "l": "0.13u", "ng": str(ngn)}, (x, NMOS_TOP - nwidth)),
                        "p": ("pmos", {"w": wp, "l": "0.13u", "ng": str(ngp)}, (x, PMOS_BOTTOM))})
        gates = pgates if ngp > ngn else ngates
        center.box("GatPoly", x - 0.36, NMOS_TOP + 0.18, gates[-1] + 0.065, PMOS_BOTTOM - 0.18)
        center.box("Cont", x - 0.29, 12.72, x - 0.13, 12.88)
        center.box("Metal1", x - 0.45, 12.655, x + 0.03, 12.945)
        nets.setdefault(net_in, []).append((x - 0.21, 12.8))
        for s in nstrips[0::2]:
            center.box("Metal1", s - 0.08, 8.7, s + 0.08, NMOS_TOP - nwidth)
        for s in pstrips[0::2]:
            center.box("Metal1", s - 0.08, PMOS_BOTTOM + pwidth, s + 0.08, 16.6)
        drain = nstrips[1]
        center.via(drain, NMOS_TOP - nwidth / 2)
        for s in pstrips[1::2]:
            center.via(s, PMOS_BOTTOM + 1.0)
        center.box("Metal2", drain - 0.15, NMOS_TOP - nwidth / 2 - 0.15, drain + 0.15, PMOS_BOTTOM + 1.15)
        center.box("Metal2", drain - 0.15, PMOS_BOTTOM + 0.85, max(pstrips[1::2]) + 0.15, PMOS_BOTTOM + 1.15)
        nets.setdefault(net_out, []).append((drain, 12.8))
    center.box("Metal1", -8.5, 8.7, 5.5, 9.5)
    center.box("Metal1", -8.5, GND_RAIL[0], -7.9, 9.5)
    center.box("Metal1", -8.5, 16.4, 5.5, 17.4)
    center.box("NWell", -8.8, PMOS_BOTTOM - 0.31, 5.8, 17.64)
    center.label("Metal1", "vddd", -8.5, 16.4, 5.5, 17.4)

    # Driver nets
    for port in ("en", "band3"):
        (x, y), = nets[port]
        center.label("Metal1", port, x - 0.24, y - 0.145, x + 0.24, y + 0.145)
    for net in ("en_bar", "band3_bar"):
        (drain, y), (gate, _) = sorted(nets[net])
        center.via(gate, y)
        center.box("Metal2", drain - 0.15, y - 0.15, gate + 0.145, y + 0.15)
    (x, y), = nets["enable_gate"]
    center.box("Metal2", x - 0.15, ENABLE_TRACK[0], x + 0.15, y)
    center.stack(x - 0.3, ENABLE_TRACK[0], x + 0.3, ENABLE_TRACK[1], "Metal2", "Metal3")
    x = sorted(nets["band3_bar"])[0][0]
    center.stack(x - 0.15, BAND3_BAR_ROUTE[0], x + 0.3, BAND3_BAR_ROUTE[1], "Metal2", "Metal3")
    center.box("Metal2", x - 0.15, 12.8, x + 0.15, BAND3_BAR_ROUTE[1])
    center.box("Metal3", BAND3_BAR_RISER[0], BAND3_BAR_ROUTE[0], -BAND3_BAR_RISER[0], BAND3_BAR_ROUTE[1])
    (x, y), = nets["band3_gate"]
    center.box("Metal2", x - 0.15, y, x + 0.15, 21.0)
    center.box("Metal2", -0.15, 20.7, x + 0.15, 21.0)
    center.box("Metal2", -0.15, 20.7, 0.15, y0 - 0.25)

    # band3_gate: Cband3's top plate from TopMetal2, riser under Cct to the C1 section switches
    x, y = at["c_band3"]
    size = float(C_BAND3["l"][:-1])
    center.box("TopMetal2", x - 3.5, y, -x + 3.5, y + size)
    center.cuts("TopVia2", 0.9, 1.06, x + 1.0, y + 1.0, -x - 1.0, y + size - 1.0)
    for x1, x2 in ((x - 3.5, x - 1.5), (-x + 1.5, -x + 3.5)):
        center.stack(x1, y + 0.7, x2, y + 2.7, "Metal4", "TopMetal2")
    center.box("Metal4", x - 3.5, y + 1.1, -x + 3.5, y + 1.7)
    center.stack(-0.3, y + 1.1, 0.3, y + 1.7, "Metal2", "Metal4")
    center.box("Metal4", -0.3, y + 1.1, 0.3, BAND3_GATE_ROUTE[1])

    # Tracks and rail
    center.label("Metal3", "vb", -1.0, VB_TRACK[0], 1.0, VB_TRACK[1])
    center.box("Metal1", -EDGE, GND_RAIL[0], EDGE, GND_RAIL[1])
    center.label("Metal1", "gnd", -2.0, GND_RAIL[0], 2.0, GND_RAIL[1])


for half in (Drawing(False, "p"), Drawing(True, "n")):
    draw_half(half)
draw_center()

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
