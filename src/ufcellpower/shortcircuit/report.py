import re
import textwrap
from dataclasses import dataclass
from datetime import datetime
from pathlib import Path

import numpy as np

from ..errors import InputError
from ..bounds import read_spec
from ..reporting import commit
from . import closed_form, solver, table_i

REPORT = Path("reports/closed_form.md")
GENERATOR = "make closed-form-report"
SECTION = "closed_form_numerical"
EDGES = ("rise", "fall")
EDGE_TITLES = {"rise": "Rising input", "fall": "Falling input"}
WIDTH = 105

# CLASSES OF A POINT
ZERO = "zero"
JUDGED = "judged"
REPORTED = "reported"


@dataclass(frozen=True)
class Sweep:
    worst_pct: float
    vdd_v: float
    load_f: float
    taus_s: tuple
    judged_share: float


@dataclass(frozen=True)
class Point:
    edge: str
    tau_s: float
    solved: solver.Solution
    closed: closed_form.Result
    kind: str

    @property
    def error(self):
        if self.solved.energy_j == 0:
            return None
        return self.closed.energy_j / self.solved.energy_j - 1

    @property
    def absolute_error_j(self):
        return self.closed.energy_j - self.solved.energy_j

    def passed(self, worst_pct):
        """True or False for a zero or judged point, None for a point that is only reported."""
        if self.kind == ZERO:
            return bool(self.closed.energy_j == 0)
        if self.kind == JUDGED:
            return bool(abs(self.error) * 100 <= worst_pct)
        return None

    @property
    def key(self):
        return miss_key(self.edge, self.tau_s)


def miss_key(edge, tau_s):
    return f"ufcellpower:closed-form:table-i/{edge}/{tau_s * 1e9:.4g}ns"


# SWEEP

def read_sweep(root):
    path = Path(root) / "spec" / "accuracy.toml"
    section = read_spec(root).get(SECTION)
    if section is None:
        raise InputError(path, None, f"no [{SECTION}] section")
    names = ("worst_pct", "vdd", "load_ff", "tau_min_ns", "tau_max_ns", "tau_points", "judged_share_of_peak")
    missing = [name for name in names if name not in section]
    if missing:
        raise InputError(path, None, f"[{SECTION}] lacks {', '.join(missing)}")
    if not (isinstance(section["tau_points"], int) and section["tau_points"] >= 2):
        raise InputError(path, None, f"[{SECTION}] tau_points is {section['tau_points']!r}, not a count of two or more")
    taus = np.geomspace(section["tau_min_ns"], section["tau_max_ns"], section["tau_points"]) * 1e-9
    return Sweep(worst_pct=float(section["worst_pct"]), vdd_v=float(section["vdd"]),
                 load_f=float(section["load_ff"]) * 1e-15, taus_s=tuple(float(tau) for tau in taus),
                 judged_share=float(section["judged_share_of_peak"]))


def kind_of(energy_j, peak_j, share):
    if energy_j == 0:
        return ZERO
    return JUDGED if energy_j >= share * peak_j else REPORTED


def compare(root, sweep):
    """Every point of the sweep on both edges, keyed by edge and tau index."""
    inverter = table_i.inverter(root, sweep.vdd_v, sweep.load_f)
    points = {}
    for edge in EDGES:
        solved = [solver.energy(inverter, tau, edge) for tau in sweep.taus_s]
        closed = [closed_form.energy(inverter, tau, edge) for tau in sweep.taus_s]
        peak = max(found.energy_j for found in solved)
        for index, (tau, numerical, formula) in enumerate(zip(sweep.taus_s, solved, closed)):
            kind = kind_of(numerical.energy_j, peak, sweep.judged_share)
            points[edge, index] = Point(edge, tau, numerical, formula, kind)
    return points


# REPORT

def femtojoules(value):
    return "0" if value == 0 else f"{value * 1e15:.4g}"


def picoseconds(value):
    return "not found" if value is None else f"{value * 1e12:.1f}"


def percent(value):
    return "" if value is None else f"{value * 100:+.2f}%"


def verdict(point, worst_pct):
    passed = point.passed(worst_pct)
    if passed is None:
        return "not judged"
    return "pass" if passed else "miss"


