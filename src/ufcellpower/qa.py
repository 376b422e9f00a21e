import math
import tomllib
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty

from . import characterise as ch
from . import header as headers
from . import liberty, logic, ngspice
from .errors import InputError, MeasurementError
from .convergence import allowed
from .interpolate import bilinear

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


def read_table(group, name, path):
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise InputError(path, None, f"expected one {name} table, found {len(tables)}")
    table = tables[0]
    index_1 = [float(v) for v in np.ravel(table.get_array("index_1"))]
    index_2 = [float(v) for v in np.ravel(table.get_array("index_2"))]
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


def read_written(path, cell):
    path = Path(path)
    if not path.exists():
        raise InputError(path, None, "missing library")
    try:
        library = parse_liberty(path.read_text())
    except LibertyParserError as error:
        raise InputError(path, getattr(error, "line_num", 0) + 1, f"cannot parse the library: {error}")
    try:
        time_s = unit(library["time_unit"], "s")
        load_unit = library["capacitive_load_unit"]
        capacitance_f = float(load_unit[0]) * headers.capacitance_scale(text_of(load_unit[1]))
        energy_j = unit(library["voltage_unit"], "V") * capacitance_f
        leakage_w = unit(library["leakage_power_unit"], "W")
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise InputError(path, None, f"cannot read the library's units: {error!r}") from error
    groups = library.get_groups("cell", cell)
    if len(groups) != 1:
        raise InputError(path, None, f"cell {cell} is not in the library")
    group = groups[0]
    timing, power = {}, {}
    max_capacitance = None
    for pin in group.get_groups("pin"):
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
    leakage = {text_of(state["when"]): float(state["value"]) * leakage_w for state in group.get_groups("leakage_power")}
    if not timing or not power or not leakage or max_capacitance is None:
        raise InputError(path, None, f"cell {cell} lacks timing, internal_power, leakage_power or max_capacitance")
    return WrittenCell(path, time_s, capacitance_f, energy_j, leakage_w, timing, power, leakage, max_capacitance)


# BOUNDS

def read_spec(root):
    path = Path(root) / "spec" / "accuracy.toml"
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(path, None, f"cannot read the accuracy bounds: {error}") from error


# UNSEEN POINTS

def draw_points(index_1, index_2, count, cell, group):
    """Points drawn per arc group with a fixed seed, uniform in the logarithm inside the grid's range and
    at least 1% away from every index value."""
    rng = np.random.default_rng([SEED, zlib.crc32(f"{cell}/{group}".encode())])
    points = []
    attempts = 0
    while len(points) < count:
        attempts += 1
        if attempts > 1000 * count:
            raise MeasurementError(f"{cell}: cannot draw {count} points off the index")
        x = math.exp(rng.uniform(math.log(index_1[0]), math.log(index_1[-1])))
        y = math.exp(rng.uniform(math.log(index_2[0]), math.log(index_2[-1])))
        if any(abs(x - v) <= OFF_INDEX_SHARE * v for v in index_1):
            continue
        if any(abs(y - v) <= OFF_INDEX_SHARE * v for v in index_2):
            continue
        points.append((x, y))
    return points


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

    @property
    def error(self):
        return self.table - self.direct

    @property
    def passed(self):
        return abs(self.error) <= self.limit


def worst(comparisons):
    if not comparisons:
        raise MeasurementError("no comparison to judge")
    return max(comparisons, key=lambda c: (abs(c.error) / c.limit, c.figure, c.group))


LISTED_ERROR_SHARE = 0.1


def percent_error(comparison):
    if comparison.direct == 0:
        raise MeasurementError(f"{comparison.cell} {comparison.figure}: direct value is zero")
    return 100.0 * comparison.error / abs(comparison.direct)


def check_listed_error(worst_comparison, listed):
    """A listed miss must still show the error its row gives, within a tenth of it, so that the
    pending list never carries a stale figure."""
    try:
        listed_pct = float(str(listed).strip().rstrip("%"))
    except ValueError as error:
        raise MeasurementError(f"listed error {listed!r} is not a percentage") from error
    fresh = abs(percent_error(worst_comparison))
    if abs(fresh - abs(listed_pct)) > LISTED_ERROR_SHARE * abs(listed_pct):
        raise MeasurementError(
            f"{worst_comparison.cell}: the worst error is now {fresh:.2f}% ({worst_comparison.figure}), "
            f"its row lists {listed}; update reports/misses.csv and signoff/pending")
    return fresh


