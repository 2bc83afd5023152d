import klayout.db as db

layout = db.Layout()
layout.technology_name = "sg13g2"
top = None


def start(name):
    """The top cell that every drawing call below adds to."""
    global top
    top = layout.create_cell(name)
    return layout, top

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
