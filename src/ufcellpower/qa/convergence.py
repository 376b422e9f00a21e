import json
import math
import os
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import header as headers
from ..bench import arcs as arc_bench
from ..bench import leakage as leakage_bench
from ..bench import max_capacitance as max_capacitance_bench
from ..bench import run_folder as run_folders
from ..bench import rules, session, settings, truth
from ..bench.refinement import midpoint
from ..bounds import allowed
from ..errors import InputError, MeasurementError
from ..liberty import energy
from ..reporting import commit

METHOD = "gear"
COARSEST_STEP_S = 16e-12
COARSEST_STEP_PER_RAMP = 1.0 / 4.0
COARSEST_RELTOL = 2e-3
CANDIDATES = 5
REFERENCE_STEP_DIVISOR = 16
REFERENCE_RELTOL_DIVISOR = 25
FIGURES = ("delay", "transition", "energy", "short_circuit")
ENERGY_FIGURES = ("energy", "short_circuit")
FIGURE_NAMES = {"delay": "delay", "transition": "transition", "energy": "internal energy",
                "short_circuit": "short-circuit energy"}
CORNER_POINT, SMALL_LOAD, CENTRE = "corner", "small load", "centre"
KINDS = (CORNER_POINT, SMALL_LOAD, CENTRE)
RUN_ROOT = Path("build/run/convergence")
OUT = Path("build/convergence")
REPORT = Path("reports/convergence.md")
TRANSIENT = Path("inputs/transient.toml")
GENERATOR = "make convergence"


@dataclass(frozen=True)
class Bounds:
    time_pct: float
    time_s: float
    energy_pct: float
    energy_j: float


def read_bounds(path):
    try:
        data = tomllib.loads(Path(path).read_text())
        unseen = data["unseen_points"]
        share = float(data["convergence"]["share_of_bound"])
        return Bounds(
            time_pct=float(unseen["time_pct"]) * share,
            time_s=float(unseen["time_ps"]) * 1e-12 * share,
            energy_pct=float(unseen["energy_pct"]) * share,
            energy_j=float(unseen["energy_fj"]) * 1e-15 * share,
        )
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise InputError(path, None, f"cannot read the convergence bounds: {error!r}") from error


def limit_of(figure, reference_value, bounds):
    if figure in ENERGY_FIGURES:
        return allowed(reference_value, bounds.energy_pct, bounds.energy_j)
    return allowed(reference_value, bounds.time_pct, bounds.time_s)


# SETTINGS

def candidates():
    """From the coarsest down, each halving the maximum step, its share of the ramp and reltol."""
    return [settings.Transient(COARSEST_STEP_S / 2 ** level, COARSEST_STEP_PER_RAMP / 2 ** level,
                               COARSEST_RELTOL / 2 ** level, METHOD)
            for level in range(CANDIDATES)]


def reference(finest):
    return settings.Transient(finest.step / REFERENCE_STEP_DIVISOR,
                              finest.step_per_ramp / REFERENCE_STEP_DIVISOR,
                              finest.reltol / REFERENCE_RELTOL_DIVISOR, finest.method)


def same_setting(first, second):
    return ((first.step, first.step_per_ramp, first.reltol, first.method)
            == (second.step, second.step_per_ramp, second.reltol, second.method))


# STUDY POINTS

def study_points(slews, loads):
    """(kind, slew, load) of the four grid corners, every slew at the two smallest loads and the centres of
    the grid cells between those loads, each point once. A corner at a small load is named a corner."""
    if len(slews) < 2 or len(loads) < 2:
        raise MeasurementError(f"a grid of {len(slews)} slews and {len(loads)} loads has no cells")
    slews, loads = sorted(slews), sorted(loads)
    corners = [(CORNER_POINT, slew, load) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])]
    small = [(SMALL_LOAD, slew, load) for load in loads[:2] for slew in slews]
    centre_load = midpoint(loads[0], loads[1])
    centres = [(CENTRE, midpoint(low, high), centre_load) for low, high in zip(slews, slews[1:])]
    points = {}
    for kind, slew, load in corners + small + centres:
        points.setdefault((settings.number(slew), settings.number(load)), (kind, slew, load))
    return list(points.values())


