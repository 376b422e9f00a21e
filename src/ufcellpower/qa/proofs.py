import math
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import header as headers
from ..bench import arcs as arc_bench
from ..bench import input_power as input_bench
from ..bench import leakage as leakage_bench
from ..bench import run_folder as run_folders
from ..bench import session, settings
from ..bounds import allowed, read_spec
from ..errors import MeasurementError
from ..liberty import energy
from ..liberty.reader import read_written
from ..logic import input_group, power_group

SEED = 20261219
OFF_INDEX_SHARE = 0.01
SECOND_RUN_LEAKAGE_PCT = 5.0
HAND_ENERGY_SHARE = 0.10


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


# EVERY PER-CELL PROOF OF ONE WRITTEN FILE

# Named as the tests of tests/proof/test_library.py that run them
PER_CELL = ("energy_points", "edge_points", "leakage_against_lower_gmin", "internal_energy_at_largest_load_by_hand")


def per_cell(root, cell_name, library, corner_name, liberty_root, run_folder):
    """The comparisons of each per-cell proof, each simulated one in a run folder of its own."""
    folder = Path(run_folder)
    path = Path(liberty_root) / corner_name / library / f"{cell_name}.lib"
    vdd = headers.load_target(root, cell_name, library, corner_name).vdd
    found = {}
    for name, proof in (("energy_points", energy_points), ("edge_points", edge_points),
                        ("leakage_against_lower_gmin", leakage_second_run)):
        found[name] = proof(root, cell_name, library, corner_name, liberty_root, folder / name)
    found["internal_energy_at_largest_load_by_hand"] = energy_by_hand(read_written(path, cell_name), vdd)
    return found
