import os
import re
import tomllib
from pathlib import Path

import gdstk
import pytest

from yokeqa import check, library, start

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "init"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_VIEWS = {"gds": KIT / "gds" / "sg13g2_stdcell.gds", "netlist": KIT / "cdl" / "sg13g2_stdcell.cdl",
             "lef": KIT / "lef" / "sg13g2_tech.lef"}
OPEN = ["mode", "references", "rules.via1_size", "rules.via1_enclosure", "rules.via1_endcap", "rules.metal1_width"]


def draw(path, names):
    layout = gdstk.Library()
    for name in names:
        layout.new_cell(name).add(gdstk.rectangle((0, 0), (1, 1), layer=1, datatype=0))
    layout.write_gds(path)
    return path


def views(tmp_path, **given):
    found = {"gds": draw(tmp_path / "cells.gds", ["probe_inv", "probe_nand2", "probe_gds_only"]),
             "netlist": CASES / "cells.spice", "lef": CASES / "tech.lef"}
    found.update(given)
    return found


def init(found, out):
    return check.main(["init", "--gds", str(found["gds"]), "--netlist", str(found["netlist"]),
                       "--lef", str(found["lef"]), "--out", str(out)])


def variant(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


def complete(text, values):
    """The written file with each marked line given its value, as a person completes it."""
    for key, given in values.items():
        text, count = re.subn(rf'^{key} = "{library.MARK}[^\n]*$', f"{key} = {given}", text, flags=re.MULTILINE)
        assert count == 1, key
    return text


def test_shared_cells_models_supplies_tracks_and_layers(tmp_path):
    out = tmp_path / "probe.toml"
    assert init(views(tmp_path), out) == 0
    data = tomllib.loads(out.read_text())
    assert data["name"] == "probe" and data["cells"] == ["probe_inv", "probe_nand2"]
    # the D line's dpantenna is a diode by its letter and needs no entry
    assert data["devices"] == {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "dantenna": "diode"}
    assert data["supplies"] == {"power": ["VDD"], "ground": ["VSS"]}
    assert data["tracks"]["metal1"] == {"direction": "horizontal", "pitch": 0.42, "offset": 0.21}
    # of PITCH 0.48 0.40 a vertical layer takes x, and a layer with no OFFSET leaves it open
    metal2 = data["tracks"]["metal2"]
    assert metal2["direction"] == "vertical" and metal2["pitch"] == 0.48
    assert metal2["offset"].startswith(library.MARK)
    assert data["layers"]["via1"] == [19, 0] and data["layers"]["thick_oxide"] == [44, 0]
    assert data["layer_map"] == "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    assert library.unfinished(data) == ["mode", "references", "tracks.metal2.offset", *OPEN[2:]]


def test_completed_probe_file_loads(tmp_path):
    out = tmp_path / "probe.toml"
    assert init(views(tmp_path), out) == 0
    text = re.sub(rf'offset = "{library.MARK}[^"]*"', "offset = 0.24", out.read_text())
    text = complete(text, {"mode": '"gate"', "references": '{ drive_1 = "probe_inv" }', "via1_size": "0.19",
                           "via1_enclosure": "0.01", "via1_endcap": "0.05", "metal1_width": "0.16"})
    out.write_text(text)
    loaded = library.load(out)
    assert loaded.cells == ("probe_inv", "probe_nand2") and loaded.tracks["metal2"].offset == 0.24
    assert loaded.gds["probe_inv"] == tmp_path / "cells.gds"


def test_model_whose_name_gives_no_type_is_a_question(tmp_path):
    out = tmp_path / "probe.toml"
    assert init(views(tmp_path, netlist=CASES / "question.spice"), out) == 0
    data = tomllib.loads(out.read_text())
    assert data["devices"]["sg13_hv_pmos"] == "pmos"
    assert data["devices"]["nokit"].startswith(library.MARK)
    assert data["devices"]["nokit_clamp"].startswith(library.MARK)
    assert "devices.nokit, devices.nokit_clamp" in ", ".join(library.unfinished(data))
    with pytest.raises(library.LibraryError, match=r"probe\.toml: mode, references, devices\.nokit, "
                                                   r"devices\.nokit_clamp, tracks\.metal2\.offset, rules\.via1_size"):
        library.load(out)


@pytest.mark.parametrize("model, kind", [
    ("sg13_lv_nmos", "nmos"), ("sg13_hv_pmos", "pmos"), ("dantenna", "diode"), ("dpantenna", "diode"),
    ("nokit_diode", "diode"), ("nokit", None), ("nokit_nmos_pmos", None), ("SG13_LV_NMOS", "nmos"),
])
def test_type_from_the_model_name(model, kind):
    assert start.kind(model) == kind


@pytest.mark.parametrize("ports, power, ground", [
    (["A", "Y", "VDD", "VSS"], ["VDD"], ["VSS"]),
    (["A", "VPWR", "VGND"], ["VPWR"], ["VGND"]),
    (["i", "iovdd", "iovss", "vdd", "vss"], ["iovdd", "vdd"], ["iovss", "vss"]),
    (["A", "Y", "VSS"], None, ["VSS"]),
    (["A", "Y", "VDD"], ["VDD"], None),
])
def test_supplies_from_the_port_names(ports, power, ground):
    found = start.supplies(ports)
    for side, names in (("power", power), ("ground", ground)):
        if names:
            assert found[side] == names
        else:
            assert found[side].startswith(f"{library.MARK}: the {side} ports")


def test_paths_under_the_kit_and_from_the_library_file_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    folder = tmp_path / "libraries"
    assert start.written(tmp_path / "kit" / "cells.gds", folder) == "$PDK_ROOT/cells.gds"
    assert start.written(tmp_path / "build" / "cells.gds", folder) == "../build/cells.gds"
    assert start.written(folder / "cells.gds", folder) == "cells.gds"



def test_kit_views_give_the_committed_library_but_the_marked_keys(tmp_path):
    out = tmp_path / "sg13g2_stdcell.toml"
    assert init(KIT_VIEWS, out) == 0
    written = tomllib.loads(out.read_text())
    committed = tomllib.loads((ROOT / "libraries" / "sg13g2_stdcell.toml").read_text())
    assert written["cells"] == committed["cells"] and len(written["cells"]) == 84
    assert library.unfinished(written) == OPEN
    assert sorted(written) == sorted(committed)
    for key in committed:
        if key == "rules":
            assert sorted(written[key]) == sorted(committed[key])
        elif key not in ("mode", "references"):
            assert written[key] == committed[key], key
    assert written["tracks"]["metal1"]["offset"] == 0 and written["tracks"]["metal2"]["pitch"] == 0.48


def kit_completed(tmp_path, left=None):
    out = tmp_path / "libraries" / "sg13g2_stdcell.toml"
    assert init(KIT_VIEWS, out) == 0
    values = {"mode": '"report"', "via1_size": "0.19", "via1_enclosure": "0.01", "via1_endcap": "0.05",
              "metal1_width": "0.16",
              "references": '{ drive_1 = "sg13g2_inv_1", drive_2 = "sg13g2_inv_2", drive_4 = "sg13g2_inv_4", '
                            'drive_8 = "sg13g2_inv_8", drive_16 = "sg13g2_inv_16", sg13g2_sighold = "sg13g2_inv_1" }'}
    values.pop(left, None)
    out.write_text(complete(out.read_text(), values))
    return out


def test_completed_kit_file_loads_as_the_committed_one(tmp_path):
    written = library.load(kit_completed(tmp_path))
    assert written == library.load(ROOT / "libraries" / "sg13g2_stdcell.toml")


@pytest.mark.parametrize("key", OPEN)
def test_checker_refuses_a_marked_key(tmp_path, key):
    path = kit_completed(tmp_path, key.split(".")[-1])
    with pytest.raises(library.LibraryError, match=rf"sg13g2_stdcell\.toml: {re.escape(key)} is still to be "
                                                   rf"completed by hand"):
        library.load(path)


def test_check_command_refuses_a_marked_key_with_exit_2(tmp_path, monkeypatch, capsys):
    kit_completed(tmp_path, "via1_endcap")
    monkeypatch.chdir(tmp_path)
    assert check.main(["check", "sg13g2_stdcell"]) == 2
    error = capsys.readouterr().err
    assert "libraries/sg13g2_stdcell.toml: rules.via1_endcap is still to be completed by hand" in error


def test_default_file_is_named_after_the_gds(tmp_path, monkeypatch, capsys):
    found = views(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert check.main(["init", "--gds", str(found["gds"]), "--netlist", str(found["netlist"]),
                       "--lef", str(found["lef"])]) == 0
    assert tomllib.loads((tmp_path / "libraries" / "cells.toml").read_text())["name"] == "cells"
    assert "wrote libraries/cells.toml, with 7 keys to complete by hand: mode, references" in capsys.readouterr().out


@pytest.mark.parametrize("view", ["gds", "netlist", "lef"])
def test_wrong_path_fails_with_exit_2(tmp_path, capsys, view):
    missing = tmp_path / f"nokit.{view}"
    out = tmp_path / "probe.toml"
    assert init(views(tmp_path, **{view: missing}), out) == 2
    assert f"{missing}: no {view.upper() if view != 'netlist' else view} file" in capsys.readouterr().err
    assert not out.exists()


def test_wrong_layer_map_fails_with_exit_2(tmp_path, capsys):
    found = views(tmp_path)
    assert check.main(["init", "--gds", str(found["gds"]), "--netlist", str(found["netlist"]),
                       "--lef", str(found["lef"]), "--layer-map", str(tmp_path / "nokit.lyp"),
                       "--out", str(tmp_path / "probe.toml")]) == 2
    assert "nokit.lyp does not exist" in capsys.readouterr().err


def test_layer_map_without_a_layer_of_the_decks_fails_with_exit_2(tmp_path, capsys):
    found = views(tmp_path)
    assert check.main(["init", "--gds", str(found["gds"]), "--netlist", str(found["netlist"]),
                       "--lef", str(found["lef"]), "--layer-map", str(ROOT / "tests/cases/library/no_via.lyp"),
                       "--out", str(tmp_path / "probe.toml")]) == 2
    assert "no_via.lyp: the layer map holds no Via1.drawing" in capsys.readouterr().err


@pytest.mark.parametrize("content", [b"not a layout\n", b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02"])
def test_garbled_gds_fails_with_exit_2(tmp_path, capsys, content):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(content)
    assert init(views(tmp_path, gds=garbled), tmp_path / "probe.toml") == 2
    assert f"{garbled}: the GDS cannot be read" in capsys.readouterr().err


def test_gds_and_netlist_with_no_shared_cell_fail_with_exit_2(tmp_path, capsys):
    gds = draw(tmp_path / "other.gds", ["nokit_inv"])
    assert init(views(tmp_path, gds=gds), tmp_path / "probe.toml") == 2
    assert f"{gds}: the GDS and the netlist {CASES / 'cells.spice'} share no cell" in capsys.readouterr().err


def test_existing_file_is_not_written_over(tmp_path, capsys):
    out = tmp_path / "probe.toml"
    out.write_text("kept\n")
    assert init(views(tmp_path), out) == 2
    assert out.read_text() == "kept\n" and f"{out}: the file exists" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, words", [
    (".ends probe_nand2\n", "", "line 11: .subckt inside subcircuit probe_nand2, which has no .ends"),
    ("w=0.78u", "w=0.78x", "line 13: cannot read the number '0.78x'"),
    ("MN Y A VSS VSS sg13_hv_nmos", "MN Y A VSS sg13_hv_nmos", "line 3: transistor with 3 nodes, too few"),
    ("w=1.05u l=1.34u", "w=1.05u w=1.34u", "line 14: parameter w given twice"),
])
def test_garbled_netlist_fails_with_exit_2_naming_the_line(tmp_path, capsys, old, new, words):
    garbled = variant(tmp_path, "cells.spice", old, new)
    assert init(views(tmp_path, netlist=garbled), tmp_path / "probe.toml") == 2
    assert f"{garbled}: {words}" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, words", [
    ("END Metal2\n", "", "line 42: LAYER Metal3 inside LAYER Metal2 of line 36, which has no END Metal2"),
    ("  PITCH 0.42 ;\n  OFFSET", "  PITCH 0.4x2 ;\n  OFFSET", "line 23: PITCH 0.4x2 is not one or two numbers"),
    ("  OFFSET 0.21 ;", "  OFFSET ;", "line 24: OFFSET is not one or two numbers"),
    ("  WIDTH 0.20 ;\nEND Metal2", "  WIDTH 0.20\nEND Metal2", "line 40: WIDTH of LAYER Metal2 has no ; before END"),
    ("END Metal1", "END Metal9", "line 29: END Metal9 inside LAYER Metal1 of line 20"),
    ("  DIRECTION VERTICAL ;", "  DIRECTION DIAG45 ;", "line 38: LAYER Metal2 runs DIAG45"),
    ("  DIRECTION VERTICAL ;\n", "", "line 36: routing LAYER Metal2 has no DIRECTION"),
    ("  PITCH 0.48 0.40 ;\n", "", "line 36: routing LAYER Metal2 has no PITCH"),
    ("  PITCH 0.48 0.40 ;", "  PITCH 0.48 0.40 ;\n  PITCH 0.48 ;", "line 40: LAYER Metal2 gives PITCH twice"),
    ('"one ; END Metal1\n    two" ;', '"one ;', "line 27: a string that is never closed"),
])
def test_garbled_lef_fails_with_exit_2_naming_the_line(tmp_path, capsys, old, new, words):
    garbled = variant(tmp_path, "tech.lef", old, new)
    assert init(views(tmp_path, lef=garbled), tmp_path / "probe.toml") == 2
    assert f"{garbled}: {words}" in capsys.readouterr().err


