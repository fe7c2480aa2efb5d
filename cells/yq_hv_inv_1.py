from cells import draw, template
from cells.rules import nm

NAME = "yq_hv_inv_1"
SITES = 4
FUNCTION = {"Y": "!A"}
INPUTS = ("A",)
# gate order A in both rows
ORDER = ("contact", "A", "contact")
NMOS_WIDTH = 300
PMOS_WIDTH = 600
# the input and the output reach across on the middle band's Metal1 track at y = 2.31
PIN_TRACK = template.metal1_tracks()[5]


def build():
    cell = draw.Cell(NAME, SITES * template.SITE_WIDTH)
    draw.outline(cell)
    left = template.PMOS_INSET
    nmos_bottom = max(template.NMOS_BOTTOM, template.CONTACT_LOW - nm("Cnt.c"))
    pmos_top = template.PMOS_TOP
    (source, gate, drain), (nmos_source, _, nmos_drain), _ = draw.strip(cell, left, nmos_bottom, nmos_bottom + NMOS_WIDTH, ORDER)
    _, (pmos_source, _, pmos_drain), _ = draw.strip(cell, left, pmos_top - PMOS_WIDTH, pmos_top, ORDER)
    draw.gate(cell, gate, nmos_bottom - nm("Gat.c"), pmos_top + nm("Gat.c"))
    draw.poly_contact(cell, gate, PIN_TRACK)

    half, endcap, contact = template.RAIL_WIDTH // 2, nm("M1.c1"), draw.CONTACT // 2
    cell.pin("VSS", [(source - contact, -half, source + contact, nmos_source[1] + endcap)])
    cell.pin("VDD", [(source - contact, pmos_source[0] - endcap, source + contact, template.HEIGHT + half)])

    pin_low, pin_high = PIN_TRACK - contact - endcap, PIN_TRACK + contact + endcap
    edge = draw.PIN_EDGE
    cell.pin("A", [(edge, pin_low, gate + contact, pin_high)])
    track = max(x for x in template.metal2_tracks(cell.width) if x < drain)
    column = (min(drain - contact - endcap, track - draw.VIA_REACH), drain + contact + endcap)
    cell.pin("Y", [(column[0], nmos_drain[0], column[1], pmos_drain[1]),
                   (column[0], pin_low, cell.width - edge, pin_high)])
    return cell
