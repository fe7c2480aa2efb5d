import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from cells.build import generator
from char import logic, spice

GATES = ("yq_hv_inv_1", "yq_hv_nand2_1", "yq_hv_nand3_1", "yq_hv_aoi21_1", "yq_hv_oai22_1", "yq_hv_nor3_1",
         "yq_hv_nand4_1", "yq_hv_aoi22_1", "yq_hv_oai21_1", "yq_hv_buf_1")
REFERENCE = "yq_hv_inv_1"
EFFORTS = (1, 2, 3, 4, 5, 6)
# the effort at which the study meets the Liberty arcs (DR6)
CHECKED_EFFORT = 4
# the ideal source's edges in ns; the first stage of each chain shapes them
RISE_AT, FALL_AT, STOP_AT, RAMP = 0.2, 3.0, 6.0, 0.1


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    gate: str
    pin: str
    sense: str
    state: tuple
    effort: int

    @property
    def label(self):
        side = "".join(f"_{name.lower()}{int(value)}" for name, value in self.state)
        return f"{short(self.gate)}_{self.pin.lower()}{side}_h{self.effort}"


def short(gate):
    return gate.removeprefix("yq_hv_").removesuffix("_1")


def cases(gates=GATES, efforts=EFFORTS):
    found = []
    for gate in gates:
        cell = generator(gate)
        for arc in logic.arcs(cell.INPUTS, cell.FUNCTION):
            found += [Case(gate, arc.pin, arc.sense, state, effort) for state in arc.states for effort in efforts]
    return found


def ports(netlist, gate):
    match = re.search(rf"^\.subckt\s+{gate}\s+(.*)$", netlist, re.M | re.I)
    if not match:
        raise BenchError(f"no .subckt {gate} in the netlist")
    return match.group(1).split()


def instance(name, gate, order, nets):
    missing = [port for port in order if port not in nets]
    if missing:
        raise BenchError(f"{gate} has ports {' '.join(missing)} that the bench does not drive")
    return f"x{name} {' '.join(nets[port] for port in order)} {gate}"


def chain(case, order, output):
    """Three stages of the gate, each driving its pin on `effort` copies, with the side inputs
    of every copy held in the case's state; the middle stage is measured."""
    base = {"VDD": "vdd", "VSS": "0", **{name: ("vdd" if value else "0") for name, value in case.state}}
    label, lines, net = case.label, [], "in"
    for stage in ("drive", "test", "next"):
        out = f"{stage}_{label}"
        lines.append(instance(out, case.gate, order, {**base, case.pin: net, output: out}))
        # the measured stage's load hangs on a sensing source, whose charge gives the load it saw
        loads = f"loads_{label}" if stage == "test" else out
        if stage == "test":
            lines.append(f"vsense_{label} {out} {loads} 0")
        for copy in range(1, case.effort + (stage == "next")):
            lines.append(instance(f"{stage}_load{copy}_{label}", case.gate, order,
                                  {**base, case.pin: loads, output: f"{stage}_load{copy}_out_{label}"}))
        net = loads
    source, target = f"drive_{label}", f"test_{label}"
    # the measured output rises between the source's two edges and falls after the second
    for edge, start, stop in (("rise", RISE_AT, FALL_AT), ("fall", FALL_AT, STOP_AT)):
        lines.append(f".meas tran charge_{edge}_{label} integ i(vsense_{label}) from={start}n to={stop}n")
    for edge in ("rise", "fall"):
        cause = edge if case.sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[edge]
        first, second = ("0.2", "0.8") if cause == "rise" else ("0.8", "0.2")
        lines += [f".meas tran delay_{edge}_{label} trig v({source}) val={{vdd/2}} {cause}=1 "
                  f"targ v({target}) val={{vdd/2}} {edge}=1",
                  f".meas tran slew_{edge}_{label} trig v({source}) val={{{first}*vdd}} {cause}=1 "
                  f"targ v({source}) val={{{second}*vdd}} {cause}=1"]
    return lines


