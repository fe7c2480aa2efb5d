import os
import re
import tomllib
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

# each layer that the decks read, by the name of its entry in the kit's layer properties
LAYERS = {"activ": "Activ.drawing", "gate_poly": "GatPoly.drawing", "contact": "Cont.drawing",
          "metal1": "Metal1.drawing", "metal1_pin": "Metal1.pin", "metal1_label": "Metal1.text",
          "via1": "Via1.drawing", "metal2": "Metal2.drawing", "metal2_label": "Metal2.text", "psd": "pSD.drawing",
          "nwell": "NWell.drawing", "thick_oxide": "ThickGateOx.drawing"}
KEYS = ("name", "mode", "cells", "gds", "netlist", "layer_map", "supplies", "devices", "layers", "tracks", "rules",
        "references")
TRACKS = {"metal1": "horizontal", "metal2": "vertical"}
KINDS = ("nmos", "pmos", "diode", "resistor")
MODES = ("gate", "report")
RULES = ("via1_size", "via1_enclosure", "via1_endcap", "metal1_width")
# yokeqa init begins each value that it leaves open with these words, which hold spaces, so that no name
# from a netlist, no mode and no number or table can begin with them
MARK = "complete by hand"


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
    layer_map: Path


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


def unfinished(table, within=""):
    """The keys whose value yokeqa init left to be completed by hand, in the file's order."""
    found = []
    for key, value in table.items():
        where = f"{within}.{key}" if within else key
        for item in value if isinstance(value, list) else [value]:
            if isinstance(item, dict):
                found += unfinished(item, where)
            elif isinstance(item, str) and item.startswith(MARK) and where not in found:
                found.append(where)
    return found


def known(table, keys, source):
    """A table that holds only the given keys; a misspelt or unknown key fails."""
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise LibraryError(f"{source}: unknown key{'s' if len(unknown) > 1 else ''} {', '.join(unknown)}, "
                           f"where the decks read {', '.join(keys)}")


def layer_map(path, source):
    """The GDS layer and datatype of each named entry of a KLayout layer properties file."""
    if not path.is_file():
        raise LibraryError(f"{source}: layer_map {path} does not exist")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LibraryError(f"{source}: layer_map {path} cannot be read ({error})") from None
    found = {}
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        spec = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name and spec:
            found[name] = (int(spec.group(1)), int(spec.group(2)))
    if not found:
        raise LibraryError(f"{source}: layer_map {path} names no layer")
    return found


def located(text, folder, source):
    """A path with $VARIABLES, read from the library file's folder where it is relative."""
    path = Path(expand(text, source))
    return path if path.is_absolute() else Path(os.path.normpath(folder / path))


def files(pattern, cells, folder, source, key):
    """The file of each cell; one path for all cells, or a pattern with {cell}."""
    found = {}
    for cell in cells:
        path = located(pattern.replace("{cell}", cell), folder, source)
        if not path.is_file():
            raise LibraryError(f"{source}: {key} of {cell}, {path}, does not exist")
        found[cell] = path
    return found


def find(given, root):
    """The library file that the command line gives, by path or by name under ROOT/libraries."""
    path = Path(given)
    if path.suffix == ".toml" or len(path.parts) > 1 or path.exists():
        return path
    return Path(root) / "libraries" / f"{given}.toml"


def load(path):
    """A library file, checked whole before any deck runs."""
    path = Path(path)
    source = str(path)
    if path.is_dir():
        raise LibraryError(f"{source}: a folder, not a library file")
    if not path.is_file():
        raise LibraryError(f"{source}: no library file")
    try:
        data = tomllib.loads(path.read_bytes().decode())
    except UnicodeDecodeError:
        raise LibraryError(f"{source}: not a library file, its bytes are not text") from None
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(f"{source}: not a library file, {error}") from None
    folder = path.absolute().parent

    left = unfinished(data)
    if left:
        raise LibraryError(f"{source}: {', '.join(left)} {'is' if len(left) == 1 else 'are'} still to be completed "
                           f"by hand, where the value begins \"{MARK}\"")
    known(data, KEYS, source)
    name = need(data, "name", str, source)
    mode = need(data, "mode", str, source)
    if mode not in MODES:
        raise LibraryError(f"{source}: mode {mode!r} is not one of {', '.join(MODES)}")
    cells = names(data, "cells", source)
    if len(set(cells)) != len(cells):
        raise LibraryError(f"{source}: cells names a cell twice")
    gds = files(need(data, "gds", str, source), cells, folder, source, "gds")
    netlist = files(need(data, "netlist", str, source), cells, folder, source, "netlist")

    supplies = need(data, "supplies", dict, source)
    known(supplies, ("power", "ground"), f"{source} supplies")
    power, ground = names(supplies, "power", source), names(supplies, "ground", source)

    devices = need(data, "devices", dict, source)
    if not devices or any(kind not in KINDS for kind in devices.values()):
        raise LibraryError(f"{source}: devices maps a model to something other than {', '.join(KINDS)}")
    if not {"nmos", "pmos"} <= set(devices.values()):
        raise LibraryError(f"{source}: devices names no model of one kind")

    properties = located(need(data, "layer_map", str, source), folder, source)
    kit = layer_map(properties, source)
    layers = {}
    table = need(data, "layers", dict, source)
    known(table, LAYERS, f"{source} layers")
    for key, kit_name in LAYERS.items():
        value = need(table, key, list, f"{source} layers")
        if len(value) != 2 or not all(isinstance(item, int) and not isinstance(item, bool) and item >= 0
                                      for item in value):
            raise LibraryError(f"{source}: layer {key} is not [layer, datatype]")
        if kit_name not in kit:
            raise LibraryError(f"{source}: the layer map holds no {kit_name} for layer {key}")
        if tuple(value) != kit[kit_name]:
            raise LibraryError(f"{source}: layer {key} is {value[0]}/{value[1]}, where the layer map gives "
                               f"{kit_name} as {kit[kit_name][0]}/{kit[kit_name][1]}")
        layers[key] = tuple(value)

    tracks = {}
    table = need(data, "tracks", dict, source)
    known(table, TRACKS, f"{source} tracks")
    for key, direction in TRACKS.items():
        entry = need(table, key, dict, f"{source} tracks")
        known(entry, ("direction", "pitch", "offset"), f"{source} tracks.{key}")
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
    known(table, RULES, f"{source} rules")
    for key in RULES:
        value = need(table, key, float, f"{source} rules")
        if value <= 0 or abs(value * 1000 - round(value * 1000)) > 1e-6:
            raise LibraryError(f"{source}: rules.{key} is {value}, not a positive whole number of nm")
        rules[key] = round(value * 1000)

    references = need(data, "references", dict, source)
    for drive, cell in references.items():
        if not re.fullmatch(r"drive_\d+", drive) and drive not in cells:
            raise LibraryError(f"{source}: reference {drive} is neither drive_N nor one of the cells")
        if not isinstance(cell, str) or cell not in cells:
            raise LibraryError(f"{source}: reference {drive} names {cell!r}, which is not among the cells")
    if not references:
        raise LibraryError(f"{source}: no reference inverter")

    return Library(name, mode, cells, gds, netlist, power, ground, dict(devices), layers, tracks, rules,
                   dict(references), properties)
