import itertools
from dataclasses import dataclass, replace

import networkx as nx

ROWS = ("nmos", "pmos")
GATE_LIMIT = 16


@dataclass(frozen=True)
class Edge:
    kind: str
    gate: str
    ends: tuple
    count: int
    devices: tuple
    model: str = ""


@dataclass(frozen=True)
class Stage:
    devices: tuple
    status: str
    reason: str
    output: str
    edges: tuple


@dataclass(frozen=True)
class Choice:
    breaks: dict
    order: tuple
    islands: dict


@dataclass(frozen=True)
class Judgement:
    cell: str
    status: str
    reason: str
    stages: tuple
    least: dict
    front: tuple
    visited: int
    supplies: dict

    @property
    def best(self):
        return min(self.front, key=lambda choice: (sum(choice.breaks.values()), choice.breaks["nmos"]))

    @property
    def order(self):
        return self.best.order if self.front else ()

    @property
    def breaks(self):
        return self.best.breaks if self.front else {}


class Undecided(Exception):
    pass


class Done(Exception):
    pass


class Unshared(Exception):
    pass


def stages(transistors, supplies):
    graph = nx.Graph()
    for index, device in enumerate(transistors):
        graph.add_node(("device", index))
        for net in (device.source, device.drain):
            if net not in supplies:
                graph.add_edge(("device", index), ("net", net))
    groups = []
    for component in nx.connected_components(graph):
        groups.append(sorted(index for role, index in component if role == "device"))
    return [[transistors[index] for index in group] for group in sorted(groups)]


def merge(devices):
    edges = {}
    for device in devices:
        key = (device.kind, device.gate, tuple(sorted((device.source, device.drain))), device.model.lower())
        count, names = edges.get(key, (0, ()))
        edges[key] = (count + device.fingers * device.multiplier, names + (device.name,))
    return tuple(Edge(kind, gate, ends, count, names, model)
                 for (kind, gate, ends, model), (count, names) in edges.items())


def apart(edges):
    """The edges with each net named for its device model in a row that holds more than one model.

    An Activ strip lies wholly in ThickGateOx or wholly out of it (rules TGO.a
    and TGO.b of the kit's layout rules), so thick- and thin-oxide devices
    share no diffusion and meet only across a break.
    """
    models = {row: {edge.model for edge in edges if edge.kind == row} for row in ROWS}
    return [replace(edge, ends=tuple(f"{net} ({edge.model})" for net in edge.ends))
            if len(models[edge.kind]) > 1 else edge for edge in edges]


def reduce(edges, top, supply):
    # every supply net of the network stands as one terminal
    bottom = min(supply)
    terminal = {net: bottom for net in supply}
    graph = nx.MultiGraph()
    graph.add_nodes_from((top, bottom))
    for edge in edges:
        first, second = (terminal.get(net, net) for net in edge.ends)
        graph.add_edge(first, second, tree=edge.gate)
    changed = True
    while changed:
        changed = False
        for first, second in sorted({edge for edge in graph.edges() if edge[0] != edge[1]}):
            if graph.number_of_edges(first, second) > 1:
                trees = [data["tree"] for data in graph.get_edge_data(first, second).values()]
                graph.remove_edges_from([(first, second)] * len(trees))
                graph.add_edge(first, second, tree=("parallel", *trees))
                changed = True
        for node in sorted(graph.nodes()):
            if node in (top, bottom) or graph.degree(node) != 2 or graph.has_edge(node, node):
                continue
            neighbours = [neighbour for _, neighbour in graph.edges(node)]
            if neighbours[0] == neighbours[1]:
                continue
            trees = [data["tree"] for _, _, data in graph.edges(node, data=True)]
            graph.remove_node(node)
            graph.add_edge(neighbours[0], neighbours[1], tree=("series", *trees))
            changed = True
            break
    if graph.number_of_edges() == 1 and graph.has_edge(top, bottom) and graph.number_of_nodes() == 2:
        return next(iter(graph.edges(data=True)))[2]["tree"]
    return None


