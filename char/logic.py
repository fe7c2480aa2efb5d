import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*|[01])|([!'*&+|^()])|(\S))")
FOLLOWS = re.compile(r"[A-Za-z_01(!]")


class FunctionError(ValueError):
    pass


def tokens(text):
    found = []
    for name, operator, bad in TOKEN.findall(text):
        if bad:
            raise FunctionError(f"unexpected {bad!r} in function {text!r}")
        found.append(name or operator)
    return found


class Parser:
    """Liberty's function syntax: ! and ' negate, * & and a space are and, ^ is xor, + | are or."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise FunctionError(f"function {self.text!r} ends early")
        self.position += 1
        return token

    def parse(self):
        tree = self.either()
        if self.peek() is not None:
            raise FunctionError(f"unexpected {self.peek()!r} in function {self.text!r}")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() in ("+", "|"):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.both())
        return tree

    def both(self):
        tree = self.unary()
        while self.peek() in ("*", "&") or (self.peek() is not None and FOLLOWS.match(self.peek())):
            if self.peek() in ("*", "&"):
                self.take()
            tree = ("and", tree, self.unary())
        return tree

    def unary(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.unary())
        tree = self.primary()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def primary(self):
        token = self.take()
        if token == "(":
            tree = self.either()
            if self.take() != ")":
                raise FunctionError(f"unbalanced parenthesis in function {self.text!r}")
            return tree
        if token in ("0", "1"):
            return ("constant", token == "1")
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            return ("pin", token)
        raise FunctionError(f"unexpected {token!r} in function {self.text!r}")


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"function names {tree[1]}, which is not an input")
        return values[tree[1]]
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def compile_function(text):
    tree = Parser(text).parse()
    return lambda values: evaluate(tree, values)


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    states: tuple


def states(inputs):
    return [dict(zip(inputs, bits)) for bits in itertools.product((False, True), repeat=len(inputs))]


def arcs(inputs, function):
    """Every input-to-output arc, with the side states in which the input alone switches the output."""
    found = []
    for output, text in function.items():
        logic = compile_function(text)
        for pin in inputs:
            sides = [side for side in states([name for name in inputs if name != pin])
                     if logic({**side, pin: False}) != logic({**side, pin: True})]
            if not sides:
                continue
            rising = {logic({**side, pin: True}) for side in sides}
            if len(rising) > 1:
                raise FunctionError(f"{output} is not unate in {pin}, which the characteriser does not handle")
            sense = "positive_unate" if rising == {True} else "negative_unate"
            found.append(Arc(pin, output, sense, tuple(tuple(sorted(side.items())) for side in sides)))
    return found


def when(state):
    """A Liberty condition for a state of the inputs."""
    return "&".join(name if value else f"!{name}" for name, value in state) or "1"
