import dataclasses
import json
import subprocess
from fractions import Fraction
from pathlib import Path

import gdstk
import pytest

from yokeqa import check, euler, layout, library, netlist

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "euler"
HV = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
SUPPLIES = {"power": ["VDD"], "ground": ["VSS"]}


def worked_case():
    circuit = netlist.subcircuit(netlist.read((CASE / "aoi_ab_cde.spice").read_text(), HV), "aoi_ab_cde")
    return euler.judge(circuit, SUPPLIES, check.BOUND), set(circuit.ports)


def rows(nmos, pmos, nmos_islands=1, pmos_islands=1):
    return {"nmos": {"islands": nmos_islands, "columns": [{"net": net} for net in nmos.split()]},
            "pmos": {"islands": pmos_islands, "columns": [{"net": net} for net in pmos.split()]}}


def test_rows_at_the_least_breaks_pass():
    judgement, ports = worked_case()
    assert check.compare(judgement, rows("A B E D C", "A B E D C"), ports)[0] == "pass"


@pytest.mark.parametrize("islands", [(2, 1), (1, 2)])
def test_one_break_over_the_least_is_a_finding(islands):
    judgement, ports = worked_case()
    status, reason = check.compare(judgement, rows("A B E D C", "A B E D C", *islands), ports)
    assert status == "finding" and "diffusion breaks, where the netlist allows 0 and 0" in reason


@pytest.mark.parametrize("nmos, pmos", [("A B E D C", "B A E D C"), ("B A E D C", "A B E D C")])
def test_two_columns_swapped_in_either_row_is_a_finding(nmos, pmos):
    judgement, ports = worked_case()
    status, reason = check.compare(judgement, rows(nmos, pmos), ports)
    assert status == "finding" and "gate orders differ" in reason


def test_fingers_side_by_side_read_as_one_column():
    judgement, ports = worked_case()
    assert check.compare(judgement, rows("A A B E D C", "A B E D D C"), ports)[0] == "pass"


def test_layout_with_another_gate_net_is_undecided():
    judgement, ports = worked_case()
    status, reason = check.compare(judgement, rows("A B F D C", "A B F D C"), ports)
    assert status == "undecided" and "disagree on gate nets" in reason


def test_unlabelled_port_reads_as_an_inner_net():
    judgement, ports = worked_case()
    assert check.compare(judgement, rows("A B E D $1", "A B E D $1"), ports)[0] == "pass"


def test_no_transistor_is_not_applicable():
    circuit = netlist.subcircuit(netlist.read((CASE / "stages.spice").read_text(), HV), "empty")
    judgement = euler.judge(circuit, SUPPLIES, check.BOUND)
    assert check.compare(judgement, {}, set(circuit.ports)) == ("not applicable", "no transistor")


def probe_library(tmp_path, cell, gds):
    loaded = library.load(ROOT / "tests" / "cases" / "library" / "probe.toml")
    return dataclasses.replace(loaded, cells=(cell,), gds={cell: gds})


def test_missing_gds_fails_with_the_cell_named(tmp_path):
    with pytest.raises(layout.DeckError, match="probe_inv: no GDS"):
        layout.run("gate_columns.rb", probe_library(tmp_path, "probe_inv", tmp_path / "none.gds"), tmp_path / "out.json")


def test_cell_missing_from_the_gds_fails_with_the_file_named(tmp_path):
    gds = ROOT / "build" / "gds" / "yq_hv_inv_1.gds"
    assert gds.is_file(), f"{gds} is missing; make cells builds it"
    with pytest.raises(layout.DeckError, match=f"probe_inv: no such cell in {gds}$"):
        layout.run("gate_columns.rb", probe_library(tmp_path, "probe_inv", gds), tmp_path / "out.json")


def test_gate_with_no_net_fails_with_the_cell_named(tmp_path):
    # a poly stripe across Activ that no contact joins to Metal1
    library_gds = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library_gds.new_cell("probe_inv")
    cell.add(gdstk.rectangle((0, 0), (2, 1), layer=1, datatype=0))
    cell.add(gdstk.rectangle((0.8, -0.2), (1.25, 1.2), layer=5, datatype=0))
    path = tmp_path / "probe.gds"
    library_gds.write_gds(path)
    with pytest.raises(layout.DeckError, match="probe_inv: the nmos gate at x = .* reaches no Metal1"):
        layout.run("gate_columns.rb", probe_library(tmp_path, "probe_inv", path), tmp_path / "out.json")


