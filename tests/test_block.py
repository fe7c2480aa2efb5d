from pathlib import Path

import pytest

from block import overlay, rows

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "block"
RESULTS = ROOT / "build" / "block" / "run" / "results" / "ihp-sg13g2" / "yokeqa_block" / "base"


def read(name):
    return rows.read((CASE / name).read_text())


def test_site_exactly_at_the_reach_passes():
    row, = read("one_tap_at_limit.txt")
    assert rows.farthest(row) == rows.REACH and rows.far_from_taps([row]) == []


def test_site_one_step_past_the_reach_fails():
    row, = read("one_tap_past_limit.txt")
    assert rows.far_from_taps([row]) == [("ROW_0", rows.REACH + 5)]


@pytest.mark.parametrize("name", ["two_taps.txt", "two_taps_reversed.txt"])
def test_each_site_takes_its_nearest_tap_in_either_order(name):
    # the worst site lies midway between the ties at 5.495 and 38.665 um, on the
    # site grid; either tap alone would leave a site 38.7 or 42.5 um away
    row, = read(name)
    assert row.taps == (4800, 38400)
    assert rows.farthest(row) == 21600 + 480 - 5495 == 16585


def test_row_without_a_tap_fails():
    with pytest.raises(rows.RowError, match="row ROW_1 has no tap"):
        rows.far_from_taps(read("no_tap.txt"))


def test_garbled_dump_fails():
    with pytest.raises(rows.RowError, match="line 2: garbled"):
        read("garbled.txt")


def test_empty_dump_fails():
    with pytest.raises(rows.RowError, match="no row"):
        rows.read("")


def test_filled_row_has_no_gap_whatever_the_order_of_instances():
    row, = read("filled.txt")
    assert rows.gaps(row) == []


def test_one_site_gap_is_found():
    row, = read("one_site_gap.txt")
    assert rows.gaps(row) == [(2400, 2880)]


@pytest.mark.parametrize("case, gap", [("two_site_gap.txt", (2400, 3360)), ("three_site_gap.txt", (2400, 3840))])
def test_gaps_of_two_and_three_sites_are_found(case, gap):
    row, = read(case)
    assert rows.gaps(row) == [gap]


def test_wide_fills_placed_widest_first_pass():
    row, = read("wide_fills.txt")
    assert rows.gaps(row) == [] and rows.loose_fills(row) == []


def test_fills_narrower_than_the_gap_allows_are_found():
    row, = read("narrow_fills.txt")
    # two fill_1 where one fill_2 fits, and six sites in four fills where a fill_4 and a fill_2 fit
    assert rows.loose_fills(row) == [(1440, 2400, 2, 1), (3360, 6240, 4, 2)]


@pytest.mark.parametrize("sites, least", [(1, 1), (3, 2), (7, 3), (8, 1), (15, 4), (16, 2)])
def test_least_fills_take_the_widest_first(sites, least):
    assert rows.least_fills(sites) == least


def test_a_stretch_that_no_fill_covers_fails():
    with pytest.raises(rows.RowError, match="last 1 sites"):
        rows.least_fills(3, widths=(2,))


def test_row_end_cells_off_their_ends_are_found():
    found = read("row_ends.txt")
    ends = [("end_left", "yq_hv_inv_1", "ROW_0", "left"), ("end_right", "yq_hv_nand3_1", "ROW_0", "right"),
            ("flipped_left", "yq_hv_antenna_1", "ROW_1", "left"), ("flipped_right", "yq_hv_inv_1", "ROW_1", "right"),
            ("tap_1", "yq_hv_inv_1", "ROW_1", "left"), ("end_left", "yq_hv_inv_1", "ROW_1", "left"),
            ("end_left", "yq_hv_inv_1", "ROW_2", "left")]
    assert rows.misplaced(found, ends) == [
        ("end_right", "not fixed (PLACED)"),
        ("flipped_left", "R0 in a row of MX"),
        ("flipped_right", "from x = 7.68 to 9.12 um, off the right end"),
        ("tap_1", "a yq_hv_tap_1, from x = 4.8 to 5.76 um, off the left end"),
        ("end_left", "not in row ROW_1"),
        ("end_left", "no row ROW_2")]


def test_tapped_floorplan_keeps_every_site_within_reach():
    floorplan = RESULTS / "2_3_floorplan_tapcell.odb"
    assert floorplan.is_file(), f"{floorplan} is missing; make block builds it"
    found = rows.read(rows.dump(floorplan))
    assert len(found) == 20 and rows.far_from_taps(found) == []


def test_routed_block_fills_every_row():
    final = RESULTS / "6_final.odb"
    assert final.is_file(), f"{final} is missing; make block builds it"
    found = rows.read(rows.dump(final))
    assert [(row.name, gap) for row in found for gap in rows.gaps(row)] == []
    assert [(row.name, loose) for row in found for loose in rows.loose_fills(row)] == []
    assert {instance.master for row in found for instance in row.instances} >= {"yq_hv_fill_2", "yq_hv_fill_4"}


def test_routed_block_fixes_each_row_end_cell():
    final = RESULTS / "6_final.odb"
    assert final.is_file(), f"{final} is missing; make block builds it"
    found = rows.read(rows.dump(final))
    assert rows.misplaced(found, overlay.ROW_ENDS) == []
    # each kind at an open end of an unflipped and of a flipped row
    orients = {row.name: row.orient for row in found}
    kinds = {(master, orients[row]) for _, master, row, _ in overlay.ROW_ENDS}
    assert kinds == {(master, orient) for master in ("yq_hv_inv_1", "yq_hv_nand3_1", "yq_hv_antenna_1", "yq_hv_aoi21_1")
                     for orient in ("R0", "MX")}
