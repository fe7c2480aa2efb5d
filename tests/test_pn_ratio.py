import math
import os
from pathlib import Path

import pytest

from benches.pn_ratio import (BenchError, copies, crossing, delays, drawn_ratio, figures, least, measures, ngspice,
                              run, subcircuit, sweep, with_pmos_width)

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "pn_ratio"
NETLIST = ROOT / "build" / "extracted" / "yq_hv_inv_1.spice"

# Ieff of each type from its drive at (VDD, VDD / 2) and (VDD / 2, VDD), and
# the gate charge of a full swing, all per um at L = 0.45 um
DEVICES = """* drive and gate charge of the hv devices at tt
.lib {models}/cornerMOShv.lib mos_tt
.temp 25
.param vdd=3.3
vsupply vdd 0 {{vdd}}
vhalf half 0 {{vdd/2}}
vnh nh half 0
xnh nh vdd 0 0 sg13_hv_nmos w=1u l=0.45u pre_layout=0
vnl nl vdd 0
xnl nl half 0 0 sg13_hv_nmos w=1u l=0.45u pre_layout=0
vph ph half 0
xph ph 0 vdd vdd sg13_hv_pmos w=1u l=0.45u pre_layout=0
vpl pl 0 0
xpl pl half vdd vdd sg13_hv_pmos w=1u l=0.45u pre_layout=0
vgn gn 0 pwl(0 0 1n {{vdd}})
xgn 0 gn 0 0 sg13_hv_nmos w=1u l=0.45u pre_layout=0
vgp gp 0 pwl(0 {{vdd}} 1n 0)
xgp vdd gp vdd vdd sg13_hv_pmos w=1u l=0.45u pre_layout=0
.meas tran nmos_high find i(vnh) at=1n
.meas tran nmos_low find i(vnl) at=1n
.meas tran pmos_high find i(vph) at=1n
.meas tran pmos_low find i(vpl) at=1n
.meas tran nmos_charge integ i(vgn) from=0 to=1n
.meas tran pmos_charge integ i(vgp) from=0 to=1n
.tran 1p 1n
.end
"""


def wiring(netlist, node):
    return sum(float(words[3]) for words in (line.split() for line in subcircuit(netlist))
               if words and words[0].startswith("Cw") and node in words[1:3])


def test_rewrite_keeps_each_diffusion_length():
    wide = with_pmos_width((CASES / "inverter.spice").read_text(), 900, "wide").splitlines()
    assert wide[0] == ".subckt wide A Y VDD VSS" and wide[-1] == ".ends wide"
    assert wide[2].split()[6:11] == ["ad=0.306p", "pd=2.48u", "as=0.18p", "ps=2.2u", "w=0.9u"]
    drawn = subcircuit((CASES / "inverter.spice").read_text())
    assert [line for index, line in enumerate(wide) if index not in (0, 2, len(wide) - 1)] == drawn[1:2] + drawn[3:-1]


@pytest.mark.parametrize("width, fits", [(300, True), (295, False), (605, True), (603, False)])
def test_rewrite_width_limits(width, fits):
    text = (CASES / "inverter.spice").read_text()
    if fits:
        assert f"w={width / 1000:g}u" in with_pmos_width(text, width, "probe")
    else:
        with pytest.raises(BenchError):
            with_pmos_width(text, width, "probe")


@pytest.mark.parametrize("old, new", [("sg13_hv_pmos", "sg13_hv_nmos"), ("ad=0.204p ", ""),
                                      ("pd=1.88u", "pd=1.9u"), (".ends yq_hv_inv_1", "")])
def test_rewrite_refuses_garbled_netlist(old, new):
    with pytest.raises(BenchError):
        with_pmos_width((CASES / "inverter.spice").read_text().replace(old, new), 900, "probe")


def test_copies_multiply_devices_and_capacitors():
    lines = copies(subcircuit((CASES / "inverter.spice").read_text()), 4, "four").splitlines()
    assert lines[1].endswith(" m=4") and lines[2].endswith(" m=4")
    assert lines[3] == "Cw0 A VSS 8e-16"
    with pytest.raises(BenchError):
        copies(lines, 2, "eight")


@pytest.mark.parametrize("values, root", [([2, 1, -1], 2.5), ([-2, -1, 1], 2.5), ([2, 1, -1e-3], 2.999)])
def test_crossing(values, root):
    assert crossing([1, 2, 3], values) == pytest.approx(root, abs=1e-3)


