from cells import draw, template
from cells.rules import nm

NAME = "yq_hv_aoi22_1"
SITES = 8
FUNCTION = {"Y": "!((A1*A2)+(B1*B2))"}
INPUTS = ("A1", "A2", "B1", "B2")
# gate order A1 A2 B2 B1 in both rows, on the trails VSS-A1-n1-A2-Y-B2-n2-B1-VSS and p1-A1-VDD-A2-p1-B2-Y-B1-p1
# n1 and n2 have no contact, and VDD takes its contacts apart from the strip, raised over p1's lower bar
NMOS_ORDER = ("contact", "A1", "diffusion", "A2", "contact", "B2", "diffusion", "B1", "contact")
PMOS_ORDER = ("contact", "A1", "diffusion", "A2", "contact", "B2", "contact", "B1", "contact")
NMOS_WIDTH = 600
PMOS_WIDTH = 1460


def build():
    cell = draw.Cell(NAME, SITES * template.SITE_WIDTH)
    draw.outline(cell)
    nmos_bottom, pmos_top = template.NMOS_TOP - NMOS_WIDTH, template.PMOS_BOTTOM + PMOS_WIDTH
    contact, endcap, space, half = draw.CONTACT // 2, nm("M1.c1"), nm("M1.b"), template.RAIL_WIDTH // 2
    lower, upper = template.INPUT_TRACKS
    reach, end_reach = draw.VIA_REACH, draw.VIA_END_REACH
    tracks = template.metal2_tracks(cell.width)

    # the 3.62 strip with the 0.105 inset on both sides takes 3.83, which eight sites hold
    inset = template.nmos_inset(nmos_bottom)
    columns, nmos_spans, right = draw.strip(cell, inset, nmos_bottom, template.NMOS_TOP, NMOS_ORDER)
    assert right + inset <= cell.width < right + inset + template.SITE_WIDTH
    _, pmos_spans, _ = draw.strip(cell, inset, template.PMOS_BOTTOM, pmos_top, PMOS_ORDER)
    # NMOS and PMOS nets of the diffusion columns: VSS and p1, n1 and VDD, Y and p1, n2 and Y, VSS and p1
    first, a1, middle, a2, centre, b2, output, b1, last = columns
    for gate in (a1, a2, b2, b1):
        draw.gate(cell, gate, nmos_bottom - nm("Gat.c"), pmos_top + nm("Gat.c"))

    # p1's first two columns join on a bar between the upper input pins and the
    # PMOS contacts, under the VDD column's raised contacts, and its last two on
    # a bar above the PMOS strip, over Y's column
    low_bottom = upper + reach + space
    low_top = low_bottom + nm("M1.a")
    high_bottom = pmos_spans[6][1] + endcap + space
    high_top = high_bottom + nm("M1.a")
    assert high_top + nm("M1.e") <= template.HEIGHT - half
    middle_low, _ = draw.contact_column(cell, middle, low_top + space + endcap,
                                        min(pmos_top - nm("Cnt.c"), template.CONTACT_HIGH))
    cell.rect("Metal1", first - contact, low_bottom, centre + contact, low_top)
    cell.rect("Metal1", first - contact, low_bottom, first + contact, pmos_spans[0][1] + endcap)
    cell.rect("Metal1", centre - contact, low_bottom, centre + contact, high_top)
    cell.rect("Metal1", centre - contact, high_bottom, last + contact, high_top)
    cell.rect("Metal1", last - contact, pmos_spans[-1][0] - endcap, last + contact, high_top)

    for x, span in ((first, nmos_spans[0]), (last, nmos_spans[-1])):
        cell.pin("VSS", [(x - contact, -half, x + contact, span[1] + endcap)])
    cell.pin("VDD", [(middle - contact, middle_low - endcap, middle + contact, template.HEIGHT + half)])

    # Y runs from its NMOS drain along the lower input track, over the fifth and
    # sixth Metal2 tracks, and climbs to its PMOS drain on a riser that keeps
    # M1.b from B1's pin, which reaches back over the seventh track on the upper
    # one. That leaves the riser 0.03 left of Y's column. B2's gate contact sits
    # Cnt.d inside the left edge of its gate, so that B2's pin over the fourth
    # and fifth tracks keeps M1.b from the riser, which a centred contact would
    # leave 0.155 wide, under M1.a. Y's column reaches down to the height of
    # p1's lower bar, so that the step from the riser keeps M1.a across its corners.
    riser_right = min(output + contact, tracks[6] - end_reach - space)
    riser_left = riser_right - nm("M1.a")
    b2_contact = b2 - draw.GATE // 2 + nm("Cnt.d") + contact
    assert b2_contact + contact + endcap + space <= riser_left
    assert tracks[5] + end_reach <= riser_right
    cell.pin("Y", [(centre - contact, lower - reach, riser_right, lower + reach),
                   (centre - contact, nmos_spans[4][0] - endcap, centre + contact, lower + reach),
                   (riser_left, lower - reach, riser_right, pmos_spans[6][0] - endcap),
                   (output - contact, low_bottom, output + contact, pmos_spans[6][1] + endcap)])

    # A2 on the lower track left of Y, the others on the upper track
    draw.input_pin(cell, "A1", a1, upper, 0)
    draw.input_pin(cell, "A2", a2, lower, 1)
    draw.input_pin(cell, "B2", b2_contact, upper, 3)
    draw.input_pin(cell, "B1", b1, upper, 6)
    return cell
