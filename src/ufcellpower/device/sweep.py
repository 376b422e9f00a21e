import csv
import io
import math
import os
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from .. import inputs
from ..bench import ngspice
from ..errors import InputError, MeasurementError

DECK = "device_iv.sp"
SWEEP_FILE = "sweep.csv"
STEP_V = 0.05
# A few points below zero VDS show the overshoot region, where the law's linear expression is used
LOWEST_VDS_V = -0.1
# Sweep voltages are snapped to the grid and a printed point further off than this is refused
GRID_TOLERANCE_V = 1e-6
COLUMNS = ("device", "vgs_v", "vds_v", "id_a", "cgd_f", "cgs_f", "cdb_f")
CAPACITANCES = ("cgd", "cgs", "cdb")
TRAILER = "# rows "


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    flavour: str
    polarity: str
    w_um: float
    l_um: float
    supply: str

    @property
    def sign(self):
        return 1 if self.polarity == "nmos" else -1

    @property
    def instance(self):
        return f"m.x{self.name}.m{self.model}".lower()


@dataclass
class Sweep:
    device: Device
    vdd: float
    vgs: np.ndarray
    vds: np.ndarray
    current: np.ndarray
    trajectory_vgs: np.ndarray
    cgd_f: np.ndarray
    cgs_f: np.ndarray
    cdb_f: np.ndarray

    def current_at(self, vgs, vds):
        found = np.flatnonzero((np.abs(self.vgs - vgs) < GRID_TOLERANCE_V) & (np.abs(self.vds - vds) < GRID_TOLERANCE_V))
        if len(found) != 1:
            raise MeasurementError(f"sweep of {self.device.name} has {len(found)} points at VGS {vgs} V, VDS {vds} V")
        return float(self.current[found[0]])


def devices(kit):
    # nfet_01v8 serves svt and hvt at the same length, so it is listed once, under svt, the first flavour
    # that names it.
    prefix = inputs.DEVICE_PREFIXES[kit.name]
    listed = {}
    for flavour in kit.flavours.values():
        for polarity, model, length in (("nmos", flavour.nmos, flavour.nmos_l_um), ("pmos", flavour.pmos, flavour.pmos_l_um)):
            width = kit.unit_nmos_w_um if polarity == "nmos" else kit.unit_pmos_w_um
            device = Device(model.removeprefix(prefix), model, flavour.name, polarity, width, length, flavour.supply)
            known = listed.get(device.name)
            if known is None:
                listed[device.name] = device
            elif (known.l_um, known.supply) != (device.l_um, device.supply):
                raise ValueError(f"{model} appears in flavours {known.flavour} and {flavour.name} with different lengths or supplies")
    return list(listed.values())


def device_named(kit, name):
    for device in devices(kit):
        if device.name == name:
            return device
    known = ", ".join(device.name for device in devices(kit))
    raise InputError(kit.model_library, None, f"no device {name}; the devices are {known}")


def grid(vdd):
    vgs = np.round(np.arange(round(vdd / STEP_V) + 1) * STEP_V, 9)
    vds = np.round(LOWEST_VDS_V + np.arange(round((vdd - LOWEST_VDS_V) / STEP_V) + 1) * STEP_V, 9)
    if abs(vgs[-1] - vdd) > GRID_TOLERANCE_V or abs(vds[-1] - vdd) > GRID_TOLERANCE_V:
        raise InputError("inputs/corners.toml", None, f"supply {vdd} V is not a multiple of the {STEP_V} V sweep step")
    return vgs, vds


def number(value):
    return f"{value:.6g}"


# DECK

def render(root, kit, corner, chosen, trajectory=None):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(Path(root) / "decks")),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    entries = []
    for device in chosen:
        vdd = corner.supply[device.supply]
        # Refuses a supply that is not a whole number of steps
        grid(vdd)
        entries.append(dict(
            name=device.name, model=device.model, instance=device.instance, sign=device.sign,
            w_um=number(device.w_um), l_um=number(device.l_um), vdd=number(vdd),
            vds_start=number(device.sign * LOWEST_VDS_V), vds_stop=number(device.sign * vdd),
            vds_step=number(device.sign * STEP_V), vgs_stop=number(device.sign * vdd), vgs_step=number(device.sign * STEP_V),
        ))
    return environment.get_template(DECK).render(
        corner=corner.name, model_library=str(kit.model_library), process=corner.process,
        temperature=number(corner.temperature), devices=entries, trajectory_tolerance=number(GRID_TOLERANCE_V),
        trajectory=trajectory,
    )


