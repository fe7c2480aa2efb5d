import functools
import json
import re
from pathlib import Path

import gdstk

from yokeqa import access, liberty
from yokeqa.rst import table

DECKS = ("euler", "drive", "pins")
STATUSES = ("pass", "finding", "not applicable", "undecided")
TITLES = {"euler": "Euler path", "drive": "drive sizing", "pins": "pin access"}
# an Euler finding's breaks in each row, the span of its group of runs where it names one, and the breaks
# that the netlist or the group's own stages allow, as the deck's reason states them
COUNTS = re.compile(r"(\d+) NMOS and (\d+) PMOS diffusion breaks(?: among the judged columns between "
                    r"x = (-?[\d.]+) and (-?[\d.]+))?, where (?:the netlist allows|their own stages allow) "
                    r"(\d+) and (\d+)")


class ReportError(ValueError):
    pass


def load(path):
    """The report that ``yokeqa check`` wrote, checked for the parts that the tables read."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no report; yokeqa check writes it")
    try:
        report = json.loads(path.read_text())
        library, tracks, decks = report["library"], report["tracks"], report["decks"]
    except (ValueError, KeyError, TypeError):
        raise ReportError(f"{path}: the report is garbled") from None
    if not isinstance(decks, dict) or sorted(decks) != sorted(DECKS):
        raise ReportError(f"{path}: the report does not hold the decks {', '.join(DECKS)}")
    cells = None
    for deck in DECKS:
        if not isinstance(decks[deck], dict) or not decks[deck]:
            raise ReportError(f"{path}: the {deck} deck judged no cell")
        if cells is not None and sorted(decks[deck]) != cells:
            raise ReportError(f"{path}: the {deck} deck judged other cells than the euler deck")
        cells = sorted(decks[deck])
        for cell, result in decks[deck].items():
            if not isinstance(result, dict) or result.get("status") not in STATUSES \
                    or not isinstance(result.get("reason"), str):
                raise ReportError(f"{path}: {cell} has no status or reason in the {deck} deck")
    return report


def euler_figure(cell, result):
    reason = result["reason"]
    counts = COUNTS.match(reason)
    if counts:
        return f"{counts.group(1)} and {counts.group(2)} breaks", f"{counts.group(5)} and {counts.group(6)}"
    if reason.startswith("the rows' gate orders differ"):
        return "two orders", "one order"
    if reason.startswith("a needless "):
        return "a break beside a stage left out", "none on one net"
    raise ReportError(f"{cell}: the euler finding cannot be read: {reason}")


def worst_network(cell, result):
    """The judged network of a drive finding furthest over its reference, or None."""
    judged = [network for network in result.get("networks", []) if network.get("status") == "judged"]
    for network in judged:
        if not all(isinstance(network.get(key), (int, float)) for key in ("worst_value", "reference_value")):
            raise ReportError(f"{cell}: a judged network of the drive deck has no L/W or no reference")
    over = [network for network in judged if network["worst_value"] > network["reference_value"]]
    return max(over, key=lambda network: network["worst_value"] / network["reference_value"]) if over else None


def drive_figure(cell, result):
    worst = worst_network(cell, result)
    if worst:
        return (f"L/W {worst['worst_value']:.4f}, {worst['output']}'s {worst['network']}",
                f"{worst['reference_value']:.4f}")
    if any(network.get("status") == "finding" for network in result.get("networks", [])):
        return "a network missing or never on", "both networks"
    raise ReportError(f"{cell}: the drive finding names no network over its reference")


def pins_figure(cell, result):
    counts = []
    for pin, entry in sorted(result.get("pins", {}).items()):
        if isinstance(entry, dict) and isinstance(entry.get("metal2"), list) and isinstance(entry.get("metal1"), list):
            counts.append((len(entry["metal2"]), len(entry["metal1"]), pin))
        elif isinstance(entry, dict) and entry.get("status", "").startswith("labelled on Metal2 alone"):
            counts.append((0, 0, f"{pin} (Metal2 label)"))
    if not counts:
        raise ReportError(f"{cell}: the pins finding holds no pin")
    metal2, metal1, pin = min(counts)
    return f"{metal2} and {metal1} on {pin}", "2 and 1"


FIGURES = {"euler": euler_figure, "drive": drive_figure, "pins": pins_figure}


def row(deck, cell, result):
    figure, limit = FIGURES[deck](cell, result) if result["status"] == "finding" else ("", "")
    return (cell, TITLES[deck], result["status"], figure, limit, result["reason"])


# the timing groups that drive the output through its pull-down or pull-up; a three-state
# arc starts from a floating output
DRIVING = ("combinational", "")
# the row of each delay table, the middle of its slews, whose slope with load is taken
SLEW_ROW = 3




def slope(table):
    """The least-squares slope of delay with load, ns per pF, along the table's middle row of slews."""
    loads, delays = table.loads, table.values[min(SLEW_ROW, len(table.slews) - 1)]
    mean_load, mean_delay = sum(loads) / len(loads), sum(delays) / len(delays)
    return (sum((load - mean_load) * (delay - mean_delay) for load, delay in zip(loads, delays))
            / sum((load - mean_load) ** 2 for load in loads))


