import os

import klayout.db as db

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# device sizes from the schematic

def schematic_devices(path):
    lines = []
    inside = False
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if line.lower().startswith(".subckt lna_tank"):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside:
            lines.append(line)
    devices = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            devices[fields[0].lower()] = {key: value for key, value in
                                          (field.split("=") for field in fields if "=" in field)}
    return devices


def microns(text):
    return float(text.rstrip("u"))


# -rd schematic=PATH draws from another copy of the netlist, for trying sizes
SCHEMATIC = globals().get("schematic", os.path.join("ip", "lna_tank.sp"))
DEVICES = schematic_devices(SCHEMATIC)


def size(name):
    return microns(DEVICES[name]["w"])


# bank order along a row
BITS = [2, 1, 2, 0, 2, 1, 2]
SUFFIXES = {0: [""], 1: ["a", "b"], 2: ["a", "b", "c", "d"]}


def row_names(prefix):
    taken = {0: 0, 1: 0, 2: 0}
    names = []
    for bit in BITS:
        names.append(f"{prefix}{bit}{SUFFIXES[bit][taken[bit]]}")
        taken[bit] += 1
    return names


UNITS = row_names("xcu")
DIVIDERS = row_names("xcd")
DECAPS = ["xdec2a", "xdec2b", "xdec2c", "xdec2d", "xdec1a", "xdec1b", "xdec0"]
DECAP_BITS = [2, 2, 2, 2, 1, 1, 0]
DUMMIES = {"a": ("xdummy1", "xdummy2"), "b": ("xdummy3", "xdummy4")}

UNIT = max(size(name) for name in UNITS + DIVIDERS + DECAPS + list(DUMMIES["a"] + DUMMIES["b"]))
PITCH = snap(UNIT + 2.4)
COLUMNS = len(BITS) + 2

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_tank")

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
LAYERS = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
TEXTS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25),
         "metal5": (67, 25), "topmetal1": (126, 25)}
PINS = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2), "metal4": (50, 2),
        "metal5": (67, 2), "topmetal1": (126, 2)}

# cut, space and enclosure of the via above each metal
VIAS = [("via1", 0.19, 0.29, 0.05), ("via2", 0.19, 0.29, 0.05), ("via3", 0.19, 0.29, 0.05),
        ("via4", 0.19, 0.29, 0.05), ("topvia1", 0.42, 0.42, 0.42)]


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYERS[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                             snap(max(x1, x2)), snap(max(y1, y2))))


def place(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, snap(x), snap(y))))
    return cell


def label(text, layer, x, y, half=0.1):
    top.shapes(layout.layer(*TEXTS[layer])).insert(db.DText(text, db.DTrans(snap(x), snap(y))))
    top.shapes(layout.layer(*PINS[layer])).insert(
        db.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half)))


