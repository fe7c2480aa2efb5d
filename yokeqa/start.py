import json
import os
import re
import textwrap
import tomllib
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db

from yokeqa import library, netlist

LAYER_MAP = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# words of a model's name that give its type
WORDS = {"nmos": ("nmos",), "pmos": ("pmos",), "diode": ("diode", "antenna")}
SUPPLIES = {"power": re.compile("vdd|vpwr|vcc", re.IGNORECASE), "ground": re.compile("vss|gnd", re.IGNORECASE)}
RULES = {"via1_size": "the size of Via1, V1.a", "via1_enclosure": "the Metal1 enclosure of Via1, V1.c",
         "via1_endcap": "the Metal1 endcap of Via1, V1.c1", "metal1_width": "the least width of Metal1, M1.a"}
TOKEN = re.compile(r'#[^\n]*|"[^"]*"?|;|[^\s;"#]+')


@dataclass(frozen=True)
class Layer:
    name: str
    line: int
    statements: tuple


def marked(question):
    return f"{library.MARK}: {question}"


def text_of(path, what):
    if not path.is_file():
        raise library.LibraryError(f"{path}: no {what} file")
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise library.LibraryError(f"{path}: the {what} is not text") from None


def layout_cells(path):
    if not path.is_file():
        raise library.LibraryError(f"{path}: no GDS file")
    layout = klayout.db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise library.LibraryError(f"{path}: the GDS cannot be read ({error})") from None
    return [cell.name for cell in layout.each_cell()]


def kind(model):
    """nmos, pmos or diode where the model's name holds the words of one type alone, or None."""
    found = [kind for kind, words in WORDS.items() if any(word in model.lower() for word in words)]
    return found[0] if len(found) == 1 else None


def models(path, text):
    """The device models of a netlist's M and X lines, each with the node counts of its lines.

    A D line is a diode by its letter and needs no entry.
    """
    names, spelt, used = set(), {}, {}
    try:
        for line in netlist.logical_lines(text, str(path)):
            card = netlist.split(line)
            positional = card.positional
            first = positional[0].lower() if positional else ""
            if first == ".subckt" and len(positional) > 1:
                names.add(positional[1].lower())
            elif first[:1] == "m" and len(positional) > 1:
                model = positional[-1]
                spelt.setdefault(model.lower(), model)
                used.setdefault(model.lower(), set()).add(("m", len(positional) - 2))
            elif first[:1] == "x" and len(positional) > 1:
                nodes, model = netlist.instance_target(card, line)
                spelt.setdefault(model.lower(), model)
                used.setdefault(model.lower(), set()).add(("x", len(nodes)))
    except netlist.NetlistError as error:
        raise netlist.NetlistError(str(error)) from None
    return {spelt[model]: lines for model, lines in used.items() if model not in names}


def devices(path, text):
    """The type of each device model of the netlist, or None where its name does not give it.

    The netlist is read whole on the way. A model whose type is left open is
    read as the one type that its lines allow (a diode on an X line of two
    nodes, a transistor otherwise), only so that the reader can check them.
    """
    found = models(path, text)
    kinds = {model: kind(model) for model in found}
    trial = {model: given or ("diode" if found[model] == {("x", 2)} else "nmos") for model, given in kinds.items()}
    try:
        circuits = netlist.read(text, trial)
    except netlist.NetlistError as error:
        raise netlist.NetlistError(f"{path}: {error}") from None
    return kinds, circuits


def supplies(ports):
    """The ports named like each supply, or a question where none is."""
    found = {}
    for side, pattern in SUPPLIES.items():
        other = [named for name, named in SUPPLIES.items() if name != side][0]
        names = sorted({port for port in ports if pattern.search(port) and not other.search(port)})
        found[side] = names or marked(f"the {side} ports of the cells as a list, since none is named like "
                                      f"{pattern.pattern.upper().replace('|', ', ')}")
    return found


def tokens(text, path):
    found = []
    line, position = 1, 0
    for match in TOKEN.finditer(text):
        line += text.count("\n", position, match.start())
        position = match.start()
        word = match.group()
        if word.startswith("#"):
            continue
        if word.startswith('"') and (len(word) == 1 or not word.endswith('"')):
            raise library.LibraryError(f"{path}: line {line}: a string that is never closed")
        found.append((word, line))
    return found


def header(words, index):
    # LAYER NAME alone on its line opens a section, where LAYER NAME ; and LAYER NAME INTEGER ; are statements
    return (words[index][0] == "LAYER" and index + 2 < len(words)
            and words[index + 1][1] == words[index][1] < words[index + 2][1] and words[index + 1][0] != ";")


