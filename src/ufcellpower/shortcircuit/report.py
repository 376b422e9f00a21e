import re
import sys
import textwrap
from datetime import datetime
from pathlib import Path

from ..reporting import commit, run_line
from . import closed_form, solver, study, table_i
from .study import JUDGED, REPORTED, ZERO

REPORT = Path("reports/closed_form.md")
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
            lines.append(f"| {case.title} | {inverter.vdd_v:g} | {inverter.load_f * 1e15:g} | {name} | "
                         f"{device.alpha:.4g} | {device.ido_a * 1e3:.4g} | {device.vdo_v:.4g} | {device.vth_v:g} | "
                         f"{device.cgs_f * 1e15:g} | {device.cgd_f * 1e15:g} |")
    return lines


def study_lines(found, study_cases, sweep, choice):
    loads = {case.name: case.inverter.load_f for case in study_cases}
    grouped = study.groups(study_cases)
    titles = " | ".join(f"worst, {title}" for _, title in grouped)
    lines = [
        f"| segments | passes | {titles} | judged within {sweep.worst_pct:g}% | zeros matched | holds |",
        "|---|---|" + "---|" * len(grouped) + "---|---|---|",
    ]
    for setting in found:
        worst = []
        for group, _ in grouped:
            point = setting.worst({case.name for case in study_cases if case.group == group})
            worst.append("none judged" if point is None else
                         f"{percent(point.error)} ({point.reference.edge}, "
                         f"{loads[point.reference.case] * 1e15:g} fF, {nanoseconds(point.reference.tau_s)} ns)")
        judged = setting.judged()
        zeros = setting.zeros()
        within = sum(1 for point in judged if point.passed(sweep.worst_pct))
        matched = sum(1 for point in zeros if point.passed(sweep.worst_pct))
        holds = "yes" if setting.holds(sweep.worst_pct) else "no"
        lines.append(f"| {setting.segments} | {setting.passes} | {' | '.join(worst)} | {within} of {len(judged)} | "
                     f"{matched} of {len(zeros)} | {holds} |")
    lines.append("")
    if choice is None:
        lines += paragraph("No count of segments holds together with every larger count of the study, so the "
                           "study chooses nothing.")
    else:
        lines += paragraph(f"The study chooses {plural(choice[0], 'segment')} and {plural(choice[1], 'pass')}.")
    code = (closed_form.SEGMENTS, closed_form.PASSES)
    lines.append("")
    if code == choice:
        lines += paragraph(f"The code's constants agree: SEGMENTS = {code[0]} and PASSES = {code[1]} in "
                           "`src/ufcellpower/shortcircuit/closed_form.py`.")
    else:
        lines += paragraph(f"The code's constants differ from the study's choice: SEGMENTS = {code[0]} and PASSES = "
                           f"{code[1]}. The figures below are the code's.")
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
    clamped = [(ours.reference.tau_s, name) for ours, _ in pairs for name in ours.closed.branches
               if name in (closed_form.EXPANSION_POINT_CLAMPED, closed_form.VARIANT_EXPANSION_POINT_CLAMPED)]
    lines.append("")
    if clamped:
        touched = ", ".join(f"{name} at {nanoseconds(tau)} ns" for tau, name in clamped)
        lines += paragraph(f"An expansion point of t1 lay past tp and was clamped to tp: {touched}.")
    else:
        lines.append("No expansion point of t1 lay past tp on this edge.")
    return lines + [""]


def miss_lines(chosen, sweep, revision):
    misses = [point for point in chosen if point.passed(sweep.worst_pct) is False]
    if not misses:
        return ["## Misses", "", "None. Every zero and judged point of the closed form passes.", ""]
    where = "ufcellpower closed-form-report" + (f" on {revision.split()[0][:7]}" if revision else "")
    lines = ["## Misses", ""]
    lines += paragraph(f"{len(misses)} of {len(chosen)} points miss. Each stays in "
                       "`tests/proof/test_closed_form_runs.py` as a strict expected failure, and `signoff/pending` "
                       "lists it under its key until it passes.")
    lines += ["", "| key | reason |", "|---|---|"]
    for point in misses:
        lines.append(f"| `{point.key}` | {miss_reason(point, sweep.worst_pct)}; measured by {where} |")
    return lines + [""]


