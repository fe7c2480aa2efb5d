from cells import draw, template
from cells.rules import nm


def test_vertical_budget_adds_up_to_height():
    assert sum(template.BUDGET) == template.HEIGHT
    assert template.PMOS_TOP + template.TOP_SPAN == template.HEIGHT


def test_bands_keep_their_rules():
    assert template.NWELL_BOTTOM - template.NMOS_TOP >= nm("NW.d1")
    assert template.PMOS_BOTTOM - template.NWELL_BOTTOM >= nm("NW.c1")
    assert template.NWELL_TOP - template.PMOS_TOP >= nm("NW.c1")
    assert template.HEIGHT - template.PMOS_TOP >= nm("pSD.i1")
    assert template.PMOS_INSET + template.NWELL_SIDE >= nm("NW.c1")


def test_ratio_range_fits_the_stacks():
    # NOR3's three series PMOS at the top of the range, NAND4's PMOS halves at the bottom
    highest = 243 * template.LEAST_WIDTH // 100 // template.GRID * template.GRID
    assert 3 * highest <= template.PMOS_SPAN
    assert 3 * (highest + 2 * template.GRID) > template.PMOS_SPAN
    assert 200 * template.LEAST_WIDTH // 100 // 2 >= template.LEAST_WIDTH


def test_three_gate_cell_fits_seven_sites():
    cell = draw.Cell("probe", 7 * template.SITE_WIDTH)
    *_, right = draw.strip(cell, template.PMOS_INSET, template.PMOS_BOTTOM, template.PMOS_TOP,
                           ("contact", "A", "contact", "B", "contact", "C", "contact"))
    assert right + template.PMOS_INSET <= cell.width < right + template.PMOS_INSET + template.SITE_WIDTH


def test_contacted_pitch():
    assert draw.CONTACTED_PITCH == 830 and draw.STACKED_PITCH == 700


def test_tracks():
    tracks = template.metal1_tracks()
    assert len(tracks) == 12
    clear = [y for y in tracks if y - nm("M1.a") // 2 - template.RAIL_WIDTH // 2 >= nm("M1.b")
             and template.HEIGHT - template.RAIL_WIDTH // 2 - y - nm("M1.a") // 2 >= nm("M1.b")]
    assert len(clear) == 10
    assert template.metal2_tracks(4 * template.SITE_WIDTH) == [240, 720, 1200, 1680]