def point_groups(arcs, points):
    """Groups for session.run_groups, one per arc and load, so that no pair of slew and load is asked twice."""
    by_load = {}
    for _, slew, load in points:
        by_load.setdefault(load, []).append(slew)
    return [(arc, slews, [load]) for arc in arcs for load, slews in by_load.items()]


def key(arc_index, slew, load):
    return (arc_index, settings.number(slew), settings.number(load))


# RUNS

@dataclass
class Run:
    setting: settings.Transient
    results: dict


@dataclass
class CellStudy:
    cell: str
    library: str
    corner: str
    vdd: float
    slews: list
    loads: list
    max_capacitance: float
    points: list
    arcs: dict
    candidates: list
    reference: Run
    command: str = ""
    revision: str = None
    seconds: float = 0.0
    path: Path = None

    def kind_of(self, slew_text, load_text):
        for kind, slew, load in self.points:
            if (settings.number(slew), settings.number(load)) == (slew_text, load_text):
                return kind
        raise KeyError((slew_text, load_text))


def figures_of(vdd, arc, load, point, leakage_w):
    return dict(
        delay=point["delay"], transition=point["transition"],
        energy=energy.run_energy(vdd, point, leakage_w[arc.final_state], load, arc.output_edge, settings.DELAY_START),
        short_circuit=energy.short_circuit_energy(vdd, point["qshort"]),
        step=point["maxstep"], reruns=int(point["reruns"]),
    )


def measure(bench, arcs, points, max_capacitance, leakage_w, name):
    results = session.run_groups(bench, point_groups(arcs, points), max_capacitance, name)
    out = {}
    for arc in arcs:
        for _, slew, load in points:
            found = results.get(key(arc.index, slew, load))
            if found is None:
                raise MeasurementError(f"{bench.cell.name}: run {name} has no point of arc {arc.index} at "
                                       f"slew {slew:.4g} s, load {load:.4g} F")
            out[key(arc.index, slew, load)] = figures_of(bench.vdd, arc, load, found[3], leakage_w)
    return out


def own_grid(bench, slews):
    """The base load grid and max_capacitance of an own cell, from the max_capacitance bench."""
    benches = (truth, max_capacitance_bench)
    plan = session.Plan(slews=list(slews), own=True)
    found = session.run_session(bench, benches, plan, "grid")
    session.read_benches(bench, benches, plan, found)
    return list(plan.loads), plan.max_capacitance


def arc_record(arc):
    return dict(output=arc.output, related=arc.related, when=arc.when, input_edge=arc.input_edge,
                output_edge=arc.output_edge)


def study_cell(root, cell, library, corner, run_folder):
    bench, header = session.prepare(root, cell, library, corner, run_folder, transient=candidates()[0])
    slews = list(header.slews_s(cell))
    if headers.is_own(cell):
        # The finest candidate sizes the own grid, as no setting is chosen yet
        bench.transient = candidates()[-1]
        loads, max_capacitance = own_grid(bench, slews)
    else:
        loads, max_capacitance = list(header.loads_f(cell)), header.max_capacitance_f(cell)
    points = study_points(slews, loads)
    arcs = arc_bench.enumerate_arcs(bench.cell)
    rows = leakage_bench.converged_rows(bench, session.run_leakage(bench))
    leakage_w = {row["when"]: row["power_w"] for row in rows}
    runs = []
    for level, setting in enumerate(candidates()):
        bench.transient = setting
        runs.append(Run(setting, measure(bench, arcs, points, max_capacitance, leakage_w, f"candidate{level + 1}")))
    bench.transient = reference(runs[-1].setting)
    exact = Run(bench.transient, measure(bench, arcs, points, max_capacitance, leakage_w, "reference"))
    return CellStudy(cell, library, corner, bench.vdd, slews, loads, max_capacitance, points,
                     {arc.index: arc_record(arc) for arc in arcs}, runs, exact)


# CELL FILE

def setting_record(setting):
    return dict(step_s=setting.step, step_per_ramp=setting.step_per_ramp, reltol=setting.reltol,
                method=setting.method)


def run_record(run):
    results = []
    for (arc_index, slew, load), values in sorted(run.results.items()):
        results.append(dict(arc=arc_index, slew_s=float(slew), load_f=float(load), **values))
    return dict(setting=setting_record(run.setting), results=results)


