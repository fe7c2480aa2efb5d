import json
import os
import struct
import zlib
from pathlib import Path

import pytest

from yokeqa import check, library, picture

ROOT = Path(__file__).parent.parent
# sg13g2_nor3_2's entries in build/qa/sg13g2_stdcell/report.json, as yokeqa check wrote them, with one
# break in its PMOS row and every signal pin short of Metal2 hits
CASE = ROOT / "tests" / "cases" / "picture" / "report.json"
CELL = "sg13g2_nor3_2"


def write_report(out):
    found = json.loads(CASE.read_text())
    found["files"] = {cell: {key: os.path.expandvars(path) for key, path in files.items()}
                      for cell, files in found["files"].items()}
    (out / "sg13g2_stdcell").mkdir(parents=True)
    (out / "sg13g2_stdcell" / "report.json").write_text(json.dumps(found))


def png(path):
    """The width, height and pixel data of a PNG, each chunk checked against its CRC."""
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    chunks, place = {}, 8
    while place < len(data):
        length, kind = struct.unpack(">I4s", data[place:place + 8])
        body = data[place + 8:place + 8 + length]
        assert struct.unpack(">I", data[place + 8 + length:place + 12 + length])[0] == zlib.crc32(kind + body)
        chunks[kind] = chunks.get(kind, b"") + body
        place += 12 + length
    width, height = struct.unpack(">II", chunks[b"IHDR"][:8])
    return width, height, zlib.decompress(chunks[b"IDAT"])


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    # the marked and the unmarked picture in one KLayout run, which takes most of the test's time
    out = tmp_path_factory.mktemp("qa")
    write_report(out)
    source, found = picture.load("sg13g2_stdcell", out, (CELL,))
    loaded = library.load(ROOT / "libraries" / "sg13g2_stdcell.toml")
    plans = [picture.plan(source, found, CELL, out / f"{name}.png", marked)
             for name, marked in (("marked", True), ("unmarked", False))]
    return plans, picture.render(loaded, picture.gds_files(source, found, (CELL,)), plans, out)


def test_marks_of_a_cell_with_an_euler_and_a_pin_finding(drawn):
    plans, _ = drawn
    marked, unmarked = plans
    assert marked["breaks"] == [{"row": "pmos", "left": 1.145, "right": 2.165, "kind": "counted"}]
    # Y on no Metal2 track and A, B and C on one each; only Y spans tracks that it misses
    assert marked["pins"] == [[2.29, 1.56, 3.02, 1.8], [0.57, 1.56, 1.21, 1.8], [1.595, 1.56, 2.075, 1.8],
                              [3.2, 1.56, 3.76, 1.8]]
    assert marked["tracks"] == [[[2.4, 1.36], [2.4, 2.0]], [[2.88, 1.36], [2.88, 2.0]]]
    assert [kind for kind, _, _ in marked["legend"]] == ["break", "pin", "track"]
    assert not any(unmarked[key] for key in ("breaks", "orders", "pins", "tracks", "legend"))


def test_picture_is_a_png_of_the_fixed_size_and_its_marks_change_it(drawn):
    _, (marked, unmarked) = drawn
    width, height, pixels = png(marked)
    assert (width, height) == (picture.WIDTH, picture.HEIGHT)
    assert png(unmarked)[:2] == (width, height) and png(unmarked)[2] != pixels


def test_missing_report_fails_with_the_file_and_the_cell_named(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert check.main(["picture", "sg13g2_stdcell", CELL, "--out", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert str(tmp_path / "sg13g2_stdcell" / "report.json") in error and CELL in error


def test_unknown_cell_fails_with_the_report_named(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    write_report(tmp_path)
    assert check.main(["picture", "sg13g2_stdcell", "sg13g2_nosuch_1", "--out", str(tmp_path)]) == 2
    assert capsys.readouterr().err.strip().endswith("report.json: sg13g2_nosuch_1: no such cell in the report")
