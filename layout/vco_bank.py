# Band bank layout, drawn from the kit's PCells
# Run from the project's root: klayout -zz -r layout/vco_bank.py (KLAYOUT_PATH on the kit)

import os

import pya

OUTPUT = "build/gds/vco_bank.gds"

# Unit capacitor side in um, on a 10 nm grid and still open to tuning; the unit pitch follows it
UNIT_CAP = 5.85
UNIT_PITCH = UNIT_CAP + 2.05

# Bit of each unit along the bank, common centroid
UNIT_ORDER = [2, 1, 2, 0, 2, 1, 2]

# Odd finger count, so that drainp and drainn get three strips each
SWITCH = {"w": "13.5u", "l": "0.13u", "ng": "5"}
SWITCH_FINGERS = int(SWITCH["ng"])
SWITCH_FINGER = float(SWITCH["w"][:-1]) / SWITCH_FINGERS

# Bias legs of each half, x offsets from the unit's center: gate_bar to drain, drain to lift
GATE_LEG = (-1.25, 73.5)
LIFT_LEG = (0.75, 44.1)

# Input inverter and gate driver of each bit: nmos (w, ng), pmos (w, ng)
DRIVERS = [
    ("nb0", 0, ("0.5u", 1), ("1u", 1)),
    ("gate0", 0, ("1u", 1), ("2u", 1)),
    ("nb1", 1, ("0.5u", 1), ("1u", 1)),
    ("gate1", 1, ("2u", 2), ("4u", 2)),
    ("nb2", 2, ("0.5u", 1), ("1u", 1)),
    ("gate2", 2, ("4u", 2), ("8u", 4)),
]
DRIVER_X0 = -16.5
DRIVER_PITCH = 2.5

# Gate rails on Metal2 along the tank axis, by bit
GATE_RAIL_Y = {0: -0.55, 1: 0.55, 2: 0.0}

# Rails on Metal2 beyond the far ends of the legs, offsets from those ends
LIFT_RAIL_OFFSET = 1.3
BIAS_RAIL_OFFSET = {2: 1.3, 1: 2.1, 0: 2.9}

# Lift divider above the drivers: resistors on the lift spine, capacitor corner
LIFT_SPINE_X = -2.5
LIFT_TOP_LENGTH = 9.19
LIFT_BOTTOM_LENGTH = 1.415
LIFT_TOP_Y0 = 8.0
LIFT_CAP = 20.0
LIFT_CAP_CORNER = (-18.1, 19.5)

# Geometry that follows from the devices
ROW_END = UNIT_PITCH * len(UNIT_ORDER)
CAP_Y0 = 2.7
RES_Y0 = CAP_Y0 + UNIT_CAP + 1.35
RES_TOP = RES_Y0 + GATE_LEG[1]
LIFT_RAIL = RES_Y0 + LIFT_LEG[1] + LIFT_RAIL_OFFSET
SPINE_X = -0.9
DRIVER_N_TOP = -2.0
DRIVER_P_BOTTOM = 2.0
DRIVER_INPUT_Y = -1.2
DRIVER_DRAIN_Y = 1.35
DRIVER_GND_Y = -5.3
DRIVER_VDD_Y = 5.5

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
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


def leg(length):
    # rhigh, 0.5 um wide
    return {"w": "0.5u", "l": f"{length}u", "b": "0"}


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
    return -y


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


def switch_sides(center):
    # Left edge of the switch and the x of its two gate ring sides
    width = 0.51 * SWITCH_FINGERS + 0.3
    ox = center - width / 2
    return ox, (ox - 0.5, ox + width + 0.2)


