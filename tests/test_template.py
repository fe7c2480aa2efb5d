import math

import pytest

from cells import draw, template, yq_hv_antenna_1, yq_hv_nand2_1, yq_hv_tap_1
from cells.rules import nm, nm2


def test_vertical_budget_adds_up_to_height():
    assert sum(template.BUDGET) == template.HEIGHT == 5040
    assert template.PMOS_TOP + template.TOP_SPAN == template.HEIGHT
    assert (template.NMOS_TOP, template.PMOS_BOTTOM, template.PMOS_TOP) == (1170, 2410, 4610)


def test_bands_keep_their_rules():
    assert template.NWELL_BOTTOM - template.NMOS_TOP >= nm("NW.d1")
    assert template.PMOS_BOTTOM - template.NWELL_BOTTOM >= nm("NW.c1")
    assert template.NWELL_TOP - template.PMOS_TOP >= nm("NW.c1")
    assert template.HEIGHT - template.PMOS_TOP >= nm("pSD.i1")


def test_side_overhangs_let_activ_start_half_a_space_inside():
    assert template.ACTIV_INSET == 105
    assert template.ACTIV_INSET + template.NWELL_SIDE == nm("NW.c1")
    assert template.ACTIV_INSET + template.PSD_SIDE == nm("pSD.c")
    assert template.ACTIV_INSET + template.THICK_OXIDE_BEYOND == nm("TGO.a")
    assert (template.NWELL_SIDE, template.PSD_SIDE, template.THICK_OXIDE_BEYOND) == (515, 75, 165)


def test_gate_contact_window_holds_two_tracks():
    assert (template.GATE_CONTACT_LOW, template.GATE_CONTACT_HIGH) == (1390, 2190)
    assert template.INPUT_TRACKS == (1470, 1890)
    # a contact on the next track out either way comes within Cnt.e of a row
    half = nm("Cnt.a") // 2
    below = max(y for y in template.metal1_tracks() if y < template.INPUT_TRACKS[0])
    above = min(y for y in template.metal1_tracks() if y > template.INPUT_TRACKS[-1])
    assert below - half - template.NMOS_TOP < nm("Cnt.e")
    assert template.PMOS_BOTTOM - (above + half) < nm("Cnt.e")
    for y in template.INPUT_TRACKS:
        assert y - half - template.NMOS_TOP >= nm("Cnt.e") and template.PMOS_BOTTOM - (y + half) >= nm("Cnt.e")


@pytest.mark.parametrize("width, allowed", [
    (600, True),
    (730, True),
    # r = 1.97 on 10 nm: NAND4's PMOS halves of 0.295 fall under the least width
    (590, False),
    # r = 2.47 on 10 nm: NOR3's stack of 2.22 overfills the 2.20 row
    (740, False),
    # off the 10 nm grid, on either side
    (595, False),
    (725, False),
    (735, False),
])
def test_ratio_range(width, allowed):
    assert template.pmos_width_allowed(width) is allowed


def test_ratios_from_two_to_two_point_four_three_fit_the_row():
    widths = range(template.LEAST_WIDTH, template.PMOS_SPAN, template.GRID)
    assert [width for width in widths if template.pmos_width_allowed(width)] == list(range(600, 731, 10))


def test_substrate_tie_stays_inside_the_cell():
    # abutted ties keep pSD.b between their pSD
    assert 2 * template.TIE_PSD_INSET == nm("pSD.b")
    assert template.TIE_INSET - template.TIE_PSD_INSET == nm("pSD.c1")
    assert template.TIE_INSET + template.THICK_OXIDE_BEYOND >= nm("TGO.a")
    # a neighbour's NMOS at the Activ inset keeps pSD.d from the tie's pSD and Act.b from its Activ
    assert template.TIE_PSD_INSET + template.ACTIV_INSET >= nm("pSD.d")
    assert template.TIE_INSET + template.ACTIV_INSET >= nm("Act.b")
    assert (template.TIE_PSD_INSET, template.TIE_INSET) == (155, 185)


@pytest.mark.parametrize("bottom", [
    template.NMOS_TOP - template.LEAST_WIDTH,
    # the lowest bottom that keeps pSD.d above the tie's pSD, and one step below it
    template.TIE_PSD_TOP + nm("pSD.d"),
    template.TIE_PSD_TOP + nm("pSD.d") - template.GRID,
    template.NMOS_BOTTOM,
])
def test_every_nmos_keeps_the_activ_inset(bottom):
    assert template.nmos_inset(bottom) == template.ACTIV_INSET == 105


