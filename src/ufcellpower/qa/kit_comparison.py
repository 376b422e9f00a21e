import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from .. import header as headers
from .. import kit as kits
from ..bounds import read_spec
from ..errors import InputError, UfcError
from ..inputs import KIT_NETLIST, load_cells, load_corners
from ..liberty.misses import read_misses
from ..liberty.reader import Table, read_table, read_units, read_written, text_of
from ..logic import power_group
from ..reporting import commit

FIGURE = "kit-internal-power"
MISSES = Path("reports/misses.csv")
EDGES = ("rise_power", "fall_power")
# Our written index holds the kit's values to six significant digits (0.563059 pF for the kit's 0.5630591 pF
# at inv_4). A kit point within that rounding past our grid's end is taken at the end, which is no
# extrapolation.
ROUNDING = 5e-6
CONDITION_TOLERANCE = 1e-6


# KIT LIBERTY

@dataclass(frozen=True)
class KitLibrary:
    path: Path
    text: str = field(repr=False)
    time_s: float
    capacitance_f: float
    energy_j: float
    temperature: float
    voltage: float


@dataclass(frozen=True)
class KitPower:
    output: str
    related: str
    rise: Table
    fall: Table
    line: int


def kit_liberty_path(cells, corner):
    return kits.load_kit(cells.kit).header_liberty(corner.header)


