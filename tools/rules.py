#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

# layer map of the ihp-sg13g2 KLayout technology
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_LIMIT = 20.0

# rule, layer, width above, parallel run above, least space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for level in range(2, 6):
    WIDE_RULES += [(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
                   (f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# spaces up to this multiple of the limit are measured for the printed figure
SEARCH_FACTOR = 4

# the disk has this many vertices, so it falls short of the radius by under 0.01 %
DISK_POINTS = 256

SHOWN_PLACES = 5


class RuleError(Exception):
    pass


class Block:
    def __init__(self, path):
        path = Path(path)
        self.name = path.stem
        if not path.is_file():
            raise RuleError(f"{path}: no such file")
        if path.stat().st_size == 0:
            raise RuleError(f"{path}: empty file")

        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path}: not a readable layout ({str(error).strip()})") from None

        tops = self.layout.top_cells()
        if not tops:
            raise RuleError(f"{path}: no top cell")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise RuleError(f"{path}: several top cells ({names})")
        self.top = tops[0]
        if self.top.bbox().empty():
            raise RuleError(f"{path}: top cell {self.top.name} holds no shapes")
        self.dbu = self.layout.dbu

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def to_dbu(self, microns):
        return int(round(microns / self.dbu))

    def place(self, box):
        center = box.center()
        return f"({center.x * self.dbu:.3f}, {center.y * self.dbu:.3f})"


def disk(radius):
    return db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), DISK_POINTS)


def uncovered(area, ties, radius):
    return area - ties.minkowski_sum(disk(radius)).merged()


def check_lu_b(block):
    activ = block.region("Activ")
    psd = block.region("pSD")
    outside = block.region("NWell") + block.region("PWell.block")

    # derived as nactiv and ptap in the kit's deck, with the tie also contacted
    nplus = activ - (psd + block.region("nSD.block")) - outside
    ties = ((activ & psd) - outside).interacting(block.region("Cont"))

    if nplus.is_empty():
        print(f"{block.name} LU.b not applicable: no N+ area outside NWell")
        return 0
    if ties.is_empty():
        print(f"{block.name} LU.b worst_distance_um = inf limit = {LU_B_LIMIT:g}")
        print(f"{block.name} LU.b violation: N+ area and no contacted substrate tie")
        return 1

    # bisect on the radius that covers every part of the N+ area
    low = 0
    high = (nplus.bbox() + ties.bbox()).perimeter() // 2
    tolerance = block.to_dbu(0.005)
    while high - low > tolerance:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    print(f"{block.name} LU.b worst_distance_um = {high * block.dbu:.2f} limit = {LU_B_LIMIT:g}")

    beyond = uncovered(nplus, ties, block.to_dbu(LU_B_LIMIT))
    for polygon in list(beyond.each_merged())[:SHOWN_PLACES]:
        print(f"{block.name} LU.b violation: N+ beyond {LU_B_LIMIT:g} um of a tie near "
              f"{block.place(polygon.bbox())}")
    return 0 if beyond.is_empty() else 1


def check_wide_space(block, rule, metal, inductor):
    name, layer, width, run, limit = rule

    # open by half the width so only lines wider than the threshold survive
    half = block.to_dbu(width / 2)
    candidates = metal - inductor if layer == "TopMetal2" else metal
    wide = candidates.sized(-half).sized(half) & candidates
    if wide.is_empty():
        print(f"{block.name} {name} not applicable: no {layer} line wider than {width:g} um")
        return 0

    # one-layer space check, which shields properly, kept where either side is a wide line;
    # a two-layer check against the wide part misses two wide lines side by side
    window = block.to_dbu(SEARCH_FACTOR * limit)
    every = metal.space_check(window, False, db.Metrics.Projection, None,
                              block.to_dbu(run) + 1, None, True)
    wide_edges = wide.edges()
    pairs = [pair for pair in every.each()
             if not wide_edges.interacting(db.Edges([pair.first])).is_empty()
             or not wide_edges.interacting(db.Edges([pair.second])).is_empty()]
    if not pairs:
        print(f"{block.name} {name} no space below {SEARCH_FACTOR * limit:g} um "
              f"beside a wide line, limit = {limit:g}")
        return 0

    worst = min(pair.distance() for pair in pairs)
    print(f"{block.name} {name} worst_space_um = {worst * block.dbu:.3f} limit = {limit:g}")

    threshold = block.to_dbu(limit)
    violations = [pair for pair in pairs if pair.distance() < threshold]
    for pair in violations[:SHOWN_PLACES]:
        print(f"{block.name} {name} violation: {pair.distance() * block.dbu:.3f} um near "
              f"{block.place(pair.bbox())}")
    return 1 if violations else 0


def check_block(path):
    block = Block(path)

    metals = {layer: block.region(layer) for layer in {rule[1] for rule in WIDE_RULES}}
    if block.region("Activ").is_empty() and all(region.is_empty() for region in metals.values()):
        raise RuleError(f"{path}: no shapes on Activ or on any metal layer")

    failures = check_lu_b(block)
    inductor = block.region("IND")
    for rule in WIDE_RULES:
        failures += check_wide_space(block, rule, metals[rule[1]], inductor)
    return failures


def main(paths):
    if not paths:
        print("usage: rules.py GDS [GDS ...]", file=sys.stderr)
        return 2

    failures, errors = 0, 0
    for path in paths:
        try:
            failures += check_block(path)
        except RuleError as error:
            print(f"rules: error: {error}", file=sys.stderr)
            errors += 1

    if errors:
        print(f"rules: {errors} file(s) could not be checked", file=sys.stderr)
        return 2
    if failures:
        print(f"rules: {failures} rule(s) violated")
        return 1
    print(f"rules: {len(paths)} file(s) clean")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
