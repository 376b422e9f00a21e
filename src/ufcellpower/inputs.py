import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit as kits
from . import logic
from .errors import InputError
from .netlist import read_only_subcircuit, read_subcircuit

SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")
KIT_NETLIST = "kit"
DEVICE_PREFIXES = {"sky130": "sky130_fd_pr__"}
# Kinds that may carry a bare value, as extracted parasitics do
PARASITIC_KINDS = ("R", "C")


@dataclass(frozen=True)
class Library:
    name: str
    supply: str


@dataclass
class Cell:
    name: str
    library: str
    netlist: str
    ports: list
    function: dict
    line: int
    source: Path = None

    @property
    def outputs(self):
        return [port for port in self.ports if port in self.function]

    @property
    def inputs(self):
        return [port for port in self.ports if port not in self.function and port not in SUPPLY_PINS]

    @property
    def supply_pins(self):
        return [port for port in self.ports if port in SUPPLY_PINS]

    def expression(self, output):
        return logic.parse(self.function[output])

    def netlist_path(self, kit, root):
        if self.netlist == KIT_NETLIST:
            return Path(kit.cell_spice)
        return Path(root) / self.netlist


@dataclass
class Cells:
    kit: str
    libraries: dict
    cells: list
    path: Path
    root: Path

    def __iter__(self):
        return iter(self.cells)

    def get(self, name, library):
        for cell in self.cells:
            if cell.name == name and cell.library == library:
                return cell
        raise InputError(self.path, None, f"no cell {name} in library {library}")

    def in_library(self, library):
        if library not in self.libraries:
            raise InputError(self.path, None, f"no library {library}")
        return [cell for cell in self.cells if cell.library == library]


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    supply: dict
    header: str
    outside_model_range: str | None
    line: int


class Corners(list):
    def __init__(self, corners, path):
        super().__init__(corners)
        self.path = Path(path)

    def corner(self, name):
        for corner in self:
            if corner.name == name:
                return corner
        known = ", ".join(corner.name for corner in self)
        raise InputError(self.path, None, f"no corner {name}, corners are {known}")


# LINES OF TOML ENTRIES

_HEADER = re.compile(r"\s*(\[\[?)\s*(.+?)\s*\]\]?\s*(#.*)?$")


def _split_key(text):
    parts = re.findall(r'"([^"]*)"|\'([^\']*)\'|([^.\s]+)', text)
    return tuple(next(part for part in groups if part) for groups in parts)


class _Lines:
    def __init__(self, text):
        self.lines = text.splitlines()
        self.headers = []
        for number, line in enumerate(self.lines, start=1):
            match = _HEADER.match(line)
            if match and not line.lstrip().startswith("#"):
                kind = "array" if match.group(1) == "[[" else "table"
                self.headers.append((number, kind, _split_key(match.group(2))))

    def array_entry(self, name, index):
        numbers = [number for number, kind, key in self.headers if kind == "array" and key == (name,)]
        if index < len(numbers):
            return numbers[index]
        return self.key(0, name)

    def table(self, key):
        for number, kind, found in self.headers:
            if kind == "table" and found == key:
                return number
        parent = self.table(key[:-1]) if len(key) > 1 else 0
        return self.key(parent, key[-1]) if parent is not None else None

    def key(self, start, key):
        later = [number for number, _, _ in self.headers if number > start]
        end = later[0] if later else len(self.lines) + 1
        pattern = re.compile(rf"\s*(\"{re.escape(key)}\"|'{re.escape(key)}'|{re.escape(key)})\s*[.=]")
        for number in range(start + 1, end):
            if pattern.match(self.lines[number - 1]):
                return number
        return start or None


# READING