def conduction(tree, patterns, inverted, full):
    if isinstance(tree, str):
        return full ^ patterns[tree] if inverted else patterns[tree]
    values = [conduction(child, patterns, inverted, full) for child in tree[1:]]
    result = values[0]
    for value in values[1:]:
        result = result & value if tree[0] == "series" else result | value
    return result


def complementary(down, up, gates):
    # one bit per state of the gate nets, taken as independent
    states = 1 << len(gates)
    full = (1 << states) - 1
    patterns = {}
    for index, gate in enumerate(gates):
        run = 1 << index
        pattern = ((1 << run) - 1) << run
        width = 2 * run
        while width < states:
            pattern |= pattern << width
            width *= 2
        patterns[gate] = pattern
    return conduction(down, patterns, False, full) == full ^ conduction(up, patterns, True, full)


def listed(nets):
    return ", ".join(sorted(nets))


def classify(devices, edges, power, ground):
    supplies = power | ground
    diffusion = {net for device in devices for net in (device.source, device.drain)} - supplies
    for device in devices:
        if device.source in supplies and device.drain in supplies:
            return f"{device.name} has source and drain on supplies, a capacitor or a tie-off", ""
        if device.gate in supplies:
            return f"the gate of {device.name} is on the supply {device.gate}", ""
        if device.gate in diffusion:
            return (f"the gate of {device.name} is on {device.gate}, "
                    "a diffusion net of its own stage (a tie or a keeper)"), ""
        wrong = power if device.kind == "nmos" else ground
        for net in (device.source, device.drain):
            if net in wrong:
                return f"{device.kind.upper()} {device.name} has a terminal on {net}", ""
    down = [edge for edge in edges if edge.kind == "nmos"]
    up = [edge for edge in edges if edge.kind == "pmos"]
    for first in down:
        for second in up:
            if first.ends == second.ends:
                between = " and ".join(first.ends)
                return f"transmission gate {first.devices[0]}/{second.devices[0]} between {between}", ""
    if not down or not up:
        only, missing, supply = ("NMOS", "pull-up", ground) if down else ("PMOS", "pull-down", power)
        if any(net in supply for edge in edges for net in edge.ends):
            return f"{only} only, with no {missing} (a tie or an open-drain stage)", ""
        return f"{only} pass devices with no supply", ""
    outputs = {net for edge in down for net in edge.ends} & {net for edge in up for net in edge.ends}
    if len(outputs) != 1:
        return f"the pull-down and the pull-up meet on {len(outputs)} nets ({listed(outputs)})", ""
    output = outputs.pop()
    trees = {}
    for name, network, supply, label in (("pull-down", down, ground, "ground"), ("pull-up", up, power, "power")):
        if not any(net in supply for edge in network for net in edge.ends):
            return f"the {name} does not reach {label}", output
        trees[name] = reduce(network, output, supply)
        if trees[name] is None:
            return f"the {name} between {output} and {label} is not series-parallel", output
    gates_down = {edge.gate for edge in down}
    gates_up = {edge.gate for edge in up}
    if gates_down != gates_up:
        only_down, only_up = gates_down - gates_up, gates_up - gates_down
        if len(only_down) == 1 and len(only_up) == 1:
            return (f"a clocked or tristate inverter, {listed(only_down)} only in the pull-down "
                    f"and {listed(only_up)} only in the pull-up"), output
        return f"the pull-down gates ({listed(gates_down)}) are not the pull-up gates ({listed(gates_up)})", output
    if len(gates_down) > GATE_LIMIT:
        return f"{len(gates_down)} gate nets in one stage, over the {GATE_LIMIT} that the duality test takes", output
    if not complementary(trees["pull-down"], trees["pull-up"], sorted(gates_down)):
        return "the pull-up is not the dual of the pull-down with its gate nets taken as independent", output
    return "", output


def compositions(total, limits):
    if len(limits) == 1:
        if 1 <= total <= limits[0]:
            yield (total,)
        return
    for first in range(1, min(limits[0], total - len(limits) + 1) + 1):
        for rest in compositions(total - first, limits[1:]):
            yield (first,) + rest