@pytest.fixture(scope="module")
def proof_set(tmp_path_factory):
    # one run of the three decks on each library serves every test below that reads it
    return check.check("yq_hv", ROOT, tmp_path_factory.mktemp("yq_hv"))


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    return check.check("sg13g2_stdcell", ROOT, tmp_path_factory.mktemp("sg13g2_stdcell"))


@pytest.fixture(scope="module")
def io(tmp_path_factory):
    return check.check("sg13g2_io", ROOT, tmp_path_factory.mktemp("sg13g2_io"))


def test_yq_hv_passes_the_euler_deck(proof_set):
    loaded, decks, _ = proof_set
    results = decks["euler"]
    assert {result["status"] for result in results.values()} <= {"pass", "not applicable"}
    assert results["yq_hv_aoi21_1"]["status"] == "pass" and results["yq_hv_oai22_1"]["status"] == "pass"
    assert results["yq_hv_nand4_1"]["status"] == "pass" and results["yq_hv_nand4_1"]["least"] == {"nmos": 0, "pmos": 0}
    assert results["yq_hv_oai21_1"]["status"] == "pass" and results["yq_hv_oai21_1"]["least"] == {"nmos": 0, "pmos": 0}
    assert results["yq_hv_aoi22_1"]["status"] == "pass" and results["yq_hv_aoi22_1"]["least"] == {"nmos": 0, "pmos": 0}


def test_nand4_chains_merge_to_the_reference(proof_set):
    _, decks, _ = proof_set
    result = decks["drive"]["yq_hv_nand4_1"]
    found = {entry["network"]: (Fraction(entry["worst"]), Fraction(entry["reference"]))
             for entry in result["networks"]}
    assert result["status"] == "pass"
    assert found == {"pull-down": (Fraction(3, 2), Fraction(3, 2)), "pull-up": (Fraction(45, 73), Fraction(45, 73))}


def test_oai21_stepped_strip_meets_the_reference_in_both_branches(proof_set):
    # the PMOS strip steps from the 1.46 um series pair to the 0.73 um B1 under Y's contacts
    _, decks, _ = proof_set
    result = decks["drive"]["yq_hv_oai21_1"]
    found = {entry["network"]: (Fraction(entry["worst"]), Fraction(entry["reference"]))
             for entry in result["networks"]}
    assert result["status"] == "pass"
    assert found == {"pull-down": (Fraction(3, 2), Fraction(3, 2)), "pull-up": (Fraction(45, 73), Fraction(45, 73))}


def test_kit_runs_through_with_no_undecided_cell(kit):
    loaded, decks, _ = kit
    for results in decks.values():
        assert len(results) == 84 and not [cell for cell, result in results.items() if result["status"] == "undecided"]


IO_DRIVE = {"sg13g2_io_inv_x1": "pass", "sg13g2_io_nand2_x1": "finding", "sg13g2_io_nor2_x1": "finding",
            "sg13g2_LevelUp": "finding", "sg13g2_LevelUpInv": "finding", "sg13g2_LevelDown": "finding"}


def test_kit_io_cells_are_each_decided(io):
    loaded, decks, empty = io
    assert loaded.cells == tuple(IO_DRIVE) and empty == []
    assert {cell: result["status"] for cell, result in decks["drive"].items()} == IO_DRIVE
    assert {result["status"] for result in decks["euler"].values()} == {"pass"}
    assert {result["status"] for result in decks["pins"].values()} == {"finding"}


def test_kit_level_up_output_labelled_on_metal2_alone_is_judged(io):
    # o is labelled on Metal2 alone, and its stage is the thick-oxide inverter of W 1.9 and 3.9 um, L 0.45 um
    _, decks, _ = io
    result = decks["drive"]["sg13g2_LevelUp"]
    found = {entry["network"]: (entry["output"], Fraction(entry["worst"])) for entry in result["networks"]}
    assert found == {"pull-down": ("o", Fraction(450, 1900)), "pull-up": ("o", Fraction(450, 3900))}
    assert decks["pins"]["sg13g2_LevelUp"]["reason"].startswith("i is labelled on Metal2 alone; o is labelled")


