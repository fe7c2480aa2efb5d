import copy
import json
import os
from pathlib import Path

import pytest

from yokeqa import access, check, liberty, report

ROOT = Path(__file__).parent.parent
KIT_REPORT = ROOT / "build" / "qa" / "sg13g2_stdcell" / "report.json"
KIT_LIBERTY = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
COMMITTED = ROOT / "doc" / "kit_findings_tables.rst"
POINTS = ROOT / "tests" / "fixtures" / "sg13g2_stdcell_pin_access.txt"
DECKS_DOC = ROOT / "doc" / "decks.rst"


@pytest.fixture(scope="module")
def kit():
    assert KIT_REPORT.is_file(), f"{KIT_REPORT} is missing; make qa writes it"
    return report.load(KIT_REPORT)


@pytest.fixture(scope="module")
def timing():
    return liberty.read(KIT_LIBERTY.read_text())


def test_every_verdict_that_is_not_a_pass_has_a_row(kit):
    written = report.text(kit, "report.json")
    rows = [line for line in written.splitlines() if line.startswith("   * - sg13g2_")]
    others = sum(result["status"] != "pass" for results in kit["decks"].values() for result in results.values())
    # the table of every cell's statuses adds a row for each cell, and the second-source table of the
    # Euler findings a row for each of them
    euler = sum(result["status"] == "finding" for result in kit["decks"]["euler"].values())
    assert len(rows) == 84 + others + euler


def test_counts_of_each_deck_cover_all_84_cells(kit):
    for results in kit["decks"].values():
        assert len(results) == 84 and not [cell for cell, result in results.items() if result["status"] == "undecided"]


@pytest.mark.parametrize("deck, reason, figure", [
    ("euler", "2 NMOS and 1 PMOS diffusion breaks, where the netlist allows 1 and 1 (gate columns in the order A)",
     ("2 and 1 breaks", "1 and 1")),
    ("euler", "1 NMOS and 0 PMOS diffusion breaks among the judged columns between x = 1 and 2, where their own "
              "stages allow 0 and 0 (gate columns in the order A)", ("1 and 0 breaks", "0 and 0")),
    ("euler", "the rows' gate orders differ, NMOS A B and PMOS B A", ("two orders", "one order")),
])
def test_euler_figures_are_read_from_the_reason(deck, reason, figure):
    assert report.euler_figure("probe", {"status": "finding", "reason": reason}) == figure


def test_unreadable_euler_finding_fails():
    with pytest.raises(report.ReportError, match="probe: the euler finding cannot be read"):
        report.euler_figure("probe", {"status": "finding", "reason": "3 breaks, where 2 would do"})


@pytest.mark.parametrize("first, second", [((0.6, 0.3), (0.9, 0.3)), ((0.9, 0.3), (0.6, 0.3))])
def test_drive_figure_names_the_network_furthest_over_in_either_order(first, second):
    networks = [{"output": "Y", "network": name, "status": "judged", "worst_value": worst, "reference_value": reference}
                for name, (worst, reference) in zip(("pull-down", "pull-up"), (first, second))]
    figure, limit = report.drive_figure("probe", {"status": "finding", "networks": networks})
    furthest = "pull-down" if first[0] > second[0] else "pull-up"
    assert figure == f"L/W 0.9000, Y's {furthest}" and limit == "0.3000"


@pytest.mark.parametrize("first, second", [(("A", 1, 1), ("B", 0, 2)), (("B", 0, 2), ("A", 1, 1))])
def test_pins_figure_names_the_pin_with_fewest_hits_in_either_order(first, second):
    pins = {pin: {"metal2": [0.0] * metal2, "metal1": [0.0] * metal1} for pin, metal2, metal1 in (first, second)}
    assert report.pins_figure("probe", {"status": "finding", "pins": pins}) == ("0 and 2 on B", "2 and 1")


def test_whole_row_findings_match_the_islands_of_the_gds(kit):
    # with every stage judged the deck counts islands less one in each row; beside a stage left out it
    # counts only the breaks between judged columns, which the islands bound from above
    layers = {key: tuple(value) for key, value in kit["layers"].items()}
    rows = report.euler_sources(kit, layers)
    assert len(rows) == 17
    for cell, deck, islands, counted in rows:
        if deck == "two orders":
            continue
        breaks = [int(value) for value in deck.split()[0:3:2]]
        found = [int(value) for value in islands.split()[0:3:2]]
        if counted == "whole rows":
            assert found == [value + 1 for value in breaks], cell
        else:
            assert all(count - 1 >= value for count, value in zip(found, breaks)), cell


