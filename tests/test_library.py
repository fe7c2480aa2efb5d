import shutil
from pathlib import Path

import pytest

from yokeqa import check, library

ROOT = Path(__file__).parent.parent
PROBE = Path(__file__).parent / "cases" / "library" / "probe.toml"


def variant(tmp_path, old, new):
    # the probe's folder copied whole, so that its relative paths still name its files
    text = PROBE.read_text()
    assert old in text
    folder = tmp_path / "library"
    shutil.copytree(PROBE.parent, folder)
    path = folder / "variant.toml"
    path.write_text(text.replace(old, new))
    return path


def test_probe_library_loads():
    loaded = library.load(PROBE)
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
        library.load(variant(tmp_path, old, new))


def test_named_file_that_does_not_exist_fails(tmp_path):
    path = variant(tmp_path, "layout_stand_in", "{cell}.gds")
    with pytest.raises(library.LibraryError, match="gds of probe_inv"):
        library.load(path)


def test_unset_variable_in_a_path_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("NOKIT_ROOT", raising=False)
    path = variant(tmp_path, '"layout_stand_in"', '"$NOKIT_ROOT/layout_stand_in"')
    with pytest.raises(library.LibraryError, match=r"\$NOKIT_ROOT is not set"):
        library.load(path)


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
        library.load(variant(tmp_path, old, new))


@pytest.mark.parametrize("pitch, offset, fits", [
    ("0.005", "0", True), ("0", "0", False),
    ("0.42", "0.415", True), ("0.42", "0.42", False),
])
def test_track_pitch_and_offset_limits(tmp_path, pitch, offset, fits):
    path = variant(tmp_path, "pitch = 0.42, offset = 0.21", f"pitch = {pitch}, offset = {offset}")
    if fits:
        assert library.load(path).tracks["metal1"].pitch == float(pitch)
    else:
        with pytest.raises(library.LibraryError, match="has pitch"):
            library.load(path)


def test_yq_hv_library_file_loads():
    loaded = library.load(ROOT / "libraries" / "yq_hv.toml")
    assert "yq_hv_inv_1" in loaded.cells and loaded.mode == "gate"


def test_kit_library_file_loads():
    loaded = library.load(ROOT / "libraries" / "sg13g2_stdcell.toml")
    assert len(loaded.cells) == 84 and loaded.mode == "report"
    assert loaded.tracks["metal2"].pitch == 0.48


def test_kit_io_library_file_loads():
    loaded = library.load(ROOT / "libraries" / "sg13g2_io.toml")
    assert len(loaded.cells) == 6 and loaded.mode == "report"
    assert loaded.devices["ptap1"] == "resistor" and loaded.power == ("vdd", "iovdd")


@pytest.mark.parametrize("kind, fits", [("resistor", True), ("diode", True), ("nokit_tap", False)])
def test_device_kinds(tmp_path, kind, fits):
    path = variant(tmp_path, 'sg13_hv_pmos = "pmos"\n', f'sg13_hv_pmos = "pmos"\nptap1 = "{kind}"\n')
    if fits:
        assert library.load(path).devices["ptap1"] == kind
    else:
        with pytest.raises(library.LibraryError, match="maps a model to something other than nmos, pmos, diode, "
                                                       "resistor"):
            library.load(path)


@pytest.mark.parametrize("value, fits", [("0.001", True), ("0", False), ("0.1905", False)])
def test_rule_limits(tmp_path, value, fits):
    path = variant(tmp_path, "via1_size = 0.19", f"via1_size = {value}")
    if fits:
        assert library.load(path).rules["via1_size"] == 1
    else:
        with pytest.raises(library.LibraryError, match="not a positive whole number of nm"):
            library.load(path)


def run_main(tmp_path, monkeypatch, text):
    # the library file beside a copy of the probe's files, and yokeqa check run by its name
    shutil.copytree(PROBE.parent, tmp_path / "libraries")
    (tmp_path / "libraries" / "variant.toml").write_text(text)
    monkeypatch.chdir(tmp_path)
    return check.main(["check", "variant"])


@pytest.mark.parametrize("old, new, words", [
    ("thick_oxide = [44, 0]\n", "thick_oxide = [44, 0]\nmetal3 = [30, 0]\n", "layers: unknown key metal3"),
    ("[references]", "[refrences]", "unknown key refrences, where the decks read name, mode"),
    ("[rules]\n", "[rules]\nvia1_spacing = 0.22\n", "rules: unknown key via1_spacing"),
    ("pitch = 0.42, offset", "pitch = 0.42, ofset = 0.21, offset", "tracks.metal1: unknown key ofset"),
    ('ground = ["VSS"]', 'ground = ["VSS"]\nsubstrate = ["VSUB"]', "supplies: unknown key substrate"),
    ('drive_1 = "probe_inv"', 'drive_one = "probe_inv"', "reference drive_one is neither drive_N nor one of the cells"),
])
def test_unknown_key_fails_with_exit_2(tmp_path, monkeypatch, capsys, old, new, words):
    text = PROBE.read_text()
    assert old in text
    assert run_main(tmp_path, monkeypatch, text.replace(old, new)) == 2
    error = capsys.readouterr().err
    assert "libraries/variant.toml" in error and words in error


@pytest.mark.parametrize("name, key, kit_name, kit_layer", [
    ("yq_hv", "via1", "Via1.drawing", "19/0"),
    ("yq_hv", "metal2", "Metal2.drawing", "10/0"),
    ("yq_hv", "metal2_label", "Metal2.text", "10/25"),
    ("sg13g2_stdcell", "activ", "Activ.drawing", "1/0"),
    ("sg13g2_stdcell", "gate_poly", "GatPoly.drawing", "5/0"),
])
def test_layer_off_the_kit_layer_map_fails(tmp_path, name, key, kit_name, kit_layer):
    text = (ROOT / "libraries" / f"{name}.toml").read_text().replace('"../', f'"{ROOT}/')
    number, datatype = kit_layer.split("/")
    old = f"{key} = [{number}, {datatype}]"
    assert old in text
    path = tmp_path / f"{name}.toml"
    path.write_text(text.replace(old, f"{key} = [99, 0]"))
    with pytest.raises(library.LibraryError, match=f"{name}.toml: layer {key} is 99/0, where the layer map gives "
                                                   f"{kit_name} as {kit_layer}"):
        library.load(path)


def test_layer_off_the_kit_layer_map_fails_with_exit_2(tmp_path, monkeypatch, capsys):
    text = PROBE.read_text().replace("via1 = [19, 0]", "via1 = [19, 1]")
    assert run_main(tmp_path, monkeypatch, text) == 2
    assert "layer via1 is 19/1, where the layer map gives Via1.drawing as 19/0" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, words", [
    ('layer_map = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"\n', "", "no layer_map"),
    ("klayout/tech/sg13g2.lyp", "klayout/tech/nokit.lyp", "nokit.lyp does not exist"),
    ('"$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"', '"cell.spice"',
     "cell.spice cannot be read"),
    ('"$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"', '"no_layers.lyp"',
     "no_layers.lyp names no layer"),
    ('"$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"', '"no_via.lyp"',
     "the layer map holds no Via1.drawing for layer via1"),
])
def test_missing_or_garbled_layer_map_fails(tmp_path, old, new, words):
    with pytest.raises(library.LibraryError, match=words.replace(".", r"\.")):
        library.load(variant(tmp_path, old, new))
