import dataclasses
import os
from pathlib import Path

import pytest

from yokeqa import check, library, netlist

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "netlist"
MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "ptap1": "resistor"}
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_io/cdl/sg13g2_io.cdl"


def variant(tmp_path, name, old, new):
    text = (CASE / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_bare_param_card_is_read():
    cells = netlist.load(CASE / "bare_param.cdl", MODELS, ["inverter"])
    assert [device.name for device in cells["inverter"].transistors] == ["MN0", "MP0"]


def test_param_card_inside_a_subcircuit_is_read(tmp_path):
    path = variant(tmp_path, "bare_param.cdl", "*.PININFO", ".PARAM\n*.PININFO")
    assert len(netlist.load(path, MODELS, ["inverter"])["inverter"].transistors) == 2


def test_resistor_with_cdl_fields_is_read():
    divider = netlist.load(CASE / "resistor.cdl", MODELS, ["divider"])["divider"]
    assert divider.elements == (netlist.Element("RR0", "resistor", ("top", "middle", "sub!"), "res_rppd"),
                                netlist.Element("RR1", "resistor", ("middle", "bottom", "sub!"), "res_rppd"))


@pytest.mark.parametrize("old, new, words", [
    ("5.239K", "5.239X", "line 4: cannot read the number '5.239X'"),
    ("$SUB=sub! $[res_rppd] m=1 l=3.54u", "$SUB=sub! m=1 l=3.54u", "line 6: a resistor needs two nodes and a value or "
                                                                    "a CDL model"),
    ("$[res_rppd] m=1 l=20u", "$[res_rppd] $NOKIT=1 m=1 l=20u", "line 4: the CDL field \\$NOKIT is not read"),
    ("$[res_rppd] m=1 l=20u", "$[res_rppd] $[rppd] m=1 l=20u", "line 4: a second CDL model"),
    ("5.239K $SUB=sub!", "$SUB=sub! 5.239K", "line 4: node or model '5.239K' after the parameters"),
])
def test_garbled_resistor_card_fails_naming_the_file_and_line(tmp_path, old, new, words):
    path = variant(tmp_path, "resistor.cdl", old, new)
    with pytest.raises(netlist.NetlistError, match=f"^{path}: {words}"):
        netlist.load(path, MODELS, ["divider"])


def test_subcircuit_card_that_repeats_a_parameter_is_read():
    inverter = netlist.load(CASE / "repeated.cdl", MODELS, ["inverter"])["inverter"]
    assert inverter.ports == ("a", "y", "vdd", "vss") and len(inverter.transistors) == 2


def test_subcircuit_card_that_gives_a_parameter_two_values_fails(tmp_path):
    path = variant(tmp_path, "repeated.cdl", "+ b=0\n+ b=0", "+ b=0\n+ b=1")
    with pytest.raises(netlist.NetlistError, match=f"^{path}: line 2: parameter b given twice, as 0 and 1"):
        netlist.load(path, MODELS, ["inverter"])


def test_instance_with_a_slash_before_its_model_is_read():
    buffer = netlist.load(CASE / "slash.cdl", MODELS, ["buffer"])["buffer"]
    assert [(device.name, device.gate, device.drain) for device in buffer.transistors] == [
        ("XI0/MN0", "a", "middle"), ("XI0/MP0", "a", "middle"), ("XI1/MN0", "middle", "y"), ("XI1/MP0", "middle", "y")]
    # the substrate sub! is global, and the tap keeps its name through the hierarchy
    assert [(element.name, element.kind, element.nodes) for element in buffer.elements] == [
        ("XI0/XR0", "resistor", ("vss", "sub!")), ("XI1/XR0", "resistor", ("vss", "sub!"))]


@pytest.mark.parametrize("old, new, words", [
    ("/ ptap1 r=", "/ ptap1 extra r=", "line 6: instance with 2 names after /"),
    ("/ ptap1 r=", "/ r=", "line 6: instance with 0 names after /"),
    ("vdd vss / inverter", "vdd / vss / inverter", "line 9: instance with more than one /"),
    ("sub! / ptap1", "sub! other / ptap1", "line 6: resistor with 3 nodes, not 2"),
    ("/ ptap1 r=", "/ nokit_tap r=", "line 6: model nokit_tap is neither in the device mapping nor a subcircuit"),
    ("middle vdd vss / inverter", "middle vss / inverter", "line 9: 3 nodes for the 4 ports of inverter"),
])
def test_garbled_instance_card_fails_naming_the_file_and_line(tmp_path, old, new, words):
    path = variant(tmp_path, "slash.cdl", old, new)
    with pytest.raises(netlist.NetlistError, match=f"^{path}: {words}"):
        netlist.load(path, MODELS, ["buffer"])


def test_cdl_field_on_a_transistor_fails(tmp_path):
    path = variant(tmp_path, "slash.cdl", "m=1 w=300n", "$SUB=sub! m=1 w=300n")
    with pytest.raises(netlist.NetlistError, match=f"^{path}: line 4: the CDL field \\$SUB is read on resistors"):
        netlist.load(path, MODELS, ["inverter"])


def test_garbled_card_of_a_subcircuit_that_no_judged_cell_uses_is_not_read():
    cells = netlist.load(CASE / "unused.cdl", MODELS, ["inverter"])
    assert list(cells) == ["inverter"] and len(cells["inverter"].transistors) == 2


@pytest.mark.parametrize("cells", [["garbled"], ["inverter", "wrapper"], None])
def test_garbled_card_of_a_judged_subcircuit_fails_naming_the_file_and_line(cells):
    path = CASE / "unused.cdl"
    with pytest.raises(netlist.NetlistError, match=f"^{path}: line 7: cannot read the number '0.3x'"):
        netlist.load(path, MODELS, cells)


@pytest.mark.parametrize("old, new, words", [
    (".SUBCKT garbled", ".SUBCKT garbled a y vdd vss\n.ENDS\n.SUBCKT garbled", "line 8: subcircuit garbled defined "
                                                                                "twice"),
    ("XI0 a y vdd vss / garbled\n.ENDS", "XI0 a y vdd vss / garbled\n.ENDS nokit", "line 12: .ends names nokit"),
])
def test_faults_of_a_subcircuit_stop_only_a_cell_that_uses_it(tmp_path, old, new, words):
    path = variant(tmp_path, "unused.cdl", old, new)
    assert list(netlist.load(path, MODELS, ["inverter"])) == ["inverter"]
    with pytest.raises(netlist.NetlistError, match=f"^{path}: {words}"):
        netlist.load(path, MODELS, ["wrapper"])


@pytest.mark.parametrize("old, new, words", [
    (".SUBCKT inverter", ".include nokit.cdl\n.SUBCKT inverter", "line 2: the card .include is not read"),
    (".SUBCKT wrapper", "MN9 y a vss sub! sg13_hv_nmos w=1u l=1u\n.SUBCKT wrapper",
     "line 10: element outside a subcircuit"),
    ("\n.SUBCKT wrapper", "\n.SUBCKT wrapper a\n.SUBCKT wrapper", "line 11: .subckt inside subcircuit wrapper"),
    ("XI0 a y vdd vss / garbled\n.ENDS", "XI0 a y vdd vss / garbled", "line 10: subcircuit wrapper has no .ends"),
])
def test_card_that_leaves_no_subcircuit_whole_fails_any_reading(tmp_path, old, new, words):
    path = variant(tmp_path, "unused.cdl", old, new)
    with pytest.raises(netlist.NetlistError, match=f"^{path}: {words}"):
        netlist.load(path, MODELS, ["inverter"])


def test_cell_missing_from_the_netlist_names_the_file():
    path = CASE / "unused.cdl"
    with pytest.raises(netlist.NetlistError, match=f"^{path}: cell nokit_inverter is not in the netlist$"):
        netlist.load(path, MODELS, ["nokit_inverter"])


def test_wrong_path_fails_naming_it():
    path = CASE / "nokit.cdl"
    with pytest.raises(netlist.NetlistError, match=f"^{path}: no such netlist$"):
        netlist.load(path, MODELS, ["inverter"])


def test_file_that_is_no_text_fails_naming_it(tmp_path):
    path = tmp_path / "layout.cdl"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58\xff\xfe\x00\x1c")
    with pytest.raises(netlist.NetlistError, match=f"^{path}: the netlist cannot be read \\(.*codec"):
        netlist.load(path, MODELS, ["inverter"])


def test_text_that_is_no_netlist_fails_naming_the_file_and_line():
    path = CASE / "not_a_netlist.cdl"
    with pytest.raises(netlist.NetlistError, match=f"^{path}: line 1: element outside a subcircuit: library"):
        netlist.load(path, MODELS, ["inverter"])


def test_harness_reads_each_netlist_once_for_its_cells_and_names_the_file(tmp_path):
    found = library.load(ROOT / "tests" / "cases" / "library" / "probe.toml")
    path = CASE / "unused.cdl"
    found = dataclasses.replace(found, cells=("inverter", "wrapper"), netlist={"inverter": path, "wrapper": path},
                                devices=MODELS)
    with pytest.raises(netlist.NetlistError, match=f"^{path}: line 7: cannot read the number '0.3x'"):
        check.circuits_of(found)
    found = dataclasses.replace(found, cells=("inverter",))
    assert list(check.circuits_of(found)) == ["inverter"]


def test_kit_io_netlist_is_read_whole():
    assert KIT.is_file(), f"{KIT} is missing"
    loaded = library.load(ROOT / "libraries" / "sg13g2_io.toml")
    cells = netlist.load(KIT, loaded.devices)
    assert len(cells) == 46
    level_up = cells["sg13g2_LevelUp"]
    assert sorted(device.model for device in level_up.transistors) == (
        ["sg13_hv_nmos"] * 3 + ["sg13_hv_pmos"] * 3 + ["sg13_lv_nmos", "sg13_lv_pmos"])
    # the secondary protection's resistor, diodes and tap come along with sg13g2_LevelDown
    assert sorted(element.kind for element in cells["sg13g2_LevelDown"].elements) == (
        ["diode"] * 2 + ["resistor"] * 3)