def cuts(level, x1, y1, x2, y2):
    name, cut, space, enclosure = VIAS[level - 1]
    count_x = int((x2 - x1 - 2 * enclosure + space) / (cut + space) + 1e-6)
    count_y = int((y2 - y1 - 2 * enclosure + space) / (cut + space) + 1e-6)
    if count_x < 1 or count_y < 1:
        raise ValueError(f"{name} does not fit in ({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f})")
    start_x = snap((x1 + x2 - count_x * cut - (count_x - 1) * space) / 2)
    start_y = snap((y1 + y2 - count_y * cut - (count_y - 1) * space) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * (cut + space)
            y = start_y + j * (cut + space)
            box(name, x, y, x + cut, y + cut)


# metals low to high over the box (1 is Metal1, 6 TopMetal1) with every via between
def stack(x1, y1, x2, y2, low, high):
    for level in range(low, high + 1):
        box(METALS[level - 1], x1, y1, x2, y2)
    for level in range(low, high):
        cuts(level, x1, y1, x2, y2)


def via1(x, y):
    stack(x - 0.15, y - 0.15, x + 0.15, y + 0.15, 1, 2)


def via2(x, y):
    stack(x - 0.15, y - 0.15, x + 0.15, y + 0.15, 2, 3)


# transistors
# the PCell puts strip k at x + 0.07 + k pitch and gate k at x + 0.34 + k pitch, pitch l + 0.38

class Mos:
    def __init__(self, kind, x, y, width, fingers, length=0.13):
        self.x, self.y = snap(x), snap(y)
        self.finger = width / fingers
        self.length = length
        self.pitch = length + 0.38
        self.fingers = fingers
        place(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}, self.x, self.y)
        self.right = self.x + fingers * self.pitch + 0.3

    def strip(self, k):
        return self.x + 0.15 + k * self.pitch

    def gate(self, k):
        return self.x + 0.34 + k * self.pitch + self.length / 2

    # poly bar over the gate ends with a contact on each gate, returning the Metal1 centre line
    def gate_bar(self, side, x_from=None, x_to=None):
        if side == "top":
            y1 = self.y + self.finger + 0.18
        else:
            y1 = self.y - 0.48
        centre = y1 + 0.15
        first, last = self.gate(0), self.gate(self.fingers - 1)
        box("gatpoly", first - 0.15, y1, last + 0.15, y1 + 0.3)
        for k in range(self.fingers):
            box("cont", self.gate(k) - 0.08, centre - 0.08, self.gate(k) + 0.08, centre + 0.08)
        left = first - 0.2 if x_from is None else min(x_from, first - 0.2)
        right = last + 0.2 if x_to is None else max(x_to, last + 0.2)
        box("metal1", left, centre - 0.13, right, centre + 0.13)
        return centre

    def extend(self, strips, y):
        for k in strips:
            box("metal1", self.strip(k) - 0.08, self.y + self.finger / 2, self.strip(k) + 0.08, y)


EVEN = lambda count: range(0, count + 1, 2)
ODD = lambda count: range(1, count + 1, 2)


# floor plan, bottom to top: hold resistors, decaps, tune band, switches, dividers, buses, units, out
RES_Y = {0: 4.2, 1: 2.6, 2: 1.0}
RES_X = 4.5
Y_DECAP = 6.6
Y_ISLAND = snap(Y_DECAP + UNIT + 1.3)
TRACK_Y = {bit: snap(Y_ISLAND + 0.3 + (2 - bit) * 0.9) for bit in (0, 1, 2)}
Y_SWITCH = snap(Y_ISLAND + 4.6)
Y_DIVIDER = snap(Y_SWITCH + 4.6)
Y_UNIT = snap(Y_DIVIDER + UNIT + 9.5)
TAB_TOP = Y_UNIT - 1.8
TAB_BOTTOM = Y_UNIT - 4.0
BUS_Y = {2: Y_UNIT - 4.9, 1: Y_UNIT - 6.6, 0: Y_UNIT - 8.3}
BUS_LEVEL = {2: 4, 1: 3, 0: 4}
BUS_WIDTH = 0.6
OUT_BAND = (snap(Y_UNIT + UNIT + 1.8), snap(Y_UNIT + UNIT + 5.8))


def column_centre(column):
    return snap((column + 0.5) * PITCH)


# returns the MIM and the top plate, which the PCell fits to its Vmim array and which can
# reach past the MIM (7.51 um does), so every top plate is read back from the PCell
def mim(side, x, y):
    cell = place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y)
    plate = cell.dbbox_per_layer(LAYERS["topmetal1"])
    return (x, y, x + side, y + side), (x + plate.left, y + plate.bottom, x + plate.right, y + plate.top)


def cap(name, column, row_y):
    side = size(name)
    return mim(side, snap(column_centre(column) - side / 2), snap(row_y + (UNIT - side) / 2))


def plate(box_):
    x1, y1, x2, y2 = box_
    return x1 - 0.6, y1 - 0.6, x2 + 0.6, y2 + 0.6


def topvias(x1, x2, y1, y2):
    cuts(5, x1, y1, x2, y2)


