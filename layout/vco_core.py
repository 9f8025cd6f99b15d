# Oscillator core layout
import os
import sys
import klayout.db as db

# Sizes (um)
C_TAIL = 14.0
C_BIAS = 10.0
C_FIXED = 12.05
R_BIAS_W = 4.0
R_BIAS_L = 7.5
NX = 2
PAIR_Y = 45.0
FOLLOWER_Y = 65.0
TOP_Y = 80.0
COLUMNS = (-15.0, -5.0, 5.0, 15.0)

# Load the kit's PCells
KIT = os.environ["KLAYOUT_PATH"]
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("vco_core")
GRID = 0.005

METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0)}
ORDER = ["M1", "M2", "M3", "M4", "M5", "TM1"]
# via layer, size, space, enclosure below, enclosure above
VIAS = {"M1": ((19, 0), 0.19, 0.29, 0.1, 0.1), "M2": ((29, 0), 0.19, 0.29, 0.1, 0.1),
        "M3": ((49, 0), 0.19, 0.29, 0.1, 0.1), "M4": ((66, 0), 0.19, 0.29, 0.1, 0.1),
        "M5": ((125, 0), 0.42, 0.42, 0.1, 0.45)}


def layer(spec):
    return layout.layer(spec[0], spec[1])


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(METALS[name])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via_array(lower, x1, y1, x2, y2):
    spec, size, space, low, high = VIAS[lower]
    enclosure = max(low, high)
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * enclosure + space) / pitch))
    ny = max(1, int((y2 - y1 - 2 * enclosure + space) / pitch))
    x0 = round(((x1 + x2) / 2 - (nx * pitch - space) / 2) / GRID) * GRID
    y0 = round(((y1 + y2) / 2 - (ny * pitch - space) / 2) / GRID) * GRID
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * pitch
            y = y0 + j * pitch
            top.shapes(layer(spec)).insert(db.DBox(x, y, x + size, y + size))


def stack(low, high, x1, y1, x2, y2):
    names = ORDER[ORDER.index(low):ORDER.index(high) + 1]
    for name in names:
        rect(name, x1, y1, x2, y2)
    for name in names[:-1]:
        via_array(name, x1, y1, x2, y2)


def label(name, text, x, y):
    number = METALS[name][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, x, y))


def place(pcell, params, trans):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell


def npn(column, y, flip):
    # Place one npn13G2 with its emitter centred on column; return collector, base, emitter boxes
    rotation = 2 if flip else 0
    trans = db.DTrans(rotation, False, 0, 0)
    emitter = db.DBox(-0.925, -0.785, 2.775, 0.77).transformed(trans)
    shift = db.DTrans(column - emitter.center().x, y)
    trans = shift * trans
    place("npn13G2", {"Nx": NX, "model": "npn13G2"}, trans)
    collector = db.DBox(-0.975, 1.02, 2.825, 1.46).transformed(trans)
    base = db.DBox(-0.975, -1.26, 2.825, -1.02).transformed(trans)
    return collector, base, db.DBox(-0.925, -0.785, 2.775, 0.77).transformed(trans)


def mim(side, x, y):
    place("cmim", {"w": "%gu" % side, "l": "%gu" % side}, db.DTrans(x, y))


# Place the pair row (Q1 outer, Q2 inner) and the follower row (Q3 outer, Q4 inner), ABBA
pair = [npn(c, PAIR_Y, False) for c in COLUMNS]
follower = [npn(c, FOLLOWER_Y, True) for c in COLUMNS]

# Join the pair emitters into TAIL
stack("M2", "M3", -17.0, PAIR_Y - 0.7, 17.0, PAIR_Y + 0.7)
rect("M3", -17.0, PAIR_Y - 2.5, 17.0, PAIR_Y + 2.5)

# Strap pair collectors to follower emitters, one tank column each
for (collector, base, emitter), (fcollector, fbase, femitter), column in zip(pair, follower, COLUMNS):
    rect("M1", collector.left, collector.bottom, collector.right, PAIR_Y + 4.5)
    stack("M1", "M3", column - 1.9, PAIR_Y + 3.0, column + 1.9, PAIR_Y + 4.5)
    rect("M3", column - 1.9, PAIR_Y + 3.0, column + 1.9, FOLLOWER_Y + 0.7)
    stack("M2", "M3", femitter.left, femitter.bottom, femitter.right, femitter.top)
    # Extend follower collectors down to the VCC bus
    rect("M1", fcollector.left, fcollector.top, fcollector.right, FOLLOWER_Y - 8.0)

# Join TANKN (inner columns) on Metal3 and TANKP (outer columns) on Metal4
rect("M3", -6.5, 52.0, 6.5, 54.0)
stack("M3", "M4", -16.5, 55.0, -13.5, 57.0)
stack("M3", "M4", 13.5, 55.0, 16.5, 57.0)
rect("M4", -16.5, 55.0, 16.5, 57.0)

# Draw the VCC bus under the followers
stack("M1", "M2", -19.0, FOLLOWER_Y - 8.0, 19.0, FOLLOWER_Y - 4.0)
label("M2", "VCC", -18.0, FOLLOWER_Y - 6.0)

