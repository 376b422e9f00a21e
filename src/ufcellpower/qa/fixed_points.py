from dataclasses import dataclass, field
from pathlib import Path

from ..bench import arcs as arc_bench
from ..bench import run_folder as run_folders
from ..bench import session, settings
from ..bench.fixed_points import TIME_TABLES, UNITS, FixedPoint, arcs_of, path_of, read
from ..bounds import allowed, read_spec
from ..errors import MeasurementError
from ..liberty.reader import read_written
from . import proofs as qa


# BOUND AND PICKER

def limit(point, direct, spec):
    if point.is_time:
        return allowed(direct, spec["time_pct"], spec["time_ps"] * 1e-12)
    return allowed(direct, spec["energy_pct"], spec["energy_fj"] * 1e-15)


def slowest(values):
    """The writer's pick over side states of one sense: the slowest delay and the largest transition."""
    values = list(values)
    if not values:
        raise MeasurementError("no side state to pick from")
    return max(values)


# MEASUREMENT

@dataclass
class FixedComparison(qa.Comparison):
    point: FixedPoint = field(kw_only=True)


def check(root, cell_name, library, corner_name, liberty_root, run_folder):
    spec = read_spec(root)["grid_refinement"]
    with run_folders.claim(run_folder):
        bench, _ = session.prepare(root, cell_name, library, corner_name, run_folder)
        points = read(path_of(root, corner_name, library, cell_name), bench.cell)
        written = read_written(Path(liberty_root) / corner_name / library / f"{cell_name}.lib", cell_name)
        arcs = arc_bench.enumerate_arcs(bench.cell)

        # DIRECT RUNS
        # Delay and transition of one point share their runs, and run_groups refuses a point asked twice.
        runs = {}
        for point in points:
            for arc in arcs_of(point, arcs):
                key = (arc.index, settings.number(point.slew_s), settings.number(point.load_f))
                runs.setdefault(key, (arc, [point.slew_s], [point.load_f]))
        results = session.run_groups(bench, list(runs.values()), written.max_capacitance_f, "fixed_points")

        comparisons = []
        for point in points:
            measured = [(arc, results[(arc.index, settings.number(point.slew_s), settings.number(point.load_f))][3])
                        for arc in arcs_of(point, arcs)]
            slew, load = point.slew_s / written.time_s, point.load_f / written.capacitance_f
            if point.is_time:
                tables = written.timing.get((point.output, point.related_pin, point.timing_sense))
                if tables is None:
                    raise MeasurementError(f"{written.path} has no timing of {point.group}")
                table = tables[point.table].at(slew, load) * written.time_s
                direct = slowest(values[TIME_TABLES[point.table][1]] for _, values in measured)
            else:
                tables = written.power.get((point.output, point.related_pin, point.when))
                if tables is None:
                    raise MeasurementError(f"{written.path} has no internal_power of {point.group}")
                table = tables[point.table].at(slew, load) * written.energy_j
                arc, values = measured[0]
                direct = qa.direct_energy(bench, written, arc, point.load_f, values)
            comparisons.append(FixedComparison(cell_name, point.group, point.table, point.slew_s, point.load_f, table,
                                               direct, limit(point, direct, spec), "fixed", point=point))
        return comparisons


# REPORT LINES

def describe(comparison):
    point = comparison.point
    scale = UNITS[point.unit]
    percent = "-" if comparison.direct == 0 else f"{100.0 * comparison.error / abs(comparison.direct):+.2f}%"
    verdict = "inside" if comparison.passed else "PAST"
    return (f"line {point.line} {point.table} {point.group} at slew {point.slew_s * 1e12:.4g} ps, "
            f"load {point.load_f * 1e15:.4g} fF: table {comparison.table / scale:.5g} {point.unit}, "
            f"direct {comparison.direct / scale:.5g} {point.unit}, recorded {point.direct / scale:.5g} {point.unit}, "
            f"error {percent}, {comparison.share:.2f} of the bound, {verdict}")


def summary(comparisons):
    worst = qa.worst(comparisons)
    past = sum(not comparison.passed for comparison in comparisons)
    return (f"worst: line {worst.point.line} {worst.point.table} at slew {worst.slew_s * 1e12:.4g} ps, "
            f"load {worst.load_f * 1e15:.4g} fF, {worst.share:.2f} of the bound; "
            f"{past} of {len(comparisons)} points past the bound")
