import dataclasses
from pathlib import Path

import gdstk
import pytest

from yokeqa import check, layout, library, netlist, pins

ROOT = Path(__file__).parent.parent
PROBE = ROOT / "tests" / "cases" / "library" / "probe.toml"
# the probe library's tracks: Metal2 at x = 0.24 + 0.48 k, Metal1 at y = 0.21 + 0.42 k; a Via1 with its
# enclosures is 0.29 by 0.21 um, so a pin along the Metal1 track y = 1.47 holding the Metal2 tracks
# 0.24 and 0.72 runs from 0.095 to 0.865 and from 1.365 to 1.575
EXACT = (0.095, 1.365, 0.865, 1.575)


def pin(*boxes):
    return [(8, datatype, box) for box in boxes for datatype in (0, 2)]


def shifted(box, dx=0.0, dy=0.0):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def write_cell(gds, name, shapes, labels):
    cell = gds.new_cell(name)
    for layer, datatype, box in shapes:
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer, datatype=datatype))
    for text, x, y, *layer in labels:
        number, texttype = layer if layer else (8, 25)
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=texttype))


def probe(directory, cells):
    """A library of probe cells, each Metal1 and Metal1.pin rectangles with labels and pins A and B."""
    gds = gdstk.Library(unit=1e-6, precision=1e-9)
    for name, (shapes, labels) in cells.items():
        write_cell(gds, name, shapes, labels)
    gds.write_gds(directory / "probe.gds")
    (directory / "probe.spice").write_text("".join(f".subckt {name} A B VDD VSS\n.ends\n" for name in cells))
    found = library.load(PROBE)
    return dataclasses.replace(found, cells=tuple(cells), gds={name: directory / "probe.gds" for name in cells},
                               netlist={name: directory / "probe.spice" for name in cells})


A = (("A", 0.4, 1.47),)
TWO = (("A", 0.4, 1.47), ("B", 0.4, 1.89))


def rows(wide):
    return pin(*((0.095, low, 1.345 if name == wide else 0.865, high)
                 for name, (low, high) in {"A": (1.365, 1.575), "B": (1.785, 1.995)}.items()))


# every probe cell that the deck reads without failing, run through it once
CASES = {
    "exact": (pin(EXACT), A),
    "short_left": (pin((0.1, 1.365, 0.865, 1.575)), A),
    "short_right": (pin((0.095, 1.365, 0.86, 1.575)), A),
    "short_foot": (pin((0.095, 1.37, 0.865, 1.575)), A),
    "short_head": (pin((0.095, 1.365, 0.865, 1.57)), A),
    "right_step": (pin(shifted(EXACT, 0.005)), A),
    "left_step": (pin(shifted(EXACT, -0.005)), A),
    "turned": (pin((0.135, 1.3, 0.345, 1.59)), (("A", 0.24, 1.4),)),
    "wire": (pin((0.1, 1.39, 0.39, 1.55)), (("A", 0.2, 1.47),)),
    "wire_short": (pin((0.1, 1.39, 0.385, 1.55)), (("A", 0.2, 1.47),)),
    "wire_off": (pin((0.1, 1.395, 0.39, 1.555)), (("A", 0.2, 1.47),)),
    "pieces_flush": (pin((0.095, 1.365, 0.5, 1.575), (0.5, 1.365, 0.865, 1.575)), A),
    "pieces_notched": (pin((0.095, 1.365, 0.5, 1.575), (0.5, 1.37, 0.865, 1.575)), A),
    "supplies": (pin(EXACT, (0, -0.22, 1.44, 0.22)), A + (("VSS", 0.7, 0),)),
    "wide_a": (rows("A"), TWO),
    "wide_b": (rows("B"), TWO),
    "metal2_alone": ([(10, 0, EXACT), (10, 2, EXACT)], (("A", 0.4, 1.47, 10, 25),)),
}


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    directory = tmp_path_factory.mktemp("pins")
    found = probe(directory, CASES)
    return layout.run("pin_access.rb", found, directory / "pins.json", **pins.variables(found))