# units
# below the TopVia1 rows a bottom plate narrows to a 1 um finger down to its own bus, so that
# it does not lie over the other bits' buses
units = {}
bus_ends = {}
for column, (name, bit) in enumerate(zip(UNITS, BITS), start=1):
    body, top_plate = cap(name, column, Y_UNIT)
    units[column] = (top_plate, bit)
    tx1, ty1, tx2, ty2 = top_plate
    box("topmetal1", tx1, ty1, tx2, OUT_BAND[0] + 0.5)
    px1, py1, px2, py2 = plate(body)
    box("metal5", px1, TAB_BOTTOM, px2, py1)
    finger = column_centre(column)
    box("metal5", finger - 0.5, BUS_Y[bit], finger + 0.5, TAB_BOTTOM)
    stack(finger - 0.5, BUS_Y[bit], finger + 0.5, BUS_Y[bit] + BUS_WIDTH, BUS_LEVEL[bit], 5)
    bus_ends[bit] = max(bus_ends.get(bit, 0.0), finger + 0.5)

# buses narrow, spread out and on alternate metals, since their sidewalls and fringe dominate
# the bottom nodes' wiring capacitance
LEFT_DROP_X = {2: 0.5, 1: 2.0, 0: 3.5}
SWITCH_CENTRE = {2: 3 * PITCH, 1: 6 * PITCH, 0: 7.5 * PITCH}
for bit in (0, 1, 2):
    right = max(bus_ends[bit], SWITCH_CENTRE[bit] + 0.5)
    box(METALS[BUS_LEVEL[bit] - 1], LEFT_DROP_X[bit] - 0.25, BUS_Y[bit], right, BUS_Y[bit] + BUS_WIDTH)

# dividers, top plates up to the unit plates
for column, (name, bit) in enumerate(zip(DIVIDERS, BITS), start=1):
    body, (tx1, ty1, tx2, ty2) = cap(name, column, Y_DIVIDER)
    box("topmetal1", tx1, ty1, tx2, TAB_TOP)
    topvias(tx1, tx2, TAB_TOP - 2.1, TAB_TOP)

# dummies, on the vss spines at both ends
spines = []
for end, column in enumerate((0, COLUMNS - 1)):
    upper, (ux1, uy1, ux2, uy2) = cap(DUMMIES["a"][end], column, Y_UNIT)
    lower, (lx1, ly1, lx2, ly2) = cap(DUMMIES["b"][end], column, Y_DIVIDER)
    box("topmetal1", min(ux1, lx1), ly1, max(ux2, lx2), uy2)
    topvias(max(ux1, lx1), min(ux2, lx2), TAB_TOP - 2.1, TAB_TOP)
    px1, py1, px2, py2 = plate(upper)
    box("metal5", px1, Y_DECAP - 0.6, px2, py2)
    spines.append((px1, px2))

# vss sheets under the dividers and the decaps
sheet_left, sheet_right = spines[0][0], spines[1][1]
box("metal5", sheet_left, Y_DIVIDER - 0.6, sheet_right, Y_DIVIDER + UNIT + 0.6)
box("metal5", sheet_left, Y_DECAP - 0.6, sheet_right, Y_DECAP + UNIT + 0.6)
label("vss", "metal5", column_centre(4), Y_DIVIDER + UNIT / 2)