def test_kit_level_down_breaks_between_its_thick_and_thin_oxide_inverters(io):
    _, decks, _ = io
    result = decks["euler"]["sg13g2_LevelDown"]
    assert result["least"] == {"nmos": 1, "pmos": 1}
    assert (result["status"], result["reason"]) == ("pass", "1 NMOS and 1 PMOS breaks, the least")


def beside(name):
    circuit = netlist.subcircuit(netlist.read((CASE / "beside.spice").read_text(), HV), name)
    return euler.judge(circuit, SUPPLIES, check.BOUND), set(circuit.ports)


def strips(text):
    """A row written as its islands split by |, each its diffusion nets and gate nets in turn.

    A / splits one island into strips that a tap rail joins.
    """
    columns = []
    islands = text.split("|")
    for number, island in enumerate(islands):
        for tokens in (strip.split() for strip in island.split("/")):
            for index in range(1, len(tokens), 2):
                columns.append({"island": number, "x": float(len(columns)), "net": tokens[index],
                                "left": tokens[index - 1], "right": tokens[index + 1]})
    return {"islands": len(islands), "columns": columns}


def contact(cell, x, y, net):
    cell.add(gdstk.rectangle((x - 0.08, y - 0.08), (x + 0.08, y + 0.08), layer=6))
    cell.add(gdstk.rectangle((x - 0.15, y - 0.15), (x + 0.15, y + 0.15), layer=8))
    cell.add(gdstk.Label(net, (x, y), layer=8, texttype=25))


def draw(library_gds, name, nmos, pmos):
    """The two rows as strips() reads them, with a contact and a label on every net not named $."""
    cell = library_gds.new_cell(name)
    end = 0.0
    for text, bottom, top, pad in ((nmos, 0.5, 1.5, 0.0), (pmos, 3.0, 4.5, 5.0)):
        x = 0.0
        for island in text.split("|"):
            if not island.split():
                continue
            start = x
            for index, net in enumerate(island.split()):
                if index % 2:
                    cell.add(gdstk.rectangle((x, min(bottom, pad) - 0.2), (x + 0.2, max(top, pad) + 0.2), layer=5))
                    cell.add(gdstk.rectangle((x - 0.08, pad - 0.2), (x + 0.28, pad + 0.2), layer=5))
                    contact(cell, x + 0.1, pad, net)
                    x += 0.2
                else:
                    if not net.startswith("$"):
                        contact(cell, x + 0.3, (bottom + top) / 2, net)
                    x += 0.6
            cell.add(gdstk.rectangle((start, bottom), (x, top), layer=1))
            x += 0.6
        end = max(end, x)
    cell.add(gdstk.rectangle((-0.5, 2.6), (end + 0.5, 5.6), layer=31))
    return cell


def run_deck(folder, library_gds):
    path = folder / "probe.gds"
    library_gds.write_gds(path)
    names = tuple(cell.name for cell in library_gds.cells)
    loaded = library.load(ROOT / "tests" / "cases" / "library" / "probe.toml")
    loaded = dataclasses.replace(loaded, cells=names, gds={name: path for name in names})
    report = layout.run("gate_columns.rb", loaded, folder / "out.json")
    return {name: check.read_rows(name, report[name]) for name in names}


def clocked(row, broken, whole):
    def rail(text):
        return text.replace("VSS", "VDD").replace("EN", "ENB")
    return (broken, rail(whole)) if row == "nmos" else (whole, rail(broken))


