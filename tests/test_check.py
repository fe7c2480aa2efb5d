import dataclasses
from pathlib import Path

import gdstk
import pytest

from yokeqa import check, euler, layout, library, netlist

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "euler"
HV = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
SUPPLIES = {"power": ["VDD"], "ground": ["VSS"]}


def worked_case():
    circuit = netlist.subcircuit(netlist.read((CASE / "aoi_ab_cde.spice").read_text(), HV), "aoi_ab_cde")
    return euler.judge(circuit, SUPPLIES, check.BOUND), set(circuit.ports)


def rows(nmos, pmos, nmos_islands=1, pmos_islands=1):
    return {"nmos": {"islands": nmos_islands, "columns": [{"net": net} for net in nmos.split()]},
            "pmos": {"islands": pmos_islands, "columns": [{"net": net} for net in pmos.split()]}}


def test_rows_at_the_least_breaks_pass():
    judgement, ports = worked_case()
    assert check.compare(judgement, rows("A B E D C", "A B E D C"), ports)[0] == "pass"


@pytest.mark.parametrize("islands", [(2, 1), (1, 2)])
def test_one_break_over_the_least_is_a_finding(islands):
    judgement, ports = worked_case()
    status, reason = check.compare(judgement, rows("A B E D C", "A B E D C", *islands), ports)
    assert status == "finding" and "diffusion breaks, where the netlist allows 0 and 0" in reason


@pytest.mark.parametrize("nmos, pmos", [("A B E D C", "B A E D C"), ("B A E D C", "A B E D C")])
def test_two_columns_swapped_in_either_row_is_a_finding(nmos, pmos):
    judgement, ports = worked_case()
    status, reason = check.compare(judgement, rows(nmos, pmos), ports)
    assert status == "finding" and "gate orders differ" in reason


def test_fingers_side_by_side_read_as_one_column():
    judgement, ports = worked_case()
    assert check.compare(judgement, rows("A A B E D C", "A B E D D C"), ports)[0] == "pass"


def test_layout_with_another_gate_net_is_undecided():
    judgement, ports = worked_case()
    status, reason = check.compare(judgement, rows("A B F D C", "A B F D C"), ports)
    assert status == "undecided" and "disagree on gate nets" in reason


def test_unlabelled_port_reads_as_an_inner_net():
    judgement, ports = worked_case()
    assert check.compare(judgement, rows("A B E D $1", "A B E D $1"), ports)[0] == "pass"


def test_no_transistor_is_not_applicable():
    circuit = netlist.subcircuit(netlist.read((CASE / "stages.spice").read_text(), HV), "empty")
    judgement = euler.judge(circuit, SUPPLIES, check.BOUND)
    assert check.compare(judgement, {}, set(circuit.ports)) == ("not applicable", "no transistor")


def probe_library(tmp_path, cell, gds):
    loaded = library.load(ROOT / "tests" / "cases" / "library" / "probe.toml", ROOT)
    return dataclasses.replace(loaded, cells=(cell,), gds={cell: gds})


def test_missing_gds_fails_with_the_cell_named(tmp_path):
    with pytest.raises(layout.DeckError, match="probe_inv: no GDS"):
        layout.run("gate_columns.rb", probe_library(tmp_path, "probe_inv", tmp_path / "none.gds"), tmp_path / "out.json")


def test_cell_missing_from_the_gds_fails(tmp_path):
    gds = ROOT / "build" / "gds" / "yq_hv_inv_1.gds"
    assert gds.is_file(), f"{gds} is missing; make cells builds it"
    with pytest.raises(layout.DeckError, match="probe_inv: no such cell"):
        layout.run("gate_columns.rb", probe_library(tmp_path, "probe_inv", gds), tmp_path / "out.json")


def test_gate_with_no_net_fails_with_the_cell_named(tmp_path):
    # a poly stripe across Activ that no contact joins to Metal1
    library_gds = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library_gds.new_cell("probe_inv")
    cell.add(gdstk.rectangle((0, 0), (2, 1), layer=1, datatype=0))
    cell.add(gdstk.rectangle((0.8, -0.2), (1.25, 1.2), layer=5, datatype=0))
    path = tmp_path / "probe.gds"
    library_gds.write_gds(path)
    with pytest.raises(layout.DeckError, match="probe_inv: the nmos gate at x = .* reaches no Metal1"):
        layout.run("gate_columns.rb", probe_library(tmp_path, "probe_inv", path), tmp_path / "out.json")


def test_yq_hv_passes_the_euler_deck(tmp_path):
    loaded, decks = check.check("yq_hv", ROOT, tmp_path)
    results = decks["euler"]
    assert {result["status"] for result in results.values()} <= {"pass", "not applicable"}
    assert results["yq_hv_aoi21_1"]["status"] == "pass" and results["yq_hv_oai22_1"]["status"] == "pass"


def test_kit_runs_through_with_no_undecided_cell(tmp_path):
    loaded, decks = check.check("sg13g2_stdcell", ROOT, tmp_path)
    for results in decks.values():
        assert len(results) == 84 and not [cell for cell, result in results.items() if result["status"] == "undecided"]
