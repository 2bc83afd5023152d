import klayout.db as db

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_replica")

layers = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "metal1_text": (8, 25), "metal2_text": (10, 25),
}
layers = {name: layout.layer(*spec) for name, spec in layers.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, x, y)))
    return cell


def label(text, x, y, layer="metal1_text"):
    top.shapes(layers[layer]).insert(db.DText(text, db.DTrans(x, y)))


# vias and contacts, centred on (x, y)

def via1(x, y):
    box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def poly_contact(x, y):
    box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


# via array filling a box, with both metals over the box
def via_array(via, lower, upper, x1, y1, x2, y2):
    box(lower, x1, y1, x2, y2)
    box(upper, x1, y1, x2, y2)
    count_x = int((x2 - x1 - 0.1 + 0.22) / 0.41)
    count_y = int((y2 - y1 - 0.1 + 0.22) / 0.41)
    start_x = (x1 + x2 - (count_x * 0.41 - 0.22)) / 2
    start_y = (y1 + y2 - (count_y * 0.41 - 0.22)) / 2
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * 0.41
            y = start_y + j * 0.41
            box(via, x, y, x + 0.19, y + 0.19)


# transistors, gates vertical
# as the PCell draws them: strip k from x + 0.07 + k pitch, 0.16 wide, gate k from x + 0.34 + k pitch

class Mos:
    def __init__(self, kind, x, y, width, length, fingers, gate_side):
        self.x, self.y = x, y
        self.finger = width / fingers
        self.length = length
        self.pitch = length + 0.38
        self.fingers = fingers
        place(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}, x, y)
        self.right = x + fingers * self.pitch + 0.30

        # gate bar beyond the gate ends, a contact on each gate
        self.bar = y + self.finger + 0.33 if gate_side == "top" else y - 0.33
        box("poly", self.gate(0), self.bar - 0.15, self.gate(fingers - 1) + length, self.bar + 0.15)
        centres = [self.gate(k) + length / 2 for k in range(fingers)]
        for centre in centres:
            poly_contact(centre, self.bar)
        box("metal1", centres[0] - 0.13, self.bar - 0.13, centres[-1] + 0.13, self.bar + 0.13)

    def strip(self, k):
        return self.x + 0.15 + k * self.pitch

    def gate(self, k):
        return self.x + 0.34 + k * self.pitch

    def centre(self, k):
        return self.gate(k) + self.length / 2

    def extend(self, k, y):
        centre = self.strip(k)
        box("metal1", centre - 0.08, self.y + self.finger / 2, centre + 0.08, y)

    # metal2 strap over the given strips at height y
    def strap(self, strips, y, x1, x2):
        for k in strips:
            via1(self.strip(k), y)
        box("metal2", x1, y - 0.15, x2, y + 0.15)

    # poly at the activ spacing beyond each end, contacted at height bottom
    def dummies(self, bottom):
        for left in (self.x - 0.07 - self.length, self.right + 0.07):
            box("poly", left, bottom, left + self.length, self.y + self.finger + 0.18)
            poly_contact(left + self.length / 2, bottom + 0.15)


def riser(x, y1, y2):
    box("metal1", x - 0.1, y1, x + 0.1, y2)


def track(y, x1, x2):
    box("metal2", x1, y - 0.15, x2, y + 0.15)


# metal1 riser from a terminal down or up to its metal2 track
def drop(x, y_from, y_track):
    riser(x, y_from, y_track)
    via1(x, y_track)


# capacitor plates down to metal3
# top plate: topmetal1 tab below the plate, topvia1 onto a metal5 island, stacked to metal3
def top_plate(x, plate_y, metal3_y):
    box("topmetal1", x, plate_y - 4.8, x + 3.0, plate_y + 2.0)
    for i in range(3):
        for j in range(2):
            box("topvia1", x + 0.45 + i * 0.84, plate_y - 4.35 + j * 0.84,
                x + 0.87 + i * 0.84, plate_y - 3.93 + j * 0.84)
    island = (x + 0.35, plate_y - 4.45, x + 2.65, plate_y - 2.97)
    box("metal5", *island)
    via_array("via4", "metal4", "metal5", *island)
    via_array("via3", "metal3", "metal4", *island)
    box("metal3", x + 0.35, metal3_y, x + 1.5, plate_y - 2.97)


# bottom plate: metal5 tab below the plate, stacked to metal3
def bottom_plate(x, plate_y, metal3_y):
    box("metal5", x, plate_y - 3.0, x + 2.0, plate_y - 0.3)
    via_array("via4", "metal4", "metal5", x, plate_y - 3.0, x + 1.0, plate_y - 1.0)
    via_array("via3", "metal3", "metal4", x, plate_y - 3.0, x + 1.0, plate_y - 1.0)
    box("metal3", x, metal3_y, x + 1.0, plate_y - 1.0)


def metal3_down(x1, x2, y):
    via_array("via2", "metal2", "metal3", x1, y - 0.15, x2, y + 0.15)


