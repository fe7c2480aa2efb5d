import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from cells.build import CELLS, generator
from cells.lef import CLASSES
from char import liberty, logic, spice, waveform

# input slews in ns (20 % to 80 %) and output loads in pF; the corners of the
# table bound what the routed block may ask of a _1 cell at ss
SLEWS = (0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3.0)
LOADS = (0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12)
LOWER, UPPER = 0.2, 0.8
START = 0.2e-9
SETTLE_FLOOR = 3e-9
# the settling allowance for each farad of load; about ten time constants of
# the weakest _1 network at ss
SETTLE_PER_FARAD = 2.5e5
SETTLED = 0.01
# the longest time step is a tenth of the input ramp or of the load's time
# constant behind this driver resistance, whichever is shorter
DRIVER = 2e4
LEAST_STEP = 2e-12
BIASES = 12
POINTS = tuple((i, j) for i in range(len(SLEWS)) for j in range(len(LOADS)))
# the table's corner points, on which the side states of an arc are screened
CORNERS = ((0, 0), (0, len(LOADS) - 1), (len(SLEWS) - 1, 0), (len(SLEWS) - 1, len(LOADS) - 1))


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    cell: str
    corner: spice.Corner
    arc: logic.Arc
    state: tuple
    edge: str

    @property
    def label(self):
        side = logic.when(self.state) if self.state else "no side input"
        return f"{self.cell} at {self.corner.name}, {self.arc.pin} {self.edge} to {self.arc.output} with {side}"

    @property
    def folder(self):
        side = "_".join(f"{name}{int(value)}" for name, value in self.state) or "alone"
        return f"{self.arc.pin}_{self.edge}_{self.arc.output}_{side}"

    @property
    def output_edge(self):
        rising = self.edge == "rise"
        return "rise" if rising == (self.arc.sense == "positive_unate") else "fall"


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def ramp(slew):
    """A straight ramp's whole length for the slew, in s, which sets the time step."""
    return slew * 1e-9 / (UPPER - LOWER)


def settle(load):
    return SETTLE_FLOOR + SETTLE_PER_FARAD * load * 1e-12


def step(slew, load):
    return max(min(ramp(slew), DRIVER * load * 1e-12) / 10, LEAST_STEP)


def instance(subcircuit, nets):
    return f"Xcell {' '.join(nets[port] for port in subcircuit.ports)} {subcircuit.name}"


