# Band bank layout, drawn from the kit's PCells
# Run from the project's root: klayout -zz -r layout/vco_bank.py (KLAYOUT_PATH on the kit)

import os

import pya

OUTPUT = "build/gds/vco_bank.gds"

# Unit capacitor side in um, on a 10 nm grid and still open to tuning; the unit pitch follows it
UNIT_CAP = 5.95
UNIT_PITCH = UNIT_CAP + 2.05

# Bit of each unit along the bank, common centroid
UNIT_ORDER = [2, 1, 2, 0, 2, 1, 2]

SWITCH = {"w": "13.5u", "l": "0.13u", "ng": "4"}
RESISTOR = {"w": "0.5u", "l": "73.5u", "b": "0"}
RESISTOR_LENGTH = 73.5

# Input inverter and gate driver of each bit: nmos (w, ng), pmos (w, ng)
DRIVERS = [
    ("nb0", 0, ("0.5u", 1), ("1u", 1)),
    ("gate0", 0, ("1u", 1), ("2u", 1)),
    ("nb1", 1, ("0.5u", 1), ("1u", 1)),
    ("gate1", 1, ("1u", 1), ("2u", 1)),
    ("nb2", 2, ("0.5u", 1), ("1u", 1)),
    ("gate2", 2, ("2u", 2), ("4u", 2)),
]
DRIVER_X0 = -16.5
DRIVER_PITCH = 2.5

# Gate rails on Metal2 along the tank axis, by bit
GATE_RAIL_Y = {0: -0.55, 1: 0.55, 2: 0.0}

# Bias rails on Metal2 beyond the far ends of the resistors, offsets from those ends
GND_RAIL_OFFSET = 1.3
BIAS_RAIL_OFFSET = {2: 2.3, 1: 3.1, 0: 3.9}

# The switch's fingers are 3.375 um, so the tank axis lies half a grid step below zero
AXIS = -0.0025

# Geometry that follows from the devices
ROW_END = UNIT_PITCH * len(UNIT_ORDER)
CAP_Y0 = 2.7
RES_Y0 = CAP_Y0 + UNIT_CAP + 1.35
RES_TOP = RES_Y0 + RESISTOR_LENGTH
SPINE_X = -0.9
DRIVER_N_TOP = -2.0
DRIVER_P_BOTTOM = 2.0
DRIVER_INPUT_Y = -1.2
DRIVER_GND_Y = -4.3
DRIVER_VDD_Y = 5.5

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}

# Via layer between each metal and the next
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vco_bank")
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise RuntimeError("library SG13_dev not found: set KLAYOUT_PATH to the kit's klayout folder")
pcells = {}


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(device, params, x, y):
    key = (device, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.add_pcell_variant(library, library.layout().pcell_id(device), params)
    top.insert(pya.DCellInstArray(pcells[key], pya.DTrans(x, y)))


def via_stack(x, y, bottom, top_metal, columns=2):
    # Square vias 0.19 um wide on a 0.41 um pitch, with 0.8 um by 0.4 um pads
    low, high = METALS.index(bottom), METALS.index(top_metal)
    for metal in METALS[low + 1:high + 1]:
        box(metal, x - 0.4, y - 0.2, x + 0.4, y + 0.2)
    for metal in METALS[low:high]:
        for column in range(columns):
            vx = x + (column - (columns - 1) / 2) * 0.41
            box(VIA_ABOVE[metal], vx - 0.095, y - 0.095, vx + 0.095, y + 0.095)


def flip(y):
    return 2 * AXIS - y


def mirrored(sign, layer, x1, y1, x2, y2):
    # Drawn as given above the tank axis, or mirrored below it
    if sign > 0:
        box(layer, x1, y1, x2, y2)
    else:
        box(layer, x1, flip(y1), x2, flip(y2))


def name(layer, text, x, y):
    # Net name only, not a port
    number, _ = LAYERS[layer]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, pya.DTrans(x, y)))


def label(layer, text, x1, y1, x2, y2):
    number, _ = LAYERS[layer]
    pin = layout.layer(number, 2)
    top.shapes(pin).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(pin).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def switch(center):
    # Four fingers, drainp strips up and drainn strips down, gate ring in poly
    ox = center - 1.17
    place("nmos", SWITCH, ox, -1.69)
    for sign in (1, -1):
        mirrored(sign, "GatPoly", ox - 0.5, 1.76, ox + 2.84, 2.06)
    for side in (ox - 0.5, ox + 2.54):
        box("GatPoly", side, flip(2.06), side + 0.3, 2.06)
        box("Metal1", side + 0.02, flip(0.81), side + 0.28, 0.81)
        for y in (0.17, 0.51):
            for sign in (1, -1):
                mirrored(sign, "Cont", side + 0.07, y - 0.08, side + 0.23, y + 0.08)
    for strip in range(5):
        x = ox + 0.07 + 0.51 * strip
        sign = -1 if strip % 2 == 0 else 1
        mirrored(sign, "Metal1", x, 1.6, x + 0.16, 2.55)
    box("Metal1", ox + 0.58, 2.25, ox + 1.76, 2.55)
    box("Metal1", ox + 0.07, flip(2.55), ox + 2.27, flip(2.25))


