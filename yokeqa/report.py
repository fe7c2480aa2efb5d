import json
import re
from pathlib import Path

DECKS = ("euler", "drive", "pins")
STATUSES = ("pass", "finding", "not applicable", "undecided")
TITLES = {"euler": "Euler path", "drive": "drive sizing", "pins": "pin access"}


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
    counts = re.match(r"(\d+) NMOS and (\d+) PMOS diffusion breaks\b", reason)
    allowed = re.search(r"(?:the netlist allows|their own stages allow) (\d+) and (\d+)", reason)
    if counts and allowed:
        return (f"{counts.group(1)} and {counts.group(2)} breaks",
                f"{allowed.group(1)} and {allowed.group(2)}")
    if reason.startswith("the rows' gate orders differ"):
        return "two orders", "one order"
    if reason.startswith("a needless "):
        return "a break beside a stage left out", "none on one net"
    raise ReportError(f"{cell}: the euler finding cannot be read: {reason}")


def drive_figure(cell, result):
    judged = [network for network in result.get("networks", []) if network.get("status") == "judged"
              and isinstance(network.get("worst_value"), (int, float))
              and isinstance(network.get("reference_value"), (int, float))]
    over = [network for network in judged if network["worst_value"] > network["reference_value"]]
    if over:
        worst = max(over, key=lambda network: network["worst_value"] / network["reference_value"])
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


def table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for entries in [header] + rows:
        lines.append(f"   * - {escape(entries[0])}")
        lines += [f"     - {escape(entry)}" for entry in entries[1:]]
    return lines + [""]


def escape(text):
    """A table entry with the marks that reStructuredText reads inside a line escaped."""
    text = re.sub(r"_(?=\W|$)", r"\\_", re.sub(r"([*`|\\])", r"\\\1", str(text)))
    return text or ".."


def text(report, source):
    """The tables of the findings report: each deck's counts and one row for each verdict that is not a pass."""
    decks, library = report["decks"], report["library"]
    cells = sorted(decks["euler"])
    lines = [f".. written by yokeqa report from {source}; do not edit", ""]
    tracks = ", ".join(f"{key} {entry['direction']} at {entry['offset']:g} + {entry['pitch']:g} k um"
                       for key, entry in report["tracks"].items())
    lines += [f"The decks judged {len(cells)} cells of {library} on the tracks {tracks}.", ""]
    counts = [[TITLES[deck]] + [str(sum(result["status"] == status for result in decks[deck].values()))
                                for status in STATUSES] for deck in DECKS]
    lines += table(f"{library}, cells of each status", ["deck", *STATUSES], counts, (28, 18, 18, 18, 18))
    found = [row(deck, cell, decks[deck][cell]) for cell in cells for deck in DECKS
             if decks[deck][cell]["status"] != "pass"]
    lines += table(f"{library}, every verdict that is not a pass", ["cell", "deck", "status", "figure", "limit",
                                                                    "reason"], found, (14, 8, 8, 14, 8, 48))
    return "\n".join(lines)


def write(library, out):
    """build/qa/LIBRARY/findings.rst from build/qa/LIBRARY/report.json."""
    folder = Path(out) / library
    source = folder / "report.json"
    written = text(load(source), source.as_posix())
    (folder / "findings.rst").write_text(written)
    return folder / "findings.rst"
