from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty

from .. import header as headers
from ..bench.interpolate import bilinear, linear
from ..errors import InputError
from ..logic import input_group, power_group


def text_of(value):
    return str(getattr(value, "value", value)).strip('"')


def unit(text, base):
    return headers.unit_scale(text_of(text), base)


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def at(self, x, y):
        return bilinear(self.index_1, self.index_2, self.values, x, y)


@dataclass
class Line:
    index_1: list
    values: list

    def at(self, x):
        return linear(self.index_1, self.values, x)


def read_line(group, name, path):
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise InputError(path, None, f"expected one {name} table, found {len(tables)}")
    table = tables[0]
    if table.get("index_2") is not None:
        raise InputError(path, None, f"{name} of an input pin has an index_2")
    index_1 = [float(value) for value in np.ravel(table.get_array("index_1"))]
    try:
        values = np.asarray(table.get_array("values"), dtype=float)
    except ValueError:
        raise InputError(path, None, f"{name} values are not one row of {len(index_1)} numbers")
    if values.shape != (1, len(index_1)) or not np.all(np.isfinite(values)):
        raise InputError(path, None, f"{name} table has shape {values.shape} for an index of {len(index_1)}")
    return Line(index_1, values[0].tolist())


def read_table(group, name, path):
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise InputError(path, None, f"expected one {name} table, found {len(tables)}")
    table = tables[0]
    index_1 = [float(value) for value in np.ravel(table.get_array("index_1"))]
    index_2 = [float(value) for value in np.ravel(table.get_array("index_2"))]
    try:
        values = np.asarray(table.get_array("values"), dtype=float)
    except ValueError:
        raise InputError(path, None, f"{name} values are not {len(index_1)} rows of {len(index_2)} numbers")
    if values.shape != (len(index_1), len(index_2)) or not np.all(np.isfinite(values)):
        raise InputError(path, None, f"{name} table has shape {values.shape} for a {len(index_1)} x {len(index_2)} grid")
    return Table(index_1, index_2, values.tolist())


@dataclass
class WrittenCell:
    path: Path
    time_s: float
    capacitance_f: float
    energy_j: float
    leakage_w: float
    timing: dict
    power: dict
    leakage: dict
    max_capacitance_f: float
    input_power: dict

    @property
    def least_load_f(self):
        return min(tables["rise_power"].index_2[0] for tables in self.power.values()) * self.capacitance_f


def read_units(library, path):
    try:
        time_s = unit(library["time_unit"], "s")
        load_unit = library["capacitive_load_unit"]
        capacitance_f = float(load_unit[0]) * headers.capacitance_scale(text_of(load_unit[1]))
        energy_j = unit(library["voltage_unit"], "V") * capacitance_f
        leakage_w = unit(library["leakage_power_unit"], "W")
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise InputError(path, None, f"cannot read the library's units: {error!r}") from error
    return time_s, capacitance_f, energy_j, leakage_w


def read_written(path, cell):
    path = Path(path)
    if not path.exists():
        raise InputError(path, None, "missing library")
    try:
        library = parse_liberty(path.read_text())
    except LibertyParserError as error:
        raise InputError(path, getattr(error, "line_num", 0) + 1, f"cannot parse the library: {error}")
    time_s, capacitance_f, energy_j, leakage_w = read_units(library, path)
    groups = library.get_groups("cell", cell)
    if len(groups) != 1:
        raise InputError(path, None, f"cell {cell} is not in the library")
    group = groups[0]
    timing, power, input_power = {}, {}, {}
    max_capacitance = None
    for pin in group.get_groups("pin"):
        if text_of(pin["direction"]) == "input":
            for state in pin.get_groups("internal_power"):
                key = (text_of(pin.args[0]), text_of(state["when"]) if state.get("when") is not None else "")
                if key in input_power:
                    raise InputError(path, None, f"input {input_group(*key)} has two internal_power groups")
                input_power[key] = {name: read_line(state, name, path) for name in ("rise_power", "fall_power")}
        if text_of(pin["direction"]) != "output":
            continue
        output = text_of(pin.args[0])
        if pin.get("max_capacitance") is None:
            raise InputError(path, None, f"output {output} has no max_capacitance")
        max_capacitance = float(pin["max_capacitance"]) * capacitance_f
        for arc in pin.get_groups("timing"):
            key = (output, text_of(arc["related_pin"]), text_of(arc["timing_sense"]))
            timing[key] = {name: read_table(arc, name, path)
                           for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        for arc in pin.get_groups("internal_power"):
            when = arc.get("when")
            key = (output, text_of(arc["related_pin"]), text_of(when) if when is not None else "")
            power[key] = {name: read_table(arc, name, path) for name in ("rise_power", "fall_power")}
            groups = arc.get_groups("short_circuit_power")
            if len(groups) != 1:
                raise InputError(path, None, f"internal_power of {power_group(*key)} holds {len(groups)} short_circuit_power groups")
            power[key].update({f"short_circuit_{name}": read_table(groups[0], name, path)
                               for name in ("rise_power", "fall_power")})
    leakage = {text_of(state["when"]): float(state["value"]) * leakage_w for state in group.get_groups("leakage_power")}
    if not timing or not power or not leakage or max_capacitance is None:
        raise InputError(path, None, f"cell {cell} lacks timing, internal_power, leakage_power or max_capacitance")
    return WrittenCell(path, time_s, capacitance_f, energy_j, leakage_w, timing, power, leakage, max_capacitance,
                       input_power)