def switch_gate(center, bit):
    ox = center - 1.17
    y = GATE_RAIL_Y[bit]
    for side in (ox - 0.5, ox + 2.54):
        box("Via1", side + 0.055, y - 0.095, side + 0.245, y + 0.095)


def half(center, bit, sign):
    # One side of a unit: capacitor, drain stack, two bias legs; sign -1 mirrors about the tank axis
    def level(y):
        return y if sign > 0 else flip(y)

    cap_bottom = CAP_Y0 if sign > 0 else flip(CAP_Y0 + UNIT_CAP)
    place("cmim", {"w": f"{UNIT_CAP}u", "l": f"{UNIT_CAP}u"}, center - UNIT_CAP / 2, cap_bottom)
    via_stack(center, level(2.4), "Metal1", "Metal5")
    mirrored(sign, "Metal5", center - 0.4, 2.2, center + 0.4, CAP_Y0)

    # Tank bus contacts on the top plate
    inset = 0.955
    for vx in (inset, UNIT_CAP - inset - 0.9):
        for vy in (inset, UNIT_CAP - inset - 0.9):
            mirrored(sign, "TopVia2", center - UNIT_CAP / 2 + vx, CAP_Y0 + vy,
                     center - UNIT_CAP / 2 + vx + 0.9, CAP_Y0 + vy + 0.9)

    # Bias legs: gate_bar to drain at the left, drain to gnd at the right
    res_bottom = RES_Y0 if sign > 0 else flip(RES_TOP)
    for x in (center - 1.25, center + 0.75):
        place("rhigh", RESISTOR, x, res_bottom)
    near = RES_Y0 - 0.28
    mirrored(sign, "Metal1", center - 1.23, near - 0.13, center + 1.23, near + 0.13)
    via_stack(center, level(near), "Metal1", "Metal5")
    mirrored(sign, "Metal5", center - 0.4, CAP_Y0 + UNIT_CAP, center + 0.4, near + 0.2)

    far = RES_TOP + 0.28
    rails = ((center - 1.0, RES_TOP + BIAS_RAIL_OFFSET[bit]), (center + 1.0, RES_TOP + GND_RAIL_OFFSET))
    for x, rail in rails:
        mirrored(sign, "Metal1", x - 0.23, far - 0.13, x + 0.23, rail + 0.2)
        mirrored(sign, "Via1", x - 0.095, rail - 0.095, x + 0.095, rail + 0.095)


def driver(index, net, bit, nmos, pmos):
    # Inverter column: source strips to the rails, drain strip across the gap
    x0 = DRIVER_X0 + DRIVER_PITCH * index
    n_width, n_fingers = nmos
    p_width, p_fingers = pmos
    n_finger = float(n_width[:-1]) / n_fingers
    p_finger = float(p_width[:-1]) / p_fingers
    place("nmos", {"w": n_width, "l": "0.13u", "ng": str(n_fingers)}, x0, DRIVER_N_TOP - n_finger)
    place("pmos", {"w": p_width, "l": "0.13u", "ng": str(p_fingers)}, x0, DRIVER_P_BOTTOM)

    for finger in range(n_fingers):
        gx = x0 + 0.34 + 0.51 * finger
        box("GatPoly", gx, DRIVER_N_TOP + 0.1, gx + 0.13, DRIVER_P_BOTTOM - 0.1)
    y = DRIVER_INPUT_Y
    box("GatPoly", x0 - 0.37, y - 0.15, x0 + 0.47 + 0.51 * (n_fingers - 1), y + 0.15)
    box("Cont", x0 - 0.3, y - 0.08, x0 - 0.14, y + 0.08)
    box("Metal1", x0 - 0.35, y - 0.2, x0 - 0.09, y + 0.2)

    for strip in range(n_fingers + 1):
        x = x0 + 0.07 + 0.51 * strip
        if strip % 2:
            box("Metal1", x, DRIVER_N_TOP - 0.1, x + 0.16, DRIVER_P_BOTTOM + 0.1)
        else:
            box("Metal1", x, DRIVER_GND_Y, x + 0.16, DRIVER_N_TOP - n_finger + 0.1)
            box("Metal1", x, DRIVER_P_BOTTOM + p_finger - 0.1, x + 0.16, DRIVER_VDD_Y)

    if net.startswith("nb"):
        # Output to the next driver's input, and up and down to the bias rails
        box("Metal1", x0 + 0.58, y - 0.2, x0 + DRIVER_PITCH - 0.09, y + 0.2)
        spine = x0 + 1.5
        via_stack(spine, y, "Metal1", "Metal3", columns=1)
        rail = RES_TOP + BIAS_RAIL_OFFSET[bit]
        box("Metal3", spine - 0.15, flip(rail + 0.2), spine + 0.15, rail + 0.2)
        for sign in (1, -1):
            mirrored(sign, "Via2", spine - 0.095, rail - 0.095, spine + 0.095, rail + 0.095)
            mirrored(sign, "Metal2", spine - 0.2, rail - 0.2, ROW_END, rail + 0.2)
        # Band input from below
        box("Via1", x0 - 0.315, y - 0.095, x0 - 0.125, y + 0.095)
        box("Metal2", x0 - 0.37, DRIVER_GND_Y - 1.5, x0 - 0.07, y + 0.2)
        label("Metal2", f"band{bit}", x0 - 0.37, DRIVER_GND_Y - 1.5, x0 - 0.07, DRIVER_GND_Y - 1.0)
    else:
        rail = GATE_RAIL_Y[bit]
        box("Metal1", x0 + 0.53, rail - 0.15, x0 + 0.79, rail + 0.15)
        box("Via1", x0 + 0.565, rail - 0.095, x0 + 0.755, rail + 0.095)
        box("Metal2", x0 + 0.45, rail - 0.13, ROW_END, rail + 0.13)


