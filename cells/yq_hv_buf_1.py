from cells import draw, template
from cells.rules import nm

NAME = "yq_hv_buf_1"
# the strip is 1.96 um long and keeps half of Act.b from each side edge, 2.17 um
# in all, which four sites (1.92 um) do not hold
SITES = 5
FUNCTION = {"X": "A"}
INPUTS = ("A",)
# gate order A, inner in both rows
ORDER = ("contact", "A", "contact", "inner", "contact")
# both stages are the reference inverter, so X drives as yq_hv_inv_1 does. The first
# stage's NMOS is already the least width, and equal stages keep the inner node's edges balanced.
NMOS_WIDTH = 300
PMOS_WIDTH = 730
# A on the upper input track and the inner net's gate contact on the lower
INPUT_TRACK = template.INPUT_TRACKS[1]
INNER_TRACK = template.INPUT_TRACKS[0]


def build():
    cell = draw.Cell(NAME, SITES * template.SITE_WIDTH)
    draw.outline(cell)
    nmos_bottom, pmos_top = template.NMOS_TOP - NMOS_WIDTH, template.PMOS_BOTTOM + PMOS_WIDTH
    contact, endcap, half, reach = draw.CONTACT // 2, nm("M1.c1"), template.RAIL_WIDTH // 2, draw.VIA_REACH

    # A reaches the second and third Metal2 tracks and X the last two. The inner
    # drain column runs up across A's track, so it keeps M1.b from the start of A.
    tracks = template.metal2_tracks(cell.width)
    a_left, a_right = tracks[1] - draw.VIA_END_REACH, tracks[2] + draw.VIA_END_REACH
    (inner_offset, *_), length = draw.columns_across(ORDER)
    left = a_left - nm("M1.b") - contact - inner_offset
    inset = template.nmos_inset(nmos_bottom)
    assert inset <= left and left + length + inset <= cell.width, (NAME, left, length)
    columns, nmos_spans, _ = draw.strip(cell, left, nmos_bottom, template.NMOS_TOP, ORDER)
    _, pmos_spans, _ = draw.strip(cell, left, template.PMOS_BOTTOM, pmos_top, ORDER)
    inner_drain, a_gate, source, inner_gate, drain = columns
    nmos_inner, _, nmos_source, _, nmos_drain = nmos_spans
    pmos_inner, _, pmos_source, _, pmos_drain = pmos_spans
    for x in (a_gate, inner_gate):
        draw.gate(cell, x, nmos_bottom - nm("Gat.c"), pmos_top + nm("Gat.c"))
    draw.poly_contact(cell, a_gate, INPUT_TRACK)
    draw.poly_contact(cell, inner_gate, INNER_TRACK)
    # X's bar runs on the first Metal1 track above the PMOS finger, where it crosses no gate
    output_track = next(y for y in template.metal1_tracks() if y - reach >= pmos_top)

    cell.pin("VSS", [(source - contact, -half, source + contact, nmos_source[1] + endcap)])
    cell.pin("VDD", [(source - contact, pmos_source[0] - endcap, source + contact, template.HEIGHT + half)])

    # inner net
    cell.rect("Metal1", inner_drain - contact, nmos_inner[0] - endcap, inner_drain + contact, pmos_inner[1] + endcap)
    cell.rect("Metal1", inner_drain - contact, INNER_TRACK - reach, inner_gate + contact + endcap, INNER_TRACK + reach)

    cell.pin("A", [(a_left, INPUT_TRACK - reach, max(a_right, a_gate + contact + endcap), INPUT_TRACK + reach)])
    column_top = max(pmos_drain[1] + endcap, output_track + reach)
    cell.pin("X", [(drain - contact, nmos_drain[0] - endcap, drain + contact, column_top),
                   (tracks[-2] - draw.VIA_END_REACH, output_track - reach, cell.width - draw.PIN_EDGE, output_track + reach)])
    return cell
