import copy
import dataclasses
from pathlib import Path

import klayout.db
import pytest

from yokeqa import access, library, report

ROOT = Path(__file__).parent.parent
COUNTS = ROOT / "tests" / "fixtures" / "sg13g2_stdcell_pin_access.txt"
REPORT = ROOT / "build" / "qa" / "sg13g2_stdcell" / "report.json"
CASES = ROOT / "tests" / "cases" / "access"
SUPPLY = {"status": "not judged, a supply pin"}


def probe(hits):
    return {"status": "finding", "reason": "", "pins": {"A": {"metal2": hits, "metal1": [1.68]}, "VDD": SUPPLY}}


# the deck's hits of the probe pins of tests/cases/access/rules.txt
PROBES = {
    "library": "probe",
    "tracks": {"metal1": {"direction": "horizontal", "pitch": 0.42, "offset": 0},
               "metal2": {"direction": "vertical", "pitch": 0.48, "offset": 0}},
    "decks": {"pins": {
        "probe_agree": probe([0.48]),
        "probe_along": probe([0.48]),
        "probe_off": probe([]),
        "probe_lef": probe([0.48]),
        "probe_overhang": probe([0.48]),
        "probe_stopped": probe([0.48, 0.96, 1.44]),
        "probe_metal2": {"status": "finding", "reason": "",
                         "pins": {"D": {"status": "labelled on Metal2 alone, not judged"}, "VSS": SUPPLY}},
    }},
}


@pytest.fixture(scope="module")
def kit():
    assert REPORT.is_file(), f"{REPORT}: no report; make qa writes it"
    return report.load(REPORT), access.read(COUNTS)


@pytest.fixture(scope="module")
def compared(kit):
    return {(entry.cell, entry.name): entry for entry in access.compare(*kit)}


def rows(lines, title):
    """The rows of the list-table with the title, each a list of its entries."""
    start = next(index for index, line in enumerate(lines) if line.startswith(".. list-table::") and title in line)
    found = []
    for line in lines[start + 4:]:
        if not line.strip():
            break
        if line.startswith("   * - "):
            found.append([line[7:]])
        else:
            found[-1].append(line[7:])
    return found[1:]


def test_counts_name_their_run():
    first = COUNTS.read_text().splitlines()[0]
    assert first.startswith("# written by benches/pin_access.py (make pin-access) from OpenROAD")


def test_every_signal_pin_of_the_84_cells_is_in_both(kit):
    loaded, counts = kit
    assert len(loaded["decks"]["pins"]) == 84
    signals = access.signals(loaded)
    assert set(counts.pins) == set(signals) and len(signals) == 283


def test_one_pin_agrees_and_the_tracks_of_232_match(kit, compared):
    differ = [entry for entry in compared.values() if entry.differs()]
    assert len(compared) - len(differ) == 1 and not compared["sg13g2_einvn_8", "A"].differs()
    assert access.table(*kit)[0] == (
        f"OpenROAD's pin_access, in {COUNTS.as_posix()}, gives as many access points as the pin deck gives "
        "Metal2 hits on 1 of the 283 signal pins of sg13g2_stdcell. On 232 of the 282 pins that the deck judges, "
        "OpenROAD's points on the Metal2 tracks lie on the deck's hits and on no other track, and on the other 50 "
        "they do not.")


def test_every_disagreement_carries_a_reason(kit, compared):
    found = rows(access.table(*kit), "differ in number")
    assert len(found) == 282
    assert all(len(row) == 5 and row[4].strip() for row in found)
    assert all(entry.parts for entry in compared.values() if entry.differs())


def test_pins_of_each_kind(kit):
    counted = {row[0]: int(row[2]) for row in rows(access.table(*kit), "each kind")}
    assert counted == {"points along a hit track": 250, "points off the Metal2 tracks": 92,
                       "a track outside the layout's pin": 14, "a via over the pin's edge": 44,
                       "a hit track that OpenROAD leaves": 1, "a pin on Metal2 alone": 1}


