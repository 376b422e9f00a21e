import math
import statistics
from dataclasses import dataclass
from datetime import datetime
from pathlib import Path

import numpy as np

from .. import header as headers
from .. import inputs
from .. import kit as kits
from ..bench import ngspice, rules
from ..bench.run_folder import claim
from ..bench.session import bench_thresholds, decks
from ..bench.settings import DELAY_START, END_GUARD, RAMP_SHARE, SETTLE_BASE, number, read_transient
from ..bounds import read_spec
from ..errors import InputError, MeasurementError
from ..reporting import commit, picoseconds, run_line
from . import fitter, sweep
from .law import Law

CORNER = "nominal-bench"
RUN = Path("build/run/playback")
REPORT = Path("reports/playback.md")
GENERATOR = "make playback"
TEMPLATE = "playback.sp"
DEVICE_TEMPLATE = "playback_devices.sp"
DEVICE_RUN = "devices"
FLAVOURS = ("svt", "lvt", "hvt", "g5v")
LOAD_F = 5e-15
# Input edge and the output edge it causes
EDGES = (("rise", "fall"), ("fall", "rise"))
KINDS = ("transistor", "playback")
DC_FILE = "dc.txt"
DC_STEP_V = 0.05
# The output sweep passes each rail by this much, so that the linear region at negative VDS is played back too
DC_PAST_RAIL_V = 0.2
# Relative error means nothing at zero current, so the DC match is judged where the law gives at least this
DC_FLOOR_A = 1e-12
DC_RELTOL = 1e-9
DC_ABSTOL = 1e-18


# FITTED PARAMETERS

class MissingFit(InputError):
    pass


@dataclass(frozen=True)
class Models:
    path: Path
    rows: tuple

    def row(self, device, corner):
        return next((row for row in self.rows if (row.device, row.corner) == (device, corner)), None)


def read_models(path, kit, corners):
    return Models(Path(path), tuple(fitter.read_fits(path, kit, corners)))


# BEHAVIOURAL DEVICES

def current_expression(law, gate, drain):
    """The law as an ngspice B-source expression of the gate and drain voltages given as ngspice text, in
    the same order of operations as drain_current."""
    # ngspice evaluates only the chosen branch of a ternary, so pow never meets the negative drive of cut-off
    check_law(law)
    drive = f"((({gate})-{law.vth_v!r})/{law.vdd_v - law.vth_v!r})"
    saturation_current = f"{law.ido_a!r}*pow({drive},{law.alpha!r})"
    saturation_voltage = f"{law.vdo_v!r}*pow({drive},{law.alpha / 2!r})"
    ratio = f"(({drain})/({saturation_voltage}))"
    linear = f"{saturation_current}*(2-{ratio})*{ratio}"
    return f"((({gate})>{law.vth_v!r}) ? (({ratio}>=1) ? {saturation_current} : {linear}) : 0)"


def check_law(law):
    values = dict(alpha=law.alpha, ido_a=law.ido_a, vdo_v=law.vdo_v, vdd_v=law.vdd_v)
    bad = [name for name, value in values.items() if not (math.isfinite(value) and value > 0)]
    if bad:
        raise ValueError(f"law parameter {bad[0]} is {values[bad[0]]!r}, not a positive number")
    if not (math.isfinite(law.vth_v) and law.vth_v < law.vdd_v):
        raise ValueError(f"VTH {law.vth_v!r} V is not below VDD {law.vdd_v!r} V")


@dataclass(frozen=True)
class Device:
    role: str
    model: str
    width_um: float
    law: Law
    cgd_f: float
    cgs_f: float
    cdb_f: float
    fit: object

    def context(self, gate, drain):
        return dict(current=current_expression(self.law, gate, drain),
                    cgd=repr(self.cgd_f), cgs=repr(self.cgs_f), cdb=repr(self.cdb_f))


@dataclass(frozen=True)
class Inverter:
    flavour: str
    corner: str
    vdd: float
    nmos: Device
    pmos: Device

    @property
    def name(self):
        return f"playback_{self.flavour}"

    @property
    def cell(self):
        return f"ufc_inv_{self.flavour}_1"

    def context(self):
        # The PMOS law takes magnitudes, so its source is VPWR and its current flows from VPWR into Y
        return dict(name=self.name, nmos=self.nmos.context("v(a,vgnd)", "v(y,vgnd)"),
                    pmos=self.pmos.context("v(vpwr,a)", "v(vpwr,y)"))