TGATE_WHOLE = ("VSS A Y A VSS | D S Q", "VDD A Y A VDD | D SB Q")
TGATE_SPLIT = ("VSS A Y | D S Q | Y A VSS", "VDD A Y | D SB Q | Y A VDD")
TGATE_NEEDLESS = [
    ("VSS A Y | Y A VSS | D S Q", "VDD A Y A VDD | D SB Q", "1 NMOS and 0 PMOS"),
    ("VSS A Y A VSS | D S Q", "VDD A Y | Y A VDD | D SB Q", "0 NMOS and 1 PMOS"),
]
BESIDE = [
    ("Y A VSS | VSS EN $ B Z", "Y A VSS EN $ B Z", "finding"),
    ("VSS A Y | VSS EN $ B Z", "Y A VSS EN $ B Z", "pass"),
    ("Z B $ EN VSS | VSS A Y", "Z B $ EN VSS A Y", "finding"),
    ("Z B $ EN VSS | Y A VSS", "Z B $ EN VSS A Y", "pass"),
]
DRAWN = ([TGATE_WHOLE, TGATE_SPLIT] + [(nmos, pmos) for nmos, pmos, _ in TGATE_NEEDLESS]
         + [clocked(row, broken, whole) for row in euler.ROWS for broken, whole, _ in BESIDE])


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    # one KLayout run for every drawn case, since each run takes seconds to start
    library_gds = gdstk.Library(unit=1e-6, precision=1e-9)
    names = {pair: draw(library_gds, f"probe_{index}", *pair).name for index, pair in enumerate(DRAWN)}
    rows = run_deck(tmp_path_factory.mktemp("drawn"), library_gds)
    return {pair: rows[name] for pair, name in names.items()}


def test_deck_reads_the_diffusion_nets_beside_each_gate(drawn):
    sides = [(column["left"], column["net"], column["right"])
             for column in drawn[clocked("nmos", *BESIDE[2][:2])]["nmos"]["columns"]]
    inner = sides[0][2]
    assert sides == [("Z", "B", inner), (inner, "EN", "VSS"), ("VSS", "A", "Y")]
    # the uncontacted diffusion between two gates is a net of its own
    assert inner.startswith("$")


def test_transmission_gate_beside_an_inverter_with_no_needless_break_passes(drawn):
    judgement, ports = beside("tgate")
    status, reason = check.compare(judgement, drawn[TGATE_WHOLE], ports)
    assert status == "pass" and reason.endswith("with the stage of XNT XPT left out")


@pytest.mark.parametrize("nmos, pmos, counts", TGATE_NEEDLESS)
def test_transmission_gate_beside_an_inverter_with_a_needless_break_is_a_finding(drawn, nmos, pmos, counts):
    judgement, ports = beside("tgate")
    status, reason = check.compare(judgement, drawn[nmos, pmos], ports)
    assert status == "finding" and reason.startswith(f"{counts} diffusion breaks, where the netlist allows 0 and 0")


def test_fingers_split_by_a_transmission_gate_read_as_two_runs(drawn):
    judgement, ports = beside("tgate")
    assert check.compare(judgement, drawn[TGATE_SPLIT], ports)[0] == "pass"


@pytest.mark.parametrize("row", euler.ROWS)
@pytest.mark.parametrize("broken, whole, status", BESIDE)
def test_break_beside_a_clocked_inverter_is_a_finding_only_on_one_net(drawn, row, broken, whole, status):
    judgement, ports = beside("clocked")
    found, reason = check.compare(judgement, drawn[clocked(row, broken, whole)], ports)
    supply = "VSS" if row == "nmos" else "VDD"
    assert found == status
    assert (f"needless {row.upper()} break" in reason and f"both carry {supply}" in reason) == (status == "finding")
    assert reason.endswith("with the stage of XNB XNE XPB XPE left out")


@pytest.mark.parametrize("nmos, pmos, counts", [
    ("VSS A Y / VSS A Y | D S Q", "VDD A Y A VDD | D SB Q", "1 NMOS and 0 PMOS"),
    ("VSS A Y A VSS | D S Q", "VDD A Y / VDD A Y | D SB Q", "0 NMOS and 1 PMOS"),
])
def test_strips_that_a_tap_rail_joins_into_one_island_are_apart(nmos, pmos, counts):
    judgement, ports = beside("tgate")
    status, reason = check.compare(judgement, {"nmos": strips(nmos), "pmos": strips(pmos)}, ports)
    assert status == "finding" and reason.startswith(f"{counts} diffusion breaks, where the netlist allows 0 and 0")


@pytest.mark.parametrize("nmos, pmos", [("W C VSS A Y", "Y A VDD C W"), ("Y A VSS C W", "W C VDD A Y")])
def test_judged_columns_in_another_order_beside_a_clocked_inverter_is_a_finding(nmos, pmos):
    judgement, ports = beside("pair")
    rows = {"nmos": strips(f"{nmos} | VSS EN $1 B Z"), "pmos": strips(f"{pmos} | VDD ENB $2 B Z")}
    status, reason = check.compare(judgement, rows, ports)
    assert status == "finding" and "the rows' gate orders differ" in reason