def hits(report, case, name="A"):
    entry = report[case]["pins"][name]
    return entry["metal2"], entry["metal1"]


def judged(report, case, ports="A"):
    return pins.judge(case, report[case], ports.split() + ["VDD", "VSS"], {"VDD", "VSS"})


def test_pin_at_both_limits_holds_two_metal2_and_one_metal1_hit(report):
    assert hits(report, "exact") == ([0.24, 0.72], [1.47])


@pytest.mark.parametrize("case", ["short_left", "short_right"])
def test_pin_a_step_short_at_either_end_loses_a_metal2_hit(report, case):
    assert len(hits(report, case)[0]) == 1


@pytest.mark.parametrize("case", ["short_foot", "short_head"])
def test_pin_a_step_low_or_short_loses_the_via_across_it(report, case):
    assert hits(report, case)[0] == []


@pytest.mark.parametrize("case", ["right_step", "left_step"])
def test_pin_one_step_off_its_track_loses_a_hit(report, case):
    assert len(hits(report, case)[0]) == 1


def test_via_along_a_narrow_vertical_pin(report):
    # 0.21 um wide and 0.29 um tall on the track x = 0.24: only the turned via fits
    assert hits(report, "turned")[0] == [0.24]


@pytest.mark.parametrize("case, count", [("wire", 1), ("wire_short", 0), ("wire_off", 0)])
def test_metal1_hit_needs_a_wire_of_one_via_length_on_the_track(report, case, count):
    assert len(hits(report, case)[1]) == count


@pytest.mark.parametrize("case, expected", [("pieces_flush", ([0.24, 0.72], [1.47])),
                                            ("pieces_notched", ([0.24], [1.47]))])
def test_hits_across_two_pieces_of_one_pin(report, case, expected):
    # the pin in two rectangles that meet at x = 0.5, the right one flush or a step short at its foot
    assert hits(report, case) == expected


def test_pin_at_the_limits_passes_and_supplies_are_not_judged(report):
    status, reason, results = judged(report, "supplies")
    assert status == "pass" and reason == "least 2 Metal2 and 1 Metal1 hits, on A"
    assert results["VSS"] == {"status": "not judged, a supply pin"}


@pytest.mark.parametrize("case, wide, least", [("wide_a", "A", "B"), ("wide_b", "B", "A")])
def test_least_pin_is_named_in_both_orders(report, case, wide, least):
    # the wide pin holds three Metal2 tracks and the other two
    status, reason, results = judged(report, case, "A B")
    assert len(results[wide]["metal2"]) == 3 and len(results[least]["metal2"]) == 2
    assert status == "pass" and reason.endswith(f"on {least}")


@pytest.mark.parametrize("case, message", [
    ("short_left", "A has 1 Metal2 hit and 1 Metal1 hit"),
    ("wire", "A has 0 Metal2 hits and 1 Metal1 hit"),
])
def test_short_pin_is_a_finding(report, case, message):
    status, reason, _ = judged(report, case)
    assert status == "finding" and reason.startswith(message)


def test_pin_labelled_on_metal2_alone_is_a_finding(report):
    status, reason, _ = judged(report, "metal2_alone")
    assert status == "finding" and reason.startswith("A is labelled on Metal2 alone")


@pytest.mark.parametrize("case, box, layer", [
    ("short_left", [0.1, 1.365, 0.865, 1.575], "metal1_pin"),
    ("pieces_notched", [0.095, 1.365, 0.865, 1.575], "metal1_pin"),
    ("metal2_alone", list(EXACT), "metal2"),
])
def test_pin_finding_holds_the_box_of_each_pin(report, case, box, layer):
    # the notched pin's box spans both pieces, from the left one's foot to the right one's end
    status, _, results = judged(report, case)
    assert status == "finding" and (results["A"]["box"], results["A"]["layer"]) == (box, layer)


