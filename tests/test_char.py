import math
import re
from pathlib import Path

import pytest

from char import characterise, liberty, logic, spice, verilog

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "char"
EXTRACTED = ROOT / "build" / "extracted"
TT = spice.Corner("tt", "tt", 3.3, 25.0)
INVERTER = logic.arcs(("A",), {"Y": "!A"})[0]


def job(edge="rise", arc=INVERTER):
    return characterise.Job("yq_hv_inv_1", TT, arc, arc.states[0], edge)


def records(final, transition=1e-10, charge=-5e-15):
    return {(str(i), str(j)): [1e-10, transition, -1e-14, charge, final]
            for i in range(len(characterise.SLEWS)) for j in range(len(characterise.LOADS))}


# function and arcs

def test_nand2_arcs_need_the_other_input_high():
    arcs = logic.arcs(("A", "B"), {"Y": "!(A*B)"})
    assert [(arc.pin, arc.sense, arc.states) for arc in arcs] == [
        ("A", "negative_unate", ((("B", True),),)), ("B", "negative_unate", ((("A", True),),))]


def test_aoi21_has_three_side_states_on_b1():
    arcs = {arc.pin: arc for arc in logic.arcs(("A1", "A2", "B1"), {"Y": "!((A1*A2)+B1)"})}
    assert len(arcs["B1"].states) == 3 and len(arcs["A1"].states) == 1


def test_buffer_is_positive_unate():
    assert logic.arcs(("A",), {"X": "A"})[0].sense == "positive_unate"


def test_implicit_and_and_postfix_negation():
    function = logic.compile_function("A B'")
    assert function({"A": True, "B": False}) and not function({"A": True, "B": True})


def test_constant_output_has_no_arc():
    assert logic.arcs((), {"L_HI": "1"}) == [] and logic.compile_function("0")({}) is False


def test_xor_is_refused():
    with pytest.raises(logic.FunctionError, match="not unate"):
        logic.arcs(("A", "B"), {"Y": "A^B"})


