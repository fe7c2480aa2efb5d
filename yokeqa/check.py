import argparse
import json
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, replace
from pathlib import Path

import networkx as nx

from yokeqa import access, drive, euler, layout, library, netlist, picture, pins, report
from yokeqa import start

# states the Euler search may visit in one cell; the kit's largest cell takes 1,816
BOUND = 100000


@dataclass(frozen=True)
class Drawn:
    name: str
    kind: str
    gate: str
    source: str
    drain: str
    fingers: int = 1
    multiplier: int = 1
    model: str = ""


def readable(value):
    return isinstance(value, str) and bool(value) and value == value.strip()


def read_rows(cell, rows):
    """The gate columns of one cell in the deck's report, checked whole."""
    def fail(problem):
        return layout.DeckError(f"gate_columns.rb: {cell}: {problem}")
    if not isinstance(rows, dict) or sorted(rows) != sorted(euler.ROWS):
        raise fail("the report does not hold the two rows nmos and pmos")
    for row in euler.ROWS:
        if not isinstance(rows[row], dict):
            raise fail(f"the {row} row is not a table")
        islands, columns = rows[row].get("islands"), rows[row].get("columns")
        if not isinstance(islands, int) or isinstance(islands, bool) or islands < 0 or not isinstance(columns, list):
            raise fail(f"the {row} row has no island count or no column list")
        before = None
        for column in columns:
            x = column.get("x") if isinstance(column, dict) else None
            if not isinstance(x, (int, float)) or isinstance(x, bool):
                raise fail(f"a column of the {row} row has no position")
            if before is not None and x < before:
                raise fail(f"the {row} columns are not ordered left to right at x = {x}")
            before = x
            island = column.get("island")
            if not isinstance(island, int) or isinstance(island, bool) or not 0 <= island < islands:
                raise fail(f"the {row} gate at x = {x} lies on island {island!r} of {islands}")
            if not readable(column.get("net")):
                raise fail(f"the {row} gate at x = {x} has no gate net")
            for side in ("left", "right"):
                if side not in column:
                    raise fail(f"the {row} gate at x = {x} has no diffusion net on its {side}")
                if not readable(column[side]):
                    raise fail(f"the {row} gate at x = {x} has a garbled diffusion net on its {side}: {column[side]!r}")
    return rows


def drawn_stages(rows, supplies):
    """The layout's own stages from its gate columns, each with the reason it is left out or none.

    Each column stands as one device between the diffusion nets on its two
    sides, so the layout is split and classified as the netlist is. Each stage
    comes with its places and its merged edges.
    """
    power, ground = set(supplies["power"]), set(supplies["ground"])
    devices, places = [], {}
    for row in euler.ROWS:
        for index, column in enumerate(rows[row]["columns"]):
            device = Drawn(f"{row[0].upper()}{column['x']}", row, column["net"], column["left"], column["right"])
            devices.append(device)
            places[id(device)] = (row, index)
    found = []
    for group in euler.stages(devices, power | ground):
        edges = euler.merge(group)
        reason, _ = euler.classify(group, edges, power, ground)
        found.append((reason, [places[id(device)] for device in group], edges))
    return found


def listed(nets, named):
    names = sorted(net for net in nets if net in named)
    return f"{' '.join(names) or 'no named net'} and {len(nets) - len(names)} inner"


def unmatched(judgement, drawn, rows, ports):
    """Why the judged stages of the netlist and of the layout cannot stand for each other, or nothing."""
    judged = [stage for stage in judgement.stages if stage.status == "judged"]
    kept = [places for reason, places, _ in drawn if not reason]
    netlist_gates = {edge.gate for stage in judged for edge in stage.edges}
    layout_gates = {rows[row]["columns"][index]["net"] for places in kept for row, index in places}
    named = {net for net in layout_gates if not net.startswith("$")}
    if len(kept) == len(judged) and named <= netlist_gates & ports and len(layout_gates) == len(netlist_gates):
        return ""
    return (f"layout and netlist disagree on the judged stages (netlist {len(judged)} with gate nets "
            f"{listed(netlist_gates, ports)}, layout {len(kept)} with gate nets {listed(layout_gates, named)})")


