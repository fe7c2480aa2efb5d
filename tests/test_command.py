import copy
import json
import os
import shutil
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from yokeqa import check, layout, library

ROOT = Path(__file__).parent.parent
KIT = ROOT / "libraries" / "sg13g2_stdcell.toml"
# five of the kit's cells in gate mode, with a finding in each deck
KIT_CELLS = ROOT / "tests" / "cases" / "command" / "kit_cells.toml"
PROBE = ROOT / "tests" / "cases" / "library" / "probe.toml"
OUTCOMES = ("failure", "error", "skipped")


def judge(folder, mode):
    """yokeqa check on the five kit cells in the given mode, by path, with its report and its JUnit cases."""
    path = folder / "kit_cells.toml"
    path.write_text(KIT_CELLS.read_text().replace('mode = "gate"', f'mode = "{mode}"'))
    code = check.main(["check", str(path), "--out", str(folder), "--junit", str(folder / "junit.xml")])
    report = json.loads((folder / "kit_cells" / "report.json").read_text())
    return code, report, ElementTree.parse(folder / "junit.xml").getroot()


@pytest.fixture(scope="module")
def gate(tmp_path_factory):
    # the one run of the decks in this file, since KLayout takes about 4 s to start on this machine
    return judge(tmp_path_factory.mktemp("gate"), "gate")


