import csv
import io
import json
import math
import numbers
from dataclasses import dataclass, field
from pathlib import Path

from .. import logic
from ..errors import InputError

CELL_FILE = "cell.json"
ARCS_FILE = "arcs.csv"
LEAKAGE_FILE = "leakage.csv"
PIN_CAP_FILE = "pin_cap.csv"
INPUT_POWER_FILE = "input_power.csv"

SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")
EDGES = ("rise", "fall")
SENSES = ("positive_unate", "negative_unate")

CELL_KEYS = (
    "cell", "library", "corner", "process", "temperature", "vdd", "ports", "function",
    "slews_s", "loads_f", "max_capacitance_f", "area_um2", "settings",
)
ARC_TEXT = ("output", "related_pin", "when", "input_edge", "output_edge", "sense")
ARC_NUMBERS = (
    "slew_s", "load_f", "delay_s", "transition_s", "step_s", "t_start_s", "t_end_s",
    "supply_charge_c", "ground_charge_c", "short_circuit_charge_c", "vout_start_v", "vout_end_v",
)
ARC_COLUMNS = ARC_TEXT + ARC_NUMBERS + ("final_state",)
LEAKAGE_COLUMNS = ("when", "power_w", "gmin_s", "steps")
PIN_CAP_COLUMNS = ("pin", "rise_capacitance_f", "fall_capacitance_f")
TOGGLE_NUMBERS = ("slew_s", "t_start_s", "t_end_s", "supply_charge_c")
TOGGLE_COLUMNS = ("pin", "when", "input_edge") + TOGGLE_NUMBERS + ("final_state",)
GRID_TOLERANCE = 1e-9


@dataclass(frozen=True)
class ArcPoint:
    output: str
    related_pin: str
    when: str
    input_edge: str
    output_edge: str
    sense: str
    slew_s: float
    load_f: float
    delay_s: float
    transition_s: float
    step_s: float
    t_start_s: float
    t_end_s: float
    supply_charge_c: float
    ground_charge_c: float
    short_circuit_charge_c: float
    vout_start_v: float
    vout_end_v: float
    final_state: str
    line: int = field(default=None, compare=False)


@dataclass(frozen=True)
class LeakageState:
    when: str
    power_w: float
    gmin_s: float
    steps: int
    line: int = field(default=None, compare=False)


@dataclass(frozen=True)
class PinCapacitance:
    pin: str
    rise_capacitance_f: float
    fall_capacitance_f: float
    line: int = field(default=None, compare=False)


@dataclass(frozen=True)
class TogglePoint:
    pin: str
    when: str
    input_edge: str
    slew_s: float
    t_start_s: float
    t_end_s: float
    supply_charge_c: float
    final_state: str
    line: int = field(default=None, compare=False)


@dataclass(frozen=True)
class RawCell:
    folder: Path
    cell: str
    library: str
    corner: str
    process: str
    temperature: float
    vdd: float
    ports: tuple
    function: dict
    slews_s: tuple
    loads_f: tuple
    max_capacitance_f: float
    area_um2: float
    settings: dict
    arcs: tuple
    leakage: dict
    pin_caps: dict
    toggles: tuple

    @property
    def outputs(self):
        return tuple(port for port in self.ports if port in self.function)

    @property
    def inputs(self):
        return tuple(port for port in self.ports if port not in self.function and port not in SUPPLY_PINS)

    def path(self, name):
        return self.folder / name

    def cell_info(self):
        return {key: getattr(self, key) for key in CELL_KEYS}


# WRITING

def write_raw(folder, cell_info, arcs, leakage, pin_cap, toggles):
    folder = Path(folder)
    texts = {
        CELL_FILE: cell_text(cell_info),
        ARCS_FILE: table_text(ARC_COLUMNS, arcs),
        LEAKAGE_FILE: table_text(LEAKAGE_COLUMNS, leakage),
        PIN_CAP_FILE: table_text(PIN_CAP_COLUMNS, pin_cap),
        INPUT_POWER_FILE: table_text(TOGGLE_COLUMNS, toggles),
    }
    # Parse before writing, so that a folder on disk always reads back.
    raw = parse_raw(folder, texts)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / name).write_text(text)
    return raw


