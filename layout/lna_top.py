"""jewlna assembly: the four drawn blocks, the wires between them, the RF pad and its diodes.

The blocks are read from their own GDS and placed as instances. The bias and replica blocks
are mirrored so that their transistor rows and substrate ties face the core across a 10 um
channel, where enb and vcas run on metal2, vdd on metal4, and metal3 risers come up from each
block's port. vss is the core's tie ring, joined by metal1 straps to the bias and replica ties.
The tank sits right of the core; out leaves the core on metal3 and climbs to topmetal1, away
from the pad's plate.

Every block port is found in the block's own GDS, as the shape under its label, so that a
block that grows or shrinks with its schematic is still reached; the placement follows the
core's size.
"""

import klayout.db as db

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_top")

LAYERS = {
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}
TEXT = {"metal1": (8, 25), "metal3": (30, 25), "metal4": (50, 25), "topmetal1": (126, 25),
        "topmetal2": (134, 25)}
layers = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
# the stack from metal1 up, with the cut between each metal and the next
STACK = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5",
         "topvia1", "topmetal1"]


def box(layer, x1, y1, x2, y2):
    top.shapes(layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(text, layer, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(text, db.DTrans(x, y)))


def cuts(via, x1, y1, x2, y2):
    """An array of cuts centred in a box: 0.19 um on 0.41 um for via1 to via4, 0.42 um on
    0.84 um for topvia1 inside the 0.42 um that topmetal1 must enclose."""
    size, pitch, margin = (0.42, 0.84, 0.42) if via == "topvia1" else (0.19, 0.41, 0.05)
    if x2 - x1 < size + 2 * margin - 0.1 or y2 - y1 < size + 2 * margin - 0.1:
        raise SystemExit(f"lna_top.py: {via} box {x2 - x1:.2f} by {y2 - y1:.2f} um is too small")
    count_x = max(1, int((x2 - x1 - 2 * margin - size) / pitch) + 1)
    count_y = max(1, int((y2 - y1 - 2 * margin - size) / pitch) + 1)
    # arrays beyond 3 by 3 need the wider space in one direction (V1.b1 and up)
    pitch_y = pitch
    if via != "topvia1" and count_x > 3 and count_y > 3:
        pitch_y = 0.48
        count_y = max(1, int((y2 - y1 - 2 * margin - size) / pitch_y) + 1)
    start_x = (x1 + x2 - (count_x - 1) * pitch - size) / 2
    start_y = (y1 + y2 - (count_y - 1) * pitch_y - size) / 2
    for i in range(count_x):
        for j in range(count_y):
            x, y = start_x + i * pitch, start_y + j * pitch_y
            box(via, x, y, x + size, y + size)


def stack(lower, upper, x1, y1, x2, y2):
    """Every metal from lower to upper over the box, with the cuts between them."""
    first, last = STACK.index(lower), STACK.index(upper)
    for index in range(first, last + 1, 2):
        box(STACK[index], x1, y1, x2, y2)
    for index in range(first + 1, last, 2):
        cuts(STACK[index], x1, y1, x2, y2)


class Block:
    """A block's GDS, read once: its size and the shape under each of its port labels."""

    def __init__(self, name):
        self.name = name
        self.source = db.Layout()
        self.source.read(f"build/gds/{name}.gds")
        self.cell = self.source.cell(name)
        self.bbox = self.cell.dbbox()
        self.ports = {}
        for index in self.source.layer_indexes():
            info = self.source.get_info(index)
            if info.datatype != 25:
                continue
            drawn = self.source.find_layer(info.layer, 0)
            if drawn is None:
                continue
            shapes = db.Region(self.cell.begin_shapes_rec(drawn)).merged()
            for text in self.cell.shapes(index).each():
                if not text.is_text():
                    continue
                under = [polygon for polygon in shapes.each() if polygon.inside(text.text_pos)]
                if under:
                    self.ports.setdefault(text.text_string, []).append(
                        (info.layer, under[0].bbox().to_dtype(self.source.dbu), text.text_dpos))

    def port(self, name, layer):
        """Box of the shape under the port's label on one layer, and the label's point."""
        found = [(bbox, point) for number, bbox, point in self.ports.get(name, []) if number == layer]
        if not found:
            raise SystemExit(f"lna_top.py: {self.name} has no {name} label on layer {layer}")
        return found[0]

    def place(self, transformation):
        cell = layout.create_cell(self.name)
        cell.copy_tree(self.cell)
        top.insert(db.DCellInstArray(cell.cell_index(), transformation))


def pcell(name, params, transformation):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), transformation))