# Join the follower bases: SECN inner on Metal1, SECP outer on Metal2
for index, (collector, base, emitter) in enumerate(follower):
    outer = index in (0, 3)
    rect("M1", base.left, base.bottom, base.right, FOLLOWER_Y + (9.0 if outer else 4.5))
    if outer:
        stack("M1", "M2", base.left, FOLLOWER_Y + 7.5, base.right, FOLLOWER_Y + 9.0)
rect("M1", -6.9, FOLLOWER_Y + 2.5, 6.9, FOLLOWER_Y + 4.5)
rect("M2", -21.0, FOLLOWER_Y + 7.5, 16.9, FOLLOWER_Y + 9.0)
rect("M2", -21.0, FOLLOWER_Y + 7.5, -19.0, TOP_Y)
stack("M1", "M4", -1.0, FOLLOWER_Y + 2.5, 1.0, FOLLOWER_Y + 4.5)
rect("M4", -1.0, FOLLOWER_Y + 2.5, 1.0, TOP_Y)

# Bring the tank columns to the top edge
rect("M3", -16.9, FOLLOWER_Y, -13.1, TOP_Y)
rect("M3", 3.1, FOLLOWER_Y, 6.9, TOP_Y)
label("M2", "SECP", -20.0, TOP_Y - 0.5)
label("M3", "TANKP", -15.0, TOP_Y - 0.5)
label("M4", "SECN", 0.0, TOP_Y - 0.5)
label("M3", "TANKN", 5.0, TOP_Y - 0.5)

# Join the pair bases: BASEN inner on Metal1, BASEP outer on Metal1 below it
for index, (collector, base, emitter) in enumerate(pair):
    outer = index in (0, 3)
    rect("M1", base.left, base.top, base.right, PAIR_Y - (8.0 if outer else 4.0))
rect("M1", -6.9, PAIR_Y - 5.0, 6.9, PAIR_Y - 4.0)
rect("M1", -23.5, PAIR_Y - 8.0, 16.9, PAIR_Y - 7.0)

# Place the fixed tank capacitor (top edge held under its straps), the tail and cross-coupling capacitors
mim(C_TAIL, -C_TAIL / 2, 2.0)
mim(C_FIXED, -C_FIXED / 2, 32.1 - C_FIXED)
mim(C_BIAS, -24.0, 18.0)
mim(C_BIAS, 14.0, 18.0)

# Strap TANKN to the fixed capacitor's and CBP's bottom plates
stack("M3", "M5", -1.0, 52.0, 1.0, 54.0)
rect("M5", -1.0, 31.0, 1.0, 54.0)
rect("M5", -18.0, 33.0, 1.0, 35.0)
rect("M5", -18.0, 27.0, -16.0, 35.0)

# Strap TANKP to the fixed capacitor's top plate and CBN's bottom plate
stack("M4", "TM1", 2.0, 55.0, 4.0, 57.0)
rect("TM1", 2.0, 30.0, 4.0, 57.0)
rect("M4", 16.0, 28.0, 18.0, 57.0)
stack("M4", "M5", 16.0, 27.0, 18.0, 29.0)

# Strap BASEP to CBP's top plate and BASEN to CBN's top plate
stack("M1", "TM1", -23.5, PAIR_Y - 9.0, -21.5, PAIR_Y - 7.0)
rect("TM1", -23.5, 26.0, -21.5, PAIR_Y - 7.0)
stack("M1", "M2", -6.0, PAIR_Y - 5.0, -4.0, PAIR_Y - 4.0)
rect("M2", -6.0, 34.0, -4.0, PAIR_Y - 4.0)
rect("M2", -6.0, 34.0, 23.5, 36.0)
stack("M2", "TM1", 21.5, 34.0, 23.5, 36.0)
rect("TM1", 21.5, 26.0, 23.5, 36.0)

# Strap TAIL to the tail capacitor's top plate
stack("M3", "TM1", -11.5, PAIR_Y - 0.7, -9.5, PAIR_Y + 0.7)
rect("TM1", -11.5, 10.0, -9.5, PAIR_Y + 0.7)
rect("TM1", -11.5, 10.0, -6.0, 12.0)
label("M2", "TAIL", 0.0, PAIR_Y)

# Place the bias resistors and strap them to the bases and VB12
for x in (-20.0, 16.0):
    place("rppd", {"w": "%gu" % R_BIAS_W, "l": "%gu" % R_BIAS_L}, db.DTrans(x, 2.0))
rect("M1", -19.5, 2.0 + R_BIAS_L, -17.5, PAIR_Y - 7.0)
rect("M1", 17.5, 2.0 + R_BIAS_L, 19.5, 36.0)
stack("M1", "M2", 17.5, 34.0, 19.5, 36.0)
rect("M1", -20.0, 0.5, 20.0, 1.87)
label("M1", "VB12", 0.0, 1.2)

# Tie VSS to the substrate and the tail capacitor's bottom plate
place("ptap1", {"w": "2u", "l": "2u"}, db.DTrans(8.0, 3.0))
stack("M1", "M5", 8.0, 3.0, 10.0, 5.0)
rect("M5", 6.0, 3.0, 10.0, 5.0)
label("M1", "VSS", 9.0, 4.0)

# Write the flat layout
layout.write(sys.argv[1])
