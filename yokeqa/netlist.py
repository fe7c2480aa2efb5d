import re
from dataclasses import dataclass, replace
from decimal import Decimal

KINDS = ("nmos", "pmos", "diode")
SCALES = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "mil": "25.4e-6", "m": "1e-3",
          "u": "1e-6", "n": "1e-9", "p": "1e-12", "f": "1e-15", "a": "1e-18"}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)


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

    def fail(self, problem):
        return NetlistError(f"line {self.number}: {problem}: {self.text}")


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
    ports: tuple
    line: Line
    transistors: list
    elements: list
    instances: list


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


def logical_lines(text):
    lines = []
    for position, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {position}: continuation with no line to continue: {stripped}")
            lines[-1] = Line(lines[-1].number, f"{lines[-1].text} {stripped[1:].strip()}")
        else:
            lines.append(Line(position, stripped))
    return lines


def split(line):
    # "w = 1u" is one parameter
    tokens = re.sub(r"\s*=\s*", "=", line.text).split()
    positional = []
    parameters = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise line.fail(f"cannot read the parameter {token!r}")
            if key.lower() in parameters:
                raise line.fail(f"parameter {key} given twice")
            parameters[key.lower()] = value
        elif parameters:
            raise line.fail(f"node or model {token!r} after the parameters")
        else:
            positional.append(token)
    return positional, parameters


def transistor(name, kind, nodes, parameters, line):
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
                      multiplier=count(parameters.get("m", "1"), line, "m"))


def element(body, line, models):
    positional, parameters = split(line)
    if not positional:
        raise line.fail("cannot read the element")
    name = positional[0]
    letter = name[0].upper()
    if letter == "M":
        if len(positional) < 2:
            raise line.fail("transistor without nodes or model")
        *nodes, model = positional[1:]
        kind = models.get(model.lower())
        if kind not in ("nmos", "pmos"):
            raise line.fail(f"transistor model {model} is not in the device mapping")
        body.transistors.append(transistor(name, kind, nodes, parameters, line))
    elif letter == "X":
        if len(positional) < 2:
            raise line.fail("instance without nodes or model")
        *nodes, model = positional[1:]
        kind = models.get(model.lower())
        if kind in ("nmos", "pmos"):
            body.transistors.append(transistor(name, kind, nodes, parameters, line))
        elif kind == "diode":
            if len(nodes) != 2:
                raise line.fail(f"diode with {len(nodes)} nodes, not 2")
            for value in parameters.values():
                number(value, line)
            body.elements.append(Element(name, "diode", tuple(nodes), model))
        else:
            body.instances.append(Instance(name, tuple(nodes), model, bool(parameters), line))
    elif letter == "D":
        if len(positional) != 4:
            raise line.fail("a diode needs two nodes and a model")
        for value in parameters.values():
            number(value, line)
        body.elements.append(Element(name, "diode", tuple(positional[1:3]), positional[3]))
    elif letter in "RC":
        if len(positional) != 4:
            raise line.fail("a resistor or capacitor needs two nodes and a value")
        number(positional[3], line)
        for value in parameters.values():
            number(value, line)
        kind = "resistor" if letter == "R" else "capacitor"
        body.elements.append(Element(name, kind, tuple(positional[1:3])))
    else:
        raise line.fail(f"unknown element {name}")


def read(text, models):
    """Subcircuits of a SPICE or CDL netlist by name, each flattened.

    models maps a device model name to nmos, pmos or diode, and X lines of any
    other model must name a subcircuit of the same text.
    """
    models = {model.lower(): kind for model, kind in models.items()}
    for model, kind in models.items():
        if kind not in KINDS:
            raise NetlistError(f"device model {model} is mapped to {kind}, not one of {', '.join(KINDS)}")
    bodies = {}
    body = None
    for line in logical_lines(text):
        first = line.text.split()[0].lower()
        if first == ".subckt":
            if body:
                raise line.fail(f".subckt inside subcircuit {body.name}, which has no .ends")
            positional, parameters = split(line)
            if len(positional) < 2:
                raise line.fail(".subckt without a name")
            if parameters:
                raise line.fail("subcircuit parameters are not read")
            name = positional[1]
            if name.lower() in bodies:
                raise line.fail(f"subcircuit {name} defined twice")
            body = Body(name, tuple(positional[2:]), line, [], [], [])
        elif first == ".ends":
            if not body:
                raise line.fail(".ends outside a subcircuit")
            words = line.text.split()
            if len(words) > 1 and words[1].lower() != body.name.lower():
                raise line.fail(f".ends names {words[1]}, but the open subcircuit is {body.name}")
            bodies[body.name.lower()] = body
            body = None
        elif first == ".end":
            break
        elif first.startswith("."):
            raise line.fail(f"the card {first} is not read")
        elif not body:
            raise line.fail("element outside a subcircuit")
        else:
            element(body, line, models)
    if body:
        raise body.line.fail(f"subcircuit {body.name} has no .ends")
    return {body.name: flatten(body, bodies, ()) for body in bodies.values()}


def flatten(body, bodies, within):
    if body.name.lower() in within:
        raise body.line.fail(f"subcircuit {body.name} instantiates itself")
    transistors = list(body.transistors)
    elements = list(body.elements)
    for instance in body.instances:
        inner = bodies.get(instance.target.lower())
        if inner is None:
            raise instance.line.fail(f"model {instance.target} is neither in the device mapping nor a subcircuit")
        if instance.parameters:
            raise instance.line.fail(f"parameters on an instance of subcircuit {inner.name} are not read")
        if len(instance.nodes) != len(inner.ports):
            raise instance.line.fail(f"{len(instance.nodes)} nodes for the {len(inner.ports)} ports of {inner.name}")
        flat = flatten(inner, bodies, within + (body.name.lower(),))
        nets = dict(zip(inner.ports, instance.nodes))
        prefix = instance.name
        for device in flat.transistors:
            terminals = {terminal: outer(getattr(device, terminal), nets, prefix)
                         for terminal in ("drain", "gate", "source", "bulk")}
            transistors.append(replace(device, name=f"{prefix}/{device.name}", **terminals))
        for device in flat.elements:
            nodes = tuple(outer(node, nets, prefix) for node in device.nodes)
            elements.append(replace(device, name=f"{prefix}/{device.name}", nodes=nodes))
    return Subcircuit(body.name, body.ports, tuple(transistors), tuple(elements))


def outer(net, ports, prefix):
    return ports.get(net, f"{prefix}/{net}")


def subcircuit(netlists, name):
    if name in netlists:
        return netlists[name]
    matches = [key for key in netlists if key.lower() == name.lower()]
    if len(matches) == 1:
        return netlists[matches[0]]
    raise NetlistError(f"cell {name} is not in the netlist")
