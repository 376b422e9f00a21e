import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import InputError

FIXED_NODES = {"M": 4, "D": 2}
VALUE_KINDS = ("R", "C", "L")

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?([a-zA-Z]*)$")
# meg and mil stay ahead of m
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


@dataclass
class Device:
    name: str
    kind: str
    nodes: list
    model: str | None
    params: dict
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list
    path: Path
    line: int
    params: dict = field(default_factory=dict)


def spice_value(text):
    match = _NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    value = float(match.group(1) + (match.group(2) or ""))
    if text.strip().startswith("-"):
        value = -value
    suffix = match.group(3).lower()
    for unit, scale in _SCALE.items():
        if suffix.startswith(unit):
            return value * scale
    return value


# CARDS

def _cards(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(path, None, "netlist file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(path, None, f"cannot read netlist: {error}") from None
    cards = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = _strip_comment(raw)
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not cards:
                raise InputError(path, number, "continuation line with no card before it")
            cards[-1][1] += " " + line.lstrip()[1:]
        else:
            cards.append([number, line])
    return [(number, line.strip()) for number, line in cards]


def _strip_comment(line):
    # ngspice ends a card at ';' and at a '$' that follows white space
    line = line.split(";", 1)[0]
    return re.split(r"\s\$", line, maxsplit=1)[0]


def _tokens(text, path, number):
    text = re.sub(r"\s*=\s*", "=", text)
    tokens = []
    current = ""
    depth = 0
    quote = None
    for char in text:
        if quote:
            current += char
            quote = None if char == quote else quote
        elif char in "'\"":
            current += char
            quote = char
        elif char == "{":
            depth += 1
            current += char
        elif char == "}":
            depth -= 1
            current += char
        elif char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if quote or depth:
        raise InputError(path, number, "unbalanced quote or brace")
    if current:
        tokens.append(current)
    return tokens


def _keyword(line):
    return line.split(None, 1)[0].lower()


# SUBCIRCUITS

def _subcircuit_spans(cards, path):
    spans = []
    start = None
    for index, (number, line) in enumerate(cards):
        keyword = _keyword(line)
        if keyword == ".subckt":
            if start is not None:
                opened = cards[start][0]
                raise InputError(path, number, f".subckt inside the subcircuit opened at line {opened}")
            start = index
        elif keyword in (".ends", ".end"):
            if start is None:
                if keyword == ".ends":
                    raise InputError(path, number, ".ends without .subckt")
                continue
            if keyword == ".end":
                break
            spans.append((start, index))
            start = None
    if start is not None:
        raise InputError(path, cards[start][0], "subcircuit has no .ends")
    return spans


def _header(cards, start, path):
    number, line = cards[start]
    tokens = _tokens(line, path, number)
    if len(tokens) < 2:
        raise InputError(path, number, ".subckt without a name")
    ports = []
    params = {}
    for token in tokens[2:]:
        if token.lower() == "params:":
            continue
        if "=" in token:
            key, value = token.split("=", 1)
            params[key] = value
        elif params:
            raise InputError(path, number, f"port {token} follows a parameter")
        else:
            ports.append(token)
    return tokens[1], ports, params


def _device(tokens, path, number):
    name = tokens[0]
    kind = name[0].upper()
    if not kind.isalpha():
        raise InputError(path, number, f"cannot read device line starting {name!r}")
    positional = []
    params = {}
    for token in tokens[1:]:
        if token.lower() == "params:":
            continue
        if "=" in token and not token.startswith(("{", "'", '"')):
            key, value = token.split("=", 1)
            if not key or not value:
                raise InputError(path, number, f"device {name}: cannot read parameter {token!r}")
            params[key.lower()] = value
        elif params:
            raise InputError(path, number, f"device {name}: {token!r} follows a parameter")
        else:
            positional.append(token)
    if kind in VALUE_KINDS:
        if len(positional) < 2:
            raise InputError(path, number, f"device {name} needs two nodes")
        model = None
        for token in positional[2:]:
            if _NUMBER.match(token) or token.startswith(("{", "'")):
                if "value" in params:
                    raise InputError(path, number, f"device {name} has two values")
                params["value"] = token
            elif model is None:
                model = token
            else:
                raise InputError(path, number, f"device {name} names two models")
        if model is None and not params:
            raise InputError(path, number, f"device {name} has neither a value nor a model")
        return Device(name, kind, positional[:2], model, params, number)
    if len(positional) < 2:
        raise InputError(path, number, f"cannot read device line of {name}: no nodes and model")
    nodes, model = positional[:-1], positional[-1]
    expected = FIXED_NODES.get(kind)
    if expected is not None and len(nodes) != expected:
        raise InputError(path, number, f"device {name} has {len(nodes)} nodes, a {kind} device has {expected}")
    if _NUMBER.match(model):
        raise InputError(path, number, f"device {name}: {model!r} is a number, not a model")
    return Device(name, kind, nodes, model, params, number)


def _build(cards, span, path):
    start, end = span
    name, ports, params = _header(cards, start, path)
    end_number, end_line = cards[end]
    end_tokens = end_line.split()
    if len(end_tokens) > 1 and end_tokens[1] != name:
        raise InputError(path, end_number, f".ends {end_tokens[1]} closes subcircuit {name}")
    devices = []
    for number, line in cards[start + 1:end]:
        tokens = _tokens(line, path, number)
        if line.startswith("."):
            if _keyword(line) != ".param":
                raise InputError(path, number, f"cannot read {tokens[0]} inside a subcircuit")
            for token in tokens[1:]:
                if "=" not in token:
                    raise InputError(path, number, f"cannot read parameter {token!r}")
                key, value = token.split("=", 1)
                params[key] = value
            continue
        devices.append(_device(tokens, path, number))
    names = [device.name.lower() for device in devices]
    for device in devices:
        if names.count(device.name.lower()) > 1:
            raise InputError(path, device.line, f"device name {device.name} is used twice in {name}")
    return Subcircuit(name, ports, devices, Path(path), cards[start][0], params)


def _names(cards, spans, path):
    return [(_header(cards, start, path)[0], cards[start][0]) for start, _ in spans]


def read_subcircuit(path, name):
    cards = _cards(path)
    spans = _subcircuit_spans(cards, path)
    found = [span for span, (found_name, _) in zip(spans, _names(cards, spans, path)) if found_name == name]
    if not found:
        raise InputError(path, None, f"no subcircuit named {name}")
    if len(found) > 1:
        lines = ", ".join(str(cards[start][0]) for start, _ in found)
        raise InputError(path, cards[found[1][0]][0], f"subcircuit {name} is defined more than once (lines {lines})")
    return _build(cards, found[0], path)


def read_only_subcircuit(path):
    cards = _cards(path)
    spans = _subcircuit_spans(cards, path)
    if not spans:
        raise InputError(path, None, "holds no subcircuit")
    if len(spans) > 1:
        listed = ", ".join(f"{name} at line {line}" for name, line in _names(cards, spans, path))
        raise InputError(path, cards[spans[1][0]][0], f"must hold one subcircuit but holds {len(spans)}: {listed}")
    return _build(cards, spans[0], path)