def test_drive_findings_follow_the_liberty_slopes(kit, timing):
    rows, ratios = report.drive_sources(kit, timing)
    assert len(rows) == 29 and len(ratios) == 28
    assert [row[-1] for row in rows if row[0] == "sg13g2_sighold"] == [
        "not compared, sg13g2_sighold has no rise arc to SH in the Liberty"]
    for cell, (edge, deck, measured) in ratios.items():
        # NMOS stacks of the 0.13 um devices drive more than their L/W says, and PMOS ones about as much
        low, high = (0.7, 0.9) if edge == "fall" else (0.9, 1.1)
        assert low <= measured / deck <= high, (cell, edge, deck, measured)


def test_the_other_edge_would_miss_by_far(kit, timing):
    # NAND2's pull-down finding set against its rising delay, through the parallel PMOS
    own = max(report.slopes(timing, "sg13g2_nand2_1", "Y", "rise").values())
    reference = max(report.slopes(timing, "sg13g2_inv_1", "Y", "rise").values())
    assert own / reference / 2.0 < 0.7


def test_committed_tables_are_the_report_of_the_decks(kit, timing, monkeypatch):
    # the tables name the access points' file as make report gives it, from the repository's root
    monkeypatch.chdir(ROOT)
    built = report.text(kit, "build/qa/sg13g2_stdcell/report.json", timing, access.read(POINTS.relative_to(ROOT)))
    assert COMMITTED.read_text() == built


@pytest.mark.parametrize("change, words", [
    (lambda data: data.pop("decks"), "garbled"),
    (lambda data: data["decks"].pop("pins"), "does not hold the decks"),
    (lambda data: data["decks"]["drive"].pop("sg13g2_inv_1"), "other cells"),
    (lambda data: data["decks"]["euler"]["sg13g2_inv_1"].update(status="fine"), "no status or reason"),
])
def test_garbled_report_fails(kit, tmp_path, change, words):
    data = copy.deepcopy(kit)
    change(data)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    with pytest.raises(report.ReportError, match=words):
        report.load(path)


def test_missing_report_or_liberty_fails_with_exit_2(tmp_path, capsys, kit):
    assert check.main(["report", "nokit", "--out", str(tmp_path)]) == 2
    assert "no report; yokeqa check writes it" in capsys.readouterr().err
    (tmp_path / "sg13g2_stdcell").mkdir()
    (tmp_path / "sg13g2_stdcell" / "report.json").write_text(json.dumps(kit))
    assert check.main(["report", "sg13g2_stdcell", "--out", str(tmp_path), "--liberty", str(tmp_path / "none.lib")]) == 2
    assert "none.lib: no Liberty" in capsys.readouterr().err


def blocks(language):
    """The code blocks of doc/decks.rst in one language, each as its text."""
    found, block = [], None
    for line in DECKS_DOC.read_text().splitlines() + [""]:
        if line == f".. code-block:: {language}":
            block = []
        elif block is not None and line and not line.startswith("   "):
            found.append("\n".join(block).strip("\n") + "\n")
            block = None
        elif block is not None:
            block.append(line[3:])
    if block is not None:
        found.append("\n".join(block).strip("\n") + "\n")
    return found


def test_report_examples_in_the_docs_are_entries_of_the_kit_report(kit):
    # each example is one cell's result under its deck's key, the Euler one with its layout rows left out
    examples = [json.loads(text) for text in blocks("json")]
    assert [deck for example in examples for deck in example] == ["euler", "drive", "pins"]
    for example in examples:
        (deck, cells), = example.items()
        (cell, entry), = cells.items()
        expected = {key: value for key, value in kit["decks"][deck][cell].items()
                    if not (deck == "euler" and key == "layout")}
        assert entry == expected, f"{deck} {cell}"


def test_worked_library_file_in_the_docs_is_the_tested_one():
    assert blocks("toml") == [(ROOT / "tests" / "cases" / "library" / "two_cells.toml").read_text()]
