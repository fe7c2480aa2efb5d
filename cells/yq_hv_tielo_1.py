from cells import draw, template
from cells.rules import nm
from cells.yq_hv_tiehi_1 import NMOS_WIDTH, PMOS_ORDER, devices

NAME = "yq_hv_tielo_1"
SITES = 3
FUNCTION = {"L_LO": "0"}
INPUTS = ()


def build():
    cell = draw.Cell(NAME, SITES * template.SITE_WIDTH)
    draw.outline(cell)
    lower, upper = template.INPUT_TRACKS
    contact, endcap, reach = draw.CONTACT // 2, nm("M1.c1"), draw.VIA_REACH

    # L_LO runs along the upper track over the first two Metal2 tracks, and the
    # PMOS drain's column keeps M1.b from its end
    bar_right = template.metal2_tracks(cell.width)[1] + draw.VIA_END_REACH
    (*_, drain_offset), _ = draw.columns_across(PMOS_ORDER)
    left = max(template.nmos_inset(template.NMOS_TOP - NMOS_WIDTH), bar_right + nm("M1.b") + contact - drain_offset)
    # the tie-high's devices, both of the least width, with the nets of their drains swapped
    tie = devices(cell, left)
    assert tie.pmos_drain - contact - bar_right >= nm("M1.b"), (NAME, left)

    x = tie.nmos_drain
    cell.pin("L_LO", [(draw.PIN_EDGE, upper - reach, bar_right, upper + reach),
                      (x - contact, tie.nmos_drain_span[0] - endcap, x + contact, upper + reach)])

    # the inner net runs down from the PMOS drain to the NMOS gate contact on the lower track
    x = tie.pmos_drain
    cell.rect("Metal1", tie.nmos_contact - contact - endcap, lower - reach, x + contact, lower + reach)
    cell.rect("Metal1", x - contact, lower - reach, x + contact, tie.pmos_drain_span[1] + endcap)
    return cell
