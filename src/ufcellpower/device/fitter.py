import csv
import io
import math
import re
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import lmfit
import numpy as np

from .. import header as headers
from .. import inputs
from .. import kit as kits
from ..bench import run_folder
from ..errors import InputError, MeasurementError
from . import sweep as sweeps
from .sweep import formatted, write_atomic
from . import trajectory as trajectories
from .law import Law

KIT = "sky130"
FIT_FILE = "alpha_power.csv"
MISSES_FILE = "misses.csv"
FIT_ROOT = Path("build/fit")
RUN_ROOT = Path("build/run/fit")
MODELS = Path("models/alpha_power.csv")
JOINED_GENERATOR = "make models/alpha_power.csv (ufcellpower fit and ufcellpower join-fits)"
COLUMNS = ("device", "flavour", "corner", "vdd", "temperature", "w_um", "l_um", "alpha", "ido_a_per_um", "vdo_v",
           "vth_v", "rms_pct", "worst_pct", "cgd_f_per_um", "cgs_f_per_um", "cdb_f_per_um")
MISS_COLUMNS = ("device", "flavour", "corner", "rms_pct", "worst_pct", "ido_pct", "alpha", "ido_a_per_um", "vdo_v",
                "vth_v", "reason")
COMPARED = ("alpha", "ido_a_per_um", "vdo_v", "vth_v", "cgd_f_per_um", "cgs_f_per_um", "cdb_f_per_um")
STATEMENT = re.compile(r"^# (\S+) rows: (.+)$")

# FIT SETTINGS
# Starting values are the same for every device and corner, scaled by the supply and the measured
# ID(VDD, VDD), and there are no restarts, so a fit is repeatable.
START_ALPHA = 1.3
START_VDO_SHARE = 0.5
START_VTH_SHARE = 0.25
ALPHA_RANGE = (0.5, 4.0)
VDO_RANGE_SHARE = (0.01, 3.0)
VTH_RANGE_SHARE = (0.0, 0.9)
MAX_EVALUATIONS = 2000
# A refit must give every compared figure of the committed row within this share
REFIT_SHARE = 0.01


@dataclass(frozen=True)
class Bounds:
    rms_pct: float
    ido_pct: float
    current_floor: float


@dataclass(frozen=True)
class Check:
    rms_pct: float
    worst_pct: float
    ido_pct: float
    points: int
    reasons: tuple

    @property
    def passed(self):
        return not self.reasons


@dataclass(frozen=True)
class Row:
    device: str
    flavour: str
    corner: str
    vdd: float
    temperature: float
    w_um: float
    l_um: float
    alpha: float
    ido_a_per_um: float
    vdo_v: float
    vth_v: float
    rms_pct: float
    worst_pct: float
    cgd_f_per_um: float
    cgs_f_per_um: float
    cdb_f_per_um: float
    line: int = field(default=None, compare=False)

    def law(self):
        return Law(self.alpha, self.ido_a_per_um * self.w_um, self.vdo_v, self.vth_v, self.vdd)


@dataclass(frozen=True)
class Miss:
    device: str
    flavour: str
    corner: str
    rms_pct: float
    worst_pct: float
    ido_pct: float
    alpha: float
    ido_a_per_um: float
    vdo_v: float
    vth_v: float
    reason: str

    def describe(self):
        return f"{self.device} ({self.flavour}) at {self.corner} refused: {self.reason}"


@dataclass
class Fitted:
    sweep: object
    law: Law
    check: Check


