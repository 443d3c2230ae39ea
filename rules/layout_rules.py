#!/usr/bin/env python3
# Own layout rules on one GDS cell: latchup (LU.b), wide_metal and guard_ring.
# usage: $PYTHON_EXE rules/layout_rules.py GDS TOP [--rule NAME]... [--group NAME=CELL,CELL]...
# Exit status: 0 when every rule passes or does not apply, 1 on a violation, 2 when the input
# can't be read.

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

RULES = ("latchup", "wide_metal", "guard_ring")
LATCHUP_DISTANCE = 20.0
CIRCLE_POINTS = 256

# Kit rule, layer, width above, parallel run above, least space, all in um
WIDE_METAL = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
]
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_METAL.append(("Mn.e", metal, 0.39, 1.0, 0.24))
    WIDE_METAL.append(("Mn.f", metal, 10.0, 10.0, 0.60))
WIDE_METAL.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "Cont.drawing",
          "GatPoly.drawing", "Metal1.drawing", "Metal2.drawing", "Metal3.drawing",
          "Metal4.drawing", "Metal5.drawing", "TopMetal2.drawing"]


class InputError(Exception):
    pass


def kit_layer_table(path):
    """Layer name to (layer, datatype), from the kit's KLayout layer properties"""
    if not os.path.isfile(path):
        raise InputError(f"layer table {path} not found")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise InputError(f"layer table {path} does not read as XML: {error}")
    table = {}
    for properties in root.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source:
            continue
        layer, _, datatype = source.partition("@")[0].strip().partition("/")
        if layer.isdigit() and datatype.isdigit():
            table[name.strip()] = (int(layer), int(datatype))
    missing = [name for name in LAYERS if name not in table]
    if missing:
        raise InputError(f"layer table {path} lacks {', '.join(missing)}")
    return table


def load(path, top_name):
    if not os.path.isfile(path):
        raise InputError(f"GDS {path} not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path} does not read as GDS: {error}")
    top = layout.cell(top_name)
    if top is None:
        names = ", ".join(cell.name for cell in layout.top_cells()) or "no cell"
        raise InputError(f"{path} holds no cell {top_name} (its top cells: {names})")
    return layout, top


class Shapes:
    """Flattened, merged drawing layers of one cell"""

    def __init__(self, layout, top, table):
        self.layout = layout
        self.top = top
        self.table = table
        self.dbu = layout.dbu
        self.cache = {}

    def index(self, name):
        layer, datatype = self.table[name]
        return self.layout.find_layer(layer, datatype)

    def region(self, name, cells=None):
        key = (name, tuple(cells) if cells else None)
        if key not in self.cache:
            index = self.index(name)
            if index is None:
                region = db.Region()
            else:
                iterator = self.top.begin_shapes_rec(index)
                if cells:
                    iterator.unselect_all_cells()
                    iterator.select_cells(cells)
                region = db.Region(iterator)
            region.merge()
            self.cache[key] = region
        return self.cache[key]

    def units(self, microns):
        return int(round(microns / self.dbu))

    def place(self, box):
        return (f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f}) to "
                f"({box.right * self.dbu:.3f}, {box.top * self.dbu:.3f}) um")

    def n_active(self):
        active = self.region("Activ.drawing")
        return active - self.region("pSD.drawing") - self.region("nSD.block")

    def p_active(self):
        return self.region("Activ.drawing") & self.region("pSD.drawing")

    def contacted(self, diffusion):
        contacts = self.region("Cont.drawing") & self.region("Metal1.drawing") & diffusion
        return diffusion.interacting(contacts)

    def substrate_ties(self):
        return self.contacted(self.p_active() - self.region("NWell.drawing"))

    def well_ties(self):
        return self.contacted(self.n_active() & self.region("NWell.drawing"))


class Report:
    def __init__(self):
        self.violations = 0

    def violation(self, rule, check, place, message):
        self.violations += 1
        print(f"violation {rule} {check} at {place}: {message}")

    def count(self, rule, found, measured):
        print(f"{rule}: {found} violation{'' if found == 1 else 's'}; {measured}")

    def not_applicable(self, rule, reason):
        print(f"{rule}: not applicable, {reason}")


def in_order(region):
    return sorted(region.merged().each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))


def circle(radius_units):
    """A polygon with its vertices on a circle of the radius, rounded to the grid"""
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(int(math.floor(radius_units * math.cos(angle) + 0.5)),
                               int(math.floor(radius_units * math.sin(angle) + 0.5))))
    return db.Polygon(points)


