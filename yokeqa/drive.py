import re
from dataclasses import dataclass, replace
from fractions import Fraction

import networkx as nx

# states of one network's gate nets that the deck enumerates; the kit's widest network has 5 gate nets
STATE_LIMIT = 1 << 12
GRID = 5
NETWORKS = (("pull-down", "nmos", "ground"), ("pull-up", "pmos", "power"))


class DriveError(ValueError):
    pass


class Undecided(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    model: str
    width: int
    length: int
    gate: str
    source: str
    drain: str
    # the centre of the gate in the layout, in um
    x: float = None
    y: float = None

    @property
    def resistance(self):
        return Fraction(self.length, self.width)


@dataclass(frozen=True)
class Network:
    output: str
    name: str
    kind: str
    status: str
    reason: str
    worst: Fraction = None
    state: dict = None
    reference: Fraction = None
    devices: tuple = ()

    @property
    def margin(self):
        return 1 - self.worst / self.reference


def devices(where, report, models):
    """The deck's devices of one cell, each on the 5 nm grid and of a model the library lists.

    where names the cell and its layout in every error.
    """
    found = []
    for entry in report.get("devices", []):
        try:
            name, model = entry["name"], entry["model"]
            width, length = entry["w"], entry["l"]
            gate, source, drain = entry["gate"], entry["source"], entry["drain"]
            x, y = entry["x"], entry["y"]
            device = f"device {name} at ({x}, {y})"
        except (KeyError, TypeError):
            raise DriveError(f"{where}: a device entry of the deck's report is garbled: {entry!r}") from None
        if model not in models or models[model] not in ("nmos", "pmos"):
            raise DriveError(f"{where}: {device} is {model}, which the library does not list as a transistor")
        for key, value in (("W", width), ("L", length)):
            if not isinstance(value, int) or isinstance(value, bool) or value <= 0 or value % GRID:
                raise DriveError(f"{where}: {device} has {key} = {value!r} nm, not a positive step of {GRID} nm")
        if not all(isinstance(net, str) and net for net in (gate, source, drain)):
            raise DriveError(f"{where}: {device} has a terminal with no net")
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (x, y)):
            raise DriveError(f"{where}: {device} has no position in um")
        found.append(Device(name, models[model], model, width, length, gate, source, drain, x, y))
    return found


def resistance(conducting, top, bottom):
    """The L/W between top and bottom of resistors L/W, reduced series-parallel; None when none conducts."""
    graph = nx.MultiGraph()
    for device in conducting:
        first, second = device.source, device.drain
        if first != second:
            graph.add_edge(first, second, value=device.resistance)
    if top not in graph or bottom not in graph or not nx.has_path(graph, top, bottom):
        return None
    graph = graph.subgraph(nx.node_connected_component(graph, top)).copy()
    changed = True
    while changed:
        changed = False
        # a branch that leads nowhere carries no current
        for node in list(graph.nodes):
            if node not in (top, bottom) and graph.degree(node) == 1:
                graph.remove_node(node)
                changed = True
        for first, second in list({tuple(edge) for edge in graph.edges()}):
            count = graph.number_of_edges(first, second)
            if count > 1:
                values = [data["value"] for data in graph.get_edge_data(first, second).values()]
                graph.remove_edges_from([(first, second)] * count)
                graph.add_edge(first, second, value=1 / sum(1 / value for value in values))
                changed = True
        for node in list(graph.nodes):
            if node in (top, bottom) or graph.degree(node) != 2:
                continue
            (_, left, one), (_, right, other) = graph.edges(node, data=True)
            if left == right:
                continue
            graph.remove_node(node)
            graph.add_edge(left, right, value=one["value"] + other["value"])
            changed = True
    if graph.number_of_nodes() == 2 and graph.number_of_edges() == 1:
        return next(iter(graph.edges(data=True)))[2]["value"]
    raise Undecided(f"the conducting devices between {top} and {bottom} are not series-parallel "
                    f"({graph.number_of_nodes()} nodes and {graph.number_of_edges()} devices left)")


def carrying(conducting, top, bottom):
    """The places in conducting of the devices on a path from top to bottom that passes no net twice, which
    carry its current."""
    # an edge from top to bottom closes each such path into a cycle, all of them in its one block
    graph = nx.Graph([(top, bottom)])
    for index, device in enumerate(conducting):
        if device.source != device.drain:
            graph.add_edges_from([(device.source, ("device", index)), (("device", index), device.drain)])
    block = next(nodes for nodes in nx.biconnected_components(graph) if top in nodes and bottom in nodes)
    return [index for index in range(len(conducting)) if ("device", index) in block]


