import re
from dataclasses import dataclass, field

TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name} has {len(found)} {kind} {name or ''}".rstrip())
        return found[0]


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    position, found = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise LibertyError(f"unreadable Liberty at {text[position:position + 40]!r}")
            break
        position = match.end()
        quoted, symbol, _, word = match.groups()
        if quoted is not None:
            found.append(("string", quoted[1:-1]))
        elif symbol is not None:
            found.append(("symbol", symbol))
        elif word is not None:
            found.append(("word", word))
    return found


def read(text):
    """The library group of a Liberty file, with simple and complex attributes keyed by name."""
    stream = tokenize(text)
    position = 0

    def expect(symbol):
        nonlocal position
        if position >= len(stream) or stream[position] != ("symbol", symbol):
            seen = stream[position][1] if position < len(stream) else "the end"
            raise LibertyError(f"expected {symbol!r} in Liberty, found {seen!r}")
        position += 1

    def statement(parent):
        nonlocal position
        kind, name = stream[position]
        if kind != "word":
            raise LibertyError(f"expected a name in Liberty, found {name!r}")
        position += 1
        if position < len(stream) and stream[position] == ("symbol", ":"):
            position += 1
            if position >= len(stream) or stream[position][0] == "symbol":
                raise LibertyError(f"attribute {name} has no value")
            parent.attributes[name] = stream[position][1]
            position += 1
            expect(";")
            return
        expect("(")
        arguments = []
        while stream[position] != ("symbol", ")"):
            if stream[position] != ("symbol", ","):
                arguments.append(stream[position][1])
            position += 1
        position += 1
        if position < len(stream) and stream[position] == ("symbol", "{"):
            position += 1
            group = Group(name, ",".join(arguments))
            while stream[position] != ("symbol", "}"):
                statement(group)
            position += 1
            parent.groups.append(group)
        else:
            expect(";")
            parent.attributes.setdefault(name, []).append(arguments)

    root = Group("", "")
    try:
        while position < len(stream):
            statement(root)
    except IndexError:
        raise LibertyError("Liberty ends inside a group") from None
    return root.one("library")


def numbers(text):
    try:
        return [float(value) for value in text.replace("\\", " ").split(",") if value.strip()]
    except ValueError:
        raise LibertyError(f"not a list of numbers: {text!r}") from None


@dataclass
class Table:
    slews: list
    loads: list
    values: list

    def at(self, slew, load):
        """Bilinear interpolation inside the table; a point outside it is refused."""
        def bracket(axis, value):
            if not axis[0] <= value <= axis[-1]:
                raise LibertyError(f"{value} lies outside the index {axis[0]} to {axis[-1]}")
            index = max(i for i in range(len(axis) - 1) if axis[i] <= value)
            return index, (value - axis[index]) / (axis[index + 1] - axis[index])

        i, u = bracket(self.slews, slew)
        j, v = bracket(self.loads, load)
        row = [self.values[i][j] * (1 - v) + self.values[i][j + 1] * v,
               self.values[i + 1][j] * (1 - v) + self.values[i + 1][j + 1] * v]
        return row[0] * (1 - u) + row[1] * u


def table(group):
    indexes = group.attributes
    if "index_1" not in indexes or "values" not in indexes:
        raise LibertyError(f"{group.kind} table has no index_1 or no values")
    slews = numbers(indexes["index_1"][0][0])
    loads = numbers(indexes["index_2"][0][0]) if "index_2" in indexes else [0.0]
    rows = [numbers(row) for row in indexes["values"][0]]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"{group.kind} table is not {len(slews)} by {len(loads)}")
    return Table(slews, loads, rows)