def run(root, kit, corner, chosen, folder, trajectory=None):
    """The sweeps, and the session itself for the unit inverters' trajectories that it may also run."""
    session = ngspice.run(render(root, kit, corner, chosen, trajectory), folder, "device_iv")
    return [from_section(session.bench(device.name), device, corner.supply[device.supply], session.deck)
            for device in chosen], session


def from_section(section, device, vdd, source):
    vgs_grid, vds_grid = grid(vdd)
    keys = [str(index) for index in range(len(vgs_grid) * len(vds_grid))]
    values = ngspice.require(section, keys, ("vgs", "vds", "id"), source)
    points = []
    for key in keys:
        vgs = snap(values[key]["vgs"], vgs_grid, device, source)
        vds = snap(values[key]["vds"], vds_grid, device, source)
        printed = section.points[key]
        on_trajectory = abs(vgs + vds - vdd) < GRID_TOLERANCE_V
        given = [name for name in CAPACITANCES if name in printed]
        if on_trajectory and len(given) != len(CAPACITANCES):
            raise MeasurementError(f"{source}: bench {device.name} point {key} on the trajectory lacks capacitances")
        if given and not on_trajectory:
            raise MeasurementError(f"{source}: bench {device.name} point {key} off the trajectory prints {given[0]}")
        capacitances = [printed[name] for name in CAPACITANCES] if on_trajectory else [None] * len(CAPACITANCES)
        points.append((vgs, vds, values[key]["id"], *capacitances))

    def fail(message):
        raise MeasurementError(f"{source}: {message}")

    return assemble(device, vdd, points, fail)


def snap(value, values, device, source):
    nearest = values[np.argmin(np.abs(values - value))]
    if abs(nearest - value) > GRID_TOLERANCE_V:
        raise MeasurementError(f"{source}: bench {device.name} prints {value} V, off the {STEP_V} V grid")
    return float(nearest)


def assemble(device, vdd, points, fail):
    vgs_grid, vds_grid = grid(vdd)
    points = sorted(points, key=lambda point: (point[0], point[1]))
    seen = {(point[0], point[1]) for point in points}
    expected = {(float(vgs), float(vds)) for vgs in vgs_grid for vds in vds_grid}
    if len(seen) != len(points):
        fail(f"sweep of {device.name} repeats a point")
    if seen != expected:
        missing = sorted(expected - seen)
        extra = sorted(seen - expected)
        said = f"has VGS, VDS {extra[0]} off the grid" if extra else f"lacks VGS, VDS {missing[0]}"
        fail(f"sweep of {device.name} at {vdd} V {said} ({len(missing)} grid points missing)")
    table = np.array([point[:3] for point in points], dtype=float)
    trajectory = [point for point in points if point[3] is not None]
    if any(abs(point[0] + point[1] - vdd) > GRID_TOLERANCE_V for point in trajectory):
        fail(f"sweep of {device.name} gives capacitances off the trajectory")
    trajectory_vgs = np.array([point[0] for point in trajectory])
    if len(trajectory) != len(vgs_grid) or not np.allclose(trajectory_vgs, vgs_grid):
        fail(f"sweep of {device.name} has {len(trajectory)} trajectory points, not {len(vgs_grid)}")
    capacitances = np.array([point[3:] for point in trajectory], dtype=float)
    if not np.all(np.isfinite(table)) or not np.all(np.isfinite(capacitances)):
        fail(f"sweep of {device.name} holds a value that is not finite")
    return Sweep(device, vdd, table[:, 0], table[:, 1], table[:, 2], trajectory_vgs,
                 capacitances[:, 0], capacitances[:, 1], capacitances[:, 2])


# SWEEP FILE

