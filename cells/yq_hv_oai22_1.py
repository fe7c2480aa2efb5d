from cells import draw, template
from cells.rules import nm

NAME = "yq_hv_oai22_1"
SITES = 9
FUNCTION = {"Y": "!((A1+A2)*(B1+B2))"}
INPUTS = ("A1", "A2", "B1", "B2")
# gate order A1 A2 B2 B1 in both rows, on the trails VDD-A1-p1-A2-Y-B2-p2-B1-VDD and n-A1-Y-A2-n-B2-VSS-B1-n
# Y's and VSS's NMOS columns take their contacts apart from the strip, at the top and the foot of the finger
NMOS_ORDER = ("contact", "A1", "diffusion", "A2", "contact", "B2", "diffusion", "B1", "contact")
PMOS_ORDER = ("contact", "A1", "diffusion", "A2", "contact", "B2", "diffusion", "B1", "contact")
NMOS_WIDTH = 600
PMOS_WIDTH = 1460


def build():
    cell = draw.Cell(NAME, SITES * template.SITE_WIDTH)
    draw.outline(cell)
    nmos_bottom, pmos_top = template.NMOS_TOP - NMOS_WIDTH, template.PMOS_BOTTOM + PMOS_WIDTH
    contact, endcap, space, half = draw.CONTACT // 2, nm("M1.c1"), nm("M1.b"), template.RAIL_WIDTH // 2
    lower, upper = template.INPUT_TRACKS
    reach, end_reach = draw.VIA_REACH, draw.VIA_END_REACH

    # The outer columns and the centre column hold the inner net n in the NMOS
    # row, joined in Metal1, and VDD, Y, VDD in the PMOS row. Y's NMOS drain is
    # the second column and VSS the fourth. Y's drain column crosses the
    # upper input track, where A1 reaches the first two Metal2 tracks, so the
    # strip starts 0.145 in to keep M1.b from the end of A1. Then the 3.62 strip
    # and the 0.105 inset at its right end take 3.87, which eight sites do not hold.
    inset = template.nmos_inset(nmos_bottom)
    a1_right = template.metal2_tracks(cell.width)[1] + end_reach
    (_, _, drain_offset, *_), _ = draw.columns_across(NMOS_ORDER)
    left = max(inset, a1_right + space + contact - drain_offset)
    columns, nmos_spans, right = draw.strip(cell, left, nmos_bottom, template.NMOS_TOP, NMOS_ORDER)
    assert right + inset <= cell.width < right + inset + template.SITE_WIDTH
    _, pmos_spans, _ = draw.strip(cell, left, template.PMOS_BOTTOM, pmos_top, PMOS_ORDER)
    outer_left, a1, drain, a2, centre, b2, source, b1, outer_right = columns
    for gate in (a1, a2, b2, b1):
        draw.gate(cell, gate, nmos_bottom - nm("Gat.c"), pmos_top + nm("Gat.c"))

    # n passes under Y's NMOS contact, raised to the top of its finger. A bar
    # under a centred contact would lie within M1.e of the rail along its run.
    drain_top = template.NMOS_TOP - nm("Cnt.c")
    drain_bottom, _ = draw.contact_column(cell, drain, drain_top - draw.CONTACT, drain_top)

    # The VSS contact's Metal1 encloses it at the sides and ends flush with its
    # top, so that n's bar passes over it and still keeps M1.b below the lower
    # input pins. An end-enclosed contact leaves that bar 5 nm short.
    source_bottom = nmos_bottom + nm("Cnt.c")
    _, source_top = draw.contact_column(cell, source, source_bottom, source_bottom + draw.CONTACT)
    cell.pin("VSS", [(source - contact - endcap, -half, source + contact + endcap, source_top)])
    for x, span in ((outer_left, pmos_spans[0]), (outer_right, pmos_spans[-1])):
        cell.pin("VDD", [(x - contact, span[0] - endcap, x + contact, template.HEIGHT + half)])

    # n's bars under Y's drain contact and over the VSS contact
    low_top = drain_bottom - endcap - space
    low_bottom = low_top - nm("M1.a")
    assert low_bottom - half >= nm("M1.e")
    high_bottom = source_top + space
    high_top = high_bottom + nm("M1.a")
    assert high_top + space <= lower - reach
    cell.rect("Metal1", outer_left - contact, low_bottom, outer_left + contact, nmos_spans[0][1] + endcap)
    cell.rect("Metal1", outer_left - contact, low_bottom, centre + contact, low_top)
    cell.rect("Metal1", centre - contact, low_bottom, centre + contact, high_top)
    cell.rect("Metal1", centre - contact, high_bottom, outer_right + contact, high_top)
    cell.rect("Metal1", outer_right - contact, nmos_spans[-1][0] - endcap, outer_right + contact, high_top)

    # Y's drain column crosses both input tracks with A1 to its left. A2's pin
    # overlaps B2's and takes the lower track, which keeps it off Y's bar, and
    # the rest take the upper one, away from n's bar.
    draw.input_pin(cell, "A1", a1, upper, 0)
    draw.input_pin(cell, "A2", a2, lower, 3)
    draw.input_pin(cell, "B2", b2, upper, 4)
    draw.input_pin(cell, "B1", b1, upper, 7)

    # Y rises from its NMOS drain to a bar on the Metal1 track above the upper
    # input track, which crosses A2's gate to the PMOS drain and reaches the
    # third and fourth Metal2 tracks
    tracks = template.metal2_tracks(cell.width)
    track = upper + template.METAL1_PITCH
    assert tracks[3] + end_reach <= centre + contact
    cell.pin("Y", [(drain - contact, drain_bottom - endcap, drain + contact, track + reach),
                   (min(tracks[2] - end_reach, drain - contact), track - reach, centre + contact, track + reach),
                   (centre - contact, track - reach, centre + contact, pmos_spans[4][1] + endcap)])
    return cell