@dataclass
class Run:
    row: str
    columns: list
    breaks: int = 0


def runs(rows, marked):
    """The gate orders and breaks of the judged columns, the needless breaks beside the others, the runs, and
    the place of each counted or needless break.

    Two adjacent columns share a strip when they lie on one island and face
    one diffusion net, and a break lies between them otherwise. Breaks count
    between adjacent judged columns only, each in the run of judged columns
    that holds both. A break between a judged column and a column left out is
    needless only where the diffusion nets on its two sides are the same net.
    """
    orders, breaks, needless, found, places = {}, {}, [], [], []
    for row in euler.ROWS:
        columns = rows[row]["columns"]
        nets = [column["net"] for index, column in enumerate(columns) if (row, index) in marked]
        orders[row] = [net for index, net in enumerate(nets) if not index or nets[index - 1] != net]
        breaks[row] = 0
        owner = {}
        for index in range(len(columns)):
            if (row, index) not in marked:
                continue
            if index - 1 not in owner:
                found.append(Run(row, []))
            found[-1].columns.append(index)
            owner[index] = found[-1]
        for index, (before, after) in enumerate(zip(columns, columns[1:])):
            # a tap rail can join two strips into one island, with a gap between them
            shared = before["right"] == after["left"]
            if before["island"] == after["island"] and shared:
                continue
            sides = ((row, index) in marked, (row, index + 1) in marked)
            if all(sides):
                breaks[row] += 1
                owner[index].breaks += 1
                places.append(place(row, before, after, "counted"))
            elif any(sides) and shared:
                needless.append(f"{row.upper()} break between x = {before['x']} and {after['x']}, where a judged "
                                f"column and a column left out both carry {before['right']}")
                places.append(place(row, before, after, "needless"))
    return orders, breaks, needless, found, places


def place(row, before, after, kind):
    return {"row": row, "left": before["x"], "right": after["x"], "kind": kind}


def island_breaks(rows):
    """The place of each break of a cell whose stages are all judged, where two adjacent columns change island."""
    return [place(row, before, after, "counted") for row in euler.ROWS
            for before, after in zip(rows[row]["columns"], rows[row]["columns"][1:])
            if before["island"] != after["island"]]


def joined(stages, found):
    """The judged layout stages that share a run of judged columns, each group with its runs."""
    stage_of = {place: number for number, (reason, places, _) in enumerate(stages) if not reason
                for place in places}
    graph = nx.Graph()
    graph.add_nodes_from(number for number, (reason, _, _) in enumerate(stages) if not reason)
    for run in found:
        members = [stage_of[run.row, index] for index in run.columns]
        graph.add_edges_from(zip(members, members[1:]))
    for group in sorted((sorted(component) for component in nx.connected_components(graph)), key=min):
        yield group, [run for run in found if stage_of[run.row, run.columns[0]] in group]


def betters(front, drawn):
    """A choice of the search with no more breaks than drawn in either row and fewer in one, or None."""
    return next((choice for choice in front
                 if all(choice.breaks[row] <= drawn[row] for row in euler.ROWS) and choice.breaks != drawn), None)


def judge_runs(stages, found, rows):
    """A finding or an undecided search in one group of runs against the least of its own stages, or nothing."""
    for group, members in joined(stages, found):
        spots = [rows[run.row]["columns"][index]["x"] for run in members for index in run.columns]
        where = f"the judged columns between x = {min(spots)} and {max(spots)}"
        try:
            front, _ = euler.least([edge for number in group for edge in stages[number][2]], BOUND)
        except euler.Unshared as error:
            return "undecided", f"no gate order of {where} is shared by both rows, {error}"
        except euler.Undecided:
            return "undecided", f"the search over {where} reached its bound of {BOUND} states"
        drawn = {row: sum(run.breaks for run in members if run.row == row) for row in euler.ROWS}
        better = betters(front, drawn)
        if better:
            return "finding", (f"{drawn['nmos']} NMOS and {drawn['pmos']} PMOS diffusion breaks among {where}, "
                               f"where their own stages allow {better.breaks['nmos']} and {better.breaks['pmos']} "
                               f"(gate columns in the order {' '.join(better.order)})")
    return None


