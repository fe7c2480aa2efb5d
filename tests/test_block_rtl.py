import random
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
BENCH = Path(__file__).parent / "cases" / "block" / "bench.v"
OUTPUTS = ("greater", "equal", "less", "parity_a", "parity_b", "parity_xor", "hand_out", "hand_compound", "hand_wide",
           "hand_mixed", "tie_high", "tie_low", "row_end")


def parity(value):
    return bin(value).count("1") & 1


def reference(a, b, hand):
    inverted = 1 - (hand & 1)
    buffered = (hand >> 1) & 1
    nand2 = 1 - (inverted & buffered)
    first, second, third = hand & 1, (hand >> 1) & 1, (hand >> 2) & 1
    aoi21 = 1 - ((first & second) | third)
    compound = 1 - ((first | third) & (second | aoi21))
    nor3 = 1 - (first | second | compound)
    wide = 1 - (nor3 & third & nand2 & aoi21)
    aoi22 = 1 - ((first & second) | (third & nor3))
    mixed = 1 - ((aoi22 | first) & second)
    # row_end from bit 5 down, as the bench prints the bus
    inverters = (1 - second, 1 - third)
    nand3 = 1 - (first & second & third)
    row_end = (1 - ((inverters[0] & first) | nand3), 1 - ((first & second) | third),
               1 - (inverters[0] & inverters[1] & first), nand3, *reversed(inverters))
    return {"greater": int(a > b), "equal": int(a == b), "less": int(a < b),
            "parity_a": parity(a), "parity_b": parity(b), "parity_xor": parity(a ^ b),
            "hand_out": 1 - (nand2 & (hand >> 2) & 1), "hand_compound": compound, "hand_wide": wide, "hand_mixed": mixed,
            "tie_high": 1, "tie_low": 0,
            "row_end": "".join(map(str, row_end))}


def vectors():
    edges = [(0, 0), (0xFFFF, 0xFFFF), (0x5A3C, 0x5A3C),
             (0, 0x0001), (0, 0xFFFF), (0x1234, 0xFFFF), (0xFFFF, 0xFFFE),
             (0x8000 | 0x1234, 0x1234), (0x1234, 0x8000 | 0x1234),
             (0x4321, 0x4320), (0x4320, 0x4321)]
    generator = random.Random(20240)
    operands = edges + [(generator.getrandbits(16), generator.getrandbits(16)) for _ in range(240)]
    return [(a, b, index % 8) for index, (a, b) in enumerate(operands)]


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on the path"
    work = tmp_path_factory.mktemp("block")
    applied = vectors()
    (work / "vectors.hex").write_text("".join(f"{hand:01x}{a:04x}{b:04x}\n" for a, b, hand in applied))
    sources = [BENCH, ROOT / "block" / "yokeqa_block.v", *sorted((ROOT / "verilog").glob("*.v"))]
    compiled = subprocess.run(["iverilog", "-o", str(work / "bench.vvp"), "-s", "bench", *map(str, sources)],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(work / "bench.vvp"), f"+vectors={work / 'vectors.hex'}",
                          f"+count={len(applied)}"], capture_output=True, text=True, timeout=60)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    lines = ran.stdout.splitlines()
    assert "end of vectors" in lines, ran.stdout + ran.stderr
    rows = [line.split() for line in lines if len(line.split()) == 3 + len(OUTPUTS)]
    assert len(rows) == len(applied), ran.stdout
    return applied, rows


def check(simulated, names):
    applied, rows = simulated
    for (a, b, hand), row in zip(applied, rows):
        assert [int(field, 16) for field in row[:3]] == [a, b, hand], row
        observed = dict(zip(OUTPUTS, row[3:]))
        expected = reference(a, b, hand)
        for name in names:
            assert observed[name] == str(expected[name]), f"{name} for a={a:04x} b={b:04x} hand={hand}: {observed[name]}"


def test_comparator_matches_reference(simulated):
    check(simulated, ("greater", "equal", "less"))


def test_parity_matches_reference(simulated):
    check(simulated, ("parity_a", "parity_b", "parity_xor"))


def test_hand_cells_match_reference(simulated):
    check(simulated, ("hand_out", "hand_compound", "hand_wide", "hand_mixed", "tie_high", "tie_low"))


def test_row_end_cells_match_reference(simulated):
    check(simulated, ("row_end",))
