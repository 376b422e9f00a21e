import csv
import io
import json
import statistics
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import kit as kits
from ..bench import arcs as arc_bench
from ..bench import run_folder as run_folders
from ..bench import session, settings
from ..bench.settings import RAMP_SHARE
from ..bounds import read_spec
from ..device import trajectory
from ..errors import InputError, MeasurementError
from ..inputs import load_corners
from ..liberty import energy
from . import closed_form, solver, study
from .study_set import KIT, PARAMETERS, inverter_of, study_rows

REPORT = Path("reports/short_circuit_ngspice.md")
TABLE = Path("reports/short_circuit_ngspice.csv")
GENERATOR = "make short-circuit-ngspice"
RUN_ROOT = Path("build/run/short-circuit-ngspice")
EDGES = ("rise", "fall")
TABLE_COLUMNS = ("flavour", "corner", "input_edge", "tau_s", "load_f", "ngspice_j", "closed_form_j", "solver_j",
                 "judged")


@dataclass(frozen=True)
class Bounds:
    median_aim_pct: float
    floor_j: float
    worst_pct: float
    judged_share: float
    taus_s: tuple


@dataclass(frozen=True)
class Point:
    flavour: str
    corner: str
    input_edge: str
    tau_s: float
    load_f: float
    ngspice_j: float | None
    closed_form_j: float
    solver_j: float
    # Why ngspice gave no figure, where it gave none
    refused: str = ""

    @property
    def measured(self):
        return self.ngspice_j is not None

    def error(self, model):
        return getattr(self, f"{model}_j") / self.ngspice_j - 1


def read_bounds(root):
    spec = read_spec(root)
    path = Path(root) / "spec" / "accuracy.toml"
    try:
        section = spec["closed_form_ngspice"]
        median_aim_pct, floor_j = float(section["median_aim_pct"]), float(section["floor_fj"]) * 1e-15
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(path, None, f"[closed_form_ngspice] needs median_aim_pct and floor_fj: {error!r}") from None
    sweep = study.read_sweep(root)
    return Bounds(median_aim_pct, floor_j, sweep.worst_pct, sweep.judged_share, sweep.taus_s)


# ONE FLAVOUR AT ONE CORNER

def ngspice_energies(root, flavour, corner, taus_s, loads_f, folder):
    """Short-circuit energy of the unit inverter from the arcs bench, the written definition, at input ramps
    of tau from rail to rail, and the loads whose session the bench's rules refused, with the reason.

    Each load runs in a session of its own, so that a point that the window or step rule refuses costs its
    load's sweep and not the flavour's."""
    cell = trajectory.unit_cell(flavour)
    library = trajectory.library_of(root, cell)
    slews = [tau * RAMP_SHARE for tau in taus_s]
    found, refused = {}, {}
    for position, load in enumerate(loads_f):
        with run_folders.claim(Path(folder) / f"load_{position}") as place:
            bench, _ = session.prepare(root, cell, library, corner, place)
            arcs = arc_bench.enumerate_arcs(bench.cell)
            if sorted(arc.input_edge for arc in arcs) != sorted(EDGES):
                raise MeasurementError(f"{cell} has arcs of input edges {[arc.input_edge for arc in arcs]}, "
                                       "not one rise and one fall")
            try:
                results = session.run_groups(bench, [(arc, slews, [load]) for arc in arcs], load,
                                             "short_circuit_ngspice")
            except MeasurementError as error:
                refused[load] = str(error)
                continue
        for arc in arcs:
            for tau, slew in zip(taus_s, slews):
                key = (arc.index, settings.number(slew), settings.number(load))
                if key not in results:
                    raise MeasurementError(f"{cell} at {corner}: no run of input {arc.input_edge} at ramp {tau!r} s, "
                                           f"load {load!r} F")
                found[arc.input_edge, tau, load] = energy.short_circuit_energy(bench.vdd, results[key][3]["qshort"])
    return found, refused