def describe(point):
    edge = EDGE_TITLES[point.edge].lower()
    said = (f"{edge}, tau {point.tau_s * 1e9:.4g} ns: closed form {femtojoules(point.closed.energy_j)} fJ against "
            f"the solver's {femtojoules(point.solved.energy_j)} fJ")
    if point.error is not None:
        said += f", error {percent(point.error)}"
    return said + f" ({point.kind})"


def summary_lines(points, sweep):
    lines = [
        "| edge | largest E_sc fJ | zero, passed | judged, passed | reported | worst judged error |",
        "|---|---|---|---|---|---|",
    ]
    for edge in EDGES:
        row = [point for point in points.values() if point.edge == edge]
        peak = max(point.solved.energy_j for point in row)
        counts = {}
        for kind in (ZERO, JUDGED, REPORTED):
            chosen = [point for point in row if point.kind == kind]
            counts[kind] = (len(chosen), sum(1 for point in chosen if point.passed(sweep.worst_pct)))
        judged = [point for point in row if point.kind == JUDGED]
        worst = max(judged, key=lambda point: abs(point.error), default=None)
        worst_text = "none judged" if worst is None else f"{percent(worst.error)} at {worst.tau_s * 1e9:.4g} ns"
        lines.append(f"| {edge} | {femtojoules(peak)} | {counts[ZERO][1]} of {counts[ZERO][0]} | "
                     f"{counts[JUDGED][1]} of {counts[JUDGED][0]} | {counts[REPORTED][0]} | {worst_text} |")
    return lines


