from cells import draw, template
from cells.rules import nm

NAME = "yq_hv_nand4_1"
# the strip of nine contacted columns is 6.94 um long, 7.15 um with the 0.105 um
# inset on both sides
SITES = 15
FUNCTION = {"Y": "!(A*B*C*D)"}
INPUTS = ("A", "B", "C", "D")
# gate order A B C D D C B A in both rows, on the trails VSS-A-n1-B-n2-C-n3-D-Y-D-n6-C-n5-B-n4-A-VSS
# and VDD-A-Y-B-VDD-C-Y-D-VDD-D-Y-C-VDD-B-Y-A-VDD
NMOS_ORDER = ("contact", "A", "diffusion", "B", "diffusion", "C", "diffusion", "D", "contact",
              "D", "diffusion", "C", "diffusion", "B", "diffusion", "A", "contact")
PMOS_ORDER = ("contact", "A", "contact", "B", "contact", "C", "contact", "D", "contact",
              "D", "contact", "C", "contact", "B", "contact", "A", "contact")
NMOS_WIDTH = 600
PMOS_WIDTH = 365


def build():
    cell = draw.Cell(NAME, SITES * template.SITE_WIDTH)
    draw.outline(cell)
    nmos_bottom, pmos_top = template.NMOS_TOP - NMOS_WIDTH, template.PMOS_BOTTOM + PMOS_WIDTH
    contact, endcap, space, half = draw.CONTACT // 2, nm("M1.c1"), nm("M1.b"), template.RAIL_WIDTH // 2
    lower, upper = template.INPUT_TRACKS
    reach, end_reach = draw.VIA_REACH, draw.VIA_END_REACH
    gate_reach = contact + endcap

    inset = template.nmos_inset(nmos_bottom)
    columns, nmos_spans, right = draw.strip(cell, inset, nmos_bottom, template.NMOS_TOP, NMOS_ORDER)
    assert right + inset <= cell.width < right + inset + template.SITE_WIDTH
    _, pmos_spans, _ = draw.strip(cell, inset, template.PMOS_BOTTOM, pmos_top, PMOS_ORDER)
    diffusion = columns[0::2]
    gates = dict(zip(("A", "B", "C", "D"), zip(columns[1:8:2], columns[15:8:-2])))
    centre = diffusion[4]
    pmos_spans = pmos_spans[0::2]

    # The PMOS columns are VDD, Y, VDD, Y and so on, with VDD at both ends and
    # in the centre over Y's NMOS drain. Y's four PMOS drains drop to a bar on
    # the upper input track, which Y's NMOS drain reaches straight up the
    # centre column. VDD's inner columns rise to a bar above the PMOS strip,
    # whose end columns rise on to the rail.
    y_bottom, y_top = upper - reach, upper + reach
    assert y_top + space <= pmos_spans[1][0] - endcap
    vdd_bottom = pmos_spans[1][1] + endcap + space
    vdd_top = vdd_bottom + nm("M1.a")
    cell.pin("Y", [(centre - contact, nmos_spans[8][0] - endcap, centre + contact, y_top),
                   (diffusion[1] - contact, y_bottom, diffusion[7] + contact, y_top)]
             + [(x - contact, y_bottom, x + contact, span[1] + endcap)
                for x, span in zip(diffusion[1::2], pmos_spans[1::2])])
    for x in (diffusion[0], diffusion[8]):
        cell.pin("VDD", [(x - contact, pmos_spans[0][0] - endcap, x + contact, template.HEIGHT + half)])
    cell.pin("VDD", [(diffusion[0] - contact, vdd_bottom, diffusion[8] + contact, vdd_top)]
             + [(x - contact, span[0] - endcap, x + contact, vdd_bottom)
                for x, span in zip(diffusion[2:8:2], pmos_spans[2:8:2])])
    for x, span in ((diffusion[0], nmos_spans[0]), (diffusion[8], nmos_spans[16])):
        cell.pin("VSS", [(x - contact, -half, x + contact, span[1] + endcap)])

    # A, B and C each join their two gates on a Metal1 track above the VDD bar,
    # the outer pair on the higher track, and their gates rise to those tracks
    above = [y for y in template.metal1_tracks()
             if y - reach >= vdd_top + space and y + reach + space <= template.HEIGHT - half]
    assert len(above) >= 3
    for name, track in zip(("C", "B", "A"), above):
        left, right = gates[name]
        for x in (left, right):
            draw.gate(cell, x, nmos_bottom - nm("Gat.c"), track + contact + nm("Cnt.d"))
            draw.poly_contact(cell, x, track)
        cell.pin(name, [(left - gate_reach, track - reach, right + gate_reach, track + reach)])
    assert gates["A"][0] - gate_reach - (diffusion[0] + contact) >= space

    # D's two gates lie on either side of Y's column and join in poly under
    # it. The contact takes the lower input track left of that column.
    left, right = gates["D"]
    for x in (left, right):
        draw.gate(cell, x, nmos_bottom - nm("Gat.c"), pmos_top + nm("Gat.c"))
    pad = contact + nm("Cnt.d")
    cell.rect("GatPoly", left, lower - pad, right, lower + pad)
    tracks = template.metal2_tracks(cell.width)
    first = max(index for index in range(len(tracks) - 1) if tracks[index + 1] + end_reach <= left + gate_reach)
    draw.input_pin(cell, "D", left, lower, first)
    assert centre - contact - (left + gate_reach) >= space
    return cell
