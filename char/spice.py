import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/yokeqa.limits.toml")
SUPPLIES = ("VDD", "VSS")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    """The corners of the locked limits, which signoff simulates too."""
    found = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
             for entry in tomllib.loads(Path(path).read_text()).get("corner", [])]
    if not found:
        raise SimulationError(f"{path} names no corner")
    return found


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise SimulationError(f"no ngspice set-up of ihp-sg13g2 in {path.parent}")
    return path


def header(corner):
    models = kit() / "models"
    return "\n".join([f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}",
                      f".lib {models / 'cornerDIO.lib'} dio_{corner.process}",
                      ".option seed=1",
                      f".temp {corner.temp:g}"])


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        path = kit() / "osdi" / name
        if not path.is_file():
            raise SimulationError(f"no compiled model {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    path: Path


def subcircuit(path, name):
    """The cell's ports from its extracted netlist, which must hold the cell and both supplies."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{name}: no extracted netlist {path}")
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise SimulationError(f"{name}: {path} holds no .subckt {name}")
    if not re.search(r"^\.ends\b", text[match.end():], re.M | re.I):
        raise SimulationError(f"{name}: {path} has no .ends after .subckt {name}")
    ports = tuple(match.group(1).split())
    missing = [port for port in SUPPLIES if port not in ports]
    if missing:
        raise SimulationError(f"{name}: {path} lacks the ports {' '.join(missing)}")
    return Subcircuit(name, ports, path.resolve())


def run(folder, deck, label):
    """Runs one ngspice deck in its own folder; returns its output and its error lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None
    output = result.stdout + result.stderr
    (folder / "deck.log").write_text(output)
    if result.returncode:
        raise SimulationError(f"{label}: ngspice exit {result.returncode} (see {folder / 'deck.log'})")
    errors = [line.strip() for line in output.splitlines() if re.search(r"\berror\b|\bfailed\b", line, re.I)]
    return output, errors


def records(output, tag, keys, values, label):
    """Lines 'tag key... value...' that a deck echoes; a line short of values, as a failed
    measurement leaves it, is kept as None."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) < 1 + keys or len(words) > 1 + keys + values:
            raise SimulationError(f"{label}: garbled record {line.strip()!r}")
        key = tuple(words[1:1 + keys])
        if len(words) < 1 + keys + values:
            found[key] = None
            continue
        try:
            found[key] = [float(word) for word in words[1 + keys:]]
        except ValueError:
            raise SimulationError(f"{label}: garbled record {line.strip()!r}") from None
    return found


def clean(errors, label):
    """Any error line that no missing record has explained voids the run."""
    if errors:
        raise SimulationError(f"{label}: {errors[0]}")


def measured_run(folder, deck, label):
    """Runs a bench's deck, whose failed measures its caller names; any other error voids the run."""
    output, errors = run(folder, deck, label)
    others = [line for line in errors if not re.search(r"\bmeasure\b|^\.meas", line, re.I)]
    if others or "simulation(s) aborted" in output.lower():
        raise SimulationError(f"{label}: {others[0] if others else 'simulation aborted'}")
    return output
