from cells import draw, template
from cells.rules import nm

NAME = "yq_hv_nand3_1"
SITES = 7
FUNCTION = {"Y": "!(A*B*C)"}
INPUTS = ("A", "B", "C")
# gate order A B C in both rows, with Y at the C end of the NMOS stack
NMOS_ORDER = ("contact", "A", "diffusion", "B", "diffusion", "C", "contact")
# the inner VDD column takes its contacts apart from the strip, raised over Y's bar
PMOS_ORDER = ("contact", "A", "contact", "B", "diffusion", "C", "contact")
NMOS_WIDTH = 900
PMOS_WIDTH = 730


def build():
    cell = draw.Cell(NAME, SITES * template.SITE_WIDTH)
    draw.outline(cell)
    nmos_bottom, pmos_top = template.NMOS_TOP - NMOS_WIDTH, template.PMOS_BOTTOM + PMOS_WIDTH
    contact, endcap, space, half = draw.CONTACT // 2, nm("M1.c1"), nm("M1.b"), template.RAIL_WIDTH // 2
    lower, upper = template.INPUT_TRACKS
    reach, end_reach = draw.VIA_REACH, draw.VIA_END_REACH

    inset = template.nmos_inset(nmos_bottom)
    (source, a, inner_drain, b, inner_source, c, output), nmos_spans, right = draw.strip(
        cell, inset, nmos_bottom, template.NMOS_TOP, NMOS_ORDER)
    assert right + inset <= cell.width < right + inset + template.SITE_WIDTH
    _, pmos_spans, _ = draw.strip(cell, inset, template.PMOS_BOTTOM, pmos_top, PMOS_ORDER)
    for gate in (a, b, c):
        draw.gate(cell, gate, nmos_bottom - nm("Gat.c"), pmos_top + nm("Gat.c"))

    # Y's PMOS drains are the second and the last diffusion column, joined by a bar
    # between the input pins and the PMOS contacts under the inner VDD column,
    # whose contacts rise clear of the bar and still number two. A finger drawn
    # higher in its row instead lengthens every gate and adds capacitance to
    # each input and to Y, for no fewer sites.
    bar_bottom = upper + reach + space
    bar_top = bar_bottom + nm("M1.a")
    inner_low, _ = draw.contact_column(cell, inner_source, bar_top + space + endcap,
                                       min(pmos_top - nm("Cnt.c"), template.CONTACT_HIGH))

    cell.pin("VSS", [(source - contact, -half, source + contact, nmos_spans[0][1] + endcap)])
    cell.pin("VDD", [(source - contact, pmos_spans[0][0] - endcap, source + contact, template.HEIGHT + half)])
    cell.pin("VDD", [(inner_source - contact, inner_low - endcap, inner_source + contact, template.HEIGHT + half)])

    # A and C on the lower track, B on the upper one below Y's bar
    draw.input_pin(cell, "A", a, lower, 0)
    draw.input_pin(cell, "B", b, upper, 2)
    draw.input_pin(cell, "C", c, lower, 3)

    # Y reaches the last two Metal2 tracks on the Metal1 track above the upper input track
    tracks = template.metal2_tracks(cell.width)
    track = upper + template.METAL1_PITCH
    cell.pin("Y", [(output - contact, nmos_spans[-1][0] - endcap, output + contact, pmos_spans[-1][1] + endcap),
                   (inner_drain - contact, bar_bottom, output + contact, bar_top),
                   (inner_drain - contact, bar_bottom, inner_drain + contact, pmos_spans[2][1] + endcap),
                   (tracks[-2] - end_reach, track - reach, tracks[-1] + end_reach, track + reach)])
    return cell