def sweep_text(sweeps, generator):
    buffer = io.StringIO()
    buffer.write(f"# Generated by {generator} from decks/{DECK}. Do not edit.\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    rows = 0
    for sweep in sweeps:
        capacitances = dict(zip(np.round(sweep.trajectory_vgs, 9), zip(sweep.cgd_f, sweep.cgs_f, sweep.cdb_f)))
        for vgs, vds, current in zip(sweep.vgs, sweep.vds, sweep.current):
            on_trajectory = abs(vgs + vds - sweep.vdd) < GRID_TOLERANCE_V
            values = capacitances[round(vgs, 9)] if on_trajectory else ("", "", "")
            writer.writerow([sweep.device.name, number(vgs), number(vds), repr(float(current)),
                             *(value if value == "" else repr(float(value)) for value in values)])
            rows += 1
    buffer.write(f"{TRAILER}{rows}\n")
    return buffer.getvalue()


def formatted(value):
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def rows_text(rows, columns, generator, corners, statements=()):
    """A rows file: its generator, fixed statements, the model-range statement of each corner present, then
    the CSV."""
    buffer = io.StringIO()
    buffer.write(f"# Generated by {generator}. Do not edit.\n")
    for statement in statements:
        buffer.write(statement + "\n")
    present = {row.corner for row in rows}
    for corner in corners:
        if corner.name in present and corner.outside_model_range:
            buffer.write(f"# {corner.name} rows: {corner.outside_model_range}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(columns)
    for row in rows:
        writer.writerow([formatted(getattr(row, column)) for column in columns])
    return buffer.getvalue()


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # Written beside and renamed, so that an interrupted write never leaves a short file under the name
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)
    return path


def write_sweep(path, sweeps, generator):
    return write_atomic(path, sweep_text(sweeps, generator))


def read_sweep(path, kit, corner):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(path, None, f"cannot read the sweep: {error}") from error
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# Generated by ") or not lines[0].endswith("Do not edit."):
        raise InputError(path, 1, "the first line does not name the file's generator")
    if len(lines) < 3 or not lines[-1].startswith(TRAILER):
        raise InputError(path, len(lines), "truncated: the closing row count is missing")
    if not text.endswith("\n"):
        raise InputError(path, len(lines), "truncated: the last line has no end")
    try:
        count = int(lines[-1][len(TRAILER):])
    except ValueError:
        raise InputError(path, len(lines), f"garbled row count: '{lines[-1]}'") from None
    body = lines[1:-1]
    if count != len(body) - 1:
        raise InputError(path, len(lines), f"the file closes with {count} rows but holds {len(body) - 1}")
    reader = csv.reader(body)
    if next(reader) != list(COLUMNS):
        raise InputError(path, 2, f"the header row is not {','.join(COLUMNS)}")
    known = {device.name: device for device in devices(kit)}
    points = {}
    first_line = {}
    for line, values in enumerate(reader, start=3):
        if len(values) != len(COLUMNS):
            raise InputError(path, line, f"{len(values)} fields where the header has {len(COLUMNS)}")
        name = values[0]
        if name not in known:
            raise InputError(path, line, f"unknown device '{name}'")
        if name in first_line and list(points)[-1] != name:
            raise InputError(path, line, f"rows of {name} are not together")
        first_line.setdefault(name, line)
        numbers = [field(path, line, column, text) for column, text in zip(COLUMNS[1:4], values[1:4])]
        given = [text.strip() != "" for text in values[4:]]
        if any(given) and not all(given):
            raise InputError(path, line, "a capacitance is given without the others")
        capacitances = ([field(path, line, column, text) for column, text in zip(COLUMNS[4:], values[4:])]
                        if all(given) else [None] * len(CAPACITANCES))
        points.setdefault(name, []).append((*numbers, *capacitances))
    sweeps = []
    for name, rows in points.items():
        device = known[name]
        vdd = corner.supply[device.supply]

        def fail(message, line=first_line[name]):
            raise InputError(path, line, message)

        sweeps.append(assemble(device, vdd, rows, fail))
    return sweeps


def field(path, line, column, text):
    try:
        value = float(text)
    except ValueError:
        raise InputError(path, line, f"{column} is not a number: '{text}'") from None
    if not math.isfinite(value):
        raise InputError(path, line, f"{column} is {text}")
    return value
