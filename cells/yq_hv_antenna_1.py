import math

from cells import draw, template
from cells.rules import nm, nm2

NAME = "yq_hv_antenna_1"
FUNCTION = {}
INPUTS = ("A",)
# Magic recognises the N+ antenna diode only outside ThickGateOx, so the diode
# sits in a hole of the oxide. The oxide left around the hole keeps TGO.f at an
# open row end and at the core's edge, where only the cell's own 0.165 overhang
# adds to it, and the hole keeps TGO.e across
RING = nm("TGO.f") - template.THICK_OXIDE_BEYOND
# The substrate tie of one contact lies in the oxide right of the hole, which
# is wider there so that TGO.a holds the tie. The tie ends below the hole, and
# its corner keeps TGO.a from the hole's corner along the diagonal, which the
# kit's deck, measuring by projection, does not check. The tie's pSD, which no
# neighbour's tie merges with, is long enough to keep pSD.k.
TIE_REACH = template.TIE_INSET + nm("Cnt.a") + 2 * nm("Cnt.c")
TIE_BELOW = RING - (template.TIE_PSD_TOP - nm("pSD.c1"))
TIE_RING = max(RING, TIE_REACH + draw.snap_up(math.ceil(math.sqrt(max(nm("TGO.a") ** 2 - TIE_BELOW ** 2, 0)))))
TIE_PSD_REACH = max(TIE_REACH + nm("pSD.c1"), template.TIE_PSD_INSET + draw.snap_up(
    -(-nm2("pSD.k") // (template.TIE_PSD_TOP - template.TIE_PSD_BOTTOM))))
SITES = -(-(RING + nm("TGO.e") + TIE_RING) // template.SITE_WIDTH)


def build():
    cell = draw.Cell(NAME, SITES * template.SITE_WIDTH)
    draw.outline(cell, thick_oxide=False)
    contact, endcap = draw.CONTACT // 2, nm("M1.c1")

    # the diode keeps TGO.b inside the hole and NW.d below the NWell
    top = template.NWELL_BOTTOM - nm("NW.d")
    x0, y0, x1 = RING + nm("TGO.b"), RING + nm("TGO.b"), cell.width - TIE_RING - nm("TGO.b")
    cell.rect("Activ", x0, y0, x1, top)
    cell.rect("Recog.diode", x0, y0, x1, top)
    middle = draw.snap((x0 + x1) // 2)
    low, _ = draw.contact_column(cell, middle, y0 + nm("Cnt.c"), top - nm("Cnt.c"))

    # thick oxide around the hole
    beyond, width, height = template.THICK_OXIDE_BEYOND, cell.width, template.HEIGHT
    hole_top = top + nm("TGO.b")
    cell.rect("ThickGateOx", -beyond, -beyond, RING, height + beyond)
    cell.rect("ThickGateOx", width - TIE_RING, -beyond, width + beyond, height + beyond)
    cell.rect("ThickGateOx", RING, -beyond, width - TIE_RING, RING)
    cell.rect("ThickGateOx", RING, hole_top, width - TIE_RING, height + beyond)

    # the substrate tie gives the diode's anode to VSS in the cell
    draw.substrate_tie(cell, width - TIE_REACH, width - template.TIE_INSET,
                       width - TIE_PSD_REACH, width - template.TIE_PSD_INSET)

    # A on the lower input track over the Metal2 track above the contact and
    # the one to its left, and down over the contact
    track = template.INPUT_TRACKS[0]
    tracks = template.metal2_tracks(width)
    over = min(tracks, key=lambda x: abs(x - middle))
    left = tracks[tracks.index(over) - 1] - draw.VIA_END_REACH
    right = max(over + draw.VIA_END_REACH, middle + contact + endcap)
    cell.pin("A", [(left, low, right, track + draw.VIA_REACH)])
    return cell
