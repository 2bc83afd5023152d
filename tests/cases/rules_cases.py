import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)
OTHER = (99, 0)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def write(self, path):
        self.layout.write(str(path))
        return path


# latch-up

def tie(drawing, left, bottom, contacted=True):
    drawing.box(PSD, left - 0.3, bottom - 0.3, left + 2.3, bottom + 1.3)
    drawing.box(ACTIV, left, bottom, left + 2.0, bottom + 1.0)
    if contacted:
        drawing.box(CONT, left + 0.9, bottom + 0.4, left + 1.06, bottom + 0.56)


def lu_strip(path, far_end, contacted=True):
    """N+ strip to the right of a tie whose right edge is at x = 0"""
    drawing = Drawing("lu_strip")
    tie(drawing, -2.0, 0.0, contacted)
    drawing.box(ACTIV, 1.0, 0.0, far_end, 1.0)
    return drawing.write(path)


def lu_two_strips(path, reverse):
    """strips reaching 15 um to the right and 19 um to the left of one tie"""
    drawing = Drawing("lu_two_strips")
    strips = [(1.0, 0.0, 15.0, 1.0), (-21.0, 0.0, -3.0, 1.0)]
    for strip in reversed(strips) if reverse else strips:
        drawing.box(ACTIV, *strip)
    tie(drawing, -2.0, 0.0)
    return drawing.write(path)


def lu_diagonal(path, far_corner):
    """N+ square off the top right corner of the tie, its far corner on the diagonal"""
    drawing = Drawing("lu_diagonal")
    tie(drawing, -2.0, 0.0)
    offset = far_corner / 2 ** 0.5
    drawing.box(ACTIV, offset - 1.0, 1.0 + offset - 1.0, offset, 1.0 + offset)
    return drawing.write(path)


def lu_no_tie(path):
    drawing = Drawing("lu_no_tie")
    drawing.box(ACTIV, 0.0, 0.0, 5.0, 1.0)
    return drawing.write(path)


# wide-metal spacing

def line_pair(path, layer, wide_width, space, run, neighbour_width=0.3, inductor=False):
    """a long line and a neighbour above it, overlapping it for the given run"""
    drawing = Drawing("line_pair")
    length = run + 20.0
    drawing.box(layer, 0.0, 0.0, length, wide_width)
    drawing.box(layer, 10.0, wide_width + space, 10.0 + run, wide_width + space + neighbour_width)
    if inductor:
        drawing.box(IND, -1.0, -1.0, length + 1.0, wide_width + space + neighbour_width + 1.0)
    return drawing.write(path)


def line_between(path, reverse):
    """a wide Metal2 line with neighbours 0.30 um above and 0.26 um below"""
    drawing = Drawing("line_between")
    lines = [(0.0, 0.0, 20.0, 1.0), (5.0, 1.30, 15.0, 1.60), (5.0, -0.56, 15.0, -0.26)]
    for line in reversed(lines) if reverse else lines:
        drawing.box(METAL2, *line)
    return drawing.write(path)


# unusable inputs

def no_shapes(path):
    return Drawing("no_shapes").write(path)


def other_layer_only(path):
    drawing = Drawing("other_layer_only")
    drawing.box(OTHER, 0.0, 0.0, 1.0, 1.0)
    return drawing.write(path)


def two_tops(path):
    drawing = Drawing("first")
    drawing.box(METAL1, 0.0, 0.0, 1.0, 1.0)
    second = drawing.layout.create_cell("second")
    second.shapes(drawing.layout.layer(*METAL1)).insert(db.DBox(0.0, 0.0, 1.0, 1.0))
    return drawing.write(path)