# switches over their decaps: bit 2 under columns 1 to 4, bit 1 under 5 and 6, bit 0 under 7
for bit in (0, 1, 2):
    params = DEVICES[f"xsw{bit}"]
    width, fingers = microns(params["w"]), int(params["ng"])
    span = fingers * 0.51 + 0.3
    switch = Mos("nmos", SWITCH_CENTRE[bit] - span / 2, Y_SWITCH, width, fingers)

    # sources up to the tie row, drains on a strap to the drop from the bus
    switch.extend(EVEN(fingers), Y_SWITCH + switch.finger + 0.75)
    for k in ODD(fingers):
        for y in (Y_SWITCH + 0.7, Y_SWITCH + 1.3):
            via1(switch.strip(k), y)
    box("metal2", switch.strip(0), Y_SWITCH + 0.45, switch.strip(fingers), Y_SWITCH + 1.55)
    centre = SWITCH_CENTRE[bit]
    box("metal2", centre - 0.5, Y_SWITCH + 0.45, centre + 0.5, BUS_Y[bit] + BUS_WIDTH)
    stack(centre - 0.5, BUS_Y[bit], centre + 0.5, BUS_Y[bit] + BUS_WIDTH, 2, BUS_LEVEL[bit])

    # gate down to the tune track and up to the decap island
    gate_y = switch.gate_bar("bottom")
    via1(centre, gate_y)
    box("metal2", centre - 0.15, TRACK_Y[bit] - 0.25, centre + 0.15, gate_y + 0.15)
    stack(centre - 0.4, TRACK_Y[bit] - 0.25, centre + 0.4, TRACK_Y[bit] + 0.25, 2, 5)

# substrate ties above and below the switches
tie_left, tie_right = 4.5, COLUMNS * PITCH - 4.5
for y in (Y_SWITCH - 1.8, Y_SWITCH + 2.6):
    place("ptap1", {"w": f"{tie_right - tie_left:g}u", "l": "1u"}, tie_left, y)
for x1, x2 in spines:
    middle = (x1 + x2) / 2
    stack(middle - 0.8, Y_SWITCH - 1.8, middle + 2.0, Y_SWITCH + 3.6, 1, 5)

# decaps, top plates up to the tune islands
islands = {}
for column, (name, bit) in enumerate(zip(DECAPS, DECAP_BITS), start=1):
    body, (tx1, ty1, tx2, ty2) = cap(name, column, Y_DECAP)
    box("topmetal1", tx1, ty1, tx2, Y_ISLAND + 2.6)
    topvias(tx1, tx2, Y_ISLAND + 0.6, Y_ISLAND + 2.0)
    px1, py1, px2, py2 = plate(body)
    left, right = islands.get(bit, (px1, px2))
    islands[bit] = (min(left, px1), max(right, px2))
for bit, (x1, x2) in islands.items():
    box("metal5", x1, Y_ISLAND, x2, Y_ISLAND + 2.6)

# hold resistors, bottom ends up the left edge to the buses
res_w = microns(DEVICES["xrh0"]["w"])
res_l = microns(DEVICES["xrh0"]["l"])
for bit in (0, 1, 2):
    params = DEVICES[f"xrh{bit}"]
    place("rppd", {"w": params["w"], "l": params["l"], "b": params["b"]},
          RES_X, RES_Y[bit] + res_w / 2, 3)
    x = LEFT_DROP_X[bit]
    box("metal2", x - 0.25, RES_Y[bit] - 0.2, x + 0.25, BUS_Y[bit] + BUS_WIDTH)
    stack(x - 0.25, BUS_Y[bit], x + 0.25, BUS_Y[bit] + BUS_WIDTH, 2, BUS_LEVEL[bit])
    box("metal1", RES_X - 0.6, RES_Y[bit] - res_w / 2 + 0.02, RES_X - 0.13, RES_Y[bit] + res_w / 2 - 0.02)
    via1(RES_X - 0.36, RES_Y[bit])
    box("metal2", x - 0.25, RES_Y[bit] - 0.2, RES_X - 0.2, RES_Y[bit] + 0.2)

