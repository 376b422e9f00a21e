import itertools
import re
from dataclasses import dataclass

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
NON_UNATE = "non_unate"


class Expr:
    def variables(self):
        names = []
        self._collect(names)
        return names

    def _collect(self, names):
        pass

    def evaluate(self, assignment):
        raise NotImplementedError


@dataclass(frozen=True)
class Const(Expr):
    value: bool

    def evaluate(self, assignment):
        return self.value


@dataclass(frozen=True)
class Var(Expr):
    name: str

    def _collect(self, names):
        if self.name not in names:
            names.append(self.name)

    def evaluate(self, assignment):
        if self.name not in assignment:
            raise ValueError(f"no value for pin {self.name}")
        return bool(assignment[self.name])


@dataclass(frozen=True)
class Not(Expr):
    operand: Expr

    def _collect(self, names):
        self.operand._collect(names)

    def evaluate(self, assignment):
        return not self.operand.evaluate(assignment)


@dataclass(frozen=True)
class _Chain(Expr):
    operands: tuple

    def _collect(self, names):
        for operand in self.operands:
            operand._collect(names)

    @classmethod
    def of(cls, operands):
        flat = []
        for operand in operands:
            flat.extend(operand.operands if type(operand) is cls else [operand])
        return flat[0] if len(flat) == 1 else cls(tuple(flat))


class And(_Chain):
    def evaluate(self, assignment):
        return all([operand.evaluate(assignment) for operand in self.operands])


class Or(_Chain):
    def evaluate(self, assignment):
        return any([operand.evaluate(assignment) for operand in self.operands])


class Xor(_Chain):
    def evaluate(self, assignment):
        return sum(operand.evaluate(assignment) for operand in self.operands) % 2 == 1


# TOKENS