def latchup(shapes, report, groups):
    n_plus = shapes.n_active() - shapes.region("NWell.drawing")
    if n_plus.is_empty():
        report.not_applicable("latchup", "no N+ active area outside an NWell")
        return
    ties = shapes.substrate_ties()
    reach = ties.minkowski_sum(circle(shapes.units(LATCHUP_DISTANCE)))
    uncovered = n_plus - reach
    found = 0
    for polygon in in_order(uncovered):
        found += 1
        report.violation("latchup", "LU.b", shapes.place(polygon.bbox()),
                         f"N+ active farther than {LATCHUP_DISTANCE:g} um from a contacted substrate tie")
    report.count("latchup", found,
                 f"N+ areas outside an NWell {n_plus.count()}, substrate ties {ties.count()}")


def wide_metal(shapes, report, groups):
    for metal in dict.fromkeys(check[1] for check in WIDE_METAL):
        rule = f"wide_metal {metal}"
        region = shapes.region(f"{metal}.drawing")
        if region.is_empty():
            report.not_applicable(rule, f"no {metal} shapes")
            continue
        found = 0
        for name, layer, width, run, space in WIDE_METAL:
            if layer != metal:
                continue
            half = shapes.units(width / 2)
            wide = region.sized(-half).sized(half)
            if wide.is_empty():
                continue
            # Unshielded, so that a notch between two wide arms of one shape is seen too
            pairs = region.separation_check(wide, shapes.units(space), False, db.Metrics.Euclidian,
                                            None, shapes.units(run) + 1, None, False)
            for polygon in in_order(pairs.polygons()):
                found += 1
                report.violation("wide_metal", name, shapes.place(polygon.bbox()),
                                 f"{metal} closer than {space:g} um to a line wider than {width:g} um "
                                 f"over a run above {run:g} um")
        report.count(rule, found, f"{metal} shapes {region.count()}")


def guard_ring(shapes, report, groups):
    if not groups:
        report.not_applicable("guard_ring", f"no device group is named for {shapes.top.name}")
        return
    well = shapes.region("NWell.drawing")
    for name, cells in groups.items():
        rule = f"guard_ring {name}"
        indexes = []
        for cell_name in cells:
            cell = shapes.layout.cell(cell_name)
            if cell is None or cell.cell_index() not in shapes.top.called_cells():
                raise InputError(f"group {name}: {shapes.top.name} places no cell {cell_name}")
            indexes.append(cell.cell_index())
        gates = shapes.region("GatPoly.drawing", indexes) & shapes.region("Activ.drawing", indexes)
        if gates.is_empty():
            raise InputError(f"group {name}: cells {', '.join(cells)} hold no gate")
        in_well = gates & well
        if in_well.is_empty():
            kind, ties = "ptap", shapes.substrate_ties()
        elif (gates - well).is_empty():
            kind, ties = "ntap", shapes.well_ties()
        else:
            raise InputError(f"group {name} has gates both inside and outside an NWell")

        # A tie row across the ring splits its hole, so every hole is filled, not one asked for
        filled = ties.hulls()
        enclosing = [hull for hull in filled.each() if (gates - db.Region(hull)).is_empty()]
        found = 0
        if not enclosing:
            outside = gates.not_inside(filled)
            for polygon in in_order(outside):
                found += 1
                report.violation("guard_ring", name, shapes.place(polygon.bbox()),
                                 f"gate outside every closed {kind} ring")
            if found == 0:
                found = 1
                report.violation("guard_ring", name, shapes.place(gates.bbox()),
                                 f"the group's gates lie in {filled.interacting(gates).count()} "
                                 f"separate {kind} rings, not one")
        report.count(rule, found, f"gates in {', '.join(cells)} {gates.count()}, "
                                  f"merged {kind} ties {ties.count()}")


def parse_groups(values):
    groups = {}
    for value in values:
        name, _, cells = value.partition("=")
        cell_list = [cell for cell in cells.split(",") if cell]
        if not name or not cell_list:
            raise InputError(f"group '{value}' is not NAME=CELL[,CELL...]")
        groups[name] = cell_list
    return groups


def main():
    parser = argparse.ArgumentParser(description="Own layout rules on one GDS cell")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--rule", action="append", choices=RULES)
    parser.add_argument("--group", action="append", default=[])
    parser.add_argument("--layers")
    arguments = parser.parse_args()

    try:
        layers = arguments.layers
        if layers is None:
            if "PDK_ROOT" not in os.environ:
                raise InputError("PDK_ROOT is not set, so the kit's layer table can't be found")
            layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                  "tech", "sg13g2.lyp")
        table = kit_layer_table(layers)
        groups = parse_groups(arguments.group)
        layout, top = load(arguments.gds, arguments.top)
        shapes = Shapes(layout, top, table)
        report = Report()
        checks = {"latchup": latchup, "wide_metal": wide_metal, "guard_ring": guard_ring}
        for rule in arguments.rule or RULES:
            checks[rule](shapes, report, groups)
    except InputError as error:
        print(f"rules: {arguments.gds}: {error}")
        return 2
    return 1 if report.violations else 0


if __name__ == "__main__":
    sys.exit(main())