def test_clock_and_inverted_clock_in_one_column_pass():
    judgement, ports = beside("pair")
    rows = {"nmos": strips("W C VSS A Y | VSS EN $1 B Z"), "pmos": strips("W C VDD A Y | VDD ENB $2 B Z")}
    assert check.compare(judgement, rows, ports)[0] == "pass"


def test_layout_that_judges_another_stage_is_undecided():
    judgement, ports = beside("clocked")
    # the inverter's NMOS source reaches no supply in the layout
    rows = {"nmos": strips("Y A $9 | VSS EN $1 B Z"), "pmos": strips("Y A VDD ENB $2 B Z")}
    status, reason = check.compare(judgement, rows, ports)
    assert status == "undecided" and "disagree on the judged stages (netlist 1" in reason and "layout 0" in reason


@pytest.mark.parametrize("change, words", [
    (lambda column: column.pop("left"), "has no diffusion net on its left"),
    (lambda column: column.update(right=""), "has a garbled diffusion net on its right: ''"),
    (lambda column: column.update(left=7), "has a garbled diffusion net on its left: 7"),
    (lambda column: column.update(island=1), "lies on island 1 of 1"),
])
def test_garbled_or_missing_diffusion_net_in_the_report_fails(change, words):
    rows = {"nmos": strips("VSS A Y"), "pmos": strips("VDD A Y")}
    change(rows["pmos"]["columns"][0])
    with pytest.raises(layout.DeckError, match=f"gate_columns.rb: probe_beside: the pmos gate at x = 0.0 {words}"):
        check.read_rows("probe_beside", rows)


@pytest.mark.parametrize("change, words", [
    (lambda rows: rows.pop("pmos"), "the report does not hold the two rows nmos and pmos"),
    (lambda rows: rows["nmos"].pop("islands"), "the nmos row has no island count or no column list"),
    (lambda rows: rows["nmos"]["columns"][0].pop("x"), "a column of the nmos row has no position"),
    (lambda rows: rows["nmos"]["columns"][0].update(x=5.0), "the nmos columns are not ordered left to right at x = 1.0"),
    (lambda rows: rows["nmos"]["columns"][1].update(net=None), "the nmos gate at x = 1.0 has no gate net"),
])
def test_garbled_row_in_the_report_fails(change, words):
    rows = {"nmos": strips("VSS A Y A VSS"), "pmos": strips("VDD A Y A VDD")}
    change(rows)
    with pytest.raises(layout.DeckError, match=f"gate_columns.rb: probe_beside: {words}"):
        check.read_rows("probe_beside", rows)


def uncovered(cell):
    # poly over the whole diffusion right of the NMOS gate
    cell.add(gdstk.rectangle((0.8, -0.2), (1.4, 1.7), layer=5))


def crossed(cell):
    # a poly arm from the NMOS gate across the diffusion on its left
    cell.add(gdstk.rectangle((0, 0.95), (0.6, 1.05), layer=5))


def pronged(cell):
    # Activ in two uncontacted prongs left of the NMOS gate
    for bottom, top in ((0.5, 0.9), (1.1, 1.5)):
        cell.add(gdstk.rectangle((0, bottom), (0.6, top), layer=1))
    cell.add(gdstk.rectangle((0.6, 0.5), (1.4, 1.5), layer=1))
    cell.add(gdstk.rectangle((0.6, -0.2), (0.8, 1.7), layer=5))
    cell.add(gdstk.rectangle((0.52, -0.2), (0.88, 0.2), layer=5))
    contact(cell, 0.7, 0.0, "A")
    contact(cell, 1.1, 1.0, "Y")


@pytest.mark.parametrize("nmos, change, words", [
    ("VSS A $", uncovered, "the nmos gate at x = 1.0 has no diffusion on its right"),
    ("VSS A Y", crossed, "the nmos gate at x = 0.4 has diffusion beside it at neither side"),
    ("", pronged, "the nmos gate at x = 0.7 has 2 diffusion nets on its left"),
])
def test_gate_whose_diffusion_cannot_be_read_fails_with_the_cell_named(tmp_path, nmos, change, words):
    library_gds = gdstk.Library(unit=1e-6, precision=1e-9)
    change(draw(library_gds, "probe_beside", nmos, "VDD A Y"))
    with pytest.raises(layout.DeckError, match=f"probe_beside: {words}"):
        run_deck(tmp_path, library_gds)