# hold switches in a vdd well, hold caps beside them
res_end = RES_X + res_l + 0.28
HOLD_X = snap(res_end + 2.1)
HOLD_Y = 7.0
ISLAND_X = {bit: HOLD_X + 11.0 + 4.5 * bit for bit in (0, 1, 2)}
place("ntap1", {"w": "1u", "l": "1u"}, HOLD_X, HOLD_Y)
stack(HOLD_X, HOLD_Y, HOLD_X + 1.0, HOLD_Y + 1.0, 1, 4)
box("nwell", HOLD_X - 0.6, HOLD_Y - 0.9, HOLD_X + 9.6, HOLD_Y + 1.9)
holds = {}
hold_plates = []
for bit in (0, 1, 2):
    params = DEVICES[f"xph{bit}"]
    hold = Mos("pmos", HOLD_X + 1.5 + 3.0 * bit, HOLD_Y, microns(params["w"]), int(params["ng"]))
    holds[bit] = hold

    # gate up to its tune track
    gate = hold.gate(0)
    box("gatpoly", gate - 0.15, HOLD_Y + hold.finger + 0.18, gate + 0.15, HOLD_Y + hold.finger + 0.48)
    centre = HOLD_Y + hold.finger + 0.33
    box("cont", gate - 0.08, centre - 0.08, gate + 0.08, centre + 0.08)
    box("metal1", gate - 0.2, centre - 0.13, gate + 0.2, centre + 0.13)
    via1(gate, centre)
    box("metal2", gate - 0.15, centre, gate + 0.15, TRACK_Y[bit] + 0.25)
    via2(gate, TRACK_Y[bit])
    box("metal3", SWITCH_CENTRE[bit] - 0.4, TRACK_Y[bit] - 0.25, gate + 0.3, TRACK_Y[bit] + 0.25)
    label(f"tune{bit}", "metal3", gate, TRACK_Y[bit])

    # source to mid, drain to the resistor end and the hold cap
    hold.extend([0], HOLD_Y - 0.75)
    via1(hold.strip(0), HOLD_Y - 0.6)
    drain = hold.strip(1)
    box("metal1", drain - 0.08, RES_Y[bit] - 0.15, drain + 0.08, HOLD_Y + 0.5)
    via1(drain, RES_Y[bit])
    box("metal1", res_end - 0.15, RES_Y[bit] - res_w / 2 + 0.02, res_end + 0.32, RES_Y[bit] + res_w / 2 - 0.02)
    via1(res_end + 0.08, RES_Y[bit])
    island = ISLAND_X[bit]
    box("metal2", res_end - 0.07, RES_Y[bit] - 0.2, island, RES_Y[bit] + 0.2)
    stack(island - 0.4, RES_Y[bit] - 0.2, island + 0.4, RES_Y[bit] + 0.2, 2, 4)
    box("metal5", island - 0.82, RES_Y[bit] - 0.82, island + 0.82, RES_Y[bit] + 0.82)
    cuts(4, island - 0.4, RES_Y[bit] - 0.2, island + 0.4, RES_Y[bit] + 0.2)
    side = size(f"xch{bit}")
    hold_cap, (tx1, ty1, tx2, ty2) = mim(side, snap(island - side / 2), 6.5)
    box("topmetal1", tx1, RES_Y[bit] - 0.82, tx2, ty2)
    cuts(5, island - 0.82, RES_Y[bit] - 0.82, island + 0.82, RES_Y[bit] + 0.82)
    hold_plates.append(plate(hold_cap))
box("metal5", hold_plates[0][0], hold_plates[0][1], hold_plates[-1][2], hold_plates[-1][3])
box("metal2", holds[0].strip(0) - 0.15, HOLD_Y - 0.75, holds[2].strip(0) + 0.15, HOLD_Y - 0.45)

# fixed cap beside the units
fixed = size("xcfix")
FIXED_X = snap(COLUMNS * PITCH + 2.0)
fixed_top = Y_UNIT + UNIT
_, (tx1, ty1, tx2, ty2) = mim(fixed, FIXED_X + 0.6, fixed_top - fixed)
box("topmetal1", tx1, ty1, tx2, OUT_BAND[0] + 0.5)
fixed_bottom = fixed_top - fixed - 0.6

