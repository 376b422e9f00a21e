import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from .. import header as headers
from ..bench import ngspice
from ..bench import run_folder as run_folders
from ..bench.settings import DELAY_START, RAMP_SHARE
from ..errors import InputError, MeasurementError
from ..liberty.reader import read_written
from ..logic import power_group
from ..netlist import read_only_subcircuit, read_subcircuit

CASES = Path("tests") / "cases" / "short_circuit_edges"
POINTS = "points.toml"

# The locked accuracy file holds neither figure, so they are given here once. Each written edge lies
# within EDGE_SHARE of its integral, and at a point that guards the swap the two edges lie APART_SHARE of
# the larger one apart, so that written edges that trade places miss by more than EDGE_SHARE.
EDGE_SHARE = 0.10
APART_SHARE = 0.25

EDGES = ("rise", "fall")
# Index values are printed with at least seven digits, so a grid point matches far closer than this
GRID_TOLERANCE = 1e-9
SETTLE_S = 3e-9
RAIL_SHARE = 1e-3
CURRENT_SHARE = 1e-3
BENCH = "short_circuit_edges"
SAMPLES = "samples.txt"
FEMTO = 1e15

CURRENT_COLUMN = re.compile(r"^i\(v([pg])_(rise|fall)_(\d+)\)$")
OUTPUT_COLUMN = re.compile(r"^v\(out_(rise|fall)\)$")
STAGE_RAIL = re.compile(r"^(vpwr|vgnd)_\w+$", re.IGNORECASE)
POINT_KEYS = {"cell", "library", "corner", "output", "related_pin", "when", "slew_s", "load_f", "deck"}
OPTIONAL_KEYS = {"netlist", "guards_swap", "settle_s"}


# NAMED POINTS

@dataclass(frozen=True)
class Point:
    cell: str
    library: str
    corner: str
    output: str
    related_pin: str
    when: str
    slew_s: float
    load_f: float
    deck: str
    netlist: str | None = None
    guards_swap: bool = True
    settle_s: float = SETTLE_S

    @property
    def group(self):
        return power_group(self.output, self.related_pin, self.when)

    @property
    def place(self):
        return (self.cell, self.library, self.corner, self.group, self.slew_s, self.load_f)

    def describe(self):
        return (f"{self.cell} of {self.library} at {self.corner}, internal_power {self.group}, "
                f"slew {self.slew_s * 1e12:.6g} ps, load {self.load_f * 1e15:.6g} fF")


