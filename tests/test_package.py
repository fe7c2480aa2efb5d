import json
import subprocess
import xml.etree.ElementTree as ElementTree
import zipfile
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
PACKAGE = ROOT / "build" / "package"
RUN = PACKAGE / "run"
QA = ROOT / "build" / "qa" / "sg13g2_stdcell" / "report.json"
DECKS = ("cells.rb", "devices.rb", "gate_columns.rb", "picture.rb", "pin_access.rb")


def read(path, made_by):
    assert path.is_file(), f"{path} is missing; {made_by} writes it"
    return json.loads(path.read_text())


@pytest.fixture(scope="module")
def reports():
    return read(RUN / "sg13g2_stdcell" / "report.json", "make package"), read(QA, "make qa")


def counts(decks):
    return {deck: dict(Counter(result["status"] for result in results.values())) for deck, results in decks.items()}


def test_wheel_holds_the_decks():
    wheels = sorted(PACKAGE.glob("yokeqa-*.whl"))
    assert len(wheels) == 1, f"no single wheel in {PACKAGE}; make package builds it"
    names = set(zipfile.ZipFile(wheels[0]).namelist())
    assert {f"yokeqa/decks/{deck}" for deck in DECKS} <= names


def test_installed_package_is_not_the_repository():
    python = PACKAGE / "venv" / "bin" / "python"
    assert python.is_file(), f"{python} is missing; make package makes it"
    found = subprocess.run([python, "-c", "import yokeqa; print(yokeqa.__file__)"], cwd=RUN, capture_output=True,
                           text=True, check=True)
    assert Path(found.stdout.strip()).resolve().is_relative_to((PACKAGE / "venv" / "lib").resolve())


def test_installed_package_gives_the_counts_of_make_qa(reports):
    installed, built = reports
    assert counts(installed["decks"]) == counts(built["decks"])
    assert installed == built


def test_installed_package_junit_gives_the_counts_of_its_report(reports):
    installed, _ = reports
    suites = ElementTree.parse(RUN / "junit.xml").getroot()
    # the kit's library is judged in report mode, where only an undecided cell fails
    for deck, found in counts(installed["decks"]).items():
        suite = suites.find(f"testsuite[@name='sg13g2_stdcell.{deck}']")
        assert {key: int(suite.get(key)) for key in ("tests", "failures", "errors", "skipped")} == \
            {"tests": sum(found.values()), "failures": 0, "errors": found.get("undecided", 0),
             "skipped": found.get("not applicable", 0)}
