import dataclasses
import subprocess
from collections import Counter
from fractions import Fraction
from pathlib import Path

import gdstk
import pytest

import drawing
from yokeqa import check, drive, layout, library, netlist

ROOT = Path(__file__).parent.parent
REFERENCE = {"nmos": Fraction(450, 300), "pmos": Fraction(450, 730)}


def nmos(gate, source, drain, width):
    return drive.Device(f"n{gate}{source}{drain}", "nmos", "sg13_hv_nmos", width, 450, gate, source, drain)


def pmos(gate, source, drain, width):
    return drive.Device(f"p{gate}{source}{drain}", "pmos", "sg13_hv_pmos", width, 450, gate, source, drain)


def series(make, gates, widths, top, bottom):
    nets = [top] + [f"{make.__name__}{index}" for index in range(1, len(gates))] + [bottom]
    return [make(gate, nets[index], nets[index + 1], width) for index, (gate, width) in enumerate(zip(gates, widths))]


def nand(widths):
    gates = [chr(ord("A") + index) for index in range(len(widths))]
    return series(nmos, gates, widths, "Y", "VSS") + [pmos(gate, "VDD", "Y", 730) for gate in gates], gates


def verdict(devices, inputs, reference=REFERENCE):
    networks = drive.networks(devices, ("Y", *inputs, "VDD", "VSS"), ["VDD"], ["VSS"])
    return drive.judge(devices, networks, reference)


@pytest.mark.parametrize("widths", [(600, 600), (900, 900, 900)])
def test_stack_at_k_times_the_reference_equals_it(widths):
    devices, gates = nand(widths)
    status, reason, networks = verdict(devices, gates)
    assert status == "pass" and reason.startswith("least margin 0.00%")
    assert all(network.worst == network.reference for network in networks)


@pytest.mark.parametrize("widths", [(595, 600), (600, 595), (895, 900, 900), (900, 900, 895)])
def test_one_step_narrower_in_a_stack_is_a_finding(widths):
    devices, gates = nand(widths)
    status, reason, _ = verdict(devices, gates)
    assert status == "finding" and reason.startswith("Y's pull-down has L/W")


def split_nand4(widths):
    gates = ("A", "B", "C", "D")
    chains = series(nmos, gates, widths[:4], "Y", "VSS") + series(nmos, gates[::-1], widths[4:], "Y", "VSS")
    chains = [dataclasses.replace(device, source=device.source.replace("nmos", "left"),
                                  drain=device.drain.replace("nmos", "left")) if index < 4 else
              dataclasses.replace(device, source=device.source.replace("nmos", "right"),
                                  drain=device.drain.replace("nmos", "right"))
              for index, device in enumerate(chains)]
    return chains + [pmos(gate, "VDD", "Y", 730) for gate in gates], gates


def test_two_parallel_chains_merge_into_one_stack():
    devices, gates = split_nand4([600] * 8)
    status, _, networks = verdict(devices, gates)
    assert status == "pass" and networks[0].worst == Fraction(3, 2)


def test_one_narrow_finger_of_two_chains_is_a_finding():
    devices, gates = split_nand4([600] * 7 + [595])
    assert verdict(devices, gates)[0] == "finding"


def nand4_pairs(narrowed=None):
    devices, gates = split_nand4([600] * 8)
    pairs = [pmos(gate, "VDD", "Y", 365) for gate in gates for _ in range(2)]
    if narrowed:
        pairs[gates.index(narrowed) * 2] = pmos(narrowed, "VDD", "Y", 360)
    return [device for device in devices if device.kind == "nmos"] + pairs, gates


def test_pmos_pairs_of_half_the_reference_equal_it():
    devices, gates = nand4_pairs()
    status, _, networks = verdict(devices, gates)
    assert status == "pass" and networks[1].worst == REFERENCE["pmos"]


