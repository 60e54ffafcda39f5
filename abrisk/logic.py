import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


class Function:
    """A Liberty function (!, &, *, |, +, ^, parentheses) over named inputs."""

    def __init__(self, text):
        self.text = text
        self.tokens = []
        for name, constant, symbol in TOKEN.findall(text.strip()):
            self.tokens.append(name or constant or symbol)
        self.tokens = [token for token in self.tokens if token.strip()]
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise FunctionError(f"cannot read function '{text}' past '{' '.join(self.tokens[self.position:])}'")
        self.inputs = sorted({token for token in self.tokens if re.match(r"[A-Za-z_]", token)})

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise FunctionError(f"function '{self.text}' ends early")
        self.position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() in ("|", "+"):
            self._take()
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == "^":
            self._take()
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while self._peek() in ("&", "*") or (self._peek() not in (None, ")", "|", "+", "^") and self._peek() != "&"):
            if self._peek() in ("&", "*"):
                self._take()
            node = ("and", node, self._not())
        return node

    def _not(self):
        if self._peek() == "!":
            self._take()
            return ("not", self._not())
        token = self._take()
        if token == "(":
            node = self._or()
            if self._take() != ")":
                raise FunctionError(f"unbalanced parentheses in '{self.text}'")
            return node
        if token in ("0", "1"):
            return ("const", int(token))
        if re.match(r"[A-Za-z_]", token):
            return ("pin", token)
        raise FunctionError(f"unexpected '{token}' in function '{self.text}'")

    def __call__(self, values):
        def walk(node):
            kind = node[0]
            if kind == "pin":
                if node[1] not in values:
                    raise FunctionError(f"no value for input {node[1]} of '{self.text}'")
                return int(values[node[1]])
            if kind == "const":
                return node[1]
            if kind == "not":
                return 1 - walk(node[1])
            left, right = walk(node[1]), walk(node[2])
            return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]
        return walk(self.tree)


def states(inputs):
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


def arcs(inputs, outputs, pin):
    """{output: [(side state, output edge when pin rises)]} over the side states that make output follow pin."""
    others = [name for name in inputs if name != pin]
    found = {}
    for output, function in outputs.items():
        for side in states(others):
            low, high = function(side | {pin: 0}), function(side | {pin: 1})
            if low != high:
                found.setdefault(output, []).append((side, "rise" if high else "fall"))
    return found


def sense(pairs):
    edges = {edge for _, edge in pairs}
    if edges == {"rise"}:
        return "positive_unate"
    if edges == {"fall"}:
        return "negative_unate"
    return "non_unate"