def edge_lines(points, sweep, edge):
    row = [point for point in points.values() if point.edge == edge]
    lines = [
        f"## {EDGE_TITLES[edge]}",
        "",
        "| tau ns | solver E_sc fJ | closed form E_sc fJ | error | absolute error fJ | class | verdict "
        "| closed-form branches |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for point in row:
        branches = ", ".join(point.closed.branches) or "none"
        lines.append(f"| {point.tau_s * 1e9:.4g} | {femtojoules(point.solved.energy_j)} | "
                     f"{femtojoules(point.closed.energy_j)} | {percent(point.error)} | "
                     f"{femtojoules(point.absolute_error_j)} | {point.kind} | {verdict(point, sweep.worst_pct)} | "
                     f"{branches} |")
    lines += [
        "",
        "| tau ns | t1 solver | t1 closed form | t1 variant | t2 solver | t2 closed form | t3 solver "
        "| t3 closed form |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for point in row:
        solved, closed = point.solved, point.closed
        lines.append(f"| {point.tau_s * 1e9:.4g} | {picoseconds(solved.t1)} | {picoseconds(closed.t1)} | "
                     f"{picoseconds(closed.t1_variant)} | {picoseconds(solved.t2)} | {picoseconds(closed.t2)} | "
                     f"{picoseconds(solved.t3)} | {picoseconds(closed.t3)} |")
    clamped = [(point.tau_s, name) for point in row for name in point.closed.branches
               if name in (closed_form.EXPANSION_POINT_CLAMPED, closed_form.VARIANT_EXPANSION_POINT_CLAMPED)]
    if clamped:
        touched = ", ".join(f"{name} at {tau * 1e9:.4g} ns" for tau, name in clamped)
        lines += ["", f"An expansion point of t1 lay past tp and was clamped to tp: {touched}."]
    else:
        lines += ["", "No expansion point of t1 lay past tp on this edge."]
    return lines + [""]


def miss_lines(points, sweep, revision):
    misses = [point for point in points.values() if point.passed(sweep.worst_pct) is False]
    if not misses:
        return ["## Misses", "", "None. Every zero and judged point passes.", ""]
    where = "ufcellpower closed-form-report" + (f" on {revision.split()[0][:7]}" if revision else "")
    lines = ["## Misses", ""]
    lines += paragraph(f"{len(misses)} of {len(points)} points miss. Each stays in "
                       "`tests/proof/test_closed_form_table_i.py` as a strict expected failure, and `signoff/pending` "
                       "lists it under its key until it passes.")
    lines += [
        "",
        "| key | reason |",
        "|---|---|",
    ]
    for point in misses:
        lines.append(f"| `{point.key}` | {miss_reason(point, sweep)}; measured by {where} |")
    return lines + [""]


def miss_reason(point, sweep):
    if point.kind == ZERO:
        return (f"closed form {femtojoules(point.closed.energy_j)} fJ where the solver gives exactly 0 at tau "
                f"{point.tau_s * 1e9:.4g} ns, {EDGE_TITLES[point.edge].lower()}")
    return (f"closed form {percent(point.error)} against the solver (bound {sweep.worst_pct:g}%), "
            f"{femtojoules(point.closed.energy_j)} fJ against {femtojoules(point.solved.energy_j)} fJ at tau "
            f"{point.tau_s * 1e9:.4g} ns, {EDGE_TITLES[point.edge].lower()}")


def paragraph(text, first="", rest=""):
    # A number keeps its unit on the same line
    glued = re.sub(r"(\d) (?=(ns|fF|fJ|V)\b)", "\\1\u00a0", text)
    return [line.replace("\u00a0", " ") for line in
            textwrap.wrap(glued, WIDTH, initial_indent=first, subsequent_indent=rest)]


def bullet(text):
    return paragraph(text, "- ", "  ")


def scientific(value):
    return f"{value:.0e}".replace("e-0", "e-")


def report(points, sweep, command, started, revision):
    run = f"`{command}` started {started}"
    run += f" at commit {revision}" if revision else " outside a git checkout"
    tau_min, tau_max = sweep.taus_s[0] * 1e9, sweep.taus_s[-1] * 1e9
    lines = [
        f"Generated by `{GENERATOR}`. Do not edit this file, run the target again.",
        "",
        "# Closed form against the numerical solver",
        "",
        f"Run {run}.",
        "",
    ]
    lines += paragraph(
        "We check the closed form of the short-circuit energy against the numerical solver of the same output "
        "equation, at the device parameters of Table I of the reference document (Short-circuit energy "
        f"dissipation of a CMOS inverter, section 3), read from `{table_i.FIXTURE}`.")
    lines += ["", "## Method", ""]
    lines += bullet(f"Both take the inverter at VDD {sweep.vdd_v:g} V and Co {sweep.load_f * 1e15:g} fF, over "
                    f"{len(sweep.taus_s)} input transition times tau from {tau_min:g} ns to {tau_max:g} ns in "
                    "geometric steps, on both input edges. The falling input is the rising input of the mirrored "
                    "inverter.")
    lines += bullet("The solver integrates equation (1) with the full device law, linear regions and negative VDS "
                    f"included, with scipy's Radau at rtol {scientific(solver.RTOL)}, piecewise between tn, tp "
                    "and tau. Its E_sc is VDD times the integral of the positive part of Ip - Cgsp VDD/tau.")
    lines += bullet("The error is the closed form's E_sc over the solver's, less one.")
    lines += bullet("Crossing times are in ps. The closed form's t1 comes from the expansion about "
                    "3/2 VTHN tau/VDD, and its variant from the expansion about 2 VTHN tau/VDD.")
    lines += [""] + paragraph(
        "Each point takes its class from the solver's E_sc and the largest E_sc of the same edge's sweep. The "
        f"figures come from `[{SECTION}]` in `spec/accuracy.toml`.")
    lines += [
        "",
        "| class | solver E_sc | the closed form must |",
        "|---|---|---|",
        "| zero | 0 | give exactly 0 |",
        f"| judged | at least {sweep.judged_share * 100:g}% of the largest | be within {sweep.worst_pct:g}% |",
        f"| reported | above 0, below {sweep.judged_share * 100:g}% of the largest | nothing, its absolute error is "
        "reported |",
        "",
        "## Summary",
        "",
    ]
    lines += summary_lines(points, sweep) + [""]
    judged = [point for point in points.values() if point.kind == JUDGED]
    above = sum(1 for point in judged if point.closed.energy_j > point.solved.energy_j)
    lines += paragraph(f"The closed form lies above the solver at {above} of the {len(judged)} judged points.") + [""]
    for edge in EDGES:
        lines += edge_lines(points, sweep, edge)
    lines += miss_lines(points, sweep, revision)
    return "\n".join(lines)


# RUN

def run(root, command, out=REPORT):
    root = Path(root)
    started = datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    revision = commit(root)
    sweep = read_sweep(root)
    points = compare(root, sweep)
    text = report(points, sweep, f"ufcellpower {command}", started, revision)
    path = root / out
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    for point in points.values():
        print(f"{describe(point)}: {verdict(point, sweep.worst_pct)}")
    print(f"wrote {path}")
    return path
