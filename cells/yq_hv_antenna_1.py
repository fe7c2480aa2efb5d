from cells import draw, template
from cells.rules import nm

NAME = "yq_hv_antenna_1"
FUNCTION = {}
INPUTS = ("A",)
# Magic recognises the N+ antenna diode only outside ThickGateOx, so the diode
# sits in a hole of the oxide. The oxide left around the hole keeps TGO.f at an
# open row end and at the core's edge, where only the cell's own 0.165 overhang
# adds to it, and the hole keeps TGO.e across
RING = nm("TGO.f") - template.THICK_OXIDE_BEYOND
SITES = -(-(2 * RING + nm("TGO.e")) // template.SITE_WIDTH)


def build():
    cell = draw.Cell(NAME, SITES * template.SITE_WIDTH)
    draw.outline(cell, thick_oxide=False)
    contact, endcap = draw.CONTACT // 2, nm("M1.c1")

    # the diode keeps TGO.b inside the hole and NW.d below the NWell
    top = template.NWELL_BOTTOM - nm("NW.d")
    x0, y0, x1 = RING + nm("TGO.b"), RING + nm("TGO.b"), cell.width - RING - nm("TGO.b")
    cell.rect("Activ", x0, y0, x1, top)
    cell.rect("Recog.diode", x0, y0, x1, top)
    middle = cell.width // 2
    low, _ = draw.contact_column(cell, middle, y0 + nm("Cnt.c"), top - nm("Cnt.c"))

    # thick oxide around the hole
    beyond, width, height = template.THICK_OXIDE_BEYOND, cell.width, template.HEIGHT
    hole_top = top + nm("TGO.b")
    cell.rect("ThickGateOx", -beyond, -beyond, RING, height + beyond)
    cell.rect("ThickGateOx", width - RING, -beyond, width + beyond, height + beyond)
    cell.rect("ThickGateOx", RING, -beyond, width - RING, RING)
    cell.rect("ThickGateOx", RING, hole_top, width - RING, height + beyond)

    # a substrate tie in the oxide left of the hole gives the diode's anode to VSS in the cell
    tie_right = RING - nm("TGO.a")
    draw.substrate_tie(cell, template.TIE_INSET, tie_right, -template.PSD_SIDE, tie_right + nm("pSD.c1"))

    # A on the lower input track over the Metal2 track above the contact and
    # the one to its left, and down over the contact
    track = template.INPUT_TRACKS[0]
    tracks = template.metal2_tracks(width)
    over = min(tracks, key=lambda x: abs(x - middle))
    left = tracks[tracks.index(over) - 1] - draw.VIA_END_REACH
    right = max(over + draw.VIA_END_REACH, middle + contact + endcap)
    cell.pin("A", [(left, low, right, track + draw.VIA_REACH)])
    return cell