def deck(header, netlist, selected):
    text = Path(netlist).read_text()
    lines = ["* logical effort of the yq_hv gates", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", "vsupply vdd 0 {vdd}",
             f"vin in 0 pwl(0 0 {RISE_AT}n 0 {RISE_AT + RAMP}n {{vdd}} {FALL_AT}n {{vdd}} {FALL_AT + RAMP}n 0)"]
    for case in selected:
        output, = generator(case.gate).FUNCTION
        lines += chain(case, ports(text, case.gate), output)
    lines += [".options reltol=1e-4", f".tran 1p {STOP_AT}n 0 20p", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(folder, text):
    try:
        return spice.measured_run(folder, text, f"logical effort in {Path(folder).name}")
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None


def measures(output):
    return {name.lower(): value for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)", output, re.M)}


def measured(output, selected):
    """Delay and input slew in ps for every case and output edge; a missing or non-positive one fails."""
    found, results = measures(output), {}
    for case in selected:
        for edge in ("rise", "fall"):
            values = []
            for kind in ("delay", "slew"):
                text = found.get(f"{kind}_{edge}_{case.label}", "not measured")
                try:
                    value = float(text)
                except ValueError:
                    value = 0.0
                if not value > 0:
                    raise BenchError(f"{case.label}: no {edge} {kind} ({text})")
                values.append(value * 1e12)
            results[(case, edge)] = tuple(values)
    return results


def worst(results):
    """Per gate, pin, output edge and effort, the side state with the longest delay, and its slew."""
    chosen = {}
    for (case, edge), (delay, slew) in results.items():
        key = (case.gate, case.pin, edge, case.effort)
        if key not in chosen or delay > chosen[key][0]:
            chosen[key] = (delay, slew)
    return chosen


def fit(points):
    """Slope and intercept of the least-squares line through (x, y) points."""
    if len(points) < 2 or len({x for x, _ in points}) < 2:
        raise BenchError("a line needs two distinct efforts or more")
    count = len(points)
    mean_x, mean_y = sum(x for x, _ in points) / count, sum(y for _, y in points) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)
    return slope, mean_y - slope * mean_x


def efforts(chosen):
    """g and p of every gate, pin and output edge, in units of the reference inverter's tau of that edge."""
    lines = {}
    for (gate, pin, edge, effort), (delay, _) in chosen.items():
        lines.setdefault((gate, pin, edge), []).append((effort, delay))
    fitted = {key: fit(points) for key, points in lines.items()}
    taus = {}
    for edge in ("rise", "fall"):
        if (REFERENCE, "A", edge) not in fitted:
            raise BenchError(f"no {edge} line of the reference inverter")
        taus[edge] = fitted[(REFERENCE, "A", edge)][0]
        if taus[edge] <= 0:
            raise BenchError(f"the reference inverter's {edge} delay does not grow with effort")
    return taus, {key: (slope / taus[key[2]], intercept / taus[key[2]]) for key, (slope, intercept) in fitted.items()}


def figures(results):
    chosen = worst(results)
    taus, effort = efforts(chosen)
    printed = {f"tau_{edge}_ps": tau for edge, tau in taus.items()}
    printed["tau_ps"] = sum(taus.values()) / len(taus)
    for (gate, pin, edge), (g, p) in sorted(effort.items()):
        name = f"{short(gate)}_{pin.lower()}_{edge}"
        printed[f"g_{name}"], printed[f"p_{name}"] = g, p
        printed[f"delay_{name}_h{CHECKED_EFFORT}_ps"], printed[f"slew_{name}_h{CHECKED_EFFORT}_ps"] = \
            chosen[(gate, pin, edge, CHECKED_EFFORT)]
    for gate in sorted({gate for gate, _, _ in effort}):
        printed[f"g_{short(gate)}"] = max(g for (name, _, _), (g, _) in effort.items() if name == gate)
    return printed


def run(header, netlist, folder, selected):
    """One ngspice process for each gate, pin and side state, with its chains at every effort,
    shared across the cores; one large deck would hold every chain to the others' time steps."""
    groups = {}
    for case in selected:
        groups.setdefault((case.gate, case.pin, case.state), []).append(case)
    jobs = []
    for number, group in enumerate(groups.values()):
        path = Path(folder) / f"{number:02d}_{group[0].label.rsplit('_h', 1)[0]}"
        path.mkdir(parents=True, exist_ok=True)
        jobs.append((path, group))
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        outputs = list(pool.map(lambda job: (ngspice(job[0], deck(header, netlist, job[1])), job[1]), jobs))
    results = {}
    for output, group in outputs:
        results.update(measured(output, group))
    return results


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"logical_effort: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        printed = figures(run(header, netlist, folder, cases()))
    except (BenchError, OSError) as error:
        print(f"logical_effort: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
