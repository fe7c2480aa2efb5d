import pytest

from cells import draw, template
from cells.rules import nm


def test_vertical_budget_adds_up_to_height():
    assert sum(template.BUDGET) == template.HEIGHT == 4620
    assert template.PMOS_TOP + template.TOP_SPAN == template.HEIGHT
    assert (template.NMOS_TOP, template.PMOS_BOTTOM, template.PMOS_TOP) == (1170, 2410, 4210)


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
    # r = 1.95 on 10 nm: NAND4's PMOS halves of 0.295 fall under the least width
    (590, False),
    # r = 2.05 on 10 nm: NOR3's stack of 1.83 overfills the 1.80 row
    (610, False),
    # off the 10 nm grid, on either side
    (595, False),
    (605, False),
])
def test_ratio_range(width, allowed):
    assert template.pmos_width_allowed(width) is allowed


def test_only_two_point_zero_fits_the_row():
    widths = range(template.LEAST_WIDTH, template.PMOS_SPAN, template.GRID)
    assert [width for width in widths if template.pmos_width_allowed(width)] == [2 * template.LEAST_WIDTH]


def test_wide_nmos_keeps_clear_of_the_tap_psd():
    reference_bottom = template.NMOS_TOP - template.LEAST_WIDTH
    assert template.nmos_inset(reference_bottom) == template.ACTIV_INSET
    # the lowest bottom that keeps pSD.d above the tap's pSD, and one step below it
    assert template.nmos_inset(template.TIE_PSD_TOP + nm("pSD.d")) == template.ACTIV_INSET
    assert template.nmos_inset(template.TIE_PSD_TOP + nm("pSD.d") - template.GRID) == template.WIDE_NMOS_INSET == 255


def test_three_gate_cell_fits_seven_sites():
    cell = draw.Cell("probe", 7 * template.SITE_WIDTH)
    inset = template.WIDE_NMOS_INSET
    *_, right = draw.strip(cell, inset, template.NMOS_BOTTOM, template.NMOS_TOP,
                           ("contact", "A", "contact", "B", "contact", "C", "contact"))
    assert right + inset <= cell.width < right + inset + template.SITE_WIDTH


def test_contacted_pitch():
    assert draw.CONTACTED_PITCH == 830 and draw.STACKED_PITCH == 700


def test_tracks():
    tracks = template.metal1_tracks()
    assert len(tracks) == 11
    clear = [y for y in tracks if y - nm("M1.a") // 2 - template.RAIL_WIDTH // 2 >= nm("M1.b")
             and template.HEIGHT - template.RAIL_WIDTH // 2 - y - nm("M1.a") // 2 >= nm("M1.b")]
    assert len(clear) == 9
    assert template.metal2_tracks(3 * template.SITE_WIDTH) == [240, 720, 1200]