def stage(output, found, supplies):
    """The devices channel-connected to the output through nets that are not supplies, in the deck's order."""
    graph = nx.Graph()
    for index, device in enumerate(found):
        for net in (device.source, device.drain):
            if net not in supplies:
                graph.add_edge(("device", index), ("net", net))
    if ("net", output) not in graph:
        return []
    return [found[index] for role, index in sorted(nx.node_connected_component(graph, ("net", output)))
            if role == "device"]


def worst(network, output, supply, kind, fixed):
    """The largest L/W over the input states that turn the network on, that state, a state that leaves it off,
    and the devices that carry the current in the worst state.

    fixed holds the level of each supply net, which a gate tied to it keeps in every state.
    """
    gates = sorted({device.gate for device in network} - set(fixed))
    if 1 << len(gates) > STATE_LIMIT:
        raise Undecided(f"{len(gates)} gate nets, over the {STATE_LIMIT} states that the deck enumerates")
    terminal = "supply:" + supply[0]

    def tied(device):
        source, drain = (terminal if net in supply else net for net in (device.source, device.drain))
        return replace(device, source=source, drain=drain)
    largest, state, off, devices = None, None, None, ()
    for number in range(1 << len(gates)):
        free = {gate: number >> index & 1 for index, gate in enumerate(gates)}
        levels = {**fixed, **free}
        on = 1 if kind == "nmos" else 0
        switched = [device for device in network if levels[device.gate] == on]
        conducting = [tied(device) for device in switched]
        value = resistance(conducting, output, terminal)
        if value is None:
            off = off or free
        elif largest is None or value > largest:
            largest, state = value, free
            devices = tuple(switched[index] for index in carrying(conducting, output, terminal))
    return largest, state, off, devices


def outputs(ports, found, supplies):
    diffusion = {net for device in found for net in (device.source, device.drain)}
    return [port for port in ports if port in diffusion and port not in supplies]


def reference_of(cell, references):
    """The reference inverter of a cell: its own entry, or the inverter of its drive."""
    if cell in references:
        return references[cell]
    drive = re.search(r"_(\d+)$", cell)
    if drive and f"drive_{drive.group(1)}" in references:
        return references[f"drive_{drive.group(1)}"]
    raise DriveError(f"{cell}: no reference inverter for its drive")


def reached(devices, power, ground):
    """The networks of a stage that reach their supply: its NMOS to ground and its PMOS to power."""
    return [name for name, kind, side in NETWORKS
            if any(net in (ground if side == "ground" else power)
                   for device in devices if device.kind == kind for net in (device.source, device.drain))]


def phrase(networks):
    if len(networks) == 2:
        return "a pull-down and a pull-up"
    return f"only a {networks[0]}" if networks else "neither a pull-down nor a pull-up"


def networks(found, ports, power, ground, netlist=None):
    """Each output's pull-down and pull-up with their worst states, before the reference is known.

    netlist holds the transistors of the cell's LVS netlist, whose stage of
    each output must reach the same networks as the layout's (review case R3).
    """
    supplies = set(power) | set(ground)
    fixed = {**{net: 1 for net in power}, **{net: 0 for net in ground}}
    judged = []
    for output in outputs(ports, found, supplies):
        devices_of_stage = stage(output, found, supplies)
        wrong = [device for device in devices_of_stage
                 if {device.source, device.drain} & set(power if device.kind == "nmos" else ground)]
        sides = {name: [device for device in devices_of_stage if device.kind == kind]
                 for name, kind, _ in NETWORKS}
        drawn = reached(devices_of_stage, power, ground)
        schematic = drawn if netlist is None else reached(stage(output, netlist, supplies), power, ground)
        whole = tuple(devices_of_stage)
        if wrong:
            judged.append(Network(output, "stage", "", "not applicable",
                                  f"{wrong[0].kind.upper()} {wrong[0].name} of {output}'s stage has a terminal "
                                  f"on a supply of the other type", devices=whole))
            continue
        if drawn != schematic:
            missing = [name for name in schematic if name not in drawn]
            extra = [name for name in drawn if name not in schematic]
            names, words = (missing, "missing") if missing else (extra, "not in the netlist")
            judged.append(Network(output, "stage", "", "finding",
                                  f"{output}'s {' and '.join(names)} {'is' if len(names) == 1 else 'are'} {words}: "
                                  f"the layout's {output} reaches {phrase(drawn)}, where the netlist's stage of "
                                  f"{output} has {phrase(schematic)}", devices=whole))
            continue
        if len(drawn) < 2:
            judged.append(Network(output, "stage", "", "not applicable",
                                  f"{output} has {phrase(drawn)} (a tie or a pass stage)", devices=whole))
            continue
        worst_of = {}
        for name, kind, side in NETWORKS:
            supply = sorted(ground if side == "ground" else power)
            try:
                worst_of[name] = worst(sides[name], output, supply, kind, fixed)
            except Undecided as error:
                worst_of[name] = error
        constant = fixed_output(output, sides, worst_of, supplies)
        if constant:
            judged.append(replace(constant, devices=whole))
            continue
        for name, kind, _ in NETWORKS:
            if isinstance(worst_of[name], Undecided):
                judged.append(Network(output, name, kind, "undecided", str(worst_of[name]), devices=tuple(sides[name])))
                continue
            value, state, _, devices = worst_of[name]
            if value is None:
                judged.append(Network(output, name, kind, "undecided", f"no input state turns {output}'s {name} on",
                                      devices=tuple(sides[name])))
                continue
            judged.append(Network(output, name, kind, "judged", "", value, state, devices=devices))
    return judged


