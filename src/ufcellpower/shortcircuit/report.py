import csv
import io
import re
import sys
import textwrap
import time
from datetime import datetime
from pathlib import Path

from ..reporting import commit, run_line
from . import closed_form, solver, study, study_set, table_i
from .study import JUDGED, REPORTED, ZERO

REPORT = Path("reports/closed_form.md")
TABLE = Path("reports/closed_form.csv")
# The point tables of the report cover these groups, and reports/closed_form.csv every point
DETAILED_GROUPS = ("table-i", "sky130-like")
TABLE_COLUMNS = ("case", "input_edge", "tau_s", "class", "solver_j", "closed_form_j", "error", "document_form_j",
                 "solver_peak_margin_a", "branches", "tsatp_segment")
GENERATOR = "make closed-form-report"
EDGE_TITLES = {"rise": "rising input", "fall": "falling input"}
WIDTH = 105


# FORMATS

def femtojoules(value):
    return "0" if value == 0 else f"{value * 1e15:.4g}"


def picoseconds(value):
    return "not found" if value is None else f"{value * 1e12:.1f}"


def percent(value):
    return "" if value is None else f"{value * 100:+.2f}%"


def microamperes(value):
    return "" if value is None else f"{value * 1e6:.4g}"


def nanoseconds(tau_s):
    return f"{tau_s * 1e9:.4g}"


def paragraph(text, first="", rest=""):
    # A number keeps its unit on the same line
    glued = re.sub(r"(\d) (?=(ns|fF|fJ|V|mA)\b)", "\\1\u00a0", text)
    return [line.replace("\u00a0", " ") for line in
            textwrap.wrap(glued, WIDTH, initial_indent=first, subsequent_indent=rest)]


def bullet(text):
    return paragraph(text, "- ", "  ")


def scientific(value):
    return f"{value:.0e}".replace("e-0", "e-")


def plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "es" if word.endswith("s") else "s")


def verdict(judgement, worst_pct):
    passed = judgement.passed(worst_pct)
    if passed is None:
        return "not judged"
    return "pass" if passed else "miss"


def describe(judgement):
    point = judgement.reference
    said = (f"{point.case}, {EDGE_TITLES[point.edge]}, tau {nanoseconds(point.tau_s)} ns: closed form "
            f"{femtojoules(judgement.closed.energy_j)} fJ against the solver's {femtojoules(point.solved.energy_j)} fJ")
    if judgement.error is not None:
        said += f", error {percent(judgement.error)}"
    return said + f" ({point.kind})"


def miss_reason(judgement, worst_pct):
    point = judgement.reference
    where = f"at tau {nanoseconds(point.tau_s)} ns, {EDGE_TITLES[point.edge]}"
    if point.kind == ZERO:
        return f"closed form {femtojoules(judgement.closed.energy_j)} fJ where the solver gives exactly 0 {where}"
    return (f"closed form {percent(judgement.error)} against the solver (bound {worst_pct:g}%), "
            f"{femtojoules(judgement.closed.energy_j)} fJ against {femtojoules(point.solved.energy_j)} fJ {where}")


def segment_of(result):
    # the segment that holds tsatp, counted from 1
    if closed_form.TSATP_AFTER_TP in result.branches:
        return "after tp"
    return f"{picoseconds(result.tsatp)} ({len(result.pieces)})"


# SECTIONS