def layouts(edges):
    """Each way of giving every gate net the same number of columns in both rows.

    A gate net with as many fingers in one row as in the other stands in one
    column for each finger, since two fingers of a device side by side return
    to the net they started from. A gate net whose rows hold different numbers
    of fingers stands in as many columns as the row with more distinct devices
    of that net has, and the other row splits its merged devices into finger
    groups to fill those columns; a row with too few fingers leaves no shared
    order.
    """
    rows = {row: [edge for edge in edges if edge.kind == row] for row in ROWS}
    choices = []
    for gate in sorted({edge.gate for edge in edges}):
        own = {row: [edge for edge in rows[row] if edge.gate == gate] for row in ROWS}
        fingers = {row: sum(edge.count for edge in own[row]) for row in ROWS}
        if fingers["nmos"] == fingers["pmos"]:
            choices.append([tuple([(edge, edge.count) for edge in own[row]] for row in ROWS)])
            continue
        columns = max(len(own[row]) for row in ROWS)
        per_row = []
        for row in ROWS:
            if fingers[row] < columns:
                raise Unshared(f"gate net {gate} stands in {columns} columns but has {fingers[row]} "
                               f"{row.upper()} finger{'s' if fingers[row] != 1 else ''}")
            splits = compositions(columns, [edge.count for edge in own[row]])
            per_row.append([list(zip(own[row], split)) for split in splits])
        choices.append(list(itertools.product(*per_row)))
    for choice in itertools.product(*choices):
        layout = {row: [] for row in ROWS}
        for per_gate in choice:
            for row, parts in zip(ROWS, per_gate):
                for edge, part in parts:
                    layout[row].extend([edge] * part)
        yield layout


