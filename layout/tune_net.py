# Tuning network layout
import os
import sys

import klayout.db as db

# load the kit's PCell library
sys.modules.setdefault("pya", db)
base = os.environ["KLAYOUT_PATH"] + "/python"
sys.path[:0] = [base, base + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401

# resize here: varactors per side as columns x rows, bank MIM side, switch fingers
VARACTOR_COLUMNS = 7
VARACTOR_ROWS = 8
VARACTOR_W, VARACTOR_L, VARACTOR_NG = "5u", "0.45u", "5"
BANK_SIDE = 16.9
SWITCH_W, SWITCH_NG = 150.0, 75
VTUNE_CAP_SIDE = 36.0
TC_CAP_SIDE = 60.0

# map layer names to GDS numbers
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "tgo": (44, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]

# open the layout with a top cell and one half cell
layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("tune_net")
half = layout.create_cell("tune_half")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
MIRROR = db.DCplxTrans(1, 180, True, 0, 0)


# draw shapes, PCells, via arrays, stacks and labels
def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(cell, name, params, x, y, flip=False):
    device = layout.create_cell(name, "SG13_dev", params)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans(1, 0, flip, x, y)))
    return device


def cuts(cell, layer, x1, y1, x2, y2, size, pitch):
    count_x = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    count_y = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    start_x = (x1 + x2 - (count_x - 1) * pitch - size) / 2
    start_y = (y1 + y2 - (count_y - 1) * pitch - size) / 2
    for column in range(count_x):
        for row in range(count_y):
            x, y = start_x + column * pitch, start_y + row * pitch
            rect(cell, layer, x, y, x + size, y + size)


