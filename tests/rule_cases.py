#!/usr/bin/env python3
# Draws one test case of the own layout rules into a GDS, with top cell "case" or TOP.
# usage: $PYTHON_EXE tests/rule_cases.py CASE OUT.gds [TOP]   (or "list" for the case names)

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "rules"))
import layout_rules  # noqa: E402

TABLE = layout_rules.kit_layer_table(os.path.join(
    os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))


class Drawing:
    def __init__(self, top):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*TABLE[f"{layer}.drawing"])
        (cell or self.top).shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def tie(self, x1, y1, x2, y2, cell=None, well=False, contacted=True):
        self.box("Activ", x1, y1, x2, y2, cell)
        if not well:
            self.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03, cell)
        if contacted:
            self.box("Metal1", x1, y1, x2, y2, cell)
            x = (x1 + x2) / 2
            y = (y1 + y2) / 2
            self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08, cell)

    def ring(self, x1, y1, x2, y2, gap=False, well=False):
        # Four sides and, with a gap, the left side in two pieces 2.4 um apart
        width = 0.6
        self.tie(x1, y1, x2, y1 + width, well=well)
        self.tie(x1, y2 - width, x2, y2, well=well)
        self.tie(x2 - width, y1, x2, y2, well=well)
        if gap:
            middle = (y1 + y2) / 2
            self.tie(x1, y1, x1 + width, middle - 1.2, well=well)
            self.tie(x1, middle + 1.2, x1 + width, y2, well=well)
        else:
            self.tie(x1, y1, x1 + width, y2, well=well)

    def write(self, path):
        self.layout.write(path)


def fingers(drawing, places, well=False):
    finger = drawing.cell("finger")
    drawing.box("Activ", 0, 0, 4, 2, finger)
    drawing.box("GatPoly", 1.5, -0.3, 2.5, 2.3, finger)
    if well:
        drawing.box("pSD", -0.1, -0.1, 4.1, 2.1, finger)
    for x, y in places:
        drawing.place(finger, x, y)


STACKED = [(3, 2), (3, 8)]
SIDE_BY_SIDE = [(3, 2), (14, 2)]


# Latch-up: a contacted tie at (0, 0) to (1, 1); distances are to the farthest N+ point
def latchup_axis(far):
    def draw(drawing):
        drawing.tie(0, 0, 1, 1)
        drawing.box("Activ", far, 0, 1 + far, 1)
    return draw


def latchup_diagonal(offset):
    def draw(drawing):
        drawing.tie(0, 0, 1, 1)
        drawing.box("Activ", offset, offset, 1 + offset, 1 + offset)
    return draw


def latchup_strip(drawing):
    drawing.tie(0, 0, 1, 1)
    drawing.box("Activ", 6, 0, 46, 1)


def latchup_two_ties(left, right):
    # N+ from 2 to 39 um between two ties; the middle is covered only by both reaches together
    def draw(drawing):
        drawing.tie(-left, 0, 1 - left, 1)
        drawing.box("Activ", 2, 0, 39, 1)
        drawing.tie(40 + right, 0, 41 + right, 1)
    return draw


def latchup_ring_centre(drawing):
    # 29.4 um from the inner edge of a 60 um ring, so only a grow that keeps the hole sees it
    drawing.ring(0, 0, 60, 60)
    drawing.box("Activ", 29.5, 29.5, 30.5, 30.5)


def latchup_in_well(drawing):
    drawing.tie(0, 0, 1, 1)
    drawing.box("Activ", 2, 0, 3, 1)
    drawing.box("Activ", 20.1, 0, 21.1, 1)
    drawing.box("NWell", 19, -1, 22, 2)


def latchup_uncontacted(drawing):
    drawing.tie(0, 0, 1, 1, contacted=False)
    drawing.box("Activ", 5, 0, 6, 1)


def latchup_metal_only(drawing):
    drawing.box("Metal1", 0, 0, 1, 1)


# Wide metal: a line of WIDTH and 3 um (or 12 or 55 um) length, a 0.2 um (or 1 um) neighbour
def wide(metal, width, gap, run):
    def draw(drawing):
        length = max(3.0, run + 2.0)
        neighbour = 1.0 if width >= 5 else 0.2
        drawing.box(metal, 0, 0, width, length)
        drawing.box(metal, width + gap, 1, width + gap + neighbour, 1 + run)
    return draw


