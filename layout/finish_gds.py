"""Adds EXTBlock and nSD over every rhigh of a GDS that Magic wrote, in place.

usage: $PYTHON_EXE layout/finish_gds.py GDS TOP

Magic writes an rhigh as GatPoly heads, PolyRes over the body, SalBlock and pSD, but
without EXTBlock and nSD, so neither Magic reading the GDS back nor the kit's decks see a
resistor there. Both layers go over the resistor's whole poly grown by 0.18 um, the kit's
pSD, nSD and EXTBlock enclosure of GatPoly (Rhi.b, Rhi.c, Rhi.e), which is also the pSD
shape that Magic writes. Magic writes an rppd the same way, so every such body is taken
for rhigh; the project draws no rppd.

A GDS with no unfinished body is left as it is, byte for byte.
"""

import os
import sys
import tempfile
import xml.etree.ElementTree as ElementTree

import klayout.db as db

ENCLOSURE_UM = 0.18
GDS_HEADER = b"\x00\x06\x00\x02"
LAYER_NAMES = {
    "gatpoly": "GatPoly.drawing",
    "polyres": "PolyRes.drawing",
    "salblock": "SalBlock.drawing",
    "psd": "pSD.drawing",
    "nsd": "nSD.drawing",
    "extblock": "EXTBlock.drawing",
}


def fail(message):
    print("finish_gds: %s" % message, file=sys.stderr)
    sys.exit(1)


def kit_layers():
    """Layer and datatype of each named layer, from the kit's KLayout layer table"""
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        fail("cannot read the kit's layer table %s: %s" % (path, error))
    sources = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if name and source:
            sources[name.strip()] = source.strip()
    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in sources:
            fail("the kit's layer table %s has no %s" % (path, name))
        layer, datatype = sources[name].split("@")[0].split("/")
        layers[key] = (int(layer), int(datatype))
    return layers


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def main(arguments):
    if len(arguments) != 2:
        fail("usage: finish_gds.py GDS TOP")
    path, top = arguments
    if not os.path.isfile(path):
        fail("%s not found" % path)
    layers = kit_layers()

    # KLayout reads other formats too, so the GDS header record is asked for
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            fail("%s is not a GDS file" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail("cannot read %s as GDS: %s" % (path, error))
    if not layout.has_cell(top):
        fail("%s has no cell %s" % (path, top))
    cell = layout.cell(top)

    poly = (region(layout, cell, layers["gatpoly"]) + region(layout, cell, layers["polyres"])).merged()
    bodies = region(layout, cell, layers["polyres"]) & region(layout, cell, layers["salblock"]) \
        & region(layout, cell, layers["psd"])
    extblock = region(layout, cell, layers["extblock"])
    nsd = region(layout, cell, layers["nsd"])

    # finished bodies lie under both layers already
    unfinished = bodies - (extblock & nsd)
    if unfinished.is_empty():
        print("finish_gds: %s %s: nothing to add" % (path, top))
        return
    grown = poly.interacting(unfinished).sized(int(round(ENCLOSURE_UM / layout.dbu)))

    for key in ("extblock", "nsd"):
        index = layout.layer(*layers[key])
        cell.shapes(index).insert(grown)

    folder = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(suffix=".gds", dir=folder)
    os.close(handle)
    try:
        layout.write(temporary)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)
    print("finish_gds: %s %s: EXTBlock and nSD over %d rhigh" % (path, top, grown.count()))


if __name__ == "__main__":
    main(sys.argv[1:])