def cell_text(cell_info):
    info = dict(cell_info)
    missing = [key for key in CELL_KEYS if key not in info]
    unknown = [key for key in info if key not in CELL_KEYS]
    if missing or unknown:
        raise ValueError(f"cell info lacks {missing} and has unknown {unknown}")
    ordered = {key: info[key] for key in CELL_KEYS}
    for key in ("ports", "slews_s", "loads_f"):
        ordered[key] = list(ordered[key])
    return json.dumps(ordered, indent=2, allow_nan=False) + "\n"


def table_text(columns, rows):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(columns)
    for row in rows:
        writer.writerow([cell_field(value_of(row, column)) for column in columns])
    return buffer.getvalue()


def value_of(row, column):
    if isinstance(row, dict):
        if column not in row:
            raise ValueError(f"row lacks {column}: {row}")
        return row[column]
    return getattr(row, column)


def cell_field(value):
    if isinstance(value, (bool, str)):
        return str(value)
    if isinstance(value, numbers.Integral):
        return str(int(value))
    if isinstance(value, numbers.Real):
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"refusing to write {value!r}")
        return repr(value)
    return str(value)


# READING

def read_raw(folder):
    folder = Path(folder)
    texts = {}
    for name in (CELL_FILE, ARCS_FILE, LEAKAGE_FILE, PIN_CAP_FILE, INPUT_POWER_FILE):
        path = folder / name
        try:
            texts[name] = path.read_text()
        except FileNotFoundError:
            raise InputError(path, None, "missing raw result file")
        except (OSError, UnicodeDecodeError) as error:
            raise InputError(path, None, f"cannot read: {error}")
    return parse_raw(folder, texts)


def parse_raw(folder, texts):
    info = parse_cell(folder / CELL_FILE, texts[CELL_FILE])
    outputs = tuple(port for port in info["ports"] if port in info["function"])
    inputs = tuple(port for port in info["ports"] if port not in info["function"] and port not in SUPPLY_PINS)
    leakage = parse_leakage(folder / LEAKAGE_FILE, texts[LEAKAGE_FILE], inputs)
    pin_caps = parse_pin_caps(folder / PIN_CAP_FILE, texts[PIN_CAP_FILE], inputs)
    arcs = parse_arcs(folder / ARCS_FILE, texts[ARCS_FILE], info, inputs, outputs, leakage)
    toggles = parse_toggles(folder / INPUT_POWER_FILE, texts[INPUT_POWER_FILE], info, inputs, outputs, leakage,
                            folder / CELL_FILE)
    return RawCell(
        folder=Path(folder),
        cell=info["cell"],
        library=info["library"],
        corner=info["corner"],
        process=info["process"],
        temperature=float(info["temperature"]),
        vdd=float(info["vdd"]),
        ports=tuple(info["ports"]),
        function=dict(info["function"]),
        slews_s=tuple(float(value) for value in info["slews_s"]),
        loads_f=tuple(float(value) for value in info["loads_f"]),
        max_capacitance_f=float(info["max_capacitance_f"]),
        area_um2=None if info["area_um2"] is None else float(info["area_um2"]),
        settings=dict(info["settings"]),
        arcs=arcs,
        leakage=leakage,
        pin_caps=pin_caps,
        toggles=toggles,
    )


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def parse_cell(path, text):
    try:
        info = json.loads(text)
    except json.JSONDecodeError as error:
        raise InputError(path, error.lineno, f"not JSON: {error.msg}")
    if not isinstance(info, dict):
        raise InputError(path, 1, "not a JSON object")

    def fail(key, message):
        position = text.find(f'"{key}"')
        line = text.count("\n", 0, position) + 1 if position >= 0 else None
        raise InputError(path, line, f"{key}: {message}")

    for key in CELL_KEYS:
        if key not in info:
            fail(key, "missing")
    for key in info:
        if key not in CELL_KEYS:
            fail(key, "unknown key")

    for key in ("cell", "library", "corner", "process"):
        if not isinstance(info[key], str) or not info[key]:
            fail(key, "not a non-empty string")
    for key in ("temperature", "vdd", "max_capacitance_f"):
        if not is_number(info[key]):
            fail(key, f"not a finite number: {info[key]!r}")
    for key in ("vdd", "max_capacitance_f"):
        if info[key] <= 0:
            fail(key, f"not positive: {info[key]!r}")
    if info["area_um2"] is not None and not (is_number(info["area_um2"]) and info["area_um2"] > 0):
        fail("area_um2", f"neither null nor a positive number: {info['area_um2']!r}")
    if not isinstance(info["settings"], dict):
        fail("settings", "not an object")

    ports = info["ports"]
    if not isinstance(ports, list) or not all(isinstance(port, str) and port for port in ports):
        fail("ports", "not a list of names")
    if len(set(ports)) != len(ports):
        fail("ports", "repeats a name")
    for pin in SUPPLY_PINS:
        if pin not in ports:
            fail("ports", f"lacks supply pin {pin}")
    function = info["function"]
    if not isinstance(function, dict) or not function:
        fail("function", "not an object of output functions")
    for output, expression in function.items():
        if output not in ports or output in SUPPLY_PINS:
            fail("function", f"output {output} is not a signal port")
        if not isinstance(expression, str) or not expression.strip():
            fail("function", f"output {output} has no function text")
    if len(ports) - len(SUPPLY_PINS) - len(function) < 1:
        fail("ports", "no input pin")

    for key in ("slews_s", "loads_f"):
        values = info[key]
        if not isinstance(values, list) or not values or not all(is_number(value) and value > 0 for value in values):
            fail(key, "not a list of positive numbers")
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            fail(key, "not strictly increasing")
    return info


