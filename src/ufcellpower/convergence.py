import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import characterise as ch
from . import liberty
from .errors import InputError, MeasurementError

START_STEP_S = 16e-12
START_RELTOL = 1e-3
METHOD = "gear"
MAX_HALVINGS = 6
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


def moves(coarse, fine, bounds):
    """Per point and figure, the move from the coarse to the fine setting and whether it stays inside
    the quarter bound. The relative part is taken of the finer result."""
    if set(coarse) != set(fine):
        raise MeasurementError(f"convergence: the runs differ in points {sorted(set(coarse) ^ set(fine))[:3]}")
    rows = []
    for key in sorted(coarse):
        for figure in FIGURES:
            a, b = coarse[key][figure], fine[key][figure]
            if figure == "energy":
                limit = allowed(b, bounds.energy_pct, bounds.energy_j)
            else:
                limit = allowed(b, bounds.time_pct, bounds.time_s)
            rows.append(dict(point=key, figure=figure, coarse=a, fine=b, move=b - a, limit=limit,
                             inside=abs(b - a) < limit))
    return rows


def settled(rows):
    if not rows:
        raise MeasurementError("convergence: no figures to compare")
    return all(row["inside"] for row in rows)


def ladder():
    return [ch.Transient(START_STEP_S / 2 ** k, START_RELTOL / 2 ** k, METHOD) for k in range(MAX_HALVINGS + 1)]


def figures(bench, arcs, slews, loads, max_capacitance, leakage, name):
    results = ch.run_arcs(bench, arcs, slews, loads, max_capacitance, name=name)
    out = {}
    for (arc_index, slew, load), (arc, slew_s, load_f, point) in results.items():
        supply = liberty.supply_energy(bench.vdd, point["qsupply"], leakage[arc.final_state],
                                       ch.DELAY_START, point["tend"])
        load_j = liberty.load_energy(bench.vdd, load_f, point["vstart"], point["vend"], arc.output_edge)
        out[(arc.output_edge, slew, load)] = dict(
            delay=point["delay"], transition=point["transition"],
            energy=liberty.internal_energy(supply, load_j))
    return out


def study(bench, slews, loads, max_capacitance, bounds):
    arcs = ch.enumerate_arcs(bench.cell)
    leakage = {row["when"]: row["power_w"] for row in ch.run_leakage(bench)}
    levels = []
    previous = None
    for index, transient in enumerate(ladder()):
        bench.transient = transient
        current = figures(bench, arcs, slews, loads, max_capacitance, leakage, f"level{index}")
        levels.append((transient, current))
        if previous is not None:
            rows = moves(previous[1], current, bounds)
            if settled(rows):
                return previous[0], levels, rows
        previous = (transient, current)
    raise MeasurementError(
        f"convergence: {MAX_HALVINGS} halvings from step {START_STEP_S:g} s and reltol {START_RELTOL:g} "
        f"did not settle delay, transition and internal energy")


# REPORT

def point_name(key):
    edge, slew, load = key
    return f"output {edge}, slew {float(slew) * 1e12:.4g} ps, load {float(load) * 1e15:.4g} fF"


def shown(figure, value):
    return f"{value * 1e15:.4g} fJ" if figure == "energy" else f"{value * 1e12:.4g} ps"


def report(cell, library, corner, command, chosen, levels, rows, bounds):
    lines = [
        "# Convergence study of the transient settings",
        "",
        f"Made by `ufcellpower {command}` on {cell} of {library} at {corner}. The chosen setting is the",
        "coarsest one whose halving moved no delay, transition or internal energy by a quarter of its bound",
        f"or more ({bounds.time_pct:g}% or {bounds.time_s * 1e12:g} ps for time, "
        f"{bounds.energy_pct:g}% or {bounds.energy_j * 1e15:g} fJ for energy, the larger applying).",
        "",
        "## Chosen setting",
        "",
        "| method | maximum step | reltol |",
        "|---|---|---|",
        f"| {chosen.method} | {chosen.step * 1e12:g} ps | {chosen.reltol:g} |",
        "",
        "## Results per setting",
        "",
        "| step | reltol | point | delay | transition | internal energy |",
        "|---|---|---|---|---|---|",
    ]
    for transient, figures_by_point in levels:
        for key in sorted(figures_by_point):
            f = figures_by_point[key]
            lines.append(f"| {transient.step * 1e12:g} ps | {transient.reltol:g} | {point_name(key)} | "
                         f"{shown('delay', f['delay'])} | {shown('transition', f['transition'])} | "
                         f"{shown('energy', f['energy'])} |")
    lines += [
        "",
        "## Last halving",
        "",
        "| point | figure | move | allowed |",
        "|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {point_name(row['point'])} | {row['figure']} | {shown(row['figure'], row['move'])} | "
                     f"{shown(row['figure'], row['limit'])} |")
    return "\n".join(lines) + "\n"


def settings_text(chosen, command):
    return (
        f"# Generated by `ufcellpower {command}`; the convergence report gives the study.\n"
        "[transient]\n"
        f"step_s = {chosen.step:.6g}\n"
        f"reltol = {chosen.reltol:.6g}\n"
        f'method = "{chosen.method}"\n'
    )


def run(root, cell, library, corner, run_folder, command):
    root = Path(root)
    bench, header = ch.prepare(root, cell, library, corner, run_folder, transient=ladder()[0])
    slews = list(header.slews_s(cell))
    loads = list(header.loads_f(cell))
    max_capacitance = header.max_capacitance_f(cell)
    bounds = read_bounds(root / "spec" / "accuracy.toml")
    chosen, levels, rows = study(bench, [slews[0], slews[-1]], [loads[0], loads[-1]], max_capacitance, bounds)
    (root / "inputs" / "transient.toml").write_text(settings_text(chosen, command))
    (root / "reports").mkdir(exist_ok=True)
    (root / "reports" / "convergence.md").write_text(report(cell, library, corner, command, chosen, levels, rows, bounds))
    print(f"chosen step {chosen.step:g} s, reltol {chosen.reltol:g}")

