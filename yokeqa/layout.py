import json
import re
import subprocess
from pathlib import Path

DECKS = Path(__file__).resolve().parent.parent / "decks"


class DeckError(RuntimeError):
    pass


def run(deck, library, out, **variables):
    """One KLayout deck in batch over every cell of the library, and its JSON report."""
    layers = ",".join(f"{key}:{layer}/{datatype}" for key, (layer, datatype) in library.layers.items())
    cells = ",".join(f"{cell}={library.gds[cell]}" for cell in library.cells)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    arguments = ["klayout", "-b", "-r", str(DECKS / deck), "-rd", f"cells={cells}", "-rd", f"layers={layers}",
                 "-rd", f"out={out}"]
    for name, value in variables.items():
        arguments += ["-rd", f"{name}={value}"]
    if out.exists():
        out.unlink()
    try:
        result = subprocess.run(arguments, capture_output=True, text=True)
    except FileNotFoundError:
        raise DeckError("klayout is not on the PATH") from None
    if result.returncode or not out.is_file():
        text = result.stderr + result.stdout
        found = re.search(r"^(?:ERROR: )?(?:.*?: )?(\S+: .*?)(?: in |$)", text.strip(), re.M)
        raise DeckError(f"{deck}: {found.group(1) if found else text.strip() or 'no report'}")
    try:
        report = json.loads(out.read_text())
    except ValueError:
        raise DeckError(f"{deck}: its report {out} is garbled") from None
    missing = [cell for cell in library.cells if cell not in report]
    if missing:
        raise DeckError(f"{deck}: no result for {', '.join(missing)}")
    return report
