from cells import draw, template
from cells.rules import nm

NAME = "yq_hv_tap_1"
SITES = template.TAP_SITES
FUNCTION = {}
INPUTS = ()
# the substrate tie's pSD keeps pSD.j1 from the NFET gates of the flipped row
# below and pSD.b from its own mirror image there
PSD_BOTTOM = max(nm("pSD.j1") - template.NMOS_BOTTOM, nm("pSD.b") // 2)
# TGO.a holds the substrate tie inside the thick oxide that overhangs the side
TIE_INSET = nm("TGO.a") - template.THICK_OXIDE_BEYOND
# pSD covers the PMOS band but for a hole around the NWell tie, and the strip
# beside the hole keeps pSD.a at a row end, where only the side overhang adds to it
HOLE_MARGIN = nm("pSD.d1")
HOLE_INSET = nm("pSD.a") - template.PSD_SIDE
NWELL_TIE_INSET = HOLE_INSET + HOLE_MARGIN


def build():
    cell = draw.Cell(NAME, SITES * template.SITE_WIDTH)
    draw.outline(cell, psd=False)
    half, endcap, contact = template.RAIL_WIDTH // 2, nm("M1.c1"), draw.CONTACT // 2
    middle, low = cell.width // 2, template.CONTACT_LOW

    # substrate tie
    x0, x1 = TIE_INSET, cell.width - TIE_INSET
    y1 = template.TIE_PSD_TOP - nm("pSD.c1")
    cell.rect("Activ", x0, PSD_BOTTOM + nm("pSD.c1"), x1, y1)
    # across the side edges, so that abutted taps share one pSD (pSD.b)
    cell.rect("pSD", -template.PSD_SIDE, PSD_BOTTOM, cell.width + template.PSD_SIDE, template.TIE_PSD_TOP)
    for x in (middle - draw.CONTACT_PITCH // 2, middle + draw.CONTACT_PITCH // 2):
        cell.rect("Cont", x - contact, low, x + contact, low + draw.CONTACT)
    cell.pin("VSS", [(x0, -half, x1, low + draw.CONTACT + endcap)])

    # NWell tie at the top of the PMOS row
    x0, x1 = NWELL_TIE_INSET, cell.width - NWELL_TIE_INSET
    y1 = template.PMOS_TOP
    y0 = y1 - 2 * draw.CONTACT - nm("Cnt.b") - 2 * nm("Cnt.c")
    cell.rect("Activ", x0, y0, x1, y1)
    bottom, _ = draw.contact_column(cell, middle, y0 + nm("Cnt.c"), y1 - nm("Cnt.c"))
    cell.pin("VDD", [(middle - contact, bottom - endcap, middle + contact, template.HEIGHT + half)])

    # pSD over the PMOS band with its hole
    side, width, height = template.PSD_SIDE, cell.width, template.HEIGHT
    hole = (x0 - HOLE_MARGIN, y0 - HOLE_MARGIN, x1 + HOLE_MARGIN, y1 + HOLE_MARGIN)
    cell.rect("pSD", -side, template.NWELL_BOTTOM, width + side, hole[1])
    cell.rect("pSD", -side, hole[1], hole[0], height)
    cell.rect("pSD", hole[2], hole[1], width + side, height)
    cell.rect("pSD", hole[0], hole[3], hole[2], height)
    return cell