def test_kit_cells_with_a_stage_left_out_are_judged_on_their_runs(kit):
    loaded, decks, _ = kit
    results = decks["euler"]
    left_out = {cell: result for cell, result in results.items() if "left out" in result}
    assert len(left_out) == 25
    assert {result["status"] for result in left_out.values()} <= {"pass", "finding"}
    assert all(result["reason"].endswith("left out") for result in left_out.values())


def test_needless_break_inside_a_run_is_a_finding():
    # the three inverters need one NMOS break between them, and the layout spends it between A and B,
    # which share VSS, while C stands apart beyond the transmission gate
    judgement, ports = beside("three")
    rows = {"nmos": strips("Y A VSS | VSS B Z | D S Q | W C VSS"), "pmos": strips("Y A VDD B Z | D SB Q | W C VDD")}
    assert check.compare(judgement, rows, ports)[0] == "finding"


THREE_AT_LEAST = ("Y A VSS B Z | W C VSS", "Y A VDD B Z | W C VDD")
THREE_PAST_LEAST = ("Y A VSS | VSS B Z | W C VSS", "Y A VDD B Z | W C VDD")
TWO_AT_LEAST = ("U E VSS F V", "U E VDD F V")
TWO_PAST_LEAST = ("U E VSS | VSS F V", "U E VDD F V")


@pytest.mark.parametrize("first_three", [True, False])
@pytest.mark.parametrize("three, two, status", [
    (THREE_AT_LEAST, TWO_AT_LEAST, "pass"),
    (THREE_PAST_LEAST, TWO_AT_LEAST, "finding"),
    (THREE_AT_LEAST, TWO_PAST_LEAST, "finding"),
])
def test_each_run_is_held_to_the_least_of_its_own_stages(three, two, status, first_three):
    # the three inverters need one break in each row and the two need none, while all five together
    # need two, so a break past a run's own least leaves the cell within the least of all five
    judgement, ports = beside("five")
    assert judgement.least == {"nmos": 2, "pmos": 2}
    rows = {}
    for row, (mine, theirs, gate) in zip(euler.ROWS, zip(three, two, ("D S Q", "D SB Q"))):
        runs = (mine, gate, theirs) if first_three else (theirs, gate, mine)
        rows[row] = strips(" | ".join(runs))
    found, reason = check.compare(judgement, rows, ports)
    assert found == status
    if status == "finding":
        assert "PMOS diffusion breaks among the judged columns between x = " in reason
        assert "where their own stages allow" in reason and reason.endswith("with the stage of XNT XPT left out")


def test_two_finger_cell_names_an_arrangement_of_fingers_that_reaches_the_least():
    # with each device's two fingers side by side the PMOS chain breaks twice, as on the kit's nor3_2
    circuit = netlist.subcircuit(netlist.read((CASE / "fingers.spice").read_text(), HV), "nor3_fingers")
    judgement, ports = euler.judge(circuit, SUPPLIES, check.BOUND), set(circuit.ports)
    side_by_side = {"nmos": strips("VSS A Y A VSS B Y B VSS C Y C VSS"),
                    "pmos": strips("VDD A p1 A VDD | p1 B p2 B p1 | p2 C Y C p2")}
    status, reason = check.compare(judgement, side_by_side, ports)
    assert status == "finding"
    assert reason == ("0 NMOS and 2 PMOS diffusion breaks, where the netlist allows 0 and 0 "
                      "(gate columns in the order A B C C B A)")
    # the named arrangement, drawn, is one strip in each row
    choice = judgement.front[0]
    drawn = {row: strips(" ".join(choice.islands[row][0])) for row in euler.ROWS}
    assert [column["net"] for column in drawn["pmos"]["columns"]] == list(choice.order)
    assert check.compare(judgement, drawn, ports) == ("pass", "0 NMOS and 0 PMOS breaks, the least")


