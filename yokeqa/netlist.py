import re
from dataclasses import dataclass, field, replace
from decimal import Decimal
from pathlib import Path

KINDS = ("nmos", "pmos", "diode", "resistor")
SCALES = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "mil": "25.4e-6", "m": "1e-3",
          "u": "1e-6", "n": "1e-9", "p": "1e-12", "f": "1e-15", "a": "1e-18"}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)
# the CDL fields that a resistor or capacitor card may carry after its value
FIELDS = ("sub", "w", "l")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: int
    length: int
    fingers: int = 1
    multiplier: int = 1
    model: str = ""


@dataclass(frozen=True)
class Element:
    name: str
    kind: str
    nodes: tuple
    model: str = ""


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    transistors: tuple
    elements: tuple = ()


@dataclass(frozen=True)
class Line:
    number: int
    text: str
    source: str = ""

    def fail(self, problem):
        where = f"{self.source}: line {self.number}" if self.source else f"line {self.number}"
        return NetlistError(f"{where}: {problem}: {self.text}")


@dataclass
class Instance:
    name: str
    nodes: tuple
    target: str
    parameters: bool
    line: Line


@dataclass
class Body:
    name: str
    line: Line
    cards: list = field(default_factory=list)
    end: Line = None
    again: Line = None
    ports: tuple = ()
    transistors: list = field(default_factory=list)
    elements: list = field(default_factory=list)
    instances: list = field(default_factory=list)


@dataclass(frozen=True)
class Card:
    positional: list
    parameters: dict
    fields: dict
    model: str


def number(text, line):
    found = NUMBER.fullmatch(text)
    if not found:
        raise line.fail(f"cannot read the number {text!r}")
    value = Decimal(found.group(1))
    suffix = found.group(2)
    return value * Decimal(SCALES[suffix.lower()]) if suffix else value


def nanometres(text, line, name):
    value = number(text, line) * Decimal("1e9")
    if value <= 0 or value != value.to_integral_value():
        raise line.fail(f"{name} = {text} is not a positive whole number of nm")
    return int(value)


def count(text, line, name):
    value = number(text, line)
    if value < 1 or value != value.to_integral_value():
        raise line.fail(f"{name} = {text} is not a positive whole number")
    return int(value)


def logical_lines(text, source=""):
    lines = []
    for position, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise Line(position, stripped, source).fail("continuation with no line to continue")
            lines[-1] = Line(lines[-1].number, f"{lines[-1].text} {stripped[1:].strip()}", source)
        else:
            lines.append(Line(position, stripped, source))
    return lines


def split(line):
    """A card's nodes and model, its parameters, its CDL fields ($KEY=value) and its CDL model ($[model])."""
    # "w = 1u" is one parameter
    tokens = re.sub(r"\s*=\s*", "=", line.text).split()
    positional, parameters, fields, model = [], {}, {}, ""
    for token in tokens:
        if token.startswith("$["):
            if not token.endswith("]") or len(token) < 4:
                raise line.fail(f"cannot read the CDL model {token!r}")
            if model:
                raise line.fail(f"a second CDL model {token}")
            model = token[2:-1]
        elif token.startswith("$"):
            key, _, value = token[1:].partition("=")
            if not key or not value:
                raise line.fail(f"cannot read the CDL field {token!r}")
            given(fields, key.lower(), value, token, line)
        elif "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise line.fail(f"cannot read the parameter {token!r}")
            given(parameters, key.lower(), value, token, line)
        elif parameters or fields or model:
            raise line.fail(f"node or model {token!r} after the parameters")
        else:
            positional.append(token)
    return Card(positional, parameters, fields, model)


def given(table, key, value, token, line):
    # a parameter repeated with the same value, as the kit's CDL writes b=0, reads as one
    if key in table and table[key] != value:
        raise line.fail(f"parameter {token.partition('=')[0]} given twice, as {table[key]} and {value}")
    table[key] = value


def transistor(name, kind, model, nodes, parameters, line):
    if len(nodes) < 4:
        raise line.fail(f"transistor with {len(nodes)} nodes, too few (drain, gate, source, bulk)")
    if len(nodes) > 4:
        raise line.fail(f"transistor with {len(nodes)} nodes, too many (drain, gate, source, bulk)")
    for key in ("w", "l"):
        if key not in parameters:
            raise line.fail(f"transistor without {key}")
    for value in parameters.values():
        number(value, line)
    return Transistor(name, kind, *nodes,
                      width=nanometres(parameters["w"], line, "w"),
                      length=nanometres(parameters["l"], line, "l"),
                      fingers=count(parameters.get("ng", "1"), line, "ng"),
                      multiplier=count(parameters.get("m", "1"), line, "m"), model=model)