def rejudged(folder, mode, decks, empty):
    """The command again in the given mode on verdicts that the decks gave before."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(check, "run", lambda loaded, out: (copy.deepcopy(decks), empty))
        return judge(folder, mode)


@pytest.fixture(scope="module", params=["gate", "report"])
def judged(request, gate, tmp_path_factory):
    if request.param == "gate":
        return "gate", *gate
    _, report, _ = gate
    return "report", *rejudged(tmp_path_factory.mktemp("report"), "report", report["decks"], report["unused layers"])


def outcome(case):
    found = [child.tag for child in case if child.tag in OUTCOMES]
    assert len(found) <= 1
    return found[0] if found else "passed"


def cases(suites):
    return {(case.get("classname"), case.get("name")): case for case in suites.iter("testcase")}


def test_exit_status_follows_the_mode(judged):
    mode, code, report, _ = judged
    statuses = Counter(result["status"] for results in report["decks"].values() for result in results.values())
    assert statuses["finding"] == 6 and statuses["undecided"] == 0
    assert code == (1 if mode == "gate" else 0)


def test_junit_has_one_case_for_each_deck_and_cell(judged):
    _, _, report, suites = judged
    assert set(cases(suites)) == {(f"kit_cells.{deck}", cell) for deck, results in report["decks"].items()
                                  for cell in results}


def test_junit_counts_equal_the_report(judged):
    mode, _, report, suites = judged
    totals = Counter()
    for deck, results in report["decks"].items():
        statuses = Counter(result["status"] for result in results.values())
        expected = {"tests": len(results), "failures": statuses["finding"] if mode == "gate" else 0,
                    "errors": statuses["undecided"], "skipped": statuses["not applicable"]}
        suite = suites.find(f"testsuite[@name='kit_cells.{deck}']")
        assert {key: int(suite.get(key)) for key in expected} == expected
        assert Counter(outcome(case) for case in suite) == Counter(
            {"failure": expected["failures"], "error": expected["errors"], "skipped": expected["skipped"],
             "passed": len(results) - expected["failures"] - expected["errors"] - expected["skipped"]}) - Counter()
        totals.update(expected)
    assert {key: int(suites.get(key)) for key in totals} == dict(totals)


def test_finding_fails_in_gate_mode_and_passes_with_its_reason_in_report_mode(judged):
    mode, _, report, suites = judged
    found = cases(suites)
    for deck, results in report["decks"].items():
        for cell, result in results.items():
            case = found[f"kit_cells.{deck}", cell]
            assert case.get("file") == report["files"][cell]["gds"]
            if result["status"] == "finding" and mode == "gate":
                assert outcome(case) == "failure" and case.find("failure").get("message") == result["reason"]
            elif result["status"] == "not applicable":
                assert outcome(case) == "skipped" and case.find("skipped").get("message") == result["reason"]
            else:
                assert outcome(case) == "passed"
                assert case.findtext("system-out") == f"{result['status']}: {result['reason']}"


@pytest.mark.parametrize("mode", ["gate", "report"])
def test_undecided_cell_is_an_error_and_fails_in_both_modes(tmp_path, gate, mode):
    _, report, _ = gate
    decks = copy.deepcopy(report["decks"])
    decks["euler"]["sg13g2_a21oi_1"] = {"status": "undecided", "reason": "the search reached its bound of 1 states"}
    code, written, suites = rejudged(tmp_path, mode, decks, report["unused layers"])
    assert code == 1 and written["decks"] == decks
    suite = suites.find("testsuite[@name='kit_cells.euler']")
    assert int(suite.get("errors")) == 1 and int(suite.get("failures")) == (1 if mode == "gate" else 0)
    case = suite.find("testcase[@name='sg13g2_a21oi_1']")
    assert outcome(case) == "error" and case.find("error").get("message") == "the search reached its bound of 1 states"


def test_junit_stops_on_a_status_it_does_not_know():
    loaded = library.load(PROBE)
    with pytest.raises(layout.DeckError, match="euler: probe_inv: unknown status 'waived'"):
        check.junit(loaded, {"euler": {"probe_inv": {"status": "waived", "reason": "no reason"}}})


def test_one_cell_by_path_is_judged_with_its_reference_inverter_from_another_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert check.main(["check", str(ROOT / "libraries" / "yq_hv.toml"), "--cell", "yq_hv_nand2_1", "--out", "qa"]) == 0
    report = json.loads((tmp_path / "qa" / "yq_hv" / "report.json").read_text())
    assert all(set(results) == {"yq_hv_nand2_1", "yq_hv_inv_1"} for results in report["decks"].values())
    assert report["decks"]["drive"]["yq_hv_nand2_1"]["reference cell"] == "yq_hv_inv_1"
    # yq_hv.toml names its GDS and netlists from its own folder, libraries/
    files = report["files"]["yq_hv_nand2_1"]
    assert Path(files["gds"]) == ROOT.resolve() / "build" / "gds" / "yq_hv_nand2_1.gds"
    assert Path(files["netlist"]) == ROOT.resolve() / "cells" / "yq_hv_nand2_1.spice"


@pytest.mark.parametrize("cell, cells", [
    ("sg13g2_a21o_2", ("sg13g2_a21o_2", "sg13g2_inv_2")),
    ("sg13g2_sighold", ("sg13g2_inv_1", "sg13g2_sighold")),
    ("sg13g2_inv_4", ("sg13g2_inv_4",)),
    ("sg13g2_tiehi", ("sg13g2_tiehi",)),
])
def test_one_cell_takes_the_reference_inverter_it_needs(cell, cells):
    loaded = check.read_library(str(KIT), ROOT, cell)
    assert loaded.cells == cells and set(loaded.gds) == set(loaded.netlist) == set(cells)


def test_unknown_cell_fails_with_exit_2(tmp_path, capsys):
    assert check.main(["check", str(KIT), "--cell", "nokit_inv_1", "--out", str(tmp_path)]) == 2
    assert f"{KIT}: no cell nokit_inv_1 among its 84 cells" in capsys.readouterr().err


def test_relative_paths_follow_the_file_and_variables_still_expand(tmp_path, monkeypatch):
    folder = tmp_path / "elsewhere"
    shutil.copytree(PROBE.parent, folder)
    monkeypatch.chdir(tmp_path)
    loaded = library.load(Path("elsewhere") / "probe.toml")
    assert loaded.gds["probe_inv"] == tmp_path / "elsewhere" / "layout_stand_in"
    assert loaded.netlist["probe_inv"] == tmp_path / "elsewhere" / "cell.spice"
    assert loaded.layer_map == Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


@pytest.mark.parametrize("given, found", [
    ("yq_hv", "ROOT/libraries/yq_hv.toml"),
    ("libraries/yq_hv.toml", "libraries/yq_hv.toml"),
    ("nokit.toml", "nokit.toml"),
    ("nokit/library", "nokit/library"),
])
def test_library_is_a_path_or_a_name(given, found):
    assert library.find(given, Path("ROOT")) == Path(found)


def test_help_names_a_file_that_loads(monkeypatch, capsys):
    with pytest.raises(SystemExit) as stopped:
        check.main(["check", "--help"])
    written = " ".join(capsys.readouterr().out.split())
    assert stopped.value.code == 0 and "libraries/yq_hv.toml" in written
    assert "exit status 0 when the run passes, 1 on a finding in gate mode or an undecided cell, 2 when" in written
    monkeypatch.chdir(ROOT)
    assert check.read_library("libraries/yq_hv.toml", Path.cwd()).name == "yq_hv"


def garbled(folder):
    path = folder / "garbled.toml"
    path.write_text('name = "garbled"\ncells = ["sg13g2_inv_1",\n')
    return path


def gds(folder):
    drawn = gdstk.Library(unit=1e-6, precision=1e-9)
    drawn.new_cell("nokit_inv_1").add(gdstk.rectangle((0, 0), (1, 1), layer=1))
    drawn.write_gds(folder / "nokit_inv_1.gds")
    return folder / "nokit_inv_1.gds"


@pytest.mark.parametrize("given, words", [
    (lambda folder: folder / "nokit.toml", "nokit.toml: no library file"),
    (lambda folder: folder, ": a folder, not a library file"),
    (garbled, "garbled.toml: not a library file"),
    (gds, "nokit_inv_1.gds: not a library file"),
    (lambda folder: "nokit", "libraries/nokit.toml: no library file"),
])
def test_library_file_that_cannot_run_fails_with_exit_2_and_its_path(tmp_path, monkeypatch, capsys, given, words):
    monkeypatch.chdir(tmp_path)
    argument = given(tmp_path)
    assert check.main(["check", str(argument), "--out", "qa"]) == 2
    error = capsys.readouterr().err
    assert words in error and (str(argument) in error or argument == "nokit")


def test_deck_that_cannot_run_fails_with_exit_2_and_the_file(tmp_path, capsys):
    # the probe library's layout is a stand-in that is not a GDS file
    assert check.main(["check", str(PROBE), "--out", str(tmp_path)]) == 2
    assert "layout_stand_in" in capsys.readouterr().err


def test_run_that_stops_leaves_no_junit_file(tmp_path):
    junit = tmp_path / "junit.xml"
    junit.write_text("<testsuites/>")
    assert check.main(["check", str(tmp_path / "nokit.toml"), "--junit", str(junit)]) == 2
    assert not junit.exists()
