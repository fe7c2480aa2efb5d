import gdstk

HEIGHT = 5.04
NMOS = (0.6, 0.9)
PMOS = (2.8, 3.53)
SOURCE, GATE, DRAIN = 0.215, (0.43, 0.88), 1.095
LOWER, UPPER = 1.3, 2.5
# the output bar holds the Metal2 tracks at 1.20 and 1.68 and the Metal1 tracks at 1.47 and 1.89
BAR = (1.015, 1.35, 2.2, 1.99)
INPUT = (0.05, 1.75, 0.9, 2.1)
# a Via1 on the output bar and the Metal2 strap over it, for an output labelled on Metal2
VIA = (1.7, 1.67)
RAIL_STRAP = (-0.25, -0.09)


def box(cell, layer, x0, y0, x1, y1, datatype=0):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def contact(cell, x, y):
    box(cell, 6, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, 8, x - 0.08, y - 0.13, x + 0.08, y + 0.13)


def pin(cell, name, x0, y0, x1, y1, labelled=True):
    box(cell, 8, x0, y0, x1, y1)
    box(cell, 8, x0, y0, x1, y1, datatype=2)
    if labelled:
        cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=8, texttype=25))


def metal2_label(cell, name, joined):
    """A Metal2 strap over the output bar with the output's label, on a Via1 down to the bar when joined."""
    x, y = VIA
    if joined:
        box(cell, 19, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, 10, x - 0.1, y - 0.3, x + 0.1, y + 0.3)
    cell.add(gdstk.Label(name, (x, y), layer=10, texttype=25))


def gate_net(cell, net, x, y):
    """A poly contact at (x, y) joined to a rail or to an input pin."""
    contact(cell, x, y)
    # a rail is reached along the cell's left edge, clear of the other gate's strap
    if net == "VSS":
        box(cell, 8, RAIL_STRAP[0], y - 0.13, x + 0.08, y + 0.13)
        box(cell, 8, RAIL_STRAP[0], 0, RAIL_STRAP[1], y + 0.13)
    elif net == "VDD":
        box(cell, 8, RAIL_STRAP[0], y - 0.13, x + 0.08, y + 0.13)
        box(cell, 8, RAIL_STRAP[0], y - 0.13, RAIL_STRAP[1], HEIGHT)
    else:
        box(cell, 8, x - 0.08, min(y - 0.13, INPUT[1]), x + 0.08, max(y + 0.13, INPUT[3]))
        pin(cell, net, *INPUT)


def inverter(library, name, nmos_gate, pmos_gate, output, drains=("nmos", "pmos"), label="Metal1",
             rows=(NMOS, PMOS)):
    """An sg13_hv inverter-shaped cell with each gate on its own net and the output joined to the given drains.

    A drain left out of drains keeps a Metal1 cover over its contact that
    reaches nothing else. label puts the output's label on Metal1, on Metal2
    over a Via1 to the output bar ("Metal2"), or on Metal2 with no Via1
    ("Metal2 apart"). rows gives the bottom and top of the NMOS and the PMOS
    Activ, which set the two widths.
    """
    cell = library.new_cell(name)
    middle = (GATE[0] + GATE[1]) / 2
    nmos, pmos = rows
    for (bottom, top), rail, level in ((nmos, "VSS", 0.0), (pmos, "VDD", HEIGHT)):
        centre = (bottom + top) / 2
        box(cell, 1, 0.0, bottom, 1.31, top)
        contact(cell, SOURCE, centre)
        contact(cell, DRAIN, centre)
        box(cell, 8, SOURCE - 0.08, min(level, centre), SOURCE + 0.08, max(level, centre))
    if nmos_gate == pmos_gate:
        box(cell, 5, GATE[0], nmos[0] - 0.2, GATE[1], pmos[1] + 0.2)
        gate_net(cell, nmos_gate, middle, 1.9)
    else:
        box(cell, 5, GATE[0], nmos[0] - 0.2, GATE[1], LOWER + 0.15)
        box(cell, 5, GATE[0], UPPER - 0.15, GATE[1], pmos[1] + 0.2)
        gate_net(cell, nmos_gate, middle, LOWER)
        gate_net(cell, pmos_gate, middle, UPPER)
    pin(cell, output, *BAR, labelled=label == "Metal1")
    if label != "Metal1":
        metal2_label(cell, output, label == "Metal2")
    for row, (bottom, top) in (("nmos", nmos), ("pmos", pmos)):
        centre = (bottom + top) / 2
        if row in drains:
            box(cell, 8, DRAIN - 0.08, min(centre, BAR[1]), DRAIN + 0.08, max(centre, BAR[3]))
    pin(cell, "VSS", -0.1, -0.22, 2.3, 0.22)
    pin(cell, "VDD", -0.1, HEIGHT - 0.22, 2.3, HEIGHT + 0.22)
    box(cell, 31, -0.3, 2.4, 1.6, HEIGHT + 0.3)
    box(cell, 14, -0.3, 2.4, 1.6, HEIGHT + 0.3)
    box(cell, 44, -0.3, -0.3, 2.5, HEIGHT + 0.3)
    return cell
