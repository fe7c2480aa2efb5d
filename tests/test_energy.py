import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from char import characterise, liberty, spice, waveform

ROOT = Path(__file__).parent.parent
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = ROOT / "build" / "liberty" / "yq_hv_tt_3p3V_25C.lib"
TT = spice.Corner("tt", "tt", 3.3, 25.0)
# each arc's pin, its output and the side inputs held high
ARCS = (("yq_hv_inv_1", "A", "Y", ()), ("yq_hv_nand2_1", "A", "Y", ("B",)), ("yq_hv_nand2_1", "B", "Y", ("A",)))
RELATIVE, ABSOLUTE = 0.05, 0.001
# the second simulation's own windows: the input rises at FIRST, and each edge is followed by a quiet
# stretch of QUIET s and QUIET_PER_FARAD for each farad of load, longer than the characteriser's
# settling, before the next edge or the end; the weak HV PMOS takes about 9 ns to come within 1 % of
# VDD on 0.12 pF
FIRST, QUIET, QUIET_PER_FARAD = 0.5e-9, 5e-9, 3e5


def ports(cell):
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; signoff extract writes it"
    return re.search(rf"^\.subckt {cell} (.*)$", path.read_text(), re.M).group(1).split()


def halves(shape, slew, load):
    """Each half of a point's pulse, its edge and its quiet stretch, in s."""
    return shape[-1][0] * slew * 1e-9 + QUIET + QUIET_PER_FARAD * load * 1e-12