def played_device(fit, role, model, width_um):
    law = Law(fit.alpha, fit.ido_a_per_um * width_um, fit.vdo_v, fit.vth_v, fit.vdd)
    return Device(role, model, width_um, law, fit.cgd_f_per_um * width_um, fit.cgs_f_per_um * width_um,
                  fit.cdb_f_per_um * width_um, fit)


def unit_inverter(models, flavour_name, corner, kit):
    # The fitter checked each row's supply, temperature and size against the kit and the corner. A device
    # that serves two flavours at one length, as nfet_01v8 serves svt and hvt, has one row.
    flavour = kit.flavours[flavour_name]
    prefix = inputs.DEVICE_PREFIXES[kit.name]
    names = [model.removeprefix(prefix) for model in (flavour.nmos, flavour.pmos)]
    fits = [models.row(name, corner.name) for name in names]
    absent = [name for name, fit in zip(names, fits) if fit is None]
    if absent:
        raise MissingFit(models.path, None, f"no fit of {' and '.join(absent)} at corner {corner.name}")
    nmos = played_device(fits[0], "nmos", flavour.nmos, kit.unit_nmos_w_um)
    pmos = played_device(fits[1], "pmos", flavour.pmos, kit.unit_pmos_w_um)
    return Inverter(flavour_name, corner.name, corner.supply[flavour.supply], nmos, pmos)


# ACCEPTED DEVICES

@dataclass(frozen=True)
class AcceptedDevice:
    row: object
    polarity: str

    @property
    def name(self):
        return self.row.device

    @property
    def flavour(self):
        return self.row.flavour

    @property
    def vdd(self):
        return self.row.vdd

    @property
    def law(self):
        return self.row.law()

    @property
    def file(self):
        return f"dc_{self.name}.txt"

    @property
    def columns(self):
        return (f"v(g_{self.name})", f"v(d_{self.name})", f"i(vd_{self.name})")

    def magnitudes(self, gate, drain):
        if self.polarity == "nmos":
            return gate, drain
        return self.vdd - gate, self.vdd - drain

    def context(self):
        source, gate, drain = (f"{node}_{self.name}" for node in ("s", "g", "d"))
        nmos = self.polarity == "nmos"
        # The PMOS law takes magnitudes, so its current flows from the source at VDD into the drain
        if nmos:
            current = current_expression(self.law, f"v({gate},{source})", f"v({drain},{source})")
        else:
            current = current_expression(self.law, f"v({source},{gate})", f"v({source},{drain})")
        return dict(name=self.name, vdd=number(self.vdd), source=number(0.0 if nmos else self.vdd),
                    current_from=drain if nmos else source, current_to=source if nmos else drain,
                    current=current, drain_from=number(-DC_PAST_RAIL_V), drain_to=number(self.vdd + DC_PAST_RAIL_V),
                    file=self.file)


def accepted_devices(models, corner_name, kit):
    known = {device.name: device for device in sweep.devices(kit)}
    return [AcceptedDevice(row, known[row.device].polarity) for row in models.rows if row.corner == corner_name]


def render_devices(root, corner, devices):
    context = dict(corner=corner.name, devices=[device.context() for device in devices], step=number(DC_STEP_V),
                   reltol=number(DC_RELTOL), abstol=number(DC_ABSTOL))
    return decks(root).get_template(DEVICE_TEMPLATE).render(context)


# DECK

@dataclass(frozen=True)
class TransientPlan:
    slews: tuple
    load_f: float
    threshold_share: float
    transient: object


def dc_context(inverter):
    return dict(output_from=number(-DC_PAST_RAIL_V), output_to=number(inverter.vdd + DC_PAST_RAIL_V),
                step=number(DC_STEP_V), file=DC_FILE, reltol=number(DC_RELTOL), abstol=number(DC_ABSTOL))


def point_name(input_edge, slew):
    return f"{input_edge}:{number(slew)}"


