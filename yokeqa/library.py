import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

LAYERS = ("activ", "gate_poly", "contact", "metal1", "metal1_pin", "metal1_label", "via1", "metal2", "metal2_label",
          "psd",
          "nwell", "thick_oxide")
TRACKS = {"metal1": "horizontal", "metal2": "vertical"}
KINDS = ("nmos", "pmos", "diode")
MODES = ("gate", "report")
RULES = ("via1_size", "via1_enclosure", "via1_endcap", "metal1_width")


class LibraryError(ValueError):
    pass


@dataclass(frozen=True)
class Track:
    direction: str
    pitch: float
    offset: float


@dataclass(frozen=True)
class Library:
    name: str
    mode: str
    cells: tuple
    gds: dict
    netlist: dict
    power: tuple
    ground: tuple
    devices: dict
    layers: dict
    tracks: dict
    rules: dict
    references: dict


def expand(text, source):
    """A path with $VARIABLES of the environment; an unset one fails."""
    def value(match):
        name = match.group(1)
        if name not in os.environ:
            raise LibraryError(f"{source}: ${name} is not set")
        return os.environ[name]
    return re.sub(r"\$(\w+)", value, text)


def need(table, key, kind, source):
    if key not in table:
        raise LibraryError(f"{source}: no {key}")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise LibraryError(f"{source}: {key} is not {kind.__name__}")
    return value


def names(table, key, source):
    value = need(table, key, list, source)
    if not value or not all(isinstance(item, str) and item for item in value):
        raise LibraryError(f"{source}: {key} is not a list of names")
    return tuple(value)


def files(pattern, cells, root, source, key):
    """The file of each cell; one path for all cells, or a pattern with {cell}."""
    found = {}
    for cell in cells:
        path = Path(expand(pattern.replace("{cell}", cell), source))
        path = path if path.is_absolute() else root / path
        if not path.is_file():
            raise LibraryError(f"{source}: {key} of {cell}, {path}, does not exist")
        found[cell] = path
    return found


def load(path, root=None):
    """A library file, checked whole before any deck runs."""
    path = Path(path)
    source = str(path)
    if not path.is_file():
        raise LibraryError(f"{source}: no library file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(f"{source}: {error}") from None
    root = Path(root) if root else Path.cwd()

    name = need(data, "name", str, source)
    mode = need(data, "mode", str, source)
    if mode not in MODES:
        raise LibraryError(f"{source}: mode {mode!r} is not one of {', '.join(MODES)}")
    cells = names(data, "cells", source)
    if len(set(cells)) != len(cells):
        raise LibraryError(f"{source}: cells names a cell twice")
    gds = files(need(data, "gds", str, source), cells, root, source, "gds")
    netlist = files(need(data, "netlist", str, source), cells, root, source, "netlist")

    supplies = need(data, "supplies", dict, source)
    power, ground = names(supplies, "power", source), names(supplies, "ground", source)

    devices = need(data, "devices", dict, source)
    if not devices or any(kind not in KINDS for kind in devices.values()):
        raise LibraryError(f"{source}: devices maps a model to something other than {', '.join(KINDS)}")
    if not {"nmos", "pmos"} <= set(devices.values()):
        raise LibraryError(f"{source}: devices names no model of one kind")

    layers = {}
    table = need(data, "layers", dict, source)
    for key in LAYERS:
        value = need(table, key, list, f"{source} layers")
        if len(value) != 2 or not all(isinstance(item, int) and not isinstance(item, bool) and item >= 0
                                      for item in value):
            raise LibraryError(f"{source}: layer {key} is not [layer, datatype]")
        layers[key] = tuple(value)

    tracks = {}
    table = need(data, "tracks", dict, source)
    for key, direction in TRACKS.items():
        entry = need(table, key, dict, f"{source} tracks")
        given = need(entry, "direction", str, f"{source} tracks.{key}")
        if given != direction:
            raise LibraryError(f"{source}: tracks.{key} runs {given}, where the decks read {direction} tracks")
        pitch = need(entry, "pitch", float, f"{source} tracks.{key}")
        offset = need(entry, "offset", float, f"{source} tracks.{key}")
        if any(abs(value * 1000 - round(value * 1000)) > 1e-6 for value in (pitch, offset)):
            raise LibraryError(f"{source}: tracks.{key} has pitch {pitch} and offset {offset}, not whole nm")
        if pitch <= 0 or not 0 <= offset < pitch:
            raise LibraryError(f"{source}: tracks.{key} has pitch {pitch} and offset {offset}")
        tracks[key] = Track(direction, pitch, offset)

    rules = {}
    table = need(data, "rules", dict, source)
    for key in RULES:
        value = need(table, key, float, f"{source} rules")
        if value <= 0 or abs(value * 1000 - round(value * 1000)) > 1e-6:
            raise LibraryError(f"{source}: rules.{key} is {value}, not a positive whole number of nm")
        rules[key] = round(value * 1000)

    references = need(data, "references", dict, source)
    for drive, cell in references.items():
        if not isinstance(cell, str) or cell not in cells:
            raise LibraryError(f"{source}: reference {drive} names {cell!r}, which is not among the cells")
    if not references:
        raise LibraryError(f"{source}: no reference inverter")

    return Library(name, mode, cells, gds, netlist, power, ground, dict(devices), layers, tracks, rules,
                   dict(references))