def test_kit_pins_read_as_worked_out(compared):
    # sg13g2_inv_2's Y holds Via1_YY at x = 0.96 from 0.855 to 1.065, 10 nm over the LEF pin's edge at 1.055,
    # and sg13g2_a221oi_1's Y has Metal1.pin only on its right-hand stub, where the LEF takes the whole net
    assert dict(compared["sg13g2_inv_2", "Y"].parts)["overhang"] == (
        "4 points on track 0.96, where every via overhangs the LEF pin")
    assert set(dict(compared["sg13g2_a221oi_1", "Y"].parts)) == {"lef", "overhang", "stopped"}
    assert compared["sg13g2_sdfbbp_1", "D"].hits is None


def test_vias_outside_the_layouts_pin_lie_on_its_unmarked_metal1(kit, compared):
    # in the kit's layout, each via that fits the LEF pin on a track the deck does not hit lies on Metal1
    # of the net where Metal1.pin does not mark it
    _, counts = kit
    found = library.load(ROOT / "libraries" / "sg13g2_stdcell.toml")
    (gds,) = set(found.gds.values())
    layout = klayout.db.Layout()
    layout.read(str(gds))
    metal1, pin = (layout.find_layer(*found.layers[key]) for key in ("metal1", "metal1_pin"))
    checked = 0
    for entry in compared.values():
        if "lef" not in entry.kinds():
            continue
        cell = layout.cell(entry.cell)
        drawn, marked = (klayout.db.Region(cell.begin_shapes_rec(layer)).merged() for layer in (metal1, pin))
        for spot in entry.pin.points:
            if spot.across != "OnGrid" or spot.x in entry.hits:
                continue
            for name in spot.vias:
                _, (left, bottom, right, top) = counts.vias[name]
                if access.fits(spot.x, spot.y, [name], entry.pin, counts.vias):
                    via = klayout.db.Region(klayout.db.Box(spot.x + left, spot.y + bottom,
                                                           spot.x + right, spot.y + top))
                    assert (via - drawn).is_empty() and not (via - marked).is_empty(), (entry.cell, entry.name, spot)
                    checked += 1
    assert checked == 53


@pytest.fixture(scope="module")
def probes():
    return access.read(CASES / "rules.txt")


@pytest.mark.parametrize("cell, expected", [
    ("probe_agree", []),
    ("probe_along", [("along", "3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 enclosure edges")]),
    ("probe_off", [("off", "1 point off the Metal2 tracks, at 1 centre, as the tracks give no separate point")]),
    ("probe_lef", [("lef", "1 point on track 0.96, where a via fits inside the LEF pin and the deck finds no room "
                           "in the layout's pin shapes")]),
    ("probe_overhang", [("overhang", "1 point on track 0.96, where every via overhangs the LEF pin")]),
    ("probe_stopped", [("along", "4 points on the deck's 2 Metal2 tracks, at 4 Metal1 tracks"),
                       ("stopped", "no point on track 1.44, where every via overhangs the LEF pin at each Metal1 "
                                   "track, and OpenROAD stops at 4 separate points where Metal1 and Metal2 tracks "
                                   "cross")]),
])
def test_each_rule_on_a_probe_pin(probes, cell, expected):
    entry = next(entry for entry in access.compare(PROBES, probes) if entry.cell == cell)
    assert entry.parts == expected
    assert entry.differs() == bool(expected)


def test_pin_on_metal2_alone(probes):
    entry = next(entry for entry in access.compare(PROBES, probes) if entry.cell == "probe_metal2")
    assert entry.differs() and entry.parts == [
        ("metal2", "labelled on Metal2 alone, which the deck does not judge, with 1 point on Metal2")]


def test_probe_table(probes):
    lines = access.table(PROBES, probes)
    assert lines[0].startswith(f"OpenROAD's pin_access, in {(CASES / 'rules.txt').as_posix()}, gives as many "
                               "access points as the pin deck gives Metal2 hits on 1 of the 7 signal pins of probe.")
    assert [row[:4] for row in rows(lines, "differ in number")] == [
        ["probe_along", "A", "1", "3"], ["probe_lef", "A", "1", "2"], ["probe_metal2", "D", "not judged", "1"],
        ["probe_off", "A", "0", "1"], ["probe_overhang", "A", "1", "2"], ["probe_stopped", "A", "3", "4"]]


def changed(counts, key, **fields):
    return dataclasses.replace(counts, pins={**counts.pins, key: dataclasses.replace(counts.pins[key], **fields)})