def transient_points(inverter, plan):
    points = []
    for input_edge, output_edge in EDGES:
        rising = input_edge == "rise"
        for slew in plan.slews:
            ramp = slew / RAMP_SHARE
            step = plan.transient.step_for(ramp)
            stop = DELAY_START + ramp + SETTLE_BASE
            points.append(dict(name=point_name(input_edge, slew), input_edge=input_edge, output_edge=output_edge,
                               start=number(0.0 if rising else inverter.vdd), end=number(inverter.vdd if rising else 0.0),
                               ramp=number(ramp), step=number(step), stop=number(stop),
                               window_end=number(stop - END_GUARD)))
    return points


def render(root, inverter, corner, kit, transient, plan=None, netlist=None):
    """Without a plan, the deck holds the DC bench alone and needs neither the kit's models nor the
    transistor netlist."""
    context = dict(flavour=inverter.flavour, corner=corner.name, temperature=number(corner.temperature),
                   vdd=number(inverter.vdd), playback=inverter.context(), dc=dc_context(inverter),
                   options=transient.options(), transistor=None)
    if plan is not None:
        context.update(transistor=dict(netlist=str(Path(netlist).resolve())), model_library=str(kit.model_library),
                       process=corner.process, delay_start=number(DELAY_START), load=number(plan.load_f),
                       vmid=number(plan.threshold_share * inverter.vdd),
                       kinds=[("transistor", inverter.cell), ("playback", inverter.name)],
                       points=transient_points(inverter, plan))
    return decks(root).get_template(TEMPLATE).render(context)


# DC MATCH

@dataclass(frozen=True)
class DeviceMatch:
    name: str
    points: int
    judged: int
    worst: float
    worst_vgs: float
    worst_vds: float
    largest_below_floor_a: float


INVERTER_COLUMNS = ("v(a_dc)", "v(y_dc)", "i(vvgnd_dc)", "i(vvpwr_dc)")


def read_sweep(path, wanted=INVERTER_COLUMNS):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: the DC sweep wrote no table: {error.strerror}") from None
    if not lines:
        raise MeasurementError(f"{path}: the DC sweep table is empty")
    names = lines[0].split()
    missing = [name for name in wanted if name not in names]
    if missing:
        raise MeasurementError(f"{path}: the DC sweep table lacks {missing[0]}")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: cannot read the DC sweep table: {error}") from None
    if table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: the DC sweep table has a short row or a value that is not a number")
    return {name: table[:, names.index(name)] for name in wanted}


def device_match(name, law, vgs, vds, played):
    played = np.asarray(played, dtype=float)
    if not np.all(np.isfinite(played)):
        raise MeasurementError(f"{name}: the played-back current is not a number at some point of the DC sweep")
    expected = law.drain_current(vgs, vds)
    judged = np.abs(expected) >= DC_FLOOR_A
    if not judged.any():
        raise MeasurementError(f"{name}: no point of the DC sweep reaches {DC_FLOOR_A:g} A")
    error = np.abs(played[judged] - expected[judged]) / np.abs(expected[judged])
    worst = int(np.argmax(error))
    below = np.abs(played[~judged] - expected[~judged])
    return DeviceMatch(name, len(expected), int(judged.sum()), float(error[worst]), float(vgs[judged][worst]),
                       float(vds[judged][worst]), float(below.max()) if below.size else 0.0)


def exceeds(match, bound_pct):
    return not match.worst * 100 <= bound_pct


def dc_match(inverter, sweep):
    gate, output = sweep["v(a_dc)"], sweep["v(y_dc)"]
    vdd = inverter.vdd
    # VGND takes the NMOS current and VPWR gives the PMOS current, each as ngspice's current into the source's + node
    return [device_match("nmos", inverter.nmos.law, gate, output, sweep["i(vvgnd_dc)"]),
            device_match("pmos", inverter.pmos.law, vdd - gate, vdd - output, -sweep["i(vvpwr_dc)"])]


def expected_points(vdd):
    steps = round((vdd + 2 * DC_PAST_RAIL_V) / DC_STEP_V) + 1
    return steps * (round(vdd / DC_STEP_V) + 1)


def counted_sweep(session, bench, path, wanted, vdd):
    values = ngspice.require(session.bench(bench), ["sweep"], ["points"], session.deck)["sweep"]
    table = read_sweep(path, wanted)
    count = len(table[wanted[0]])
    if count != values["points"] or count != expected_points(vdd):
        raise MeasurementError(f"{session.deck}: the DC sweep of bench {bench} gave {count} rows, ngspice counted "
                               f"{values['points']:g} and the grid has {expected_points(vdd)}")
    return table


