from pathlib import Path

import pytest

from cells.probe import ProbeError, main, reported

CASES = Path(__file__).parent / "cases" / "probe"


def test_rules_of_both_checks():
    assert reported(CASES / "both_fail.json") == ["NW.c1", "pSD.b"]


def test_clean_report():
    assert reported(CASES / "clean.json") == []


@pytest.mark.parametrize("case", ["drc_error.json", "no_abutment.json", "garbled.json", "missing.json"])
def test_report_that_cannot_decide(case):
    with pytest.raises(ProbeError):
        reported(CASES / case)


def test_unknown_probe_name_fails(capsys):
    assert main(["--out", "build/probe-none", "nosuch"]) == 1
    assert "no probe named nosuch" in capsys.readouterr().out
