"""Liberty boolean functions (next_state, clear), evaluated over pin levels."""

import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class LogicError(ValueError):
    pass


def tokens(expression):
    found = []
    for name, constant, other in _TOKEN.findall(expression.strip()):
        if name:
            found.append(("name", name))
        elif constant:
            found.append(("constant", int(constant)))
        elif other in "!&|^()'*+":
            found.append(("operator", other))
        else:
            raise LogicError(f"{expression!r} holds {other!r}, which is not a Liberty operator")
    return found


class Function:
    """A parsed expression in Liberty's order: `!` and postfix `'` negate, then `^`, `&`, `*` and a space, `|` and `+`."""

    def __init__(self, expression):
        self.expression = expression
        self.tokens = tokens(expression)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise LogicError(f"{expression!r} has {self.tokens[self.position][1]!r} where the expression should end")
        self.pins = sorted(self._names(self.tree))

    def __call__(self, levels):
        missing = [pin for pin in self.pins if pin not in levels]
        if missing:
            raise LogicError(f"{self.expression!r} needs a level for {missing[0]}")
        return self._value(self.tree, levels)

    def following(self, pin):
        """Levels of the other pins, in counting order, under which the function equals `pin`."""
        if pin not in self.pins:
            raise LogicError(f"{self.expression!r} does not take {pin}")
        others = [name for name in self.pins if name != pin]
        found = []
        for number in range(2 ** len(others)):
            levels = {name: (number >> (len(others) - 1 - place)) & 1 for place, name in enumerate(others)}
            if self({**levels, pin: 0}) == 0 and self({**levels, pin: 1}) == 1:
                found.append(levels)
        return found

    # parsing
    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self):
        token = self._peek()
        if token[0] is None:
            raise LogicError(f"{self.expression!r} ends too early")
        self.position += 1
        return token

    def _binary(self, operators, operand, name):
        node = operand()
        while self._peek()[0] == "operator" and self._peek()[1] in operators:
            self._take()
            node = (name, node, operand())
        return node

    def _or(self):
        return self._binary("|+", self._and, "or")

    def _and(self):
        # Liberty reads two operands side by side, as in "A B", as A & B
        node = self._binary("&*", self._xor, "and")
        while self._peek()[0] in ("name", "constant") or self._peek() in (("operator", "("), ("operator", "!")):
            node = ("and", node, self._binary("&*", self._xor, "and"))
        return node

    def _xor(self):
        return self._binary("^", self._not, "xor")

    def _not(self):
        if self._peek() == ("operator", "!"):
            self._take()
            return ("not", self._not())
        node = self._atom()
        while self._peek() == ("operator", "'"):
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        kind, value = self._take()
        if kind == "name":
            return ("pin", value)
        if kind == "constant":
            return ("constant", value)
        if value == "(":
            node = self._or()
            if self._take() != ("operator", ")"):
                raise LogicError(f"{self.expression!r} has an unclosed parenthesis")
            return node
        raise LogicError(f"{self.expression!r} has {value!r} where a pin or constant belongs")

    # evaluation
    def _names(self, node):
        if node[0] == "pin":
            return {node[1]}
        if node[0] == "constant":
            return set()
        return set().union(*(self._names(child) for child in node[1:]))

    def _value(self, node, levels):
        kind = node[0]
        if kind == "pin":
            level = levels[node[1]]
            if level not in (0, 1):
                raise LogicError(f"{node[1]} = {level!r} is not a logic level")
            return int(level)
        if kind == "constant":
            return node[1]
        if kind == "not":
            return 1 - self._value(node[1], levels)
        left, right = self._value(node[1], levels), self._value(node[2], levels)
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]