def case_lines(study_cases):
    lines = [
        "| case | VDD V | Co fF | device | alpha | IDO mA | VDO V | VTH V | Cgs fF | Cgd fF |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for case in study_cases:
        inverter = case.inverter
        for name, device in (("NMOS", inverter.nmos), ("PMOS", inverter.pmos)):
            lines.append(f"| {case.title} | {inverter.vdd_v:g} | {inverter.load_f * 1e15:.4g} | {name} | "
                         f"{device.alpha:.4g} | {device.ido_a * 1e3:.4g} | {device.vdo_v:.4g} | {device.vth_v:.4g} | "
                         f"{device.cgs_f * 1e15:.4g} | {device.cgd_f * 1e15:.4g} |")
    return lines


def where(point, titles):
    reference = point.reference
    return f"{titles[reference.case]}, {reference.edge}, {nanoseconds(reference.tau_s)} ns"


def study_lines(found, study_cases, sweep, choice):
    titles = {case.name: case.title for case in study_cases}
    chosen_pct = study.CHOICE_SHARE * sweep.worst_pct
    lines = [
        f"| segments | worst judged error | judged within {sweep.worst_pct:g}% | zeros matched | holds {sweep.worst_pct:g}% "
        f"| holds {chosen_pct:.3g}% | closed form s |",
        "|---|---|---|---|---|---|---|",
    ]
    for setting in found:
        point = setting.worst()
        worst = "none judged" if point is None else f"{percent(point.error)} ({where(point, titles)})"
        judged = setting.judged()
        zeros = setting.zeros()
        within = sum(1 for point in judged if point.passed(sweep.worst_pct))
        matched = sum(1 for point in zeros if point.passed(sweep.worst_pct))
        holds = ["yes" if setting.holds(bound) else "no" for bound in (sweep.worst_pct, chosen_pct)]
        lines.append(f"| {setting.segments} | {worst} | {within} of {len(judged)} | {matched} of {len(zeros)} | "
                     f"{holds[0]} | {holds[1]} | {setting.seconds:.1f} |")
    lines.append("")
    if choice is None:
        lines += paragraph(f"Even the largest count of segments misses {chosen_pct:.3g}%, so the study chooses "
                           "nothing.")
    else:
        lines += paragraph(f"The study chooses {plural(choice, 'segment')}.")
    lines.append("")
    if closed_form.SEGMENTS == choice:
        lines += paragraph(f"The code's constant agrees: SEGMENTS = {closed_form.SEGMENTS} in "
                           "`src/ufcellpower/shortcircuit/closed_form.py`.")
    else:
        lines += paragraph(f"The code's constant differs from the study's choice: SEGMENTS = {closed_form.SEGMENTS}. "
                           "The figures below are the code's.")
    return lines


def split_lines(split, study_cases, sweep):
    titles = {case.name: case.title for case in study_cases}
    lines = [
        f"| region 1 segments | region 2 segments | worst judged error | judged within {sweep.worst_pct:g}% "
        "| zeros matched |",
        "|---|---|---|---|---|",
    ]
    for setting in split:
        point = setting.worst()
        worst = "none judged" if point is None else f"{percent(point.error)} ({where(point, titles)})"
        judged, zeros = setting.judged(), setting.zeros()
        lines.append(f"| {setting.region_one_segments} | {setting.segments} | {worst} | "
                     f"{sum(1 for point in judged if point.passed(sweep.worst_pct))} of {len(judged)} | "
                     f"{sum(1 for point in zeros if point.passed(sweep.worst_pct))} of {len(zeros)} |")
    return lines


def group_lines(chosen, study_cases, sweep):
    lines = [
        "| group | cases | judged, passed | zero, passed | reported | worst judged error |",
        "|---|---|---|---|---|---|",
    ]
    titles = {case.name: case.title for case in study_cases}
    for group, title in study.groups(study_cases):
        names = {case.name for case in study_cases if case.group == group}
        ours = [point for point in chosen if point.reference.case in names]
        judged = [point for point in ours if point.reference.kind == JUDGED]
        worst = max(judged, key=lambda point: abs(point.error), default=None)
        worst_text = "none judged" if worst is None else f"{percent(worst.error)} ({where(worst, titles)})"
        lines.append(f"| {title} | {len(names)} | {passed_count(ours, JUDGED, sweep)} | "
                     f"{passed_count(ours, ZERO, sweep)} | {sum(1 for point in ours if point.reference.kind == REPORTED)} "
                     f"| {worst_text} |")
    return lines


def summary_lines(chosen, document, study_cases, sweep):
    lines = [
        "| case | edge | largest solver E_sc fJ | zero, passed | judged, passed | reported | worst judged error "
        "| document's form, zero passed | document's form, worst judged error |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for case in study_cases:
        for edge in study.EDGES:
            ours = [point for point in chosen if (point.reference.case, point.reference.edge) == (case.name, edge)]
            theirs = [point for point in document if (point.reference.case, point.reference.edge) == (case.name, edge)]
            peak = max(point.reference.solved.energy_j for point in ours)
            lines.append(f"| {case.title} | {edge} | {femtojoules(peak)} | {passed_count(ours, ZERO, sweep)} | "
                         f"{passed_count(ours, JUDGED, sweep)} | "
                         f"{sum(1 for point in ours if point.reference.kind == REPORTED)} | {worst_text(ours)} | "
                         f"{passed_count(theirs, ZERO, sweep)} | {worst_text(theirs)} |")
    return lines


def passed_count(judgements, kind, sweep):
    chosen = [point for point in judgements if point.reference.kind == kind]
    return f"{sum(1 for point in chosen if point.passed(sweep.worst_pct))} of {len(chosen)}"


def worst_text(judgements):
    judged = [point for point in judgements if point.reference.kind == JUDGED]
    worst = max(judged, key=lambda point: abs(point.error), default=None)
    return "none judged" if worst is None else f"{percent(worst.error)} at {nanoseconds(worst.reference.tau_s)} ns"


def gate_current(case, point):
    inverter = case.inverter.for_edge(point.reference.edge)
    return inverter.pmos.cgs_f * inverter.vdd_v / point.reference.tau_s


def margin_lines(chosen, study_cases, sweep):
    """The solver's margin at each zero: how far the PMOS current's peak stays below the Cgsp current."""
    cases_by_name = {case.name: case for case in study_cases}
    titles = {case.name: case.title for case in study_cases}
    shares = {}
    lines = [
        "| case | edge | tau ns | Cgsp VDD/tau uA | peak of Ip less Cgsp VDD/tau uA | share of Cgsp VDD/tau "
        "| closed form E_sc fJ |",
        "|---|---|---|---|---|---|---|",
    ]
    for point in (point for point in chosen if point.reference.kind == ZERO):
        case = cases_by_name[point.reference.case]
        current = gate_current(case, point)
        margin = point.reference.solved.peak_margin_a
        shares[point.key] = (margin / current, point)
        lines.append(f"| {case.title} | {point.reference.edge} | {nanoseconds(point.reference.tau_s)} | "
                     f"{microamperes(current)} | {microamperes(margin)} | {percent(margin / current)} | "
                     f"{femtojoules(point.closed.energy_j)} |")
    lines.append("")
    if shares:
        share, closest = max(shares.values(), key=lambda pair: pair[0])
        lines += paragraph(f"The zero closest to the boundary is {where(closest, titles)}, where the PMOS current's "
                           f"peak stays {-share * 100:.2f}% of the Cgsp current below it.")
    return lines


def edge_lines(chosen, document, case, edge, sweep):
    pairs = [(ours, theirs) for ours, theirs in zip(chosen, document)
             if (ours.reference.case, ours.reference.edge) == (case.name, edge)]
    lines = [
        f"### {case.title}, {EDGE_TITLES[edge]}",
        "",
        "| tau ns | solver E_sc fJ | closed form E_sc fJ | error | absolute error fJ | class | verdict "
        "| document's form E_sc fJ | document's form error | closed-form branches |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for ours, theirs in pairs:
        point = ours.reference
        branches = ", ".join(ours.closed.branches) or "none"
        lines.append(f"| {nanoseconds(point.tau_s)} | {femtojoules(point.solved.energy_j)} | "
                     f"{femtojoules(ours.closed.energy_j)} | {percent(ours.error)} | "
                     f"{femtojoules(ours.absolute_error_j)} | {point.kind} | {verdict(ours, sweep.worst_pct)} | "
                     f"{femtojoules(theirs.closed.energy_j)} | {percent(theirs.error)} | {branches} |")
    lines += [
        "",
        "| tau ns | t1 solver | t1 closed form | t1 variant | t1 document | t2 solver | t2 closed form "
        "| t2 document | t3 solver | t3 closed form | tsatp (segment) | tsatp document |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for ours, theirs in pairs:
        solved = ours.reference.solved
        closed, other = ours.closed, theirs.closed
        lines.append(f"| {nanoseconds(ours.reference.tau_s)} | {picoseconds(solved.t1)} | {picoseconds(closed.t1)} | "
                     f"{picoseconds(closed.t1_variant)} | {picoseconds(other.t1)} | {picoseconds(solved.t2)} | "
                     f"{picoseconds(closed.t2)} | {picoseconds(other.t2)} | {picoseconds(solved.t3)} | "
                     f"{picoseconds(closed.t3)} | {segment_of(closed)} | {picoseconds(other.tsatp)} |")
    return lines + [""]


def clamp_lines(chosen, study_cases):
    group_of = {case.name: case.group for case in study_cases}
    titles = dict(study.groups(study_cases))
    clamped = {}
    for point in chosen:
        for name in point.closed.branches:
            if name in (closed_form.EXPANSION_POINT_CLAMPED, closed_form.VARIANT_EXPANSION_POINT_CLAMPED):
                key = (name, group_of[point.reference.case])
                clamped[key] = clamped.get(key, 0) + 1
    if not clamped:
        return paragraph("No expansion point of t1 lay past tp.")
    lines = paragraph("An expansion point of t1 that lay past tp was clamped to tp at these points.")
    lines += ["", "| branch | group | points |", "|---|---|---|"]
    for (name, group), count in clamped.items():
        lines.append(f"| {name} | {titles[group]} | {count} |")
    return lines


def miss_lines(chosen, sweep, revision):
    misses = [point for point in chosen if point.passed(sweep.worst_pct) is False]
    if not misses:
        return ["## Misses", "", "None. Every zero and judged point of the closed form passes.", ""]
    run = "ufcellpower closed-form-report" + (f" on {revision.split()[0][:7]}" if revision else "")
    lines = ["## Misses", ""]
    lines += paragraph(f"{len(misses)} of {len(chosen)} points miss. Each stays in "
                       "`tests/proof/test_closed_form_runs.py` as a strict expected failure, and `signoff/pending` "
                       "lists it under its key until it passes.")
    lines += ["", "| key | reason |", "|---|---|"]
    for point in misses:
        lines.append(f"| `{point.key}` | {miss_reason(point, sweep.worst_pct)}; measured by {run} |")
    return lines + [""]


def report(found, split, chosen, document, study_cases, sweep, choice, seconds, command, started, revision):
    tau_min, tau_max = sweep.taus_s[0] * 1e9, sweep.taus_s[-1] * 1e9
    flavour_groups = [title for group, title in study.groups(study_cases)
                      if group not in ("table-i", "sky130-like") and not group.startswith("standin")]
    lines = [
        f"Generated by `{GENERATOR}`. Do not edit this file, run the target again.",
        "",
        "# Closed form against the numerical solver",
        "",
        f"Run {run_line(command, started, revision)}.",
        "",
    ]
    lines += paragraph(
        "We check the closed form of the short-circuit energy against the numerical solver of the same output "
        "equation. The cases are the device parameters of Table I of the reference document (Short-circuit "
        f"energy dissipation of a CMOS inverter, section 3), read from `{table_i.FIXTURE}`, two stand-in "
        "inverters at 1.8 V and 3.3 V at three loads each, a unit inverter of sky130-like parameters at 0.5 fF "
        f"from `{study.SKY130_LIKE}`, and each flavour's study set at its own supply and three loads, read "
        f"from `{study_set.PARAMETERS}` ({len(flavour_groups)} flavours and corners). The study below chooses "
        "the closed form's count of region-2 segments, and the document's own form is computed beside ours.")
    lines += ["", "## Method", ""]
    lines += bullet(f"Every case is swept over {len(sweep.taus_s)} input transition times tau from {tau_min:g} ns "
                    f"to {tau_max:g} ns in geometric steps, on both input edges. The falling input is the rising "
                    "input of the mirrored inverter.")
    lines += bullet("The solver integrates equation (1) with the full device law, linear regions and negative VDS "
                    f"included, with scipy's Radau at rtol {scientific(solver.RTOL)}, piecewise between tn, tp "
                    "and tau. Its E_sc is VDD times the integral of the positive part of Ip - Cgsp VDD/tau.")
    lines += bullet("The closed form marches region 2 from tn in k segments of equal length (tp - tn)/k. Each "
                    "segment freezes the PMOS's ID0' and VD0' at its middle and the saturated NMOS current at its "
                    "mean, and solves (Co + CM) du/dt = b u^2 - a u + m, u = VDD - Vout, from the value carried "
                    "over, in the real-root, tangent or rational form as its roots fall. tsatp is where u reaches "
                    "VD0' on the closed solution of its segment. Between t2 and tsatp the PMOS current is the law "
                    "along that output, integrated by five-point Gauss-Legendre in each segment, and from tsatp to "
                    "t3 the saturated integral is closed.")
    lines += bullet("The document's form takes one line through region 2 matched at tp/2, t1 from the Taylor "
                    "expansion about 3/2 VTHN tau/VDD, and the S' ramp from t1.")
    lines += bullet("The error is the closed form's E_sc over the solver's, less one. Crossing times are in ps. "
                    "The t1 variant is the expansion about 2 VTHN tau/VDD. The closed form's t1 is reported only, "
                    "since its window starts where the law's current meets the Cgsp current.")
    lines += bullet("The stand-ins take Table I's devices with the thresholds and alpha below, and IDO and VDO "
                    "scaled by the law from Table I's supply and thresholds to theirs. Each runs at Table I's load "
                    "and at a tenth and a hundredth of it.")
    lines += bullet("A study set is the alpha-power law fitted on the unit inverter's switching trajectory, not "
                    "the written model. Its loads are the first, middle and last of the unit inverter's written "
                    "load index, and Co adds both drain junctions.")
    lines += [""] + case_lines(study_cases) + [""]
    lines += paragraph(
        "Each point takes its class from the solver's E_sc and the largest E_sc of the same case and edge. The "
        f"figures come from `[{study.SECTION}]` in `spec/accuracy.toml`.")
    lines += [
        "",
        "| class | solver E_sc | the closed form must |",
        "|---|---|---|",
        "| zero | 0 | give exactly 0 |",
        f"| judged | at least {sweep.judged_share * 100:g}% of the largest | be within {sweep.worst_pct:g}% |",
        f"| reported | above 0, below {sweep.judged_share * 100:g}% of the largest | nothing, its absolute error is "
        "reported |",
        "",
        "## Study of segments",
        "",
    ]
    lines += paragraph(
        "Every count runs every point of every case, with the same count in regions 1 and 2. A count holds "
        "a bound when every judged point lies within it and every zero is matched. We take the smallest count "
        f"from which every larger count of the study holds {study.CHOICE_SHARE * sweep.worst_pct:.3g}%, "
        f"{study.CHOICE_SHARE:.3g} of the bound, so that a lucky small count is never chosen and a point near "
        "the onset of conduction keeps a margin. The last column is the closed form's time for the whole sweep "
        "at that count, on one core.")
    lines += [""] + study_lines(found, study_cases, sweep, choice) + [""]
    lines += paragraph("Each region's count on its own, with the other region at the study's largest count, "
                       "shows which region needs the segments.")
    lines += [""] + split_lines(split, study_cases, sweep) + [""]
    points = len(chosen)
    lines += paragraph(f"The solver took {seconds['solver']:.0f} s for the {points} points of the sweep and the "
                       f"closed form at SEGMENTS = {closed_form.SEGMENTS} took {seconds['closed_form']:.1f} s, "
                       "both on one core of the run above.")
    lines += ["", "## Summary", ""]
    lines += paragraph(f"The closed form with SEGMENTS = {closed_form.SEGMENTS}, by group of cases.")
    lines += [""] + group_lines(chosen, study_cases, sweep) + ["", "### Each case and edge", ""]
    lines += paragraph("The closed form beside the document's form.")
    lines += [""] + summary_lines(chosen, document, study_cases, sweep) + [""]
    judged = [point for point in document if point.reference.kind == JUDGED]
    above = sum(1 for point in judged if point.closed.energy_j > point.reference.solved.energy_j)
    lines += paragraph(f"The document's form lies above the solver at {above} of the {len(judged)} judged points.")
    lines += ["", "## Zeros", ""]
    lines += paragraph("At each point where the solver's E_sc is exactly zero, the largest Ip - Cgsp VDD/tau "
                       "along the solver's output while the PMOS conducts, which shows how near the zero lies to "
                       "a positive energy.")
    lines += [""] + margin_lines(chosen, study_cases, sweep) + ["", "## Expansion points", ""]
    lines += clamp_lines(chosen, study_cases)
    lines += ["", "## Points", ""]
    lines += paragraph(f"Table I and the sky130-like inverter point by point. `{TABLE}` holds every point of "
                       "every case.")
    lines.append("")
    for case in study_cases:
        if case.group in DETAILED_GROUPS:
            for edge in study.EDGES:
                lines += edge_lines(chosen, document, case, edge, sweep)
    lines += miss_lines(chosen, sweep, revision)
    return "\n".join(lines)


def table_text(chosen, document, revision):
    buffer = io.StringIO()
    buffer.write(f"# Generated by {GENERATOR} at commit {revision}. Do not edit.\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(TABLE_COLUMNS)
    for ours, theirs in zip(chosen, document):
        point = ours.reference
        writer.writerow([point.case, point.edge, repr(point.tau_s), point.kind, repr(point.solved.energy_j),
                         repr(ours.closed.energy_j), "" if ours.error is None else repr(ours.error),
                         repr(theirs.closed.energy_j), repr(point.solved.peak_margin_a),
                         " ".join(ours.closed.branches), segment_of(ours.closed)])
    return buffer.getvalue()


# RUN

def run(root, command, out=REPORT, table=TABLE):
    root = Path(root)
    started = datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    revision = commit(root)
    sweep = study.read_sweep(root)
    study_cases = study.cases(root, sweep)
    clock = time.perf_counter()
    references = study.references(study_cases, sweep)
    seconds = {"solver": time.perf_counter() - clock}
    clock = time.perf_counter()
    chosen = study.judge(study_cases, references, closed_form.energy)
    seconds["closed_form"] = time.perf_counter() - clock
    document = study.judge(study_cases, references, closed_form.document_energy)
    found = study.settings(study_cases, references)
    split = study.split_settings(study_cases, references)
    choice = study.choose(found, sweep.worst_pct)
    text = report(found, split, chosen, document, study_cases, sweep, choice, seconds, f"ufcellpower {command}", started,
                  revision)
    path = root / out
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    table_path = root / table
    table_path.write_text(table_text(chosen, document, revision))
    for judgement in chosen:
        print(f"{describe(judgement)}: {verdict(judgement, sweep.worst_pct)}")
    print(f"wrote {path} and {table_path}")
    if choice != closed_form.SEGMENTS:
        print(f"ufcellpower closed-form-report: the study chooses {choice}, the code holds SEGMENTS = "
              f"{closed_form.SEGMENTS}", file=sys.stderr)
        return 1
    return 0