def read_dc(inverter, session, folder):
    return dc_match(inverter, counted_sweep(session, "dc", Path(folder) / DC_FILE, INVERTER_COLUMNS, inverter.vdd))


def read_device(device, session, folder):
    table = counted_sweep(session, device.name, Path(folder) / device.file, device.columns, device.vdd)
    gate, drain, current = (table[column] for column in device.columns)
    vgs, vds = device.magnitudes(gate, drain)
    # ngspice gives the current into the drain source's + node, which is the drain current of a PMOS and
    # its negative for an NMOS
    played = -current if device.polarity == "nmos" else current
    return device_match(device.name, device.law, vgs, vds, played)


@dataclass
class CornerRun:
    corner: object
    played: list
    seconds: float


def run_devices(root, corner, devices, folder):
    for device in devices:
        (Path(folder) / device.file).unlink(missing_ok=True)
    session = ngspice.run(render_devices(root, corner, devices), folder, DEVICE_RUN)
    return CornerRun(corner, [(device, read_device(device, session, folder)) for device in devices], session.seconds)


def run_dc(root, inverter, corner, kit, folder):
    (Path(folder) / DC_FILE).unlink(missing_ok=True)
    transient = read_transient(Path(root) / "inputs" / "transient.toml")
    session = ngspice.run(render(root, inverter, corner, kit, transient), folder, f"dc_{inverter.flavour}")
    return read_dc(inverter, session, folder)


# TRANSIENT COMPARISON

@dataclass(frozen=True)
class Point:
    input_edge: str
    slew_s: float
    delay_s: dict
    energy_j: dict

    def error(self, kind):
        values = self.delay_s if kind == "delay" else self.energy_j
        return (values["playback"] - values["transistor"]) / values["transistor"]


def read_transient_points(inverter, plan, session):
    names = [f"{value}_{kind}" for kind in KINDS for value in ("delay", "qshort", "vend")]
    keys = [point_name(edge, slew) for edge, _ in EDGES for slew in plan.slews]
    values = ngspice.require(session.bench("transient"), keys, names, session.deck)
    points = []
    for input_edge, output_edge in EDGES:
        rail = inverter.vdd if output_edge == "rise" else 0.0
        for slew in plan.slews:
            found = values[point_name(input_edge, slew)]
            for kind in KINDS:
                if abs(found[f"vend_{kind}"] - rail) > rules.RAIL_SHARE * inverter.vdd:
                    raise MeasurementError(f"{session.deck}: the {kind} output ends at {found[f'vend_{kind}']:.6g} V "
                                           f"at input {input_edge} slew {slew:g} s, not within {rules.RAIL_SHARE:g} "
                                           f"VDD of {rail:g} V")
            points.append(Point(input_edge, slew, {kind: found[f"delay_{kind}"] for kind in KINDS},
                                {kind: inverter.vdd * found[f"qshort_{kind}"] for kind in KINDS}))
    return points


@dataclass
class FlavourRun:
    inverter: Inverter
    dc: list
    points: list
    seconds: float


def run_flavour(root, inverter, corner, kit, plan, folder):
    netlist = Path(root) / "cells" / f"{inverter.cell}.spice"
    if not netlist.is_file():
        raise InputError(netlist, None, f"netlist of the {inverter.flavour} unit inverter not found")
    deck = render(root, inverter, corner, kit, plan.transient, plan, netlist)
    session = ngspice.run(deck, folder, f"playback_{inverter.flavour}")
    return FlavourRun(inverter, read_dc(inverter, session, folder), read_transient_points(inverter, plan, session),
                      session.seconds)


# SUMMARY

@dataclass(frozen=True)
class Spread:
    judged: int
    median: float
    worst: Point
    worst_error: float


def spread(points, kind):
    if not points:
        return None
    worst = max(points, key=lambda point: abs(point.error(kind)))
    median = statistics.median(abs(point.error(kind)) for point in points)
    return Spread(len(points), median, worst, worst.error(kind))


def judged(point, kind, floor_j):
    # A slow input can bring the output's 50% crossing ahead of the input's, and a relative error needs a
    # positive delay to refer to
    if kind == "delay":
        return point.delay_s["transistor"] > 0
    return point.energy_j["transistor"] >= floor_j