class Row:
    def __init__(self, edges):
        self.edges = edges
        self.ends = [edge.ends for edge in edges]
        self.copy_of = [index - 1 if index and edges[index - 1] is edge else -1 for index, edge in enumerate(edges)]
        self.by_gate = {}
        self.bounds = {}
        for index, edge in enumerate(edges):
            self.by_gate.setdefault(edge.gate, []).append(index)

    def moves(self, gate, used, end):
        for index in self.by_gate[gate]:
            if used >> index & 1 or (self.copy_of[index] >= 0 and not used >> self.copy_of[index] & 1):
                continue
            first, second = self.ends[index]
            for start, stop in ((first, second), (second, first)) if first != second else ((first, second),):
                cost = 0 if end is None or start == end else 1
                yield cost, index, start, stop

    def bound(self, used, end):
        if (used, end) not in self.bounds:
            self.bounds[used, end] = self.needed(used, end)
        return self.bounds[used, end]

    def needed(self, used, end):
        # islands still needed, at least max(1, odd nodes / 2) for each connected remainder
        parent = {}

        def root(node):
            while parent.setdefault(node, node) != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node
        degree = {}
        for index, (first, second) in enumerate(self.ends):
            if used >> index & 1:
                continue
            degree[first] = degree.get(first, 0) + 1
            degree[second] = degree.get(second, 0) + 1
            parent[root(first)] = root(second)
        if not degree:
            return 0
        odd = {}
        for node, value in degree.items():
            odd[root(node)] = odd.get(root(node), 0) + value % 2
        islands = sum(max(1, count // 2) for count in odd.values())
        if end is None:
            return islands - 1
        if end in degree and (degree[end] % 2 or odd[root(end)] == 0):
            return islands - 1
        return islands


class Search:
    """Depth-first search over gate columns for every least pair of row breaks.

    Two rows cannot always reach their least counts in one order, so the
    search keeps each pair of NMOS and PMOS breaks that no other pair beats
    in both rows.
    """

    def __init__(self, bound):
        self.bound = bound
        self.visited = 0
        self.front = {}

    def beaten(self, nmos, pmos):
        return any(other[0] <= nmos and other[1] <= pmos for other in self.front)

    def run(self, layout):
        self.rows = {row: Row(layout[row]) for row in ROWS}
        self.gates = sorted(self.rows["nmos"].by_gate)
        self.seen = {}
        self.floor = tuple(self.rows[row].bound(0, None) for row in ROWS)
        try:
            self.step({row: 0 for row in ROWS}, {row: None for row in ROWS}, {row: 0 for row in ROWS}, [])
        except Done:
            pass

    def step(self, used, end, breaks, placed):
        if self.visited == self.bound:
            raise Undecided
        self.visited += 1
        if self.beaten(*(breaks[row] + self.rows[row].bound(used[row], end[row]) for row in ROWS)):
            return
        key = (used["nmos"], used["pmos"], end["nmos"], end["pmos"])
        reached = self.seen.setdefault(key, [])
        if any(nmos <= breaks["nmos"] and pmos <= breaks["pmos"] for nmos, pmos in reached):
            return
        reached.append((breaks["nmos"], breaks["pmos"]))
        if len(placed) == len(self.rows["nmos"].edges):
            self.record((breaks["nmos"], breaks["pmos"]), placed)
            return
        children = []
        for gate in self.gates:
            for down, up in itertools.product(self.rows["nmos"].moves(gate, used["nmos"], end["nmos"]),
                                              self.rows["pmos"].moves(gate, used["pmos"], end["pmos"])):
                children.append((down[0] + up[0], gate, down, up))
        children.sort(key=lambda child: child[0])
        for _, gate, down, up in children:
            moves = {"nmos": down, "pmos": up}
            self.step({row: used[row] | 1 << moves[row][1] for row in ROWS},
                      {row: moves[row][3] for row in ROWS},
                      {row: breaks[row] + moves[row][0] for row in ROWS},
                      placed + [(gate, moves)])

    def record(self, pair, placed):
        if self.beaten(*pair):
            return
        self.front = {other: value for other, value in self.front.items()
                      if not (pair[0] <= other[0] and pair[1] <= other[1])}
        self.front[pair] = placed
        if pair == self.floor:
            raise Done


def islands(placed, row):
    strips = []
    for gate, moves in placed:
        cost, _, start, stop = moves[row]
        if not strips or cost:
            strips.append([start])
        strips[-1].extend((gate, stop))
    return strips


def least(edges, bound):
    """Every pair of NMOS and PMOS breaks that no shared order of the edges' columns beats in both rows.

    Raises Unshared where no order is shared and Undecided at the bound; the
    count of states visited is the second value.
    """
    search = Search(bound)
    try:
        for layout in layouts(edges):
            search.run(layout)
    except (Unshared, Undecided) as error:
        error.visited = search.visited
        raise
    front = tuple(Choice({"nmos": pair[0], "pmos": pair[1]}, tuple(gate for gate, _ in placed),
                         {row: tuple(tuple(strip) for strip in islands(placed, row)) for row in ROWS})
                  for pair, placed in sorted(search.front.items()))
    return front, search.visited


def judge(cell, supplies, bound):
    """The least diffusion breaks of each row of a cell, from its netlist."""
    power, ground = set(supplies["power"]), set(supplies["ground"])
    if not cell.transistors:
        return Judgement(cell.name, "not applicable", "no transistor", (), {}, (), 0, supplies)
    found = []
    for devices in stages(cell.transistors, power | ground):
        edges = merge(devices)
        reason, output = classify(devices, edges, power, ground)
        found.append(Stage(tuple(device.name for device in devices), "not applicable" if reason else "judged",
                           reason, output, edges))
    found = tuple(found)
    edges = [edge for stage in found if stage.status == "judged" for edge in stage.edges]
    if not edges:
        return Judgement(cell.name, "not applicable", "no stage is a complementary static CMOS gate",
                         found, {}, (), 0, supplies)
    try:
        front, visited = least(apart(edges), bound)
    except Unshared as error:
        return Judgement(cell.name, "undecided", f"no gate order is shared by both rows, {error}",
                         found, {}, (), error.visited, supplies)
    except Undecided as error:
        return Judgement(cell.name, "undecided", f"the search reached its bound of {bound} states",
                         found, {}, (), error.visited, supplies)
    floor = {row: min(choice.breaks[row] for choice in front) for row in ROWS}
    return Judgement(cell.name, "judged", "", found, floor, front, visited, supplies)
