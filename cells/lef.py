import argparse
import sys
from pathlib import Path

import klayout.db as db

from cells import template
from cells.build import CELLS, generator
from cells.draw import LAYERS

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
CLASSES = {"yq_hv_tap": "CORE WELLTAP", "yq_hv_fill": "CORE SPACER", "yq_hv_antenna": "CORE ANTENNACELL"}


class LefError(Exception):
    pass


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0")
    return text.rstrip(".") or "0"


def rects(region):
    return sorted((box.left, box.bottom, box.right, box.top)
                  for box in (polygon.bbox() for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()))


def shapes(layout, cell, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def labels(layout, cell):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append(((info.layer, info.datatype), shape.text.trans.disp))
    return found


def read_pins(layout, cell, expected):
    metal, pin_shapes = shapes(layout, cell, "Metal1"), shapes(layout, cell, "Metal1.pin")
    uncovered = pin_shapes - metal
    if not uncovered.is_empty():
        raise LefError(f"{cell.name}: pin shapes on {LAYERS['Metal1.pin']} not covered by Metal1 at {rects(uncovered)[0]}")
    text_layer = LAYERS["Metal1.text"]
    found = labels(layout, cell)
    pins = {}
    for name in expected:
        places = found.get(name)
        if not places:
            raise LefError(f"{cell.name}: pin {name} has no label")
        for layer, point in places:
            if layer != text_layer:
                raise LefError(f"{cell.name}: pin {name} is labelled on {layer[0]}/{layer[1]}, not on Metal1 {text_layer[0]}/{text_layer[1]}")
        under = db.Region()
        for _, point in places:
            probe = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
            under += pin_shapes.merged().interacting(db.Region(probe))
        if under.is_empty():
            raise LefError(f"{cell.name}: pin {name} has no Metal1 pin shape under its label")
        pins[name] = under.merged()
    unnamed = pin_shapes.merged().not_interacting(sum((region for region in pins.values()), db.Region()))
    if not unnamed.is_empty():
        raise LefError(f"{cell.name}: a Metal1 pin shape carries no label at {rects(unnamed)[0]}")
    return pins


def reached(layout, cell, pin):
    """The gates and the diffusion that the pin's Metal1 reaches through its contacts."""
    metal = shapes(layout, cell, "Metal1").merged().interacting(pin)
    contacts = shapes(layout, cell, "Cont").inside(metal)
    poly, activ = shapes(layout, cell, "GatPoly").merged(), shapes(layout, cell, "Activ").merged()
    return poly.interacting(contacts) & activ, (activ - poly).interacting(contacts)


def antenna(layout, cell, pin):
    """Gate and diffusion area (um2) reached through the pin's Metal1 and contacts."""
    gates, diffusion = reached(layout, cell, pin)
    return gates.area() / 1e6, diffusion.area() / 1e6


def check_diode(layout, cell, name, pins):
    """Each signal pin of an antenna cell reaches diffusion, all of it under the diode recognition layer."""
    recognition = shapes(layout, cell, "Recog.diode")
    for pin, region in pins.items():
        if pin in SUPPLIES:
            continue
        _, diffusion = reached(layout, cell, region)
        if diffusion.is_empty():
            raise LefError(f"{name}: pin {pin} of an antenna cell reaches no diffusion")
        if not (diffusion - recognition).is_empty():
            raise LefError(f"{name}: pin {pin} reaches diffusion outside Recog.diode {LAYERS['Recog.diode']}")


def write(gds, name, inputs, outputs):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{gds}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds}: no cell {name}")
    if layout.dbu != 0.001:
        raise LefError(f"{gds}: database unit {layout.dbu} um, not 0.001")
    boundary = shapes(layout, cell, "prBoundary")
    if boundary.count() != 1 or not boundary.is_box():
        raise LefError(f"{name}: needs one prBoundary box on {LAYERS['prBoundary']}")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{name}: prBoundary does not start at the origin")
    if box.height() != template.HEIGHT or box.width() % template.SITE_WIDTH:
        raise LefError(f"{name}: prBoundary {box.width()} by {box.height()} nm is not whole sites")
    pins = read_pins(layout, cell, (*inputs, *outputs, *SUPPLIES))
    kind = next((value for prefix, value in CLASSES.items() if name.startswith(prefix)), "CORE")
    if kind == "CORE ANTENNACELL":
        check_diode(layout, cell, name, pins)

    lines = [f"# written by cells/lef.py from the layout of {name}; do not edit",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", f"  CLASS {kind} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;", "  SYMMETRY X Y ;", f"  SITE {template.SITE} ;"]
    for pin, region in pins.items():
        lines += [f"  PIN {pin}"]
        if pin in SUPPLIES:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLIES[pin]} ;", "    SHAPE ABUTMENT ;"]
        else:
            gate, diffusion = antenna(layout, cell, region)
            lines += [f"    DIRECTION {'INPUT' if pin in inputs else 'OUTPUT'} ;", "    USE SIGNAL ;"]
            if gate:
                lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate:.4f} LAYER Metal1 ;"]
            if diffusion:
                lines += [f"    ANTENNADIFFAREA {diffusion:.4f} LAYER Metal1 ;"]
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {um(x0)} {um(y0)} {um(x1)} {um(y1)} ;" for x0, y0, x1, y1 in rects(region)]
        lines += ["    END", f"  END {pin}"]
    obstruction = shapes(layout, cell, "Metal1") - shapes(layout, cell, "Metal1.pin")
    if not obstruction.is_empty():
        lines += ["  OBS", "    LAYER Metal1 ;"]
        lines += [f"      RECT {um(x0)} {um(y0)} {um(x1)} {um(y1)} ;" for x0, y0, x1, y1 in rects(obstruction)]
        lines += ["  END"]
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def site():
    return "\n".join([
        "# written by cells/lef.py from cells/template.py; do not edit",
        "VERSION 5.8 ;", "",
        f"SITE {template.SITE}", "  CLASS CORE ;", "  SYMMETRY Y ;",
        f"  SIZE {um(template.SITE_WIDTH)} BY {um(template.HEIGHT)} ;", f"END {template.SITE}", "",
        "END LIBRARY", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a LEF abstract of each drawn cell and the site")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/lef")
    parser.add_argument("cells", nargs="*", default=CELLS)
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{template.SITE}.lef").write_text(site())
    try:
        for name in arguments.cells:
            module = generator(name)
            text = write(Path(arguments.gds) / f"{name}.gds", name, module.INPUTS, tuple(module.FUNCTION))
            (out / f"{name}.lef").write_text(text)
    except LefError as error:
        print(f"lef: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