def spreads(run, floor_j):
    return {kind: spread([point for point in run.points if judged(point, kind, floor_j)], kind)
            for kind in ("delay", "energy")}


# REPORT

def femtojoules(value):
    return f"{value * 1e15:.3g}"


def percent(value):
    return f"{value * 100:+.3g}%"


def magnitude(value):
    return f"{value * 100:.3g}%"


def dc_worst(run):
    return max(match.worst for match in run.dc)


def point_place(point):
    return f"input {point.input_edge}, slew {picoseconds(point.slew_s)} ps"


def spread_cells(found):
    if found is None:
        return "0 | |"
    return f"{found.judged} | {magnitude(found.median)} | {percent(found.worst_error)}"


def spread_text(name, found):
    if found is None:
        return f"no {name} point judged"
    return f"{name} median {magnitude(found.median)}, worst {percent(found.worst_error)} at {point_place(found.worst)}"


def flavour_section(run, floor_j, dc_bound):
    inverter = run.inverter
    lines = [f"### {inverter.flavour}", "",
             f"`{inverter.cell}` against `{inverter.name}` at {inverter.vdd:g} V, the DC sweep and "
             f"{len(run.points)} transients in one ngspice session of {run.seconds:.0f} s.", "",
             "| device | model | W um | fit line | alpha | IDO uA | VDO V | VTH V | Cgd fF | Cgs fF | Cdb fF |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for device in (inverter.nmos, inverter.pmos):
        law = device.law
        lines.append(f"| {device.role} | {device.model} | {device.width_um:g} | {device.fit.line} | {law.alpha:.4g} | "
                     f"{law.ido_a * 1e6:.4g} | {law.vdo_v:.4g} | {law.vth_v:.4g} | {device.cgd_f * 1e15:.3g} | "
                     f"{device.cgs_f * 1e15:.3g} | {device.cdb_f * 1e15:.3g} |")
    lines += ["", "| DC current | points | judged | worst error | at VGS V | at VDS V | largest difference below floor |",
              "|---|---|---|---|---|---|---|"]
    for match in run.dc:
        lines.append(f"| {match.name} | {match.points} | {match.judged} | {match.worst * 100:.2g}% | "
                     f"{match.worst_vgs:.3f} | {match.worst_vds:.3f} | {match.largest_below_floor_a:.3g} A |")
    verdict = ("exceeds the bound of {:g}%" if any(exceeds(match, dc_bound) for match in run.dc)
               else "is within the bound of {:g}% at every judged point").format(dc_bound)
    found = spreads(run, floor_j)
    lines += ["", f"The DC current {verdict}.", "",
              "| transient | points | median | worst | worst at |", "|---|---|---|---|---|"]
    for name, kind in (("delay", "delay"), ("E_sc", "energy")):
        where = point_place(found[kind].worst) if found[kind] else ""
        lines.append(f"| {name} | {spread_cells(found[kind])} | {where} |")
    lines += ["",
              "| input | slew ps | delay ps transistor | delay ps playback | error | E_sc fJ transistor | "
              "E_sc fJ playback | error |", "|---|---|---|---|---|---|---|---|"]
    for point in run.points:
        delay_error = percent(point.error("delay")) if judged(point, "delay", floor_j) else "not judged"
        energy_error = percent(point.error("energy")) if judged(point, "energy", floor_j) else "below floor"
        lines.append(f"| {point.input_edge} | {picoseconds(point.slew_s)} | {picoseconds(point.delay_s['transistor'])} | "
                     f"{picoseconds(point.delay_s['playback'])} | {delay_error} | "
                     f"{femtojoules(point.energy_j['transistor'])} | {femtojoules(point.energy_j['playback'])} | "
                     f"{energy_error} |")
    return lines + [""]


def summary_table(runs, missing, floor_j):
    lines = ["| flavour | VDD V | DC worst | delay points | delay median | delay worst | E_sc points | E_sc median | "
             "E_sc worst |", "|---|---|---|---|---|---|---|---|---|"]
    for flavour in [flavour for flavour in FLAVOURS if flavour in runs or flavour in missing]:
        if flavour in missing:
            lines.append(f"| {flavour} | not played back | | | | | | | |")
            continue
        run = runs[flavour]
        found = spreads(run, floor_j)
        lines.append(f"| {flavour} | {run.inverter.vdd:g} | {dc_worst(run) * 100:.2g}% | {spread_cells(found['delay'])} | "
                     f"{spread_cells(found['energy'])} |")
    return lines


def summary_line(run, floor_j, dc_bound):
    found = spreads(run, floor_j)
    return (f"{run.inverter.flavour}: DC worst {dc_worst(run) * 100:.2g}% against {dc_bound:g}%, "
            f"{spread_text('delay', found['delay'])}, {spread_text('E_sc', found['energy'])}")


def device_line(corner_name, device, match):
    return (f"{device.name} at {corner_name}: DC worst {match.worst * 100:.2g}% over {match.judged} of {match.points} "
            f"points, at VGS {match.worst_vgs:.3f} V, VDS {match.worst_vds:.3f} V")


def device_section(corner_runs, dc_bound):
    lines = ["## Devices", "",
             "| device | flavour | corner | points | judged | worst error | where |", "|---|---|---|---|---|---|---|"]
    played = [(run, device, match) for run in corner_runs for device, match in run.played]
    for run, device, match in played:
        lines.append(f"| {device.name} | {device.flavour} | {run.corner.name} | {match.points} | {match.judged} | "
                     f"{match.worst * 100:.2g}% | VGS {match.worst_vgs:.3f} V, VDS {match.worst_vds:.3f} V |")
    over = [f"{device.name} at {run.corner.name}" for run, device, match in played if exceeds(match, dc_bound)]
    if not played:
        lines += ["", "No device was played back."]
    elif over:
        lines += ["", f"Past the bound of {dc_bound:g}%: {', '.join(over)}."]
    else:
        lines += ["", f"Every judged point of every device is within the bound of {dc_bound:g}%."]
    lines.append("")
    for run in corner_runs:
        if not run.played:
            lines.append(f"- {run.corner.name}: the models file has no accepted row here, so no device was played back.")
            continue
        names = ", ".join(device.name for device, _ in run.played)
        lines.append(f"- {run.corner.name} ({run.corner.temperature:g} C): {names} in one session of {run.seconds:.1f} s.")
        if run.corner.outside_model_range:
            lines.append(f"  The file states for these rows that {run.corner.outside_model_range}.")
    return lines + [""]


def inverter_section(runs, missing, corner, floor_j, dc_bound):
    lines = [f"## Unit inverters at {corner.name} ({corner.process}, {corner.temperature:g} C)", ""]
    lines += summary_table(runs, missing, floor_j) + [""]
    if missing:
        lines += ["These flavours have a device without an accepted row, so their inverter was not played back:", ""]
        lines += [f"- {flavour}: {reason}" for flavour, reason in missing.items()]
        refusals = fitter.FIT_ROOT / corner.name / fitter.MISSES_FILE
        lines += ["", f"The fitter lists the devices it refused in `{refusals}`.", ""]
    for flavour in FLAVOURS:
        if flavour in runs:
            lines += flavour_section(runs[flavour], floor_j, dc_bound)
    return lines


def failures(corner_runs, runs, missing, dc_bound):
    found = [f"no accepted device at {run.corner.name}, so none was played back there"
             for run in corner_runs if not run.played]
    found += [f"{device.name} at {run.corner.name}: DC current is {match.worst * 100:.4g}% off the law, "
              f"above {dc_bound:g}%" for run in corner_runs for device, match in run.played if exceeds(match, dc_bound)]
    found += [f"{flavour} was not played back: {reason}" for flavour, reason in missing.items()]
    found += [f"{flavour} {match.name} DC current is {match.worst * 100:.2g}% off the law, above {dc_bound:g}%"
              for flavour, run in runs.items() for match in run.dc if exceeds(match, dc_bound)]
    return found


def report(corner_runs, runs, missing, command, started, revision, models_path, corner, plan, floor_j, dc_bound):
    lines = [
        f"Generated by `{GENERATOR}`. Do not edit this file, run the target again.",
        "",
        "# Playback of the alpha-power fits",
        "",
        f"Run {run_line(command, started, revision)}, reading `{models_path}`.",
        "",
        "## Design",
        "",
        "We play the fitted law back in ngspice and compare it with `drain_current`, the law in Python.",
        "",
        "- Each accepted row becomes a B-source at its own corner, with the expression that",
        "  `current_expression` writes and IDO the fitted current per micron times the row's width. Its",
        "  source sits at its rail. One session a corner holds every accepted device and loads no models.",
        f"- The DC sweep forces the gate from 0 V to VDD and the drain from {DC_PAST_RAIL_V:g} V below ground to",
        f"  {DC_PAST_RAIL_V:g} V above VDD, both in {DC_STEP_V:g} V steps. A point is judged where the law gives",
        f"  at least {DC_FLOOR_A:g} A, against [playback] dc_pct of `spec/accuracy.toml`, {dc_bound:g}%. VGS and",
        "  VDS of a PMOS are magnitudes.",
        "- Where both devices of a flavour are accepted, its unit inverter is built from two such sources",
        f"  and the six fitted capacitances and runs beside the transistor netlist at {corner.name}. It takes",
        f"  the same DC sweep, then drives {LOAD_F * 1e15:g} fF at each of the kit's {len(plan.slews)} slews on both input",
        "  edges.",
        "- The inverter's delay is 50% to 50%, and E_sc is VDD times the integral of max(0, min(i_P, i_G))",
        "  at the rails. An error is (playback - transistor) / transistor, judged where the transistor delay",
        f"  is positive and its E_sc at least {floor_j * 1e15:g} fJ ([closed_form_ngspice] floor_fj). A median",
        "  is of magnitudes and the worst keeps its sign.",
        "",
    ]
    lines += device_section(corner_runs, dc_bound)
    lines += inverter_section(runs, missing, corner, floor_j, dc_bound)
    return "\n".join(lines).rstrip("\n") + "\n"


# RUN

def load_corners(root):
    return inputs.load_corners(Path(root) / "inputs" / "corners.toml")


def spec_figures(root):
    spec = read_spec(root)
    path = Path(root) / "spec" / "accuracy.toml"
    try:
        return float(spec["playback"]["dc_pct"]), float(spec["closed_form_ngspice"]["floor_fj"]) * 1e-15
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(path, None, f"needs [playback] dc_pct and [closed_form_ngspice] floor_fj: {error!r}") from None


def transient_plan(root, corner, kit):
    header = headers.read_header(kit, corner, [])
    thresholds = bench_thresholds(header)
    return TransientPlan(header.slews_s(header.slew_reference), LOAD_F, thresholds["input_rise"] / 100,
                         read_transient(Path(root) / "inputs" / "transient.toml"))


def run(root, command, models_path=fitter.MODELS, corner_name=CORNER, run_root=RUN, out=REPORT):
    root = Path(root)
    started = datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    revision = commit(root)
    dc_bound, floor_j = spec_figures(root)
    corners = load_corners(root)
    corner = corners.corner(corner_name)
    kit = kits.load_kit(fitter.KIT)
    models = read_models(root / models_path, kit, corners)
    plan = transient_plan(root, corner, kit)

    # DEVICES
    corner_runs = []
    for each in corners:
        devices = accepted_devices(models, each.name, kit)
        if not devices:
            corner_runs.append(CornerRun(each, [], 0.0))
            continue
        with claim(root / run_root / each.name / DEVICE_RUN) as folder:
            corner_runs.append(run_devices(root, each, devices, folder))
        for device, match in corner_runs[-1].played:
            print(device_line(each.name, device, match))

    # INVERTERS
    runs, missing = {}, {}
    for flavour in FLAVOURS:
        try:
            inverter = unit_inverter(models, flavour, corner, kit)
        except MissingFit as error:
            missing[flavour] = error.message
            continue
        if not Path(kit.model_library).is_file():
            raise InputError(kit.model_library, None, f"missing device model library of kit {kit.name}")
        with claim(root / run_root / corner.name / flavour) as folder:
            runs[flavour] = run_flavour(root, inverter, corner, kit, plan, folder)
        print(summary_line(runs[flavour], floor_j, dc_bound))

    text = report(corner_runs, runs, missing, f"ufcellpower {command}", started, revision, models_path, corner, plan,
                  floor_j, dc_bound)
    path = root / out
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")
    return failures(corner_runs, runs, missing, dc_bound)
