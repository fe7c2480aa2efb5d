from typing import NamedTuple

from cells import draw, template
from cells.rules import nm

NAME = "yq_hv_tiehi_1"
SITES = 3
FUNCTION = {"L_HI": "1"}
INPUTS = ()
# a tie drives a constant, so both devices take the least width
NMOS_WIDTH = template.LEAST_WIDTH
PMOS_WIDTH = template.LEAST_WIDTH
# drain on the left of the NMOS strip and on the right of the PMOS strip
NMOS_ORDER = ("contact", "nmos_gate", "contact")
PMOS_ORDER = ("contact", "pmos_gate", "contact")
# a gate contact in its least poly pad
PAD = draw.CONTACT + 2 * nm("Cnt.d")


class Devices(NamedTuple):
    nmos_drain: int
    pmos_drain: int
    nmos_contact: int
    nmos_drain_span: tuple
    pmos_drain_span: tuple


def devices(cell, left):
    """The NMOS and the PMOS of a tie cell from x = left, each gate held through the other device.

    The NMOS gate contact sits on the lower input track in a pad at the right
    of its gate, and the PMOS gate runs down and left to a contact on the upper
    track straight above the NMOS drain. The two gates' poly would be 0.12 um
    apart between the tracks, so the pads keep Gat.b apart across.
    """
    lower, upper = template.INPUT_TRACKS
    half = PAD // 2
    nmos_bottom, pmos_top = template.NMOS_TOP - NMOS_WIDTH, template.PMOS_BOTTOM + PMOS_WIDTH
    (nmos_drain, nmos_gate, nmos_source), (nmos_drain_span, _, nmos_source_span), nmos_right = draw.strip(
        cell, left, nmos_bottom, template.NMOS_TOP, NMOS_ORDER)
    (pmos_source, pmos_gate, pmos_drain), (pmos_source_span, _, pmos_drain_span), pmos_right = draw.strip(
        cell, left, template.PMOS_BOTTOM, pmos_top, PMOS_ORDER)
    assert max(nmos_right, pmos_right) <= cell.width - template.ACTIV_INSET, (cell.name, left)

    # NMOS gate and its pad, flush with the gate's right edge
    draw.gate(cell, nmos_gate, nmos_bottom - nm("Gat.c"), template.NMOS_TOP + nm("Gat.c"))
    nmos_contact = nmos_gate + draw.GATE // 2 - half
    cell.rect("GatPoly", nmos_contact - half, template.NMOS_TOP, nmos_contact + half, lower + half)
    draw.poly_contact(cell, nmos_contact, lower)

    # PMOS gate, its arm Gat.b above the NMOS pad, and its pad over the NMOS drain
    pmos_contact = nmos_drain
    assert nmos_contact - pmos_contact >= PAD + nm("Gat.b"), (cell.name, left)
    assert pmos_contact - half >= nm("Gat.b") // 2, (cell.name, left)
    arm = lower + half + nm("Gat.b")
    draw.gate(cell, pmos_gate, arm, pmos_top + nm("Gat.c"))
    cell.rect("GatPoly", pmos_contact - half, arm, pmos_gate - draw.GATE // 2, upper + half)
    cell.rect("GatPoly", pmos_contact - half, upper - half, pmos_contact + half, upper + half)
    draw.poly_contact(cell, pmos_contact, upper)

    # source straps to the rails
    contact, endcap, rail = draw.CONTACT // 2, nm("M1.c1"), template.RAIL_WIDTH // 2
    cell.pin("VSS", [(nmos_source - contact, -rail, nmos_source + contact, nmos_source_span[1] + endcap)])
    cell.pin("VDD", [(pmos_source - contact, pmos_source_span[0] - endcap, pmos_source + contact, template.HEIGHT + rail)])
    return Devices(nmos_drain, pmos_drain, nmos_contact, nmos_drain_span, pmos_drain_span)


def build():
    cell = draw.Cell(NAME, SITES * template.SITE_WIDTH)
    draw.outline(cell)
    lower, upper = template.INPUT_TRACKS
    contact, endcap, reach = draw.CONTACT // 2, nm("M1.c1"), draw.VIA_REACH
    left = template.nmos_inset(template.NMOS_TOP - NMOS_WIDTH)
    tie = devices(cell, left)

    # the inner net runs straight up from the NMOS drain to the PMOS gate contact
    x = tie.nmos_drain
    cell.rect("Metal1", x - contact, tie.nmos_drain_span[0] - endcap, x + contact, upper + contact + endcap)

    # L_HI runs down from the PMOS drain to the lower track, over the NMOS gate
    # contact and the last two Metal2 tracks, and keeps M1.b from the inner net
    tracks = template.metal2_tracks(cell.width)
    bar_left = tracks[-2] - draw.VIA_END_REACH
    assert bar_left - (x + contact) >= nm("M1.b"), (NAME, left)
    assert bar_left <= tie.nmos_contact - contact - endcap, (NAME, left)
    x = tie.pmos_drain
    cell.pin("L_HI", [(bar_left, lower - reach, cell.width - draw.PIN_EDGE, lower + reach),
                      (x - contact, lower - reach, x + contact, tie.pmos_drain_span[1] + endcap)])
    return cell
