import csv
import os
from dataclasses import dataclass
from datetime import datetime
from pathlib import Path
from time import monotonic

from ..bench import arcs as arc_bench
from ..bench import ngspice, raw, session
from ..bench import run_folder as run_folders
from ..errors import UfcError
from ..reporting import commit

CELLS = (("hd-plain", "sky130_fd_sc_hd__inv_4"), ("own1v8", "ufc_inv_svt_1"))
CORNER = "nominal-bench"
RAW = Path("build/raw/speed")
RUN = Path("build/run/speed")
REPORT = Path("reports/speed.md")
POINT_RUN = "point"
MODELS_RUN = "models"


class SpeedError(UfcError):
    pass


@dataclass
class Table:
    related: str
    when: str
    input_edge: str
    points: int
    seconds: float


@dataclass
class CellTiming:
    library: str
    cell: str
    characterisation_s: float
    sessions: int
    model_load_s: float
    point: tuple
    point_s: float
    tables: list

    @property
    def per_point_s(self):
        return sum(table.seconds for table in self.tables)

    @property
    def floor_s(self):
        return self.characterisation_s - self.sessions * self.model_load_s


# SCALING

def scaled_tables(arcs, slews, loads, point_s):
    """Every arc's table is run point by point, one ngspice start a point."""
    points = len(slews) * len(loads)
    return [Table(arc.related, arc.when, arc.input_edge, points, points * point_s) for arc in arcs]