def arc_deck(job, subcircuit, shape, points=POINTS):
    """The table points of one arc, the input driven by the gate-shaped edge scaled to each slew."""
    vdd = job.corner.vdd
    low, high = (0.0, vdd) if job.edge == "rise" else (vdd, 0.0)
    nets = {port: port for port in subcircuit.ports}
    edge = " ".join(f"{{{START:g}+{time:.4f}*unit}} {low + share * (high - low):.6g}" for time, share in shape)
    lines = [f"* {job.label}", spice.header(job.corner), f".include {subcircuit.path}",
             ".param unit=1e-10 load=1e-15",
             f"Vsupply VDD 0 {vdd:g}", "Vground VSS 0 0",
             f"Vpin {job.arc.pin} 0 pwl(0 {low:g} {edge})"]
    lines += [f"Vside{name} {name} 0 {vdd if value else 0:g}" for name, value in job.state]
    lines += [instance(subcircuit, nets), f"Cload {job.arc.output} 0 {{load}}", ".control"]
    direction = job.output_edge
    first, second = (LOWER, UPPER) if direction == "rise" else (UPPER, LOWER)
    for i, j in points:
        slew, load = SLEWS[i], LOADS[j]
        stop = START + window(shape, slew, load)
        longest = step(slew, load)
        lines += [f"alterparam unit={slew * 1e-9:.6e}", f"alterparam load={load * 1e-12:.6e}", "reset",
                  f"tran {longest:.3e} {stop:.6e} 0 {longest:.3e}",
                  f"meas tran delay trig v({job.arc.pin}) val={vdd / 2:g} {job.edge}=1 "
                  f"targ v({job.arc.output}) val={vdd / 2:g} {direction}=1",
                  f"meas tran transition trig v({job.arc.output}) val={first * vdd:g} {direction}=1 "
                  f"targ v({job.arc.output}) val={second * vdd:g} {direction}=1",
                  f"meas tran supply integ i(vsupply) from={START:g} to={stop:.6e}",
                  f"meas tran charge integ i(vpin) from={START:g} to={stop:.6e}",
                  f"meas tran final find v({job.arc.output}) at={stop - longest:.6e}",
                  f'echo "point {i} {j} $&delay $&transition $&supply $&charge $&final"',
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_arc(job, subcircuit, root, shape, points=POINTS):
    """Delay, transition, internal energy and input capacitance at the given table points of one arc."""
    folder = root / job.corner.name / job.cell / (job.folder if points == POINTS else f"{job.folder}_corners")
    output, errors = spice.run(folder, arc_deck(job, subcircuit, shape, points), job.label)
    results = figures(job, spice.records(output, "point", 2, 5, job.label), errors, points)
    spice.clean(errors, job.label)
    return results


def slowest(screened):
    """The side states that are slowest at one screened point or more, in the order of the points;
    a tie keeps the first state."""
    chosen = []
    for point in next(iter(screened.values())):
        state = max(screened, key=lambda state: screened[state][point][0])
        if state not in chosen:
            chosen.append(state)
    return chosen


def measure_slowest(jobs, subcircuit, root, shape):
    """The whole table of each side state of one arc and input edge that may be the slowest
    somewhere in it, and the count of ngspice runs.

    With more than one side state, each is screened on the table's corner
    points and only those slowest at one of them or more run over all 49
    (DR15). The slowest state can change across the table, as on AOI22, where
    a side input that holds an inner node to the output slows fast edges and
    another state slows the slowest ones.
    """
    if len(jobs) == 1:
        return {jobs[0].state: measure_arc(jobs[0], subcircuit, root, shape)}, 1
    screened = {job.state: measure_arc(job, subcircuit, root, shape, CORNERS) for job in jobs}
    chosen = slowest(screened)
    tables = {job.state: measure_arc(job, subcircuit, root, shape) for job in jobs if job.state in chosen}
    return tables, len(jobs) + len(chosen)


def pointwise(tables):
    """Each point's figures from the side state whose delay there is the greatest; a tie keeps the first."""
    first = next(iter(tables.values()))
    return {point: max((table[point] for table in tables.values()), key=lambda figures: figures[0])
            for point in first}


def figures(job, found, errors, points=POINTS):
    """Delay and transition in ns, the supply's energy less the load's in pJ, and the input's capacitance in pF.

    The final state's leakage over the window is taken off later, from the DC
    leakage of that state; the supply current at the window's end carries
    numerical noise of up to 0.13 uA, which over a 3.7 ns window is 1.6 fJ.
    """
    vdd = job.corner.vdd
    rises = job.output_edge == "rise"
    results = {}
    for i, j in points:
        slew, load = SLEWS[i], LOADS[j]
        point = f"{job.label}, slew {slew} ns, load {load} pF"
        if found.get((str(i), str(j))) is None:
            raise CharacteriseError(f"{point}: a measurement did not trigger ({errors[0] if errors else 'no record'})")
        delay, transition, supply, charge, final = found[(str(i), str(j))]
        if abs(final - (vdd if rises else 0.0)) > SETTLED * vdd:
            raise CharacteriseError(f"{point}: the output ends at {final:.3f} V, not settled")
        if transition <= 0:
            raise CharacteriseError(f"{point}: transition {transition:.3e} s is not positive")
        energy = -vdd * supply
        if rises:
            energy -= load * 1e-12 * vdd * vdd
        capacitance = (-charge if job.edge == "rise" else charge) / vdd
        if capacitance <= 0:
            raise CharacteriseError(f"{point}: the input drew no charge")
        results[(i, j)] = (delay * 1e9, transition * 1e9, energy * 1e12, capacitance * 1e12)
    return results


def window(shape, slew, load):
    """The time over which a point's supply energy is integrated, the whole edge and the settling, in s."""
    return shape[-1][0] * slew * 1e-9 + settle(load)


def without_leakage(results, job, leakage, shape):
    """A point's figures with the final state's supply leakage over its window taken off the energy.

    leakage maps each input state's condition to the supply's part of its leakage in pW.
    """
    final = dict(job.state)
    final[job.arc.pin] = job.edge == "rise"
    power = leakage[logic.when(tuple(sorted(final.items())))] * 1e-12
    table = {}
    for (i, j), (delay, transition, energy, capacitance) in results.items():
        table[(i, j)] = (delay, transition, energy - power * window(shape, SLEWS[i], LOADS[j]) * 1e12, capacitance)
    return table


def leakage_deck(cell, corner, subcircuit, inputs):
    states = logic.states(inputs)
    lines = [f"* {cell} leakage at {corner.name}", spice.header(corner), f".include {subcircuit.path}",
             "Vground VSS 0 0"]
    for k, state in enumerate(states):
        nets = {port: f"{port}_{k}" for port in subcircuit.ports}
        nets["VSS"] = "VSS"
        lines.append(f"Vsupply{k} VDD_{k} 0 {corner.vdd:g}")
        lines += [f"V{k}{name} {name}_{k} 0 {corner.vdd if value else 0:g}" for name, value in state.items()]
        lines.append(instance(subcircuit, nets).replace("Xcell", f"Xcell{k}"))
    lines += [".control", "op"]
    for k, state in enumerate(states):
        currents = " ".join([f"$&vsupply{k}#branch", *(f"$&v{k}{name}#branch".lower() for name in state)])
        lines.append(f'echo "state {k} {currents}"')
    lines += [".endc", ".end", ""]
    return states, "\n".join(lines)


def measure_leakage(cell, corner, subcircuit, inputs, root):
    """Each input state's leakage in pW, the power that all its DC sources deliver, and the
    supply's part of it, which alone is taken off the supply's energy.

    An input held high delivers the gates' leakage in a logic cell and the diode's reverse
    current in the antenna cell.
    """
    label = f"{cell} at {corner.name}, leakage"
    states, deck = leakage_deck(cell, corner, subcircuit, inputs)
    output, errors = spice.run(root / corner.name / cell / "leakage", deck, label)
    found = spice.records(output, "state", 1, 1 + len(inputs), label)
    powers = []
    for k, state in enumerate(states):
        condition = logic.when(tuple(sorted(state.items())))
        if found.get((str(k),)) is None:
            raise CharacteriseError(f"{label}: state {condition} was not measured")
        supply, *currents = found[(str(k),)]
        supply = -corner.vdd * supply * 1e12
        power = supply - sum(corner.vdd * current * 1e12 for current, high in zip(currents, state.values()) if high)
        powers.append((condition, power, supply))
    spice.clean(errors, label)
    return powers


def pin_deck(cell, corner, subcircuit, pin):
    lines = [f"* {cell} {pin} at {corner.name}", spice.header(corner), f".include {subcircuit.path}",
             f"Vsupply VDD 0 {corner.vdd:g}", "Vground VSS 0 0", f"Vpin {pin} 0 dc 0 ac 1",
             instance(subcircuit, {port: port for port in subcircuit.ports}), ".control"]
    for k in range(BIASES + 1):
        lines += [f"alter vpin dc = {corner.vdd * k / BIASES:.6g}", "ac lin 1 1e6 1e6",
                  f"let capacitance = -imag(vpin#branch) / (2 * pi * 1e6)",
                  f'echo "bias {k} $&capacitance"', "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_pin(cell, corner, subcircuit, pin, root):
    """The charge over swing of an input that switches no output, from its small-signal
    capacitance integrated across the swing.

    The kit's diode models carry a transit time of 0.7 us, with which ngspice's time step
    collapses in reverse bias and the transient current exceeds the DC current by four
    orders, so a ramp's charge would be wrong.
    """
    label = f"{cell} at {corner.name}, {pin} with no output"
    output, errors = spice.run(root / corner.name / cell / pin, pin_deck(cell, corner, subcircuit, pin), label)
    found = spice.records(output, "bias", 1, 1, label)
    capacitances = []
    for k in range(BIASES + 1):
        if found.get((str(k),)) is None:
            raise CharacteriseError(f"{label}, bias {corner.vdd * k / BIASES:.3g} V: not measured")
        capacitance = found[(str(k),)][0] * 1e12
        if capacitance <= 0:
            raise CharacteriseError(f"{label}, bias {corner.vdd * k / BIASES:.3g} V: no capacitance")
        capacitances.append(capacitance)
    spice.clean(errors, label)
    charge = sum((a + b) / 2 for a, b in zip(capacitances, capacitances[1:])) / BIASES
    return {"mean": charge, "least": min(capacitances), "most": max(capacitances)}


def area(name, lef_folder):
    path = Path(lef_folder) / f"{name}.lef"
    if not path.is_file():
        raise CharacteriseError(f"{name}: no LEF {path}")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise CharacteriseError(f"{name}: {path} has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def timed(function, *arguments):
    start = time.monotonic()
    return function(*arguments), time.monotonic() - start


def characterise(names, corners, extracted, lef_folder, root, jobs, shape):
    """Every figure of every cell at every corner, the simulations shared across the workers."""
    cells, tasks = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for name in names:
            cell = generator(name)
            subcircuit = spice.subcircuit(Path(extracted) / f"{name}.spice", name)
            unknown = [pin for pin in (*cell.INPUTS, *cell.FUNCTION) if pin not in subcircuit.ports]
            if unknown:
                raise CharacteriseError(f"{name}: the extracted netlist lacks the pins {' '.join(unknown)}")
            arcs = logic.arcs(cell.INPUTS, cell.FUNCTION)
            kind = next((value for prefix, value in CLASSES.items() if name.startswith(prefix)), "CORE")
            cells[name] = {"area": area(name, lef_folder), "kind": kind, "inputs": cell.INPUTS,
                           "function": cell.FUNCTION, "arcs": arcs}
            for corner in corners:
                tasks.append(((name, corner.name, "leakage"),
                              pool.submit(timed, measure_leakage, name, corner, subcircuit, cell.INPUTS, root)))
                for arc in arcs:
                    for edge in ("rise", "fall"):
                        states = [Job(name, corner, arc, state, edge) for state in arc.states]
                        tasks.append(((name, corner.name, arc, edge),
                                      pool.submit(timed, measure_slowest, states, subcircuit, root, shape)))
                for pin in cell.INPUTS:
                    if not any(arc.pin == pin for arc in arcs):
                        tasks.append(((name, corner.name, pin),
                                      pool.submit(timed, measure_pin, name, corner, subcircuit, pin, root)))
        done = {key: task.result() for key, task in tasks}
    results = {key: result for key, (result, _) in done.items()}
    simulated = sum(seconds for _, seconds in done.values())
    runs = sum(result[1] if len(key) == 4 else 1 for key, result in results.items())
    libraries = {corner.name: [assemble(name, cells[name], corner, results, shape) for name in names]
                 for corner in corners}
    return libraries, runs, simulated


def assemble(name, cell, corner, results, shape):
    entry = {"name": name, "area": cell["area"], "kind": cell["kind"],
             "leakage": [(condition, power) for condition, power, _ in results[(name, corner.name, "leakage")]],
             "pins": {}, "outputs": {}}
    supply = {condition: power for condition, _, power in results[(name, corner.name, "leakage")]}
    capacitances = {pin: {"rise": [], "fall": []} for pin in cell["inputs"]}
    for output, function in cell["function"].items():
        timing = []
        for arc in (arc for arc in cell["arcs"] if arc.output == output):
            tables = {}
            for edge in ("rise", "fall"):
                measured, _ = results[(name, corner.name, arc, edge)]
                jobs = {state: Job(name, corner, arc, state, edge) for state in measured}
                table = pointwise({state: without_leakage(table, jobs[state], supply, shape)
                                   for state, table in measured.items()})
                job = next(iter(jobs.values()))
                capacitances[arc.pin][edge] += [value[3] for value in table.values()]
                tables[job.output_edge] = table
            timing.append({"pin": arc.pin, "sense": arc.sense, "rise": tables["rise"], "fall": tables["fall"]})
        entry["outputs"][output] = {"function": function, "timing": timing}
    for pin in cell["inputs"]:
        if (name, corner.name, pin) in results:
            quiet = results[(name, corner.name, pin)]
            entry["pins"][pin] = {edge: quiet for edge in ("rise", "fall")}
            continue
        entry["pins"][pin] = {edge: {"mean": sum(values) / len(values), "least": min(values), "most": max(values)}
                              for edge, values in capacitances[pin].items()}
    return entry


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise the yq_hv cells on their extracted netlists")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build/liberty")
    parser.add_argument("--runs", default="build/char")
    parser.add_argument("--jobs", type=int, default=workers())
    parser.add_argument("--waveform", default=str(waveform.OUT), help="the input edge, a [models] waveform")
    parser.add_argument("--corner", action="append", help="a corner of the locked limits (default: all)")
    parser.add_argument("cells", nargs="*", default=CELLS)
    arguments = parser.parse_args(argv)
    corners = spice.corners()
    if arguments.corner:
        unknown = set(arguments.corner) - {corner.name for corner in corners}
        if unknown:
            parser.error(f"no corner {' '.join(sorted(unknown))} in {spice.LIMITS}")
        corners = [corner for corner in corners if corner.name in arguments.corner]
    start = time.monotonic()
    try:
        shape = waveform.load(arguments.waveform)
        libraries, runs, simulated = characterise(arguments.cells, corners, arguments.extracted, arguments.lef,
                                                  Path(arguments.runs), arguments.jobs, shape)
    except (CharacteriseError, spice.SimulationError, logic.FunctionError, waveform.WaveformError) as error:
        sys.exit(f"characterisation failed: {error}")
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        name = liberty.library_name(corner)
        (out / f"{name}.lib").write_text(liberty.library(name, corner, libraries[corner.name], SLEWS, LOADS))
    print(f"characterised {len(arguments.cells)} cells at {len(corners)} corners in {runs} ngspice runs, "
          f"{simulated:.0f} s of simulation in {time.monotonic() - start:.0f} s on {arguments.jobs} workers")


if __name__ == "__main__":
    main()