def _read_toml(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(path, None, "file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(path, None, f"cannot read: {error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        match = re.search(r"at line (\d+)", str(error))
        raise InputError(path, int(match.group(1)) if match else None, f"not valid TOML: {error}") from None
    return text, data


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


_KINDS = {
    "text": (lambda value: isinstance(value, str) and value.strip() != "", "non-empty text"),
    "number": (_is_number, "a number"),
    "names": (lambda value: isinstance(value, list) and value != []
              and all(isinstance(item, str) and item for item in value), "a non-empty list of names"),
    "texts": (lambda value: isinstance(value, dict) and value != {}
              and all(isinstance(item, str) and item.strip() for item in value.values()),
              "a table of non-empty texts"),
    "numbers": (lambda value: isinstance(value, dict) and value != {}
                and all(_is_number(item) for item in value.values()), "a table of numbers"),
    "tables": (lambda value: isinstance(value, dict) and all(isinstance(item, dict) for item in value.values()),
               "a table of tables"),
    "entries": (lambda value: isinstance(value, list) and all(isinstance(item, dict) for item in value),
                "an array of tables"),
}


class _Entry:
    def __init__(self, path, lines, data, start, what):
        self.path = path
        self.lines = lines
        self.data = data
        self.start = start
        self.what = what

    def line(self, key=None):
        return self.lines.key(self.start, key) if key else self.start

    def fail(self, message, key=None):
        raise InputError(self.path, self.line(key), f"{self.what}: {message}")

    def get(self, key, kind, required=True):
        if key not in self.data:
            if required:
                self.fail(f"missing key '{key}'")
            return None
        check, description = _KINDS[kind]
        if not check(self.data[key]):
            self.fail(f"'{key}' must be {description}", key)
        return self.data[key]

    def only(self, *keys):
        for key in self.data:
            if key not in keys:
                self.fail(f"unknown key '{key}', expected {', '.join(keys)}", key)


# CELLS

def load_cells(path, root):
    path = Path(path)
    text, data = _read_toml(path)
    lines = _Lines(text)
    top = _Entry(path, lines, data, 0, "cell list")
    top.only("kit", "library", "cell")
    kit_name = top.get("kit", "text")
    if kit_name not in kits.KNOWN_KITS:
        top.fail(f"unknown kit '{kit_name}', known kits are {', '.join(kits.KNOWN_KITS)}", "kit")
    kit = kits.load_kit(kit_name)
    classes = sorted({flavour.supply for flavour in kit.flavours.values()})

    libraries = {}
    for name, table in top.get("library", "tables").items():
        entry = _Entry(path, lines, table, lines.table(("library", name)) or top.line("library"),
                       f"library {name}")
        entry.only("supply")
        supply = entry.get("supply", "text")
        if supply not in classes:
            entry.fail(f"supply '{supply}' is not one of the kit's supply classes {', '.join(classes)}", "supply")
        libraries[name] = Library(name, supply)

    cells = []
    seen = {}
    for index, table in enumerate(top.get("cell", "entries")):
        start = lines.array_entry("cell", index)
        name = table.get("name")
        entry = _Entry(path, lines, table, start, f"cell {name}" if isinstance(name, str) else "cell")
        cell = _read_cell(entry, libraries)
        cell.source = path
        key = (cell.name, cell.library)
        if key in seen:
            entry.fail(f"appears twice in library {cell.library}, first at line {seen[key]}")
        seen[key] = start
        cells.append(cell)
    return Cells(kit_name, libraries, cells, path, Path(root))


def _read_cell(entry, libraries):
    entry.only("name", "library", "netlist", "ports", "function")
    name = entry.get("name", "text")
    library = entry.get("library", "text")
    netlist = entry.get("netlist", "text")
    ports = entry.get("ports", "names")
    function = entry.get("function", "texts")
    if library not in libraries:
        entry.fail(f"unknown library '{library}', libraries are {', '.join(libraries)}", "library")

    doubled = sorted({port for port in ports if ports.count(port) > 1})
    if doubled:
        entry.fail(f"port {', '.join(doubled)} is listed twice", "ports")
    missing = [pin for pin in SUPPLY_PINS if pin not in ports]
    if missing:
        entry.fail(f"ports lack the supply pins {', '.join(missing)}", "ports")

    signals = [port for port in ports if port not in SUPPLY_PINS]
    inputs = [port for port in signals if port not in function]
    used = set()
    for output, text in function.items():
        if output not in signals:
            entry.fail(f"function output {output} is not a signal port", "function")
        try:
            expression = logic.parse(text)
        except ValueError as error:
            entry.fail(f"function of {output}: {error}", "function")
        strangers = [pin for pin in expression.variables() if pin not in inputs]
        if strangers:
            entry.fail(f"function of {output} names {', '.join(strangers)}, which is not an input port", "function")
        used.update(expression.variables())
    unused = [pin for pin in inputs if pin not in used]
    if unused:
        entry.fail(f"input {', '.join(unused)} appears in no function", "ports")
    return Cell(name, library, netlist, list(ports), dict(function), entry.start)


def check_netlist(cell, kit, root):
    path = cell.netlist_path(kit, root)
    where = f"netlist of {cell.name} in library {cell.library}"
    try:
        if cell.netlist == KIT_NETLIST:
            subcircuit = read_subcircuit(path, cell.name)
        else:
            subcircuit = read_only_subcircuit(path)
    except InputError as error:
        raise InputError(cell.source, cell.line, f"{where}: {error}") from error
    if subcircuit.name != cell.name:
        raise InputError(cell.source, cell.line,
                         f"{where}: {path}:{subcircuit.line} holds subcircuit {subcircuit.name}, not {cell.name}")
    if subcircuit.ports != cell.ports:
        raise InputError(cell.source, cell.line,
                         f"{where}: ports {' '.join(cell.ports)} differ from "
                         f"{' '.join(subcircuit.ports)} of the subcircuit at {path}:{subcircuit.line}")
    prefix = DEVICE_PREFIXES.get(kit.name)
    if prefix is None:
        raise InputError(cell.source, cell.line, f"{where}: no device models are known for kit {kit.name}")
    for device in subcircuit.devices:
        if device.model is None and device.kind in PARASITIC_KINDS:
            continue
        if device.model is None or not device.model.startswith(prefix):
            raise InputError(cell.source, cell.line,
                             f"{where}: device {device.name} at {path}:{device.line} uses "
                             f"{device.model or 'no model'}, which is not a {prefix.rstrip('_')} device")
    return subcircuit


# CORNERS

def load_corners(path, cells=None):
    path = Path(path)
    text, data = _read_toml(path)
    lines = _Lines(text)
    top = _Entry(path, lines, data, 0, "corner list")
    top.only("corner")
    corners = []
    seen = {}
    for index, table in enumerate(top.get("corner", "entries")):
        start = lines.array_entry("corner", index)
        name = table.get("name")
        entry = _Entry(path, lines, table, start, f"corner {name}" if isinstance(name, str) else "corner")
        entry.only("name", "process", "temperature", "supply", "header", "outside_model_range")
        corner = Corner(
            name=entry.get("name", "text"),
            process=entry.get("process", "text"),
            temperature=float(entry.get("temperature", "number")),
            supply={key: float(value) for key, value in entry.get("supply", "numbers").items()},
            header=entry.get("header", "text"),
            outside_model_range=entry.get("outside_model_range", "text", required=False),
            line=start,
        )
        low = [key for key, value in corner.supply.items() if value <= 0]
        if low:
            entry.fail(f"supply {', '.join(low)} must be above 0 V", "supply")
        if corner.name in seen:
            entry.fail(f"appears twice, first at line {seen[corner.name]}")
        seen[corner.name] = start
        if cells is not None:
            _check_corner(entry, corner, cells)
        corners.append(corner)
    return Corners(corners, path)


def _check_corner(entry, corner, cells):
    for library in cells.libraries.values():
        if library.supply not in corner.supply:
            entry.fail(f"no supply for class {library.supply} of library {library.name}", "supply")
    kit = kits.load_kit(cells.kit)
    if not corner.header.startswith(kit.header_prefix):
        entry.fail(f"header {corner.header} is not one of the kit's {kit.header_prefix} libraries", "header")
    if not kit.header_liberty(corner.header).is_file():
        entry.fail(f"header Liberty {kit.header_liberty(corner.header)} not found", "header")
