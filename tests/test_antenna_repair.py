import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import pytest

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "antenna" / "wire_with_room.def"
RATIO = re.compile(r"Pin:\s+load/A .*?Layer: Metal2\s+Partial area ratio:\s+[\d.]+\s+Required ratio:\s+[\d.]+ \(Gate area\)"
                   r"\s+Cumulative area ratio:\s+([\d.]+)\s+Required ratio:\s+([\d.]+) \(Cumulative area\)", re.S)


class Check(NamedTuple):
    violations: int
    ratio: float
    required: float


class Run(NamedTuple):
    before: Check
    inserted: list
    after: Check


def overlay(folder):
    result = subprocess.run([sys.executable, "-m", "block.overlay", "--out", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def repair(platform, folder):
    environment = dict(os.environ, PLATFORM_DIR=str(platform), DEF=str(CASE), REPAIRED_DEF=str(folder / "repaired.def"))
    result = subprocess.run(["openroad", "-exit", "-no_init", str(ROOT / "block" / "antenna.tcl")],
                            capture_output=True, text=True, env=environment, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    checks = {}
    for when in ("before", "after"):
        found = re.search(rf"^antenna check {when} repair$(.*?)^antenna violations {when} repair: (\d+)$", output, re.M | re.S)
        assert found, f"no antenna check {when} repair in the output of OpenROAD\n{output}"
        ratio = RATIO.search(found.group(1))
        assert ratio, f"no Metal2 ratio on load/A {when} repair in the output of OpenROAD\n{output}"
        checks[when] = Check(int(found.group(2)), float(ratio.group(1)), float(ratio.group(2)))
    inserted = re.findall(r"^inserted (\S+) (\S+) on (.*)$", output, re.M)
    return Run(checks["before"], inserted, checks["after"])


@pytest.fixture(scope="module")
def repaired(tmp_path_factory):
    folder = tmp_path_factory.mktemp("antenna")
    return repair(overlay(folder / "platform"), folder)


def test_long_wire_breaks_the_ratio_before_repair(repaired):
    assert repaired.before.violations == 1
    assert repaired.before.ratio > repaired.before.required == 200


def test_repair_inserts_one_yq_hv_antenna_1_on_the_wire(repaired):
    assert [(master, nets) for _, master, nets in repaired.inserted] == [("yq_hv_antenna_1", "wire")]


def test_no_violation_is_left_with_the_wire_in_place(repaired):
    # the drawn 1 mm stays on the pin, and the diode's 0.214 um2 of
    # diffusion lifts the kit's cumulative limit from 200 to 4274
    assert repaired.after.violations == 0
    assert repaired.after.ratio >= repaired.before.ratio
    assert repaired.after.required > repaired.after.ratio


def test_without_an_antenna_cell_nothing_is_inserted(tmp_path):
    platform = overlay(tmp_path / "platform")
    lef = platform / "yq_hv.lef"
    text = lef.read_text()
    assert text.count("CLASS CORE ANTENNACELL ;") == 1
    lef.write_text(text.replace("CLASS CORE ANTENNACELL ;", "CLASS CORE ;"))
    run = repair(platform, tmp_path)
    assert run.inserted == [] and run.after.violations == 1