def compare(judgement, rows, ports):
    """The Euler verdict of one cell from its netlist's judgement and its layout's gate columns.

    The layout names only the nets that carry a label, so its named gate nets
    must be ports of the netlist, and the two must count the same gate nets.
    A cell with a stage left out is judged on the runs of its judged columns
    (review case R2), all of them against the least of every judged stage and
    each group of runs against the least of its own stages (review case R5).
    """
    if judgement.status != "judged":
        return judgement.status, judgement.reason
    gates = {edge.gate for stage in judgement.stages for edge in stage.edges}
    drawn = {column["net"] for row in rows.values() for column in row["columns"]}
    outer = {net for net in gates if net in ports}
    inner = gates - outer
    unnamed = {net for net in drawn if net.startswith("$")}
    # a port whose label the layout lacks reads as one more inner net there
    if not drawn - unnamed <= outer or len(gates) != len(drawn):
        return "undecided", (f"layout and netlist disagree on gate nets (netlist {' '.join(sorted(outer))} and "
                             f"{len(inner)} inner, layout {' '.join(sorted(drawn - unnamed))} and {len(unnamed)} inner)")
    left_out = [stage for stage in judgement.stages if stage.status != "judged"]
    within = None
    if left_out:
        stages = drawn_stages(rows, judgement.supplies)
        disagreement = unmatched(judgement, stages, rows, ports)
        if disagreement:
            return "undecided", disagreement
        marked = {place for reason, places, _ in stages if not reason for place in places}
        orders, breaks, needless, found, _ = runs(rows, marked)
        within = judge_runs(stages, found, rows)
        devices = " and of ".join(" ".join(stage.devices) for stage in left_out)
        suffix = f", with the stage{'s' if len(left_out) > 1 else ''} of {devices} left out"
    else:
        # fingers of one device stand side by side and read as one column
        orders = {row: [net for index, net in enumerate(nets) if not index or nets[index - 1] != net]
                  for row, nets in ((row, [column["net"] for column in rows.get(row, {"columns": []})["columns"]])
                                    for row in euler.ROWS)}
        breaks = {row: max(rows.get(row, {"islands": 1})["islands"] - 1, 0) for row in euler.ROWS}
        needless, suffix = [], ""
    if orders["nmos"] != orders["pmos"]:
        return "finding", (f"the rows' gate orders differ, NMOS {' '.join(orders['nmos'])} and "
                           f"PMOS {' '.join(orders['pmos'])}{suffix}")
    if needless:
        return "finding", f"a needless {needless[0]}{suffix}"
    better = betters(judgement.front, breaks)
    if better:
        return "finding", (f"{breaks['nmos']} NMOS and {breaks['pmos']} PMOS diffusion breaks, where the netlist "
                           f"allows {better.breaks['nmos']} and {better.breaks['pmos']} (gate columns in the order "
                           f"{' '.join(better.order)}){suffix}")
    if within:
        return within[0], within[1] + suffix
    if left_out:
        return "pass", (f"{breaks['nmos']} NMOS and {breaks['pmos']} PMOS breaks between judged columns, which no "
                        f"gate order of the judged stages betters, in each run or in all{suffix}")
    return "pass", f"{breaks['nmos']} NMOS and {breaks['pmos']} PMOS breaks, the least"


def drawn_devices(loaded, circuits, shapes):
    """Stops the run where a cell's netlist has transistors and its layout no Activ or no GatPoly."""
    for cell in loaded.cells:
        count = len(circuits[cell].transistors)
        for key in ("activ", "gate_poly"):
            if count and not shapes[cell][key]:
                layer = "/".join(str(number) for number in loaded.layers[key])
                raise layout.DeckError(f"{loaded.gds[cell]}: {cell}: layer {key} ({layer}) holds no shape, where "
                                       f"the netlist {loaded.netlist[cell]} has {count} transistors")


