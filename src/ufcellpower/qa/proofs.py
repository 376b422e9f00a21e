import math
import tomllib
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty

from .. import header as headers
from ..bench import arcs as arc_bench
from ..bench import input_power as input_bench
from ..bench import leakage as leakage_bench
from ..bench import run_folder as run_folders
from ..bench import session, settings
from ..errors import InputError, MeasurementError
from ..liberty import energy
from .convergence import allowed
from .interpolate import bilinear, linear

SEED = 20261219
OFF_INDEX_SHARE = 0.01
SECOND_RUN_LEAKAGE_PCT = 5.0
HAND_ENERGY_SHARE = 0.10


# WRITTEN LIBERTY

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


# BOUNDS

def read_spec(root):
    path = Path(root) / "spec" / "accuracy.toml"
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(path, None, f"cannot read the accuracy bounds: {error}") from error


# ENERGY BETWEEN GRID POINTS

def draw_off_index(indexes, count, cell, group, what):
    """Values drawn per table with a fixed seed, one per index, each uniform in the logarithm inside its
    index's range and at least 1% away from every value of it."""
    generator = np.random.default_rng([SEED, zlib.crc32(f"{cell}/{group}".encode())])
    drawn = []
    attempts = 0
    while len(drawn) < count:
        attempts += 1
        if attempts > 1000 * count:
            raise MeasurementError(f"{cell}: cannot draw {count} {what} off the index")
        values = tuple(math.exp(generator.uniform(math.log(index[0]), math.log(index[-1]))) for index in indexes)
        if any(any(abs(value - point) <= OFF_INDEX_SHARE * point for point in index)
               for value, index in zip(values, indexes)):
            continue
        drawn.append(values)
    return drawn


def draw_points(index_1, index_2, count, cell, group):
    return draw_off_index((index_1, index_2), count, cell, group, "points")


def draw_slews(index_1, count, cell, group):
    return [slew for slew, in draw_off_index((index_1,), count, cell, group, "slews")]


def slew_centres(index_1):
    return [(low + high) / 2 for low, high in zip(index_1, index_1[1:])]


def grid_centres(index_1, index_2):
    middles_1 = [(low + high) / 2 for low, high in zip(index_1, index_1[1:])]
    middles_2 = [(low + high) / 2 for low, high in zip(index_2, index_2[1:])]
    return [(middle_1, middle_2) for middle_1 in middles_1 for middle_2 in middles_2]


@dataclass
class Comparison:
    cell: str
    group: str
    figure: str
    slew_s: float
    load_f: float
    table: float
    direct: float
    limit: float
    origin: str = ""

    @property
    def error(self):
        return self.table - self.direct

    @property
    def share(self):
        return abs(self.error) / self.limit

    @property
    def passed(self):
        return abs(self.error) <= self.limit


def worst(comparisons):
    if not comparisons:
        raise MeasurementError("no comparison to judge")
    return max(comparisons, key=lambda comparison: (comparison.share, comparison.figure, comparison.group))


def power_group(output, related, when):
    return f"{output}/{related}/{when or '-'}"


def input_group(pin, when):
    return f"{pin}/{when or '-'}"


def direct_energy(bench, written, arc, load, point):
    return energy.run_energy(bench.vdd, point, written.leakage[arc.final_state], load, arc.output_edge,
                              settings.DELAY_START)


def unseen_points(index_1, index_2, count, cell_name, group):
    drawn = draw_points(index_1, index_2, count, cell_name, group)
    return [("draw", slew, load) for slew, load in drawn] + [("centre", slew, load) for slew, load in grid_centres(index_1, index_2)]