def layers(path):
    """The LAYER sections of a tech LEF in their order, each with its statements."""
    words = tokens(text_of(path, "LEF"), path)
    found = []
    index = 0
    while index < len(words):
        if not header(words, index):
            index += 1
            continue
        name, line = words[index + 1][0], words[index][1]
        index += 2
        statements, current = [], []
        while True:
            if index >= len(words):
                raise library.LibraryError(f"{path}: line {line}: LAYER {name} has no END {name}")
            word, at = words[index]
            if not current and (word == "END" or header(words, index)):
                closing = words[index + 1][0] if index + 1 < len(words) else ""
                if word != "END" or closing != name:
                    raise library.LibraryError(f"{path}: line {at}: {word} {closing} inside LAYER {name} of "
                                               f"line {line}, which has no END {name}")
                index += 2
                break
            if word == "END" and index + 1 < len(words) and words[index + 1][0] == name:
                raise library.LibraryError(f"{path}: line {current[0][1]}: {current[0][0]} of LAYER {name} has "
                                           f"no ; before END {name}")
            if word == ";":
                if current:
                    statements.append(tuple(current))
                current = []
            else:
                current.append((word, at))
            index += 1
        found.append(Layer(name, line, tuple(statements)))
    return found


def numbers(statement, path):
    try:
        values = [Decimal(word) for word, _ in statement[1:]]
    except InvalidOperation:
        values = []
    if len(values) not in (1, 2) or not all(value.is_finite() for value in values):
        words = " ".join(word for word, _ in statement)
        raise library.LibraryError(f"{path}: line {statement[0][1]}: {words} is not one or two numbers")
    return values


def track(layer, path):
    """The direction, pitch and offset of one routing layer; a missing offset is a question."""
    given = {}
    for statement in layer.statements:
        key = statement[0][0]
        if key in ("DIRECTION", "PITCH", "OFFSET"):
            if key in given:
                raise library.LibraryError(f"{path}: line {statement[0][1]}: LAYER {layer.name} gives {key} twice")
            given[key] = statement
    for key in ("DIRECTION", "PITCH"):
        if key not in given:
            raise library.LibraryError(f"{path}: line {layer.line}: routing LAYER {layer.name} has no {key}")
    direction = [word for word, _ in given["DIRECTION"][1:]]
    if direction not in (["HORIZONTAL"], ["VERTICAL"]):
        raise library.LibraryError(f"{path}: line {given['DIRECTION'][0][1]}: LAYER {layer.name} runs "
                                   f"{' '.join(direction)}, where the decks read HORIZONTAL and VERTICAL tracks")
    direction = direction[0].lower()
    # of two values, x spaces vertical tracks and y horizontal ones
    across = 1 if direction == "horizontal" else 0
    values = {}
    for key in ("PITCH", "OFFSET"):
        if key in given:
            found = numbers(given[key], path)
            values[key] = found[across] if len(found) == 2 else found[0]
    offset = values["OFFSET"] if "OFFSET" in values else marked(f"the offset of the first track, since LAYER "
                                                                f"{layer.name} gives no OFFSET")
    return layer.name, {"direction": direction, "pitch": values["PITCH"], "offset": offset}


def tracks(path):
    """Metal1 and Metal2 tracks from the first two routing layers of a tech LEF, in process order."""
    routing = [layer for layer in layers(path)
               if any([word for word, _ in statement] == ["TYPE", "ROUTING"] for statement in layer.statements)]
    if len(routing) < 2:
        raise library.LibraryError(f"{path}: the LEF holds {len(routing)} routing layer"
                                   f"{'' if len(routing) == 1 else 's'}, where the decks read two")
    return dict(zip(library.TRACKS, (track(layer, path) for layer in routing[:2])))


def written(path, folder):
    """A path as the library file gives it, from $PDK_ROOT where it lies there and else from the file's
    own folder, from which yokeqa check reads it."""
    path = Path(os.path.abspath(path))
    root = os.environ.get("PDK_ROOT")
    if root and path.is_relative_to(os.path.abspath(root)):
        return f"$PDK_ROOT/{path.relative_to(os.path.abspath(root)).as_posix()}"
    return Path(os.path.relpath(path, os.path.abspath(folder))).as_posix()


