import json
import re
import subprocess
from importlib import resources
from pathlib import Path

DECKS = resources.files("yokeqa") / "decks"


class DeckError(RuntimeError):
    pass


class Report(dict):
    """Each cell's result from one deck, with the count of shapes on each of the library's layers in each cell."""

    def __init__(self, cells, shapes):
        super().__init__(cells)
        self.shapes = shapes


def message(text):
    """KLayout's whole error message, without its ERROR: and exception class and before the Ruby backtrace."""
    lines = text.strip().splitlines()
    for index, line in enumerate(lines):
        if line.startswith("ERROR: "):
            found = [re.sub(r"^ERROR: (?:[\w:]+(?:Error|Exception): )?", "", line)]
            for more in lines[index + 1:]:
                if re.match(r"\s+\S+:\d+:in ", more) or more.startswith("ERROR: "):
                    break
                found.append(more.strip())
            return " ".join(part for part in found if part)
    return text.strip() or "no report"


def run(deck, library, out, **variables):
    """One KLayout deck in batch over every cell of the library, and its JSON report."""
    layers = ",".join(f"{key}:{layer}/{datatype}" for key, (layer, datatype) in library.layers.items())
    cells = ",".join(f"{cell}={library.gds[cell]}" for cell in library.cells)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    # KLayout reads the deck from a file, with cells.rb beside it for require_relative
    with resources.as_file(DECKS) as decks:
        if not (decks / deck).is_file():
            raise DeckError(f"{deck}: no such deck in {decks}")
        arguments = ["klayout", "-b", "-r", str(decks / deck), "-rd", f"cells={cells}", "-rd", f"layers={layers}",
                     "-rd", f"out={out}"]
        for name, value in variables.items():
            arguments += ["-rd", f"{name}={value}"]
        try:
            result = subprocess.run(arguments, capture_output=True, text=True)
        except FileNotFoundError:
            raise DeckError("klayout is not on the PATH") from None
    if result.returncode or not out.is_file():
        raise DeckError(f"{deck}: {message(result.stderr + result.stdout)}")
    try:
        report = json.loads(out.read_text())
    except ValueError:
        raise DeckError(f"{deck}: its report {out} is garbled") from None
    if not isinstance(report, dict) or not isinstance(report.get("cells"), dict) \
            or not isinstance(report.get("shapes"), dict):
        raise DeckError(f"{deck}: its report {out} holds no cells or no census of their layers")
    missing = [cell for cell in library.cells if cell not in report["cells"] or cell not in report["shapes"]]
    if missing:
        raise DeckError(f"{deck}: no result for {', '.join(missing)}")
    for cell in library.cells:
        counts = report["shapes"][cell]
        if not isinstance(counts, dict) or not all(isinstance(counts.get(key), int) and not isinstance(counts[key], bool)
                                                   for key in library.layers):
            raise DeckError(f"{deck}: its census of {cell}'s layers in {out} is garbled")
    return Report(report["cells"], report["shapes"])
