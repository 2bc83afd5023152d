import klayout.db as db

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_core")

layers = {
    "poly": (5, 0), "cont": (6, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal1_text": (8, 25), "metal2_text": (10, 25), "metal3_text": (30, 25), "topmetal1_text": (126, 25),
}
layers = {name: layout.layer(*spec) for name, spec in layers.items()}

# sizes from the schematic, so that a change there reaches the layout
def schematic_sizes(path):
    sizes = {}
    for line in open(path):
        fields = line.split()
        if fields and fields[0].startswith("x"):
            sizes[fields[0]] = {key: value for key, _, value in (item.partition("=") for item in fields[1:])
                                if value}
    return sizes


def microns(text):
    return float(text.rstrip("u"))


SIZES = schematic_sizes("ip/lna_core.sp")
ROWS = 3
FINGER = microns(SIZES["xm1"]["w"]) / int(SIZES["xm1"]["ng"])
M1_LENGTH, M2_LENGTH, M2B_LENGTH = (microns(SIZES[name]["l"]) for name in ("xm1", "xm2", "xm2b"))
M1_FINGERS_PER_ROW = int(SIZES["xm1"]["ng"]) // ROWS
UNITS_PER_ROW = int(SIZES["xm2"]["ng"]) // (2 * ROWS)
CEX_W, CEX_L = microns(SIZES["xcex"]["w"]), microns(SIZES["xcex"]["l"])
CEXSW_W, CEXSW_L = microns(SIZES["xcexsw"]["w"]), microns(SIZES["xcexsw"]["l"])
SWITCH_LENGTH = microns(SIZES["xcexon"]["l"])
SWITCH_FINGERS_PER_ROW = int(SIZES["xcexon"]["ng"]) // ROWS
CIN_W, CIN_L = microns(SIZES["xcin"]["w"]), microns(SIZES["xcin"]["l"])

# m2 and m2b share diffusion finger for finger, in equal rows
for name in ("xm2", "xm2b"):
    if int(SIZES[name]["ng"]) != 2 * ROWS * UNITS_PER_ROW or microns(SIZES[name]["w"]) != FINGER * int(SIZES[name]["ng"]):
        raise SystemExit(f"lna_core.py: {name} does not fit {ROWS} rows of {UNITS_PER_ROW} units of {FINGER:g} um fingers")
if int(SIZES["xcexon"]["ng"]) != ROWS * SWITCH_FINGERS_PER_ROW or microns(SIZES["xcexon"]["w"]) != FINGER * int(SIZES["xcexon"]["ng"]):
    raise SystemExit(f"lna_core.py: xcexon does not fit {ROWS} rows of {FINGER:g} um fingers")


def box(layer, x1, y1, x2, y2):
    top.shapes(layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, x, y)))


def label(text, x, y, layer):
    top.shapes(layers[layer]).insert(db.DText(text, db.DTrans(x, y)))