def test_tap_tie_psd_from_the_template():
    cell = yq_hv_tap_1.build()
    tie = [rect for rect in cell.shapes["pSD"] if rect[1] < template.NWELL_BOTTOM]
    inset = template.TIE_PSD_INSET
    assert tie == [(inset, template.TIE_PSD_BOTTOM, cell.width - inset, template.TIE_PSD_TOP)]


def test_antenna_tie_psd_keeps_its_area():
    cell = yq_hv_antenna_1.build()
    (x0, y0, x1, y1), = [rect for rect in cell.shapes["pSD"] if rect[1] < template.NWELL_BOTTOM]
    assert x1 == cell.width - template.TIE_PSD_INSET
    assert (x1 - x0) * (y1 - y0) >= nm2("pSD.k") > (x1 - x0 - template.GRID) * (y1 - y0)


def test_antenna_tie_keeps_its_oxide_from_the_hole_corner():
    # the tie's upper corner keeps TGO.a from the hole's lower corner, and one step closer would not
    across = yq_hv_antenna_1.TIE_RING - yq_hv_antenna_1.TIE_REACH
    below = yq_hv_antenna_1.TIE_BELOW
    assert math.hypot(across, below) >= nm("TGO.a") > math.hypot(across - template.GRID, below)
    assert (across, below) == (265, 65)


@pytest.mark.parametrize("columns, sites", [
    # NAND2's strip with a contact between its PMOS gates
    (("contact", "A", "contact", "B", "contact"), 5),
    (("contact", "A", "contact", "B", "contact", "C", "contact"), 7),
])
def test_strip_with_the_activ_inset_fits(columns, sites):
    cell = draw.Cell("probe", sites * template.SITE_WIDTH)
    inset = template.nmos_inset(template.NMOS_BOTTOM)
    *_, right = draw.strip(cell, inset, template.NMOS_BOTTOM, template.NMOS_TOP, columns)
    assert right + inset <= cell.width < right + inset + template.SITE_WIDTH


def test_nand2_takes_five_sites():
    cell = yq_hv_nand2_1.build()
    assert cell.width == 5 * template.SITE_WIDTH
    assert min(rect[0] for rect in cell.shapes["Activ"]) >= template.ACTIV_INSET
    assert max(rect[2] for rect in cell.shapes["Activ"]) <= cell.width - template.ACTIV_INSET


def test_contacted_pitch():
    assert draw.CONTACTED_PITCH == 830 and draw.STACKED_PITCH == 700


def test_tracks():
    tracks = template.metal1_tracks()
    assert len(tracks) == 12
    clear = [y for y in tracks if y - nm("M1.a") // 2 - template.RAIL_WIDTH // 2 >= nm("M1.b")
             and template.HEIGHT - template.RAIL_WIDTH // 2 - y - nm("M1.a") // 2 >= nm("M1.b")]
    assert len(clear) == 10
    assert template.metal2_tracks(3 * template.SITE_WIDTH) == [240, 720, 1200]


def test_uncontacted_column_keeps_the_contacted_pitch():
    stacked, _ = draw.columns_across(("contact", "A", "diffusion", "B", "contact"))
    parallel, length = draw.columns_across(("contact", "A", "contact", "B", "contact"))
    assert stacked == parallel and stacked[3] - stacked[1] == draw.CONTACTED_PITCH
    assert draw.columns_across(("contact", "A", "B", "contact"))[1] == length - draw.CONTACTED_PITCH + draw.STACKED_PITCH


def test_input_pin_takes_a_via_on_two_metal2_tracks():
    cell = draw.Cell("probe", 5 * template.SITE_WIDTH)
    draw.input_pin(cell, "A", 1900, template.INPUT_TRACKS[0], 1)
    (x0, y0, x1, y1), = cell.shapes["Metal1.pin"]
    left, right = template.metal2_tracks(cell.width)[1:3]
    assert (y0, y1) == (template.INPUT_TRACKS[0] - draw.VIA_REACH, template.INPUT_TRACKS[0] + draw.VIA_REACH)
    assert x0 == left - draw.VIA_END_REACH and x1 == 1900 + draw.CONTACT // 2 + nm("M1.c1") > right
    assert cell.shapes["Cont"] == [(1820, 1390, 1980, 1550)]
