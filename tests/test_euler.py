import os
import time
from pathlib import Path

import pytest

from yokeqa import euler, netlist

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "euler"
HV = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
LV = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SUPPLIES = {"power": ["VDD"], "ground": ["VSS"]}
BOUND = 100000


def cell(path, name, supplies=SUPPLIES, bound=BOUND):
    assert path.is_file(), f"{path} is missing"
    return euler.judge(netlist.subcircuit(netlist.read(path.read_text(), HV), name), supplies, bound)


@pytest.fixture(scope="module")
def kit():
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    start = time.perf_counter()
    cells = netlist.read(path.read_text(), LV)
    judged = {name: euler.judge(subcircuit, SUPPLIES, BOUND) for name, subcircuit in cells.items()}
    print(f"kit of {len(judged)} cells judged in {time.perf_counter() - start:.2f} s")
    return judged


def test_worked_case_needs_no_break_and_keeps_the_products_together():
    result = cell(CASE / "aoi_ab_cde.spice", "aoi_ab_cde")
    assert result.status == "judged" and result.least == {"nmos": 0, "pmos": 0}
    positions = {gate: index for index, gate in enumerate(result.order)}
    assert sorted(positions[gate] for gate in "AB") in ([0, 1], [3, 4])
    spread = [positions[gate] for gate in "CDE"]
    assert max(spread) - min(spread) == 2


@pytest.mark.parametrize("name", ["yq_hv_aoi21_1", "yq_hv_oai22_1", "yq_hv_nor3_1", "yq_hv_oai21_1",
                                  "yq_hv_aoi22_1", "yq_hv_buf_1"])
def test_proof_set_cells_need_no_break(name):
    result = cell(ROOT / "cells" / f"{name}.spice", name)
    assert result.status == "judged" and result.least == {"nmos": 0, "pmos": 0}


def test_inverters_need_one_break_only_on_separate_supplies():
    both = {"power": ["VDD", "VDDX"], "ground": ["VSS", "VSSX"]}
    assert cell(CASE / "inverter_pairs.spice", "shared", both).least == {"nmos": 0, "pmos": 0}
    assert cell(CASE / "inverter_pairs.spice", "separate", both).least == {"nmos": 1, "pmos": 1}


def test_search_passes_at_its_bound_and_is_undecided_one_state_short():
    # the worked case's search visits 47 states
    at = cell(CASE / "aoi_ab_cde.spice", "aoi_ab_cde", bound=47)
    assert at.status == "judged" and at.visited == 47
    short = cell(CASE / "aoi_ab_cde.spice", "aoi_ab_cde", bound=46)
    assert short.status == "undecided" and "bound of 46" in short.reason and short.least == {}


def test_cell_without_transistor_is_not_applicable():
    result = cell(CASE / "stages.spice", "empty")
    assert (result.status, result.reason) == ("not applicable", "no transistor")


def test_transmission_gate_stage_is_not_applicable_beside_a_judged_inverter():
    result = cell(CASE / "stages.spice", "pass")
    stages = {stage.devices: stage for stage in result.stages}
    assert stages[("XNT", "XPT")].status == "not applicable"
    assert stages[("XNT", "XPT")].reason == "transmission gate XNT/XPT between D and Q"
    assert stages[("XNI", "XPI")].status == "judged"
    assert result.status == "judged" and result.order == ("G",) and result.least == {"nmos": 0, "pmos": 0}


def test_parallel_fingers_merge_into_one_edge():
    split = cell(CASE / "fingers.spice", "split")
    edges = [edge for edge in split.stages[0].edges if edge.kind == "pmos" and edge.gate == "A"]
    assert [(edge.count, edge.devices) for edge in edges] == [(2, ("XPA1", "XPA2"))]
    assert split.least == cell(CASE / "fingers.spice", "whole").least == {"nmos": 0, "pmos": 0}


def test_instances_of_subcircuits_are_flattened():
    result = cell(CASE / "hierarchy.spice", "buffer")
    assert [stage.devices for stage in result.stages] == [("X1/XN", "X1/XP"), ("X2/XN", "X2/XP")]
    assert result.least == {"nmos": 0, "pmos": 0}


@pytest.mark.parametrize("name, words", [
    ("garbled", "line 2: cannot read the number '0.3x'"),
    ("unknown_model", "line 2: model sg13_lv_nmos is neither in the device mapping nor a subcircuit"),
    ("unterminated", "line 1: subcircuit unterminated has no .ends"),
])
def test_unreadable_netlist_names_the_problem(name, words):
    with pytest.raises(netlist.NetlistError, match=words.replace(".", r"\.")):
        netlist.read((CASE / f"{name}.spice").read_text(), HV)


def test_cell_absent_from_its_netlist():
    cells = netlist.read((CASE / "aoi_ab_cde.spice").read_text(), HV)
    with pytest.raises(netlist.NetlistError, match="cell yq_hv_nor3_1 is not in the netlist"):
        netlist.subcircuit(cells, "yq_hv_nor3_1")


@pytest.mark.parametrize("name, least", [
    ("thick_first", {"nmos": 1, "pmos": 1}),
    ("thin_first", {"nmos": 1, "pmos": 1}),
    ("thick_pmos", {"nmos": 0, "pmos": 1}),
    ("one_oxide", {"nmos": 0, "pmos": 0}),
])
def test_thick_and_thin_oxide_devices_share_no_diffusion(name, least):
    circuit = netlist.subcircuit(netlist.read((CASE / "oxides.spice").read_text(), {**HV, **LV}), name)
    result = euler.judge(circuit, SUPPLIES, BOUND)
    assert result.status == "judged" and result.least == least


def test_kit_library_is_decided_whole(kit):
    assert len(kit) == 84
    assert [name for name, result in kit.items() if result.status == "undecided"] == []
    missing = {name for name, result in kit.items() if result.status == "not applicable"}
    assert missing == {"sg13g2_antennanp", "sg13g2_decap_4", "sg13g2_decap_8", "sg13g2_fill_1", "sg13g2_fill_2",
                       "sg13g2_fill_4", "sg13g2_fill_8", "sg13g2_tiehi", "sg13g2_tielo"}


def test_rows_of_the_kit_aoi221_cannot_both_reach_their_least(kit):
    # each row alone needs no break, but no order gives both rows one strip
    result = kit["sg13g2_a221oi_1"]
    assert result.least == {"nmos": 0, "pmos": 0}
    assert [choice.breaks for choice in result.front] == [{"nmos": 0, "pmos": 1}, {"nmos": 1, "pmos": 0}]