@pytest.mark.parametrize("narrowed", ["A", "D"])
def test_one_pmos_finger_a_step_narrower_is_a_finding(narrowed):
    devices, gates = nand4_pairs(narrowed)
    status, _, networks = verdict(devices, gates)
    assert status == "finding" and networks[1].worst == 1 / (Fraction(365, 450) + Fraction(360, 450))
    assert networks[1].state == {gate: int(gate != narrowed) for gate in gates}


def aoi21(stack, branch):
    return [nmos("A1", "Y", "n", stack[0]), nmos("A2", "n", "VSS", stack[1]), nmos("B1", "Y", "VSS", branch),
            pmos("A1", "VDD", "p", 1460), pmos("A2", "VDD", "p", 1460), pmos("B1", "p", "Y", 1460)]


def test_worst_state_is_the_weak_branch_alone():
    status, _, networks = verdict(aoi21((600, 600), 290), ("A1", "A2", "B1"))
    down = networks[0]
    assert status == "finding" and down.worst == Fraction(450, 290)
    assert down.state["B1"] == 1 and not (down.state["A1"] and down.state["A2"])


def test_worst_state_is_the_weak_stack_alone():
    status, _, networks = verdict(aoi21((590, 600), 300), ("A1", "A2", "B1"))
    down = networks[0]
    assert status == "finding" and down.worst == Fraction(450, 590) + Fraction(450, 600)
    assert down.state == {"A1": 1, "A2": 1, "B1": 0}


@pytest.mark.parametrize("stack, branch, carrying", [
    ((600, 600), 290, [("nB1YVSS", 1.0, 0.29)]),
    ((590, 600), 300, [("nA1Yn", 0.0, 0.59), ("nA2nVSS", 0.5, 0.6)]),
])
def test_worst_state_holds_the_devices_that_carry_its_current(stack, branch, carrying):
    # A1, A2 and B1 lie 0.5 um apart from x = 0
    devices = [dataclasses.replace(device, x=0.5 * (index % 3), y=0.75 if device.kind == "nmos" else 3.2)
               for index, device in enumerate(aoi21(stack, branch))]
    down = drive.record(verdict(devices, ("A1", "A2", "B1"))[2][0])
    assert down["network"] == "pull-down" and down["status"] == "judged"
    assert [(device["name"], device["x"], device["w"]) for device in down["devices"]] == carrying
    assert {(device["model"], device["y"], device["l"]) for device in down["devices"]} == {("sg13_hv_nmos", 0.75, 0.45)}


@pytest.mark.parametrize("conducting, carrying", [
    ([nmos("A1", "Y", "n", 600), nmos("B1", "Y", "VSS", 290), nmos("C", "n", "m", 600), nmos("D", "n", "m", 600)], [1]),
    ([nmos("A", "Y", "VSS", 600), nmos("B", "Y", "VSS", 600)], [0, 1]),
    ([nmos("A", "Y", "n", 600), nmos("B", "n", "VSS", 600), nmos("C", "Y", "VSS", 600)], [0, 1, 2]),
])
def test_device_that_leads_nowhere_carries_no_current(conducting, carrying):
    # A1 ends on n, whose one other way out is the loop of C and D back to n; in the parallel pair and in
    # the stack beside one device every device carries
    assert drive.carrying(conducting, "Y", "VSS") == carrying


@pytest.mark.parametrize("nmos_width, pmos_width, named", [(290, 720, "pull-down"), (295, 700, "pull-up")])
def test_finding_names_the_network_furthest_over(nmos_width, pmos_width, named):
    devices = [nmos("A", "Y", "VSS", nmos_width), pmos("A", "VDD", "Y", pmos_width)]
    status, reason, _ = verdict(devices, ("A",))
    assert status == "finding" and reason.startswith(f"Y's {named}")


def test_gate_tied_to_a_supply_keeps_its_level_in_every_state():
    # the NMOS tied on stands beside A in every state, so the pull-down is at worst 0.45 / 0.60
    devices = [nmos("A", "Y", "VSS", 290), nmos("VDD", "Y", "VSS", 600), pmos("A", "VDD", "Y", 730)]
    status, _, networks = verdict(devices, ("A",))
    assert status == "pass" and networks[0].worst == Fraction(450, 600) and networks[0].state == {"A": 0}