def read_rows(path, text, columns):
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise InputError(path, 1, "no header row")
    reader = csv.reader(lines)
    header = next(reader)
    for column in columns:
        if column not in header:
            raise InputError(path, 1, f"missing column {column}")
    for column in header:
        if column not in columns:
            raise InputError(path, 1, f"unknown column {column}")
    if len(set(header)) != len(header):
        raise InputError(path, 1, "a column is repeated")
    rows = []
    for number, values in enumerate(reader, start=2):
        if not values:
            raise InputError(path, number, "empty line")
        if len(values) != len(header):
            raise InputError(path, number, f"{len(values)} fields where the header has {len(header)}")
        rows.append((number, dict(zip(header, values))))
    return rows


def number_field(path, line, row, column):
    text = row[column].strip()
    if not text:
        raise InputError(path, line, f"empty value in column {column}")
    try:
        value = float(text)
    except ValueError:
        raise InputError(path, line, f"{column} is not a number: '{text}'")
    if not math.isfinite(value):
        raise InputError(path, line, f"{column} is {text}")
    return value


def text_field(path, line, row, column):
    text = row[column].strip()
    if not text:
        raise InputError(path, line, f"empty value in column {column}")
    return text


def parse_leakage(path, text, inputs):
    states = {}
    for line, row in read_rows(path, text, LEAKAGE_COLUMNS):
        when = text_field(path, line, row, "when")
        if when in states:
            raise InputError(path, line, f"state {when} is repeated")
        steps = text_field(path, line, row, "steps")
        if not steps.isdigit() or int(steps) < 1:
            raise InputError(path, line, f"steps is not a positive whole number: '{steps}'")
        gmin = number_field(path, line, row, "gmin_s")
        if gmin <= 0:
            raise InputError(path, line, f"gmin_s is not positive: {gmin!r}")
        states[when] = LeakageState(when, number_field(path, line, row, "power_w"), gmin, int(steps), line)
    expected = 2 ** len(inputs)
    if len(states) != expected:
        raise InputError(path, None, f"{len(states)} states where {len(inputs)} inputs give {expected}")
    return states