def test_points_off_the_tracks_beside_three_separate_points_on_them_have_no_rule(probes):
    spots = probes.pins["probe_stopped", "A"].points
    counts = changed(probes, ("probe_stopped", "A"),
                     points=spots + [dataclasses.replace(spots[0], x=720, across="Center")])
    with pytest.raises(access.AccessError, match=r"rules.txt, line \d+: probe_stopped A: no rule explains the points "
                                                 r"off the Metal2 tracks beside 4 separate points"):
        access.compare(PROBES, counts)


def test_missed_hit_under_three_separate_points_has_no_rule(probes):
    counts = changed(probes, ("probe_stopped", "A"), points=probes.pins["probe_stopped", "A"].points[:2])
    with pytest.raises(access.AccessError, match="probe_stopped A: no rule explains the deck's hit on track 0.96"):
        access.compare(PROBES, counts)


def test_missed_hit_where_a_via_fits_at_a_metal1_track_has_no_rule(probes):
    report = copy.deepcopy(PROBES)
    report["decks"]["pins"]["probe_along"]["pins"]["A"]["metal2"] = [0.48, 0.96]
    # the pin reaches over x = 0.96, where a via fits at the Metal1 track y = 1.68
    counts = changed(probes, ("probe_along", "A"),
                     shapes=probes.pins["probe_along", "A"].shapes + [("Metal1", (700, 1500, 1200, 1900))])
    with pytest.raises(access.AccessError, match="probe_along A: no rule explains the deck's hit on track 0.96"):
        access.compare(report, counts)


def test_point_on_metal1_of_a_pin_labelled_on_metal2_has_no_rule(probes):
    spot = probes.pins["probe_metal2", "D"].points[0]
    counts = changed(probes, ("probe_metal2", "D"),
                     points=[dataclasses.replace(spot, layer="Metal1", vias=("Via1_XY",), planar=())])
    with pytest.raises(access.AccessError, match="probe_metal2 D: no rule explains a point on Metal1"):
        access.compare(PROBES, counts)


def test_point_on_a_track_for_openroad_off_the_reports_tracks_fails(probes):
    spot = probes.pins["probe_agree", "A"].points[0]
    counts = changed(probes, ("probe_agree", "A"), points=[dataclasses.replace(spot, x=485)])
    with pytest.raises(access.AccessError, match="off the report's Metal2 tracks"):
        access.compare(PROBES, counts)


@pytest.mark.parametrize("case, line, message", [
    ("garbled_point", 6, "garbled"),
    ("garbled_number", 5, "garbled"),
    ("point_before_pin", 4, "a point with no pin before it"),
    ("short_count", 4, "probe_agree A gives 2 access points and lists 1"),
    ("unknown_via", 6, "the point names via Via1_YY, which no via line gives"),
    ("pin_twice", 7, "probe_agree A is listed twice"),
])
def test_bad_line_fails_with_the_file_and_the_line(case, line, message):
    with pytest.raises(access.AccessError) as error:
        access.read(CASES / f"{case}.txt")
    assert str(error.value).startswith(f"{CASES / case}.txt, line {line}: {message}")


def test_file_with_no_pin_fails():
    with pytest.raises(access.AccessError, match="no_pin.txt: no pin line"):
        access.read(CASES / "no_pin.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(access.AccessError, match="missing.txt: no file; make pin-access writes it"):
        access.read(tmp_path / "missing.txt")


def test_cell_or_pin_that_the_report_lacks_fails_with_the_line(probes):
    report = copy.deepcopy(PROBES)
    del report["decks"]["pins"]["probe_off"]
    with pytest.raises(access.AccessError, match=r"rules.txt, line 15: probe_off is not a cell of the report"):
        access.compare(report, probes)
    report = copy.deepcopy(PROBES)
    report["decks"]["pins"]["probe_off"]["pins"]["B"] = report["decks"]["pins"]["probe_off"]["pins"].pop("A")
    with pytest.raises(access.AccessError, match=r"rules.txt, line 15: A is not a signal pin of probe_off"):
        access.compare(report, probes)


def test_signal_pin_that_the_file_lacks_fails(probes):
    report = copy.deepcopy(PROBES)
    report["decks"]["pins"]["probe_off"]["pins"]["B"] = {"metal2": [], "metal1": []}
    with pytest.raises(access.AccessError, match="rules.txt: no pin line for probe_off B"):
        access.compare(report, probes)
