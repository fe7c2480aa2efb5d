from cells import draw, template
from cells.rules import nm

NAME = "yq_hv_oai21_1"
# the strip is 2.79 um long and keeps the 0.105 um inset from both sides, 3.00 um
# in all, which six sites (2.88 um) do not hold
SITES = 7
FUNCTION = {"Y": "!((A1+A2)*B1)"}
INPUTS = ("A1", "A2", "B1")
# gate order A1 A2 B1 in both rows, on the trails n1-A1-Y-A2-n1-B1-VSS and VDD-A1-p1-A2-Y-B1-VDD
# Y's NMOS column takes its contact at the top of the finger, and VDD's first PMOS column its contacts along the whole 1.46 um finger
NMOS_ORDER = ("contact", "A1", "diffusion", "A2", "contact", "B1", "contact")
PMOS_ORDER = ("diffusion", "A1", "diffusion", "A2", "contact", "B1", "contact")
NMOS_WIDTH = 600
SERIES_PMOS_WIDTH = 1460
PMOS_WIDTH = 730


def build():
    cell = draw.Cell(NAME, SITES * template.SITE_WIDTH)
    draw.outline(cell)
    nmos_bottom = template.NMOS_TOP - NMOS_WIDTH
    series_top, pmos_top = template.PMOS_BOTTOM + SERIES_PMOS_WIDTH, template.PMOS_BOTTOM + PMOS_WIDTH
    contact, endcap, space, half = draw.CONTACT // 2, nm("M1.c1"), nm("M1.b"), template.RAIL_WIDTH // 2
    lower, upper = template.INPUT_TRACKS
    reach = draw.VIA_REACH

    # Y's NMOS column rises between A1 and A2, so the strip starts 0.145 um from
    # the left edge, where that column keeps M1.b from the end of A1's pin over
    # the first two Metal2 tracks
    tracks = template.metal2_tracks(cell.width)
    (_, _, drain_offset, *_), length = draw.columns_across(NMOS_ORDER)
    left = tracks[1] + draw.VIA_END_REACH + space + contact - drain_offset
    assert template.nmos_inset(nmos_bottom) <= left and left + length + template.nmos_inset(nmos_bottom) <= cell.width
    columns, nmos_spans, _ = draw.strip(cell, left, nmos_bottom, template.NMOS_TOP, NMOS_ORDER)
    _, pmos_spans, _ = draw.strip(cell, left, template.PMOS_BOTTOM, pmos_top, PMOS_ORDER)
    # NMOS and PMOS nets of the diffusion columns: n1 and VDD, Y and p1, n1 and Y, VSS and VDD
    first, a1, drain, a2, shared, b1, last = columns

    # The PMOS strip steps from 1.46 to 0.73 under Y's contacts, Act.c past A2's gate
    cell.rect("Activ", left, pmos_top, a2 + draw.GATE // 2 + nm("Act.c"), series_top)
    for gate, top in ((a1, series_top), (a2, series_top), (b1, pmos_top)):
        draw.gate(cell, gate, nmos_bottom - nm("Gat.c"), top + nm("Gat.c"))
    first_low, _ = draw.contact_column(cell, first, template.PMOS_BOTTOM + nm("Cnt.c"), series_top - nm("Cnt.c"))

    # n1 passes under Y's NMOS contact, raised to the top of its finger
    drain_top = template.NMOS_TOP - nm("Cnt.c")
    drain_bottom, _ = draw.contact_column(cell, drain, drain_top - draw.CONTACT, drain_top)
    bar_top = drain_bottom - endcap - space
    bar_bottom = bar_top - nm("M1.a")
    assert bar_bottom - half >= nm("M1.e")
    cell.rect("Metal1", first - contact, bar_bottom, shared + contact, bar_top)
    for x, span in ((first, nmos_spans[0]), (shared, nmos_spans[4])):
        cell.rect("Metal1", x - contact, bar_bottom, x + contact, span[1] + endcap)

    cell.pin("VSS", [(last - contact, -half, last + contact, nmos_spans[-1][1] + endcap)])
    for x, low in ((first, first_low), (last, pmos_spans[-1][0])):
        cell.pin("VDD", [(x - contact, low - endcap, x + contact, template.HEIGHT + half)])

    # Y's bar lies on the Metal1 track above the upper input track, so only Y's
    # NMOS column crosses the input tracks. A1 keeps to its left, A2 takes the
    # lower track to its right, away from Y's bar, and B1 the upper track over
    # the last two Metal2 tracks, which keeps its pin from running beside A2's.
    # In signoff extract's netlist, B1 over the fifth and sixth tracks instead
    # gave 0.03 fF more wiring capacitance on A2 and 0.01 fF more on B1.
    draw.input_pin(cell, "A1", a1, upper, 0)
    draw.input_pin(cell, "A2", a2, lower, 3)
    draw.input_pin(cell, "B1", b1, upper, 5)
    assert tracks[-1] + draw.VIA_END_REACH + draw.PIN_EDGE <= cell.width

    track = upper + template.METAL1_PITCH
    cell.pin("Y", [(drain - contact, track - reach, shared + contact, track + reach),
                   (drain - contact, drain_bottom - endcap, drain + contact, track + reach),
                   (shared - contact, track - reach, shared + contact, pmos_spans[4][1] + endcap)])
    return cell
