from dataclasses import dataclass, field

import gdstk

from cells import template
from cells.rules import nm

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Recog.diode": (99, 31),
    "prBoundary": (189, 4),
}

CONTACT = nm("Cnt.a")
CONTACT_PITCH = nm("Cnt.a") + nm("Cnt.b")
GATE = template.GATE_LENGTH
# gate pitches with and without a contact between the gates
CONTACTED_PITCH = GATE + 2 * nm("Cnt.f") + nm("Cnt.a")
STACKED_PITCH = GATE + nm("Gat.b1")
# half the Metal1 under a Via1 across its narrow side and along its endcaps
VIA_REACH = nm("V1.a") // 2 + nm("V1.c")
VIA_END_REACH = nm("V1.a") // 2 + nm("V1.c1")
# signal Metal1 keeps half of M1.b and a step from a side edge
PIN_EDGE = nm("M1.b") // 2 + template.GRID
# diffusion columns of a strip, with and without contacts
DIFFUSION = ("contact", "diffusion")


@dataclass
class Cell:
    name: str
    width: int
    shapes: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)

    def rect(self, layer, x0, y0, x1, y1):
        assert x0 < x1 and y0 < y1, (self.name, layer, x0, y0, x1, y1)
        for value in (x0, y0, x1, y1):
            assert value % template.GRID == 0, (self.name, layer, value)
        self.shapes.setdefault(layer, []).append((x0, y0, x1, y1))

    def pin(self, name, rects):
        for rect in rects:
            self.rect("Metal1", *rect)
            self.rect("Metal1.pin", *rect)
        x0, y0, x1, y1 = rects[0]
        self.labels.append((name, ((x0 + x1) // 2, (y0 + y1) // 2)))


def outline(cell, psd=True, thick_oxide=True):
    """Rails, wells, implants and outline of the row template."""
    width, height = cell.width, template.HEIGHT
    half = template.RAIL_WIDTH // 2
    cell.pin("VSS", [(0, -half, width, half)])
    cell.pin("VDD", [(0, height - half, width, height + half)])
    cell.rect("NWell", -template.NWELL_SIDE, template.NWELL_BOTTOM, width + template.NWELL_SIDE, template.NWELL_TOP)
    if psd:
        cell.rect("pSD", -template.PSD_SIDE, template.NWELL_BOTTOM, width + template.PSD_SIDE, height)
    if thick_oxide:
        beyond = template.THICK_OXIDE_BEYOND
        cell.rect("ThickGateOx", -beyond, -beyond, width + beyond, height + beyond)
    cell.rect("prBoundary", 0, 0, width, height)


def filler(name, sites):
    """A cell of the given sites with the template's rails, wells and implants and no device."""
    cell = Cell(name, sites * template.SITE_WIDTH)
    outline(cell)
    return cell


def contact_column(cell, x, y0, y1):
    """As many contacts as fit between y0 and y1, centred on x; returns the span that they take."""
    count = (y1 - y0 + nm("Cnt.b")) // CONTACT_PITCH
    assert count >= 1, (cell.name, x, y0, y1)
    span = count * CONTACT_PITCH - nm("Cnt.b")
    bottom = snap((y0 + y1 - span) // 2)
    for k in range(count):
        y = bottom + k * CONTACT_PITCH
        cell.rect("Cont", x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
    return bottom, bottom + span


def substrate_tie(cell, x0, x1, psd_left, psd_right):
    """P+ Activ from x0 to x1 in the NMOS band, tied to the VSS rail, with its pSD from psd_left to psd_right."""
    low, endcap = template.CONTACT_LOW, nm("M1.c1")
    cell.rect("Activ", x0, template.TIE_PSD_BOTTOM + nm("pSD.c1"), x1, template.TIE_PSD_TOP - nm("pSD.c1"))
    cell.rect("pSD", psd_left, template.TIE_PSD_BOTTOM, psd_right, template.TIE_PSD_TOP)
    count = (x1 - x0 - 2 * nm("Cnt.c") + nm("Cnt.b")) // CONTACT_PITCH
    assert count >= 1, (cell.name, x0, x1)
    left = snap((x0 + x1 - count * CONTACT_PITCH + nm("Cnt.b")) // 2)
    for k in range(count):
        x = left + k * CONTACT_PITCH
        cell.rect("Cont", x, low, x + CONTACT, low + CONTACT)
    cell.pin("VSS", [(x0, -template.RAIL_WIDTH // 2, x1, low + CONTACT + endcap)])


def snap(value):
    return value - value % template.GRID


def snap_up(value):
    return -snap(-value)


def columns_across(columns):
    """The x centre of each column of a strip that starts at x = 0, and the strip's right end.

    columns is read left to right: "contact" for a contacted diffusion
    column, "diffusion" for an uncontacted one of the same width (which keeps
    the contacted gate pitch in a series stack), anything else names the gate
    net of a gate column.
    """
    x = 0
    centres = []
    previous = None
    for column in columns:
        if column in DIFFUSION:
            x += nm("Cnt.c") if previous is None else nm("Cnt.f")
            centres.append(x + CONTACT // 2)
            x += CONTACT
        else:
            if previous in DIFFUSION:
                x += nm("Cnt.f")
            elif previous is not None:
                x += nm("Gat.b1")
            centres.append(x + GATE // 2)
            x += GATE
        previous = column
    return centres, x + (nm("Cnt.c") if previous in DIFFUSION else 0)


def strip(cell, left, y0, y1, columns):
    """One diffusion strip from x = left between y0 and y1.

    Returns the x centre of each column, the y span of the contacts of each
    contact column (None for a gate column) and the strip's right end.
    """
    offsets, length = columns_across(columns)
    centres = [left + offset for offset in offsets]
    spans = []
    low, high = max(y0 + nm("Cnt.c"), template.CONTACT_LOW), min(y1 - nm("Cnt.c"), template.CONTACT_HIGH)
    for column, centre in zip(columns, centres):
        spans.append(contact_column(cell, centre, low, high) if column == "contact" else None)
    cell.rect("Activ", left, y0, left + length, y1)
    return centres, spans, left + length


def gate(cell, x, y0, y1):
    """A poly column of the gate length from y0 to y1, centred on x."""
    cell.rect("GatPoly", x - GATE // 2, y0, x + GATE // 2, y1)


def poly_contact(cell, x, y):
    cell.rect("Cont", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)


def input_pin(cell, name, gate, track, first):
    """A gate contact at x = gate on the Metal1 track y = track, and the pin
    along that track over the contact and the Metal2 tracks numbered first and first + 1."""
    left, right = template.metal2_tracks(cell.width)[first:first + 2]
    reach = CONTACT // 2 + nm("M1.c1")
    poly_contact(cell, gate, track)
    cell.pin(name, [(min(gate - reach, left - VIA_END_REACH), track - VIA_REACH,
                     max(gate + reach, right + VIA_END_REACH), track + VIA_REACH)])


def write_gds(cells, path):
    library = gdstk.Library("yq_hv", unit=1e-6, precision=1e-9)
    for cell in cells:
        top = library.new_cell(cell.name)
        for layer, rects in cell.shapes.items():
            number, datatype = LAYERS[layer]
            for x0, y0, x1, y1 in rects:
                top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
        number, texttype = LAYERS["Metal1.text"]
        for text, (x, y) in cell.labels:
            top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=texttype))
    library.write_gds(path)