def pulse_deck(cell, pin, output, sides, shape):
    """Every table point as one pulse of the input, rising then falling with the characterisation's edge.

    The supply's energy is integrated over each half of the pulse, and the
    leakage of each input level comes from a DC sweep of the input.
    """
    vdd = TT.vdd
    length = shape[-1][0]
    rise = " ".join(f"{{{FIRST:g}+{time:.4f}*unit}} {share * vdd:.6g}" for time, share in shape)
    fall = " ".join(f"{{{FIRST:g}+{length:.4f}*unit+quiet+{time:.4f}*unit}} {(1 - share) * vdd:.6g}"
                    for time, share in shape)
    nets = " ".join(port for port in ports(cell))
    lines = [f"* {cell} {pin} energy per edge", spice.header(TT), f".include {EXTRACTED / f'{cell}.spice'}",
             ".param unit=1e-10 load=1e-15 quiet=5e-9", f"Vsupply VDD 0 {vdd:g}", "Vground VSS 0 0",
             f"Vpin {pin} 0 pwl(0 0 {rise} {fall})"]
    lines += [f"Vside{side} {side} 0 {vdd:g}" for side in sides]
    lines += [f"X1 {nets} {cell}", f"Cload {output} 0 {{load}}", ".control",
              f"dc vpin 0 {vdd:g} {vdd:g}", "let low = vsupply#branch[0]", "let high = vsupply#branch[1]",
              'echo "leakage $&low $&high"', "destroy all"]
    for i, slew in enumerate(characterise.SLEWS):
        for j, load in enumerate(characterise.LOADS):
            half = halves(shape, slew, load)
            middle, stop = FIRST + half, FIRST + 2 * half
            longest = max(min(slew * 1e-9 / 20, 20e-12), 2e-12)
            lines += [f"alterparam unit={slew * 1e-9:.6e}", f"alterparam load={load * 1e-12:.6e}",
                      f"alterparam quiet={half - length * slew * 1e-9:.6e}", "reset",
                      f"tran {longest:.3e} {stop:.6e} 0 {longest:.3e}",
                      f"meas tran after_rise integ i(vsupply) from={FIRST:g} to={middle:.6e}",
                      f"meas tran after_fall integ i(vsupply) from={middle:.6e} to={stop:.6e}",
                      f'echo "point {i} {j} $&after_rise $&after_fall"', "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def second_simulation(folder, arc, shape):
    """The energy of each output edge in pJ at every table point, as {(edge, i, j): energy}."""
    cell, pin, output, sides = arc
    label = f"{cell} {pin} energy per edge"
    text, errors = spice.run(folder, pulse_deck(cell, pin, output, sides, shape), label)
    spice.clean(errors, label)
    low, high = map(float, re.search(r"^leakage (\S+) (\S+)", text, re.M).groups())
    found = spice.records(text, "point", 2, 2, label)
    vdd = TT.vdd
    energies = {}
    for i, slew in enumerate(characterise.SLEWS):
        for j, load in enumerate(characterise.LOADS):
            half = halves(shape, slew, load)
            after_rise, after_fall = found[(str(i), str(j))]
            # both arcs invert: the input's rise makes the output fall, and its fall makes it rise
            energies[("fall", i, j)] = -vdd * (after_rise - high * half) * 1e12
            energies[("rise", i, j)] = (-vdd * (after_fall - low * half) - load * 1e-12 * vdd * vdd) * 1e12
    return energies


def tables(library, cell, pin, output):
    """The Liberty's rise and fall energy tables of one arc, as {(edge, i, j): energy}."""
    power, = (group for group in library.one("cell", cell).one("pin", output).find("internal_power")
              if group.attributes.get("related_pin") == pin)
    found = {}
    for edge in ("rise", "fall"):
        table = liberty.table(power.one(f"{edge}_power"))
        if table.slews != list(characterise.SLEWS) or table.loads != list(characterise.LOADS):
            raise liberty.LibertyError(f"{cell} {pin} {edge}_power is not on the characterisation's index")
        for i in range(len(table.slews)):
            for j in range(len(table.loads)):
                found[(edge, i, j)] = table.values[i][j]
    return found


def outside(table, second):
    """The points whose table energy lies outside 5 % or 1 fJ, whichever is larger, of the second simulation."""
    return {point: (table[point], value) for point, value in second.items()
            if abs(table[point] - value) > max(RELATIVE * abs(value), ABSOLUTE)}


@pytest.fixture(scope="module")
def seconds(tmp_path_factory):
    shape = waveform.load(ROOT / "signoff" / "waveform.toml")
    folder = tmp_path_factory.mktemp("energy")
    with ThreadPoolExecutor(max_workers=len(ARCS)) as pool:
        found = pool.map(lambda arc: second_simulation(folder / f"{arc[0]}_{arc[1]}", arc, shape), ARCS)
        return dict(zip(ARCS, found))


@pytest.mark.parametrize("arc", ARCS, ids=[f"{cell}_{pin}" for cell, pin, _, _ in ARCS])
def test_every_energy_point_meets_a_second_simulation(seconds, arc):
    assert TYPICAL.is_file(), f"{TYPICAL} is missing; make liberty builds it"
    library = liberty.read(TYPICAL.read_text())
    cell, pin, output, _ = arc
    assert outside(tables(library, cell, pin, output), seconds[arc]) == {}


@pytest.mark.parametrize("value, table, fits", [
    (0.0200, 0.02099, True), (0.0200, 0.02101, False), (0.0200, 0.01901, True), (0.0200, 0.01899, False),
    (0.0100, 0.01099, True), (0.0100, 0.01101, False), (-0.0004, 0.00059, True), (-0.0004, 0.00061, False),
])
def test_bound_is_five_percent_or_one_femtojoule(value, table, fits):
    assert (outside({("rise", 0, 0): table}, {("rise", 0, 0): value}) == {}) == fits


def test_edges_are_held_each_on_its_own():
    # a rise too high and a fall too low by the same amount would cancel in their sum
    second = {("rise", 0, 0): 0.0200, ("fall", 0, 0): 0.0100}
    table = {("rise", 0, 0): 0.0230, ("fall", 0, 0): 0.0070}
    assert set(outside(table, second)) == {("rise", 0, 0), ("fall", 0, 0)}


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("fall_power", "fall_energy", 1), "fall_power"),
    (lambda text: re.sub(r'values \( \\\n\s*"([^"]*), [^,"]*"', r'values ( \\\n "\1"', text, count=1),
     "rise_power table is not 7 by 7"),
    (lambda text: text.replace('index_1 ("0.02,', 'index_1 ("0.025,', 1), "not on the characterisation's index"),
])
def test_garbled_or_missing_table_fails(change, words):
    assert TYPICAL.is_file(), f"{TYPICAL} is missing; make liberty builds it"
    text = TYPICAL.read_text()
    start = text.index("cell (yq_hv_inv_1)")
    power = text.index("internal_power", start)
    garbled = text[:power] + change(text[power:])
    with pytest.raises(liberty.LibertyError, match=words):
        tables(liberty.read(garbled), "yq_hv_inv_1", "A", "Y")
