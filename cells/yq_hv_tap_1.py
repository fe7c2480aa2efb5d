from cells import draw, template
from cells.rules import nm

NAME = "yq_hv_tap_1"
SITES = template.TAP_SITES
FUNCTION = {}
INPUTS = ()
# pSD covers the PMOS band but for a hole around the NWell tie, and the strip
# beside the hole keeps pSD.a at a row end, where only the side overhang adds to it
HOLE_MARGIN = nm("pSD.d1")
HOLE_INSET = nm("pSD.a") - template.PSD_SIDE
NWELL_TIE_INSET = HOLE_INSET + HOLE_MARGIN


def build():
    cell = draw.Cell(NAME, SITES * template.SITE_WIDTH)
    draw.outline(cell, psd=False)
    half, endcap, contact = template.RAIL_WIDTH // 2, nm("M1.c1"), draw.CONTACT // 2
    middle = cell.width // 2

    # substrate tie, its pSD inside the side edges
    inset, side = template.TIE_PSD_INSET, template.PSD_SIDE
    draw.substrate_tie(cell, template.TIE_INSET, cell.width - template.TIE_INSET, inset, cell.width - inset)

    # NWell tie at the top of the PMOS row
    x0, x1 = NWELL_TIE_INSET, cell.width - NWELL_TIE_INSET
    y1 = template.PMOS_TOP
    y0 = y1 - 2 * draw.CONTACT - nm("Cnt.b") - 2 * nm("Cnt.c")
    cell.rect("Activ", x0, y0, x1, y1)
    bottom, _ = draw.contact_column(cell, middle, y0 + nm("Cnt.c"), y1 - nm("Cnt.c"))
    cell.pin("VDD", [(middle - contact, bottom - endcap, middle + contact, template.HEIGHT + half)])

    # pSD over the PMOS band with its hole
    width, height = cell.width, template.HEIGHT
    hole = (x0 - HOLE_MARGIN, y0 - HOLE_MARGIN, x1 + HOLE_MARGIN, y1 + HOLE_MARGIN)
    cell.rect("pSD", -side, template.NWELL_BOTTOM, width + side, hole[1])
    cell.rect("pSD", -side, hole[1], hole[0], height)
    cell.rect("pSD", hole[2], hole[1], width + side, height)
    cell.rect("pSD", hole[0], hole[3], hole[2], height)
    return cell