def unused(loaded, shapes):
    """The library's layers that hold no shape in any of its cells."""
    return [key for key in loaded.layers if not any(shapes[cell][key] for cell in loaded.cells)]


def euler_deck(loaded, out, circuits):
    columns = layout.run("gate_columns.rb", loaded, out / "gate_columns.json")
    drawn_devices(loaded, circuits, columns.shapes)
    results = {}
    for cell in loaded.cells:
        circuit = circuits[cell]
        judgement = euler.judge(circuit, {"power": loaded.power, "ground": loaded.ground}, BOUND)
        rows = read_rows(cell, columns.get(cell))
        status, reason = compare(judgement, rows, set(circuit.ports))
        results[cell] = {"status": status, "reason": reason, "states": judgement.visited,
                         "least": judgement.least, "layout": rows}
        left_out = [stage for stage in judgement.stages if stage.status != "judged"]
        if judgement.status == "judged" and left_out:
            results[cell]["left out"] = [{"devices": stage.devices, "reason": stage.reason} for stage in left_out]
            stages = drawn_stages(rows, judgement.supplies)
            for why, places, _ in stages:
                for row, index in places:
                    rows[row]["columns"][index]["stage"] = why or "judged"
            marked = {place for reason, places, _ in stages if not reason for place in places}
            results[cell]["breaks"] = runs(rows, marked)[4]
        elif judgement.status == "judged":
            results[cell]["breaks"] = island_breaks(rows)
    return results, columns.shapes


def drive_deck(loaded, out, circuits):
    report = layout.run("devices.rb", loaded, out / "devices.json")
    drawn_devices(loaded, circuits, report.shapes)
    found = {cell: drive.devices(f"{loaded.gds[cell]}: {cell}", report[cell], loaded.devices)
             for cell in loaded.cells}
    references = {}
    results = {}
    for cell in loaded.cells:
        ports = circuits[cell].ports
        networks = drive.networks(found[cell], ports, loaded.power, loaded.ground, circuits[cell].transistors)
        # an output that the layout does not label would drop out of the judgement unseen
        supplies = set(loaded.power) | set(loaded.ground)
        driven = {net for device in circuits[cell].transistors for net in (device.source, device.drain)}
        unlabelled = sorted(set(ports) & driven - supplies - {network.output for network in networks})
        name = None
        if unlabelled:
            status, reason, networks = "undecided", f"the layout labels no output {', '.join(unlabelled)}", []
        else:
            reference = {}
            if any(network.status == "judged" for network in networks):
                name = drive.reference_of(cell, loaded.references)
                if name not in references:
                    references[name] = drive.reference_values(name, found[name], circuits[name].ports,
                                                              loaded.power, loaded.ground)
                reference = references[name]
            status, reason, networks = drive.judge(found[cell], networks, reference)
        results[cell] = {"status": status, "reason": reason,
                         "networks": [drive.record(network) for network in networks]}
        if name:
            results[cell]["reference cell"] = name
    return results, report.shapes


DECKS = (("euler", euler_deck), ("drive", drive_deck), ("pins", pins.deck))


def read_library(given, root, cell=None):
    """The library file that the command line gives, cut to CELL and the reference inverter that it needs where
    a cell is named."""
    path = library.find(given, root)
    loaded = library.load(path)
    if cell is None:
        return loaded
    if cell not in loaded.cells:
        raise library.LibraryError(f"{path}: no cell {cell} among its {len(loaded.cells)} cells")
    try:
        reference = drive.reference_of(cell, loaded.references)
    except drive.DriveError:
        # a cell whose outputs are all constant needs no reference, and the drive deck stops on one that does
        reference = cell
    cells = tuple(name for name in loaded.cells if name in (cell, reference))
    return replace(loaded, cells=cells, gds={name: loaded.gds[name] for name in cells},
                   netlist={name: loaded.netlist[name] for name in cells})


def check(given, root, out, cell=None):
    loaded = read_library(given, root, cell)
    return (loaded, *run(loaded, out))