# Units, named as in the schematic so that benches can probe their drains
copies = {}
for position, bit in enumerate(UNIT_ORDER):
    center = UNIT_PITCH * (position + 0.5)
    unit = f"xu{bit}_{copies.setdefault(bit, 0)}"
    copies[bit] += 1
    name("Metal1", f"{unit}/drainp", center, 2.4)
    name("Metal1", f"{unit}/drainn", center, flip(2.4))
    switch(center)
    switch_gate(center, bit)
    for sign in (1, -1):
        half(center, bit, sign)

# Substrate ties between the switches, joined on Metal3 along the axis
for position in range(len(UNIT_ORDER) + 1):
    x = UNIT_PITCH * position
    place("ptap1", {"w": "1u", "l": "3u"}, x - 0.5, -1.5)
    for y in (-1.2, 1.2):
        via_stack(x, y, "Metal1", "Metal3", columns=1)
box("Metal3", SPINE_X - 0.3, -1.6, ROW_END + 0.5, 1.6)

# Tank buses on TopMetal2 over the capacitors
box("TopMetal2", 0, CAP_Y0, ROW_END, CAP_Y0 + UNIT_CAP)
box("TopMetal2", 0, flip(CAP_Y0), ROW_END, flip(CAP_Y0 + UNIT_CAP))
label("TopMetal2", "tankp", 0, CAP_Y0, 2, CAP_Y0 + UNIT_CAP)
label("TopMetal2", "tankn", 0, flip(CAP_Y0 + UNIT_CAP), 2, flip(CAP_Y0))

# Ground rails beyond the resistors, tied to the axis by a Metal3 spine
rail = RES_TOP + GND_RAIL_OFFSET
for sign in (1, -1):
    mirrored(sign, "Metal2", SPINE_X - 0.3, rail - 0.3, ROW_END, rail + 0.3)
    mirrored(sign, "Via2", SPINE_X - 0.095, rail - 0.095, SPINE_X + 0.095, rail + 0.095)
box("Metal3", SPINE_X - 0.3, flip(rail + 0.3), SPINE_X + 0.3, rail + 0.3)

# Drivers, with a substrate tie under gnd and a well tie under vddd
for index, (net, bit, nmos, pmos) in enumerate(DRIVERS):
    driver(index, net, bit, nmos, pmos)
driver_west = DRIVER_X0 - 0.8
driver_east = DRIVER_X0 + DRIVER_PITCH * (len(DRIVERS) - 1) + 2.0
box("Metal1", driver_west, DRIVER_GND_Y - 0.3, SPINE_X + 0.3, DRIVER_GND_Y + 0.3)
via_stack(SPINE_X, DRIVER_GND_Y, "Metal1", "Metal3", columns=1)
place("ptap1", {"w": f"{driver_east - driver_west:.2f}u", "l": "1u"}, driver_west, DRIVER_GND_Y - 0.5)
box("Metal1", driver_west, DRIVER_VDD_Y - 0.3, driver_east, DRIVER_VDD_Y + 0.3)
place("ntap1", {"w": f"{driver_east - driver_west:.2f}u", "l": "1u"}, driver_west, DRIVER_VDD_Y - 0.5)
box("NWell", driver_west - 0.24, DRIVER_P_BOTTOM - 0.31, driver_east + 0.24, DRIVER_VDD_Y + 0.74)
label("Metal1", "gnd", driver_west, DRIVER_GND_Y - 0.3, driver_west + 1, DRIVER_GND_Y + 0.3)
label("Metal1", "vddd", driver_west, DRIVER_VDD_Y - 0.3, driver_west + 1, DRIVER_VDD_Y + 0.3)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"vco_bank: {top.dbbox().width():.2f} um by {top.dbbox().height():.2f} um in {OUTPUT}")
