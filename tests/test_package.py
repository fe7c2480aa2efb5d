import json
import subprocess
import xml.etree.ElementTree as ElementTree
import zipfile
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
FOLDER = ROOT / "build" / "package.folder"
QA = ROOT / "build" / "qa" / "sg13g2_stdcell" / "report.json"
DECKS = ("cells.rb", "devices.rb", "gate_columns.rb", "picture.rb", "pin_access.rb")


def read(path, made_by):
    assert path.is_file(), f"{path} is missing; {made_by} writes it"
    return json.loads(path.read_text())


@pytest.fixture(scope="module")
def package():
    assert FOLDER.is_file(), f"{FOLDER} is missing; make package writes it"
    folder = Path(FOLDER.read_text().strip())
    assert folder.is_dir(), f"{folder}, which {FOLDER} names, is missing; make package makes it"
    return folder


@pytest.fixture(scope="module")
def reports(package):
    return read(package / "run" / "sg13g2_stdcell" / "report.json", "make package"), read(QA, "make qa")


def test_environment_lies_outside_the_repository(package):
    assert not package.resolve().is_relative_to(ROOT.resolve())


def counts(decks):
    return {deck: dict(Counter(result["status"] for result in results.values())) for deck, results in decks.items()}


def test_wheel_holds_the_decks(package):
    wheels = sorted(package.glob("yokeqa-*.whl"))
    assert len(wheels) == 1, f"no single wheel in {package}; make package builds it"
    names = set(zipfile.ZipFile(wheels[0]).namelist())
    assert {f"yokeqa/decks/{deck}" for deck in DECKS} <= names


def test_installed_package_is_not_the_repository(package):
    python = package / "venv" / "bin" / "python"
    assert python.is_file(), f"{python} is missing; make package makes it"
    found = subprocess.run([python, "-c", "import yokeqa; print(yokeqa.__file__)"], cwd=package / "run",
                           capture_output=True, text=True, check=True)
    assert Path(found.stdout.strip()).resolve().is_relative_to((package / "venv" / "lib").resolve())


def test_installed_package_gives_the_counts_of_make_qa(reports):
    installed, built = reports
    assert counts(installed["decks"]) == counts(built["decks"])
    assert installed == built


def test_installed_package_junit_gives_the_counts_of_its_report(package, reports):
    installed, _ = reports
    suites = ElementTree.parse(package / "run" / "junit.xml").getroot()
    # the kit's library is judged in report mode, where only an undecided cell fails
    for deck, found in counts(installed["decks"]).items():
        suite = suites.find(f"testsuite[@name='sg13g2_stdcell.{deck}']")
        assert {key: int(suite.get(key)) for key in ("tests", "failures", "errors", "skipped")} == \
            {"tests": sum(found.values()), "failures": 0, "errors": found.get("undecided", 0),
             "skipped": found.get("not applicable", 0)}