def measure(root, flavour, corner, bounds, run_root=RUN_ROOT):
    root = Path(root)
    rows = study_rows(root)
    loads = trajectory.study_loads(root, flavour)
    measured, refused = ngspice_energies(root, flavour, corner, bounds.taus_s, loads, root / run_root / corner / flavour)
    points = []
    for load in loads:
        inverter = inverter_of(rows, flavour, corner, load)
        for edge in EDGES:
            for tau in bounds.taus_s:
                points.append(Point(flavour, corner, edge, tau, load, measured.get((edge, tau, load)),
                                    closed_form.energy(inverter, tau, edge).energy_j,
                                    solver.energy(inverter, tau, edge).energy_j, refused.get(load, "")))
    return points


def write_points(path, points):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps([asdict(point) for point in points], indent=1) + "\n")
    return path


def read_points(path):
    path = Path(path)
    try:
        found = json.loads(path.read_text())
        return [Point(**item) for item in found]
    except OSError as error:
        raise InputError(path, None, f"cannot read the comparison: {error.strerror}") from None
    except (ValueError, TypeError) as error:
        raise InputError(path, None, f"garbled comparison: {error}") from None


# JUDGING

@dataclass(frozen=True)
class Spread:
    judged: int
    median_pct: float
    worst: Point
    worst_pct: float


def spread(points, model, floor_j):
    """Median of the error magnitudes and the worst error with its sign, over points where ngspice gives at
    least the floor. None where no point reaches it."""
    judged = [point for point in points if point.measured and point.ngspice_j >= floor_j]
    if not judged:
        return None
    worst = max(judged, key=lambda point: abs(point.error(model)))
    median = statistics.median(abs(point.error(model)) for point in judged)
    return Spread(len(judged), 100 * median, worst, 100 * worst.error(model))


@dataclass(frozen=True)
class Slope:
    """The closed form against the solver on the same study set, as the closed form's study judges it."""
    judged: int
    judged_held: int
    zeros: int
    zeros_matched: int
    worst: Point | None
    worst_pct: float | None

    @property
    def holds(self):
        return self.judged_held == self.judged and self.zeros_matched == self.zeros


def slope(points, worst_pct, judged_share):
    judged = held = zeros = matched = 0
    worst, worst_error = None, None
    for key in sorted({(point.input_edge, point.load_f) for point in points}):
        sweep = [point for point in points if (point.input_edge, point.load_f) == key]
        peak = max(point.solver_j for point in sweep)
        for point in sweep:
            kind = study.kind_of(point.solver_j, peak, judged_share)
            if kind == study.ZERO:
                zeros += 1
                matched += point.closed_form_j == 0
            elif kind == study.JUDGED:
                error = point.closed_form_j / point.solver_j - 1
                judged += 1
                held += abs(error) * 100 <= worst_pct
                if worst_error is None or abs(error) > abs(worst_error):
                    worst, worst_error = point, error
    return Slope(judged, held, zeros, matched, worst, None if worst_error is None else 100 * worst_error)


# TABLE