def stack(cell, low, high, x1, y1, x2, y2):
    # draw metals low..high with via arrays between them
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        rect(cell, METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        if VIAS[level] == "topvia1":
            cuts(cell, "topvia1", x1 + 0.45, y1 + 0.45, x2 - 0.45, y2 - 0.45, 0.42, 0.84)
        else:
            cuts(cell, VIAS[level], x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.19, 0.5)


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# set the varactor pitch, the row pair pitch and the left array origin
PITCH_X = 5.2
PAIR_Y = 3.58
BANK_X = -1.2 - BANK_SIDE
ARRAY_X = BANK_X - 3.4 - (VARACTOR_COLUMNS - 1) * PITCH_X - 4.72
ARRAY_Y = 9.0
fingers = int(VARACTOR_NG)
finger_pitch = 0.83
array_right = ARRAY_X + (VARACTOR_COLUMNS - 1) * PITCH_X + 4.45
pairs = VARACTOR_ROWS // 2
top_bar = ARRAY_Y + pairs * PAIR_Y - 0.2

# place varactors in row pairs sharing the gate bar
for row in range(VARACTOR_ROWS):
    pair, flipped = divmod(row, 2)
    base_y = ARRAY_Y + pair * PAIR_Y
    for column in range(VARACTOR_COLUMNS):
        x = ARRAY_X + column * PITCH_X
        y = base_y + 2.78 if flipped else base_y
        pcell(half, "nmosHV", {"w": VARACTOR_W, "l": VARACTOR_L, "ng": VARACTOR_NG}, x, y, flipped)
        # extend source and drain strips to the VTUNE bars
        for strip in range(fingers + 1):
            strip_x = x + 0.07 + strip * finger_pitch
            if flipped:
                rect(half, "m1", strip_x, base_y + 2.78, strip_x + 0.16, base_y + 3.38)
            else:
                rect(half, "m1", strip_x, base_y - 0.6, strip_x + 0.16, base_y)
        # contact each gate finger on the bar
        for finger in range(fingers):
            gate_x = x + 0.565 + finger * finger_pitch
            rect(half, "cont", gate_x - 0.08, base_y + 1.31, gate_x + 0.08, base_y + 1.47)
    # draw the shared gate bar in poly and Metal1
    rect(half, "poly", ARRAY_X + 0.34, base_y + 1.18, array_right - 0.34, base_y + 1.60)
    rect(half, "m1", ARRAY_X, base_y + 1.18, array_right, base_y + 1.60)

# draw the VTUNE bars between row pairs
for pair in range(pairs + 1):
    y = ARRAY_Y + pair * PAIR_Y
    rect(half, "m1", ARRAY_X, y - 0.6, array_right, y - 0.2)

# cover the array with one thick-oxide region
rect(half, "tgo", ARRAY_X - 0.27, ARRAY_Y - 0.52, ARRAY_X + (VARACTOR_COLUMNS - 1) * PITCH_X + 4.72,
     ARRAY_Y + (pairs - 1) * PAIR_Y + 3.30)

# strap gates (TP) with a Metal3 comb and VTUNE bars with a Metal2 comb
tp_bus = (top_bar + 0.5, top_bar + 2.5)
vtune_bus = (ARRAY_Y - 2.6, ARRAY_Y - 1.1)
for column in range(VARACTOR_COLUMNS):
    x = ARRAY_X + column * PITCH_X
    rect(half, "m3", x + 0.3, ARRAY_Y + 1.18, x + 1.3, tp_bus[1])
    rect(half, "m2", x + 2.9, vtune_bus[0], x + 3.9, top_bar)
    for pair in range(pairs):
        y = ARRAY_Y + pair * PAIR_Y + 1.39
        rect(half, "m2", x + 0.3, y - 0.2, x + 1.3, y + 0.2)
        cuts(half, "via1", x + 0.35, y - 0.15, x + 1.25, y + 0.15, 0.19, 0.5)
        cuts(half, "via2", x + 0.35, y - 0.15, x + 1.25, y + 0.15, 0.19, 0.5)
    for pair in range(pairs + 1):
        y = ARRAY_Y + pair * PAIR_Y - 0.4
        cuts(half, "via1", x + 2.95, y - 0.15, x + 3.85, y + 0.15, 0.19, 0.5)
rect(half, "m3", ARRAY_X, tp_bus[0], array_right, tp_bus[1])
rect(half, "m2", ARRAY_X, vtune_bus[0], array_right, vtune_bus[1])

# tie the substrate beside the array
for x in (ARRAY_X - 2.5, array_right + 1.27):
    pcell(half, "ptap1", {"w": "1u", "l": "%gu" % round(top_bar - ARRAY_Y + 0.6, 2)}, x, ARRAY_Y - 0.6)

# place the bank MIM, top plate TP, bottom plate BANKP
BANK_Y = 7.6
side = "%gu" % BANK_SIDE
pcell(half, "cmim", {"w": side, "l": side}, BANK_X, BANK_Y)
bank_top = BANK_Y + BANK_SIDE

# join the array's TP bus to the bank top plate on TopMetal1
stack(half, "m3", "tm1", array_right - 2.5, tp_bus[0], array_right, tp_bus[1])
rect(half, "tm1", array_right - 2.5, min(tp_bus[0], bank_top - 2.0), BANK_X + BANK_SIDE / 2, tp_bus[1])

# run the TP port strap to the top edge
TOP_EDGE = tp_bus[1] + 3.0
rect(half, "tm1", BANK_X + BANK_SIDE / 2 - 3, bank_top - 1, BANK_X + BANK_SIDE / 2 + 3, TOP_EDGE)

# drop VTUNE from the array bus to the VTUNE bus on Metal3
centre = (ARRAY_X + array_right) / 2
cuts(half, "via2", centre - 1.4, vtune_bus[0] + 0.1, centre + 1.4, vtune_bus[1] - 0.1, 0.19, 0.5)
rect(half, "m3", centre - 1.5, -4.0, centre + 1.5, vtune_bus[1])

# raise the bank bars to the bank bottom plate on Metal5
rect(half, "m5", BANK_X - 0.6, -0.1, BANK_X + 1.4, BANK_Y)

# place the bank resistor from the bank node to VSS
RESISTOR_X, RESISTOR_TOP = array_right + 0.32, -5.0
resistor_y = RESISTOR_TOP - 40.43
pcell(half, "rppd", {"w": "0.5u", "l": "40u"}, RESISTOR_X, resistor_y)
stack(half, "m1", "m2", RESISTOR_X - 0.05, RESISTOR_TOP - 0.35, RESISTOR_X + 0.55, RESISTOR_TOP + 0.05)
rect(half, "m2", RESISTOR_X - 0.05, RESISTOR_TOP - 0.35, RESISTOR_X + 0.55, 5.6)

# return the resistor's foot to the VSS plate and a substrate tie
foot = resistor_y - 0.43
rect(half, "m1", -33.0, foot, RESISTOR_X + 0.48, foot + 0.3)
stack(half, "m1", "m5", -33.0, foot - 0.7, -31.5, foot + 0.3)
rect(half, "m5", -33.0, foot - 0.7, -30.0, foot + 0.3)
pcell(half, "ptap1", {"w": "1u", "l": "1u"}, RESISTOR_X - 3.0, foot - 1.6)
rect(half, "m1", RESISTOR_X - 2.92, foot - 0.8, RESISTOR_X - 2.08, foot + 0.3)

# place both halves, the right one mirrored about the axis
top.insert(db.DCellInstArray(half.cell_index(), db.DCplxTrans()))
top.insert(db.DCellInstArray(half.cell_index(), MIRROR))

# place the band switch centred on the axis
SWITCH_FINGER = 0.51
switch_x = -(SWITCH_NG * SWITCH_FINGER + 0.3) / 2
pcell(top, "nmos", {"w": "%gu" % SWITCH_W, "l": "0.13u", "ng": str(SWITCH_NG)}, switch_x, 0.0)
finger_w = SWITCH_W / SWITCH_NG

# strap the gate fingers to the BAND bar
rect(top, "poly", switch_x + 0.24, -0.6, switch_x + 0.57 + (SWITCH_NG - 1) * SWITCH_FINGER, -0.18)
rect(top, "m1", switch_x + 0.2, -0.6, -switch_x - 0.2, -0.18)
for finger in range(SWITCH_NG):
    gate_x = switch_x + 0.405 + finger * SWITCH_FINGER
    rect(top, "cont", gate_x - 0.08, -0.47, gate_x + 0.08, -0.31)

# lift source strips to BANKP over the lower half and drain strips to BANKN over the upper half
BANKP_BAR, BANKN_BAR = (-0.1, finger_w / 2 - 0.15), (finger_w / 2 + 0.15, finger_w + 0.1)
for strip in range(SWITCH_NG + 1):
    strip_x = switch_x + 0.15 + strip * SWITCH_FINGER
    low, high = (0.0, finger_w / 2 - 0.15) if strip % 2 == 0 else (finger_w / 2 + 0.15, finger_w)
    rect(top, "m1", strip_x - 0.145, low, strip_x + 0.145, high)
    rect(top, "m2", strip_x - 0.145, low, strip_x + 0.145, high)
    cuts(top, "via1", strip_x - 0.095, low + 0.05, strip_x + 0.095, high - 0.05, 0.19, 0.5)
    cuts(top, "via2", strip_x - 0.095, low + 0.05, strip_x + 0.095, high - 0.05, 0.19, 0.5)
edge = -switch_x - 0.15
rect(top, "m3", RESISTOR_X - 0.05, BANKP_BAR[0], edge, BANKP_BAR[1])
rect(top, "m3", -edge, BANKN_BAR[0], -RESISTOR_X + 0.05, BANKN_BAR[1])

# join the bars to the resistor drops and the bottom plates
cuts(top, "via2", RESISTOR_X, BANKP_BAR[0] + 0.1, RESISTOR_X + 0.5, BANKP_BAR[1] - 0.1, 0.19, 0.5)
cuts(top, "via2", -RESISTOR_X - 0.5, BANKN_BAR[0] + 0.1, -RESISTOR_X, BANKN_BAR[1] - 0.1, 0.19, 0.5)
stack(top, "m3", "m5", BANK_X - 0.6, BANKP_BAR[0], BANK_X + 1.4, BANKP_BAR[1])
stack(top, "m3", "m5", -BANK_X - 1.4, BANKN_BAR[0], -BANK_X + 0.6, BANKN_BAR[1])

# tie the substrate under the switch
pcell(top, "ptap1", {"w": "%gu" % round(-2 * switch_x, 2), "l": "0.8u"}, switch_x, -2.0)

# draw the VTUNE bus and its decoupling MIM
vtune_left = ARRAY_X + (array_right - ARRAY_X) / 2 - 1.5
rect(top, "m3", vtune_left, -4.0, -vtune_left, -2.5)
cap_top = -5.6
pcell(top, "cmim", {"w": "%gu" % VTUNE_CAP_SIDE, "l": "%gu" % VTUNE_CAP_SIDE}, -VTUNE_CAP_SIDE / 2,
      cap_top - VTUNE_CAP_SIDE)
stack(top, "m3", "tm1", -1.5, -4.0, 1.5, -2.5)
rect(top, "tm1", -1.5, -6.5, 1.5, -2.5)

# place the TC filter MIM below and merge both bottom plates into the VSS plate
tc_top = cap_top - VTUNE_CAP_SIDE - 2.6
tc_bottom = tc_top - TC_CAP_SIDE
pcell(top, "cmim", {"w": "%gu" % TC_CAP_SIDE, "l": "%gu" % TC_CAP_SIDE}, -TC_CAP_SIDE / 2, tc_bottom)
rect(top, "m5", -VTUNE_CAP_SIDE / 2 - 0.6, tc_top + 0.6, VTUNE_CAP_SIDE / 2 + 0.6, cap_top - VTUNE_CAP_SIDE - 0.6)

# place the TC divider beside the filter, RT1 above RT2
DIVIDER_X = TC_CAP_SIDE / 2 + 6.0
lower_y = tc_bottom + 0.2
pcell(top, "rppd", {"w": "1u", "l": "68u"}, DIVIDER_X, lower_y)
upper_y = lower_y + 68.43 + 1.5
pcell(top, "rppd", {"w": "1u", "l": "10u"}, DIVIDER_X, upper_y)

# join the divider tap to the TC plate on TopMetal1
rect(top, "m1", DIVIDER_X + 0.02, lower_y + 68.13, DIVIDER_X + 0.98, upper_y - 0.13)
stack(top, "m1", "tm1", DIVIDER_X + 2.0, lower_y + 67.5, DIVIDER_X + 4.0, lower_y + 69.5)
rect(top, "m1", DIVIDER_X + 0.02, lower_y + 68.13, DIVIDER_X + 2.0, lower_y + 68.43)
rect(top, "tm1", DIVIDER_X + 2.0, tc_top - 3.0, DIVIDER_X + 4.0, lower_y + 69.5)
rect(top, "tm1", TC_CAP_SIDE / 2 - 2.0, tc_top - 3.0, DIVIDER_X + 4.0, tc_top - 1.0)

# return RT2's foot to the VSS plate with a substrate tie
rect(top, "m1", DIVIDER_X + 0.02, lower_y - 2.4, DIVIDER_X + 0.98, lower_y - 0.13)
stack(top, "m1", "m5", DIVIDER_X - 1.5, lower_y - 2.4, DIVIDER_X + 0.98, lower_y - 1.0)
rect(top, "m5", TC_CAP_SIDE / 2 - 0.6, lower_y - 2.4, DIVIDER_X + 0.98, tc_bottom + 0.6)
pcell(top, "ptap1", {"w": "1u", "l": "1u"}, DIVIDER_X + 2.0, lower_y - 2.4)
rect(top, "m1", DIVIDER_X + 0.98, lower_y - 2.32, DIVIDER_X + 2.08, lower_y - 1.48)

# label every port on its metal
bank_mid = BANK_X + BANK_SIDE / 2
label("tm1", "TP", bank_mid, TOP_EDGE - 1.0)
label("tm1", "TN", -bank_mid, TOP_EDGE - 1.0)
label("tm1", "TC", DIVIDER_X + 3.0, tc_top - 2.0)
label("m3", "VTUNE", 0.0, -3.25)
label("m1", "BAND", 0.0, -0.39)
label("m1", "VCC", DIVIDER_X + 0.5, upper_y + 10.28)
label("m5", "VSS", 0.0, tc_top + 1.0)

layout.write(sys.argv[1])