@pytest.mark.parametrize("values", [[3, 2, 1], [1, 2, 3], [1, -1, 1], [1, 2]])
def test_crossing_fails_without_one_root(values):
    with pytest.raises(BenchError):
        crossing([1, 2, 3], values)


@pytest.mark.parametrize("values, vertex", [([2, 1, 2], 2.0), ([3, 1, 2], 2.1667), ([2, 1, 3], 1.8333),
                                            ([2, 1, 1.5, 3], 2.1667)])
def test_least(values, vertex):
    ratio, _ = least([1, 2, 3, 4][:len(values)], values)
    assert ratio == pytest.approx(vertex, abs=1e-4)


def test_least_on_uneven_steps():
    ratios = [1.0, 1.7, 2.2, 3.5]
    assert least(ratios, [(ratio - 2.1) ** 2 + 5 for ratio in ratios]) == pytest.approx((2.1, 5.0))


@pytest.mark.parametrize("values", [[1, 2, 3], [3, 2, 1], [1, 1, 1], [1, 2]])
def test_least_fails_at_an_end_or_flat(values):
    with pytest.raises(BenchError):
        least([1, 2, 3][:len(values)], values)


def test_sweep_holds_the_drawn_width():
    widths = sweep(300, 730)
    assert 730 in widths and widths == sorted(widths) and (widths[0], widths[-1]) == (300, 1500)


@pytest.mark.parametrize("drawn", [295, 1505])
def test_sweep_refuses_a_drawn_width_outside_it(drawn):
    with pytest.raises(BenchError, match="outside the sweep"):
        sweep(300, drawn)


def test_figures_need_the_drawn_point():
    rows = [(1.0, 300e-12, 100e-12), (2.0, 200e-12, 150e-12), (3.0, 220e-12, 260e-12)]
    assert figures(rows, 2.0)["fo4_ps"] == pytest.approx(175)
    with pytest.raises(BenchError, match="no sweep point at r = 2.50"):
        figures(rows, 2.5)


def test_delays_name_the_failed_point():
    output = (CASES / "failed_measure.log").read_text()
    assert delays(output, [300], 300) == [(1.0, 2.190504e-10, 1.32363e-10)]
    with pytest.raises(BenchError, match=r"rise delay at Wp 0.600 um \(r = 2.00\): failed"):
        delays(output, [300, 600, 900], 300)
    with pytest.raises(BenchError, match=r"rise delay at Wp 1.200 um \(r = 4.00\): not measured"):
        delays(output, [300, 1200], 300)
    with pytest.raises(BenchError, match="r = 1.00"):
        delays(output.replace("2.190504e-10", "nan"), [300], 300)


def test_ratios_against_drive_currents(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing: signoff extract writes it"
    netlist = NETLIST.read_text()
    header = tmp_path / "header.spice"
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    header.write_text(f".lib {models}/cornerMOShv.lib mos_tt\n.temp 25\n.option seed=1\n.param vdd=3.3\n")
    (tmp_path / "bench").mkdir()
    ratio = drawn_ratio(netlist)
    results = figures(run(header, netlist, tmp_path / "bench", "tt"), ratio)

    found = measures(ngspice(tmp_path, "devices", DEVICES.format(models=models)))
    value = {name: abs(float(found[name])) for name in
             ("nmos_high", "nmos_low", "pmos_high", "pmos_low", "nmos_charge", "pmos_charge")}
    drive = (value["nmos_high"] + value["nmos_low"]) / (value["pmos_high"] + value["pmos_low"])
    gate_nmos, gate_pmos = value["nmos_charge"] / 3.3 * 0.3, value["pmos_charge"] / 3.3 * 0.3

    # the least-average ratio balances the load that does not grow with Wp
    # (NMOS gates and the wiring on A and Y) against the PMOS gates that do
    fixed = 4 * (gate_nmos + wiring(netlist, "A")) + wiring(netlist, "Y")
    assert results["equal_delay_ratio"] / drive == pytest.approx(1, abs=0.3)
    assert results["least_average_ratio"] / math.sqrt(drive * fixed / (4 * gate_pmos)) == pytest.approx(1, abs=0.3)
    assert results["fo4_rise_ps"] / results["fo4_fall_ps"] / (drive / ratio) == pytest.approx(1, abs=0.3)