def parse_pin_caps(path, text, inputs):
    caps = {}
    for line, row in read_rows(path, text, PIN_CAP_COLUMNS):
        pin = text_field(path, line, row, "pin")
        if pin not in inputs:
            raise InputError(path, line, f"pin {pin} is not an input of the cell")
        if pin in caps:
            raise InputError(path, line, f"pin {pin} is repeated")
        rise = number_field(path, line, row, "rise_capacitance_f")
        fall = number_field(path, line, row, "fall_capacitance_f")
        caps[pin] = PinCapacitance(pin, rise, fall, line)
    for pin in inputs:
        if pin not in caps:
            raise InputError(path, None, f"no capacitance for input {pin}")
    return {pin: caps[pin] for pin in inputs}


def grid_value(grid, value):
    for point in grid:
        if math.isclose(value, point, rel_tol=GRID_TOLERANCE, abs_tol=0.0):
            return point
    return None


def parse_arcs(path, text, info, inputs, outputs, leakage):
    slews = [float(value) for value in info["slews_s"]]
    loads = [float(value) for value in info["loads_f"]]
    points = []
    groups = {}
    for line, row in read_rows(path, text, ARC_COLUMNS):
        # text columns
        values = {column: text_field(path, line, row, column) for column in ARC_TEXT if column != "when"}
        values["when"] = row["when"].strip()
        if values["output"] not in outputs:
            raise InputError(path, line, f"output {values['output']} is not an output of the cell")
        if values["related_pin"] not in inputs:
            raise InputError(path, line, f"related_pin {values['related_pin']} is not an input of the cell")
        if not values["when"] and len(inputs) > 1:
            raise InputError(path, line, "empty value in column when, which only a one-input cell may have")
        for column in ("input_edge", "output_edge"):
            if values[column] not in EDGES:
                raise InputError(path, line, f"{column} is not rise or fall: '{values[column]}'")
        if values["sense"] not in SENSES:
            raise InputError(path, line, f"sense is not one of {SENSES}: '{values['sense']}'")
        follows = values["input_edge"] == values["output_edge"]
        if follows != (values["sense"] == "positive_unate"):
            raise InputError(path, line, f"a {values['sense']} arc cannot take {values['input_edge']} to {values['output_edge']}")
        # number columns
        for column in ARC_NUMBERS:
            values[column] = number_field(path, line, row, column)
        values["final_state"] = text_field(path, line, row, "final_state")
        if values["final_state"] not in leakage:
            raise InputError(path, line, f"final_state {values['final_state']} has no row in {LEAKAGE_FILE}")

        # grid point
        slew = grid_value(slews, values["slew_s"])
        load = grid_value(loads, values["load_f"])
        if slew is None:
            raise InputError(path, line, f"slew_s {values['slew_s']!r} is not one of the cell's slews_s")
        if load is None:
            raise InputError(path, line, f"load_f {values['load_f']!r} is not one of the cell's loads_f")
        values["slew_s"], values["load_f"] = slew, load
        if values["t_end_s"] <= values["t_start_s"]:
            raise InputError(path, line, "t_end_s is not after t_start_s")
        if values["transition_s"] <= 0:
            raise InputError(path, line, f"transition_s is not positive: {values['transition_s']!r}")
        if values["step_s"] <= 0:
            raise InputError(path, line, f"step_s is not positive: {values['step_s']!r}")
        if values["short_circuit_charge_c"] < 0:
            raise InputError(path, line, f"short_circuit_charge_c is negative: {values['short_circuit_charge_c']!r}")

        key = (values["output"], values["related_pin"], values["when"], values["input_edge"])
        group = groups.setdefault(key, {"line": line, "sense": values["sense"], "points": set()})
        if group["sense"] != values["sense"]:
            raise InputError(path, line, f"sense differs from line {group['line']} of the same side state")
        if (slew, load) in group["points"]:
            raise InputError(path, line, f"point slew {slew!r} load {load!r} is repeated")
        group["points"].add((slew, load))
        points.append(ArcPoint(**values, line=line))

    # whole grids and both edges
    if not points:
        raise InputError(path, None, "no arc rows")
    for (output, pin, when, edge), group in groups.items():
        described = f"{pin} to {output} when '{when}' input {edge}"
        for slew in slews:
            for load in loads:
                if (slew, load) not in group["points"]:
                    raise InputError(path, group["line"], f"arc {described} lacks slew {slew!r} load {load!r}")
        other = "fall" if edge == "rise" else "rise"
        if (output, pin, when, other) not in groups:
            raise InputError(path, group["line"], f"arc {described} has no input {other} rows")
    for pin in inputs:
        if not any(key[1] == pin for key in groups):
            raise InputError(path, None, f"no arc from input {pin}")
    return tuple(points)