def slopes(library, cell, output, edge):
    """The slope of each driving arc of an output edge, as {input: ns per pF}; none where the cell has no arc."""
    found = {}
    groups = library.find("cell", cell)
    if len(groups) != 1:
        raise ReportError(f"the Liberty holds {len(groups)} cells {cell}")
    for pin in groups[0].find("pin", output):
        for timing in pin.find("timing"):
            if timing.attributes.get("timing_type", "") in DRIVING and timing.find(f"cell_{edge}"):
                found[timing.attributes["related_pin"]] = slope(liberty.table(timing.one(f"cell_{edge}")))
    return found


def drive_sources(report, library):
    """Each drive finding's L/W over its reference's against the Liberty's slope of delay with load over the
    reference's, for the same output edge, as table rows and the ratio of the two for each compared cell."""
    rows, ratios = [], {}
    for cell, result in sorted(report["decks"]["drive"].items()):
        if result["status"] != "finding":
            continue
        network = worst_network(cell, result)
        reference = result.get("reference cell")
        if network is None or not reference:
            raise ReportError(f"{cell}: the drive finding names no network or no reference inverter")
        edge = "fall" if network["network"] == "pull-down" else "rise"
        deck = network["worst_value"] / network["reference_value"]
        own = slopes(library, cell, network["output"], edge)
        theirs = slopes(library, reference, "Y", edge)
        if not theirs:
            raise ReportError(f"{reference}: the Liberty has no {edge} arc on Y")
        if not own:
            rows.append((cell, f"{network['output']}'s {network['network']}", reference, f"{deck:.2f}", "..",
                         f"not compared, {cell} has no {edge} arc to {network['output']} in the Liberty"))
            continue
        pin, value = max(own.items(), key=lambda item: (item[1], item[0]))
        measured = value / max(theirs.values())
        ratios[cell] = (edge, deck, measured)
        rows.append((cell, f"{network['output']}'s {network['network']}", reference, f"{deck:.2f}",
                     f"{measured:.2f}", f"{measured / deck:.2f}, from {pin}"))
    return rows, ratios


def agreement(ratios):
    """A sentence on how far the slope ratios follow the L/W ratios, in size for each edge and in order."""
    parts = []
    for edge, network in (("fall", "pull-downs"), ("rise", "pull-ups")):
        shares = [measured / deck for own, deck, measured in ratios.values() if own == edge]
        if shares:
            parts.append(f"on {len(shares)} {network} the slope ratio is {min(shares):.2f} to {max(shares):.2f} "
                         f"of the L/W ratio")
    pairs = same = 0
    for edge in ("fall", "rise"):
        values = sorted((deck, measured) for own, deck, measured in ratios.values() if own == edge)
        for index, (deck, measured) in enumerate(values):
            for other, other_measured in values[index + 1:]:
                if other > deck + 1e-9:
                    pairs += 1
                    same += other_measured > measured
    return (f"Of {len(ratios)} compared drive findings, {' and '.join(parts)}. Of the {pairs} pairs of one edge "
            f"with different L/W ratios, {same} order the same way by slope.")


@functools.lru_cache(maxsize=None)
def cells_of(path):
    """The cells of a GDS file by name, read once for the whole report."""
    if not Path(path).is_file():
        raise ReportError(f"{path}: no GDS")
    try:
        return {cell.name: cell for cell in gdstk.read_gds(path).cells}
    except (OSError, RuntimeError) as error:
        raise ReportError(f"{path}: the GDS cannot be read ({error})") from None


def islands(path, cell, layers):
    """Activ islands that carry a gate in the NMOS and the PMOS row of a cell, counted with gdstk."""
    found = cells_of(path).get(cell)
    if found is None:
        raise ReportError(f"{path}: no cell {cell}")
    polygons = found.get_polygons()

    def on(key):
        layer, datatype = layers[key]
        return [polygon for polygon in polygons if polygon.layer == layer and polygon.datatype == datatype]
    activ = gdstk.boolean(on("activ"), [], "or")
    gates, wells = on("gate_poly"), on("nwell")
    counts = {"nmos": 0, "pmos": 0}
    for island in activ:
        if not gdstk.boolean(island, gates, "and"):
            continue
        inside = gdstk.boolean(island, wells, "and")
        counts["pmos" if inside and abs(sum(part.area() for part in inside) - island.area()) < 1e-6 else "nmos"] += 1
    return counts