@pytest.mark.parametrize("text", ["!(A*B", "A*", "A $ B", "A*C"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.FunctionError):
        logic.arcs(("A", "B"), {"Y": text})


# limits on each table point

def test_output_one_percent_off_the_rail_is_settled():
    figures = characterise.figures(job(), records(final=0.0099 * 3.3), [])
    assert len(figures) == len(characterise.SLEWS) * len(characterise.LOADS)


def test_output_just_past_one_percent_is_not_settled():
    with pytest.raises(characterise.CharacteriseError, match="not settled"):
        characterise.figures(job(), records(final=0.0101 * 3.3), [])


def test_rising_output_checks_the_upper_rail():
    with pytest.raises(characterise.CharacteriseError, match="not settled"):
        characterise.figures(job("fall"), records(final=0.0, charge=5e-15), [])


def test_zero_transition_fails():
    with pytest.raises(characterise.CharacteriseError, match="not positive"):
        characterise.figures(job(), records(final=0.0, transition=0.0), [])


def test_input_that_returns_charge_on_a_rise_fails():
    with pytest.raises(characterise.CharacteriseError, match="drew no charge"):
        characterise.figures(job(), records(final=0.0, charge=5e-15), [])


def test_missing_measurement_names_cell_arc_and_point():
    found = records(final=0.0)
    found[("6", "6")] = None
    message = "yq_hv_inv_1 at tt, A rise to Y with no side input, slew 3.0 ns, load 0.12 pF"
    with pytest.raises(characterise.CharacteriseError, match=re.escape(message)):
        characterise.figures(job(), found, ["Error: measure delay trig(TRIG) : out of interval"])


def test_rise_energy_leaves_out_the_load():
    # the supplies give 10 fJ more than the load's C V2
    found = records(final=3.3, charge=5e-15)
    load = characterise.LOADS[0] * 1e-12
    for key in found:
        found[key][2] = -(10e-15 + load * 3.3 * 3.3) / 3.3
    energy = characterise.figures(job("fall"), found, [])[(0, 0)][2]
    assert energy == pytest.approx(0.010)


def test_final_state_leakage_is_taken_off_over_the_window():
    # the input rises and the inverter's final state is A high, leaking 3 uW over the point's window
    shape = [(0.0, 0.0), (1.0, 0.5), (2.0, 1.0)]
    table = {(0, 0): (0.1, 0.2, 0.030, 0.002)}
    leakage = {"!A": 1e6, "A": 3e6}
    window = characterise.window(shape, characterise.SLEWS[0], characterise.LOADS[0])
    energy = characterise.without_leakage(table, job("rise"), leakage, shape)[(0, 0)][2]
    assert energy == pytest.approx(0.030 - 3e-6 * window * 1e12)


# leakage of each input state

NAND2 = spice.Subcircuit("yq_hv_nand2_1", ("A", "B", "VDD", "VSS", "Y"), Path("nand2.spice"))


def leakage(monkeypatch, tmp_path, output):
    monkeypatch.setattr(spice, "run", lambda folder, deck, label: (output, []))
    return characterise.measure_leakage("yq_hv_nand2_1", TT, NAND2, ("A", "B"), tmp_path)


def test_leakage_counts_the_power_of_each_high_input(monkeypatch, tmp_path):
    # a low input's source sits at 0 V and delivers no power, whatever its current
    output = "state 0 -1e-12 -5e-12 -5e-12\nstate 1 -1e-12 -5e-12 -3e-12\n" \
             "state 2 -1e-12 -2e-12 -5e-12\nstate 3 -1e-12 -2e-12 -3e-12\n"
    found = {condition: (power, supply) for condition, power, supply in leakage(monkeypatch, tmp_path, output)}
    assert found["!A&!B"] == pytest.approx((3.3, 3.3))
    assert found["!A&B"] == pytest.approx((13.2, 3.3))
    assert found["A&!B"] == pytest.approx((9.9, 3.3))
    assert found["A&B"] == pytest.approx((19.8, 3.3))


def test_leakage_deck_reads_every_source_of_every_state():
    states, deck = characterise.leakage_deck("yq_hv_nand2_1", TT, NAND2, ("A", "B"))
    assert len(states) == 4
    assert 'echo "state 3 $&vsupply3#branch $&v3a#branch $&v3b#branch"' in deck


def test_leakage_state_not_measured_fails(monkeypatch, tmp_path):
    output = "state 0 -1e-12 0 0\nstate 1 -1e-12 0 0\nstate 3 -1e-12 0 0\n"
    with pytest.raises(characterise.CharacteriseError, match="state A&!B was not measured"):
        leakage(monkeypatch, tmp_path, output)


def test_leakage_record_garbled_fails(monkeypatch, tmp_path):
    output = "state 0 -1e-12 0 0\nstate 1 -1e-12 0 x\nstate 2 -1e-12 0 0\nstate 3 -1e-12 0 0\n"
    with pytest.raises(spice.SimulationError, match="garbled record"):
        leakage(monkeypatch, tmp_path, output)


# the slowest side states, screened on the table's corner points

def test_slowest_state_has_the_greatest_delays_in_either_order():
    slow = {point: (0.3, 0.5, 1.0, 2.0) for point in characterise.CORNERS}
    fast = {point: (0.2, 0.9, 3.0, 4.0) for point in characterise.CORNERS}
    assert characterise.slowest({"slow": slow, "fast": fast}) == ["slow"]
    assert characterise.slowest({"fast": fast, "slow": slow}) == ["slow"]


def test_each_state_slowest_at_a_corner_is_kept():
    # the first is slower at three corners, the second at the fourth
    first = {point: (0.3, 0, 0, 0) for point in characterise.CORNERS}
    first[characterise.CORNERS[-1]] = (2.0, 0, 0, 0)
    second = {point: (0.2, 0, 0, 0) for point in characterise.CORNERS[:3]}
    second[characterise.CORNERS[-1]] = (2.001, 0, 0, 0)
    assert characterise.slowest({"first": first, "second": second}) == ["first", "second"]
    assert characterise.slowest({"second": second, "first": first}) == ["first", "second"]
    second[characterise.CORNERS[-1]] = (2.0, 0, 0, 0)
    assert characterise.slowest({"first": first, "second": second}) == ["first"]


def test_tie_keeps_the_first_state():
    same = {point: (0.3, 0, 0, 0) for point in characterise.CORNERS}
    assert characterise.slowest({"first": dict(same), "second": dict(same)}) == ["first"]
    assert characterise.slowest({"second": dict(same), "first": dict(same)}) == ["second"]


def test_each_point_takes_the_slowest_state_there_in_either_order():
    early = {(0, 0): (0.30, 0.1, 0.01, 0.002), (6, 6): (1.00, 0.9, 0.05, 0.003)}
    late = {(0, 0): (0.25, 0.2, 0.02, 0.004), (6, 6): (1.01, 0.8, 0.06, 0.005)}
    expected = {(0, 0): early[(0, 0)], (6, 6): late[(6, 6)]}
    assert characterise.pointwise({"early": early, "late": late}) == expected
    assert characterise.pointwise({"late": late, "early": early}) == expected


def measuring(arc, slow_at, runs):
    def measure(job, subcircuit, root, shape, points=characterise.POINTS):
        runs.append((job.state, len(points)))
        return {point: (0.5 if job.state in slow_at(point) else 0.2, 0.1, 0.01, 0.002) for point in points}
    return measure


def test_screening_runs_the_whole_table_for_the_slowest_state_only(monkeypatch):
    arc = logic.arcs(("A1", "A2", "B1"), {"Y": "!((A1*A2)+B1)"})[2]
    jobs = [characterise.Job("yq_hv_aoi21_1", TT, arc, state, "rise") for state in arc.states]
    runs = []
    monkeypatch.setattr(characterise, "measure_arc", measuring(arc, lambda point: {arc.states[1]}, runs))
    tables, count = characterise.measure_slowest(jobs, None, None, None)
    assert list(tables) == [arc.states[1]] and len(tables[arc.states[1]]) == 49 and count == 4
    assert runs == [(arc.states[0], 4), (arc.states[1], 4), (arc.states[2], 4), (arc.states[1], 49)]


def test_screening_runs_every_state_slowest_at_a_corner(monkeypatch):
    arc = logic.arcs(("A1", "A2", "B1"), {"Y": "!((A1*A2)+B1)"})[2]
    jobs = [characterise.Job("yq_hv_aoi21_1", TT, arc, state, "rise") for state in arc.states]
    runs = []
    # the third state is slowest at the fast slews, the first at the slow ones
    slow_at = lambda point: {arc.states[2]} if point[0] < 3 else {arc.states[0]}
    monkeypatch.setattr(characterise, "measure_arc", measuring(arc, slow_at, runs))
    tables, count = characterise.measure_slowest(jobs, None, None, None)
    assert list(tables) == [arc.states[0], arc.states[2]] and count == 5
    assert runs[3:] == [(arc.states[0], 49), (arc.states[2], 49)]
    merged = characterise.pointwise(tables)
    assert all(figures[0] == 0.5 for figures in merged.values())


# inputs of the run

def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no extracted netlist"):
        spice.subcircuit(tmp_path / "yq_hv_inv_1.spice", "yq_hv_inv_1")


def test_netlist_without_the_cell_fails():
    with pytest.raises(spice.SimulationError, match="holds no .subckt yq_hv_inv_1"):
        spice.subcircuit(CASE / "other_cell.spice", "yq_hv_inv_1")


def test_netlist_without_a_supply_fails():
    with pytest.raises(spice.SimulationError, match="lacks the ports VSS"):
        spice.subcircuit(CASE / "no_ground.spice", "yq_hv_inv_1")


def test_unterminated_netlist_fails():
    with pytest.raises(spice.SimulationError, match="no .ends"):
        spice.subcircuit(CASE / "unterminated.spice", "yq_hv_inv_1")


def test_garbled_record_fails():
    with pytest.raises(spice.SimulationError, match="garbled"):
        spice.records("point 0 0 1.0 2.0 x 4.0 5.0 6.0\n", "point", 2, 6, "case")


def test_short_record_is_kept_as_missing():
    assert spice.records("point 0 1 1.0 2.0\n", "point", 2, 6, "case") == {("0", "1"): None}


def test_corner_file_without_corners_fails(tmp_path):
    empty = tmp_path / "limits.toml"
    empty.write_text('kind = "cells"\n')
    with pytest.raises(spice.SimulationError, match="names no corner"):
        spice.corners(empty)


def test_ngspice_error_voids_the_run(tmp_path):
    deck = "* unknown model\nM1 d g 0 0 nokit_nmos w=1u l=1u\nV1 d 0 1\nV2 g 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        _, errors = spice.run(tmp_path, deck, "case")
        spice.clean(errors, "case")


def test_failed_measurement_in_a_clean_exit_voids_the_run(tmp_path):
    deck = ("* rc\nV1 a 0 pwl(0 0 1n 1)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 10p 5n\n"
            "meas tran late when v(b)=2\necho \"done $&late\"\n.endc\n.end\n")
    output, errors = spice.run(tmp_path, deck, "case")
    assert "done" in output and errors
    with pytest.raises(spice.SimulationError, match="case"):
        spice.clean(errors, "case")


def test_lef_without_size_fails(tmp_path):
    (tmp_path / "yq_hv_inv_1.lef").write_text("MACRO yq_hv_inv_1\nEND yq_hv_inv_1\n")
    with pytest.raises(characterise.CharacteriseError, match="no SIZE"):
        characterise.area("yq_hv_inv_1", tmp_path)


# Liberty reader and writer

def test_table_lookup_on_a_grid_point_and_between():
    table = liberty.Table([0.1, 0.3], [0.01, 0.03], [[1.0, 3.0], [2.0, 6.0]])
    assert table.at(0.1, 0.03) == 3.0
    assert table.at(0.2, 0.02) == pytest.approx((1.0 + 3.0 + 2.0 + 6.0) / 4)


def test_table_lookup_outside_the_index_fails():
    table = liberty.Table([0.1, 0.3], [0.01, 0.03], [[1.0, 3.0], [2.0, 6.0]])
    with pytest.raises(liberty.LibertyError, match="outside"):
        table.at(0.31, 0.02)


def test_written_library_reads_back():
    points = {(i, j): (0.1 + i + j / 10, 0.2, 0.01, 0.002) for i in range(2) for j in range(2)}
    cell = {"name": "yq_hv_inv_1", "area": 6.6528, "kind": "CORE", "leakage": [("!A", 1.0), ("A", 3.0)],
            "pins": {"A": {edge: {"mean": 0.002, "least": 0.0019, "most": 0.0021} for edge in ("rise", "fall")}},
            "outputs": {"Y": {"function": "!A", "timing": [
                {"pin": "A", "sense": "negative_unate", "rise": points, "fall": points}]}}}
    text = liberty.library("case", TT, [cell], [0.1, 0.3], [0.01, 0.03])
    read = liberty.read(text).one("cell", "yq_hv_inv_1")
    assert read.attributes["cell_leakage_power"] == "2"
    timing = read.one("pin", "Y").one("timing")
    assert liberty.table(timing.one("cell_rise")).values[1][1] == pytest.approx(1.2)


def test_unclosed_library_fails():
    with pytest.raises(liberty.LibertyError):
        liberty.read("library (case) {\n  cell (x) {\n    area : 1;\n")


# Verilog specify delays

def test_specify_takes_rise_then_fall_in_either_order():
    for rise, fall in ((0.3, 0.2), (0.2, 0.3)):
        text = (CASE / "specify.lib").read_text().replace("RISE", str(rise)).replace("FALL", str(fall))
        cell = liberty.read(text).one("cell", "yq_hv_inv_1")
        assert f"(A => Y) = ({rise:.3f}, {fall:.3f});" in verilog.module(cell, "case")


def test_specify_reads_the_middle_point():
    text = (CASE / "specify.lib").read_text().replace("RISE", "0.5").replace("FALL", "0.4")
    module = verilog.module(liberty.read(text).one("cell", "yq_hv_inv_1"), "case")
    assert "assign Y = ~A;" in module and "(0.500, 0.400)" in module


def test_output_without_function_fails():
    text = (CASE / "specify.lib").read_text().replace('function : "!A";', "")
    with pytest.raises(liberty.LibertyError, match="no function"):
        verilog.module(liberty.read(text).one("cell", "yq_hv_inv_1"), "case")


def test_expression():
    assert verilog.expression("!A") == "~A" and verilog.expression("1") == "1'b1"
    assert verilog.expression("!((A1*A2)+B1)") == "~((A1 & A2) | B1)"


def test_missing_compiled_model_fails(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="no compiled model"):
        spice.spiceinit()


def test_bench_run_passes_a_failed_measure_to_its_caller(tmp_path):
    deck = ("* rc\nV1 a 0 pwl(0 0 1n 1)\nR1 a b 1k\nC1 b 0 1p\n.tran 10p 5n\n"
            ".meas tran late when v(b)=2\n.meas tran early when v(b)=0.5\n.end\n")
    output = spice.measured_run(tmp_path, deck, "case")
    assert re.search(r"early\s*=", output)


def test_bench_run_fails_on_any_other_error(tmp_path):
    deck = "* unknown model\nM1 d g 0 0 nokit_nmos w=1u l=1u\nV1 d 0 1\nV2 g 0 1\n.op\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.measured_run(tmp_path, deck, "case")
