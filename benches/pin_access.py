import ctypes
import os
import sys
import time
from pathlib import Path

import odb
from openroad import Design, Tech

LEF = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef"
SITE = "CoreSite"
# pin_access checks each via and wire against the shapes within five pitches (2.1 um on Metal1),
# so ten sites (4.8 um) between cells keep every neighbour out of that window
GAP_SITES = 10
TYPES = ("OnGrid", "HalfGrid", "Center", "EncOpt", "NearbyGrid")
PLANAR = ("NORTH", "SOUTH", "EAST", "WEST")


class AccessError(RuntimeError):
    pass


# The odb wrappers return dbAccessType, the vias of an access point and a pin's access points as
# bare pointers with no Python type, so they are read here from memory. dbAccessType is one byte
# (enum Value : int8_t), and libstdc++ lays out a std::vector as its begin, end and capacity pointers.
def pointers(address, size):
    begin = ctypes.c_size_t.from_address(address).value
    end = ctypes.c_size_t.from_address(address + 8).value
    return [begin + index * size for index in range((end - begin) // size)]


def nested(vector):
    return [[ctypes.c_size_t.from_address(item).value for item in pointers(row, 8)]
            for row in pointers(int(vector), 24)]


def access_type(value):
    number = ctypes.c_int8.from_address(int(value)).value
    if not 0 <= number < len(TYPES):
        raise AccessError(f"an access type reads {number}, which dbAccessType does not give")
    return TYPES[number]


def microns(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def build(design, tech):
    db = tech.getDB()
    library = db.getLibs()[0]
    site = library.findSite(SITE)
    block = odb.dbBlock_create(odb.dbChip_create(db, db.getTech()), "pin_access")
    gap = GAP_SITES * site.getWidth()
    masters = sorted(library.getMasters(), key=lambda master: master.getName())
    places, x = [], gap
    for master in masters:
        places.append((master, x))
        x += master.getWidth() + gap
    block.setDieArea(odb.Rect(0, 0, x, site.getHeight()))
    odb.dbRow_create(block, "row", site, 0, 0, "R0", "HORIZONTAL", x // site.getWidth(), site.getWidth())
    for master, left in places:
        instance = odb.dbInst_create(block, master, master.getName())
        instance.setLocation(left, 0)
        instance.setPlacementStatus("PLACED")
        # pin_access skips a pin with no net
        for term in instance.getITerms():
            if term.getSigType() not in ("POWER", "GROUND"):
                term.connect(odb.dbNet_create(block, f"{master.getName()}.{term.getMTerm().getName()}"))
    # with no options make_tracks takes every routing layer's pitch and offset from the tech LEF
    design.evalTclString("make_tracks")
    return block, masters


def collect(block):
    points, number = [], 1
    # dbAccessPoint ids run from 1 with no gap after a first pin_access
    while (point := odb.dbAccessPoint.getAccessPoint(block, number)) is not None and point.isValid():
        points.append(point)
        number += 1
    return points


def describe(point, vias, used, layers):
    x, y = point.getPoint()
    layers[point.getLayer().getName()] = point.getLayer().getWidth()
    words = ["point", microns(x), microns(y), point.getLayer().getName(),
             access_type(point.getLowType()), access_type(point.getHighType())]
    if point.hasAccess("UP"):
        names = [vias[address].getName() if address in vias else None
                 for cuts in nested(point.getVias()) for address in cuts]
        if not names or None in names:
            raise AccessError(f"an access point at {x}, {y} has a via that is not in the tech LEF")
        used.update(names)
        words += ["up", ",".join(names)]
    planar = [direction.lower() for direction in PLANAR if point.hasAccess(direction)]
    if planar:
        words += ["planar", ",".join(planar)]
    return " ".join(words)


def box(layer, shape):
    return " ".join([layer] + [microns(value) for value in (shape.xMin(), shape.yMin(), shape.xMax(), shape.yMax())])


def via_line(via):
    bottom = via.getBottomLayer().getName()
    shapes = [shape for shape in via.getBoxes() if shape.getTechLayer().getName() == bottom]
    if len(shapes) != 1:
        raise AccessError(f"{via.getName()} has {len(shapes)} boxes on {bottom}")
    return f"via {via.getName()} {box(bottom, shapes[0])}"


def write(block, masters, vias, out, command):
    found = {}
    for point in collect(block):
        pin = point.getMPin()
        if pin is not None:
            found.setdefault((pin.getMaster().getName(), pin.getMTerm().getName()), []).append(point)
    pins, used, layers = [], set(), {}
    for master in masters:
        for term in sorted(master.getMTerms(), key=lambda term: term.getName()):
            if term.getSigType() in ("POWER", "GROUND"):
                continue
            points = found.get((master.getName(), term.getName()), [])
            listed = {address for pin in term.getMPins() for row in nested(pin.getPinAccess()) for address in row}
            if listed != {int(point.this) for point in points}:
                raise AccessError(f"{master.getName()} {term.getName()}: the block's access points differ "
                                  "from the pin's")
            pins.append(f"pin {master.getName()} {term.getName()} {len(points)}")
            pins += sorted(f"  shape {box(shape.getTechLayer().getName(), shape)}"
                           for pin in term.getMPins() for shape in pin.getGeometry())
            pins += sorted(f"  {describe(point, vias, used, layers)}" for point in points)
    lines = [f"# written by benches/pin_access.py (make pin-access) from {command}; do not edit",
             "# layer NAME WIDTH: the default width of a layer with access points",
             "# via NAME LAYER BOX: a via's shape on its lower layer",
             "# pin CELL PIN COUNT: a signal pin and its number of access points",
             "# shape LAYER BOX: a rectangle of the pin in the kit's LEF",
             "# point X Y LAYER TYPE TYPE [up VIAS] [planar DIRECTIONS]: an access point in the cell, its type",
             "#   along the layer's own tracks and along the next layer's, its vias up and its planar directions",
             "# all lengths in um"]
    lines += [f"layer {name} {microns(width)}" for name, width in sorted(layers.items())]
    lines += sorted(via_line(via) for via in vias.values() if via.getName() in used)
    Path(out).write_text("\n".join(lines + pins) + "\n")


def main(out):
    tech = Tech()
    tech.readLef(str(LEF / "sg13g2_tech.lef"))
    tech.readLef(str(LEF / "sg13g2_stdcell.lef"))
    design = Design(tech)
    block, masters = build(design, tech)
    design.evalTclString(f"set_thread_count {os.cpu_count()}")
    started = time.monotonic()
    design.evalTclString("pin_access -verbose 1")
    print(f"pin_access took {time.monotonic() - started:.1f} s on {os.cpu_count()} threads")
    vias = {int(via.this): via for via in tech.getDB().getTech().getVias()}
    version = design.evalTclString("ord::openroad_version")
    write(block, masters, vias, out, f"OpenROAD {version} pin_access on the kit's sg13g2_tech.lef and "
          "sg13g2_stdcell.lef")


if __name__ == "__main__":
    main(sys.argv[1])
