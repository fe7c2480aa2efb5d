from cells import draw, template
from cells.rules import nm

NAME = "yq_hv_nand2_1"
SITES = 5
FUNCTION = {"Y": "!(A*B)"}
INPUTS = ("A", "B")
# gate order A B in both rows, with Y at the A end of the NMOS stack
NMOS_ORDER = ("contact", "A", "diffusion", "B", "contact")
PMOS_ORDER = ("contact", "A", "contact", "B", "contact")
NMOS_WIDTH = 600
PMOS_WIDTH = 730


def build():
    cell = draw.Cell(NAME, SITES * template.SITE_WIDTH)
    draw.outline(cell)
    nmos_bottom, pmos_top = template.NMOS_TOP - NMOS_WIDTH, template.PMOS_BOTTOM + PMOS_WIDTH
    contact, endcap, half = draw.CONTACT // 2, nm("M1.c1"), template.RAIL_WIDTH // 2
    reach, end_reach = draw.VIA_REACH, draw.VIA_END_REACH

    # Y's column between the gates crosses the upper input track, where A
    # reaches the first two Metal2 tracks, so the strip starts 0.145 in to keep
    # M1.b from the end of A
    inset = template.nmos_inset(nmos_bottom)
    a_right = template.metal2_tracks(cell.width)[1] + end_reach
    (_, _, middle_offset, *_), _ = draw.columns_across(NMOS_ORDER)
    left = max(inset, a_right + nm("M1.b") + contact - middle_offset)
    (first, a, middle, b, last), nmos_spans, right = draw.strip(cell, left, nmos_bottom, template.NMOS_TOP, NMOS_ORDER)
    assert right + inset <= cell.width < right + inset + template.SITE_WIDTH
    _, pmos_spans, _ = draw.strip(cell, left, template.PMOS_BOTTOM, pmos_top, PMOS_ORDER)
    for gate in (a, b):
        draw.gate(cell, gate, nmos_bottom - nm("Gat.c"), pmos_top + nm("Gat.c"))

    cell.pin("VSS", [(last - contact, -half, last + contact, nmos_spans[-1][1] + endcap)])
    for x, span in ((first, pmos_spans[0]), (last, pmos_spans[-1])):
        cell.pin("VDD", [(x - contact, span[0] - endcap, x + contact, template.HEIGHT + half)])

    draw.input_pin(cell, "A", a, template.INPUT_TRACKS[1], 0)
    draw.input_pin(cell, "B", b, template.INPUT_TRACKS[1], 3)

    # The two PMOS share one drain between their gates, about half the drain
    # area of two outer drains, and Y runs down from it to a bar over A's NMOS
    # gate on the Metal1 track below the input tracks. That crosses one gate,
    # which no wiring of this order avoids, and no VDD strap.
    tracks = template.metal2_tracks(cell.width)
    track = template.INPUT_TRACKS[0] - template.METAL1_PITCH
    cell.pin("Y", [(first - contact, track - reach, max(middle + contact, tracks[2] + end_reach), track + reach),
                   (first - contact, nmos_spans[0][0] - endcap, first + contact, nmos_spans[0][1] + endcap),
                   (middle - contact, track - reach, middle + contact, pmos_spans[2][1] + endcap)])
    return cell