def test_bridge_network_is_undecided():
    devices = [nmos("A", "Y", "a", 600), nmos("B", "Y", "b", 600), nmos("C", "a", "b", 600),
               nmos("D", "a", "VSS", 600), nmos("E", "b", "VSS", 600)]
    devices += [pmos(gate, "VDD", "Y", 730) for gate in "ABCDE"]
    status, reason, networks = verdict(devices, tuple("ABCDE"))
    assert status == "undecided" and "not series-parallel" in reason
    # an undecided network holds all of its devices
    assert networks[0].status == "undecided" and networks[0].devices == tuple(devices[:5])


@pytest.mark.parametrize("count, status", [(12, "pass"), (13, "undecided")])
def test_state_limit(count, status):
    gates = [f"I{index}" for index in range(count)]
    devices = [nmos(gate, "Y", "VSS", 300) for gate in gates]
    devices += series(pmos, gates, [730 * count] * count, "Y", "VDD")
    assert verdict(devices, gates)[0] == status


def test_tie_output_is_not_applicable():
    devices = [pmos("n", "VDD", "Y", 730), nmos("Y", "n", "VSS", 300)]
    status, reason, networks = verdict(devices, ())
    assert status == "not applicable" and "only a pull-up" in reason
    # the stage holds the PMOS alone, since the NMOS meets Y only at its gate
    assert networks[0].devices == (devices[0],)


MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
ENTRY = {"name": "$1", "model": "sg13_hv_nmos", "w": 300, "l": 450, "gate": "A", "source": "VSS", "drain": "Y",
         "x": 0.655, "y": 0.75}


@pytest.mark.parametrize("change, message", [
    ({"w": None}, "W = None"),
    ({"w": 303}, "W = 303 nm, not a positive step of 5 nm"),
    ({"model": "sg13_lv_nmos"}, "which the library does not list"),
    ({"gate": ""}, "a terminal with no net"),
])
def test_bad_device_entry_fails(change, message):
    with pytest.raises(drive.DriveError, match=r"probe: device \$1 at \(0\.655, 0\.75\) .*" + message):
        drive.devices("probe", {"devices": [{**ENTRY, **change}]}, MODELS)


def test_garbled_device_entry_fails():
    entry = dict(ENTRY)
    del entry["drain"]
    with pytest.raises(drive.DriveError, match="garbled"):
        drive.devices("probe", {"devices": [entry]}, MODELS)


@pytest.mark.parametrize("key", ["x", "y"])
def test_device_entry_with_a_garbled_position_fails(key):
    with pytest.raises(drive.DriveError, match=r"probe: device \$1 at .* has no position in um"):
        drive.devices("probe", {"devices": [{**ENTRY, key: str(ENTRY[key])}]}, MODELS)


def loaded(name, cells):
    found = library.load(ROOT / "libraries" / f"{name}.toml")
    return dataclasses.replace(found, cells=cells, gds={cell: found.gds[cell] for cell in cells},
                               netlist={cell: found.netlist[cell] for cell in cells})


def test_missing_layout_fails(tmp_path):
    found = loaded("yq_hv", ("yq_hv_inv_1",))
    found = dataclasses.replace(found, gds={"yq_hv_inv_1": tmp_path / "none.gds"})
    with pytest.raises(layout.DeckError, match="yq_hv_inv_1: no GDS"):
        layout.run("devices.rb", found, tmp_path / "devices.json")


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text((ROOT / "tests" / "cases" / "euler" / "garbled.spice").read_text().replace("garbled", "yq_hv_inv_1"))
    found = dataclasses.replace(loaded("yq_hv", ("yq_hv_inv_1",)), netlist={"yq_hv_inv_1": path})
    with pytest.raises(netlist.NetlistError, match=f"{path}: line 2: cannot read the number"):
        check.run(found, tmp_path)