def via1(x, y):
    box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box("metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def poly_contact(x, y):
    box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def via_array(via, lower, upper, x1, y1, x2, y2):
    """Via2 to Via4 array filling a box, with both metals over the box."""
    box(lower, x1, y1, x2, y2)
    box(upper, x1, y1, x2, y2)
    count_x = max(1, int((x2 - x1 - 0.1 + 0.22) / 0.41))
    count_y = max(1, int((y2 - y1 - 0.1 + 0.22) / 0.41))

    # arrays beyond 3 by 3 need the wider space in one direction
    pitch_y = 0.41
    if count_x > 3 and count_y > 3:
        pitch_y = 0.48
        count_y = max(1, int((y2 - y1 - 0.1 + 0.29) / pitch_y))
    start_x = (x1 + x2 - (count_x * 0.41 - 0.22)) / 2
    start_y = (y1 + y2 - (count_y * pitch_y - (pitch_y - 0.19))) / 2
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * 0.41
            y = start_y + j * pitch_y
            box(via, x, y, x + 0.19, y + 0.19)


def stack(lowest, highest, x1, y1, x2, y2):
    """Vias from one metal up to another over a box (2 = Metal2 ... 5 = Metal5, 6 = TopMetal1)."""
    for level in range(lowest, highest):
        if level == 1:
            for x in frange(x1 + 0.2, x2 - 0.2, 0.5):
                for y in frange(y1 + 0.2, y2 - 0.2, 0.5):
                    via1(x, y)
        elif level < 5:
            via_array(f"via{level}", f"metal{level}", f"metal{level + 1}", x1, y1, x2, y2)
        else:
            box("metal5", x1, y1, x2, y2)
            box("topmetal1", x1, y1, x2, y2)
            for x in frange(x1 + 0.5, x2 - 0.92, 0.84):
                for y in frange(y1 + 0.5, y2 - 0.92, 0.84):
                    box("topvia1", x, y, x + 0.42, y + 0.42)


def frange(start, stop, step):
    values = []
    while start <= stop + 1e-9:
        values.append(start)
        start += step
    return values


# one row: the cex switch, m1 fingers, then the m2 and m2b stack, whose units share diffusion as
# x | m2 | xb | m2b | out | m2b | xb | m2 | x, the x strips shared with the next unit

# the switch ends at the same x whatever its finger count, so that the cexb column stays over it
SWITCH_X = 16.2 - SWITCH_FINGERS_PER_ROW * (SWITCH_LENGTH + 0.38)
M1_X = SWITCH_X + SWITCH_FINGERS_PER_ROW * (SWITCH_LENGTH + 0.38) + 0.30 + 1.0
STACK_X = M1_X + M1_FINGERS_PER_ROW * (M1_LENGTH + 0.38) + 0.30 + 2.6
UNIT = 2 * (M2_LENGTH + 0.38) + 2 * (M2B_LENGTH + 0.38)
STACK_END = STACK_X + UNITS_PER_ROW * UNIT + 0.30
ROW_PITCH = FINGER + 3.2

# metal2 bands over each row's diffusion
BAND_LOW, BAND_MIDDLE, BAND_HIGH = (0.25, 1.05), (1.6, 2.4), (2.95, 3.75)
BAR_LOW, BAR_HIGH = (-0.70, -0.40), (FINGER + 0.40, FINGER + 0.70)

# columns
VSS_X = (0.0, 1.0)
AMPLIFY_X = (0.2, 0.8)
GATE_X = (1.6, 2.2)
SRC_X = (2.8, 3.6)
CEXB_X = (12.0, 12.8)
CEXGATE_X = (M1_X + 0.6, M1_X + 1.2)
X_BUS = (STACK_X - 1.7, STACK_X - 0.9)
OUT_X = (STACK_END + 0.6, STACK_END + 2.6)
XB_X = (STACK_END + 3.2, STACK_END + 4.0)
VCAS_X = (STACK_END + 4.6, STACK_END + 5.2)
VDD_X = (STACK_END + 5.8, STACK_END + 6.4)
RIGHT = VDD_X[1] + 0.6


def strip_via(x, y, band):
    """Via1 on a source or drain strip at the middle of a metal2 band."""
    via1(x, y + (band[0] + band[1]) / 2)


def gate_bar(gates, length, y, bar, extend):
    """Poly from the gates to a contacted bar beyond the diffusion."""
    for gate in gates:
        if extend == "down":
            box("poly", gate, y + bar[1], gate + length, y - 0.18)
        else:
            box("poly", gate, y + FINGER + 0.18, gate + length, y + bar[0])
        poly_contact(gate + length / 2, y + (bar[0] + bar[1]) / 2)
    box("poly", gates[0] - 0.1, y + bar[0], gates[-1] + length + 0.1, y + bar[1])
    box("metal1", gates[0] + length / 2 - 0.13, y + bar[0] + 0.02, gates[-1] + length / 2 + 0.13, y + bar[1] - 0.02)


for row in range(ROWS):
    y = 2.0 + row * ROW_PITCH

    # cex switch, sources on the middle band with m1's, drains on the high band
    pitch = SWITCH_LENGTH + 0.38
    place("nmos", {"w": f"{FINGER * SWITCH_FINGERS_PER_ROW:g}u", "l": f"{SWITCH_LENGTH:g}u",
                   "ng": str(SWITCH_FINGERS_PER_ROW)}, SWITCH_X, y)
    for k in range(SWITCH_FINGERS_PER_ROW + 1):
        strip_via(SWITCH_X + 0.15 + k * pitch, y, BAND_MIDDLE if k % 2 == 0 else BAND_HIGH)
    gates = [SWITCH_X + 0.34 + k * pitch for k in range(SWITCH_FINGERS_PER_ROW)]
    gate_bar(gates, SWITCH_LENGTH, y, BAR_HIGH, "up")
    box("metal2", SWITCH_X, y + BAND_HIGH[0], SWITCH_X + SWITCH_FINGERS_PER_ROW * pitch + 0.2, y + BAND_HIGH[1])
    via_array("via2", "metal2", "metal3", CEXB_X[0], y + BAND_HIGH[0], CEXB_X[1], y + BAND_HIGH[1])

    # switch gate bar over m1's first fingers to the cexgate column
    box("metal1", gates[-1], y + BAR_HIGH[0] + 0.02, CEXGATE_X[1], y + BAR_HIGH[1] - 0.02)
    via1((CEXGATE_X[0] + CEXGATE_X[1]) / 2, y + (BAR_HIGH[0] + BAR_HIGH[1]) / 2)
    via_array("via2", "metal2", "metal3", CEXGATE_X[0], y + BAR_HIGH[0], CEXGATE_X[1], y + BAR_HIGH[1])

    # m1, sources on the middle band, drains on the low band
    pitch = M1_LENGTH + 0.38
    place("nmos", {"w": f"{FINGER * M1_FINGERS_PER_ROW:g}u", "l": f"{M1_LENGTH:g}u",
                   "ng": str(M1_FINGERS_PER_ROW)}, M1_X, y)
    for k in range(M1_FINGERS_PER_ROW + 1):
        strip_via(M1_X + 0.15 + k * pitch, y, BAND_MIDDLE if k % 2 == 0 else BAND_LOW)
    gates = [M1_X + 0.34 + k * pitch for k in range(M1_FINGERS_PER_ROW)]
    gate_bar(gates, M1_LENGTH, y, BAR_LOW, "down")
    box("metal1", GATE_X[0], y + BAR_LOW[0] + 0.02, gates[0] + 0.2, y + BAR_LOW[1] - 0.02)
    via1((GATE_X[0] + GATE_X[1]) / 2, y + (BAR_LOW[0] + BAR_LOW[1]) / 2)
    m1_end = M1_X + M1_FINGERS_PER_ROW * pitch + 0.3
    # the band reaches at least the hold resistor's src contact above the cexgate column
    src_end = max(m1_end - 0.1, (CEXGATE_X[0] + CEXGATE_X[1]) / 2 + 1.42)
    box("metal2", SRC_X[0], y + BAND_MIDDLE[0], src_end, y + BAND_MIDDLE[1])
    via_array("via2", "metal2", "metal3", SRC_X[0], y + BAND_MIDDLE[0], SRC_X[1], y + BAND_MIDDLE[1])

    # m2 and m2b
    m2_gates, m2b_gates = [], []
    for unit in range(UNITS_PER_ROW):
        u = STACK_X + unit * UNIT
        first = u + M2_LENGTH + 0.38
        second = first + 2 * (M2B_LENGTH + 0.38)
        place("nmos", {"w": f"{FINGER:g}u", "l": f"{M2_LENGTH:g}u", "ng": "1"}, u, y)
        place("nmos", {"w": f"{2 * FINGER:g}u", "l": f"{M2B_LENGTH:g}u", "ng": "2"}, first, y)
        place("nmos", {"w": f"{FINGER:g}u", "l": f"{M2_LENGTH:g}u", "ng": "1"}, second, y)
        m2_gates += [u + 0.34, second + 0.34]
        m2b_gates += [first + 0.34, first + 0.34 + M2B_LENGTH + 0.38]
        strip_via(u + 0.15, y, BAND_LOW)
        strip_via(first + 0.15, y, BAND_MIDDLE)
        strip_via(first + 0.15 + M2B_LENGTH + 0.38, y, BAND_HIGH)
        strip_via(second + 0.15, y, BAND_MIDDLE)
    strip_via(STACK_X + UNITS_PER_ROW * UNIT + 0.15, y, BAND_LOW)
    gate_bar(m2_gates, M2_LENGTH, y, BAR_LOW, "down")
    gate_bar(m2b_gates, M2B_LENGTH, y, BAR_HIGH, "up")

    # x from m1's drains to the stack, tied between rows on metal3
    box("metal2", M1_X, y + BAND_LOW[0], STACK_END - 0.1, y + BAND_LOW[1])
    via_array("via2", "metal2", "metal3", X_BUS[0], y + BAND_LOW[0], X_BUS[1], y + BAND_LOW[1])

    # xb and out to their columns
    box("metal2", STACK_X, y + BAND_MIDDLE[0], XB_X[1], y + BAND_MIDDLE[1])
    via_array("via2", "metal2", "metal3", XB_X[0], y + BAND_MIDDLE[0], XB_X[1], y + BAND_MIDDLE[1])
    box("metal2", STACK_X + 0.4, y + BAND_HIGH[0], OUT_X[1], y + BAND_HIGH[1])
    via_array("via2", "metal2", "metal3", OUT_X[0], y + BAND_HIGH[0], OUT_X[1], y + BAND_HIGH[1])

    # gate bars to vcas and vdd
    for bar, column in ((BAR_LOW, VCAS_X), (BAR_HIGH, VDD_X)):
        box("metal1", STACK_X + 1.0, y + bar[0] + 0.02, column[1], y + bar[1] - 0.02)
        via1((column[0] + column[1]) / 2, y + (bar[0] + bar[1]) / 2)

    # substrate tie below the row
    place("ptap1", {"w": f"{RIGHT:g}u", "l": "1u"}, 0.0, y - 2.0)

place("ptap1", {"w": f"{RIGHT:g}u", "l": "1u"}, 0.0, 2.0 + ROWS * ROW_PITCH - 2.0)
rows_top = 2.0 + (ROWS - 1) * ROW_PITCH + FINGER + 0.8

# columns joining the rows
box("metal1", VSS_X[0], 0.0, VSS_X[1], rows_top + 1.2)
box("metal2", GATE_X[0], 2.0 + BAR_LOW[0] - 0.2, GATE_X[1], rows_top + 2.3)
box("metal3", SRC_X[0], 2.0 + BAND_MIDDLE[0], SRC_X[1], rows_top + 4.0)
box("metal3", CEXB_X[0], 2.0 + BAND_HIGH[0], CEXB_X[1], rows_top + 8.6)
box("metal3", CEXGATE_X[0], 2.0 + BAR_HIGH[0], CEXGATE_X[1], rows_top + 3.63)
box("metal3", X_BUS[0], 2.0 + BAND_LOW[0], X_BUS[1], 2.0 + (ROWS - 1) * ROW_PITCH + BAND_LOW[1])
box("metal3", OUT_X[0], 2.0 + BAND_HIGH[0], OUT_X[1], 2.0 + (ROWS - 1) * ROW_PITCH + BAND_HIGH[1])
box("metal3", XB_X[0], 2.0 + BAND_MIDDLE[0], XB_X[1], 2.0 + (ROWS - 1) * ROW_PITCH + BAND_MIDDLE[1])
box("metal2", VCAS_X[0], 2.0 + BAR_LOW[0] - 0.2, VCAS_X[1], 2.0 + (ROWS - 1) * ROW_PITCH + BAR_LOW[1] + 0.2)
box("metal2", VDD_X[0], 2.0 + BAR_HIGH[0] - 0.2, VDD_X[1], 2.0 + (ROWS - 1) * ROW_PITCH + BAR_HIGH[1] + 0.2)

# switch resistors lying in a band above the rows, their contacts at the cexgate column:
# the gate feed reaching left, the hold reaching right
band = rows_top + 3.0
feed_x, feed_y = (CEXGATE_X[0] + CEXGATE_X[1]) / 2 - 0.28, band + 0.18
hold_x, hold_y = feed_x + 1.7, band + 5.44
for name, x, y, rotation in (("xcexgate", feed_x, feed_y, 1), ("xcexhold", hold_x, hold_y, 3)):
    place("rppd", {key: SIZES[name][key] for key in ("w", "l", "b")}, x, y, rotation)

# cexgate and amplify at the feed's lower and upper contacts
x = feed_x + 0.28
via1(x, feed_y + 0.25)
via_array("via2", "metal2", "metal3", x - 0.3, feed_y + 0.05, x + 0.3, feed_y + 0.45)
via1(x, feed_y + 3.65)
box("metal2", AMPLIFY_X[0], feed_y + 3.5, x + 0.15, feed_y + 3.8)
box("metal2", AMPLIFY_X[0], 2.0 + BAR_LOW[0] - 0.2, AMPLIFY_X[1], feed_y + 3.8)

# src onto the hold's lower contact, from the top row's middle band
x = hold_x - 0.3
top_band = 2.0 + (ROWS - 1) * ROW_PITCH + BAND_MIDDLE[0]
via_array("via2", "metal2", "metal3", x - 0.3, top_band, x + 0.3, top_band + 0.8)
box("metal3", x - 0.3, top_band, x + 0.3, hold_y - 4.81)
via1(x, hold_y - 5.01)
via_array("via2", "metal2", "metal3", x - 0.3, hold_y - 5.21, x + 0.3, hold_y - 4.81)

# cexb onto the hold's upper contact on metal4
via1(x, hold_y - 0.25)
via_array("via2", "metal2", "metal3", x - 0.2, hold_y - 0.45, x + 0.2, hold_y - 0.05)
via_array("via3", "metal3", "metal4", x - 0.2, hold_y - 0.45, x + 0.2, hold_y - 0.05)
box("metal4", CEXB_X[0], hold_y - 0.45, x + 0.2, hold_y - 0.05)
stack(3, 5, CEXB_X[0], rows_top + 7.8, CEXB_X[1], rows_top + 8.6)

# capacitors above the band: cex over the src column, its switched part over the switch
# and cexb column, cin to their right
cap_y = rows_top + 10.5
cex_x = 1.0
cexsw_x = CEXB_X[0] - 1.9
cin_x = cexsw_x + CEXSW_W + 4.5
place("cmim", {"w": f"{CEX_W:g}u", "l": f"{CEX_L:g}u"}, cex_x, cap_y)
place("cmim", {"w": f"{CEXSW_W:g}u", "l": f"{CEXSW_L:g}u"}, cexsw_x, cap_y)
place("cmim", {"w": f"{CIN_W:g}u", "l": f"{CIN_L:g}u"}, cin_x, cap_y)

# cexb up to the bottom plate of the switched part
box("metal5", CEXB_X[0] - 0.2, rows_top + 7.8, CEXB_X[1] + 0.2, cap_y)

# src to the bottom plate of cex through a metal5 tab
box("metal5", SRC_X[0] - 0.2, rows_top + 3.0, SRC_X[1] + 0.2, cap_y)
stack(3, 5, SRC_X[0], rows_top + 3.0, SRC_X[1], rows_top + 4.0)

# gate: metal4 run to the gap between the capacitors, then up to both plates
gap_x = (cexsw_x + CEXSW_W + 0.6 + cin_x - 0.6) / 2
stack(2, 4, GATE_X[0], rows_top + 1.5, GATE_X[1], rows_top + 2.3)
box("metal4", GATE_X[0], rows_top + 1.5, gap_x + 0.5, rows_top + 2.3)
box("metal4", gap_x - 1.0, rows_top + 1.5, gap_x + 1.0, cap_y + 8.0)
stack(4, 6, gap_x - 1.0, cap_y + 6.0, gap_x + 1.0, cap_y + 8.0)
box("topmetal1", cex_x + 1.0, cap_y + 6.0, gap_x + 1.0, cap_y + 8.0)
box("metal5", gap_x - 1.0, cap_y + 2.0, cin_x, cap_y + 4.0)
stack(4, 5, gap_x - 1.0, cap_y + 2.0, gap_x + 1.0, cap_y + 4.0)

# ports
label("vss", 0.5, 0.5, "metal1_text")
label("gate", (GATE_X[0] + GATE_X[1]) / 2, rows_top, "metal2_text")
label("src", (SRC_X[0] + SRC_X[1]) / 2, rows_top, "metal3_text")
label("out", (OUT_X[0] + OUT_X[1]) / 2, 2.0 + BAND_HIGH[0] + 0.4, "metal3_text")
label("vcas", (VCAS_X[0] + VCAS_X[1]) / 2, 2.0, "metal2_text")
label("vdd", (VDD_X[0] + VDD_X[1]) / 2, 2.0 + (BAR_HIGH[0] + BAR_HIGH[1]) / 2, "metal2_text")
label("amplify", (AMPLIFY_X[0] + AMPLIFY_X[1]) / 2, 2.0, "metal2_text")
label("pad", cin_x + CIN_W / 2, cap_y + CIN_L / 2, "topmetal1_text")

layout.write(output)