def switch(center):
    # Odd strips up to drainp and even strips down to drainn, gate ring in poly
    ox, sides = switch_sides(center)
    place("nmos", SWITCH, ox, -SWITCH_FINGER / 2)
    for sign in (1, -1):
        mirrored(sign, "GatPoly", sides[0], 1.42, sides[1] + 0.3, 1.72)
    for side in sides:
        box("GatPoly", side, -1.72, side + 0.3, 1.72)
        box("Metal1", side + 0.02, -0.81, side + 0.28, 0.81)
        for y in (0.17, 0.51):
            for sign in (1, -1):
                mirrored(sign, "Cont", side + 0.07, y - 0.08, side + 0.23, y + 0.08)
    for sign, first in ((1, 1), (-1, 0)):
        strips = [ox + 0.07 + 0.51 * strip for strip in range(first, SWITCH_FINGERS + 1, 2)]
        for x in strips:
            mirrored(sign, "Metal1", x, 1.25, x + 0.16, 2.55)
        mirrored(sign, "Metal1", strips[0], 2.25, strips[-1] + 0.16, 2.55)


def switch_gate(center, bit):
    _, sides = switch_sides(center)
    y = GATE_RAIL_Y[bit]
    for side in sides:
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

    # Bias legs from the drain stack out to their rails
    near = RES_Y0 - 0.28
    mirrored(sign, "Metal1", center - 1.23, near - 0.13, center + 1.23, near + 0.13)
    via_stack(center, level(near), "Metal1", "Metal5")
    mirrored(sign, "Metal5", center - 0.4, CAP_Y0 + UNIT_CAP, center + 0.4, near + 0.2)
    for (offset, length), rail in ((GATE_LEG, RES_TOP + BIAS_RAIL_OFFSET[bit]), (LIFT_LEG, LIFT_RAIL)):
        place("rhigh", leg(length), center + offset, RES_Y0 if sign > 0 else flip(RES_Y0 + length))
        x = center + offset + 0.25
        far = RES_Y0 + length + 0.28
        mirrored(sign, "Metal1", x - 0.23, far - 0.13, x + 0.23, rail + 0.2)
        mirrored(sign, "Via1", x - 0.095, rail - 0.095, x + 0.095, rail + 0.095)


def driver(index, net, bit, nmos, pmos):
    # Inverter column: source strips to the rails, drain strips across the gap
    x0 = DRIVER_X0 + DRIVER_PITCH * index
    n_width, n_fingers = nmos
    p_width, p_fingers = pmos
    n_finger = float(n_width[:-1]) / n_fingers
    p_finger = float(p_width[:-1]) / p_fingers
    fingers = max(n_fingers, p_fingers)
    place("nmos", {"w": n_width, "l": "0.13u", "ng": str(n_fingers)}, x0, DRIVER_N_TOP - n_finger)
    place("pmos", {"w": p_width, "l": "0.13u", "ng": str(p_fingers)}, x0, DRIVER_P_BOTTOM)

    y = DRIVER_INPUT_Y
    for finger in range(fingers):
        gx = x0 + 0.34 + 0.51 * finger
        bottom = DRIVER_N_TOP + 0.1 if finger < n_fingers else y - 0.15
        box("GatPoly", gx, bottom, gx + 0.13, DRIVER_P_BOTTOM - 0.1)
    box("GatPoly", x0 - 0.37, y - 0.15, x0 + 0.47 + 0.51 * (fingers - 1), y + 0.15)
    box("Cont", x0 - 0.3, y - 0.08, x0 - 0.14, y + 0.08)
    box("Metal1", x0 - 0.35, y - 0.2, x0 - 0.09, y + 0.2)

    for strip in range(fingers + 1):
        x = x0 + 0.07 + 0.51 * strip
        if strip % 2:
            bottom = DRIVER_N_TOP - 0.1 if strip <= n_fingers else DRIVER_DRAIN_Y - 0.15
            box("Metal1", x, bottom, x + 0.16, DRIVER_P_BOTTOM + 0.1)
            continue
        if strip <= n_fingers:
            box("Metal1", x, DRIVER_GND_Y, x + 0.16, DRIVER_N_TOP - n_finger + 0.1)
        if strip <= p_fingers:
            box("Metal1", x, DRIVER_P_BOTTOM + p_finger - 0.1, x + 0.16, DRIVER_VDD_Y)
    # Drain strips of a pmos with more fingers, joined in the gap
    if fingers > 2:
        last = x0 + 0.07 + 0.51 * (fingers - 1 + fingers % 2)
        box("Metal1", x0 + 0.58, DRIVER_DRAIN_Y - 0.15, last + 0.16, DRIVER_DRAIN_Y + 0.15)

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