def value(item):
    if isinstance(item, Decimal):
        return format(item.normalize(), "f")
    if isinstance(item, (list, tuple)):
        return "[" + ", ".join(value(part) for part in item) + "]"
    if isinstance(item, dict):
        return "{ " + ", ".join(f"{key(name)} = {value(part)}" for name, part in item.items()) + " }"
    return json.dumps(item, ensure_ascii=False)


def key(name):
    return name if re.fullmatch(r"[A-Za-z0-9_-]+", name) else json.dumps(name, ensure_ascii=False)


def library_text(name, sources, folder, cells, layer_map, power_and_ground, kinds, numbers_of, found_tracks):
    gds, netlist_path, lef = sources
    cell_lines = textwrap.wrap(" ".join(f"{value(cell)}," for cell in cells), 92, break_long_words=False,
                               break_on_hyphens=False)
    routing = " and ".join(layer for layer, _ in found_tracks.values())
    lines = [f"# written by yokeqa init from {gds.name}, {netlist_path.name} and {lef.name}, and refused by",
             f"# yokeqa check until each value that begins \"{library.MARK}\" is replaced",
             f"name = {value(name)}",
             "# gate, where every finding fails the run, or report, where only an undecided cell does",
             f"mode = {value(marked('gate or report'))}",
             "cells = [", *(f"    {line}" for line in cell_lines), "]",
             f"gds = {value(written(gds, folder))}",
             f"netlist = {value(written(netlist_path, folder))}",
             "# the kit's layer properties, against which the decks check every layer below",
             f"layer_map = {value(layer_map)}",
             "# the reference inverter of each drive as a table { drive_1 = \"CELL\", ... }, and the inverter of",
             "# each cell that has no drive number, all among the cells",
             f"references = {value(marked('the reference inverters'))}",
             "",
             "[supplies]",
             *(f"{side} = {value(names)}" for side, names in power_and_ground.items()),
             "",
             "# the models of the netlist's M and X lines",
             "[devices]",
             *(f"{key(model)} = {value(given or marked('nmos, pmos or diode, which the name does not give'))}"
               for model, given in kinds.items()),
             "",
             "[layers]",
             *(f"{name} = {value(list(numbers_of[name]))}" for name in library.LAYERS),
             "",
             f"# the first two routing layers of {lef.name}, {routing}",
             "[tracks]",
             *(f"{name} = {value(entry)}" for name, (_, entry) in found_tracks.items()),
             "",
             "# the Via1 and Metal1 rules V1.a, V1.c, V1.c1 and M1.a of the kit's layout rules, in um",
             "[rules]",
             *(f"{rule} = {value(marked(question))}" for rule, question in RULES.items())]
    return "\n".join(lines) + "\n"


def first(gds, netlist_path, lef, out, layer_map=LAYER_MAP):
    """A first library file from a GDS, an LVS netlist and a tech LEF, and the keys left to complete by hand."""
    gds, netlist_path, lef, out = Path(gds), Path(netlist_path), Path(lef), Path(out)
    if out.exists():
        raise library.LibraryError(f"{out}: the file exists, and yokeqa init writes only a new one")
    kinds, circuits = devices(netlist_path, text_of(netlist_path, "netlist"))
    found_tracks = tracks(lef)
    by_name = {name.lower(): name for name in circuits}
    cells = sorted(cell for cell in layout_cells(gds) if cell.lower() in by_name)
    if not cells:
        raise library.LibraryError(f"{gds}: the GDS and the netlist {netlist_path} share no cell")
    ports = [port for cell in cells for port in circuits[by_name[cell.lower()]].ports]
    properties = Path(library.expand(layer_map, "yokeqa init"))
    kit = library.layer_map(properties, "yokeqa init")
    missing = [name for name in library.LAYERS.values() if name not in kit]
    if missing:
        raise library.LibraryError(f"{properties}: the layer map holds no {', '.join(missing)}")
    numbers_of = {entry: kit[name] for entry, name in library.LAYERS.items()}
    shown = layer_map if "$" in layer_map else written(properties, out.parent)
    text = library_text(out.stem, (gds, netlist_path, lef), out.parent, cells, shown, supplies(ports), kinds,
                        numbers_of, found_tracks)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return library.unfinished(tomllib.loads(text))


def run(arguments):
    out = Path(arguments.out or f"libraries/{Path(arguments.gds).stem}.toml")
    keys = first(arguments.gds, arguments.netlist, arguments.lef, out, arguments.layer_map)
    print(f"wrote {out}, with {len(keys)} keys to complete by hand: {', '.join(keys)}")
    return 0