def test_cell_without_a_reference_inverter_fails(tmp_path):
    found = dataclasses.replace(loaded("yq_hv", ("yq_hv_inv_1", "yq_hv_nand2_1")),
                                references={"drive_2": "yq_hv_inv_1"})
    with pytest.raises(drive.DriveError, match="yq_hv_inv_1: no reference inverter for its drive"):
        check.run(found, tmp_path)


def test_unlabelled_output_is_undecided(tmp_path):
    found = loaded("yq_hv", ("yq_hv_inv_1",))
    text = (ROOT / "cells" / "yq_hv_inv_1.spice").read_text().replace(" Y ", " Z ").replace(" Y\n", " Z\n")
    (tmp_path / "renamed.spice").write_text(text)
    found = dataclasses.replace(found, netlist={"yq_hv_inv_1": tmp_path / "renamed.spice"})
    result = check.drive_deck(found, tmp_path, check.circuits_of(found))[0]["yq_hv_inv_1"]
    assert result["status"] == "undecided" and "labels no output Z" in result["reason"]


@pytest.fixture(scope="module")
def kit_nand2(tmp_path_factory):
    # the worked example of a library file in doc/decks.rst
    found = library.load(ROOT / "tests" / "cases" / "library" / "two_cells.toml")
    assert found.cells == ("sg13g2_inv_1", "sg13g2_nand2_1")
    return found, check.run(found, tmp_path_factory.mktemp("kit"))[0]["drive"]["sg13g2_nand2_1"]


def test_kit_nand2_pull_down_against_a_hand_calculation(kit_nand2):
    # the kit's CDL gives sg13g2_nand2_1 two NMOS of w = 0.74 um and l = 0.13 um in series
    down = next(entry for entry in kit_nand2[1]["networks"] if entry["network"] == "pull-down")
    assert Fraction(down["worst"]) == 2 * Fraction(130, 740)
    assert Fraction(down["reference"]) == Fraction(130, 740)


def gates(path, cell, layers):
    """Each gate (GatPoly over Activ) of a cell as centre, width and length in um, read with gdstk."""
    found = next(each for each in gdstk.read_gds(path).cells if each.name == cell)
    polygons = found.get_polygons()

    def on(key):
        return [polygon for polygon in polygons if (polygon.layer, polygon.datatype) == layers[key]]
    places = []
    for gate in gdstk.boolean(on("activ"), on("gate_poly"), "and"):
        (left, bottom), (right, top) = gate.bounding_box()
        places.append((round((left + right) / 2, 3), round((bottom + top) / 2, 3), round(top - bottom, 3),
                       round(right - left, 3)))
    return places


def test_kit_nand2_finding_holds_the_gates_of_its_worst_states(kit_nand2):
    # in the kit's GDS the NMOS gates lie at x = 0.705 and 1.215 between y = 0.59 and 1.33, and the PMOS
    # gates at the same x between y = 2.06 and 3.18, each 0.13 um long; W runs along y
    found, result = kit_nand2
    drawn = gates(found.gds["sg13g2_nand2_1"], "sg13g2_nand2_1", found.layers)
    assert result["status"] == "finding" and result["reason"].startswith("Y's pull-down has L/W 0.3514")
    down, up = result["networks"]
    assert (down["network"], down["state"], up["network"], up["state"]) == ("pull-down", "A=1 B=1", "pull-up",
                                                                            "A=1 B=0")

    def places(entry):
        return sorted((device["gate"], (device["x"], device["y"], device["w"], device["l"]))
                      for device in entry["devices"])
    assert places(down) == [("A", (1.215, 0.96, 0.74, 0.13)), ("B", (0.705, 0.96, 0.74, 0.13))]
    assert places(up) == [("B", (0.705, 2.62, 1.12, 0.13))]
    assert {place for _, place in places(down) + places(up)} <= set(drawn) and len(drawn) == 4


def sizes(devices, ports):
    def net(name):
        return name if name in ports else "inner"
    return Counter((device.kind, device.width, device.length, net(device.gate),
                    tuple(sorted((net(device.source), net(device.drain))))) for device in devices)


