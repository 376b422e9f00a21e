import math
import statistics
import textwrap
from dataclasses import dataclass
from datetime import datetime
from pathlib import Path

from .. import header as headers
from ..bench import completion, raw
from ..bench.raw import EDGES, RawCell
from ..bench.session import input_digest
from ..bench.settings import read_transient
from ..errors import InputError
from ..liberty.energy import point_energy, short_circuit_energy
from ..reporting import commit, picoseconds, run_line

CELLS = (("hd-plain", "sky130_fd_sc_hd__inv_4"), ("own1v8", "ufc_inv_svt_1"))
CORNER = "nominal-bench"
RAW = Path("build/raw")
REPORT = Path("reports/short_circuit_split.md")
FIGURE = Path("reports/short_circuit_split.png")
GENERATOR = "make short-circuit-report"


@dataclass(frozen=True)
class Point:
    slew_s: float
    load_f: float
    internal_j: float
    short_circuit_j: float

    @property
    def divisible(self):
        return self.internal_j > 0


@dataclass(frozen=True)
class Located:
    share: float
    slew_s: float
    load_f: float


@dataclass(frozen=True)
class Spread:
    least: Located
    median: float
    greatest: Located


@dataclass
class Split:
    cell: str
    output: str
    related_pin: str
    when: str
    edge: str
    points: list

    @property
    def divisible(self):
        return [point for point in self.points if point.divisible]

    @property
    def not_positive(self):
        return [point for point in self.points if not point.divisible]

    @property
    def spread(self):
        return spread(self.divisible)

    @property
    def title(self):
        arc = f"{self.related_pin} to {self.output}" + (f" when {self.when}" if self.when else "")
        return f"{self.cell}, {arc}, output {self.edge}"


@dataclass
class CellRun:
    result: RawCell
    record: dict
    splits: list


# SHARES

def share(point):
    if not point.divisible:
        raise ValueError(f"internal energy {point.internal_j!r} J at slew {point.slew_s!r} s, load {point.load_f!r} F "
                         "is not positive, so the point has no share")
    return point.short_circuit_j / point.internal_j


def spread(points):
    if not points:
        return None
    located = [Located(share(point), point.slew_s, point.load_f) for point in points]
    return Spread(least=min(located, key=lambda item: item.share),
                  median=statistics.median(item.share for item in located),
                  greatest=max(located, key=lambda item: item.share))


def point_of(result, arc):
    return Point(arc.slew_s, arc.load_f, point_energy(result, arc),
                 short_circuit_energy(result.vdd, arc.short_circuit_charge_c))


def splits_of(result):
    groups = {}
    for arc in result.arcs:
        key = (arc.output, arc.related_pin, arc.when, arc.output_edge)
        groups.setdefault(key, []).append(point_of(result, arc))
    ordered = sorted(groups, key=lambda key: (key[0], key[1], key[2], EDGES.index(key[3])))
    return [Split(result.cell, *key, points=sorted(groups[key], key=lambda point: (point.slew_s, point.load_f)))
            for key in ordered]


# RAW RESULTS

def read_cell(folder, current):
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(folder, None, "no raw results; run characterise for this cell and corner first")
    record = completion.read_record(folder)
    if record["verdict"] != completion.MEASURED:
        raise InputError(folder / completion.RECORD_FILE, None,
                         f"verdict is {record['verdict']}, not {completion.MEASURED}, so no share is reported")
    result = raw.read_raw(folder)
    # The current digest reads the cell list and the kit, so it is asked for only once the folder has proved to
    # hold raw results. A missing folder is then reported as such and not as a missing input.
    completion.check_record(record, folder, result, current())
    return CellRun(result, record, splits_of(result))


def current_digest(root, library, corner, cell):
    target = headers.load_target(root, cell, library, corner)
    return input_digest(root, target, read_transient(Path(root) / "inputs" / "transient.toml"))


# REPORT

def femtofarads(value):
    return f"{value * 1e15:.3g}"


def percent(value):
    value *= 100
    return f"{value:.0f}%" if abs(value) >= 100 else f"{value:.3g}%"


def split_section(split):
    lines = [f"## {split.title}", ""]
    found = split.spread
    total = len(split.points)
    if found is None:
        lines.append(f"None of the {total} grid points has a positive E_int, so this edge has no share.")
    else:
        lines += [
            "| figure | E_sc / E_int | slew ps | load fF |",
            "|---|---|---|---|",
            f"| least | {percent(found.least.share)} | {picoseconds(found.least.slew_s)} | {femtofarads(found.least.load_f)} |",
            f"| median | {percent(found.median)} | | |",
            f"| greatest | {percent(found.greatest.share)} | {picoseconds(found.greatest.slew_s)} | "
            f"{femtofarads(found.greatest.load_f)} |",
            "",
            f"{len(split.divisible)} of {total} grid points have a positive E_int, and E_sc exceeds E_int at "
            f"{sum(1 for point in split.divisible if share(point) > 1)} of them.",
        ]
    not_positive = split.not_positive
    if not_positive:
        lines += ["", f"E_int is not positive at {len(not_positive)} of {total} grid points.", "",
                  "| slew ps | points | loads fF |", "|---|---|---|"]
        slews = sorted({point.slew_s for point in not_positive})
        for slew in slews:
            loads = [point.load_f for point in not_positive if point.slew_s == slew]
            lines.append(f"| {picoseconds(slew)} | {len(loads)} | {', '.join(femtofarads(load) for load in loads)} |")
    return lines + [""]