def two_ends(name, kind, nodes, model, parameters, line):
    if len(nodes) != 2:
        raise line.fail(f"{kind} with {len(nodes)} nodes, not 2")
    for value in parameters.values():
        number(value, line)
    return Element(name, kind, tuple(nodes), model)


def instance_target(card, line):
    """The nodes and the model of an X card, where CDL may write / before the model."""
    tokens = card.positional[1:]
    marks = [index for index, token in enumerate(tokens) if token.startswith("/")]
    if not marks:
        if not tokens:
            raise line.fail("instance without nodes or model")
        return tokens[:-1], tokens[-1]
    if len(marks) > 1:
        raise line.fail("instance with more than one /")
    index = marks[0]
    after = [tokens[index][1:]] if tokens[index] != "/" else []
    after += tokens[index + 1:]
    if len(after) != 1:
        raise line.fail(f"instance with {len(after)} names after /, where CDL puts its model alone")
    return tokens[:index], after[0]


def element(body, line, models):
    card = split(line)
    if not card.positional:
        raise line.fail("cannot read the element")
    name = card.positional[0]
    letter = name[0].upper()
    if letter in "RC":
        kind = "resistor" if letter == "R" else "capacitor"
        unknown = sorted(set(card.fields) - set(FIELDS))
        if unknown:
            raise line.fail(f"the CDL field ${unknown[0].upper()} is not read")
        nodes, value = card.positional[1:3], card.positional[3:]
        if len(nodes) != 2 or len(value) > 1 or not (value or card.model):
            raise line.fail(f"a {kind} needs two nodes and a value or a CDL model")
        for text in value + [card.fields[key] for key in ("w", "l") if key in card.fields]:
            number(text, line)
        for text in card.parameters.values():
            number(text, line)
        substrate = (card.fields["sub"],) if "sub" in card.fields else ()
        body.elements.append(Element(name, kind, tuple(nodes) + substrate, card.model))
        return
    if card.fields or card.model:
        spelt = f"$[{card.model}]" if card.model else f"${next(iter(card.fields)).upper()}"
        raise line.fail(f"the CDL field {spelt} is read on resistors and capacitors only")
    if letter == "M":
        if len(card.positional) < 2:
            raise line.fail("transistor without nodes or model")
        *nodes, model = card.positional[1:]
        kind = models.get(model.lower())
        if kind not in ("nmos", "pmos"):
            raise line.fail(f"transistor model {model} is not in the device mapping")
        body.transistors.append(transistor(name, kind, model, nodes, card.parameters, line))
    elif letter == "X":
        nodes, model = instance_target(card, line)
        kind = models.get(model.lower())
        if kind in ("nmos", "pmos"):
            body.transistors.append(transistor(name, kind, model, nodes, card.parameters, line))
        elif kind:
            body.elements.append(two_ends(name, kind, nodes, model, card.parameters, line))
        else:
            body.instances.append(Instance(name, tuple(nodes), model, bool(card.parameters), line))
    elif letter == "D":
        if len(card.positional) != 4:
            raise line.fail("a diode needs two nodes and a model")
        body.elements.append(two_ends(name, "diode", card.positional[1:3], card.positional[3],
                                      card.parameters, line))
    else:
        raise line.fail(f"unknown element {name}")


def outline(text, source):
    """Each subcircuit's cards by name, unread; the cards outside subcircuits are read here.

    Only the cards that bound a subcircuit are read for every subcircuit, so
    that a card of a subcircuit that no judged cell uses cannot stop the run.
    """
    bodies = {}
    body = None
    for line in logical_lines(text, source):
        first = line.text.split()[0].lower()
        if first == ".subckt":
            if body:
                raise line.fail(f".subckt inside subcircuit {body.name}, which has no .ends")
            words = line.text.split()
            if len(words) < 2 or "=" in words[1]:
                raise line.fail(".subckt without a name")
            body = Body(words[1], line)
        elif first == ".ends":
            if not body:
                raise line.fail(".ends outside a subcircuit")
            body.end = line
            key = body.name.lower()
            if key in bodies:
                bodies[key].again = body.line
            else:
                bodies[key] = body
            body = None
        elif body:
            body.cards.append(line)
        elif first == ".end":
            break
        elif first == ".param":
            # a parameter outside a subcircuit is read only where a card names it, as a number it is not
            continue
        elif first.startswith("."):
            raise line.fail(f"the card {first} is not read")
        else:
            raise line.fail("element outside a subcircuit")
    if body:
        raise body.line.fail(f"subcircuit {body.name} has no .ends")
    return bodies