@pytest.mark.parametrize("name, cell", [("yq_hv", "yq_hv_oai22_1"), ("yq_hv", "yq_hv_nand4_1"),
                                        ("sg13g2_stdcell", "sg13g2_nand2_2")])
def test_deck_sizes_match_signoff_extract(tmp_path, name, cell):
    found = loaded(name, (cell,))
    extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
    if name != "yq_hv":
        subprocess.run(["signoff", "extract", "signoff/yokeqa.toml", cell], cwd=ROOT, check=True,
                       capture_output=True)
    assert extracted.is_file(), f"{extracted} is missing; make extract writes it"
    report = layout.run("devices.rb", found, tmp_path / "devices.json")
    devices = drive.devices(cell, report[cell], found.devices)
    circuit = netlist.subcircuit(netlist.read(extracted.read_text(), found.devices), cell)
    ports = set(circuit.ports)
    assert len(devices) == len(circuit.transistors) >= 8
    assert {device.model for device in devices} == set(found.devices) - {"dantenna"}
    assert sizes(devices, ports) == sizes(circuit.transistors, ports)


def test_unreadable_layout_fails(tmp_path):
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    found = dataclasses.replace(loaded("yq_hv", ("yq_hv_inv_1",)), gds={"yq_hv_inv_1": tmp_path / "garbled.gds"})
    with pytest.raises(layout.DeckError, match="yq_hv_inv_1: the layout .* cannot be read"):
        layout.run("devices.rb", found, tmp_path / "devices.json")


def tie(gate, output):
    return [nmos(gate, output, "VSS", 300), pmos(gate, "VDD", output, 730)]


@pytest.mark.parametrize("gate, output, words", [
    ("VSS", "L_HI", "L_HI is a constant: L_HI's pull-down is never on, with its gates on VSS"),
    ("VDD", "L_LO", "L_LO is a constant: L_LO's pull-up is never on, with its gates on VDD"),
])
def test_inverter_with_its_gates_on_a_rail_is_a_constant(gate, output, words):
    devices = tie(gate, output)
    networks = drive.networks(devices, (output, "VDD", "VSS"), ["VDD"], ["VSS"])
    # no reference is given, and none is needed
    assert drive.judge(devices, networks, {}) == ("not applicable", words, networks)


def test_pull_down_on_an_input_beside_a_pull_up_on_a_rail_is_judged():
    devices = [nmos("A", "Y", "VSS", 300), pmos("VSS", "VDD", "Y", 730)]
    status, reason, networks = verdict(devices, ("A",))
    assert status == "pass" and [network.status for network in networks] == ["judged", "judged"]
    assert networks[1].state == {}


def test_pull_up_on_an_input_beside_a_pull_down_held_off_floats():
    devices = [nmos("VSS", "Y", "VSS", 300), pmos("A", "VDD", "Y", 730)]
    status, reason, _ = verdict(devices, ("A",))
    assert (status, reason) == ("finding", "Y's pull-down is never on, with its gates on VSS, and its pull-up is "
                                           "off at A=1, where Y floats")


def test_network_held_off_by_one_gate_of_a_stack_floats():
    devices = [nmos("A", "Y", "n", 600), nmos("VSS", "n", "VSS", 600), pmos("A", "VDD", "Y", 730)]
    status, reason, _ = verdict(devices, ("A",))
    assert status == "finding" and reason.startswith("Y's pull-down is never on, with a gate on VSS")


INVERTER = [nmos("A", "Y", "VSS", 300), pmos("A", "VDD", "Y", 730)]