def cell_record(study):
    return dict(
        cell=study.cell, library=study.library, corner=study.corner, command=study.command,
        commit=study.revision, seconds=study.seconds, vdd=study.vdd, slews_s=study.slews, loads_f=study.loads,
        max_capacitance_f=study.max_capacitance,
        points=[dict(kind=kind, slew_s=slew, load_f=load) for kind, slew, load in study.points],
        arcs=[dict(index=index, **arc) for index, arc in sorted(study.arcs.items())],
        candidates=[run_record(run) for run in study.candidates],
        reference=run_record(study.reference),
    )


def cell_path(out, corner, cell):
    return Path(out) / corner / f"{cell}.json"


def write_cell(path, study):
    # Written beside and then renamed, so that an interrupted run leaves no part of a file
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(cell_record(study), indent=1) + "\n")
    os.replace(partial, path)


def number_in(table, name, path, where):
    value = table.get(name) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(path, None, f"incomplete cell study: {where} has no number {name}")
    return float(value)


def text_in(table, name, path, where):
    value = table.get(name) if isinstance(table, dict) else None
    if not isinstance(value, str):
        raise InputError(path, None, f"incomplete cell study: {where} has no text {name}")
    return value


def list_in(table, name, path, where):
    value = table.get(name) if isinstance(table, dict) else None
    if not isinstance(value, list) or not value:
        raise InputError(path, None, f"incomplete cell study: {where} has no list {name}")
    return value


def read_setting(table, path, where):
    if not isinstance(table, dict):
        raise InputError(path, None, f"incomplete cell study: {where} has no setting")
    return settings.Transient(number_in(table, "step_s", path, where), number_in(table, "step_per_ramp", path, where),
                              number_in(table, "reltol", path, where), text_in(table, "method", path, where))


def read_run(table, expected, path, where):
    if not isinstance(table, dict):
        raise InputError(path, None, f"incomplete cell study: {where} is missing")
    setting = read_setting(table.get("setting"), path, where)
    results = {}
    for row in list_in(table, "results", path, where):
        found = (int(number_in(row, "arc", path, where)), number_in(row, "slew_s", path, where),
                 number_in(row, "load_f", path, where))
        point = key(*found)
        if point in results:
            raise InputError(path, None, f"incomplete cell study: {where} gives arc {found[0]} at slew "
                             f"{point[1]} s, load {point[2]} F twice")
        values = {figure: number_in(row, figure, path, f"{where} at {point}") for figure in FIGURES}
        values["step"] = number_in(row, "step", path, f"{where} at {point}")
        values["reruns"] = number_in(row, "reruns", path, f"{where} at {point}")
        if not values["step"] > 0 or values["reruns"] not in range(rules.STEP_RERUNS + 1):
            raise InputError(path, None, f"{where} at {point}: step {values['step']:g} s and {values['reruns']:g} "
                             f"reruns, outside a positive step and 0 to {rules.STEP_RERUNS} reruns")
        values["reruns"] = int(values["reruns"])
        results[point] = values
    if set(results) != expected:
        missing = sorted(expected - set(results))
        extra = sorted(set(results) - expected)
        raise InputError(path, None, f"incomplete cell study: {where} lacks points {missing[:3]} "
                         f"and has points {extra[:3]} off the study")
    return Run(setting, results)