def read_bounds(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())["fitter"]
        bounds = Bounds(float(table["rms_pct"]), float(table["ido_pct"]), float(table["current_floor"]))
    except OSError as error:
        raise InputError(path, None, f"cannot read the accuracy bounds: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(path, None, f"garbled file: {error}") from error
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(path, None, f"[fitter] needs rms_pct, ido_pct and current_floor: {error!r}") from error
    if min(bounds.rms_pct, bounds.ido_pct) <= 0 or not 0 < bounds.current_floor < 1:
        raise InputError(path, None, "[fitter] bounds must be positive and current_floor below 1")
    return bounds


# FIT AND CHECK

def fitted_points(sweep, floor):
    reference = sweep.current_at(sweep.vdd, sweep.vdd)
    return (sweep.vds >= -sweeps.GRID_TOLERANCE_V) & (sweep.current > floor * reference)


def relative_error(law, sweep, chosen):
    return law.drain_current(sweep.vgs[chosen], sweep.vds[chosen]) / sweep.current[chosen] - 1.0


def check(law, sweep, bounds):
    chosen = fitted_points(sweep, bounds.current_floor)
    error = relative_error(law, sweep, chosen)
    rms_pct = 100 * math.sqrt(float(np.mean(error ** 2)))
    worst_pct = 100 * float(np.max(np.abs(error)))
    ido_pct = 100 * (law.drain_current(sweep.vdd, sweep.vdd) / sweep.current_at(sweep.vdd, sweep.vdd) - 1.0)
    reasons = []
    if rms_pct > bounds.rms_pct:
        reasons.append(f"RMS error {rms_pct:.2f}% over {int(chosen.sum())} points exceeds {bounds.rms_pct:g}%")
    if abs(ido_pct) > bounds.ido_pct:
        reasons.append(f"ID(VDD, VDD) {ido_pct:+.2f}% off exceeds {bounds.ido_pct:g}%")
    return Check(rms_pct, worst_pct, ido_pct, int(chosen.sum()), tuple(reasons))


def starting_parameters(vdd, reference):
    parameters = lmfit.Parameters()
    parameters.add("alpha", value=START_ALPHA, min=ALPHA_RANGE[0], max=ALPHA_RANGE[1])
    parameters.add("ido_a", value=reference, min=0.0)
    parameters.add("vdo_v", value=START_VDO_SHARE * vdd, min=VDO_RANGE_SHARE[0] * vdd, max=VDO_RANGE_SHARE[1] * vdd)
    parameters.add("vth_v", value=START_VTH_SHARE * vdd, min=VTH_RANGE_SHARE[0] * vdd, max=VTH_RANGE_SHARE[1] * vdd)
    return parameters


def law_of(values, vdd):
    return Law(values["alpha"], values["ido_a"], values["vdo_v"], values["vth_v"], vdd)


def minimise(residual, parameters):
    # lmfit's report of correlations divides by a zero error bar when a fit is exact. The fit does not
    # use that report, so the warning is silenced here only.
    with np.errstate(invalid="ignore", divide="ignore"):
        return lmfit.minimize(residual, parameters, method="least_squares", max_nfev=MAX_EVALUATIONS)


def fit(sweep, bounds):
    vdd = sweep.vdd
    chosen = fitted_points(sweep, bounds.current_floor)

    def residual(parameters):
        return relative_error(law_of(parameters.valuesdict(), vdd), sweep, chosen)

    result = minimise(residual, starting_parameters(vdd, sweep.current_at(vdd, vdd)))
    law = law_of(result.params.valuesdict(), vdd)
    found = check(law, sweep, bounds)
    if not result.success:
        found = Check(found.rms_pct, found.worst_pct, found.ido_pct, found.points,
                      found.reasons + (f"no convergence in {result.nfev} evaluations: {result.message}",))
    return Fitted(sweep, law, found)


# STUDY SET

@dataclass
class StudyFit:
    law: Law
    trajectory_rms_pct: float
    sweep_rms_pct: float
    samples: int


def fit_trajectory(sweep, samples, bounds):
    """The same four parameters fitted on the samples of a switching trajectory, each weighted by the time
    it stands for, above the fitter's floor of ID(VDD, VDD)."""
    vdd = sweep.vdd
    reference = sweep.current_at(vdd, vdd)
    chosen = trajectories.chosen(samples, bounds.current_floor * reference)
    if chosen.sum() <= len(starting_parameters(vdd, reference)):
        raise MeasurementError(f"the {samples.role} of {samples.flavour} has {int(chosen.sum())} trajectory samples "
                               f"above {bounds.current_floor:g} of ID(VDD, VDD), too few for a fit")
    vgs, vds, current = samples.vgs[chosen], samples.vds[chosen], samples.current[chosen]
    shares = samples.seconds[chosen] / samples.seconds[chosen].sum()
    root_shares = np.sqrt(shares)

    def error(law):
        return law.drain_current(vgs, vds) / current - 1.0

    def residual(parameters):
        return root_shares * error(law_of(parameters.valuesdict(), vdd))

    result = minimise(residual, starting_parameters(vdd, reference))
    if not result.success:
        raise MeasurementError(f"the trajectory fit of the {samples.role} of {samples.flavour} did not converge in "
                               f"{result.nfev} evaluations: {result.message}")
    law = law_of(result.params.valuesdict(), vdd)
    trajectory_rms = 100 * math.sqrt(float(np.sum(shares * error(law) ** 2)))
    return StudyFit(law, trajectory_rms, check(law, sweep, bounds).rms_pct, int(chosen.sum()))


def study_row(study, sweep, flavour, role, corner):
    device = sweep.device
    law = study.law
    return trajectories.Row(
        flavour, device.name, role, corner.name, sweep.vdd, corner.temperature, device.w_um, device.l_um, law.alpha,
        law.ido_a / device.w_um, law.vdo_v, law.vth_v, study.trajectory_rms_pct, study.sweep_rms_pct, study.samples,
        trajectory_average(sweep, sweep.cgd_f), trajectory_average(sweep, sweep.cgs_f),
        trajectory_average(sweep, sweep.cdb_f))


def study_set(kit, corner, measured, samples, bounds):
    prefix = inputs.DEVICE_PREFIXES[kit.name]
    by_name = {sweep.device.name: sweep for sweep in measured}
    rows = []
    for flavour in kit.flavours.values():
        for role, model in (("nmos", flavour.nmos), ("pmos", flavour.pmos)):
            sweep = by_name[model.removeprefix(prefix)]
            study = fit_trajectory(sweep, samples[flavour.name, role], bounds)
            rows.append(study_row(study, sweep, flavour.name, role, corner))
    return rows


def trajectory_average(sweep, values):
    span = sweep.trajectory_vgs[-1] - sweep.trajectory_vgs[0]
    return float(np.trapezoid(values, sweep.trajectory_vgs) / span / sweep.device.w_um)


def row_of(fitted, corner):
    sweep, law, found = fitted.sweep, fitted.law, fitted.check
    device = sweep.device
    return Row(
        device.name, device.flavour, corner.name, sweep.vdd, corner.temperature, device.w_um, device.l_um,
        law.alpha, law.ido_a / device.w_um, law.vdo_v, law.vth_v, found.rms_pct, found.worst_pct,
        trajectory_average(sweep, sweep.cgd_f), trajectory_average(sweep, sweep.cgs_f),
        trajectory_average(sweep, sweep.cdb_f),
    )


def miss_of(fitted, corner):
    device, law, found = fitted.sweep.device, fitted.law, fitted.check
    return Miss(device.name, device.flavour, corner.name, found.rms_pct, found.worst_pct, found.ido_pct,
                law.alpha, law.ido_a / device.w_um, law.vdo_v, law.vth_v, "; ".join(found.reasons))


# ROWS FILES

def fits_text(rows, generator, corners):
    return sweeps.rows_text(rows, COLUMNS, generator, corners)


def write_fits(path, rows, generator, kit, corners):
    text = fits_text(rows, generator, corners)
    parse_fits(path, text, kit, corners)
    return write_atomic(path, text)


def read_fits(path, kit, corners, bounds=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(path, None, f"cannot read the fitted parameters: {error.strerror}") from None
    return parse_fits(path, text, kit, corners, bounds)


def parse_fits(path, text, kit, corners, bounds=None):
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# Generated by ") or not lines[0].endswith("Do not edit."):
        raise InputError(path, 1, "the first line does not name the file's generator")
    statements = {}
    number = 2
    while number <= len(lines) and lines[number - 1].startswith("#"):
        match = STATEMENT.match(lines[number - 1])
        if not match:
            raise InputError(path, number, f"unexpected comment line: '{lines[number - 1]}'")
        name, said = match.groups()
        corner = known_corner(path, number, corners, name)
        if corner.outside_model_range is None:
            raise InputError(path, number, f"corner {name} lies inside the models' range and needs no statement")
        if said != corner.outside_model_range:
            raise InputError(path, number, f"the statement of {name} differs from {corners.path}")
        if name in statements:
            raise InputError(path, number, f"corner {name} has a second statement")
        statements[name] = number
        number += 1
    if number > len(lines) or next(csv.reader([lines[number - 1]])) != list(COLUMNS):
        raise InputError(path, number, f"the header row is not {','.join(COLUMNS)}")
    known = {device.name: device for device in sweeps.devices(kit)}
    rows = []
    seen = {}
    for line in range(number + 1, len(lines) + 1):
        values = next(csv.reader([lines[line - 1]]), [])
        if len(values) != len(COLUMNS):
            raise InputError(path, line, f"{len(values)} fields where the header has {len(COLUMNS)}")
        row = parse_row(path, line, dict(zip(COLUMNS, values)), known, corners, bounds)
        key = (row.device, row.corner)
        if key in seen:
            raise InputError(path, line, f"{row.device} at {row.corner} is given twice, first at line {seen[key]}")
        seen[key] = line
        rows.append(row)
    present = {row.corner for row in rows}
    for corner in corners:
        if corner.name in present and corner.outside_model_range and corner.name not in statements:
            raise InputError(path, 1, f"rows of {corner.name} lack the statement that the corner lies outside "
                                      "the models' range")
    for name, line in statements.items():
        if name not in present:
            raise InputError(path, line, f"a statement of {name}, which has no rows")
    return rows


def known_corner(path, line, corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    raise InputError(path, line, f"unknown corner '{name}'")


def parse_row(path, line, values, known, corners, bounds):
    def fail(message):
        raise InputError(path, line, message)

    device = known.get(values["device"])
    if device is None:
        fail(f"unknown device '{values['device']}'")
    if values["flavour"] != device.flavour:
        fail(f"{device.name} is fitted under flavour {device.flavour}, not '{values['flavour']}'")
    corner = known_corner(path, line, corners, values["corner"])
    numbers = {}
    for column in COLUMNS[3:]:
        text = values[column].strip()
        try:
            numbers[column] = float(text)
        except ValueError:
            fail(f"{column} is not a number: '{text}'")
        if not math.isfinite(numbers[column]):
            fail(f"{column} is {text}")
    expected = {"vdd": corner.supply[device.supply], "temperature": corner.temperature,
                "w_um": device.w_um, "l_um": device.l_um}
    for column, value in expected.items():
        if not math.isclose(numbers[column], value, rel_tol=1e-9, abs_tol=1e-12):
            fail(f"{column} {numbers[column]:g} differs from {value:g} of {device.name} at {corner.name}")
    for column in ("alpha", "ido_a_per_um", "vdo_v", "cgd_f_per_um", "cgs_f_per_um", "cdb_f_per_um"):
        if numbers[column] <= 0:
            fail(f"{column} is not positive")
    if not 0 <= numbers["vth_v"] < numbers["vdd"]:
        fail(f"vth_v {numbers['vth_v']:g} is not between 0 and the supply")
    if not 0 <= numbers["rms_pct"] <= numbers["worst_pct"]:
        fail("rms_pct is negative or above worst_pct")
    if bounds is not None and numbers["rms_pct"] > bounds.rms_pct:
        fail(f"rms_pct {numbers['rms_pct']:g} exceeds the fitter's bound of {bounds.rms_pct:g}%")
    return Row(device.name, device.flavour, corner.name, line=line, **numbers)


def write_misses(path, misses, generator):
    buffer = io.StringIO()
    buffer.write(f"# Generated by {generator}. Do not edit.\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(MISS_COLUMNS)
    for miss in misses:
        writer.writerow([formatted(getattr(miss, column)) for column in MISS_COLUMNS])
    return write_atomic(path, buffer.getvalue())


def join(paths, out, kit, corners, bounds):
    rows = []
    origin = {}
    for path in paths:
        for row in read_fits(path, kit, corners, bounds):
            key = (row.device, row.corner)
            if key in origin:
                raise InputError(path, row.line, f"{row.device} at {row.corner} is also given at {origin[key]}")
            origin[key] = f"{path}:{row.line}"
            rows.append(row)
    order = {device.name: index for index, device in enumerate(sweeps.devices(kit))}
    corner_order = {corner.name: index for index, corner in enumerate(corners)}
    rows.sort(key=lambda row: (corner_order[row.corner], order[row.device]))
    return write_fits(out, rows, JOINED_GENERATOR, kit, corners), rows


# RUNS

@dataclass
class CornerFit:
    rows: list
    misses: list
    fitted: list
    out: Path
    sweep_file: Path
    misses_file: Path
    plot: Path
    seconds: float
    study_rows: list
    study_file: Path


def setting(root):
    root = Path(root)
    kit = kits.load_kit(KIT)
    corners = inputs.load_corners(root / "inputs" / "corners.toml")
    bounds = read_bounds(root / "spec" / "accuracy.toml")
    return kit, corners, bounds


def trajectory_plan(root, kit, corner):
    header = headers.read_header(kit, corner, [])
    found, _ = trajectories.plan(root, kit, corner, header.slews_s(header.slew_reference))
    return found


def fit_corner(root, corner_name, device_name=None, out=None, run=None):
    """A fit of every device also runs the unit inverters' trajectories in the same session and fits the
    study set on them. A fit of one device runs its sweep alone."""
    root = Path(root)
    kit, corners, bounds = setting(root)
    corner = corners.corner(corner_name)
    chosen = [sweeps.device_named(kit, device_name)] if device_name else sweeps.devices(kit)
    part = device_name or ""
    out = Path(out) if out else root / FIT_ROOT / corner.name / part / FIT_FILE
    run = Path(run) if run else root / RUN_ROOT / corner.name / (device_name or "all")
    generator = f"ufcellpower fit --corner {corner.name}" + (f" --device {device_name}" if device_name else "")
    sweep_file = out.parent / sweeps.SWEEP_FILE
    plan = None if device_name else trajectory_plan(root, kit, corner)
    started = time.monotonic()
    with run_folder.claim(run) as folder:
        context = trajectories.deck_context(plan, folder) if plan else None
        measured, session = sweeps.run(root, kit, corner, chosen, folder, context)
        sweeps.write_sweep(sweep_file, measured, generator)
        samples = trajectories.read_session(session, plan, folder) if plan else None
    seconds = time.monotonic() - started
    fitted = [fit(sweep, bounds) for sweep in sweeps.read_sweep(sweep_file, kit, corner)]
    rows = [row_of(item, corner) for item in fitted if item.check.passed]
    misses = [miss_of(item, corner) for item in fitted if not item.check.passed]
    write_fits(out, rows, f"{generator} from decks/{sweeps.DECK}", kit, corners)
    misses_file = write_misses(out.parent / MISSES_FILE, misses, generator)
    plot = study_rows = study_file = None
    if device_name is None:
        plot = plot_corner(root / "reports" / f"device_iv_{corner.name}.png", fitted, corner, generator)
        study_rows = study_set(kit, corner, [item.sweep for item in fitted], samples, bounds)
        study_file = trajectories.write_rows(out.parent / trajectories.STUDY_FILE, study_rows,
                                             f"{generator} from decks/{sweeps.DECK}", kit, corners)
    return CornerFit(rows, misses, fitted, out, sweep_file, misses_file, plot, seconds, study_rows, study_file)


def fit_check(root, corner_name, device_name, models, run=None):
    root = Path(root)
    kit, corners, bounds = setting(root)
    corner = corners.corner(corner_name)
    device = sweeps.device_named(kit, device_name)
    committed = [row for row in read_fits(models, kit, corners, bounds)
                 if (row.device, row.corner) == (device.name, corner.name)]
    if not committed:
        raise InputError(models, None, f"no row of {device.name} at {corner.name}")
    run = Path(run) if run else root / "build" / "run" / "fit-check" / corner.name / device.name
    with run_folder.claim(run) as folder:
        (measured,), _ = sweeps.run(root, kit, corner, [device], folder)
    fitted = fit(measured, bounds)
    if not fitted.check.passed:
        raise MeasurementError(f"the refit of {device.name} at {corner.name} is refused: {'; '.join(fitted.check.reasons)}")
    row = row_of(fitted, corner)
    differences = {column: getattr(row, column) / getattr(committed[0], column) - 1.0 for column in COMPARED}
    return row, committed[0], differences


def worst_difference(differences):
    column = max(differences, key=lambda name: abs(differences[name]))
    return column, differences[column]


# PLOT

PLOTTED_SHARES = (0.25, 0.5, 0.75, 1.0)


def plot_corner(path, fitted, corner, generator):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    columns = 4
    rows = math.ceil(len(fitted) / columns)
    figure, axes = pyplot.subplots(rows, columns, figsize=(12, 3 * rows), squeeze=False)
    for axis, item in zip(axes.flat, fitted):
        sweep, law, found = item.sweep, item.law, item.check
        width = sweep.device.w_um
        for share in PLOTTED_SHARES:
            vgs = round(share * sweep.vdd / sweeps.STEP_V) * sweeps.STEP_V
            chosen = np.abs(sweep.vgs - vgs) < sweeps.GRID_TOLERANCE_V
            vds = sweep.vds[chosen]
            line, = axis.plot(vds, 1e6 * sweep.current[chosen] / width, linewidth=1.2, label=f"{vgs:.2f} V")
            axis.plot(vds, 1e6 * law.drain_current(np.full_like(vds, vgs), vds) / width, linestyle="--",
                      linewidth=1.0, color=line.get_color())
        verdict = "fitted" if found.passed else "refused"
        axis.set_title(f"{sweep.device.name}: {verdict}, RMS {found.rms_pct:.1f}%", fontsize=9)
        axis.set_xlabel("|VDS| / V", fontsize=8)
        axis.set_ylabel("|ID| / (uA/um)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
        axis.legend(title="|VGS|", fontsize=6, title_fontsize=6, loc="upper left")
    for axis in list(axes.flat)[len(fitted):]:
        axis.axis("off")
    figure.suptitle(f"Drain current at {corner.name}, {corner.process} {corner.temperature:g} C: "
                    "ngspice solid, alpha-power fit dashed", fontsize=10)
    figure.text(0.99, 0.005, f"Generated by {generator}", ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80, metadata={"Software": None})
    pyplot.close(figure)
    return path