M1, M2, M3, M5, TM1 = 8, 10, 30, 67, 126
core, bias_block, replica_block, tank_block, bypass_block = (
    Block(name) for name in ("lna_core", "lna_bias", "lna_replica", "lna_tank", "lna_bypass"))

# placement: the core at the origin, its transistor rows along y = 0 to 23; the bias and
# replica blocks mirrored below a 10 um channel, the tank 8 um right of the core
CHANNEL = -10.0                # top edge of the mirrored bias and replica blocks
core_gate, _ = core.port("gate", M2)
bias_gate, _ = bias_block.port("gate", M2)
# the bias block's gate track starts right under the core's gate strip
BIAS_X = core_gate.left - bias_gate.left
REPLICA_X = BIAS_X + bias_block.bbox.right + 2.7 - replica_block.bbox.left
TANK_X = core.bbox.right + 8.0


def bias(x, y):
    return BIAS_X + x, CHANNEL - y


def replica(x, y):
    return REPLICA_X + x, CHANNEL - y


def tank(x, y):
    return TANK_X + x, y


core.place(db.DTrans(0, 0))
tank_block.place(db.DTrans(TANK_X, 0))
# mirrored about x: (x, y) goes to (X + x, CHANNEL - y)
bias_block.place(db.DTrans(0, True, BIAS_X, CHANNEL))
replica_block.place(db.DTrans(0, True, REPLICA_X, CHANNEL))

# channel tracks
ENB_Y, VCAS_Y, VDD_Y, VSS_Y = -2.0, -3.5, -7.0, -9.0
CAS_Y, BYPASS_Y, AMPLIFY_Y = -4.25, -5.0, -5.75


def riser3(x, y_from, y_to):
    """0.3 um metal3 riser centred on x."""
    box("metal3", x - 0.15, min(y_from, y_to), x + 0.15, max(y_from, y_to))