def circuits_of(loaded):
    """The judged cells' subcircuits, each netlist file read once for the cells it holds."""
    files = {}
    for cell in loaded.cells:
        files.setdefault(loaded.netlist[cell], []).append(cell)
    circuits = {}
    for path, cells in files.items():
        found = netlist.load(path, loaded.devices, cells)
        circuits.update({cell: netlist.subcircuit(found, cell) for cell in cells})
    return circuits


def run(loaded, out):
    """Each deck's verdict on every cell, and the library's layers that hold no shape in any cell."""
    circuits = circuits_of(loaded)
    decks, shapes = {}, {}
    for deck, judge in DECKS:
        decks[deck], shapes = judge(loaded, out, circuits)
    return decks, unused(loaded, shapes)


def failed(mode, decks):
    """The count of cell verdicts that fail a run in the library's mode."""
    failing = {"finding", "undecided"} if mode == "gate" else {"undecided"}
    return sum(result["status"] in failing for results in decks.values() for result in results.values())


def junit(loaded, decks):
    """One JUnit test case for each deck and cell, whose outcome follows the library's mode as the exit status
    does."""
    name = loaded.name
    suites = ElementTree.Element("testsuites", name=name)
    totals = dict.fromkeys(("tests", "failures", "errors", "skipped"), 0)
    for deck, results in decks.items():
        suite = ElementTree.SubElement(suites, "testsuite", name=f"{name}.{deck}")
        counts = dict.fromkeys(totals, 0)
        for cell, result in results.items():
            case = ElementTree.SubElement(suite, "testcase", classname=f"{name}.{deck}", name=cell,
                                          file=str(loaded.gds[cell]))
            status, reason = result["status"], result["reason"]
            counts["tests"] += 1
            if status == "undecided":
                ElementTree.SubElement(case, "error", type=status, message=reason)
                counts["errors"] += 1
            elif status == "finding" and loaded.mode == "gate":
                ElementTree.SubElement(case, "failure", type=status, message=reason)
                counts["failures"] += 1
            elif status == "not applicable":
                ElementTree.SubElement(case, "skipped", message=reason)
                counts["skipped"] += 1
            elif status in ("pass", "finding"):
                ElementTree.SubElement(case, "system-out").text = f"{status}: {reason}"
            else:
                raise layout.DeckError(f"{deck}: {cell}: unknown status {status!r}")
        suite.attrib.update({key: str(count) for key, count in counts.items()})
        totals = {key: totals[key] + count for key, count in counts.items()}
    suites.attrib.update({key: str(count) for key, count in totals.items()})
    ElementTree.indent(suites)
    return ElementTree.ElementTree(suites)


def run_check(arguments):
    if arguments.junit:
        Path(arguments.junit).unlink(missing_ok=True)
    loaded = read_library(arguments.library, Path.cwd(), arguments.cell)
    out = Path(arguments.out) / loaded.name
    decks, empty = run(loaded, out)
    out.mkdir(parents=True, exist_ok=True)
    tracks = {key: {"direction": track.direction, "pitch": track.pitch, "offset": track.offset}
              for key, track in loaded.tracks.items()}
    files = {cell: {"gds": str(loaded.gds[cell]), "netlist": str(loaded.netlist[cell])} for cell in loaded.cells}
    layers = {key: list(layer) for key, layer in loaded.layers.items()}
    (out / "report.json").write_text(json.dumps({"library": loaded.name, "mode": loaded.mode, "tracks": tracks,
                                                 "layers": layers, "unused layers": empty, "files": files,
                                                 "decks": decks}, indent=1, default=str))
    for deck, results in decks.items():
        counts = {}
        for cell, result in results.items():
            counts[result["status"]] = counts.get(result["status"], 0) + 1
            if result["status"] != "pass":
                print(f"{deck:6} {result['status']:15} {cell:22} {result['reason']}")
        summary = ", ".join(f"{count} {status}" for status, count in sorted(counts.items()))
        print(f"{deck} {loaded.name} ({loaded.mode}): {summary}")
    if empty:
        print(f"layers with no shape in any cell: {', '.join(empty)}")
    print("tracks " + ", ".join(f"{key} {track.direction} at {track.offset:g} + {track.pitch:g} k um"
                                for key, track in loaded.tracks.items()))
    print(f"report in {out / 'report.json'}")
    if arguments.junit:
        Path(arguments.junit).parent.mkdir(parents=True, exist_ok=True)
        junit(loaded, decks).write(arguments.junit, encoding="utf-8", xml_declaration=True)
        print(f"JUnit cases in {arguments.junit}")
    return 1 if failed(loaded.mode, decks) else 0