# load resistor, out end into the band, vdd end to the fixed cap's plate
load_x = snap(max(FIXED_X + fixed + 3.2, HOLD_X + 11.0))
params = DEVICES["xrl"]
load_l = microns(params["l"])
load_y = snap(OUT_BAND[0] + 0.5 - load_l - 0.13)
place("rppd", {"w": params["w"], "l": params["l"], "b": params["b"]}, load_x - 0.5, load_y)
stack(load_x - 1.0, load_y + load_l + 0.13, load_x + 1.0, load_y + load_l + 2.13, 1, 6)
stack(load_x - 1.0, load_y - 2.13, load_x + 1.0, load_y - 0.13, 1, 5)
box("metal5", load_x - 1.0, load_y - 2.13, load_x + 1.0, fixed_bottom + 2.0)
box("metal5", FIXED_X + fixed, fixed_bottom, load_x + 1.0, fixed_bottom + 2.0)
label("vdd", "metal5", load_x, load_y - 1.13)
box("topmetal1", units[1][0][0], OUT_BAND[0], load_x + 1.0, OUT_BAND[1])
label("out", "topmetal1", column_centre(4), (OUT_BAND[0] + OUT_BAND[1]) / 2)

VDD_LINE = (10.5, 11.5)
box("metal4", load_x - 0.5, VDD_LINE[0], load_x + 0.5, load_y - 2.13)
box("metal4", HOLD_X, HOLD_Y, HOLD_X + 1.0, VDD_LINE[1])


# mid-supply reference
# a half of the stack is the chain of four diodes beside the four long devices, in a well
# tied to the rail below, with the end node along the top bar

def half(x, y, long_params, chain_params):
    chain_width, chain_fingers = microns(chain_params["w"]), int(chain_params["ng"])
    long_width, long_length = microns(long_params["w"]), microns(long_params["l"])
    pitch = 3.1
    chain_x = x + 2.0
    chain = [Mos("pmos", chain_x, y + k * pitch, chain_width, chain_fingers) for k in range(4)]
    long_x = snap(chain[0].right + 1.2)
    rail = (y - 0.7, y - 0.4)
    bars = [device.gate_bar("top", device.strip(0) - 0.08, device.strip(chain_fingers) + 0.08)
            for device in chain]
    for k, device in enumerate(chain):
        device.extend(ODD(chain_fingers), device.y + device.finger + 0.3)
        bottom = rail[0] + 0.15 if k == 0 else bars[k - 1]
        for strip in EVEN(chain_fingers):
            box("metal1", device.strip(strip) - 0.08, bottom, device.strip(strip) + 0.08, device.y + 1.0)

    # long devices, joined at alternate ends
    rows = [y + k * pitch + 0.85 for k in range(4)]
    gate_x = long_x + 0.37 + long_length / 2
    for k, row in enumerate(rows):
        place("pmos", {"w": f"{long_width:g}u", "l": f"{long_length:g}u", "ng": "1"}, long_x, row)
        box("gatpoly", gate_x - 0.15, row + 0.405, gate_x + 0.15, row + 0.85)
        box("cont", gate_x - 0.08, row + 0.62, gate_x + 0.08, row + 0.78)
        box("metal1", gate_x - 0.13, row + 0.57, gate_x + 0.13, row + 0.83)
    left = (long_x + 0.03, long_x + 0.27)
    right = (long_x + long_length + 0.51 - 0.04, long_x + long_length + 0.67 + 0.04)
    box("metal1", left[0], rail[0], left[1], rows[0] + 0.28)
    box("metal1", right[0], rows[0] + 0.02, right[1], rows[1] + 0.28)
    box("metal1", left[0], rows[1] + 0.02, left[1], rows[2] + 0.28)
    box("metal1", right[0], rows[2] + 0.02, right[1], rows[3] + 0.28)
    box("metal1", left[0], rows[3] + 0.02, left[1], bars[3])
    box("metal1", gate_x - 0.13, rows[0] + 0.57, gate_x + 0.13, bars[3] + 0.13)
    box("metal1", chain[3].gate(0), bars[3] - 0.13, gate_x + 0.13, bars[3] + 0.13)

    # rail and well taps at both ends, since the long devices reach past 20 um from one (LU.a)
    far = long_x + long_length + 0.74
    box("metal1", x, rail[0], far + 1.6, rail[1])
    place("ntap1", {"w": "1u", "l": f"{snap(bars[3] - rail[0]):g}u"}, x, rail[0])
    place("ntap1", {"w": "1u", "l": f"{snap(rows[3] + 0.3 - rail[0]):g}u"}, far + 0.6, rail[0])
    box("nwell", x - 0.6, y - 1.1, far + 2.2, bars[3] + 0.6)
    return rail, bars[3], gate_x, far + 2.2