def unseen_points(root, cell_name, library, corner_name, liberty_root, run_folder):
    spec = read_spec(root)["unseen_points"]
    count = int(spec["points_per_arc"])
    bench, _ = ch.prepare(root, cell_name, library, corner_name, run_folder)
    written = read_written(Path(liberty_root) / corner_name / library / f"{cell_name}.lib", cell_name)
    arcs = ch.enumerate_arcs(bench.cell)
    comparisons = []
    groups = {}
    for arc in arcs:
        groups.setdefault((arc.output, arc.related, arc.sense), []).append(arc)
    runs = []
    drawn = {}
    for key, members in groups.items():
        tables = written.timing[key]
        index_1 = [v * written.time_s for v in tables["cell_rise"].index_1]
        index_2 = [v * written.capacitance_f for v in tables["cell_rise"].index_2]
        drawn[key] = draw_points(index_1, index_2, count, cell_name, "/".join(key))
        for arc in members:
            for slew, load in drawn[key]:
                runs.append((arc, [slew], [load]))
    results = ch.run_groups(bench, runs, written.max_capacitance_f, "unseen")
    by_arc = {}
    for (_, _, _), (arc, slew, load, point) in results.items():
        by_arc[(arc.index, ch.number(slew), ch.number(load))] = point

    # DELAY AND TRANSITION, SLOWEST SIDE STATE
    for key, members in groups.items():
        tables = written.timing[key]
        for slew, load in drawn[key]:
            x, y = slew / written.time_s, load / written.capacitance_f
            for edge in ("rise", "fall"):
                states = [arc for arc in members if arc.output_edge == edge]
                if not states:
                    continue
                points = [by_arc[(arc.index, ch.number(slew), ch.number(load))] for arc in states]
                for figure, name, value in (("delay", f"cell_{edge}", max(p["delay"] for p in points)),
                                            ("transition", f"{edge}_transition", max(p["transition"] for p in points))):
                    table = tables[name].at(x, y) * written.time_s
                    comparisons.append(Comparison(cell_name, "/".join(key), f"{figure} {edge}", slew, load, table, value,
                                                  allowed(value, spec["time_pct"], spec["time_ps"] * 1e-12)))

    # INTERNAL ENERGY, EVERY SIDE STATE
    for arc in arcs:
        tables = written.power[(arc.output, arc.related, arc.when)]
        name = f"{arc.output_edge}_power"
        for slew, load in drawn[(arc.output, arc.related, arc.sense)]:
            point = by_arc[(arc.index, ch.number(slew), ch.number(load))]
            supply = liberty.supply_energy(bench.vdd, point["qsupply"], written.leakage[arc.final_state], ch.DELAY_START, point["tend"])
            direct = liberty.internal_energy(supply, liberty.load_energy(bench.vdd, load, point["vstart"], point["vend"], arc.output_edge))
            table = tables[name].at(slew / written.time_s, load / written.capacitance_f) * written.energy_j
            group = f"{arc.output}/{arc.related}/{arc.when or '-'}"
            comparisons.append(Comparison(cell_name, group, f"energy {arc.output_edge}", slew, load, table, direct,
                                          allowed(direct, spec["energy_pct"], spec["energy_fj"] * 1e-15)))
    return comparisons


# LEAKAGE AGAINST A SECOND RUN

def leakage_second_run(root, cell_name, library, corner_name, liberty_root, run_folder):
    """Every state again at one decade below the lowest gmin of the characteriser's ladder."""
    gmin = ch.GMIN_LADDER[-1] / 10.0
    bench, _ = ch.prepare(root, cell_name, library, corner_name, run_folder)
    written = read_written(Path(liberty_root) / corner_name / library / f"{cell_name}.lib", cell_name)
    comparisons = []
    for when, value in written.leakage.items():
        direct = single_leakage(bench, when, gmin)
        comparisons.append(Comparison(cell_name, when, "leakage", 0.0, 0.0, value, direct,
                                      abs(direct) * SECOND_RUN_LEAKAGE_PCT / 100.0))
    return comparisons


def single_leakage(bench, when, gmin):
    vectors = [v for v, _ in logic.truth_table(bench.cell.expression(bench.cell.outputs[0]), bench.cell.inputs)]
    matches = [v for v in vectors if logic.when_text(v, bench.cell.inputs) == when]
    if len(matches) != 1:
        raise MeasurementError(f"{bench.cell.name}: no input state {when}")
    vector = matches[0]
    state = dict(index=0, when=when, levels=[(pin, bench.level(vector[pin])) for pin in bench.cell.inputs])
    session = bench.run("leakage.sp", f"leakage_gmin_{ch.number(gmin)}", states=[state],
                        gmins=[ch.number(gmin)], options="")
    return ngspice.require(session, [f"0:{ch.number(gmin)}"], ("power",), session.deck)[f"0:{ch.number(gmin)}"]["power"]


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
                comparisons.append(Comparison(written.path.stem, f"{output}/{related}/{when or '-'}", name,
                                              slew * written.time_s, load, value, 0.0, HAND_ENERGY_SHARE * hand))
    return comparisons