def run_report(arguments):
    print(f"wrote {report.write(arguments.library, arguments.out, arguments.liberty, arguments.access)}")
    return 0


def run_picture(arguments):
    for path in picture.draw(arguments.library, arguments.cells or None, Path.cwd(), arguments.out,
                             not arguments.unmarked):
        print(f"wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="yokeqa", description="judge a cell library with the QA decks")
    commands = parser.add_subparsers(dest="command", required=True)
    checking = commands.add_parser("check", help="run the three decks on a library",
                                   epilog="exit status 0 when the run passes, 1 on a finding in gate mode or an "
                                          "undecided cell, 2 when a library file or a deck cannot run")
    checking.add_argument("library", help="a library file by path, such as libraries/yq_hv.toml, or by its name "
                                           "under libraries/, such as yq_hv")
    checking.add_argument("--cell", metavar="NAME", help="judge the cell NAME and the reference inverter that it "
                                                         "needs")
    checking.add_argument("--junit", metavar="FILE", help="write one JUnit test case for each deck and cell to FILE")
    checking.add_argument("--out", default="build/qa", help="the report goes to OUT/NAME/report.json, for the "
                                                            "library's name NAME")
    checking.set_defaults(run=run_check)
    reporting = commands.add_parser("report", help="write the findings tables from the decks' report")
    reporting.add_argument("library", help="a library that yokeqa check has judged")
    reporting.add_argument("--out", default="build/qa")
    reporting.add_argument("--liberty", help="the library's typical Liberty, against which the drive findings "
                                             "are set")
    reporting.add_argument("--access", help="OpenROAD's access points of each signal pin, from make pin-access, "
                                            "against which the pin findings are set")
    reporting.set_defaults(run=run_report)
    picturing = commands.add_parser("picture", help="draw judged cells to PNG with their findings marked")
    picturing.add_argument("library", help="a library that yokeqa check has judged")
    picturing.add_argument("cells", nargs="*", metavar="cell", help="a cell of the library")
    picturing.add_argument("--findings", action="store_true", help="every cell with a finding in any deck")
    picturing.add_argument("--unmarked", action="store_true", help="draw the cells with no mark")
    picturing.add_argument("--out", default="build/qa")
    picturing.set_defaults(run=run_picture)

    starting = commands.add_parser("init", help="write a first library file from a GDS, an LVS netlist and a "
                                                "tech LEF, to be completed by hand")
    starting.add_argument("--gds", required=True, help="the layout of the cells")
    starting.add_argument("--netlist", required=True, help="the LVS netlist of the cells, SPICE or CDL")
    starting.add_argument("--lef", required=True, help="the tech LEF, whose first two routing layers give the "
                                                      "Metal1 and Metal2 tracks")
    starting.add_argument("--layer-map", default=start.LAYER_MAP, help="the kit's KLayout layer properties")
    starting.add_argument("--out", help="the file to write, libraries/NAME.toml after the GDS by default, which "
                                        "must not exist")
    starting.set_defaults(run=start.run)
    arguments = parser.parse_args(argv)
    if arguments.command == "picture" and bool(arguments.cells) == arguments.findings:
        picturing.error("name the cells to draw or give --findings, one of the two")
    try:
        return arguments.run(arguments)
    except (library.LibraryError, layout.DeckError, netlist.NetlistError, drive.DriveError, pins.PinError,
            report.ReportError, picture.PictureError, access.AccessError, OSError) as error:
        print(f"yokeqa: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