def diagonal_points(index_1, index_2):
    """The first, middle and last point of a table's grid."""
    pairs = dict.fromkeys(((0, 0), (len(index_1) // 2, len(index_2) // 2), (len(index_1) - 1, len(index_2) - 1)))
    return [("grid", index_1[row], index_2[column]) for row, column in pairs]


def energy_points(root, cell_name, library, corner_name, liberty_root, run_folder):
    spec = read_spec(root)["unseen_points"]
    count = int(spec["points_per_arc"])
    return energy_comparisons(
        root, cell_name, library, corner_name, liberty_root, run_folder, "energy_points",
        lambda group, index_1, index_2: unseen_points(index_1, index_2, count, cell_name, group), inputs=True)


def edge_points(root, cell_name, library, corner_name, liberty_root, run_folder):
    """Each power table against direct runs at three of its own grid points, so that a table written
    under the other edge's name cannot pass."""
    return energy_comparisons(root, cell_name, library, corner_name, liberty_root, run_folder, "edge_points",
                              lambda group, index_1, index_2: diagonal_points(index_1, index_2))


def energy_comparisons(root, cell_name, library, corner_name, liberty_root, run_folder, name, choose, inputs=False):
    spec = read_spec(root)["unseen_points"]
    with run_folders.claim(run_folder):
        bench, _ = session.prepare(root, cell_name, library, corner_name, run_folder)
        written = read_written(Path(liberty_root) / corner_name / library / f"{cell_name}.lib", cell_name)
        arcs = arc_bench.enumerate_arcs(bench.cell)
        keys = {(arc.output, arc.related, arc.when) for arc in arcs}
        if keys != set(written.power):
            names = ", ".join(power_group(*key) for key in sorted(keys ^ set(written.power)))
            raise MeasurementError(f"{cell_name}: the internal_power groups of {written.path} and the cell's arcs differ in {names}")

        # POINTS PER POWER TABLE
        points = {}
        for arc in arcs:
            table = written.power[(arc.output, arc.related, arc.when)][f"{arc.output_edge}_power"]
            index_1 = [value * written.time_s for value in table.index_1]
            index_2 = [value * written.capacitance_f for value in table.index_2]
            points[arc.index] = choose(power_group(arc.output, arc.related, arc.when), index_1, index_2)

        # DIRECT RUNS
        # A draw that rounds to a centre shares its run, since run_groups refuses a point asked twice.
        runs = {}
        for arc in arcs:
            for _, slew, load in points[arc.index]:
                runs.setdefault((arc.index, settings.number(slew), settings.number(load)), (arc, [slew], [load]))
        results = session.run_groups(bench, list(runs.values()), written.max_capacitance_f, name)
        by_point = {key: point for key, (_, _, _, point) in results.items()}

        # INTERNAL ENERGY, EVERY SIDE STATE
        comparisons = []
        for arc in arcs:
            table = written.power[(arc.output, arc.related, arc.when)][f"{arc.output_edge}_power"]
            short = written.power[(arc.output, arc.related, arc.when)][f"short_circuit_{arc.output_edge}_power"]
            for origin, slew, load in points[arc.index]:
                point = by_point[(arc.index, settings.number(slew), settings.number(load))]
                x, y = slew / written.time_s, load / written.capacitance_f
                for figure, grid, direct in (
                        ("energy", table, direct_energy(bench, written, arc, load, point)),
                        ("short-circuit energy", short, energy.short_circuit_energy(bench.vdd, point["qshort"]))):
                    comparisons.append(Comparison(
                        cell_name, power_group(arc.output, arc.related, arc.when), f"{figure} {arc.output_edge}",
                        slew, load, grid.at(x, y) * written.energy_j, direct,
                        allowed(direct, spec["energy_pct"], spec["energy_fj"] * 1e-15), origin))
        if inputs:
            comparisons += input_energy_points(bench, written, cell_name, spec)
        return comparisons


# INPUT-PIN ENERGY BETWEEN GRID SLEWS

def input_energy_points(bench, written, cell_name, spec):
    count = int(spec["points_per_arc"])
    toggles = input_bench.enumerate_toggles(bench.cell)
    keys = {(toggle.pin, toggle.when) for toggle in toggles}
    if keys != set(written.input_power):
        names = ", ".join(input_group(*key) for key in sorted(keys ^ set(written.input_power)))
        raise MeasurementError(f"{cell_name}: the input-pin internal_power groups of {written.path} and the cell's "
                               f"steady states differ in {names}")
    if not toggles:
        return []

    # SLEWS PER INPUT-PIN TABLE
    points = {}
    for toggle in toggles:
        table = written.input_power[(toggle.pin, toggle.when)]["rise_power"]
        index_1 = [value * written.time_s for value in table.index_1]
        drawn = draw_slews(index_1, count, cell_name, input_group(toggle.pin, toggle.when))
        points[toggle.index] = [("draw", slew) for slew in drawn] + [("centre", slew) for slew in slew_centres(index_1)]

    # DIRECT RUNS
    # Both edges come from one run, at the smallest load of the cell's grid.
    # A draw that rounds to a centre shares its run, since run_toggles refuses a point asked twice.
    groups = [(toggle, list({settings.number(slew): slew for _, slew in points[toggle.index]}.values()))
              for toggle in toggles]
    results = session.run_toggles(bench, groups, written.least_load_f, "input_points")
    by_point = {key: point for key, (_, _, point) in results.items()}

    comparisons = []
    for toggle in toggles:
        tables = written.input_power[(toggle.pin, toggle.when)]
        for origin, slew in points[toggle.index]:
            point = by_point[input_bench.key(toggle, slew)]
            for edge in input_bench.EDGES:
                direct = energy.run_toggle_energy(bench.vdd, point, edge, written.leakage[toggle.final_states[edge]])
                comparisons.append(Comparison(
                    cell_name, input_group(toggle.pin, toggle.when), f"input energy {edge}", slew,
                    written.least_load_f, tables[f"{edge}_power"].at(slew / written.time_s) * written.energy_j,
                    direct, allowed(direct, spec["energy_pct"], spec["energy_fj"] * 1e-15), origin))
    return comparisons


# LEAKAGE AGAINST A SECOND RUN

def leakage_second_run(root, cell_name, library, corner_name, liberty_root, run_folder):
    """Every state again at one decade below the lowest gmin of the characteriser's ladder."""
    gmin = leakage_bench.GMIN_LADDER[-1] / 10.0
    with run_folders.claim(run_folder):
        bench, _ = session.prepare(root, cell_name, library, corner_name, run_folder)
        written = read_written(Path(liberty_root) / corner_name / library / f"{cell_name}.lib", cell_name)
        comparisons = []
        for when, value in written.leakage.items():
            direct = single_leakage(bench, when, gmin)
            comparisons.append(Comparison(cell_name, when, "leakage", 0.0, 0.0, value, direct,
                                          abs(direct) * SECOND_RUN_LEAKAGE_PCT / 100.0))
        return comparisons


def single_leakage(bench, when, gmin):
    steps = session.run_leakage(bench, gmins=[gmin], state=when, name=f"leakage_gmin_{settings.number(gmin)}")
    return steps[when][0][1]


# INTERNAL ENERGY AT THE LARGEST LOAD BY HAND

def energy_by_hand(written, vdd):
    """At the largest load the supply gives about C_load x VDD^2 on a rising output and little on a
    falling one, so each edge's internal energy is a small share of it. A load term of twice its size,
    none, or one on the wrong edge puts a whole C_load x VDD^2 into one edge."""
    comparisons = []
    for (output, related, when), tables in written.power.items():
        for name in ("rise_power", "fall_power"):
            table = tables[name]
            load = table.index_2[-1] * written.capacitance_f
            hand = load * vdd * vdd
            for row, slew in enumerate(table.index_1):
                value = table.values[row][-1] * written.energy_j
                comparisons.append(Comparison(written.path.stem, power_group(output, related, when), name,
                                              slew * written.time_s, load, value, 0.0, HAND_ENERGY_SHARE * hand))
    return comparisons