# metal3 onto the substrate tie at height y
def substrate_down(x, y):
    via_array("via2", "metal2", "metal3", x, y - 0.4, x + 1.0, y + 0.4)
    via1(x + 0.25, y)
    via1(x + 0.75, y)


# substrate tie
place("ptap1", {"w": "26u", "l": "1u"}, 0, 0)

# nmos row, active tops at 7.0
top_n = 7.0
replica = Mos("nmos", 2.5, top_n - 4.0, 12.0, 0.13, 3, "top")
low = Mos("nmos", 6.0, top_n - 5.0, 10.0, 1.0, 2, "top")
shunt = Mos("nmos", 10.5, top_n - 0.5, 0.5, 3.75, 1, "top")
pulldown = Mos("nmos", 15.8, top_n - 1.0, 1.0, 0.13, 1, "top")

# channel tracks
track_xr, track_vcas, track_enb, track_vdd = 8.2, 8.8, 9.4, 10.0

# m2r: drain on the gate bar, source strap to xr, dummy poly at each end tied to vss
replica.dummies(replica.y - 0.9)
for x in (replica.x - 0.135, replica.right + 0.135):
    box("metal1", x - 0.1, 0.5, x + 0.1, replica.y - 0.6)
for k in (1, 3):
    replica.extend(k, replica.bar)
box("metal1", replica.strip(1), replica.bar - 0.13, replica.strip(3) + 0.08, replica.bar + 0.13)
replica.strap((0, 2), replica.y + 1.0, 1.6, replica.strip(2))
via1(1.75, replica.y + 1.0)
drop(1.75, replica.y + 1.0, track_xr)
drop(replica.strip(2) + 0.25, replica.bar, track_vcas)

# lower diode and shunt to vss
for device, strips in ((low, (0, 2)), (shunt, (0,)), (pulldown, (0,))):
    for k in strips:
        box("metal1", device.strip(k) - 0.08, 0.5, device.strip(k) + 0.08, device.y + 0.1)
low.extend(1, low.bar)
drop(low.strip(1), low.bar, track_xr)

# shunt drain to xr, gate to vdd
drain = shunt.strip(1)
box("metal1", drain - 0.08, shunt.y + 0.1, drain + 0.6, shunt.y + 0.4)
drop(drain + 0.5, shunt.y + 0.1, track_xr)
drop(shunt.centre(0), shunt.bar, track_vdd)

# pull-down drain to vcas, gate to enb
drain = pulldown.strip(1)
box("metal1", drain - 0.08, pulldown.y + 0.2, drain + 0.6, pulldown.y + 0.5)
drop(drain + 0.5, pulldown.y + 0.2, track_vcas)
drop(pulldown.centre(0), pulldown.bar, track_enb)

track(track_xr, 1.6, shunt.strip(1) + 0.65)

# pmos switch in its vdd well
bottom_p = 11.8
switch = Mos("pmos", 6.0, bottom_p, 10.0, 0.13, 2, "bottom")
place("ntap1", {"w": "4u", "l": "1u"}, 5.4, bottom_p + 5.8)
box("nwell", 5.0, bottom_p - 0.31, 10.0, bottom_p + 7.04)
for k in (0, 2):
    switch.extend(k, bottom_p + 5.9)
drop(switch.gate(0) + 0.3, switch.bar, track_enb)
label("vdd", 7.4, bottom_p + 6.3)

# vdd from the tap down to its track
box("metal1", 8.9, bottom_p + 5.83, 9.8, bottom_p + 6.77)
riser(9.6, track_vdd, bottom_p + 6.0)
via1(9.6, track_vdd)
track(track_vdd, shunt.centre(0), 9.75)

# feed resistor, horizontal, feed end next to the switch
resistor_x = 13.3
place("rppd", {"w": "0.5u", "l": "16u", "b": "0"}, resistor_x, bottom_p + 2.75, 3)
switch.strap((1,), bottom_p + 2.5, switch.strip(1), resistor_x - 0.28)
via1(resistor_x - 0.28, bottom_p + 2.5)
drop(resistor_x + 16.28, bottom_p + 2.5, track_vcas)
track(track_vcas, replica.strip(2) + 0.1, 31.5)

track(track_enb, switch.gate(0) + 0.15, pulldown.gate(0) + 0.25)

# decoupling capacitor above the band
plate_y = 22.0
place("cmim", {"w": "61u", "l": "61u"}, 2.0, plate_y)
top_plate(30.0, plate_y, track_vcas - 0.15)
metal3_down(30.35, 31.5, track_vcas)
bottom_plate(0.4, plate_y, 0.1)
substrate_down(0.4, 0.5)

# ports
label("vss", 0.5, 0.5)
label("vcas", 31.0, track_vcas, "metal2_text")
label("enb", pulldown.gate(0), track_enb, "metal2_text")

layout.write(output)