_TOKEN = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)|([0-9][A-Za-z0-9_]*)|([!'&*|+^()])")


def _tokens(text):
    tokens = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            break
        match = _TOKEN.match(text, position)
        if not match:
            raise ValueError(f"unexpected character {text[position]!r} at position {position} in {text!r}")
        name, number, symbol = match.groups()
        start = match.start()
        if number is not None and number not in ("0", "1"):
            raise ValueError(f"constant {number!r} at position {start} in {text!r} is not 0 or 1")
        kind = "name" if name else "const" if number else symbol
        tokens.append((kind, match.group(), start))
        position = match.end()
    tokens.append(("end", "", len(text)))
    return tokens


# PARSER

# Liberty precedence, tightest first: inversion, XOR, AND, OR.
class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.index = 0

    def peek(self):
        return self.tokens[self.index]

    def take(self):
        token = self.tokens[self.index]
        self.index += 1
        return token

    def fail(self, token, expected):
        kind, value, position = token
        found = "end of text" if kind == "end" else repr(value)
        raise ValueError(f"expected {expected} but found {found} at position {position} in {self.text!r}")

    def parse(self):
        expr = self.parse_or()
        if self.peek()[0] != "end":
            self.fail(self.peek(), "an operator")
        return expr

    def parse_or(self):
        operands = [self.parse_and()]
        while self.peek()[0] in ("|", "+"):
            self.take()
            operands.append(self.parse_and())
        return Or.of(operands)

    def parse_and(self):
        operands = [self.parse_xor()]
        while True:
            kind = self.peek()[0]
            if kind in ("&", "*"):
                self.take()
            elif kind not in ("name", "const", "(", "!"):
                break
            operands.append(self.parse_xor())
        return And.of(operands)

    def parse_xor(self):
        operands = [self.parse_unary()]
        while self.peek()[0] == "^":
            self.take()
            operands.append(self.parse_unary())
        return Xor.of(operands)

    def parse_unary(self):
        if self.peek()[0] == "!":
            self.take()
            return Not(self.parse_unary())
        expr = self.parse_primary()
        while self.peek()[0] == "'":
            self.take()
            expr = Not(expr)
        return expr

    def parse_primary(self):
        token = self.take()
        kind, value, _ = token
        if kind == "name":
            return Var(value)
        if kind == "const":
            return Const(value == "1")
        if kind == "(":
            expr = self.parse_or()
            if self.peek()[0] != ")":
                self.fail(self.peek(), "')'")
            self.take()
            return expr
        self.fail(token, "a pin, a constant, '!' or '('")


def parse(text):
    if not isinstance(text, str):
        raise ValueError(f"a function must be text, not {type(text).__name__}")
    return _Parser(text).parse()


# TABLES AND ARCS

def _check_inputs(expr, inputs):
    if len(set(inputs)) != len(inputs):
        raise ValueError(f"input list {list(inputs)} names a pin twice")
    missing = [name for name in expr.variables() if name not in inputs]
    if missing:
        raise ValueError(f"function uses {', '.join(missing)}, which is not among the inputs {list(inputs)}")


def _vectors(names):
    for values in itertools.product((False, True), repeat=len(names)):
        yield dict(zip(names, values))


def truth_table(expr, inputs):
    _check_inputs(expr, inputs)
    return [(vector, expr.evaluate(vector)) for vector in _vectors(list(inputs))]


@dataclass(frozen=True)
class SideState:
    assignment: dict
    sense: str
    when: str


def side_states(expr, inputs, pin):
    _check_inputs(expr, inputs)
    if pin not in inputs:
        raise ValueError(f"pin {pin} is not among the inputs {list(inputs)}")
    others = [name for name in inputs if name != pin]
    states = []
    for assignment in _vectors(others):
        low = expr.evaluate({**assignment, pin: False})
        high = expr.evaluate({**assignment, pin: True})
        if low != high:
            sense = POSITIVE if high else NEGATIVE
            states.append(SideState(assignment, sense, when_text(assignment, others)))
    return states


@dataclass(frozen=True)
class SteadyState:
    assignment: dict
    when: str


def steady_states(expressions, inputs, pin):
    """The states of the other inputs under which a toggle of pin leaves every output steady."""
    if not expressions:
        raise ValueError("a cell without outputs has no steady states")
    for expr in expressions:
        _check_inputs(expr, inputs)
    if pin not in inputs:
        raise ValueError(f"pin {pin} is not among the inputs {list(inputs)}")
    others = [name for name in inputs if name != pin]
    states = []
    for assignment in _vectors(others):
        if all(expr.evaluate({**assignment, pin: False}) == expr.evaluate({**assignment, pin: True})
               for expr in expressions):
            states.append(SteadyState(assignment, when_text(assignment, others)))
    return states


def timing_sense(states):
    senses = {state.sense for state in states}
    if not senses:
        raise ValueError("the pin never changes the output, so it has no timing sense")
    return senses.pop() if len(senses) == 1 else NON_UNATE


# LIBERTY TEXT

def when_text(assignment, order):
    if sorted(assignment) != sorted(order) or len(set(order)) != len(order):
        raise ValueError(f"assignment {assignment} does not match pin order {list(order)}")
    return "&".join(name if assignment[name] else f"!{name}" for name in order)


def liberty_text(expr):
    if isinstance(expr, Const):
        return "1" if expr.value else "0"
    if isinstance(expr, Var):
        return expr.name
    if isinstance(expr, Not):
        inner = liberty_text(expr.operand)
        atomic = isinstance(expr.operand, (Var, Const))
        return f"!{inner}" if atomic else f"!({inner})"
    if isinstance(expr, _Chain):
        joiner = {And: "&", Xor: "^", Or: " | "}[type(expr)]
        parts = []
        for operand in expr.operands:
            text = liberty_text(operand)
            parts.append(f"({text})" if isinstance(operand, _Chain) else text)
        return joiner.join(parts)
    raise ValueError(f"not an expression: {expr!r}")


# GROUP NAMES

def power_group(output, related, when):
    return f"{output}/{related}/{when or '-'}"


def input_group(pin, when):
    return f"{pin}/{when or '-'}"
