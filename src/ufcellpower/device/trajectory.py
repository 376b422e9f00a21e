import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import header as headers
from .. import inputs
from ..bench import ngspice
from ..bench.settings import DELAY_START, RAMP_SHARE, number
from ..errors import InputError, MeasurementError
from ..liberty.reader import read_written
from ..netlist import read_only_subcircuit
from .sweep import rows_text as rows_csv
from .sweep import write_atomic

BENCH = "trajectory"
STUDY_FILE = "short_circuit_parameters.csv"
REPORT = Path("reports/short_circuit_parameters.csv")
JOINED_GENERATOR = "make reports/short_circuit_parameters.csv (ufcellpower fit and ufcellpower join-study-sets)"
STATEMENT = ("# The study set of the short-circuit study: the alpha-power law fitted on each unit inverter's switching "
             "trajectory, not the written model, which is models/alpha_power.csv")
# The study's loads are those of the unit inverter's written load index at this corner, used at every corner
LOAD_CORNER = "nominal-bench"
EDGES = ("rise", "fall")
# A sample every this share of the input ramp at most
STEPS_PER_RAMP = 400
# Two loads closer than this share are one load
SAME_LOAD_SHARE = 1e-9
COLUMNS = ("flavour", "device", "role", "corner", "vdd", "temperature", "w_um", "l_um", "alpha", "ido_a_per_um",
           "vdo_v", "vth_v", "trajectory_rms_pct", "sweep_rms_pct", "samples", "cgd_f_per_um", "cgs_f_per_um",
           "cdb_f_per_um")
ROLES = ("nmos", "pmos")


@dataclass(frozen=True)
class Inverter:
    flavour: str
    cell: str
    netlist: Path
    vdd: float
    models: dict
    probes: dict
    nodes: tuple


@dataclass(frozen=True)
class Run:
    name: str
    input_edge: str
    slew_s: float
    loads_f: dict

    @property
    def ramp_s(self):
        return self.slew_s / RAMP_SHARE


@dataclass(frozen=True)
class Plan:
    inverters: tuple
    runs: tuple


@dataclass
class Samples:
    """Where one device of one unit inverter spends its time while the input ramps, in magnitudes."""
    flavour: str
    role: str
    vgs: np.ndarray
    vds: np.ndarray
    current: np.ndarray
    seconds: np.ndarray


# LOADS

