import re
from pathlib import Path

import pytest

from char import liberty, spice

ROOT = Path(__file__).parent.parent
EXTRACTED = ROOT / "build" / "extracted"
TT = spice.Corner("tt", "tt", 3.3, 25.0)
EPSILON_OXIDE = 3.9 * 8.854e-12
# toxo of sg13_hv_nmos and sg13_hv_pmos in the kit's HV model cards
OXIDE = {"nmos": 7.4256e-9, "pmos": 6.945e-9}
# dantenna's area, perimeter and transit-time parameters in the kit's diodes.lib
AREA = {"cj": 9.371e-16, "m": 0.3036, "vj": 0.696}
PERIMETER = {"cj": 1.821e-17, "m": 0.01923, "vj": 0.598}
TRANSIT = 7.009e-7


def library(corner):
    path = ROOT / "build" / "liberty" / f"{liberty.library_name(corner)}.lib"
    assert path.is_file(), f"{path} is missing; make liberty builds it"
    return liberty.read(path.read_text())


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; signoff extract writes it"
    return path.read_text()


def wiring(text, net):
    return sum(float(value) for first, second, value in re.findall(r"^Cw\d+ (\S+) (\S+) (\S+)", text, re.M)
               if net in (first, second))


def test_inverter_input_capacitance_against_the_oxide():
    # Cox W L of both gates and A's wiring; the swing passes through depletion,
    # so charge over swing lies a little under this
    text = netlist("yq_hv_inv_1")
    gates = 0.0
    for kind in ("nmos", "pmos"):
        width, length = map(float, re.search(rf"sg13_hv_{kind} .*?w=([\d.]+)u l=([\d.]+)u", text).groups())
        gates += EPSILON_OXIDE / OXIDE[kind] * width * length * 1e-12
    hand = (gates + wiring(text, "A")) * 1e12
    capacitance = float(library(TT).one("cell", "yq_hv_inv_1").one("pin", "A").attributes["capacitance"])
    assert 0.8 * hand <= capacitance <= hand, (capacitance, hand)


def junction_charge(parameters, scale, volts):
    m, vj = parameters["m"], parameters["vj"]
    return parameters["cj"] * scale * vj / (1 - m) * ((1 + volts / vj) ** (1 - m) - 1)


def test_antenna_capacitance_against_the_diode_model(tmp_path):
    # junction charge over the swing from the diode's C(V), the wiring on A,
    # and the transit time's charge on the reverse current of a DC run
    text = netlist("yq_hv_antenna_1")
    width, length = map(float, re.search(r"dantenna l=([\d.]+)u w=([\d.]+)u", text).groups()[::-1])
    deck = "\n".join(["* reverse current", spice.header(TT), f".include {EXTRACTED / 'yq_hv_antenna_1.spice'}",
                      "Vsupply VDD 0 3.3", "Vpin A 0 3.3", "X1 A VDD 0 yq_hv_antenna_1", ".control", "op",
                      'echo "reverse $&vpin#branch"', ".endc", ".end", ""])
    output, errors = spice.run(tmp_path, deck, "antenna reverse current")
    spice.clean(errors, "antenna reverse current")
    reverse = -float(re.search(r"^reverse (\S+)", output, re.M).group(1))
    charge = (junction_charge(AREA, width * length, 3.3) + junction_charge(PERIMETER, (width + length) / 0.5, 3.3)
              + wiring(text, "A") * 3.3 + TRANSIT * reverse)
    hand = charge / 3.3 * 1e12
    capacitance = float(library(TT).one("cell", "yq_hv_antenna_1").one("pin", "A").attributes["capacitance"])
    assert capacitance == pytest.approx(hand, rel=0.1), (capacitance, hand)


@pytest.mark.parametrize("corner", spice.corners(), ids=lambda corner: corner.name)
def test_antenna_leakage_against_the_power_of_every_source(tmp_path, corner):
    # A high reverse-biases the diode, whose current comes from the source on A
    ports = spice.subcircuit(EXTRACTED / "yq_hv_antenna_1.spice", "yq_hv_antenna_1").ports
    levels = {"VDD": corner.vdd, "A": corner.vdd, "VSS": 0.0}
    assert sorted(ports) == sorted(levels), ports
    deck = "\n".join(["* every source's power", spice.header(corner),
                      f".include {EXTRACTED / 'yq_hv_antenna_1.spice'}",
                      *(f"V{port} {port} 0 {volts:g}" for port, volts in levels.items()),
                      f"X1 {' '.join(ports)} yq_hv_antenna_1", ".control", "op",
                      *(f'echo "current {port} $&v{port.lower()}#branch"' for port in levels), ".endc", ".end", ""])
    output, errors = spice.run(tmp_path, deck, "antenna leakage")
    spice.clean(errors, "antenna leakage")
    currents = {port: float(value) for port, value in re.findall(r"^current (\S+) (\S+)", output, re.M)}
    assert sorted(currents) == sorted(levels), output
    power = -sum(levels[port] * current for port, current in currents.items()) * 1e12
    cell = library(corner).one("cell", "yq_hv_antenna_1")
    found = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.find("leakage_power")}
    assert power > 0 and found["A"] == pytest.approx(power, rel=0.05), (found, power)


@pytest.mark.xfail(strict=True, reason="listed miss on signoff/pending (char/fo4_tables): with the gate-shaped "
                                       "input edge the tables' FO4 fall is 160.5 ps against the bench's 145.4 ps, 10.3 %")
def test_fo4_of_the_ratio_bench_against_the_liberty(tmp_path):
    # the stage's own slews found by going round the chain in the tables until they repeat
    from benches import pn_ratio

    text = netlist("yq_hv_inv_1")
    lines = pn_ratio.subcircuit(text)
    nmos, drawn = pn_ratio.width_nm(lines, pn_ratio.NMOS), pn_ratio.width_nm(lines, pn_ratio.PMOS)
    header = tmp_path / "header.spice"
    header.write_text(spice.header(TT) + "\n.param vdd=3.3\n")
    output = pn_ratio.ngspice(tmp_path, "fo4", pn_ratio.deck(header, text, [drawn], "tt"))
    (_, rise, fall), = pn_ratio.delays(output, [drawn], nmos)

    cell = library(TT).one("cell", "yq_hv_inv_1")
    load = 4 * float(cell.one("pin", "A").attributes["capacitance"])
    timing = cell.one("pin", "Y").one("timing")
    tables = {kind: liberty.table(timing.one(kind))
              for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    rising_slew = falling_slew = 0.1
    for _ in range(20):
        rising_slew, falling_slew = (tables["rise_transition"].at(falling_slew, load),
                                     tables["fall_transition"].at(rising_slew, load))
    table_rise = tables["cell_rise"].at(falling_slew, load)
    table_fall = tables["cell_fall"].at(rising_slew, load)
    assert table_rise == pytest.approx(rise * 1e9, rel=0.1), (table_rise, rise)
    assert table_fall == pytest.approx(fall * 1e9, rel=0.1), (table_fall, fall)