def drop2(x, y):
    """metal2 to metal3, one cut at (x, y)."""
    stack("metal2", "metal3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def risers_to_track(points, track_y):
    """A metal3 riser from each (x, y) to the channel track at track_y, with one cut onto the
    track for risers that fall within 0.6 um of each other, and the track under them all."""
    cut_xs = []
    for x, y in points:
        drop2(x, y)
        riser3(x, y + (0.15 if y > track_y else -0.15), track_y)
        if all(abs(x - other) >= 0.6 for other in cut_xs):
            drop2(x, track_y)
            cut_xs.append(x)
    xs = [x for x, _ in points]
    box("metal2", min(xs) - 0.15, track_y - 0.15, max(xs) + 0.15, track_y + 0.15)


def strip_end(bbox):
    """Centre of the bottom 0.3 um of a vertical metal2 strip."""
    return bbox.left + 0.15, bbox.bottom + 0.15


def track_start(bbox):
    """Centre of the left 0.3 um of a horizontal metal2 track."""
    return bbox.left + 0.15, (bbox.bottom + bbox.top) / 2


def track_end(bbox):
    """Centre of the right 0.3 um of a horizontal metal2 track."""
    return bbox.right - 0.15, (bbox.bottom + bbox.top) / 2


# gate: the core's gate strip, straight down onto the bias block's gate feed track
gate_x, gate_y = strip_end(core_gate)
drop2(gate_x, gate_y)
x, y = bias(*track_start(bias_gate))
drop2(x, y)
riser3(gate_x, y - 0.15, gate_y + 0.15)

# vcas: the replica's vcas up to a channel track, which the bias block's vcas joins from the
# left; cas: m2's gate (the core's vcas port) down to a track of its own, which the replica's
# switched side joins
core_cas = strip_end(core.port("vcas", M2)[0])
replica_cas = replica(*track_start(replica_block.port("cas", M2)[0]))
risers_to_track([replica_cas, core_cas], CAS_Y)
replica_vcas = replica(*track_start(replica_block.port("vcas", M2)[0]))
# the bias block's vcas is its cascode's gate bar (0.26 um tall, below its label): one via1 on
# the bar, whose length gives the enclosure, a metal2 tab long enough for the minimum area
bar, label_point = bias_block.port("vcas", M1)
bias_vcas = bias(label_point.x, bar.bottom + 0.13)
box("via1", bias_vcas[0] - 0.095, bias_vcas[1] - 0.095, bias_vcas[0] + 0.095, bias_vcas[1] + 0.095)
box("metal2", bias_vcas[0] - 0.45, bias_vcas[1] - 0.15, bias_vcas[0] + 0.15, bias_vcas[1] + 0.15)
risers_to_track([replica_vcas, bias_vcas], VCAS_Y)

# enb: the bias inverter's output to the replica's and the tank's enable gates. The replica's
# riser leaves from the right end of its track, past the core's edge: from the left end it sat
# within 0.4 um of m2's gate riser, and on a narrower core the two met.
enb_points = [bias(*track_start(bias_block.port("enb", M2)[0])),
              replica(*track_end(replica_block.port("enb", M2)[0]))]
tank_enb_strip = tank_block.port("enb", M2)[0]
enb_points.append(tank((tank_enb_strip.left + tank_enb_strip.right) / 2, tank_enb_strip.bottom + 0.15))
risers_to_track(enb_points, ENB_Y)

# vdd: a 1 um metal4 track along the channel, fed by a metal4 riser from each block
vdd_risers = []
# core: the bottom of its vdd strip
x, y = strip_end(core.port("vdd", M2)[0])
stack("metal2", "metal4", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
box("metal3", x - 0.15, y - 0.45, x + 0.15, y + 0.15)       # minimum metal3 area
box("metal4", x - 0.15, VDD_Y, x + 0.15, y + 0.15)
vdd_risers.append(x)
# replica: the top left of its pmos source strap
strap = replica_block.port("vdd", M1)[0]
x, y = replica(strap.left + 0.3, strap.top - 0.37)
stack("metal1", "metal4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
box("metal4", x - 0.25, y, x + 0.25, VDD_Y)
vdd_risers.append(x)
# bias: the top left of its ntap strap
strap = bias_block.port("vdd", M1)[0]
x, y = bias(strap.left + 0.35, strap.top - 0.42)
stack("metal1", "metal4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
box("metal4", x - 0.3, y, x + 0.3, VDD_Y)
vdd_risers.append(x)
# tank: its metal5 vdd plate leaves on the right along the plate's bottom and comes down on
# metal4 3.3 um right of the tank
plate = tank_block.port("vdd", M5)[0]
tank_vdd_y = plate.bottom + 0.35
VDD_RIGHT = tank(tank_block.bbox.right, 0)[0] + 3.3
box("metal5", tank(plate.right - 1.19, 0)[0], tank_vdd_y - 0.35, VDD_RIGHT, tank_vdd_y + 0.35)
stack("metal4", "metal5", VDD_RIGHT - 1.0, tank_vdd_y - 0.35, VDD_RIGHT, tank_vdd_y + 0.35)
box("metal4", VDD_RIGHT - 1.0, VDD_Y - 0.5, VDD_RIGHT, tank_vdd_y + 0.35)

# vss: metal1 straps from the core's tie ring (its bottom bar, y 0.03 to 0.97) across the
# channel to a bus along the bias and replica ties (their bottom bars, mirrored below CHANNEL)
ring = core.port("vss", M1)[0]
bias_tie = bias_block.port("vss", M1)[0]
vss_straps = [x for x in (10.0, 40.0, 55.0)
              if ring.left + 1.0 < x < ring.right - 3.0 and BIAS_X + bias_tie.left < x < BIAS_X + bias_tie.right - 2.0]
for x in vss_straps:
    box("metal1", x, CHANNEL - 0.5, x + 2.0, 0.5)
# the tank's metal5 vss comes out on its left side (the plate's left edge) and down to the
# replica's tie and the core's ring
vss_plate = tank_block.port("vss", M5)[0]
TIE_X = TANK_X - 5.0
box("metal5", TIE_X, 7.0, tank(vss_plate.left + 1.32, 0)[0], 8.2)
stack("metal1", "metal5", TIE_X, 7.0, TIE_X + 2.0, 8.2)
box("metal1", TIE_X, CHANNEL - 0.5, TIE_X + 2.0, 8.2)
box("metal1", ring.right - 1.78, 0.03, TIE_X + 2.0, 0.97)

# out: the core's output strip leaves right on metal3 0.35 um below its top and climbs to
# topmetal1 5 um right of the core, clear of the core's input plate (pad net; 10.6 um with the
# plate as drawn, which the extraction reads as 0.03 fF from out back to the pad); it enters
# the left column of the tank's topmetal1 out bar from the left, 1.7 um above the tank's plate
out_strip = core.port("out", M3)[0]
OUT_Y = out_strip.top - 0.35
OUT_X = (TANK_X - 3.0, TANK_X - 1.36)       # topmetal1 at its minimum width
box("metal3", out_strip.left + 1.0, OUT_Y - 0.15, OUT_X[0] + 0.5, OUT_Y + 0.15)
stack("metal3", "topmetal1", OUT_X[0], OUT_Y - 1.0, OUT_X[1], OUT_Y + 1.0)
out_bar = tank_block.port("out", TM1)[0]
OUT_ENTRY = (out_bar.top - 4.73, out_bar.top - 2.43)
box("topmetal1", OUT_X[0], OUT_Y - 1.0, OUT_X[1], OUT_ENTRY[1])
box("topmetal1", OUT_X[0], OUT_ENTRY[0], tank(out_bar.left + 2.285, 0)[0], OUT_ENTRY[1])

# RF pad: 80 um bondpad on topmetal2 down to topmetal1, centred 10.4 um above the core's
# input capacitor, whose topmetal1 plate is the pad net
plate = core.port("pad", TM1)[0]
PAD_HALF = 40.0
PAD_X, PAD_Y = (plate.left + plate.right) / 2, plate.top + 10.36 + PAD_HALF
pcell("bondpad", {"diameter": f"{2 * PAD_HALF:g}u", "shape": "square", "bottomMetal": "TM1"}, db.DTrans(PAD_X, PAD_Y))
box("topmetal1", PAD_X - 13.5, plate.top - 1.64, PAD_X + 13.5, PAD_Y - PAD_HALF + 2.0)

# bypass block right of the pad, 7 um above the tank: its active stays more than 11.2 um from
# the pad (Pad.d1R), its pad landing meets the pad's plate on topmetal1, and its out strap drops
# onto the tank's topmetal1 out bar
BYPASS_X = PAD_X + PAD_HALF + 11.5
BYPASS_BOTTOM = tank_block.bbox.top + 7.0
bypass_block.place(db.DTrans(BYPASS_X, BYPASS_BOTTOM))


def bypass(x, y):
    return BYPASS_X + x, BYPASS_BOTTOM + y


landing = bypass_block.port("pad", TM1)[0]
x1, y1 = bypass(landing.left, landing.bottom)
x2, y2 = bypass(landing.right, landing.top)
# the bridge leaves the pad 7 um above its corner (Pad.fR_TM1)
box("topmetal1", PAD_X + PAD_HALF - 2.0, PAD_Y - PAD_HALF + 7.0, x1 + 2.0, y2)
strap = bypass_block.port("out", TM1)[0]
x1, y1 = bypass(strap.left, strap.bottom)
x2, _ = bypass(strap.right, strap.bottom)
box("topmetal1", x1, out_bar.top - 2.0, x2, y1 + 1.0)

# amplify, enb and bypass: metal4 columns right of the core from their channel tracks up past
# the tank's top edge, then along metal4 to the block's pins; the leftmost column turns
# highest and goes least far, so that no two cross
columns = {"amplify": core.bbox.right + 0.6, "enb": core.bbox.right + 1.3, "bypass": core.bbox.right + 2.0}
turns = {"amplify": tank_block.bbox.top + 3.15, "enb": tank_block.bbox.top + 2.35, "bypass": tank_block.bbox.top + 1.55}
tracks = {"amplify": AMPLIFY_Y, "enb": ENB_Y, "bypass": BYPASS_Y}
# the amplify track's label sits on its horizontal run, which the merged shape's box does not show
point = bypass_block.port("amplify", M2)[1]
targets = {"amplify": bypass(point.x + 0.2, point.y)}
for name in ("enb", "bypass"):
    pin = bypass_block.port(name, M3)[0]
    targets[name] = bypass((pin.left + pin.right) / 2, pin.bottom + 0.3)
for name, x in columns.items():
    y = tracks[name]
    stack("metal2", "metal4", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    box("metal4", x - 0.15, y - 0.25, x + 0.15, turns[name] + 0.15)
    target_x, target_y = targets[name]
    box("metal4", x - 0.15, turns[name] - 0.15, target_x + 0.15, turns[name] + 0.15)
    box("metal4", target_x - 0.15, turns[name] - 0.15, target_x + 0.15, target_y + 0.25)
    lower = "metal2" if name == "amplify" else "metal3"
    stack(lower, "metal4", target_x - 0.15, target_y - 0.25, target_x + 0.15, target_y + 0.25)

# amplify: the core's switch drive down to its track; bypass: the replica's switch drive up to
# its track; both tracks run on to their columns (enb's track already passes there)
x, y = strip_end(core.port("amplify", M2)[0])
drop2(x, y)
riser3(x, y + 0.15, AMPLIFY_Y - 0.15)
drop2(x, AMPLIFY_Y)
box("metal2", x - 0.15, AMPLIFY_Y - 0.15, columns["amplify"] + 0.15, AMPLIFY_Y + 0.15)
x, y = replica(*track_start(replica_block.port("bypass", M2)[0]))
drop2(x, y)
riser3(x, y - 0.15, BYPASS_Y + 0.15)
drop2(x, BYPASS_Y)
box("metal2", x - 0.15, BYPASS_Y - 0.15, columns["bypass"] + 0.15, BYPASS_Y + 0.15)

# the block's vss: its substrate tie up to metal5, along below the block and down onto a part
# of the tank's vss plate that no island of the plate interrupts (tank x 80 to 88.5 at its top)
x, y = bypass(36.0, 0.03)
stack("metal1", "metal5", x, y, x + 2.0, y + 0.94)
VSS_LEG = tank(80.5, 0)[0]
box("metal5", x, y - 2.0, VSS_LEG + 2.0, y + 0.94)
box("metal5", VSS_LEG, tank_block.bbox.top - 6.4, VSS_LEG + 2.0, y + 0.94)
# the block's vdd: its well tie strap, extended right, up to metal5 and over onto the tank's
# vdd island (tank x 91.2 to 114.9)
x, y = bypass(39.0, 8.03)
box("metal1", x, y, x + 4.0, y + 0.94)
stack("metal1", "metal5", x + 2.0, y, x + 4.0, y + 0.94)
VDD_LEG = tank(97.0, 0)[0]
box("metal5", x + 2.0, y - 0.5, VDD_LEG + 2.0, y + 0.94)
box("metal5", VDD_LEG, tank_block.bbox.top - 6.4, VDD_LEG + 2.0, y + 0.94)

# 2 kV diode pair left of the pad, mirrored so that each pad comb faces the pad:
# (x, y) of the cell goes to (ESD_X - x, y0 + y)
ESD_X = PAD_X - PAD_HALF - 11.5   # the diodes' active stays 11.2 um from the pad (Pad.d1R)
VSS_LINE = (ESD_X - 16.0, ESD_X - 14.0)      # metal1, down to the channel's vss bus
VDD_LINE = (ESD_X - 12.0, ESD_X - 10.0)      # metal4, down to the vdd track
diodes = {"diodevdd_2kv": PAD_Y - 38.0, "diodevss_2kv": PAD_Y + 2.0}
for model, y0 in diodes.items():
    pcell("esd", {"model": model}, db.DTrans(2, True, ESD_X, y0))
    # pad comb (cell x -2.12 to 1.48, y 7.75 to 29.3): outside the cell, stack to topmetal1
    stack("metal2", "topmetal1", ESD_X + 0.05, y0 + 8.0, ESD_X + 2.1, y0 + 29.0)
    box("topmetal1", ESD_X + 0.05, y0 + 8.0, PAD_X - PAD_HALF + 2.0, y0 + 29.0)

# diodevdd: supply comb (cell x 7.34 to 10.94) is vdd, the tie ring is vss
y0 = diodes["diodevdd_2kv"]
box("metal2", VDD_LINE[0], y0 + 4.0, ESD_X - 10.0, y0 + 33.0)
stack("metal2", "metal4", VDD_LINE[0] + 0.1, y0 + 4.0, VDD_LINE[1] - 0.1, y0 + 33.0)
box("metal1", VSS_LINE[0], y0 + 0.1, ESD_X - 9.5, y0 + 1.25)
# diodevss: supply comb is vss, the ring in its n-well is vdd
y0 = diodes["diodevss_2kv"]
box("metal2", VSS_LINE[0], y0 + 4.0, ESD_X - 10.0, y0 + 33.0)
stack("metal1", "metal2", VSS_LINE[0], y0 + 4.0, VSS_LINE[1], y0 + 33.0)
box("metal1", VDD_LINE[0], y0 + 35.8, ESD_X - 9.5, y0 + 36.95)
stack("metal1", "metal4", VDD_LINE[0] + 0.1, y0 + 35.8, VDD_LINE[1] - 0.1, y0 + 36.95)
# the lines come down left of the core; where the diodes stand over the core (a core wider
# than its input plate), they first run left above the core
top_y = y0
VSS_DOWN = min(VSS_LINE[0], core.bbox.left - 10.0)
VDD_DOWN = min(VDD_LINE[0], core.bbox.left - 6.0)
JOG_VSS, JOG_VDD = core.bbox.top + 3.0, core.bbox.top + 6.0
box("metal1", VSS_LINE[0], JOG_VSS - 1.0, VSS_LINE[1], top_y + 33.0)
box("metal1", VSS_DOWN, JOG_VSS - 1.0, VSS_LINE[1], JOG_VSS + 1.0)
box("metal1", VSS_DOWN, VSS_Y - 0.5, VSS_DOWN + 2.0, JOG_VSS + 1.0)
box("metal4", VDD_LINE[0], JOG_VDD - 1.0, VDD_LINE[1], top_y + 36.95)
box("metal4", VDD_DOWN, JOG_VDD - 1.0, VDD_LINE[1], JOG_VDD + 1.0)
box("metal4", VDD_DOWN, VDD_Y - 0.5, VDD_DOWN + 2.0, JOG_VDD + 1.0)
vdd_risers.append(VDD_DOWN)

# the channel's vdd track and vss bus
box("metal4", min(vdd_risers) - 0.3, VDD_Y - 0.5, VDD_RIGHT, VDD_Y + 0.5)
xs = vss_straps + [VSS_DOWN, VSS_DOWN + 2.0, TIE_X, TIE_X + 2.0]
box("metal1", min(xs), VSS_Y - 0.5, max(xs), VSS_Y + 0.5)

# ports
label("pad", "topmetal2", PAD_X, PAD_Y)
point = core.port("src", M3)[1]
label("src", "metal3", point.x, point.y)
label("out", "topmetal1", sum(OUT_X) / 2, OUT_Y + 10.0)
for name in ("ibias", "en"):
    point = bias_block.port(name, M1)[1]
    label(name, "metal1", *bias(point.x, point.y))
point = bypass_block.port("byp", M3)[1]
label("byp", "metal3", *bypass(point.x, point.y))
for name in ("tune0", "tune1", "tune2"):
    point = tank_block.port(name, M3)[1]
    label(name, "metal3", *tank(point.x, point.y))
label("vdd", "metal4", (min(vdd_risers) + VDD_RIGHT) / 2, VDD_Y)
label("vss", "metal1", VSS_DOWN + 1.0, VSS_Y + 20.0)

layout.write(output)  # noqa: F821 (set by klayout -rd output=...)
