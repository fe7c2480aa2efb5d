from pathlib import Path

import pytest

from benches import logical_effort as study
from char import liberty, spice

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "logical_effort"
TYPICAL = ROOT / "build" / "liberty" / "yq_hv_tt_3p3V_25C.lib"
EXTRACTED = ROOT / "build" / "extracted"
TOLERANCE = 0.05
# arcs whose study delay at h = 4 lies more than 5 % from the Liberty, listed
# as misses (signoff/pending, study/dr6_waveform). The Liberty is characterised
# with the edge of an inverter driving four copies of itself in each point's
# slowest side state, and the study drives each gate with its own kind of gate
# under its own load; the table lies 5.1 to 14.0 % above the study on all but
# AOI22 B1 rise, where it lies 7.2 % under it.
MISSES = {("yq_hv_aoi21_1", "B1", "fall"), ("yq_hv_nor3_1", "C", "fall"), ("yq_hv_aoi22_1", "B1", "fall"),
          ("yq_hv_nor3_1", "B", "fall"), ("yq_hv_aoi22_1", "B2", "fall"), ("yq_hv_buf_1", "A", "fall"),
          ("yq_hv_oai21_1", "A2", "fall"), ("yq_hv_nand4_1", "D", "rise"), ("yq_hv_oai22_1", "B2", "fall"),
          ("yq_hv_aoi22_1", "B1", "rise"), ("yq_hv_nand3_1", "C", "rise"), ("yq_hv_oai21_1", "B1", "rise"),
          ("yq_hv_nor3_1", "A", "fall")}


def disagreements(chosen, library, tolerance=TOLERANCE):
    """Arcs whose study delay differs from the Liberty's at the study's input slew and a load of
    `effort` input capacitances of the same pin."""
    found = {}
    for (gate, pin, edge, effort), (delay, slew) in chosen.items():
        cell = library.one("cell", gate)
        load = effort * float(cell.one("pin", pin).attributes["capacitance"])
        output, = (group for group in cell.find("pin") if group.attributes.get("direction") == "output")
        timing, = (group for group in output.find("timing") if group.attributes.get("related_pin") == pin)
        table = liberty.table(timing.one(f"cell_{edge}")).at(slew / 1000, load) * 1000
        if abs(table / delay - 1) > tolerance:
            found[(gate, pin, edge)] = (delay, table)
    return found


@pytest.fixture(scope="module")
def at_four(tmp_path_factory):
    assert TYPICAL.is_file(), f"{TYPICAL} is missing; make liberty builds it"
    folder = tmp_path_factory.mktemp("logical_effort")
    netlist = folder / "cells.spice"
    parts = []
    for gate in study.GATES:
        path = EXTRACTED / f"{gate}.spice"
        assert path.is_file(), f"{path} is missing; signoff extract writes it"
        parts.append(path.read_text())
    netlist.write_text("\n".join(parts))
    header = folder / "header.spice"
    header.write_text(spice.header(spice.Corner("tt", "tt", 3.3, 25.0)) + "\n.param vdd=3.3\n")
    selected = study.cases(efforts=(study.CHECKED_EFFORT,))
    return study.worst(study.run(header, netlist, folder, selected)), liberty.read(TYPICAL.read_text())


def test_study_meets_the_liberty_at_h_four(at_four):
    chosen, library = at_four
    assert set(disagreements(chosen, library)) == MISSES


def test_swapped_rise_and_fall_fail(at_four):
    chosen, library = at_four
    text = TYPICAL.read_text().replace("cell_rise", "cell_swap").replace("cell_fall", "cell_rise")
    swapped = liberty.read(text.replace("cell_swap", "cell_fall"))
    assert len(set(disagreements(chosen, swapped)) - MISSES) >= len(chosen) // 2


def test_fit_of_a_straight_line():
    assert study.fit([(1, 5.0), (2, 7.0), (3, 9.0)]) == pytest.approx((2.0, 3.0))


def test_fit_needs_two_efforts():
    with pytest.raises(study.BenchError):
        study.fit([(4, 1.0), (4, 2.0)])


def test_worst_state_in_either_order():
    slow = study.Case("yq_hv_aoi21_1", "B1", "negative_unate", (("A1", False), ("A2", True)), 4)
    fast = study.Case("yq_hv_aoi21_1", "B1", "negative_unate", (("A1", True), ("A2", False)), 4)
    for results in ({(slow, "rise"): (300.0, 90.0), (fast, "rise"): (250.0, 80.0)},
                    {(fast, "rise"): (250.0, 80.0), (slow, "rise"): (300.0, 90.0)}):
        assert study.worst(results) == {("yq_hv_aoi21_1", "B1", "rise", 4): (300.0, 90.0)}


def test_missing_measure_names_the_case():
    case = study.Case("yq_hv_inv_1", "A", "negative_unate", (), 4)
    output = (CASE / "missing_measure.log").read_text()
    with pytest.raises(study.BenchError, match="inv_a_h4: no fall delay"):
        study.measured(output, [case])


def test_efforts_need_the_reference_inverter():
    chosen = {("yq_hv_nand2_1", "A", edge, effort): (100.0 + 20 * effort, 80.0)
              for edge in ("rise", "fall") for effort in (1, 2)}
    with pytest.raises(study.BenchError, match="reference inverter"):
        study.efforts(chosen)


def test_efforts_in_units_of_the_inverter():
    chosen = {}
    for effort in (1, 2, 3):
        for edge, tau in (("rise", 40.0), ("fall", 30.0)):
            chosen[("yq_hv_inv_1", "A", edge, effort)] = (tau * (effort + 0.5), 80.0)
            chosen[("yq_hv_nand2_1", "A", edge, effort)] = (tau * (1.25 * effort + 1.0), 80.0)
    taus, effort = study.efforts(chosen)
    assert taus == pytest.approx({"rise": 40.0, "fall": 30.0})
    assert effort[("yq_hv_nand2_1", "A", "rise")] == pytest.approx((1.25, 1.0))
    assert effort[("yq_hv_inv_1", "A", "fall")] == pytest.approx((1.0, 0.5))