def test_klayout_message_is_passed_on_whole():
    text = ("ERROR: RuntimeError: /tmp/nokit.gds: probe: a gate at (0,0;1,1) is neither in NWell and pSD nor out "
            "of both\n  decks/devices.rb:20:in `block in <main>'\n  decks/cells.rb:40:in `each_cell'\n")
    assert layout.message(text) == ("/tmp/nokit.gds: probe: a gate at (0,0;1,1) is neither in NWell and pSD nor "
                                    "out of both")


def test_gate_in_pSD_alone_stops_the_run_with_the_whole_message(tmp_path):
    library_gds = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = draw(library_gds, "probe_inv", "VSS A Y", "VDD A Y")
    cell.add(gdstk.rectangle((-0.5, 0.3), (2.0, 1.7), layer=14))
    path = tmp_path / "probe.gds"
    library_gds.write_gds(path)
    with pytest.raises(layout.DeckError, match=f"devices.rb: {path}: probe_inv: a gate at .* is neither in NWell "
                                               "and pSD nor out of both$"):
        layout.run("devices.rb", probe_library(tmp_path, "probe_inv", path), tmp_path / "out.json")


def test_unreadable_gds_names_the_file_and_the_reason(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(layout.DeckError, match=f"probe_inv: the layout {path} cannot be read "
                                               r"\(Stream has unknown format: .*\)$"):
        layout.run("gate_columns.rb", probe_library(tmp_path, "probe_inv", path), tmp_path / "out.json")


@pytest.mark.parametrize("spice, cell, words", [
    ("garbled.spice", "garbled", "line 2: cannot read the number '0.3x'"),
    ("aoi_ab_cde.spice", "probe_inv", "cell probe_inv is not in the netlist"),
])
def test_netlist_that_cannot_be_read_names_the_file(spice, cell, words):
    path = CASE / spice
    found = dataclasses.replace(probe_library(None, cell, path), netlist={cell: path})
    with pytest.raises(netlist.NetlistError, match=f"{path}: {words}"):
        check.circuits_of(found)


@pytest.mark.parametrize("key, layer", [("activ", 1), ("gate_poly", 5)])
def test_layout_with_no_shape_on_a_device_layer_stops_the_run(tmp_path, key, layer):
    # yq_hv_inv_1 with every shape of one layer taken out, as a library file with that layer's number wrong reads it
    source = ROOT / "build" / "gds" / "yq_hv_inv_1.gds"
    assert source.is_file(), f"{source} is missing; make cells builds it"
    cells = gdstk.read_gds(source)
    for cell in cells.cells:
        cell.filter([(layer, 0)], remove=True)
    path = tmp_path / "stripped.gds"
    cells.write_gds(path)
    found = library.load(ROOT / "libraries" / "yq_hv.toml")
    found = dataclasses.replace(found, cells=("yq_hv_inv_1",), gds={"yq_hv_inv_1": path})
    with pytest.raises(layout.DeckError, match=f"{path}: yq_hv_inv_1: layer {key} \\({layer}/0\\) holds no shape, "
                                               "where the netlist .*yq_hv_inv_1.spice has 2 transistors"):
        check.run(found, tmp_path)


def test_report_lists_the_layers_with_no_shape_in_any_cell(proof_set, kit):
    _, _, empty = proof_set
    # yq_hv draws no Via1 and no Metal2, and the kit's library no ThickGateOx
    assert empty == ["via1", "metal2", "metal2_label"] and kit[2] == ["thick_oxide"]


@pytest.mark.parametrize("report, words", [
    ({"cells": {"probe_inv": {}}}, "holds no cells or no census of their layers"),
    ({"cells": {"probe_inv": {}}, "shapes": {"probe_inv": {"activ": "2"}}}, "census of probe_inv's layers .* garbled"),
    ({"cells": {"probe_inv": {}}, "shapes": {}}, "no result for probe_inv"),
])
def test_deck_report_without_a_whole_census_fails(tmp_path, monkeypatch, report, words):
    def deck(arguments, **_):
        out = next(argument[4:] for argument in arguments if argument.startswith("out="))
        Path(out).write_text(json.dumps(report))
        return subprocess.CompletedProcess(arguments, 0, "", "")
    monkeypatch.setattr(layout.subprocess, "run", deck)
    with pytest.raises(layout.DeckError, match=f"gate_columns.rb: .*{words}"):
        layout.run("gate_columns.rb", probe_library(tmp_path, "probe_inv", tmp_path / "none.gds"), tmp_path / "out.json")