def middle(values):
    return values[len(values) // 2]


# CHECKS

def checked(run, what):
    where = f"{what} {run.deck} (log {run.log})"
    if run.status != 0:
        raise SpeedError(f"{where}: ngspice exited with {run.status}, so no timing is written")
    if not run.finished:
        raise SpeedError(f"{where}: the session did not finish, so no timing is written")
    found = run.first_error()
    if found:
        section, (line, text) = found
        raise SpeedError(f"{where}: {section.name} line {line}: {text}, so no timing is written")
    return run


def session_count(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SpeedError(f"{path}: cannot read the sessions of the characterisation: {error}") from error
    if not rows:
        raise SpeedError(f"{path}: the characterisation lists no session")
    return len(rows)


# RUNS

def characterise(root, library, cell, raw_folder, run_folder):
    started = monotonic()
    try:
        session.characterise_cell(root, cell, library, CORNER, raw_folder, run_folder)
    except Exception as error:
        raise SpeedError(f"characterisation of {cell} in {run_folder} failed, so no timing is written: "
                         f"{type(error).__name__}: {error}") from error
    return monotonic() - started, session_count(Path(run_folder) / "sessions.csv")


def point_run(bench, arc, slew, load, max_capacitance):
    try:
        session.run_groups(bench, [(arc, [slew], [load])], max_capacitance, POINT_RUN)
    except Exception as error:
        raise SpeedError(f"per-point run {bench.run_folder / POINT_RUN}.sp failed, so no timing is written: "
                         f"{type(error).__name__}: {error}") from error
    return checked(bench.sessions[-1], "per-point run")


def models_run(bench, slews):
    # No bench in the deck, so the session loads the models and the netlist and quits
    text = bench.render((), session.Plan(slews=list(slews), grid_bench=False))
    return checked(ngspice.run(text, bench.run_folder, MODELS_RUN), "load-only run")


def time_cell(root, library, cell, raw_root, run_root):
    raw_folder = Path(raw_root) / library / CORNER / cell
    run_folder = Path(run_root) / library / CORNER / cell
    characterisation_s, sessions = characterise(root, library, cell, raw_folder, run_folder / "characterise")
    # Own cells get their loads from the max_capacitance bench, so the grid comes from this run's raw results
    result = raw.read_raw(raw_folder)
    direct = run_folder / "direct"
    with run_folders.claim(direct):
        bench, header = session.prepare(root, cell, library, CORNER, direct)
        slews = list(header.slews_s(cell))
        loads = list(result.loads_f)
        arcs = arc_bench.enumerate_arcs(bench.cell)
        point = (arcs[0], middle(slews), middle(loads))
        point_s = point_run(bench, *point, result.max_capacitance_f).seconds
        model_load_s = models_run(bench, slews).seconds
    timing = CellTiming(library, cell, characterisation_s, sessions, model_load_s, point, point_s,
                        scaled_tables(arcs, slews, loads, point_s))
    if timing.floor_s <= 0:
        raise SpeedError(
            f"{cell}: the floor is {timing.floor_s:.1f} s ({characterisation_s:.1f} s less {sessions} model loads of "
            f"{model_load_s:.1f} s from {direct / MODELS_RUN}.log), so no ratio is written")
    return timing


def pin(core=None):
    allowed = sorted(os.sched_getaffinity(0))
    if core is None:
        core = allowed[-1]
    if core not in allowed:
        raise SpeedError(f"core {core} is not among the cores this process may use ({allowed})")
    # ngspice children inherit the affinity, so every timed session runs on this core
    os.sched_setaffinity(0, {core})
    return core


# REPORT

def seconds(value):
    return f"{value:.1f}"


def ratio(value):
    return f"{value:.2f}"


def arc_name(table):
    return f"{table.related} {table.input_edge}" + (f" when {table.when}" if table.when else "")


def report(timings, command, started, revision, core, cores):
    run = f"`{command}` started {started}"
    run += f" at commit {revision}" if revision else " outside a git checkout"
    lines = [
        "Generated by `make speed`. Do not edit this file, run the target again.",
        "",
        "# Characterisation speed",
        "",
        f"Run {run}, on core {core} of a machine with {cores} cores, every process pinned to that core.",
        "",
        f"We time three figures per cell at {CORNER}, side by side in this one run.",
        "",
        "- (a) The characterisation as built, one ngspice session per cell that runs every bench, wall time",
        "  from the start of `characterise_cell` to its written raw results.",
        "- (b) A characteriser that starts ngspice once per grid point. We run one point of the first arc at",
        "  the middle slew and middle load as a session of its own, and count that session's seconds once",
        "  per point of every arc table.",
        "- (c) The floor, which is (a) less one model load per session that (a) started. The model load is",
        "  the time of a session that loads the models and the netlist and runs no bench.",
        "",
        "(b) counts the arc tables only. It leaves out the truth table, max_capacitance, leakage and pin",
        "capacitance benches that (a) also runs.",
        "",
        "## Measurements",
        "",
        "| cell | library | (a) s | sessions of (a) | model load s | point timed | point session s |",
        "|---|---|---|---|---|---|---|",
    ]
    for timing in timings:
        arc, slew, load = timing.point
        point = f"{arc.related} {arc.input_edge}, {slew * 1e12:.1f} ps, {load * 1e15:.2f} fF"
        lines.append(f"| {timing.cell} | {timing.library} | {seconds(timing.characterisation_s)} | {timing.sessions} | "
                     f"{seconds(timing.model_load_s)} | {point} | {seconds(timing.point_s)} |")
    for timing in timings:
        a = timing.characterisation_s
        lines += [
            "",
            f"## {timing.cell}",
            "",
            "| arc table | points | (a) s | (b) s | (c) s | (b)/(a) | (a)/(c) |",
            "|---|---|---|---|---|---|---|",
        ]
        for table in timing.tables:
            lines.append(f"| {arc_name(table)} | {table.points} | | {seconds(table.seconds)} | | "
                         f"{ratio(table.seconds / a)} | |")
        points = sum(table.points for table in timing.tables)
        lines.append(f"| total | {points} | {seconds(a)} | {seconds(timing.per_point_s)} | {seconds(timing.floor_s)} | "
                     f"{ratio(timing.per_point_s / a)} | {ratio(a / timing.floor_s)} |")
    return "\n".join(lines) + "\n"


def run(root, command, core=None, cells=CELLS, raw_root=RAW, run_root=RUN, out=REPORT):
    root = Path(root)
    core = pin(core)
    started = datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    timings = [time_cell(root, library, cell, root / raw_root, root / run_root) for library, cell in cells]
    text = report(timings, f"ufcellpower {command}", started, commit(root), core, os.cpu_count())
    path = root / out
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    for timing in timings:
        print(f"{timing.cell}: (a) {seconds(timing.characterisation_s)} s, (b) {seconds(timing.per_point_s)} s, "
              f"(c) {seconds(timing.floor_s)} s")
    print(f"wrote {path}")
    return path