@pytest.mark.parametrize("layout, missing, reached", [
    ([nmos("A", "$3", "VSS", 300), pmos("A", "VDD", "Y", 730)], "pull-down", "only a pull-up"),
    ([nmos("A", "Y", "VSS", 300), pmos("A", "VDD", "$3", 730)], "pull-up", "only a pull-down"),
])
def test_output_cut_off_one_network_is_a_finding(layout, missing, reached):
    networks = drive.networks(layout, ("A", "Y", "VDD", "VSS"), ["VDD"], ["VSS"], INVERTER)
    status, reason, _ = drive.judge(layout, networks, REFERENCE)
    assert (status, reason) == ("finding", f"Y's {missing} is missing: the layout's Y reaches {reached}, where the "
                                           f"netlist's stage of Y has a pull-down and a pull-up")


def test_tie_with_one_network_in_the_netlist_too_is_not_applicable():
    devices = [pmos("n", "VDD", "Y", 730), nmos("Y", "n", "VSS", 300)]
    networks = drive.networks(devices, ("Y", "VDD", "VSS"), ["VDD"], ["VSS"], devices)
    assert drive.judge(devices, networks, {})[:2] == ("not applicable", "Y has only a pull-up (a tie or a pass stage)")


def test_layout_that_reaches_a_network_the_netlist_lacks_is_a_finding():
    tie_up = [pmos("n", "VDD", "Y", 730), nmos("Y", "n", "VSS", 300)]
    layout = tie_up + [nmos("n", "Y", "VSS", 300)]
    networks = drive.networks(layout, ("Y", "VDD", "VSS"), ["VDD"], ["VSS"], tie_up)
    status, reason, _ = drive.judge(layout, networks, REFERENCE)
    assert status == "finding" and reason.startswith("Y's pull-down is not in the netlist")


DRAWN = {
    "inverter": ("A", "A", "Y", ("nmos", "pmos")),
    "tie_high": ("VSS", "VSS", "L_HI", ("nmos", "pmos")),
    "tie_low": ("VDD", "VDD", "L_LO", ("nmos", "pmos")),
    "pull_up_on": ("A", "VSS", "Y", ("nmos", "pmos")),
    "pull_down_off": ("VSS", "A", "Y", ("nmos", "pmos")),
    "no_pull_down": ("A", "A", "Y", ("pmos",)),
    "no_pull_up": ("A", "A", "Y", ("nmos",)),
    "metal2_output": ("A", "A", "Y", ("nmos", "pmos")),
    "metal2_apart": ("A", "A", "Y", ("nmos", "pmos")),
    "narrow_down": ("A", "A", "Y", ("nmos", "pmos")),
    "narrow_up": ("A", "A", "Y", ("nmos", "pmos")),
}
TIES = ("tie_high", "tie_low")
LABELS = {"metal2_output": "Metal2", "metal2_apart": "Metal2 apart"}
# the NMOS and PMOS Activ from bottom to top: 0.29 and 0.72 um wide, and 0.295 and 0.70 um
NARROW = {"narrow_down": ((0.6, 0.89), (2.8, 3.52)), "narrow_up": ((0.6, 0.895), (2.8, 3.5))}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    # every drawn cell in one GDS and one run of the three decks
    folder = tmp_path_factory.mktemp("drawn")
    cells = gdstk.Library(unit=1e-6, precision=1e-9)
    for name, (nmos_gate, pmos_gate, output, drains) in DRAWN.items():
        drawing.inverter(cells, name, nmos_gate, pmos_gate, output, drains, LABELS.get(name, "Metal1"),
                         NARROW.get(name, (drawing.NMOS, drawing.PMOS)))
    cells.write_gds(folder / "drawn.gds")
    found = library.load(ROOT / "tests" / "cases" / "library" / "probe.toml")
    names = tuple(DRAWN)
    spice = ROOT / "tests" / "cases" / "drive" / "outputs.spice"
    # the ties name no reference inverter, since they need none
    found = dataclasses.replace(found, cells=names, gds={name: folder / "drawn.gds" for name in names},
                                netlist={name: spice for name in names},
                                references={name: "inverter" for name in names if name not in TIES})
    return found, check.run(found, folder)[0]