def study_loads(root, flavour):
    """The first, middle and last load of the flavour's unit inverter's written load index."""
    cell = unit_cell(flavour)
    path = Path(root) / "liberty" / LOAD_CORNER / library_of(root, cell) / f"{cell}.lib"
    written = read_written(path, cell)
    index = headers.own_loads_f(written.max_capacitance_f)
    return (index[0], index[len(index) // 2], index[-1])


def trajectory_loads(loads):
    """The loads geometrically midway between neighbouring study loads. Three study loads have two such
    midpoints; the midpoint of the outer two is the middle load itself on a geometric index."""
    loads = tuple(float(load) for load in loads)
    if len(loads) < 2 or any(not (load > 0 and math.isfinite(load)) for load in loads):
        raise ValueError(f"the study takes two or more positive loads, not {loads!r}")
    midway = tuple(math.sqrt(lower * upper) for lower, upper in zip(loads, loads[1:]))
    for load in midway:
        if any(math.isclose(load, study, rel_tol=SAME_LOAD_SHARE) for study in loads):
            raise ValueError(f"trajectory load {load!r} F is also a study load of {loads!r}, so a study point "
                             "would be a fitting point")
    return midway


def unit_cell(flavour):
    return f"ufc_inv_{flavour}_1"


def library_of(root, cell):
    cells = inputs.load_cells(Path(root) / "inputs" / "cells.toml", root)
    for library in cells.libraries:
        try:
            cells.get(cell, library)
        except (KeyError, InputError):
            continue
        return library
    raise InputError(Path(root) / "inputs" / "cells.toml", None, f"no library lists {cell}")


# PLAN

def inverter(root, kit, corner, flavour):
    cell = unit_cell(flavour.name)
    netlist = Path(root) / "cells" / f"{cell}.spice"
    subcircuit = read_only_subcircuit(netlist)
    instance = f"xtrajectory_{flavour.name}"
    wanted = {"nmos": flavour.nmos, "pmos": flavour.pmos}
    probes, models = {}, {}
    for role, model in wanted.items():
        found = [device for device in subcircuit.devices if device.model == model]
        if len(found) != 1:
            raise InputError(netlist, subcircuit.line, f"{cell} holds {len(found)} devices of {model}, not one")
        probes[role] = f"@m.{instance}.{found[0].name}.m{model}[id]".lower()
        models[role] = model
    vdd = corner.supply[flavour.supply]
    rails = {"A": f"a_{flavour.name}", "Y": f"y_{flavour.name}", "VGND": "0", "VNB": "0",
             "VPWR": f"vpwr_{flavour.name}", "VPB": f"vpwr_{flavour.name}"}
    unknown = [port for port in subcircuit.ports if port not in rails]
    if unknown:
        raise InputError(netlist, subcircuit.line, f"{cell} has port {unknown[0]}, which the trajectory bench cannot tie")
    return Inverter(flavour.name, cell, netlist.resolve(), vdd, models, probes,
                    tuple(rails[port] for port in subcircuit.ports))


def plan(root, kit, corner, slews_s):
    """Each transient runs every unit inverter, each at its own trajectory load of the same position."""
    inverters = tuple(inverter(root, kit, corner, flavour) for flavour in kit.flavours.values())
    loads = {flavour: trajectory_loads(study_loads(root, flavour)) for flavour in kit.flavours}
    counts = {len(found) for found in loads.values()}
    if len(counts) != 1:
        raise ValueError(f"the flavours have unequal counts of trajectory loads: {loads!r}")
    count, = counts
    runs = []
    for input_edge in EDGES:
        for slew in slews_s:
            for position in range(count):
                runs.append(Run(f"{input_edge}:{number(slew)}:{position}", input_edge, slew,
                                {flavour: found[position] for flavour, found in loads.items()}))
    return Plan(inverters, tuple(runs)), loads


def deck_context(plan_found, folder):
    runs = []
    for index, run in enumerate(plan_found.runs):
        step = run.ramp_s / STEPS_PER_RAMP
        rising = run.input_edge == "rise"
        runs.append(dict(name=run.name, file=str(Path(folder) / data_file(index)), start=number(0.0 if rising else 1.0),
                         end=number(1.0 if rising else 0.0), ramp=number(run.ramp_s),
                         loads={flavour: number(load) for flavour, load in run.loads_f.items()},
                         step=number(step), stop=number(DELAY_START + run.ramp_s)))
    inverters = [dict(flavour=item.flavour, cell=item.cell, netlist=str(item.netlist), vdd=number(item.vdd),
                      nodes=" ".join(item.nodes), nmos=item.probes["nmos"], pmos=item.probes["pmos"])
                 for item in plan_found.inverters]
    return dict(inverters=inverters, runs=runs, delay_start=number(DELAY_START))


def data_file(index):
    return f"trajectory_{index}.txt"


# SAMPLES

def seconds_at(times, start, end):
    """The time each sample stands for inside [start, end]: half of each neighbouring interval."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) < 2:
        raise MeasurementError(f"a trajectory needs two or more samples, not {times.size}")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("trajectory sample times do not rise strictly")
    clipped = np.clip(times, start, end)
    edges = np.concatenate(([clipped[0]], (clipped[1:] + clipped[:-1]) / 2, [clipped[-1]]))
    return np.diff(edges)


def read_data(path, inverters, expected):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: the trajectory run wrote no table: {error.strerror}") from None
    if not lines:
        raise MeasurementError(f"{path}: the trajectory table is empty")
    names = lines[0].split()
    wanted = ["time"] + [name for item in inverters for name in
                         (f"v(a_{item.flavour})", f"v(y_{item.flavour})", item.probes["nmos"], item.probes["pmos"])]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise MeasurementError(f"{path}: the trajectory table lacks {missing[0]}")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: cannot read the trajectory table: {error}") from None
    if table.shape != (expected, len(names)) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: the trajectory table holds {table.shape[0]} rows of {table.shape[1]} "
                               f"where ngspice counted {expected:g} of {len(names)}, or a value that is not a number")
    return {name: table[:, names.index(name)] for name in wanted}


def samples_of(table, item, run):
    start, end = DELAY_START, DELAY_START + run.ramp_s
    times = table["time"]
    seconds = seconds_at(times, start, end)
    gate, output = table[f"v(a_{item.flavour})"], table[f"v(y_{item.flavour})"]
    # ngspice gives a BSIM4 device's channel current as a magnitude whichever way it flows, so only
    # samples with the device's own VDS positive are kept, where that magnitude is the law's current.
    found = {}
    for role in ROLES:
        vgs, vds = (gate, output) if role == "nmos" else (item.vdd - gate, item.vdd - output)
        current = np.abs(table[item.probes[role]])
        found[role] = Samples(item.flavour, role, vgs, vds, current, seconds)
    return found


def read_session(session, plan_found, folder):
    keys = [run.name for run in plan_found.runs]
    counts = ngspice.require(session.bench(BENCH), keys, ["samples"], session.deck)
    gathered = {(item.flavour, role): [] for item in plan_found.inverters for role in ROLES}
    for index, run in enumerate(plan_found.runs):
        table = read_data(Path(folder) / data_file(index), plan_found.inverters, counts[run.name]["samples"])
        for item in plan_found.inverters:
            for role, found in samples_of(table, item, run).items():
                gathered[item.flavour, role].append(found)
    return {key: join_samples(parts) for key, parts in gathered.items()}


def join_samples(parts):
    first = parts[0]
    joined = {name: np.concatenate([getattr(part, name) for part in parts])
              for name in ("vgs", "vds", "current", "seconds")}
    return Samples(first.flavour, first.role, **joined)


def chosen(samples, floor_a):
    """Samples inside the ramp, with the device's VDS positive and its current above the floor."""
    return (samples.seconds > 0) & (samples.vds > 0) & (samples.current > floor_a)


# STUDY SET FILE

@dataclass(frozen=True)
class Row:
    flavour: str
    device: str
    role: str
    corner: str
    vdd: float
    temperature: float
    w_um: float
    l_um: float
    alpha: float
    ido_a_per_um: float
    vdo_v: float
    vth_v: float
    trajectory_rms_pct: float
    sweep_rms_pct: float
    samples: int
    cgd_f_per_um: float
    cgs_f_per_um: float
    cdb_f_per_um: float


def rows_text(rows, generator, corners):
    return rows_csv(rows, COLUMNS, generator, corners, (STATEMENT,))


def write_rows(path, rows, generator, kit, corners):
    text = rows_text(rows, generator, corners)
    parse_rows(path, text, kit, corners)
    return write_atomic(path, text)


def read_rows(path, kit, corners):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(path, None, f"cannot read the study set: {error.strerror}") from None
    return parse_rows(path, text, kit, corners)


def parse_rows(path, text, kit, corners):
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# Generated by ") or not lines[0].endswith("Do not edit."):
        raise InputError(path, 1, "the first line does not name the file's generator")
    if len(lines) < 2 or lines[1] != STATEMENT:
        raise InputError(path, 2, "the second line does not say that the file is the study set, not the written model")
    number_ = 3
    while number_ <= len(lines) and lines[number_ - 1].startswith("#"):
        name = lines[number_ - 1][2:].split(" rows: ")[0]
        corner = next((item for item in corners if item.name == name), None)
        if corner is None or lines[number_ - 1] != f"# {name} rows: {corner.outside_model_range}":
            raise InputError(path, number_, f"unexpected comment line: '{lines[number_ - 1]}'")
        number_ += 1
    if number_ > len(lines) or next(csv.reader([lines[number_ - 1]])) != list(COLUMNS):
        raise InputError(path, number_, f"the header row is not {','.join(COLUMNS)}")
    known = {corner.name: corner for corner in corners}
    prefix = inputs.DEVICE_PREFIXES[kit.name]
    rows, seen = [], {}
    for line in range(number_ + 1, len(lines) + 1):
        values = next(csv.reader([lines[line - 1]]), [])
        if len(values) != len(COLUMNS):
            raise InputError(path, line, f"{len(values)} fields where the header has {len(COLUMNS)}")
        row = parse_row(path, line, dict(zip(COLUMNS, values)), kit, known, prefix)
        key = (row.flavour, row.role, row.corner)
        if key in seen:
            raise InputError(path, line, f"the {row.role} of {row.flavour} at {row.corner} is given twice, first at "
                                         f"line {seen[key]}")
        seen[key] = line
        rows.append(row)
    return rows


def parse_row(path, line, values, kit, corners, prefix):
    def fail(message):
        raise InputError(path, line, message)

    flavour = kit.flavours.get(values["flavour"])
    if flavour is None:
        fail(f"unknown flavour '{values['flavour']}'")
    if values["role"] not in ROLES:
        fail(f"role is nmos or pmos, not '{values['role']}'")
    model = flavour.nmos if values["role"] == "nmos" else flavour.pmos
    if values["device"] != model.removeprefix(prefix):
        fail(f"the {values['role']} of {flavour.name} is {model.removeprefix(prefix)}, not '{values['device']}'")
    corner = corners.get(values["corner"])
    if corner is None:
        fail(f"unknown corner '{values['corner']}'")
    numbers = {}
    for column in COLUMNS[4:]:
        text = values[column].strip()
        try:
            numbers[column] = int(text) if column == "samples" else float(text)
        except ValueError:
            fail(f"{column} is not a number: '{text}'")
        if not math.isfinite(numbers[column]):
            fail(f"{column} is {text}")
    width = kit.unit_nmos_w_um if values["role"] == "nmos" else kit.unit_pmos_w_um
    length = flavour.nmos_l_um if values["role"] == "nmos" else flavour.pmos_l_um
    expected = {"vdd": corner.supply[flavour.supply], "temperature": corner.temperature, "w_um": width, "l_um": length}
    for column, value in expected.items():
        if not math.isclose(numbers[column], value, rel_tol=1e-9, abs_tol=1e-12):
            fail(f"{column} {numbers[column]:g} differs from {value:g} of the {flavour.name} {values['role']} at "
                 f"{corner.name}")
    for column in ("alpha", "ido_a_per_um", "vdo_v", "samples", "cgd_f_per_um", "cgs_f_per_um", "cdb_f_per_um"):
        if numbers[column] <= 0:
            fail(f"{column} is not positive")
    if not 0 <= numbers["vth_v"] < numbers["vdd"]:
        fail(f"vth_v {numbers['vth_v']:g} is not between 0 and the supply")
    if numbers["trajectory_rms_pct"] < 0 or numbers["sweep_rms_pct"] < 0:
        fail("an RMS error is negative")
    return Row(values["flavour"], values["device"], values["role"], values["corner"], **numbers)


def join(paths, out, kit, corners):
    rows, origin = [], {}
    for path in paths:
        for row in read_rows(path, kit, corners):
            key = (row.flavour, row.role, row.corner)
            if key in origin:
                raise InputError(path, None, f"the {row.role} of {row.flavour} at {row.corner} is also in {origin[key]}")
            origin[key] = path
            rows.append(row)
    flavour_order = list(kit.flavours)
    corner_order = [corner.name for corner in corners]
    rows.sort(key=lambda row: (corner_order.index(row.corner), flavour_order.index(row.flavour), ROLES.index(row.role)))
    return write_rows(out, rows, JOINED_GENERATOR, kit, corners), rows
