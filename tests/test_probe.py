from pathlib import Path

import pytest

from cells.probe import PROBES, ROUTED, ProbeError, expected, main, missed, reported, reported_routed

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "probe"


def test_rules_of_both_checks():
    assert reported(CASES / "both_fail.json") == ["NW.c1", "pSD.b"]


def test_clean_report():
    assert reported(CASES / "clean.json") == []


@pytest.mark.parametrize("case", ["drc_error.json", "no_abutment.json", "garbled.json", "missing.json"])
def test_report_that_cannot_decide(case):
    with pytest.raises(ProbeError):
        reported(CASES / case)


def test_rule_named_by_the_routed_check():
    assert reported_routed(CASES / "routed_found.json") == ["TGO.f", "lvs"]


def test_routed_check_that_found_nothing():
    assert reported_routed(CASES / "routed_not_found.json") == []


@pytest.mark.parametrize("case, message", [("routed_garbled.json", "names no rule"),
                                           ("garbled.json", "no signoff report"),
                                           ("both_fail.json", "check routed did not run")])
def test_routed_report_that_cannot_decide(case, message):
    with pytest.raises(ProbeError, match=message):
        reported_routed(CASES / case)


def test_unknown_probe_name_fails(capsys):
    assert main(["--out", "build/probe-none", "nosuch"]) == 1
    assert "no probe named nosuch" in capsys.readouterr().out


@pytest.mark.parametrize("rule, rules, miss", [
    (None, [], False),
    (None, ["NW.e1"], True),
    ("NW.c1", ["NW.c1", "NW.e1"], False),
    ("NW.c1", ["NW.e1"], True),
    (("NW.e1",), ["NW.e1"], False),
    (("NW.e1",), ["NW.c1", "NW.e1"], True),
    (("NW.e1",), [], True),
    (("NW.c1", "NW.e1"), ["NW.e1", "NW.c1"], False),
])
def test_probe_verdict(rule, rules, miss):
    assert missed(rule, rules) is miss


def test_expected_rules_in_the_report():
    assert [expected(rule) for rule in (None, "pSD.i1", ("NW.e1",))] == ["nothing", "pSD.i1", "only NW.e1"]


def test_every_probe_finds_the_text_that_it_moves_once():
    for name, edits, _ in PROBES + ROUTED:
        for path, old, _ in edits:
            assert (ROOT / path).read_text().count(old) == 1, (name, path, old)