@pytest.mark.parametrize("mode", ["gate", "report"])
def test_drawn_ties_pass_every_deck_in_either_mode(drawn, mode):
    _, decks = drawn
    ties = {deck: {cell: results[cell] for cell in TIES} for deck, results in decks.items()}
    assert check.failed(mode, ties) == 0
    assert ties["drive"]["tie_high"]["reason"] == "L_HI is a constant: L_HI's pull-down is never on, with its gates on VSS"
    assert ties["drive"]["tie_low"]["reason"] == "L_LO is a constant: L_LO's pull-up is never on, with its gates on VDD"


@pytest.mark.parametrize("cell, status, words", [
    ("inverter", "pass", "least margin 0.00%"),
    ("pull_up_on", "pass", "least margin 0.00%"),
    ("pull_down_off", "finding", "Y's pull-down is never on, with its gates on VSS, and its pull-up is off at A=1"),
    ("no_pull_down", "finding", "Y's pull-down is missing: the layout's Y reaches only a pull-up"),
    ("no_pull_up", "finding", "Y's pull-up is missing: the layout's Y reaches only a pull-down"),
    ("metal2_output", "pass", "least margin 0.00%"),
    ("metal2_apart", "undecided", "the layout labels no output Y"),
])
def test_drawn_outputs_in_the_drive_deck(drawn, cell, status, words):
    result = drawn[1]["drive"][cell]
    assert result["status"] == status and result["reason"].startswith(words)


def test_metal2_label_names_the_net_of_the_metal2_under_it(drawn, tmp_path):
    found, _ = drawn
    cells = tuple(LABELS)
    found = dataclasses.replace(found, cells=cells, gds={cell: found.gds[cell] for cell in cells})
    report = layout.run("devices.rb", found, tmp_path / "devices.json")
    drains = {cell: sorted(device["drain"] for device in report[cell]["devices"]) for cell in cells}
    # with no Via1 the label names the Metal2 strap alone, and the drains' net is left unnamed
    assert drains["metal2_output"] == ["Y", "Y"]
    assert "Y" not in drains["metal2_apart"] and len(set(drains["metal2_apart"])) == 1


def test_drawn_cell_with_a_network_cut_off_fails_a_gate_run(drawn):
    _, decks = drawn
    cut = {deck: {cell: results[cell] for cell in ("no_pull_down",)} for deck, results in decks.items()}
    assert (check.failed("gate", cut), check.failed("report", cut)) == (1, 0)


def places(entry):
    return [(device["model"], device["gate"], device["x"], device["y"], device["w"], device["l"])
            for device in entry["devices"]]


@pytest.mark.parametrize("cell, named, state, worst", [
    ("narrow_down", "pull-down", "A=1", ("sg13_hv_nmos", "A", 0.655, 0.745, 0.29, 0.45)),
    ("narrow_up", "pull-up", "A=0", ("sg13_hv_pmos", "A", 0.655, 3.15, 0.7, 0.45)),
])
def test_drawn_drive_finding_holds_the_devices_of_its_worst_state(drawn, cell, named, state, worst):
    # both networks are under the reference, one further than the other; each gate's centre lies at
    # x = 0.655 and at the middle of its Activ
    result = drawn[1]["drive"][cell]
    assert result["status"] == "finding" and result["reason"].startswith(f"Y's {named} has L/W")
    entry = next(entry for entry in result["networks"] if entry["network"] == named)
    assert (entry["state"], places(entry)) == (state, [worst])


def test_drawn_inverter_and_a_cut_stage_hold_their_devices(drawn):
    # the pass holds each network's device, and the stage cut off its NMOS holds the PMOS alone
    results = drawn[1]["drive"]
    assert [places(entry) for entry in results["inverter"]["networks"]] == [
        [("sg13_hv_nmos", "A", 0.655, 0.75, 0.3, 0.45)], [("sg13_hv_pmos", "A", 0.655, 3.165, 0.73, 0.45)]]
    assert [places(entry) for entry in results["no_pull_down"]["networks"]] == [
        [("sg13_hv_pmos", "A", 0.655, 3.165, 0.73, 0.45)]]
