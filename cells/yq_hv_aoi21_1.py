from cells import draw, template
from cells.rules import nm

NAME = "yq_hv_aoi21_1"
SITES = 7
FUNCTION = {"Y": "!((A1*A2)+B1)"}
INPUTS = ("A1", "A2", "B1")
# gate order A1 A2 B1 in both rows, on the trails VSS-A1-n1-A2-Y-B1-VSS and p1-A1-VDD-A2-p1-B1-Y
# n1 has no contact, and VDD takes its contacts apart from the strip, raised over the p1 bar
ORDER = ("contact", "A1", "diffusion", "A2", "contact", "B1", "contact")
SERIES_NMOS_WIDTH = 600
NMOS_WIDTH = 300
PMOS_WIDTH = 1460


def build():
    cell = draw.Cell(NAME, SITES * template.SITE_WIDTH)
    draw.outline(cell)
    series_bottom, nmos_bottom = template.NMOS_TOP - SERIES_NMOS_WIDTH, template.NMOS_TOP - NMOS_WIDTH
    pmos_top = template.PMOS_BOTTOM + PMOS_WIDTH
    contact, endcap, space, half = draw.CONTACT // 2, nm("M1.c1"), nm("M1.b"), template.RAIL_WIDTH // 2
    lower, upper = template.INPUT_TRACKS
    reach = draw.VIA_REACH

    # Y shares one NMOS drain between A2 and B1, and the strip steps from 0.60
    # to 0.30 under its contact, Act.c past A2's gate. The narrow end keeps only
    # the 0.105 inset, and the strip sits against the right edge, where each pin
    # reaches the two Metal2 tracks nearest its gate.
    _, length = draw.columns_across(ORDER)
    left = cell.width - template.nmos_inset(nmos_bottom) - length
    assert template.nmos_inset(series_bottom) <= left < template.nmos_inset(series_bottom) + template.SITE_WIDTH
    columns, nmos_spans, _ = draw.strip(cell, left, nmos_bottom, template.NMOS_TOP, ORDER)
    _, pmos_spans, _ = draw.strip(cell, left, template.PMOS_BOTTOM, pmos_top, ORDER)
    # NMOS and PMOS nets of the diffusion columns: VSS and p1, n1 and VDD, Y and p1, VSS and Y
    first, a1, middle, a2, shared, b1, last = columns
    cell.rect("Activ", left, series_bottom, a2 + draw.GATE // 2 + nm("Act.c"), template.NMOS_TOP)
    for gate, bottom in ((a1, series_bottom), (a2, series_bottom), (b1, nmos_bottom)):
        draw.gate(cell, gate, bottom - nm("Gat.c"), pmos_top + nm("Gat.c"))

    # p1's PMOS columns are joined by a bar between the upper input pins and the
    # PMOS contacts, and the VDD column's contacts sit above it
    bar_bottom = upper + reach + space
    bar_top = bar_bottom + nm("M1.a")
    middle_low, _ = draw.contact_column(cell, middle, bar_top + space + endcap,
                                        min(pmos_top - nm("Cnt.c"), template.CONTACT_HIGH))

    for x, span in ((first, nmos_spans[0]), (last, nmos_spans[-1])):
        cell.pin("VSS", [(x - contact, -half, x + contact, span[1] + endcap)])
    cell.pin("VDD", [(middle - contact, middle_low - endcap, middle + contact, template.HEIGHT + half)])

    # p1
    cell.rect("Metal1", first - contact, bar_bottom, shared + contact, bar_top)
    for x, span in ((first, pmos_spans[0]), (shared, pmos_spans[4])):
        cell.rect("Metal1", x - contact, bar_bottom, x + contact, span[1] + endcap)

    # A1 and B1 on the upper track, A2 on the lower one beside Y's bar
    draw.input_pin(cell, "A1", a1, upper, 1)
    draw.input_pin(cell, "A2", a2, lower, 2)
    draw.input_pin(cell, "B1", b1, upper, 4)

    # Y runs from its NMOS drain along the lower input track, across B1's gate
    # alone, over the last two Metal2 tracks and up the PMOS drain column
    right = max(last + contact, template.metal2_tracks(cell.width)[-1] + draw.VIA_END_REACH)
    cell.pin("Y", [(shared - contact, lower - reach, right, lower + reach),
                   (shared - contact, nmos_spans[4][0] - endcap, shared + contact, lower + reach),
                   (last - contact, lower - reach, last + contact, pmos_spans[-1][1] + endcap)])
    return cell
