from pathlib import Path

import pytest

from yokeqa import library

ROOT = Path(__file__).parent.parent
PROBE = Path(__file__).parent / "cases" / "library" / "probe.toml"


def variant(tmp_path, old, new):
    text = PROBE.read_text()
    assert old in text
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new))
    return path


def test_probe_library_loads():
    loaded = library.load(PROBE, ROOT)
    assert loaded.cells == ("probe_inv",) and loaded.tracks["metal1"].offset == 0.21
    assert loaded.layers["activ"] == (1, 0) and loaded.references == {"drive_1": "probe_inv"}


@pytest.mark.parametrize("old, new, message", [
    ('name = "probe"\n', "", "no name"),
    ("[references]\ndrive_1 = \"probe_inv\"\n", "", "no references"),
    ("nwell = [31, 0]\n", "", "no nwell"),
    ("pitch = 0.42, ", "", "no pitch"),
    ("via1_endcap = 0.05\n", "", "no via1_endcap"),
])
def test_missing_key_fails(tmp_path, old, new, message):
    with pytest.raises(library.LibraryError, match=message):
        library.load(variant(tmp_path, old, new), ROOT)


def test_named_file_that_does_not_exist_fails(tmp_path):
    path = variant(tmp_path, "layout_stand_in", "{cell}.gds")
    with pytest.raises(library.LibraryError, match="gds of probe_inv"):
        library.load(path, ROOT)


def test_unset_variable_in_a_path_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("NOKIT_ROOT", raising=False)
    path = variant(tmp_path, '"tests/cases/library/layout_stand_in"', '"$NOKIT_ROOT/layout_stand_in"')
    with pytest.raises(library.LibraryError, match=r"\$NOKIT_ROOT is not set"):
        library.load(path, ROOT)


@pytest.mark.parametrize("old, new, message", [
    ("activ = [1, 0]", 'activ = "Activ"', "activ is not list"),
    ("activ = [1, 0]", "activ = [1]", "not \\[layer, datatype\\]"),
    ('mode = "gate"', 'mode = "nokit"', "mode 'nokit'"),
    ('sg13_hv_pmos = "pmos"', 'sg13_hv_pmos = "nmos"', "no model of one kind"),
    ('direction = "vertical"', 'direction = "horizontal"', "runs horizontal"),
    ('drive_1 = "probe_inv"', 'drive_1 = "probe_nand2"', "not among the cells"),
    ("cells = [", "cells = [7, ", "not a list of names"),
    ("pitch = 0.42", "pitch = \"0.42\"", "pitch is not float"),
    ("pitch = 0.42", "pitch = 0.4205", "not whole nm"),
    ("via1_size = 0.19", "via1_size = \"0.19\"", "via1_size is not float"),
    ("name = ", "name = = ", "variant.toml"),
])
def test_garbled_entry_fails(tmp_path, old, new, message):
    with pytest.raises(library.LibraryError, match=message):
        library.load(variant(tmp_path, old, new), ROOT)


@pytest.mark.parametrize("pitch, offset, fits", [
    ("0.005", "0", True), ("0", "0", False),
    ("0.42", "0.415", True), ("0.42", "0.42", False),
])
def test_track_pitch_and_offset_limits(tmp_path, pitch, offset, fits):
    path = variant(tmp_path, "pitch = 0.42, offset = 0.21", f"pitch = {pitch}, offset = {offset}")
    if fits:
        assert library.load(path, ROOT).tracks["metal1"].pitch == float(pitch)
    else:
        with pytest.raises(library.LibraryError, match="has pitch"):
            library.load(path, ROOT)


def test_yq_hv_library_file_loads():
    loaded = library.load(ROOT / "libraries" / "yq_hv.toml", ROOT)
    assert "yq_hv_inv_1" in loaded.cells and loaded.mode == "gate"


def test_kit_library_file_loads():
    loaded = library.load(ROOT / "libraries" / "sg13g2_stdcell.toml", ROOT)
    assert len(loaded.cells) == 84 and loaded.mode == "report"
    assert loaded.tracks["metal2"].pitch == 0.48


@pytest.mark.parametrize("value, fits", [("0.001", True), ("0", False), ("0.1905", False)])
def test_rule_limits(tmp_path, value, fits):
    path = variant(tmp_path, "via1_size = 0.19", f"via1_size = {value}")
    if fits:
        assert library.load(path, ROOT).rules["via1_size"] == 1
    else:
        with pytest.raises(library.LibraryError, match="not a positive whole number of nm"):
            library.load(path, ROOT)