def fixed_output(output, sides, found, supplies):
    """The verdict on an output that a network never drives, because gates on a rail hold it off, or nothing.

    With the other network on in every state the output is a constant (review
    case R4), and otherwise the output floats whenever that network is off.
    """
    if any(isinstance(value, Undecided) for value in found.values()):
        return None
    dead = {name: sorted({device.gate for device in sides[name] if device.gate in supplies})
            for name, _, _ in NETWORKS if found[name][0] is None}
    if not dead or not all(dead.values()):
        return None
    if len(dead) == 2:
        return Network(output, "stage", "", "finding", f"neither {output}'s pull-down nor its pull-up is ever on")
    (name, rails), = dead.items()
    tied = "its gates" if all(device.gate in supplies for device in sides[name]) else "a gate"
    held = f"{output}'s {name} is never on, with {tied} on {' and '.join(rails)}"
    other = next(other for other, _, _ in NETWORKS if other != name)
    off = found[other][2]
    if off is None:
        return Network(output, "stage", "", "not applicable", f"{output} is a constant: {held}")
    return Network(output, "stage", "", "finding",
                   f"{held}, and its {other} is off at {describe(off)}, where {output} floats")


def reference_values(reference, found, ports, power, ground):
    """The reference inverter's L/W of each type, from its own worst state."""
    values = {}
    for network in networks(found, ports, power, ground):
        if network.status != "judged":
            raise DriveError(f"{reference}: the reference inverter's {network.name} is "
                             f"{network.status} ({network.reason})")
        values[network.kind] = network.worst
    if set(values) != {"nmos", "pmos"}:
        raise DriveError(f"{reference}: the reference inverter has no judged pull-down and pull-up")
    return values


def judge(found, judged, reference):
    """The drive verdict of one cell against its reference inverter's L/W of each type."""
    if not found:
        return "not applicable", "no transistor", []
    if not judged:
        return "not applicable", "no output is on a diffusion", []
    results = []
    for network in judged:
        if network.status == "judged":
            network = replace(network, reference=reference[network.kind])
        results.append(network)
    undecided = [network for network in results if network.status == "undecided"]
    if undecided:
        first = undecided[0]
        return "undecided", f"{first.output}'s {first.name}: {first.reason}", results
    broken = [network for network in results if network.status == "finding"]
    if broken:
        return "finding", broken[0].reason, results
    weak = [network for network in results if network.status == "judged" and network.worst > network.reference]
    if weak:
        first = max(weak, key=lambda network: network.worst / network.reference)
        return "finding", (f"{first.output}'s {first.name} has L/W {float(first.worst):.4f} in its worst state "
                           f"({describe(first.state)}), over the reference's {float(first.reference):.4f}"), results
    if all(network.status == "not applicable" for network in results):
        return "not applicable", results[0].reason, results
    least = min((network for network in results if network.status == "judged"), key=lambda network: network.margin)
    return "pass", f"least margin {float(least.margin):.2%}, {least.output}'s {least.name}", results


def describe(state):
    return " ".join(f"{gate}={level}" for gate, level in sorted(state.items()))


def record(network):
    entry = {"output": network.output, "network": network.name, "status": network.status}
    if network.reason:
        entry["reason"] = network.reason
    if network.worst is not None:
        entry.update({"state": describe(network.state), "worst": str(network.worst),
                      "worst_value": float(network.worst)})
    if network.reference is not None:
        entry.update({"reference": str(network.reference), "reference_value": float(network.reference),
                      "margin": float(network.margin)})
    if network.devices:
        entry["devices"] = [{"name": device.name, "model": device.model, "gate": device.gate, "x": device.x,
                             "y": device.y, "w": device.width / 1000, "l": device.length / 1000}
                            for device in network.devices]
    return entry