def report(found, chosen, document, study_cases, sweep, choice, command, started, revision):
    tau_min, tau_max = sweep.taus_s[0] * 1e9, sweep.taus_s[-1] * 1e9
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
        "equation, at the device parameters of Table I of the reference document (Short-circuit energy "
        f"dissipation of a CMOS inverter, section 3), read from `{table_i.FIXTURE}`, and at two stand-in "
        "inverters at 1.8 V and 3.3 V, each at three loads. The study below chooses the closed form's count of region-2 segments "
        "and of passes, and the document's own form is computed beside ours.")
    lines += ["", "## Method", ""]
    lines += bullet(f"Every case is swept over {len(sweep.taus_s)} input transition times tau from {tau_min:g} ns "
                    f"to {tau_max:g} ns in geometric steps, on both input edges. The falling input is the rising "
                    "input of the mirrored inverter.")
    lines += bullet("The solver integrates equation (1) with the full device law, linear regions and negative VDS "
                    f"included, with scipy's Radau at rtol {scientific(solver.RTOL)}, piecewise between tn, tp "
                    "and tau. Its E_sc is VDD times the integral of the positive part of Ip - Cgsp VDD/tau.")
    lines += bullet("The closed form marches region 2 from tn in segments of equal length (tp - tn)/k. Each "
                    "segment's PMOS current is a line that starts from the law's current on the output so far and "
                    "meets the law at the segment's middle. The segment where the PMOS saturates is matched again "
                    "at the middle of its unsaturated part, once a pass. Between t2 and tsatp the PMOS current is "
                    "the law along that output, integrated by five-point Gauss-Legendre, and from tsatp to t3 the "
                    "saturated integral is closed.")
    lines += bullet("The document's form takes one line through region 2 matched at tp/2, t1 from the Taylor "
                    "expansion about 3/2 VTHN tau/VDD, and the S' ramp from t1.")
    lines += bullet("The error is the closed form's E_sc over the solver's, less one. Crossing times are in ps. "
                    "The t1 variant is the expansion about 2 VTHN tau/VDD. The closed form's t1 is reported only, "
                    "since its window starts where the law's current meets the Cgsp current.")
    lines += bullet("The stand-ins take Table I's devices with the thresholds and alpha below, and IDO and VDO "
                    "scaled by the law from Table I's supply and thresholds to theirs. Each runs at Table I's load "
                    "and at a tenth and a hundredth of it. They stand for the flavours' own supplies until the "
                    "flavours' study sets of device parameters exist.")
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
        "## Study of segments and passes",
        "",
    ]
    lines += paragraph(
        "Every setting runs every point of every case. A setting holds when every judged point lies within "
        f"{sweep.worst_pct:g}% and every zero is matched. For each count of passes we take the smallest count of "
        "segments from which every larger count of the study also holds, so that a lucky small count is never "
        "chosen, and then the fewest segments and the fewest passes. The worst judged error of each supply "
        "names its edge, load and tau.")
    lines += [""] + study_lines(found, study_cases, sweep, choice) + ["", "## Summary", ""]
    lines += paragraph(f"The closed form with SEGMENTS = {closed_form.SEGMENTS} and PASSES = {closed_form.PASSES}, and "
                       "the document's form.")
    lines += [""] + summary_lines(chosen, document, study_cases, sweep) + [""]
    judged = [point for point in document if point.reference.kind == JUDGED]
    above = sum(1 for point in judged if point.closed.energy_j > point.reference.solved.energy_j)
    lines += paragraph(f"The document's form lies above the solver at {above} of the {len(judged)} judged points.")
    lines += ["", "## Points", ""]
    for case in study_cases:
        for edge in study.EDGES:
            lines += edge_lines(chosen, document, case, edge, sweep)
    lines += miss_lines(chosen, sweep, revision)
    return "\n".join(lines)


# RUN

def run(root, command, out=REPORT):
    root = Path(root)
    started = datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    revision = commit(root)
    sweep = study.read_sweep(root)
    study_cases = study.cases(root, sweep)
    references = study.references(study_cases, sweep)
    chosen = study.judge(study_cases, references, closed_form.energy)
    document = study.judge(study_cases, references, closed_form.document_energy)
    found = study.settings(study_cases, references)
    choice = study.choose(found, sweep.worst_pct)
    text = report(found, chosen, document, study_cases, sweep, choice, f"ufcellpower {command}", started, revision)
    path = root / out
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    for judgement in chosen:
        print(f"{describe(judgement)}: {verdict(judgement, sweep.worst_pct)}")
    print(f"wrote {path}")
    if choice != (closed_form.SEGMENTS, closed_form.PASSES):
        print(f"ufcellpower closed-form-report: the study chooses {choice}, the code holds SEGMENTS = "
              f"{closed_form.SEGMENTS} and PASSES = {closed_form.PASSES}", file=sys.stderr)
        return 1
    return 0
