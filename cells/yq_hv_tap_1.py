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


def build():
    cell = draw.Cell(NAME, SITES * template.SITE_WIDTH)
    draw.outline(cell, psd=False)
    half, endcap, contact = template.RAIL_WIDTH // 2, nm("M1.c1"), draw.CONTACT // 2

    # substrate tie
    x0, x1 = TIE_INSET, cell.width - TIE_INSET
    y0 = PSD_BOTTOM + nm("pSD.c1")
    y1 = template.CONTACT_LOW + draw.CONTACT + nm("Cnt.c")
    cell.rect("Activ", x0, y0, x1, y1)
    # across the side edges, so that abutted taps share one pSD (pSD.b)
    cell.rect("pSD", -template.PSD_SIDE, PSD_BOTTOM, cell.width + template.PSD_SIDE, y1 + nm("pSD.c1"))
    middle = cell.width // 2
    low = template.CONTACT_LOW
    for x in (middle - draw.CONTACT_PITCH // 2, middle + draw.CONTACT_PITCH // 2):
        cell.rect("Cont", x - contact, low, x + contact, low + draw.CONTACT)
    cell.pin("VSS", [(x0, -half, x1, low + draw.CONTACT + endcap)])

    # NWell tie
    x0, x1 = template.PMOS_INSET, cell.width - template.PMOS_INSET
    y1 = template.PMOS_TOP
    y0 = y1 - 2 * draw.CONTACT - nm("Cnt.b") - 2 * nm("Cnt.c")
    cell.rect("Activ", x0, y0, x1, y1)
    bottom, _ = draw.contact_column(cell, middle, y0 + nm("Cnt.c"), y1 - nm("Cnt.c"))
    cell.pin("VDD", [(middle - contact, bottom - endcap, middle + contact, template.HEIGHT + half)])
    return cell
