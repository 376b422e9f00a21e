import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..bench import arcs as arc_bench
from ..bench import leakage as leakage_bench
from ..bench import run_folder as run_folders
from ..bench import session, settings
from ..errors import InputError, MeasurementError
from ..liberty import energy

METHOD = "gear"
COARSEST_STEP_S = 16e-12
COARSEST_STEP_PER_RAMP = 1.0 / 4.0
COARSEST_RELTOL = 2e-3
CANDIDATES = 5
REFERENCE_STEP_DIVISOR = 16
REFERENCE_RELTOL_DIVISOR = 25
FIGURES = ("delay", "transition", "energy")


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


def allowed(value, percent, absolute):
    return max(abs(value) * percent / 100.0, absolute)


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


# RULE

def against_reference(candidate, reference_figures, bounds):
    """Per point and figure, the candidate's error against the reference run and whether it lies inside
    the share of the bound. The relative part is taken of the reference value."""
    if set(candidate) != set(reference_figures):
        raise MeasurementError(
            f"convergence: the runs differ in points {sorted(set(candidate) ^ set(reference_figures))[:3]}")
    rows = []
    for key in sorted(candidate):
        for figure in FIGURES:
            value, exact = candidate[key][figure], reference_figures[key][figure]
            if figure == "energy":
                limit = allowed(exact, bounds.energy_pct, bounds.energy_j)
            else:
                limit = allowed(exact, bounds.time_pct, bounds.time_s)
            rows.append(dict(point=key, figure=figure, candidate=value, reference=exact, error=value - exact,
                             limit=limit, inside=abs(value - exact) < limit))
    return rows


def within(rows):
    if not rows:
        raise MeasurementError("convergence: no figures to compare")
    return all(row["inside"] for row in rows)


def choose(results, reference_figures, bounds):
    """Results are (setting, figures) pairs from the coarsest setting down. The coarsest setting inside the
    share of the bound at every point is chosen, whatever its neighbours do."""
    if not results:
        raise MeasurementError("convergence: no candidate setting was run")
    verdicts = [(setting, against_reference(figures, reference_figures, bounds)) for setting, figures in results]
    for setting, rows in verdicts:
        if within(rows):
            return setting, verdicts
    worst = max(verdicts[-1][1], key=lambda row: abs(row["error"]) / row["limit"])
    raise MeasurementError(
        f"convergence: no candidate lies within a quarter of the bound of the reference; the finest misses "
        f"{worst['figure']} at {point_name(worst['point'])} by {shown(worst['figure'], worst['error'])}")


# RUNS

def figures(bench, arcs, slews, loads, max_capacitance, leakage, name):
    results = session.run_arcs(bench, arcs, slews, loads, max_capacitance, name=name)
    out = {}
    for arc, slew, load, point in results.values():
        internal = energy.run_energy(bench.vdd, point, leakage[arc.final_state], load, arc.output_edge,
                                     settings.DELAY_START)
        out[(arc.output_edge, settings.number(slew), settings.number(load))] = dict(
            delay=point["delay"], transition=point["transition"], energy=internal)
    return out


def study(bench, slews, loads, max_capacitance, bounds):
    arcs = arc_bench.enumerate_arcs(bench.cell)
    rows = leakage_bench.converged_rows(bench, session.run_leakage(bench))
    leakage = {row["when"]: row["power_w"] for row in rows}
    results = []
    for level, setting in enumerate(candidates()):
        bench.transient = setting
        results.append((setting, figures(bench, arcs, slews, loads, max_capacitance, leakage, f"candidate{level}")))
    exact = reference(results[-1][0])
    bench.transient = exact
    reference_figures = figures(bench, arcs, slews, loads, max_capacitance, leakage, "reference")
    chosen, verdicts = choose(results, reference_figures, bounds)
    return chosen, exact, results, reference_figures, verdicts


# REPORT

def point_name(key):
    edge, slew, load = key
    return f"output {edge}, slew {float(slew) * 1e12:.4g} ps, load {float(load) * 1e15:.4g} fF"


def shown(figure, value):
    return f"{value * 1e15:.4g} fJ" if figure == "energy" else f"{value * 1e12:.4g} ps"