def test_lef_with_one_routing_layer_fails_with_exit_2(tmp_path, capsys):
    text = (CASES / "tech.lef").read_text()
    garbled = tmp_path / "tech.lef"
    garbled.write_text(text.replace("TYPE ROUTING", "TYPE MASTERSLICE", 2))
    assert init(views(tmp_path, lef=garbled), tmp_path / "probe.toml") == 2
    assert f"{garbled}: the LEF holds 1 routing layer, where the decks read two" in capsys.readouterr().err


def test_lef_that_ends_inside_a_layer_fails_with_exit_2(tmp_path, capsys):
    text = (CASES / "tech.lef").read_text()
    garbled = tmp_path / "tech.lef"
    garbled.write_text(text[:text.index("END Metal3")])
    assert init(views(tmp_path, lef=garbled), tmp_path / "probe.toml") == 2
    assert f"{garbled}: line 43: LAYER Metal3 has no END Metal3" in capsys.readouterr().err


def test_lef_that_is_not_text_fails_with_exit_2(tmp_path, capsys):
    garbled = tmp_path / "tech.lef"
    garbled.write_bytes(b"\xff\xfe\x00LAYER")
    assert init(views(tmp_path, lef=garbled), tmp_path / "probe.toml") == 2
    assert f"{garbled}: the LEF is not text" in capsys.readouterr().err