def euler_sources(report, layers):
    """Each Euler finding's breaks against the Activ islands of each row, counted from the GDS."""
    rows = []
    for cell, result in sorted(report["decks"]["euler"].items()):
        if result["status"] != "finding":
            continue
        counted = islands(report["files"][cell]["gds"], cell, layers)
        breaks = re.match(r"(\d+) NMOS and (\d+) PMOS diffusion breaks\b", result["reason"])
        deck = f"{breaks.group(1)} and {breaks.group(2)}" if breaks else euler_figure(cell, result)[0]
        left_out = "left out" in result
        rows.append((cell, deck, f"{counted['nmos']} and {counted['pmos']}",
                     "between judged columns, beside a stage left out" if left_out else "whole rows"))
    return rows


def text(report, source, timing=None, points=None):
    """The tables of the findings report: each deck's counts, one row for each verdict that is not a pass, and
    the Euler findings and, where their inputs are given, the drive and pin findings set against their
    second sources."""
    decks, library = report["decks"], report["library"]
    cells = sorted(decks["euler"])
    lines = [f".. written by yokeqa report from {source}; do not edit", ""]
    tracks = ", ".join(f"{key} {entry['direction']} at {entry['offset']:g} + {entry['pitch']:g} k um"
                       for key, entry in report["tracks"].items())
    lines += [f"The decks judged {len(cells)} cells of {library} on the tracks {tracks}.", ""]
    counts = [[TITLES[deck]] + [str(sum(result["status"] == status for result in decks[deck].values()))
                                for status in STATUSES] for deck in DECKS]
    lines += table(f"{library}, cells of each status", ["deck", *STATUSES], counts, (28, 18, 18, 18, 18))
    statuses = [[cell] + [decks[deck][cell]["status"] for deck in DECKS] for cell in cells]
    lines += table(f"{library}, each cell's status in each deck", ["cell", *(TITLES[deck] for deck in DECKS)],
                   statuses, (40, 20, 20, 20))
    found = [row(deck, cell, decks[deck][cell]) for cell in cells for deck in DECKS
             if decks[deck][cell]["status"] != "pass"]
    lines += table(f"{library}, every verdict that is not a pass", ["cell", "deck", "status", "figure", "limit",
                                                                    "reason"], found, (14, 8, 8, 14, 8, 48))
    layers = {key: tuple(value) for key, value in report.get("layers", {}).items()}
    if not {"activ", "gate_poly", "nwell"} <= set(layers) or "files" not in report:
        raise ReportError(f"{source}: the report names no layers or no files, which the islands are read from")
    lines += table(f"{library}, Euler findings against the Activ islands of each row that carry a gate, "
                   "counted from the GDS with gdstk",
                   ["cell", "deck's breaks, NMOS and PMOS", "islands, NMOS and PMOS", "breaks counted"],
                   euler_sources(report, layers), (25, 25, 25, 25))
    if timing is not None:
        rows, ratios = drive_sources(report, timing)
        lines += [agreement(ratios), ""]
        lines += table(f"{library}, drive findings against the typical Liberty's slope of delay with load, "
                       "each over the reference inverter's for the same output edge",
                       ["cell", "network", "reference", "L/W over the reference's", "slope over the reference's",
                        "slope ratio over L/W ratio, and the slowest input"], rows, (16, 16, 14, 12, 12, 30))
    if points is not None:
        lines += access.table(report, points)
    return "\n".join(lines)


def write(library, out, timing=None, points=None):
    """build/qa/LIBRARY/findings.rst from build/qa/LIBRARY/report.json, with the drive findings set against
    the Liberty file timing and the pin findings against OpenROAD's access points in the file points, where
    they are given."""
    folder = Path(out) / library
    source = folder / "report.json"
    parsed = None
    if timing is not None:
        path = Path(timing)
        if not path.is_file():
            raise ReportError(f"{path}: no Liberty")
        try:
            parsed = liberty.read(path.read_text())
        except liberty.LibertyError as error:
            raise ReportError(f"{path}: {error}") from None
    counts = access.read(points) if points is not None else None
    written = text(load(source), source.as_posix(), parsed, counts)
    (folder / "findings.rst").write_text(written)
    return folder / "findings.rst"