def steady_states(info, inputs, outputs, cell_path):
    try:
        expressions = [logic.parse(info["function"][output]) for output in outputs]
        return {(pin, state.when): state.assignment for pin in inputs
                for state in logic.steady_states(expressions, list(inputs), pin)}
    except ValueError as error:
        raise InputError(cell_path, None, f"function: {error}") from error


def parse_toggles(path, text, info, inputs, outputs, leakage, cell_path):
    slews = [float(value) for value in info["slews_s"]]
    states = steady_states(info, inputs, outputs, cell_path)
    points = []
    groups = {}
    for line, row in read_rows(path, text, TOGGLE_COLUMNS):
        # text columns
        values = {column: text_field(path, line, row, column) for column in ("pin", "input_edge", "final_state")}
        values["when"] = row["when"].strip()
        pin, when, edge = values["pin"], values["when"], values["input_edge"]
        if pin not in inputs:
            raise InputError(path, line, f"pin {pin} is not an input of the cell")
        if edge not in EDGES:
            raise InputError(path, line, f"input_edge is not rise or fall: '{edge}'")
        if (pin, when) not in states:
            raise InputError(path, line, f"a toggle of {pin} when '{when}' changes an output, so it is no steady state")
        final = logic.when_text({**states[(pin, when)], pin: edge == "rise"}, list(inputs))
        if values["final_state"] != final:
            raise InputError(path, line, f"final_state {values['final_state']} is not {final}, "
                             f"where input {edge} leaves {pin}")
        if final not in leakage:
            raise InputError(path, line, f"final_state {final} has no row in {LEAKAGE_FILE}")
        # number columns
        for column in TOGGLE_NUMBERS:
            values[column] = number_field(path, line, row, column)
        slew = grid_value(slews, values["slew_s"])
        if slew is None:
            raise InputError(path, line, f"slew_s {values['slew_s']!r} is not one of the cell's slews_s")
        values["slew_s"] = slew
        if values["t_end_s"] <= values["t_start_s"]:
            raise InputError(path, line, "t_end_s is not after t_start_s")

        group = groups.setdefault((pin, when, edge), {"line": line, "slews": set()})
        if slew in group["slews"]:
            raise InputError(path, line, f"toggle of {pin} when '{when}' input {edge} at slew {slew!r} is repeated")
        group["slews"].add(slew)
        points.append(TogglePoint(**values, line=line))

    # whole slew axis, both edges, every steady state
    for (pin, when, edge), group in groups.items():
        described = f"toggle of {pin} when '{when}' input {edge}"
        for slew in slews:
            if slew not in group["slews"]:
                raise InputError(path, group["line"], f"{described} lacks slew {slew!r}")
        other = "fall" if edge == "rise" else "rise"
        if (pin, when, other) not in groups:
            raise InputError(path, group["line"], f"{described} has no input {other} rows")
    for pin, when in states:
        if (pin, when, "rise") not in groups:
            raise InputError(path, None, f"no rows for the steady state of {pin} when '{when}'")
    return tuple(points)