def table_text(points, revision, floor_j):
    buffer = io.StringIO()
    buffer.write(f"# Generated by {GENERATOR} at commit {revision}. Do not edit.\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(TABLE_COLUMNS)
    for point in [point for point in points if point.measured]:
        writer.writerow([point.flavour, point.corner, point.input_edge, repr(point.tau_s), repr(point.load_f),
                         repr(point.ngspice_j), repr(point.closed_form_j), repr(point.solver_j),
                         "true" if point.ngspice_j >= floor_j else "false"])
    return buffer.getvalue()


# REPORT

def femtojoules(value):
    return f"{value * 1e15:.4g}"


def place(point):
    return (f"input {point.input_edge}, tau {point.tau_s * 1e9:.3g} ns, {point.load_f * 1e15:.3g} fF "
            f"(ngspice {femtojoules(point.ngspice_j)} fJ)")


def solver_place(point):
    return (f"input {point.input_edge}, tau {point.tau_s * 1e9:.3g} ns, {point.load_f * 1e15:.3g} fF "
            f"(solver {femtojoules(point.solver_j)} fJ)")


def spread_cells(found):
    if found is None:
        return "0 | |"
    return f"{found.judged} | {found.median_pct:.1f}% | {found.worst_pct:+.1f}%"


def refusals(points):
    """Each load whose ngspice session the bench's rules refused, with its count of points and the reason."""
    found = {}
    for point in points:
        if not point.measured:
            count, reason = found.get(point.load_f, (0, point.refused))
            found[point.load_f] = (count + 1, reason)
    return found


def miss_rows(groups, bounds):
    rows = []
    for (flavour, corner), points in groups.items():
        closed = spread(points, "closed_form", bounds.floor_j)
        solved = spread(points, "solver", bounds.floor_j)
        reasons = []
        if closed is None:
            reasons.append(f"no point reaches {bounds.floor_j * 1e15:g} fJ in ngspice, so nothing was judged")
        elif closed.median_pct > bounds.median_aim_pct:
            reasons.append(f"miss: closed form against ngspice, median {closed.median_pct:.1f}% over {closed.judged} "
                           f"points (aim {bounds.median_aim_pct:g}%), worst {closed.worst_pct:+.1f}% at "
                           f"{place(closed.worst)}; the solver on the same study set {solved.median_pct:.1f}%, worst "
                           f"{solved.worst_pct:+.1f}%")
        for load, (count, reason) in refusals(points).items():
            reasons.append(f"not measured: {count} points at {load * 1e15:.4g} fF, whose arcs bench session "
                           f"refused them ({reason})")
        if reasons:
            rows.append((f"ufcellpower:closed-form-ngspice:{flavour}/{corner}", "; ".join(reasons)))
    return rows


def slope_row(groups, bounds):
    found = {key: slope(points, bounds.worst_pct, bounds.judged_share) for key, points in groups.items()}
    failed = {key: item for key, item in found.items() if not item.holds}
    if not failed:
        return None
    parts = [f"{flavour} at {corner}: {item.judged - item.judged_held} of {item.judged} judged points past "
             f"{bounds.worst_pct:g}% (worst {item.worst_pct:+.1f}% at {solver_place(item.worst)}), "
             f"{item.zeros_matched} of {item.zeros} zeros matched"
             for (flavour, corner), item in failed.items()]
    return ("ufcellpower:case:closed-form-slope",
            "miss: the closed form against the solver on the flavours' study sets at their own supplies; "
            + "; ".join(parts))


def report_text(groups, supplies, bounds, command, revision):
    lines = [
        "# Short-circuit energy: closed form and solver against ngspice",
        "",
        f"Made by `{command}` at commit {revision}, from the study set in `{PARAMETERS}`.",
        "",
        "## Design",
        "",
        "We run each flavour's unit inverter in ngspice through the arcs bench, with input ramps of tau from",
        f"{bounds.taus_s[0] * 1e9:g} ns to {bounds.taus_s[-1] * 1e9:g} ns from rail to rail ({len(bounds.taus_s)} "
        "geometric points) at the study's three loads, on both input edges, at both corners. Its short-circuit",
        "energy is the written definition, VDD times the integral of the positive part of min(i_P, i_G).",
        "",
        "- The closed form and the numerical solver take the study set of the same flavour and corner, fitted on",
        "  the unit inverter's switching trajectory at the loads midway between the study's loads. It is not the",
        "  written model. Co is the load plus both drain junctions, and the Miller and Cgs capacitances are the",
        "  study set's trajectory averages.",
        "- The study's loads are the first, middle and last load of the unit inverter's written load index at",
        f"  {trajectory.LOAD_CORNER}, at both corners.",
        f"- A point is judged where ngspice gives at least {bounds.floor_j * 1e15:g} fJ. An error is (model - ngspice)"
        " / ngspice.",
        "  The median is of the magnitudes and the worst keeps its sign.",
        f"- The aim is a closed-form median within {bounds.median_aim_pct:g}%. A flavour and corner that misses it"
        " stands on",
        "  `signoff/pending` with its figures.",
        "- The closed form is also judged against the solver on the same study set, as the closed form's own",
        f"  study judges it: within {bounds.worst_pct:g}% where the solver gives at least "
        f"{bounds.judged_share * 100:g}% of its sweep's largest",
        "  energy, and exactly zero where the solver gives zero.",
        "",
        "## Against ngspice",
        "",
        "| flavour | corner | VDD V | loads fF | judged | closed form median | closed form worst | solver median | "
        "solver worst | aim |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (flavour, corner), points in groups.items():
        closed = spread(points, "closed_form", bounds.floor_j)
        solved = spread(points, "solver", bounds.floor_j)
        loads = ", ".join(f"{load * 1e15:.3g}" for load in sorted({point.load_f for point in points}))
        aim = "not judged" if closed is None else ("met" if closed.median_pct <= bounds.median_aim_pct else "missed")
        solved_cells = " | " if solved is None else f"{solved.median_pct:.1f}% | {solved.worst_pct:+.1f}%"
        lines.append(f"| {flavour} | {corner} | {supplies[flavour, corner]:g} | {loads} | {spread_cells(closed)} | "
                     f"{solved_cells} | {aim} |")
    lines += ["", "Worst points:", ""]
    for (flavour, corner), points in groups.items():
        for model, title in (("closed_form", "closed form"), ("solver", "solver")):
            found = spread(points, model, bounds.floor_j)
            if found:
                lines.append(f"- {flavour} at {corner}, {title}: {found.worst_pct:+.1f}% at {place(found.worst)}")
    refused = [(flavour, corner, load, count, reason) for (flavour, corner), points in groups.items()
               for load, (count, reason) in refusals(points).items()]
    if refused:
        lines += ["", "Points that ngspice did not give, left out of the medians and listed on `signoff/pending`:", ""]
        lines += [f"- {flavour} at {corner}, {load * 1e15:.4g} fF: {count} points, the arcs bench refused the "
                  f"session ({reason})" for flavour, corner, load, count, reason in refused]
    lines += [
        "",
        "## Closed form against the solver",
        "",
        "| flavour | corner | judged within bound | worst | zeros matched |",
        "|---|---|---|---|---|",
    ]
    for (flavour, corner), points in groups.items():
        item = slope(points, bounds.worst_pct, bounds.judged_share)
        worst = "" if item.worst is None else f"{item.worst_pct:+.2f}% at {solver_place(item.worst)}"
        lines.append(f"| {flavour} | {corner} | {item.judged_held} of {item.judged} | {worst} | "
                     f"{item.zeros_matched} of {item.zeros} |")
    lines += ["", f"Every point with its three energies is in `{TABLE}`.", ""]
    return "\n".join(lines)


# RUN

def grouped(points, kit, corners):
    order = {(flavour, corner.name): index for index, (corner, flavour)
             in enumerate((corner, flavour) for corner in corners for flavour in kit.flavours)}
    groups = {}
    for point in points:
        key = (point.flavour, point.corner)
        if key not in order:
            raise MeasurementError(f"a point of unknown flavour {point.flavour} or corner {point.corner}")
        groups.setdefault(key, []).append(point)
    return dict(sorted(groups.items(), key=lambda item: order[item[0]]))


def join(root, files, command, report=REPORT, table=TABLE):
    from ..reporting import commit
    root = Path(root)
    kit = kits.load_kit(KIT)
    corners = load_corners(root / "inputs" / "corners.toml")
    bounds = read_bounds(root)
    points = [point for path in files for point in read_points(path)]
    seen = set()
    for point in points:
        key = (point.flavour, point.corner, point.input_edge, point.tau_s, point.load_f)
        if key in seen:
            raise MeasurementError(f"the point {key} is given twice")
        seen.add(key)
    groups = grouped(points, kit, corners)
    rows = study_rows(root, kit, corners)
    supplies = {(row.flavour, row.corner): row.vdd for row in rows}
    revision = commit(root)
    (root / table).write_text(table_text(points, revision, bounds.floor_j))
    (root / report).write_text(report_text(groups, supplies, bounds, command, revision))
    misses = miss_rows(groups, bounds)
    found = slope_row(groups, bounds)
    return misses + ([found] if found else [])