def parse(body, models):
    if body.again:
        raise body.again.fail(f"subcircuit {body.name} defined twice")
    header = split(body.line)
    if header.fields or header.model:
        raise body.line.fail("a CDL field on a .subckt card is not read")
    words = body.end.text.split()
    if len(words) > 1 and words[1].lower() != body.name.lower():
        raise body.end.fail(f".ends names {words[1]}, but the open subcircuit is {body.name}")
    # subcircuit parameters are not substituted, so a card that names one fails as a number it is not
    body.ports = tuple(header.positional[2:])
    for line in body.cards:
        first = line.text.split()[0].lower()
        if first == ".param":
            continue
        if first.startswith("."):
            raise line.fail(f"the card {first} is not read")
        element(body, line, models)


def read(text, models, cells=None, source=""):
    """Subcircuits of a SPICE or CDL netlist by name, each flattened.

    models maps a device model name to nmos, pmos, diode or resistor, and X
    lines of any other model must name a subcircuit of the same text. With
    cells, only those subcircuits and what they instantiate are read, and a
    cell that the text lacks fails. source names the file in every error.
    """
    models = {model.lower(): kind for model, kind in models.items()}
    for model, kind in models.items():
        if kind not in KINDS:
            raise NetlistError(f"device model {model} is mapped to {kind}, not one of {', '.join(KINDS)}")
    bodies = outline(text, source)
    if cells is None:
        wanted = [body.name for body in bodies.values()]
    else:
        wanted = []
        for cell in cells:
            if cell.lower() not in bodies:
                where = f"{source}: " if source else ""
                raise NetlistError(f"{where}cell {cell} is not in the netlist")
            wanted.append(bodies[cell.lower()].name)
    flat = {}
    return {name: flatten(bodies[name.lower()], bodies, models, (), flat) for name in wanted}


def load(path, models, cells=None):
    """The subcircuits of a netlist file, as read() gives them, with the file named in every error."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: the netlist cannot be read ({error})") from None
    return read(text, models, cells, str(path))


def flatten(body, bodies, models, within, flat):
    key = body.name.lower()
    if key in flat:
        return flat[key]
    if key in within:
        raise body.line.fail(f"subcircuit {body.name} instantiates itself")
    parse(body, models)
    transistors = list(body.transistors)
    elements = list(body.elements)
    for instance in body.instances:
        found = bodies.get(instance.target.lower())
        if found is None:
            raise instance.line.fail(f"model {instance.target} is neither in the device mapping nor a subcircuit")
        if instance.parameters:
            raise instance.line.fail(f"parameters on an instance of subcircuit {found.name} are not read")
        inner = flatten(found, bodies, models, within + (key,), flat)
        if len(instance.nodes) != len(inner.ports):
            raise instance.line.fail(f"{len(instance.nodes)} nodes for the {len(inner.ports)} ports of {inner.name}")
        nets = dict(zip(inner.ports, instance.nodes))
        prefix = instance.name
        for device in inner.transistors:
            terminals = {terminal: outer(getattr(device, terminal), nets, prefix)
                         for terminal in ("drain", "gate", "source", "bulk")}
            transistors.append(replace(device, name=f"{prefix}/{device.name}", **terminals))
        for device in inner.elements:
            nodes = tuple(outer(node, nets, prefix) for node in device.nodes)
            elements.append(replace(device, name=f"{prefix}/{device.name}", nodes=nodes))
    flat[key] = Subcircuit(body.name, body.ports, tuple(transistors), tuple(elements))
    return flat[key]


def outer(net, ports, prefix):
    # CDL ends the name of a global net, such as the substrate sub!, with !
    if net.endswith("!"):
        return net
    return ports.get(net, f"{prefix}/{net}")


def subcircuit(netlists, name):
    if name in netlists:
        return netlists[name]
    matches = [key for key in netlists if key.lower() == name.lower()]
    if len(matches) == 1:
        return netlists[matches[0]]
    raise NetlistError(f"cell {name} is not in the netlist")