def read_kit(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(path, None, f"cannot read the kit's Liberty: {error}")
    first_cell = re.search(r"^[ \t]*cell\s*\(", text, re.MULTILINE)
    head = text[:first_cell.start()] if first_cell else text.rstrip().removesuffix("}")
    try:
        library = parse_liberty(head + "}\n")
    except LibertyParserError as error:
        raise InputError(path, getattr(error, "line_num", None), f"cannot parse the kit's library header: {error}")
    time_s, capacitance_f, energy_j, _ = read_units(library, path)
    conditions = []
    for name in ("nom_temperature", "nom_voltage"):
        value = library.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise InputError(path, None, f"the library header has no numeric {name}")
        conditions.append(float(value))
    return KitLibrary(path, text, time_s, capacitance_f, energy_j, *conditions)


def kit_power(kit, cell):
    """The kit's internal_power groups on the cell's outputs, keyed (output, related pin)."""
    start = headers.cell_start(kit.text, cell)
    if start is None:
        raise InputError(kit.path, None, f"cell {cell} is not in the kit's Liberty")
    line = headers.line_of(kit.text, start)
    end = headers.group_end(kit.text, start, kit.path)
    try:
        library = parse_liberty("library (kit) {\n" + kit.text[start:end] + "\n}\n")
    except LibertyParserError as error:
        raise InputError(kit.path, line, f"cannot parse cell {cell}: {error}")
    found = {}
    for pin in library.get_groups("cell", cell)[0].get_groups("pin"):
        if text_of(pin.get("direction")) != "output":
            continue
        output = text_of(pin.args[0])
        for power in pin.get_groups("internal_power"):
            if power.get("related_pin") is None:
                raise InputError(kit.path, line, f"cell {cell} pin {output} has an internal_power group without "
                                                 "related_pin")
            related = text_of(power["related_pin"])
            where = f"cell {cell} pin {output} related pin {related}"
            if power.get("when") is not None:
                raise InputError(kit.path, line, f"{where}: the internal_power group has when "
                                                 f"\"{text_of(power['when'])}\", and the comparison takes one group "
                                                 "per related pin without a when")
            if (output, related) in found:
                raise InputError(kit.path, line, f"{where}: two internal_power groups")
            try:
                rise, fall = (read_table(power, name, kit.path) for name in EDGES)
            except InputError as error:
                raise InputError(kit.path, line, f"{where}: {error.message}") from error
            if (rise.index_1, rise.index_2) != (fall.index_1, fall.index_2):
                raise InputError(kit.path, line, f"{where}: rise_power and fall_power have different indexes")
            found[(output, related)] = KitPower(output, related, rise, fall, line)
    if not found:
        raise InputError(kit.path, line, f"cell {cell} has no internal_power group on an output pin")
    return found


def check_conditions(kit, corner, vdd):
    if (abs(kit.temperature - corner.temperature) > CONDITION_TOLERANCE
            or abs(kit.voltage - vdd) > CONDITION_TOLERANCE):
        raise InputError(kit.path, None, f"the kit's tables are at {kit.temperature:g} C and {kit.voltage:g} V and "
                                         f"corner {corner.name} is at {corner.temperature:g} C and {vdd:g} V, so the "
                                         "kit comparison does not apply")


# POINTS

@dataclass(frozen=True)
class State:
    when: str
    rise: float
    fall: float

    @property
    def total(self):
        return self.rise + self.fall


def smallest_state(states):
    return min(states, key=lambda state: state.total)


def largest_state(states):
    return max(states, key=lambda state: state.total)


def ratio_error(ours, kit):
    return ours / kit - 1.0


@dataclass(frozen=True)
class Point:
    output: str
    related: str
    slew_s: float
    load_f: float
    kit_rise: float
    kit_fall: float
    states: tuple
    vdd: float

    @property
    def kit_total(self):
        return self.kit_rise + self.kit_fall

    @property
    def mean_rise(self):
        return statistics.fmean(state.rise for state in self.states)

    @property
    def mean_fall(self):
        return statistics.fmean(state.fall for state in self.states)

    @property
    def error(self):
        return ratio_error(statistics.fmean(state.total for state in self.states), self.kit_total)

    @property
    def smallest_error(self):
        return ratio_error(smallest_state(self.states).total, self.kit_total)

    @property
    def largest_error(self):
        return ratio_error(largest_state(self.states).total, self.kit_total)

    @property
    def half_load_energy(self):
        return self.load_f * self.vdd ** 2 / 2.0

    @property
    def edge_errors(self):
        return ratio_error(self.mean_rise, self.kit_rise), ratio_error(self.mean_fall, self.kit_fall)

    @property
    def moved_errors(self):
        half = self.half_load_energy
        return ratio_error(self.mean_rise + half, self.kit_rise), ratio_error(self.mean_fall - half, self.kit_fall)


def median_pct(errors):
    return 100.0 * statistics.median(abs(error) for error in errors)


@dataclass
class CellComparison:
    cell: str
    points: list

    @property
    def related_pins(self):
        return sorted({point.related for point in self.points})

    @property
    def mean_pct(self):
        return median_pct(point.error for point in self.points)

    @property
    def smallest_pct(self):
        return median_pct(point.smallest_error for point in self.points)

    @property
    def largest_pct(self):
        return median_pct(point.largest_error for point in self.points)

    @property
    def edge_pct(self):
        return median_pct(error for point in self.points for error in point.edge_errors)

    @property
    def moved_pct(self):
        return median_pct(error for point in self.points for error in point.moved_errors)


def inside(axis, value, name, where, path):
    low, high = axis[0], axis[-1]
    if value < low * (1 - ROUNDING) or value > high * (1 + ROUNDING):
        raise InputError(path, None, f"{where}: the kit's point lies outside our {name} range {low:g} to {high:g}, "
                                     "and the comparison never extrapolates")
    return min(max(value, low), high)


def our_edges(written, tables, key, slew_s, load_f, where):
    values = []
    for name in EDGES:
        table = tables[name]
        group = f"{name} of {power_group(*key)}"
        x = inside(table.index_1, slew_s / written.time_s, f"index_1 of {group}", where, written.path)
        y = inside(table.index_2, load_f / written.capacitance_f, f"index_2 of {group}", where, written.path)
        values.append(table.at(x, y) * written.energy_j)
    return values


def pin_pairs(keys):
    return ", ".join("/".join(key) for key in sorted(keys)) or "none"


def compare_cell(kit, written, cell, vdd):
    kit_groups = kit_power(kit, cell)
    ours = {}
    for key, tables in written.power.items():
        ours.setdefault(key[:2], []).append((key, tables))
    if set(kit_groups) != set(ours):
        raise InputError(written.path, None, f"cell {cell}: output and related pins "
                                             f"{pin_pairs(set(ours) - set(kit_groups))} are ours alone and "
                                             f"{pin_pairs(set(kit_groups) - set(ours))} the kit's alone in {kit.path}")
    points = []
    for pins in sorted(kit_groups):
        group = kit_groups[pins]
        for row, slew in enumerate(group.rise.index_1):
            for column, load in enumerate(group.rise.index_2):
                slew_s, load_f = slew * kit.time_s, load * kit.capacitance_f
                kit_rise = group.rise.values[row][column] * kit.energy_j
                kit_fall = group.fall.values[row][column] * kit.energy_j
                where = f"cell {cell} related pin {pins[1]} at slew {slew_s * 1e12:.4g} ps, load {load_f * 1e15:.4g} fF"
                if kit_rise + kit_fall == 0:
                    raise InputError(kit.path, group.line, f"{where}: the kit's rise plus fall is exactly zero")
                if kit_rise == 0 or kit_fall == 0:
                    raise InputError(kit.path, group.line, f"{where}: a kit edge is exactly zero, so its per-edge "
                                                           "error has no value")
                states = tuple(State(key[2], *our_edges(written, tables, key, slew_s, load_f, where))
                               for key, tables in sorted(ours[pins]))
                points.append(Point(pins[0], pins[1], slew_s, load_f, kit_rise, kit_fall, states, vdd))
    return CellComparison(cell, points)


# VERDICTS

@dataclass
class Verdict:
    cell: str
    bound_pct: float
    listed: bool
    comparison: CellComparison = None
    problem: str = ""

    @property
    def status(self):
        if self.comparison is None:
            return "refused"
        if self.comparison.mean_pct <= self.bound_pct:
            return "listing must go" if self.listed else "pass"
        return "listed miss" if self.listed else "miss"

    @property
    def failed(self):
        return self.status in ("refused", "miss", "listing must go")

    def describe(self):
        if self.comparison is None:
            return f"{self.cell}: refused, {self.problem}"
        said = f"{self.cell}: median {self.comparison.mean_pct:.1f}% against {self.bound_pct:g}%"
        return said + {
            "pass": ", pass",
            "miss": f", miss, and {MISSES} does not list it",
            "listed miss": f", listed miss in {MISSES}",
            "listing must go": f", pass while {MISSES} lists it as a {FIGURE} miss, so its listing must go",
        }[self.status]


@dataclass
class Run:
    library: str
    corner: str
    vdd: float
    liberty_root: Path
    kit: KitLibrary
    bound_pct: float
    verdicts: list
    misses: list = field(default_factory=list)

    @property
    def failed(self):
        return [verdict for verdict in self.verdicts if verdict.failed]


def read_bound(root):
    try:
        return float(read_spec(root)["kit_internal_power"]["median_pct"])
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(Path(root) / "spec" / "accuracy.toml", None,
                         f"no [kit_internal_power] median_pct: {error!r}") from error


def compare_library(root, library, corner_name, liberty_root, names=(), kit_liberty=None):
    root = Path(root)
    cells = load_cells(root / "inputs" / "cells.toml", root)
    corner = load_corners(root / "inputs" / "corners.toml", cells).corner(corner_name)
    members = cells.in_library(library)
    own = [cell.name for cell in members if cell.netlist != KIT_NETLIST]
    if own:
        raise InputError(cells.path, None, f"library {library} holds cells on netlists other than the kit's "
                                           f"({', '.join(own)}), and the kit comparison judges plain kit netlists")
    vdd = corner.supply[cells.libraries[library].supply]
    kit = read_kit(kit_liberty or kit_liberty_path(cells, corner))
    check_conditions(kit, corner, vdd)
    bound = read_bound(root)
    misses = [miss for miss in read_misses(root / MISSES)
              if (miss.library, miss.corner, miss.figure) == (library, corner.name, FIGURE)]
    folder = Path(liberty_root) / corner.name / library
    if names:
        chosen = [cells.get(name, library).name for name in dict.fromkeys(names)]
    else:
        chosen = [cell.name for cell in members if (folder / f"{cell.name}.lib").exists()]
        if not chosen:
            raise InputError(folder, None, f"no per-cell library of {library} at {corner.name}")

    verdicts = []
    for name in chosen:
        listed = any(miss.cell == name for miss in misses)
        try:
            written = read_written(folder / f"{name}.lib", name)
            verdicts.append(Verdict(name, bound, listed, compare_cell(kit, written, name, vdd)))
        except UfcError as error:
            verdicts.append(Verdict(name, bound, listed, problem=str(error)))
    return Run(library, corner.name, vdd, Path(liberty_root), kit, bound, verdicts, misses)


# REPORT

def percent(value):
    return f"{value:.1f}%"


VERDICT_WORDS = {"pass": "pass", "miss": "miss", "listed miss": "listed miss",
                 "listing must go": "pass, listing must go"}


def report(run, command, revision):
    named = f"at commit {revision}" if revision else "outside a git checkout"
    lines = [
        "Written by `ufcellpower qa kit`. Do not edit this file, run `make kit-report` again.",
        "",
        "# Internal power against the kit",
        "",
        f"Run `{command}` {named}. It reads the per-cell libraries of {run.library} at {run.corner} "
        f"({run.vdd:g} V) under `{run.liberty_root}/` and the kit's `{run.kit.path.name}`.",
        "",
        "We compare our internal energy with the kit's at the grid points of the kit's own tables, for the",
        "cells on plain kit netlists.",
        "",
        "- At each related pin and point we add `rise_power` and `fall_power`, so the figure does not depend",
        "  on how either library splits the load's C_load x VDD^2 between the edges.",
        "- The kit writes one group per related pin with no `when` and we write one per side state, so ours is",
        "  the mean over the side states with equal weights.",
        "- Our tables are looked up bilinearly at the kit's points, which must lie inside our grid.",
        f"- The error is ours / kit - 1. A cell's figure is the median of its magnitude over every related pin",
        f"  and point, and it passes at or below the {run.bound_pct:g}% of `[kit_internal_power]` in "
        "`spec/accuracy.toml`.",
        "",
        "The last four columns are reported and not judged.",
        "",
        "- Smallest and largest state take, at each point, the side state of least or greatest rise plus fall",
        "  in place of the mean.",
        "- Per edge as written pools |ours / kit - 1| of `rise_power` and of `fall_power` over both edges.",
        "- The last column moves half of C_load x VDD^2 of each point from our fall to our rise first. The",
        "  kit's `fall_power` goes negative by about that much at large loads, which shows its split.",
        "",
        f"| cell | related pins | points | rise plus fall, state mean | verdict at {run.bound_pct:g}% | "
        "smallest state | largest state | per edge as written | per edge, half C_load x VDD^2 moved |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    refused = []
    for verdict in run.verdicts:
        found = verdict.comparison
        if found is None:
            lines.append(f"| {verdict.cell} | | | | refused | | | | |")
            refused.append(verdict)
            continue
        lines.append(f"| {verdict.cell} | {', '.join(found.related_pins)} | {len(found.points)} | "
                     f"{percent(found.mean_pct)} | {VERDICT_WORDS[verdict.status]} | {percent(found.smallest_pct)} | "
                     f"{percent(found.largest_pct)} | {percent(found.edge_pct)} | {percent(found.moved_pct)} |")
    lines.append("")
    if refused:
        lines += ["Refused cells:", ""] + [f"- {verdict.describe()}" for verdict in refused] + [""]
    measured = {verdict.cell for verdict in run.verdicts}
    if not run.misses:
        lines.append(f"No cell of {run.library} at {run.corner} is a listed {FIGURE} miss.")
    for miss in run.misses:
        said = (f"{miss.cell} is a listed miss of this figure. Line {miss.line} of `{MISSES}` gives {miss.error} "
                "and names the run that measured it.")
        if miss.cell not in measured:
            said += f" It has no per-cell library under `{run.liberty_root}/`, so this run does not measure it."
        lines.append(said)
    return "\n".join(lines) + "\n"


# RUN

def run(root, library, corner, liberty_root, names, report_path, command, kit_liberty=None):
    root = Path(root)
    found = compare_library(root, library, corner, liberty_root, names, kit_liberty)
    for verdict in found.verdicts:
        print(verdict.describe())
    if report_path is not None:
        path = root / report_path
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(report(found, command, commit(root)))
        print(f"wrote {path}")
    return found