# Lift rails across the legs, joined by a Metal3 spine past the drivers
for sign in (1, -1):
    mirrored(sign, "Metal2", LIFT_SPINE_X - 0.3, LIFT_RAIL - 0.3, ROW_END, LIFT_RAIL + 0.3)
    mirrored(sign, "Via2", LIFT_SPINE_X - 0.095, LIFT_RAIL - 0.095, LIFT_SPINE_X + 0.095, LIFT_RAIL + 0.095)
box("Metal3", LIFT_SPINE_X - 0.3, flip(LIFT_RAIL + 0.3), LIFT_SPINE_X + 0.3, LIFT_RAIL + 0.3)
name("Metal2", "lift", ROW_END - 1, LIFT_RAIL)

# Lift divider: vddd to lift on the lift spine, lift to gnd on the ground spine
lift_tap = LIFT_TOP_Y0 + LIFT_TOP_LENGTH + 0.28
place("rhigh", leg(LIFT_TOP_LENGTH), LIFT_SPINE_X - 0.25, LIFT_TOP_Y0)
box("Metal1", LIFT_SPINE_X - 0.23, DRIVER_VDD_Y, LIFT_SPINE_X + 0.23, LIFT_TOP_Y0 - 0.15)
bottom_y0 = lift_tap - 0.28 - LIFT_BOTTOM_LENGTH
place("rhigh", leg(LIFT_BOTTOM_LENGTH), SPINE_X - 0.25, bottom_y0)
box("Metal1", LIFT_SPINE_X - 0.23, lift_tap - 0.13, SPINE_X + 0.23, lift_tap + 0.13)
via_stack(LIFT_SPINE_X, lift_tap, "Metal1", "Metal3", columns=1)
via_stack(SPINE_X, bottom_y0 - 0.28, "Metal1", "Metal3", columns=1)

# Lift capacitor: bottom plate down to the ground spine, top plate out to the lift spine.
# The top plate leaves on a TopMetal1 tab past the bottom plate's edge, since a via down
# inside the plate would land on the bottom plate.
cap_x, cap_y = LIFT_CAP_CORNER
place("cmim", {"w": f"{LIFT_CAP}u", "l": f"{LIFT_CAP}u"}, cap_x, cap_y)
via_stack(SPINE_X, cap_y + 1.0, "Metal3", "Metal5", columns=1)
tab = cap_y + LIFT_CAP + 1.75
box("TopMetal1", LIFT_SPINE_X - 0.82, cap_y + LIFT_CAP - 1.0, LIFT_SPINE_X + 0.82, tab + 0.65)
box("TopVia1", LIFT_SPINE_X - 0.21, tab - 0.21, LIFT_SPINE_X + 0.21, tab + 0.21)
box("Metal5", LIFT_SPINE_X - 0.5, tab - 0.5, LIFT_SPINE_X + 0.5, tab + 0.5)
via_stack(LIFT_SPINE_X, tab, "Metal3", "Metal5", columns=1)

# Ground spine from the driver rail through the axis to the lift capacitor
box("Metal3", SPINE_X - 0.3, DRIVER_GND_Y - 0.3, SPINE_X + 0.3, cap_y + 1.3)

# Drivers, with a substrate tie under gnd and a well tie under vddd
for index, (net, bit, nmos, pmos) in enumerate(DRIVERS):
    driver(index, net, bit, nmos, pmos)
driver_west = DRIVER_X0 - 0.8
# East edge clears the last driver's four pmos fingers
driver_east = DRIVER_X0 + DRIVER_PITCH * (len(DRIVERS) - 1) + 2.7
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
