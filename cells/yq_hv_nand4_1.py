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
# poly away from the devices takes the kit's least width, which cuts each input's
# capacitance to the substrate and to Y's bar where that crosses it
FIELD = nm("Gat.a")
# the space from C's join to B's and from B's to A's above the PMOS strip; of the
# spaces from 0.18 to 0.70 um tried on the extracted cell, 0.40 um between B and A
# gave A the least capacitance, trading A's longer risers against its coupling to B
JOIN_SPACES = {"B": nm("Gat.b"), "A": 400}


def pin_track(tracks, x, least):
    """The first of the two Metal2 tracks that give the shortest pin over a gate
    contact at x, among those whose pin starts at or right of least, and that pin's span."""
    reach = draw.CONTACT // 2 + nm("M1.c1")
    spans = {index: (min(x - reach, tracks[index] - draw.VIA_END_REACH),
                     max(x + reach, tracks[index + 1] + draw.VIA_END_REACH))
             for index in range(len(tracks) - 1)}
    first = min((index for index, span in spans.items() if span[0] >= least),
                key=lambda index: spans[index][1] - spans[index][0])
    return first, spans[first]


def build():
    cell = draw.Cell(NAME, SITES * template.SITE_WIDTH)
    draw.outline(cell)
    nmos_bottom, pmos_top = template.NMOS_TOP - NMOS_WIDTH, template.PMOS_BOTTOM + PMOS_WIDTH
    contact, endcap, space, half = draw.CONTACT // 2, nm("M1.c1"), nm("M1.b"), template.RAIL_WIDTH // 2
    lower, upper = template.INPUT_TRACKS
    reach, end_reach = draw.VIA_REACH, draw.VIA_END_REACH

    inset = template.nmos_inset(nmos_bottom)
    columns, nmos_spans, right = draw.strip(cell, inset, nmos_bottom, template.NMOS_TOP, NMOS_ORDER)
    assert right + inset <= cell.width < right + inset + template.SITE_WIDTH
    _, pmos_spans, _ = draw.strip(cell, inset, template.PMOS_BOTTOM, pmos_top, PMOS_ORDER)
    diffusion = columns[0::2]
    gates = dict(zip(INPUTS, zip(columns[1:8:2], columns[15:8:-2])))
    centre = diffusion[4]
    pmos_spans = pmos_spans[0::2]

    # Y's four PMOS drains drop to a bar at the top of the middle band, which Y's
    # NMOS drain reaches straight up the centre column, widened where the two meet
    # to take the upper input track for Y's Metal1 hit. Each VDD column rises to the
    # rail on its own, so nothing but poly runs along the cell above the PMOS strip.
    y_top = pmos_spans[0][0] - endcap - space
    y_bottom = y_top - 2 * reach
    cell.pin("Y", [(diffusion[1] - contact, y_bottom, diffusion[7] + contact, y_top),
                   (centre - contact, nmos_spans[8][0] - endcap, centre + contact, y_bottom),
                   (centre - end_reach, upper - nm("M1.a") // 2, centre + end_reach, y_bottom)]
             + [(x - contact, y_bottom, x + contact, span[1] + endcap)
                for x, span in zip(diffusion[1::2], pmos_spans[1::2])])
    for x, span in zip(diffusion[0::2], pmos_spans[0::2]):
        cell.pin("VDD", [(x - contact, span[0] - endcap, x + contact, template.HEIGHT + half)])
    for x, span in ((diffusion[0], nmos_spans[0]), (diffusion[8], nmos_spans[16])):
        cell.pin("VSS", [(x - contact, -half, x + contact, span[1] + endcap)])

    # Every input takes its gate contact and pin on the lower input track, A, B and C
    # on their left gates and D right of Y's column, each pin over its own gate alone.
    contacted = {"A": gates["A"][0], "B": gates["B"][0], "C": gates["C"][0], "D": gates["D"][1]}
    tracks = template.metal2_tracks(cell.width)
    firsts, pins, least = {}, {}, draw.PIN_EDGE
    for name in ("A", "B", "C"):
        firsts[name], pins[name] = pin_track(tracks, contacted[name], least)
        least = pins[name][1] + space
    firsts["D"], pins["D"] = pin_track(tracks, contacted["D"], centre + contact + space)
    assert pins["D"][1] + draw.PIN_EDGE <= cell.width
    for name in INPUTS:
        draw.input_pin(cell, name, contacted[name], lower, firsts[name])

    # Each gate is poly of the gate length over its devices and their endcaps, and
    # of the least width elsewhere. D's gates join just above the PMOS strip, and
    # C's, B's and A's in nested joins above D's, which the VDD columns cross.
    gate_half, field_half = draw.GATE // 2, FIELD // 2
    pad_top = lower + contact + nm("Cnt.d")
    joins = {"D": pmos_top + nm("Gat.d")}
    joins["C"] = joins["D"] + FIELD + nm("Gat.b")
    for name, previous in (("B", "C"), ("A", "B")):
        joins[name] = joins[previous] + FIELD + JOIN_SPACES[name]
    assert joins["D"] + FIELD >= pmos_top + nm("Gat.c")
    for name, (left, right) in gates.items():
        bottom, top = joins[name], joins[name] + FIELD
        endcap_top = top if name == "D" else pmos_top + nm("Gat.c")
        for x in (left, right):
            low = pad_top if x == contacted[name] else template.NMOS_TOP + nm("Gat.c")
            high = template.PMOS_BOTTOM - nm("Gat.c")
            cell.rect("GatPoly", x - gate_half, nmos_bottom - nm("Gat.c"), x + gate_half, low)
            cell.rect("GatPoly", x - field_half, low, x + field_half, high)
            cell.rect("GatPoly", x - gate_half, high, x + gate_half, endcap_top)
            if top > endcap_top:
                cell.rect("GatPoly", x - field_half, endcap_top, x + field_half, top)
        cell.rect("GatPoly", left - field_half, bottom, right + field_half, top)
        for other in INPUTS:
            if other != name:
                for x in gates[other]:
                    side = gate_half if x == contacted[other] else field_half
                    assert pins[name][1] < x - side or pins[name][0] > x + side, (name, other)
    return cell