def read_points(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(path, None, "missing file of named points")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(path, None, f"garbled file: {error}") from error
    entries = data.get("point")
    if not isinstance(entries, list) or not entries:
        raise InputError(path, None, "holds no [[point]]")
    points = []
    for number, entry in enumerate(entries, 1):
        missing = POINT_KEYS - set(entry)
        unknown = set(entry) - POINT_KEYS - OPTIONAL_KEYS
        if missing or unknown:
            raise InputError(path, None, f"point {number}: missing {sorted(missing)}, unknown {sorted(unknown)}")
        texts = {key: entry[key] for key in POINT_KEYS - {"slew_s", "load_f"}}
        netlist = entry.get("netlist")
        if not all(isinstance(value, str) for value in [*texts.values(), netlist or ""]):
            raise InputError(path, None, f"point {number}: names must be strings")
        if not all(isinstance(entry[key], float) and entry[key] > 0 for key in ("slew_s", "load_f")):
            raise InputError(path, None, f"point {number}: slew_s and load_f must be positive numbers")
        guards_swap = entry.get("guards_swap", True)
        if not isinstance(guards_swap, bool):
            raise InputError(path, None, f"point {number}: guards_swap must be true or false")
        settle_s = entry.get("settle_s", SETTLE_S)
        if not isinstance(settle_s, float) or settle_s <= 0:
            raise InputError(path, None, f"point {number}: settle_s must be a positive number")
        point = Point(**texts, slew_s=entry["slew_s"], load_f=entry["load_f"], netlist=netlist,
                      guards_swap=guards_swap, settle_s=settle_s)
        if any(other.place == point.place for other in points):
            raise InputError(path, None, f"point {number}: {point.describe()} is named twice")
        points.append(point)
    if not any(point.guards_swap for point in points):
        raise InputError(path, None, "no point guards the swap, so swapped rise_power and fall_power could pass")
    return points


def find_points(points, cell, library, corner):
    found = [point for point in points if (point.cell, point.library, point.corner) == (cell, library, corner)]
    if not found:
        raise MeasurementError(f"no named point for {cell} of {library} at {corner}, the check needs one or "
                               f"more in {CASES / POINTS}")
    return found


# WRITTEN TABLES

def grid_position(index, value, what, path, group):
    found = [position for position, entry in enumerate(index) if math.isclose(entry, value, rel_tol=GRID_TOLERANCE)]
    if len(found) != 1:
        raise MeasurementError(f"{path}: {what} {value:.10g} lies off the index of short_circuit_power in {group} "
                               f"({', '.join(f'{entry:g}' for entry in index)}); the check reads a grid point, "
                               "never an interpolation")
    return found[0]


def written_edges(written, point):
    tables = written.power.get((point.output, point.related_pin, point.when))
    if tables is None:
        raise MeasurementError(f"{written.path} has no internal_power of {point.group}")
    energies = {}
    for edge in EDGES:
        table = tables[f"short_circuit_{edge}_power"]
        row = grid_position(table.index_1, point.slew_s / written.time_s, "slew", written.path, point.group)
        column = grid_position(table.index_2, point.load_f / written.capacitance_f, "load", written.path, point.group)
        energies[edge] = table.values[row][column] * written.energy_j
    return energies


def apart(energies):
    return abs(energies["rise"] - energies["fall"]) / max(energies.values())


def refuse_close(point, what, energies):
    figures = ", ".join(f"{edge} {energies[edge] * FEMTO:.4g} fJ" for edge in EDGES)
    if not all(energies[edge] > 0 for edge in EDGES):
        raise MeasurementError(f"{point.describe()}: {what} short-circuit energy {figures}, "
                               "an edge without short-circuit energy cannot be judged")
    if point.guards_swap and apart(energies) < APART_SHARE:
        raise MeasurementError(f"{point.describe()}: {what} short-circuit energy {figures} lies "
                               f"{100 * apart(energies):.2f}% apart, less than {100 * APART_SHARE:g}%, so "
                               "swapped edges could pass; name another point")


# HAND DECK

def netlist_of(root, point, target):
    """The cell's own netlist, or a copy under the cases whose stages reach the rails through ports of
    their own, refused unless its transistors are the cell's."""
    own = target.cell.netlist_path(target.kit, root)
    if point.netlist is None:
        return own
    copy = Path(root) / CASES / point.netlist
    copied = sorted(on_rails(device) for device in read_only_subcircuit(copy).devices)
    kept = sorted(on_rails(device) for device in read_subcircuit(own, point.cell).devices)
    if copied != kept:
        first = next((pair for pair in zip(copied, kept) if pair[0] != pair[1]), None)
        said = f"first difference {first[0]} against {first[1]}" if first else f"{len(copied)} against {len(kept)} devices"
        raise InputError(copy, None, f"its transistors differ from {point.cell} in {own}: {said}")
    return copy


def on_rails(device):
    nodes = tuple(STAGE_RAIL.sub(r"\1", node).lower() for node in device.nodes)
    return device.name.lower(), device.model, nodes, tuple(sorted(device.params.items()))


def spice_number(value):
    return f"{value:.12g}"


def stop_time(point):
    return DELAY_START + point.slew_s / RAMP_SHARE + point.settle_s


def render_deck(root, point, target, netlist, stop):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(Path(root) / CASES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        template = environment.get_template(point.deck)
    except jinja2.TemplateNotFound:
        raise InputError(Path(root) / CASES / point.deck, None, "missing deck") from None
    return template.render(
        corner=target.corner.name, model_library=str(target.kit.model_library), process=target.corner.process,
        temperature=spice_number(target.corner.temperature), vdd=spice_number(target.vdd),
        netlist=str(Path(netlist).resolve()), delay_start=spice_number(DELAY_START),
        ramp_end=spice_number(DELAY_START + point.slew_s / RAMP_SHARE), load=spice_number(point.load_f),
        stop=spice_number(stop), bench=BENCH, samples=SAMPLES)


# DECK RESULT

def read_samples(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing, the deck wrote no samples")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty, the deck wrote no samples")
    names = lines[0].split()
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise MeasurementError(f"{path}:1: expected a header of distinct columns starting with time, read {lines[0]!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: a value is not finite: {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} samples, an integral needs two or more")
    data = np.asarray(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        raise MeasurementError(f"{path}:{int(np.argmax(steps <= 0)) + 3}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def edge_columns(columns, path):
    stages = {edge: {} for edge in EDGES}
    outputs = {}
    for name, values in columns.items():
        if name == "time":
            continue
        match = CURRENT_COLUMN.match(name)
        if match:
            rail, edge, index = match.groups()
            stages[edge].setdefault(int(index), {})["power" if rail == "p" else "ground"] = values
            continue
        match = OUTPUT_COLUMN.match(name)
        if match:
            outputs[match.group(1)] = values
            continue
        raise MeasurementError(f"{path}: column {name} is neither a stage's rail current nor an output")
    for edge in EDGES:
        if not stages[edge] or edge not in outputs:
            raise MeasurementError(f"{path}: the {edge} edge lacks stage currents or its output")
        for index, rails in stages[edge].items():
            if set(rails) != {"power", "ground"}:
                raise MeasurementError(f"{path}: stage {index} of the {edge} edge lacks one of its rail currents")
    if set(stages["rise"]) != set(stages["fall"]):
        raise MeasurementError(f"{path}: the edges have different stages, {sorted(stages['rise'])} and "
                               f"{sorted(stages['fall'])}")
    return stages, outputs


def crowbar(power, ground):
    return np.maximum(0.0, np.minimum(power, ground))


def trapezoid(time, values):
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(time)))


def integrate(columns, vdd, path):
    """VDD times the sum over stages of the integral of max(0, min(i_P,k, i_G,k)), per output edge, after
    each output has settled at its rail."""
    time = columns["time"]
    stages, outputs = edge_columns(columns, path)
    energies = {}
    for edge in EDGES:
        start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        output = outputs[edge]
        if abs(output[0] - start) > RAIL_SHARE * vdd or abs(output[-1] - end) > RAIL_SHARE * vdd:
            raise MeasurementError(f"{path}: the {edge} output runs from {output[0]:.6g} V to {output[-1]:.6g} V, "
                                   f"not from {start:g} V to {end:g} V within {RAIL_SHARE:g} of VDD")
        current = sum(crowbar(rails["power"], rails["ground"]) for rails in stages[edge].values())
        if current.max() <= 0 or current[-1] > CURRENT_SHARE * current.max():
            raise MeasurementError(f"{path}: the {edge} edge's short-circuit current ends at {current[-1]:.4g} A "
                                   f"against a peak of {current.max():.4g} A, so it has not settled")
        energies[edge] = vdd * trapezoid(time, current)
    return energies


# VERDICT

@dataclass(frozen=True)
class Edge:
    edge: str
    written_j: float
    integrated_j: float

    @property
    def error(self):
        return self.written_j / self.integrated_j - 1

    @property
    def passed(self):
        return abs(self.written_j - self.integrated_j) <= EDGE_SHARE * self.integrated_j


@dataclass(frozen=True)
class Verdict:
    point: Point
    path: Path
    edges: tuple

    @property
    def passed(self):
        return all(edge.passed for edge in self.edges)

    @property
    def swapped(self):
        """Each written edge within the bound of the other edge's integral, at a point that guards the swap"""
        if not self.point.guards_swap:
            return False
        rise, fall = self.edges
        return (abs(rise.written_j - fall.integrated_j) <= EDGE_SHARE * fall.integrated_j
                and abs(fall.written_j - rise.integrated_j) <= EDGE_SHARE * rise.integrated_j)


def judge(point, path, written, integrated):
    refuse_close(point, "written", written)
    refuse_close(point, "integrated", integrated)
    return Verdict(point, Path(path), tuple(Edge(edge, written[edge], integrated[edge]) for edge in EDGES))


def check_point(root, point, liberty_root, run_folder):
    root = Path(root)
    target = headers.load_target(root, point.cell, point.library, point.corner)
    path = Path(liberty_root) / point.corner / point.library / f"{point.cell}.lib"
    written = written_edges(read_written(path, point.cell), point)
    refuse_close(point, "written", written)
    netlist = netlist_of(root, point, target)
    stop = stop_time(point)
    with run_folders.claim(run_folder):
        session = ngspice.run(render_deck(root, point, target, netlist, stop), run_folder, BENCH)
        session.bench(BENCH)
        samples = Path(run_folder) / SAMPLES
        integrated = integrate(read_samples(samples), target.vdd, samples)
    return judge(point, path, written, integrated)


def check(root, cell_name, library, corner_name, liberty_root, run_folder):
    """Every named point of the cell, each in a run folder of its own under run_folder"""
    points = find_points(read_points(Path(root) / CASES / POINTS), cell_name, library, corner_name)
    return [check_point(root, point, liberty_root, Path(run_folder) / f"point_{number}")
            for number, point in enumerate(points, 1)]


# REPORT LINES

def describe(verdict):
    lines = [f"short-circuit edges of {verdict.point.describe()}, written in {verdict.path}"]
    for edge in verdict.edges:
        said = "within" if edge.passed else "past"
        lines.append(f"{edge.edge}_power: written {edge.written_j * FEMTO:.4g} fJ, integrated "
                     f"{edge.integrated_j * FEMTO:.4g} fJ, {100 * edge.error:+.2f}%, {said} "
                     f"{100 * EDGE_SHARE:g}% of the integral")
    if verdict.passed:
        lines.append(f"{verdict.point.cell}: both edges within {100 * EDGE_SHARE:g}% of the integral")
    else:
        past = sum(not edge.passed for edge in verdict.edges)
        lines.append(f"{verdict.point.cell}: {past} of 2 edges past {100 * EDGE_SHARE:g}% of the integral")
        if verdict.swapped:
            lines.append(f"{verdict.point.cell}: each written edge lies within {100 * EDGE_SHARE:g}% of the "
                         "other edge's integral, as if rise_power and fall_power were swapped")
    return lines
