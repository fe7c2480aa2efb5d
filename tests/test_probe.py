from pathlib import Path

import pytest

from cells.probe import ProbeError, main, reported, reported_routed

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