def setting_cells(setting):
    return f"{setting.step * 1e12:g} ps | {setting.step_per_ramp:g} | {setting.reltol:g}"


def report(cell, library, corner, command, chosen, exact, results, reference_figures, verdicts, bounds):
    lines = [
        "# Convergence study of the transient settings",
        "",
        f"Made by `ufcellpower {command}` on {cell} of {library} at {corner}, at the fastest and slowest slew",
        "with the smallest and largest load of the kit's grid, on both output edges.",
        "",
        "Each setting's maximum step at a point is the smaller of its step and its share of the input ramp",
        "(slew / 0.6). Every candidate is compared with a reference run whose step and share are",
        f"{REFERENCE_STEP_DIVISOR} times smaller and whose reltol is {REFERENCE_RELTOL_DIVISOR} times smaller "
        "than the finest candidate's.",
        "The chosen setting is the coarsest candidate whose delay, transition and internal energy lie within a",
        f"quarter of their bounds of the reference at every point ({bounds.time_pct:g}% or "
        f"{bounds.time_s * 1e12:g} ps for time, {bounds.energy_pct:g}% or {bounds.energy_j * 1e15:g} fJ for energy, "
        "the larger applying).",
        "",
        "## Chosen setting",
        "",
        "| method | maximum step | share of the ramp | reltol |",
        "|---|---|---|---|",
        f"| {chosen.method} | {setting_cells(chosen)} |",
        "",
        "## Candidates against the reference",
        "",
        "The worst error of each figure over the study points, as a share of its allowed error.",
        "",
        "| run | maximum step | share of the ramp | reltol | delay | transition | internal energy | inside |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for level, (setting, rows) in enumerate(verdicts):
        shares = []
        for figure in FIGURES:
            shares.append(max(abs(row["error"]) / row["limit"] for row in rows if row["figure"] == figure))
        lines.append(f"| candidate {level + 1} | {setting_cells(setting)} | " + " | ".join(f"{share:.2f}" for share in shares)
                     + f" | {'yes' if within(rows) else 'no'} |")
    lines += [
        "",
        "## Results per setting",
        "",
        "| run | maximum step | share of the ramp | reltol | point | delay | transition | internal energy |",
        "|---|---|---|---|---|---|---|---|",
    ]
    runs = [(f"candidate {level + 1}", setting, values) for level, (setting, values) in enumerate(results)]
    for name, setting, figures_by_point in runs + [("reference", exact, reference_figures)]:
        for key in sorted(figures_by_point):
            values = figures_by_point[key]
            lines.append(f"| {name} | {setting_cells(setting)} | {point_name(key)} | {shown('delay', values['delay'])} | "
                         f"{shown('transition', values['transition'])} | {shown('energy', values['energy'])} |")
    return "\n".join(lines) + "\n"


def settings_text(chosen, command):
    return (
        f"# Generated by `ufcellpower {command}`; the convergence report gives the study.\n"
        "[transient]\n"
        f"step_s = {chosen.step:.6g}\n"
        f"step_per_ramp = {chosen.step_per_ramp:.6g}\n"
        f"reltol = {chosen.reltol:.6g}\n"
        f'method = "{chosen.method}"\n'
    )


def run(root, cell, library, corner, run_folder, command):
    root = Path(root)
    with run_folders.claim(run_folder):
        bench, header = session.prepare(root, cell, library, corner, run_folder, transient=candidates()[0])
        slews = list(header.slews_s(cell))
        loads = list(header.loads_f(cell))
        max_capacitance = header.max_capacitance_f(cell)
        bounds = read_bounds(root / "spec" / "accuracy.toml")
        chosen, exact, results, reference_figures, verdicts = study(
            bench, [slews[0], slews[-1]], [loads[0], loads[-1]], max_capacitance, bounds)
        (root / "inputs" / "transient.toml").write_text(settings_text(chosen, command))
        (root / "reports").mkdir(exist_ok=True)
        (root / "reports" / "convergence.md").write_text(
            report(cell, library, corner, command, chosen, exact, results, reference_figures, verdicts, bounds))
        print(f"chosen maximum step {chosen.step:g} s, share of the ramp {chosen.step_per_ramp:g}, "
              f"reltol {chosen.reltol:g}")
