from cells import draw, template
from cells.rules import nm

NAME = "yq_hv_inv_1"
SITES = 3
FUNCTION = {"Y": "!A"}
INPUTS = ("A",)
# gate order A in both rows
ORDER = ("contact", "A", "contact")
NMOS_WIDTH = 300
PMOS_WIDTH = 730
# A and its gate contact on the upper input track
INPUT_TRACK = template.INPUT_TRACKS[1]


def build():
    cell = draw.Cell(NAME, SITES * template.SITE_WIDTH)
    draw.outline(cell)
    nmos_bottom, pmos_top = template.NMOS_TOP - NMOS_WIDTH, template.PMOS_BOTTOM + PMOS_WIDTH
    contact, endcap, half = draw.CONTACT // 2, nm("M1.c1"), template.RAIL_WIDTH // 2

    # A reaches the first two Metal2 tracks and Y the second and third, so the
    # drain column keeps M1.b from the end of A's bar
    second = template.metal2_tracks(cell.width)[1]
    a_right = second + draw.VIA_END_REACH
    (_, _, drain_offset), _ = draw.columns_across(ORDER)
    left = max(template.nmos_inset(nmos_bottom), a_right + nm("M1.b") + contact - drain_offset)
    (source, gate, drain), (nmos_source, _, nmos_drain), _ = draw.strip(cell, left, nmos_bottom, template.NMOS_TOP, ORDER)
    _, (pmos_source, _, pmos_drain), _ = draw.strip(cell, left, template.PMOS_BOTTOM, pmos_top, ORDER)
    draw.gate(cell, gate, nmos_bottom - nm("Gat.c"), pmos_top + nm("Gat.c"))
    draw.poly_contact(cell, gate, INPUT_TRACK)
    # Y's bar runs on the first Metal1 track above the PMOS finger, where it
    # crosses no gate. A finger that fills the row leaves only the lower input track.
    reach = draw.VIA_REACH
    rail = template.HEIGHT - half - nm("M1.b")
    above = [y for y in template.metal1_tracks() if y - reach >= pmos_top and y + reach <= rail]
    output_track = above[0] if above else template.INPUT_TRACKS[0]

    cell.pin("VSS", [(source - contact, -half, source + contact, nmos_source[1] + endcap)])
    cell.pin("VDD", [(source - contact, pmos_source[0] - endcap, source + contact, template.HEIGHT + half)])

    cell.pin("A", [(draw.PIN_EDGE, INPUT_TRACK - reach, max(a_right, gate + contact + endcap), INPUT_TRACK + reach)])
    column_top = max(pmos_drain[1] + endcap, output_track + reach)
    cell.pin("Y", [(drain - contact, nmos_drain[0] - endcap, drain + contact, column_top),
                   (second - draw.VIA_END_REACH, output_track - reach, cell.width - draw.PIN_EDGE, output_track + reach)])
    return cell
