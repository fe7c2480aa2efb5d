from pathlib import Path

import pytest

from cells.probe import ProbeError, reported

CASES = Path(__file__).parent / "cases" / "probe"


def test_rules_of_both_checks():
    assert reported(CASES / "both_fail.json") == ["NW.c1", "pSD.b"]


def test_clean_report():
    assert reported(CASES / "clean.json") == []


@pytest.mark.parametrize("case", ["drc_error.json", "no_abutment.json", "garbled.json", "missing.json"])
def test_report_that_cannot_decide(case):
    with pytest.raises(ProbeError):
        reported(CASES / case)