def report(cells, command, started, revision, raw_root, figure_name):
    lines = [
        f"Generated by `{GENERATOR}`. Do not edit this file, run the target again.",
        "",
        "# Short-circuit share of internal energy",
        "",
        f"Run {run_line(command, started, revision)}, reading the raw results under `{raw_root}`.",
        "",
        "| cell | library | corner | verdict | passes | grid (slews x loads) | VDD V |",
        "|---|---|---|---|---|---|---|",
    ]
    for cell in cells:
        record = cell.record
        lines.append(f"| {cell.result.cell} | {cell.result.library} | {cell.result.corner} | {record['verdict']} | "
                     f"{record['passes']} | {len(record['slews_s'])} x {len(record['loads_f'])} | {cell.result.vdd:g} |")
    lines += [
        "",
        "We divide each grid point's short-circuit energy E_sc by its internal energy E_int. Both come from the",
        "raw results that `write` turns into the `short_circuit_power` and the `rise_power` or `fall_power`",
        "tables, so the share is that of the written tables at their grid points. The edge is the output's.",
        "",
        "- E_int is the supply energy of the edge window less its leakage energy and the load energy.",
        "- E_sc sums, over the stages, the charge that leaves VPWR and enters VGND through the same stage at",
        "  the same time, times VDD. Only the rail terminals of devices on a path from VPWR to VGND at the",
        "  arc's side state count. Every device of these two single-input cells lies on such a path.",
        "- On a falling output the rising input drives charge through the PMOS gate-source capacitance into",
        "  VPWR. That charge lowers E_int and is not part of E_sc, so E_int can lie below E_sc or below zero.",
        "- A point whose E_int is zero or negative has no share. We count and list it, and the figure leaves",
        "  it out.",
        "",
        f"`{figure_name}` shows the share against load for each slew, one panel per cell and edge.",
        "",
    ]
    for cell in cells:
        for split in cell.splits:
            lines += split_section(split)
    return "\n".join(lines)


# FIGURE

def draw(cells, path, caption):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.cm import ScalarMappable
    from matplotlib.colors import LogNorm

    splits = [split for cell in cells for split in cell.splits]
    columns = 2
    rows = math.ceil(len(splits) / columns)
    figure, axes = pyplot.subplots(rows, columns, figsize=(12, 4.4 * rows + 1.2), squeeze=False,
                                   layout="constrained")
    slews = [point.slew_s for split in splits for point in split.points]
    norm = LogNorm(vmin=min(slews) * 1e12, vmax=max(slews) * 1e12)
    colours = pyplot.get_cmap("viridis")
    for axis, split in zip(axes.flat, splits):
        drawn = 0
        for slew in sorted({point.slew_s for point in split.points}):
            row = [point for point in split.points if point.slew_s == slew]
            # A gap stays a gap, so that a line never joins points across a load where E_int is not positive
            shares = [share(point) * 100 if point.divisible and point.short_circuit_j > 0 else math.nan for point in row]
            drawn += sum(1 for value in shares if not math.isnan(value))
            axis.plot([point.load_f * 1e15 for point in row], shares, marker="o", markersize=3, linewidth=1,
                      color=colours(norm(slew * 1e12)))
        loads = [point.load_f * 1e15 for point in split.points]
        axis.set_xscale("log")
        axis.set_xlim(min(loads) / 1.3, max(loads) * 1.3)
        if drawn:
            axis.set_yscale("log")
        axis.set_title(f"{split.title}\n{drawn} of {len(split.points)} grid points drawn, "
                       f"{len(split.points) - drawn} without a positive share", fontsize=10)
        axis.set_xlabel("load (fF)")
        axis.set_ylabel("E_sc / E_int (%)")
        axis.grid(True, which="both", linewidth=0.3)
    for axis in axes.flat[len(splits):]:
        axis.set_visible(False)
    figure.colorbar(ScalarMappable(norm=norm, cmap=colours), ax=axes, label="input slew (ps)", shrink=0.6)
    figure.suptitle("Short-circuit share of internal energy against load, one line per slew")
    figure.supxlabel("\n".join(textwrap.wrap(caption, 150)), fontsize=8)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
    return path


# RUN

def run(root, command, raw_root=RAW, out=REPORT, figure=FIGURE, cells=CELLS, corner=CORNER):
    root = Path(root)
    started = datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    revision = commit(root)
    runs = []
    for library, cell in cells:
        folder = root / raw_root / library / corner / cell
        runs.append(read_cell(folder, lambda: current_digest(root, library, corner, cell)))
    command = f"ufcellpower {command}"
    caption = f"Generated by {GENERATOR}, run {run_line(command, started, revision).replace('`', '')}"
    text = report(runs, command, started, revision, raw_root, figure.name)
    figure_path = draw(runs, root / figure, caption)
    report_path = root / out
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(text)
    for cell in runs:
        for split in cell.splits:
            found = split.spread
            summary = "no share" if found is None else (
                f"least {percent(found.least.share)}, median {percent(found.median)}, greatest {percent(found.greatest.share)}")
            print(f"{split.title}: {summary}, E_int not positive at {len(split.not_positive)} of {len(split.points)}")
    print(f"wrote {report_path} and {figure_path}")
    return report_path, figure_path
