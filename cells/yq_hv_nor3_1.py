from cells import draw, template
from cells.rules import nm

NAME = "yq_hv_nor3_1"
# the strip is 2.79 um long and keeps the 0.105 inset from both sides, 3.00 um
# in all, which six sites (2.88 um) do not hold
SITES = 7
FUNCTION = {"Y": "!(A+B+C)"}
INPUTS = ("A", "B", "C")
# gate order A B C in both rows, on the trails VSS-A-Y-B-VSS-C-Y and VDD-A-p1-B-p2-C-Y
# p1 and p2 have no contact, so the PMOS stack keeps the pitch of the NMOS contacts between its gates
NMOS_ORDER = ("contact", "A", "contact", "B", "contact", "C", "contact")
PMOS_ORDER = ("contact", "A", "diffusion", "B", "diffusion", "C", "contact")
NMOS_WIDTH = 300
PMOS_WIDTH = 2190


def build():
    cell = draw.Cell(NAME, SITES * template.SITE_WIDTH)
    draw.outline(cell)
    nmos_bottom, pmos_top = template.NMOS_TOP - NMOS_WIDTH, template.PMOS_BOTTOM + PMOS_WIDTH
    contact, endcap, space, half = draw.CONTACT // 2, nm("M1.c1"), nm("M1.b"), template.RAIL_WIDTH // 2
    lower, upper = template.INPUT_TRACKS
    reach, end_reach = draw.VIA_REACH, draw.VIA_END_REACH
    tracks = template.metal2_tracks(cell.width)

    # Y's inner NMOS drain rises between A and B, so the strip starts 0.145 from
    # the left edge, where that column keeps M1.b from the end of A's pin over
    # the first two Metal2 tracks
    a_right = tracks[1] + end_reach
    (_, _, inner_offset, *_), length = draw.columns_across(NMOS_ORDER)
    inset = template.nmos_inset(nmos_bottom)
    left = max(inset, a_right + space + contact - inner_offset)
    assert left + length + inset <= cell.width < length + 2 * inset + template.SITE_WIDTH
    columns, nmos_spans, _ = draw.strip(cell, left, nmos_bottom, template.NMOS_TOP, NMOS_ORDER)
    _, pmos_spans, _ = draw.strip(cell, left, template.PMOS_BOTTOM, pmos_top, PMOS_ORDER)
    # NMOS and PMOS nets of the diffusion columns: VSS and VDD, Y and p1, VSS and p2, Y and Y
    source, a, inner, b, middle, c, output = columns
    for gate in (a, b, c):
        draw.gate(cell, gate, nmos_bottom - nm("Gat.c"), pmos_top + nm("Gat.c"))

    for x, span in ((source, nmos_spans[0]), (middle, nmos_spans[4])):
        cell.pin("VSS", [(x - contact, -half, x + contact, span[1] + endcap)])
    cell.pin("VDD", [(source - contact, pmos_spans[0][0] - endcap, source + contact, template.HEIGHT + half)])

    # A and B on the lower track on either side of Y's inner drain, C on the
    # upper one, and B and C each over the fourth and fifth Metal2 tracks
    draw.input_pin(cell, "A", a, lower, 0)
    draw.input_pin(cell, "B", b, lower, 3)
    draw.input_pin(cell, "C", c, upper, 3)

    # Y's bar runs on the Metal1 track above the upper input track, over the
    # PMOS stack's uncontacted columns, from the inner drain to the output column
    track = upper + template.METAL1_PITCH
    cell.pin("Y", [(inner - contact, track - reach, output + contact, track + reach),
                   (inner - contact, nmos_spans[2][0] - endcap, inner + contact, track + reach),
                   (output - contact, nmos_spans[-1][0] - endcap, output + contact, pmos_spans[-1][1] + endcap)])
    return cell