def wide_notch(drawing):
    # One shape: two 0.31 um arms 0.21 um apart over 1.5 um, joined at the bottom
    drawing.box("Metal1", 0, 0, 0.31, 2)
    drawing.box("Metal1", 0.52, 0, 0.83, 2)
    drawing.box("Metal1", 0, 0, 0.83, 0.5)


# Guard rings: fingers in the group cell "finger", a ring of contacted ties around them
def ring_closed(drawing):
    fingers(drawing, STACKED)
    drawing.ring(0, 0, 10, 12)


def ring_split(drawing):
    ring_closed(drawing)
    drawing.tie(0.6, 5.7, 9.4, 6.3)


def ring_gap(drawing):
    fingers(drawing, STACKED)
    drawing.ring(0, 0, 10, 12, gap=True)


def ring_part(drawing):
    fingers(drawing, SIDE_BY_SIDE)
    drawing.ring(0, 0, 10, 12)


def ring_two(drawing):
    ring_part(drawing)
    drawing.ring(11, 0, 21, 12)


def ring_none(drawing):
    fingers(drawing, STACKED)
    drawing.tie(0, -2, 10, -1.4)


def ring_well(tie_in_well):
    def draw(drawing):
        fingers(drawing, STACKED, well=True)
        drawing.box("NWell", -1, -1, 11, 13)
        drawing.ring(0, 0, 10, 12, well=tie_in_well)
    return draw


CASES = {
    "latchup_axis_19p9": latchup_axis(19.9),
    "latchup_axis_20p1": latchup_axis(20.1),
    "latchup_diagonal_14p0": latchup_diagonal(14.0),
    "latchup_diagonal_14p2": latchup_diagonal(14.2),
    "latchup_strip": latchup_strip,
    "latchup_two_ties": latchup_two_ties(0, 0),
    "latchup_two_ties_left_far": latchup_two_ties(1.2, 0),
    "latchup_two_ties_right_far": latchup_two_ties(0, 1.2),
    "latchup_ring_centre": latchup_ring_centre,
    "latchup_in_well": latchup_in_well,
    "latchup_uncontacted": latchup_uncontacted,
    "latchup_metal_only": latchup_metal_only,
    "wide_notch": wide_notch,
    "ring_closed": ring_closed,
    "ring_split": ring_split,
    "ring_gap": ring_gap,
    "ring_part": ring_part,
    "ring_two": ring_two,
    "ring_none": ring_none,
    "ring_well": ring_well(True),
    "ring_well_ptap": ring_well(False),
}
for metal, width, space in (("Metal1", 0.30, 0.22), ("Metal2", 0.39, 0.24), ("Metal5", 0.39, 0.24)):
    CASES[f"wide_{metal}_fail"] = wide(metal, width + 0.01, space - 0.01, 1.01)
    CASES[f"wide_{metal}_space"] = wide(metal, width + 0.01, space, 1.01)
    CASES[f"wide_{metal}_short"] = wide(metal, width + 0.01, space - 0.01, 0.99)
    CASES[f"wide_{metal}_narrow"] = wide(metal, width - 0.01, space - 0.01, 1.01)
for metal in ("Metal1", "Metal4"):
    CASES[f"wide_{metal}_10_fail"] = wide(metal, 10.01, 0.59, 10.01)
    CASES[f"wide_{metal}_10_space"] = wide(metal, 10.01, 0.60, 10.01)
CASES["wide_Metal1_10_short"] = wide("Metal1", 10.01, 0.59, 9.99)
CASES["wide_Metal1_10_narrow"] = wide("Metal1", 9.99, 0.59, 10.01)
CASES["wide_TopMetal2_narrow"] = wide("TopMetal2", 4.9, 4.9, 50.1)
CASES["wide_TopMetal2_fail"] = wide("TopMetal2", 5.1, 4.9, 50.1)
CASES["wide_TopMetal2_space"] = wide("TopMetal2", 5.1, 5.0, 50.1)
CASES["wide_TopMetal2_short"] = wide("TopMetal2", 5.1, 4.9, 49.9)


def main():
    if sys.argv[1:] == ["list"]:
        print("\n".join(CASES))
        return 0
    if len(sys.argv) not in (3, 4) or sys.argv[1] not in CASES:
        print(f"usage: {sys.argv[0]} CASE OUT.gds [TOP], with CASE one of: {' '.join(CASES)}")
        return 2
    drawing = Drawing(sys.argv[3] if len(sys.argv) == 4 else "case")
    CASES[sys.argv[1]](drawing)
    drawing.write(sys.argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