def test_kit_inverter_on_the_kit_tracks():
    # sg13g2_inv_1's pins in the kit's GDS: A from (0.31, 1.52) to (0.625, 1.85), Y from (0.855, 0.61)
    # to (1.085, 3.175). On the tech LEF's tracks (Metal2 x = 0.48 k, Metal1 y = 0.42 k) the 0.29 um
    # via fits A at x = 0.48 (0.335 to 0.625), the 0.21 um turned via fits Y at x = 0.96 (0.855 to
    # 1.065), a 0.16 um wire of 0.29 um fits A at y = 1.68, and Y, 0.23 um wide, holds no such wire.
    found = library.load(ROOT / "libraries" / "sg13g2_stdcell.toml")
    found = dataclasses.replace(found, cells=("sg13g2_inv_1",), gds={"sg13g2_inv_1": found.gds["sg13g2_inv_1"]})
    report = layout.run("pin_access.rb", found, Path("build") / "qa" / "test_pins" / "inv.json",
                        **pins.variables(found))
    entries = report["sg13g2_inv_1"]["pins"]
    assert (entries["A"]["metal2"], entries["A"]["metal1"]) == ([0.48], [1.68])
    assert (entries["Y"]["metal2"], entries["Y"]["metal1"]) == ([0.96], [])


def test_missing_pin_label_fails(report):
    with pytest.raises(pins.PinError, match="exact: no Metal1 label for pin B"):
        judged(report, "exact", "A B")


def failing(tmp_path, shapes, **variables):
    found = probe(tmp_path, {"probe_inv": (shapes, A)})
    with pytest.raises(layout.DeckError) as error:
        layout.run("pin_access.rb", found, tmp_path / "pins.json", **{**pins.variables(found), **variables})
    return str(error.value)


def test_label_on_metal1_without_a_pin_shape_fails(tmp_path):
    assert "probe_inv: the label A marks Metal1 with no pin shape" in failing(tmp_path, [(8, 0, EXACT)])


def test_label_on_no_metal1_fails(tmp_path):
    assert "probe_inv: the label A lies on no Metal1" in failing(tmp_path, [(10, 0, EXACT), (10, 2, EXACT)])


def test_metal2_label_on_no_metal2_fails(tmp_path):
    found = probe(tmp_path, {"probe_inv": (pin(EXACT), A + (("B", 0.4, 1.89, 10, 25),))})
    with pytest.raises(layout.DeckError, match="probe_inv: the label B lies on no Metal2"):
        layout.run("pin_access.rb", found, tmp_path / "pins.json", **pins.variables(found))


@pytest.mark.parametrize("name, value", [("metal1_track", "420/x"), ("metal2_track", "480"), ("via", "190/10"),
                                         ("metal1_track", "0/0")])
def test_garbled_track_or_rule_definition_fails(tmp_path, name, value):
    assert failing(tmp_path, pin(EXACT), **{name: value}).startswith("pin_access.rb: ")


def test_garbled_deck_entry_fails():
    with pytest.raises(pins.PinError, match="garbled"):
        pins.judge("probe_inv", {"pins": {"A": {"metal2": [0.24]}}}, ["A", "VDD", "VSS"], {"VDD", "VSS"})
    with pytest.raises(pins.PinError, match="has no pins"):
        pins.judge("probe_inv", {}, ["A", "VDD", "VSS"], {"VDD", "VSS"})
    with pytest.raises(pins.PinError, match="pin A is garbled"):
        pins.judge("probe_inv", {"pins": {"A": {"layer": "Metal2"}}}, ["A", "VDD", "VSS"], {"VDD", "VSS"})


def test_yq_hv_passes_every_deck(tmp_path):
    _, decks, _ = check.check("yq_hv", ROOT, tmp_path)
    for results in decks.values():
        assert {result["status"] for result in results.values()} <= {"pass", "not applicable"}
    assert decks["pins"]["yq_hv_inv_1"]["status"] == "pass"


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text((ROOT / "tests" / "cases" / "euler" / "garbled.spice").read_text().replace("garbled", "probe_inv"))
    found = dataclasses.replace(probe(tmp_path, {"probe_inv": (pin(EXACT), A)}), netlist={"probe_inv": path})
    with pytest.raises(netlist.NetlistError, match=f"{path}: line 2: cannot read the number"):
        check.run(found, tmp_path)
