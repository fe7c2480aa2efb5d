import argparse
import json
import sys
from pathlib import Path

from yokeqa import drive, euler, layout, library, netlist, pins

# states the Euler search may visit in one cell; the kit's largest cell takes 1,816
BOUND = 100000


def compare(judgement, rows, ports):
    """The Euler verdict of one cell from its netlist's judgement and its layout's gate columns.

    The layout names only the nets that carry a label, so its named gate nets
    must be ports of the netlist, and the two must count the same gate nets.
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
    if any(stage.status != "judged" for stage in judgement.stages):
        return "partly judged", ("a stage is not a complementary gate, and the judged stages beside it are not "
                                 "compared (review case R2)")
    # fingers of one device stand side by side and read as one column
    orders = {row: [net for index, net in enumerate(nets) if not index or nets[index - 1] != net]
              for row, nets in ((row, [column["net"] for column in rows.get(row, {"columns": []})["columns"]])
                                for row in euler.ROWS)}
    if orders["nmos"] != orders["pmos"]:
        return "finding", f"the rows' gate orders differ, NMOS {' '.join(orders['nmos'])} and PMOS {' '.join(orders['pmos'])}"
    breaks = {row: max(rows.get(row, {"islands": 1})["islands"] - 1, 0) for row in euler.ROWS}
    better = [choice for choice in judgement.front
              if all(choice.breaks[row] <= breaks[row] for row in euler.ROWS) and choice.breaks != breaks]
    if better:
        least = better[0].breaks
        return "finding", (f"{breaks['nmos']} NMOS and {breaks['pmos']} PMOS diffusion breaks, where the netlist "
                           f"allows {least['nmos']} and {least['pmos']} (order {' '.join(better[0].order)})")
    return "pass", f"{breaks['nmos']} NMOS and {breaks['pmos']} PMOS breaks, the least"


def euler_deck(loaded, out, circuits):
    columns = layout.run("gate_columns.rb", loaded, out / "gate_columns.json")
    results = {}
    for cell in loaded.cells:
        circuit = circuits[cell]
        judgement = euler.judge(circuit, {"power": loaded.power, "ground": loaded.ground}, BOUND)
        status, reason = compare(judgement, columns[cell], set(circuit.ports))
        results[cell] = {"status": status, "reason": reason, "states": judgement.visited,
                         "least": judgement.least, "layout": columns[cell]}
    return results


def drive_deck(loaded, out, circuits):
    report = layout.run("devices.rb", loaded, out / "devices.json")
    found = {cell: drive.devices(cell, report[cell], loaded.devices) for cell in loaded.cells}
    references = {}
    results = {}
    for cell in loaded.cells:
        ports = circuits[cell].ports
        networks = drive.networks(cell, found[cell], ports, loaded.power, loaded.ground)
        # an output that the layout does not label would drop out of the judgement unseen
        supplies = set(loaded.power) | set(loaded.ground)
        driven = {net for device in circuits[cell].transistors for net in (device.source, device.drain)}
        unlabelled = sorted(set(ports) & driven - supplies - {network.output for network in networks})
        if unlabelled:
            status, reason, networks = "undecided", f"the layout labels no output {', '.join(unlabelled)}", []
        elif not found[cell] or all(network.status == "not applicable" for network in networks):
            status, reason, networks = drive.judge(cell, found[cell], ports, loaded.power, loaded.ground, {})
        else:
            name = drive.reference_of(cell, loaded.references)
            if name not in references:
                references[name] = drive.reference_values(name, found[name], circuits[name].ports,
                                                          loaded.power, loaded.ground)
            status, reason, networks = drive.judge(cell, found[cell], ports, loaded.power, loaded.ground,
                                                   references[name])
        results[cell] = {"status": status, "reason": reason,
                         "networks": [drive.record(network) for network in networks]}
    return results


DECKS = (("euler", euler_deck), ("drive", drive_deck), ("pins", pins.deck))


def check(name, root, out):
    loaded = library.load(root / "libraries" / f"{name}.toml", root)
    return loaded, run(loaded, out)


def circuits_of(loaded):
    texts = {}
    circuits = {}
    for cell in loaded.cells:
        path = loaded.netlist[cell]
        if path not in texts:
            texts[path] = netlist.read(path.read_text(), loaded.devices)
        circuits[cell] = netlist.subcircuit(texts[path], cell)
    return circuits


def run(loaded, out):
    circuits = circuits_of(loaded)
    return {deck: judge(loaded, out, circuits) for deck, judge in DECKS}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="yokeqa", description="judge a cell library with the QA decks")
    parser.add_argument("command", choices=["check"])
    parser.add_argument("library", help="a file libraries/LIBRARY.toml")
    parser.add_argument("--out", default="build/qa")
    arguments = parser.parse_args(argv)
    root, out = Path.cwd(), Path(arguments.out) / arguments.library
    try:
        loaded, decks = check(arguments.library, root, out)
    except (library.LibraryError, layout.DeckError, netlist.NetlistError, drive.DriveError, pins.PinError) as error:
        print(f"yokeqa: {error}", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)
    tracks = {key: {"direction": track.direction, "pitch": track.pitch, "offset": track.offset}
              for key, track in loaded.tracks.items()}
    (out / "report.json").write_text(json.dumps({"library": loaded.name, "mode": loaded.mode, "tracks": tracks,
                                                 "decks": decks}, indent=1, default=str))
    failing = {"finding", "undecided"} if loaded.mode == "gate" else {"undecided"}
    failed = 0
    for deck, results in decks.items():
        counts = {}
        for cell, result in results.items():
            counts[result["status"]] = counts.get(result["status"], 0) + 1
            if result["status"] != "pass":
                print(f"{deck:6} {result['status']:15} {cell:22} {result['reason']}")
        failed += sum(counts.get(status, 0) for status in failing)
        summary = ", ".join(f"{count} {status}" for status, count in sorted(counts.items()))
        print(f"{deck} {loaded.name} ({loaded.mode}): {summary}")
    print(f"report in {out / 'report.json'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