REF_X = snap(max(load_x + 3.0, HOLD_X + 24.0))
ENABLE_Y = 3.0
LOWER_Y, UPPER_Y = 9.0, 24.2

# enable switch in a vdd well
params = DEVICES["xenable"]
enable = Mos("pmos", REF_X + 3.0, ENABLE_Y, microns(params["w"]), int(params["ng"]))
place("ntap1", {"w": "1u", "l": "2u"}, REF_X + 0.6, ENABLE_Y)
box("nwell", REF_X, ENABLE_Y - 0.8, REF_X + 5.0, ENABLE_Y + 2.6)
stack(REF_X + 0.6, ENABLE_Y, REF_X + 1.6, ENABLE_Y + 1.0, 1, 4)
box("metal4", REF_X + 0.6, ENABLE_Y, REF_X + 1.6, VDD_LINE[1])
box("metal1", REF_X + 1.0, ENABLE_Y + 1.3, enable.strip(0) + 0.08, ENABLE_Y + 1.7)
enable_gate = enable.gate(0)
box("gatpoly", enable_gate - 0.15, ENABLE_Y - 0.48, enable_gate + 0.15, ENABLE_Y - 0.18)
box("cont", enable_gate - 0.08, ENABLE_Y - 0.41, enable_gate + 0.08, ENABLE_Y - 0.25)
box("metal1", enable_gate - 0.2, ENABLE_Y - 0.46, enable_gate + 0.2, ENABLE_Y - 0.20)
via1(enable_gate, ENABLE_Y - 0.33)
box("metal2", enable_gate - 0.15, 1.0, enable_gate + 0.15, ENABLE_Y - 0.33)
label("enb", "metal2", enable_gate, 1.2)
box("metal4", HOLD_X, VDD_LINE[0], REF_X + 1.6, VDD_LINE[1])

# top to mid in the lower well, mid to vss in the upper one
lower_rail, lower_bar, lower_gate, far = half(REF_X + 0.6, LOWER_Y, DEVICES["xlong1"], DEVICES["xchain1"])
upper_rail, upper_bar, upper_gate, _ = half(REF_X + 0.6, UPPER_Y, DEVICES["xlong5"], DEVICES["xchain5"])
box("metal1", enable.strip(1) - 0.08, ENABLE_Y + 1.0, enable.strip(1) + 0.08, lower_rail[1])

# mid to the hold sources
box("metal1", lower_gate - 0.13, lower_bar, lower_gate + 0.13, upper_rail[1])
mid_y = snap((lower_bar + upper_rail[0]) / 2)
via1(lower_gate, mid_y)
box("metal2", REF_X - 1.25, mid_y - 0.15, lower_gate + 0.15, mid_y + 0.15)
via2(REF_X - 1.0, mid_y)
box("metal3", REF_X - 1.25, HOLD_Y - 0.75, REF_X - 0.75, mid_y + 0.15)
box("metal3", holds[2].strip(0) - 0.15, HOLD_Y - 0.75, REF_X - 0.75, HOLD_Y - 0.45)
via2(holds[2].strip(0), HOLD_Y - 0.6)

# vss from the upper top bar down to the Metal5 strip under the hold caps
vss_x = snap(far + 1.0)
box("metal1", upper_gate, upper_bar - 0.13, vss_x + 0.5, upper_bar + 0.13)
box("metal1", vss_x - 0.5, Y_DECAP - 0.6, vss_x + 0.5, upper_bar + 0.13)
stack(vss_x - 1.0, Y_DECAP - 0.6, vss_x + 1.0, Y_DECAP + 1.4, 1, 5)
box("metal5", sheet_right - 1.0, Y_DECAP - 0.6, vss_x + 1.0, Y_DECAP + 1.4)

layout.write(output)