def read_cell(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(path, None, "missing cell study; run `make convergence`")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(path, None, f"garbled cell study: {error}") from error
    if not isinstance(data, dict):
        raise InputError(path, None, "garbled cell study: not a table")
    points = []
    for row in list_in(data, "points", path, "the file"):
        kind = text_in(row, "kind", path, "a point")
        if kind not in KINDS:
            raise InputError(path, None, f"incomplete cell study: a point of kind {kind!r}")
        points.append((kind, number_in(row, "slew_s", path, "a point"), number_in(row, "load_f", path, "a point")))
    arcs = {}
    for row in list_in(data, "arcs", path, "the file"):
        arcs[int(number_in(row, "index", path, "an arc"))] = {
            name: text_in(row, name, path, "an arc") for name in ("output", "related", "when", "input_edge", "output_edge")}
    expected = {key(arc, slew, load) for arc in arcs for _, slew, load in points}
    runs = [read_run(table, expected, path, f"candidate {level + 1}")
            for level, table in enumerate(list_in(data, "candidates", path, "the file"))]
    exact = read_run(data.get("reference"), expected, path, "the reference")
    revision = data.get("commit")
    if revision is not None and not isinstance(revision, str):
        raise InputError(path, None, "garbled cell study: commit is not text")
    return CellStudy(
        cell=text_in(data, "cell", path, "the file"), library=text_in(data, "library", path, "the file"),
        corner=text_in(data, "corner", path, "the file"), vdd=number_in(data, "vdd", path, "the file"),
        slews=[float(value) for value in list_in(data, "slews_s", path, "the file")],
        loads=[float(value) for value in list_in(data, "loads_f", path, "the file")],
        max_capacitance=number_in(data, "max_capacitance_f", path, "the file"),
        points=points, arcs=arcs, candidates=runs, reference=exact,
        command=text_in(data, "command", path, "the file"), revision=revision,
        seconds=number_in(data, "seconds", path, "the file"), path=path)


def read_cells(paths):
    studies = [read_cell(path) for path in paths]
    if not studies:
        raise InputError(OUT, None, "no cell study to join")
    first = studies[0]
    seen = {}
    for study in studies:
        name = (study.cell, study.corner)
        if name in seen:
            raise InputError(study.path, None, f"{study.cell} at {study.corner} is also given in {seen[name]}")
        seen[name] = study.path
        runs, first_runs = study.candidates + [study.reference], first.candidates + [first.reference]
        if len(runs) != len(first_runs) or not all(same_setting(a.setting, b.setting) for a, b in zip(runs, first_runs)):
            raise InputError(study.path, None, f"the candidate settings differ from those of {first.path}")
    return studies


# RULE

def against_reference(candidate, reference_figures, bounds, cell=""):
    """Per point and figure, the candidate's error against the reference run and whether it lies inside
    the share of the bound. The relative part is taken of the reference value."""
    if set(candidate) != set(reference_figures):
        raise MeasurementError(
            f"convergence: the runs differ in points {sorted(set(candidate) ^ set(reference_figures))[:3]}")
    rows = []
    for point in sorted(candidate):
        for figure in FIGURES:
            value, exact = candidate[point][figure], reference_figures[point][figure]
            limit = limit_of(figure, exact, bounds)
            rows.append(dict(cell=cell, point=point, figure=figure, candidate=value, reference=exact,
                             error=value - exact, limit=limit, share=abs(value - exact) / limit,
                             inside=abs(value - exact) < limit))
    return rows


def within(rows):
    if not rows:
        raise MeasurementError("convergence: no figures to compare")
    return all(row["inside"] for row in rows)


def worst(rows):
    if not rows:
        raise MeasurementError("convergence: no figures to compare")
    return max(rows, key=lambda row: row["share"])


def verdicts_of(studies, bounds):
    """Per candidate, from the coarsest down, its setting and its rows over every cell."""
    if not studies:
        raise MeasurementError("convergence: no cell was studied")
    count = len(studies[0].candidates)
    if count == 0:
        raise MeasurementError("convergence: no candidate setting was run")
    verdicts = []
    for level in range(count):
        rows = []
        for study in studies:
            rows += against_reference(study.candidates[level].results, study.reference.results, bounds, study.cell)
        verdicts.append((studies[0].candidates[level].setting, rows))
    return verdicts


def choose(verdicts):
    """The coarsest setting inside the share of the bound at every point of every cell, whatever its
    neighbours do, or None."""
    for setting, rows in verdicts:
        if within(rows):
            return setting
    return None


# REPORT

def shown(figure, value):
    return f"{value * 1e15:.4g} fJ" if figure in ENERGY_FIGURES else f"{value * 1e12:.4g} ps"


def picoseconds(value):
    return f"{value * 1e12:.4g} ps"


def femtofarads(value):
    return f"{value * 1e15:.4g} fF"


def setting_cells(setting):
    return f"{picoseconds(setting.step)} | {setting.step_per_ramp:g} | {setting.reltol:g}"


def arc_name(arc):
    return f"{arc['related']} {arc['input_edge']} to {arc['output']} {arc['output_edge']}"


def point_name(study, point):
    arc_index, slew, load = point
    return (f"{study.cell}, {arc_name(study.arcs[arc_index])}, {study.kind_of(slew, load)} at slew "
            f"{picoseconds(float(slew))}, load {femtofarads(float(load))}")


def run_lines(studies, command, revision):
    named = f"at commit {revision}" if revision else "outside a git checkout"
    lines = [f"Joined by `{command}` {named} from one run per cell, each in its own run folder.", "",
             "| cell | library | corner | command | commit | seconds |", "|---|---|---|---|---|---|"]
    for study in studies:
        lines.append(f"| {study.cell} | {study.library} | {study.corner} | `{study.command}` | "
                     f"{study.revision or 'outside a git checkout'} | {study.seconds:.0f} |")
    return lines


def point_lines(studies):
    lines = ["| cell | arcs | slews | loads | two smallest loads | corners | small-load points | centres |",
             "|---|---|---|---|---|---|---|---|"]
    for study in studies:
        counts = {kind: sum(1 for point in study.points if point[0] == kind) for kind in KINDS}
        loads = sorted(study.loads)
        lines.append(
            f"| {study.cell} | {', '.join(arc_name(arc) for _, arc in sorted(study.arcs.items()))} | "
            f"{len(study.slews)} from {picoseconds(min(study.slews))} to {picoseconds(max(study.slews))} | "
            f"{len(loads)} from {femtofarads(loads[0])} to {femtofarads(loads[-1])} | "
            f"{femtofarads(loads[0])} and {femtofarads(loads[1])} | "
            f"{counts[CORNER_POINT]} | {counts[SMALL_LOAD]} | {counts[CENTRE]} |")
    return lines


def step_summary(run):
    steps = [values["step"] for values in run.results.values()]
    reruns = [values["reruns"] for values in run.results.values()]
    return (f"{picoseconds(min(steps))} to {picoseconds(max(steps))}, "
            f"{sum(1 for count in reruns if count == 1)} once, {sum(1 for count in reruns if count == 2)} twice")


def report(studies, verdicts, chosen, bounds, command, revision):
    exact = studies[0].reference.setting
    lines = [
        f"Generated by `{GENERATOR}`. Do not edit this file, run the target again.",
        "",
        "# Convergence study of the transient settings",
        "",
        *run_lines(studies, command, revision),
        "",
        "We run every arc of each cell at the study points for five candidate settings, each halving the",
        "maximum step, its share and reltol of the one before. Each candidate is compared with a reference",
        f"run whose step and share are {REFERENCE_STEP_DIVISOR} times and whose reltol is "
        f"{REFERENCE_RELTOL_DIVISOR} times smaller than the finest candidate's.",
        "",
        "- The maximum step at a point is the smallest of the step, the share of the ramp (slew / 0.6) and",
        "  the same share of the output edge (its 20% to 80% transition / 0.6). The deck reruns a point",
        "  whose output edge asks for a finer step, at most twice, as the characteriser does.",
        "- We judge delay, transition, internal energy and short-circuit energy (VDD x the short-circuit",
        f"  charge of the edge). Time is inside within {bounds.time_pct:g}% or {bounds.time_s * 1e12:g} ps of the "
        f"reference, energy within {bounds.energy_pct:g}% or {bounds.energy_j * 1e15:g} fJ,",
        "  the larger applying, which is a quarter of the unseen-point bounds.",
        "- The chosen setting is the coarsest candidate inside at every point of every cell. A candidate is",
        "  not judged by its own halving, because at the fastest slew the moves need not shrink.",
        "",
        "## Chosen setting",
        "",
    ]
    if chosen is None:
        lines += ["No candidate lies inside at every point, so `inputs/transient.toml` was left as it was.", ""]
    else:
        lines += ["| method | maximum step | share of the ramp and of the output edge | reltol |",
                  "|---|---|---|---|", f"| {chosen.method} | {setting_cells(chosen)} |", ""]
    lines += [
        "## Study points",
        "",
        "The four corners of the base grid, every slew at its two smallest loads and the centres of the grid",
        "cells between those two loads (the arithmetic midpoint of both intervals), on every arc. hd cells",
        "take the kit's slew and load index. ufc_ cells take the kit's slews and the load grid of their",
        "max_capacitance bench, run with the finest candidate.",
        "",
        *point_lines(studies),
        "",
        "## Candidates against the reference",
        "",
        "The worst error of each figure over the cell's study points, as a share of its allowed error.",
        "",
        "| run | maximum step | share | reltol | cell | delay | transition | internal energy | short-circuit energy | inside |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for level, (setting, rows) in enumerate(verdicts):
        for study in studies:
            own = [row for row in rows if row["cell"] == study.cell]
            shares = [worst([row for row in own if row["figure"] == figure])["share"] for figure in FIGURES]
            lines.append(f"| candidate {level + 1} | {setting_cells(setting)} | {study.cell} | "
                         + " | ".join(f"{share:.2f}" for share in shares)
                         + f" | {'yes' if within(own) else 'no'} |")
    lines += [
        "",
        "## Worst points",
        "",
        "Per candidate and figure, the point of greatest share over every cell.",
        "",
        "| run | figure | point | candidate | reference | share |",
        "|---|---|---|---|---|---|",
    ]
    by_cell = {study.cell: study for study in studies}
    for level, (_, rows) in enumerate(verdicts):
        for figure in FIGURES:
            row = worst([row for row in rows if row["figure"] == figure])
            lines.append(f"| candidate {level + 1} | {FIGURE_NAMES[figure]} | {point_name(by_cell[row['cell']], row['point'])} | "
                         f"{shown(figure, row['candidate'])} | {shown(figure, row['reference'])} | {row['share']:.2f} |")
    lines += [
        "",
        "## Steps and reruns",
        "",
        "The range of the maximum step of the runs kept, and the points run again once and twice.",
        "",
        "| run | maximum step | share | reltol | " + " | ".join(study.cell for study in studies) + " |",
        "|---|---|---|---|" + "---|" * len(studies),
    ]
    for level, setting in enumerate(run.setting for run in studies[0].candidates):
        lines.append(f"| candidate {level + 1} | {setting_cells(setting)} | "
                     + " | ".join(step_summary(study.candidates[level]) for study in studies) + " |")
    lines.append(f"| reference | {setting_cells(exact)} | "
                 + " | ".join(step_summary(study.reference) for study in studies) + " |")
    return "\n".join(lines) + "\n"


def settings_text(chosen, command):
    return (
        f"# Generated by `{GENERATOR}` (`{command}` joins the cell studies); the convergence report gives the study.\n"
        "[transient]\n"
        f"step_s = {chosen.step:.6g}\n"
        f"step_per_ramp = {chosen.step_per_ramp:.6g}\n"
        f"reltol = {chosen.reltol:.6g}\n"
        f'method = "{chosen.method}"\n'
    )


# COMMANDS

def run(root, cell, library, corner, out, run_root, command):
    root = Path(root)
    path = cell_path(root / out, corner, cell)
    run_folder = root / run_root / library / corner / cell
    with run_folders.claim(run_folder):
        # The old file goes first, so that a failed run leaves none for the join
        path.unlink(missing_ok=True)
        revision = commit(root)
        started = time.monotonic()
        study = study_cell(root, cell, library, corner, run_folder)
        study.command, study.revision = command, revision
        study.seconds = time.monotonic() - started
        write_cell(path, study)
    return path, study


def join(root, paths, transient, report_path, command):
    root = Path(root)
    studies = read_cells(paths)
    bounds = read_bounds(root / "spec" / "accuracy.toml")
    verdicts = verdicts_of(studies, bounds)
    chosen = choose(verdicts)
    report_path = root / report_path
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(report(studies, verdicts, chosen, bounds, command, commit(root)))
    if chosen is not None:
        (root / transient).write_text(settings_text(chosen, command))
    return chosen, verdicts, studies


def misses(studies, verdicts):
    by_cell = {study.cell: study for study in studies}
    lines = []
    for level, (_, rows) in enumerate(verdicts):
        row = worst(rows)
        lines.append(f"candidate {level + 1}: worst {FIGURE_NAMES[row['figure']]}, {row['share']:.2f} of its allowed "
                     f"error, at {point_name(by_cell[row['cell']], row['point'])}")
    return lines
