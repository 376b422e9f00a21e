import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from ..bounds import read_spec
from ..device import trajectory
from ..errors import InputError
from . import closed_form, solver, study_set, table_i
from .inverter import Device, Inverter

SECTION = "closed_form_numerical"
EDGES = ("rise", "fall")
SEGMENT_COUNTS = (1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 48, 64, 96, 128)
# The count is chosen where every larger count holds this share of the bound. Near the onset of conduction
# a point's error grows as its energy falls towards the judged share, so a study set that moves a grid
# point nearer the onset could otherwise miss at a count chosen on the edge of the bound.
CHOICE_SHARE = 2 / 3
# Each region's count on its own, the other held at the study's largest
SPLIT_COUNTS = (1, 4, 8, 16, 32)
SKY130_LIKE = Path("tests/cases/closed_form/sky130_like_inverter.toml")

# CLASSES OF A POINT
ZERO = "zero"
JUDGED = "judged"
REPORTED = "reported"


@dataclass(frozen=True)
class Sweep:
    worst_pct: float
    vdd_v: float
    load_f: float
    taus_s: tuple
    judged_share: float


@dataclass(frozen=True)
class StandIn:
    """An inverter at another supply built from Table I's devices."""
    name: str
    title: str
    vdd_v: float
    nmos_vth_v: float
    pmos_vth_v: float
    nmos_alpha: float | None
    pmos_alpha: float | None


# Table I's alpha where None. IDO and VDO follow the law from Table I's supply and thresholds to these.
STAND_INS = (
    StandIn("standin-1v8", "1.8 V stand-in", 1.8, 0.45, 0.6, 1.3, 1.3),
    StandIn("standin-3v3", "3.3 V stand-in", 3.3, 0.8, 0.8, None, None),
)
# Each stand-in also runs at a tenth and a hundredth of Table I's load, since the flavours' unit inverters
# run over two decades of load and the segments must be short where the output is fast.
STAND_IN_LOAD_SHARES = (0.01, 0.1, 1.0)


@dataclass(frozen=True)
class Case:
    name: str
    title: str
    group: str
    inverter: Inverter


@dataclass(frozen=True)
class Reference:
    """The solver's side of one point, with the class it gives the point."""
    case: str
    edge: str
    tau_s: float
    solved: solver.Solution
    kind: str


@dataclass(frozen=True)
class Judgement:
    reference: Reference
    closed: closed_form.Result

    @property
    def error(self):
        if self.reference.solved.energy_j == 0:
            return None
        return self.closed.energy_j / self.reference.solved.energy_j - 1

    @property
    def absolute_error_j(self):
        return self.closed.energy_j - self.reference.solved.energy_j

    def passed(self, worst_pct):
        """True or False for a zero or judged point, None for a point that is only reported."""
        if self.reference.kind == ZERO:
            return bool(self.closed.energy_j == 0)
        if self.reference.kind == JUDGED:
            return bool(abs(self.error) * 100 <= worst_pct)
        return None

    @property
    def key(self):
        return miss_key(self.reference.case, self.reference.edge, self.reference.tau_s)


@dataclass(frozen=True)
class Setting:
    segments: int
    judgements: tuple
    seconds: float
    region_one_segments: int | None = None

    def judged(self):
        return [found for found in self.judgements if found.reference.kind == JUDGED]

    def zeros(self):
        return [found for found in self.judgements if found.reference.kind == ZERO]

    def worst(self, cases=None):
        chosen = [found for found in self.judged() if cases is None or found.reference.case in cases]
        return max(chosen, key=lambda found: abs(found.error), default=None)

    def holds(self, worst_pct):
        return all(found.passed(worst_pct) for found in self.judged() + self.zeros())


def miss_key(case, edge, tau_s):
    return f"ufcellpower:closed-form:{case}/{edge}/{tau_s * 1e9:.4g}ns"


# SWEEP AND CASES

def read_sweep(root):
    path = Path(root) / "spec" / "accuracy.toml"
    section = read_spec(root).get(SECTION)
    if section is None:
        raise InputError(path, None, f"no [{SECTION}] section")
    names = ("worst_pct", "vdd", "load_ff", "tau_min_ns", "tau_max_ns", "tau_points", "judged_share_of_peak")
    missing = [name for name in names if name not in section]
    if missing:
        raise InputError(path, None, f"[{SECTION}] lacks {', '.join(missing)}")
    if not (isinstance(section["tau_points"], int) and section["tau_points"] >= 2):
        raise InputError(path, None, f"[{SECTION}] tau_points is {section['tau_points']!r}, not a count of two or more")
    taus = np.geomspace(section["tau_min_ns"], section["tau_max_ns"], section["tau_points"]) * 1e-9
    return Sweep(worst_pct=float(section["worst_pct"]), vdd_v=float(section["vdd"]),
                 load_f=float(section["load_ff"]) * 1e-15, taus_s=tuple(float(tau) for tau in taus),
                 judged_share=float(section["judged_share_of_peak"]))


def scaled(device, vdd_v, table_vdd_v, vth_v, alpha):
    alpha = device.alpha if alpha is None else alpha
    drive = (vdd_v - vth_v) / (table_vdd_v - device.vth_v)
    return replace(device, alpha=alpha, vth_v=vth_v, ido_a=device.ido_a * drive ** alpha,
                   vdo_v=device.vdo_v * drive ** (alpha / 2))


def stand_in(table, stand, load_f):
    return Inverter(nmos=scaled(table.nmos, stand.vdd_v, table.vdd_v, stand.nmos_vth_v, stand.nmos_alpha),
                    pmos=scaled(table.pmos, stand.vdd_v, table.vdd_v, stand.pmos_vth_v, stand.pmos_alpha),
                    vdd_v=stand.vdd_v, load_f=load_f)


def read_sky130_like(root):
    """The unit inverter of sky130-like parameters and the probe's points on it, as (inverter, probes)."""
    path = Path(root) / SKY130_LIKE
    try:
        found = tomllib.loads(path.read_text())
        devices = [Device(alpha=float(found[role]["alpha"]), ido_a=float(found[role]["ido_ma"]) * 1e-3,
                          vdo_v=float(found[role]["vdo_v"]), vth_v=float(found[role]["vth_v"]),
                          cgs_f=float(found[role]["cgs_ff"]) * 1e-15, cgd_f=float(found[role]["cgd_ff"]) * 1e-15)
                   for role in ("nmos", "pmos")]
        inverter = Inverter(*devices, vdd_v=float(found["vdd"]), load_f=float(found["load_ff"]) * 1e-15)
        probes = [(float(probe["tau_ns"]) * 1e-9, str(probe["edge"]), float(probe["solver_fj"]) * 1e-15)
                  for probe in found["probe"]]
    except OSError as error:
        raise InputError(path, None, f"cannot read the inverter: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise InputError(path, None, f"garbled inverter: {error!r}") from None
    if any(edge not in EDGES for _, edge, _ in probes):
        raise InputError(path, None, f"a probe's edge is not one of {', '.join(EDGES)}")
    return inverter, probes


def groups(study_cases):
    """Each group's name and title, in the order of the cases."""
    titles = {}
    for case in study_cases:
        titles.setdefault(case.group, case.title.split(",")[0])
    return list(titles.items())


def load_text(load_f):
    return f"{load_f * 1e15:.4g}"


def flavour_cases(root):
    """Each flavour's unit inverter on its study set at its own supply, at the three study loads, for every
    flavour and corner that reports/short_circuit_parameters.csv holds."""
    rows = study_set.study_rows(root)
    found = []
    for corner, flavour in dict.fromkeys((row.corner, row.flavour) for row in rows):
        for load in trajectory.study_loads(root, flavour):
            name = f"{flavour}-{corner}-{load_text(load)}ff"
            found.append(Case(name, f"{flavour} study set at {corner}, {load_text(load)} fF", f"{flavour}-{corner}",
                              study_set.inverter_of(rows, flavour, corner, load)))
    return found


def cases(root, sweep):
    table = table_i.inverter(root, sweep.vdd_v, sweep.load_f)
    found = [Case("table-i", "Table I", "table-i", table)]
    for stand in STAND_INS:
        for share in STAND_IN_LOAD_SHARES:
            load_ff = f"{table.load_f * share * 1e15:g}"
            found.append(Case(f"{stand.name}-{load_ff}ff", f"{stand.title}, {load_ff} fF", stand.name,
                              stand_in(table, stand, table.load_f * share)))
    sky130_like, _ = read_sky130_like(root)
    load_ff = load_text(sky130_like.load_f)
    found.append(Case(f"sky130-like-{load_ff}ff", f"sky130-like inverter, {load_ff} fF", "sky130-like", sky130_like))
    return found + flavour_cases(root)


# JUDGING

def kind_of(energy_j, peak_j, share):
    if energy_j == 0:
        return ZERO
    return JUDGED if energy_j >= share * peak_j else REPORTED


def references(study_cases, sweep):
    """The solver at every point of every case, each edge classed against its own sweep's largest E_sc."""
    found = []
    for case in study_cases:
        for edge in EDGES:
            solved = [solver.energy(case.inverter, tau, edge) for tau in sweep.taus_s]
            peak = max(point.energy_j for point in solved)
            found += [Reference(case.name, edge, tau, point, kind_of(point.energy_j, peak, sweep.judged_share))
                      for tau, point in zip(sweep.taus_s, solved)]
    return found


def judge(study_cases, reference_points, form):
    inverters = {case.name: case.inverter for case in study_cases}
    return tuple(Judgement(point, form(inverters[point.case], point.tau_s, point.edge)) for point in reference_points)


def timed(study_cases, reference_points, segments, region_one_segments=None):
    started = time.perf_counter()
    found = judge(study_cases, reference_points,
                  lambda inverter, tau, edge: closed_form.energy(inverter, tau, edge, segments, region_one_segments))
    return Setting(segments, found, time.perf_counter() - started, region_one_segments)


def settings(study_cases, reference_points, counts=SEGMENT_COUNTS):
    return [timed(study_cases, reference_points, segments) for segments in counts]


def split_settings(study_cases, reference_points, counts=SPLIT_COUNTS, largest=SEGMENT_COUNTS[-1]):
    """Region 1's count with region 2 at the largest, then region 2's with region 1 at the largest."""
    return ([timed(study_cases, reference_points, largest, count) for count in counts]
            + [timed(study_cases, reference_points, count, largest) for count in counts])


def choose(found, worst_pct, share=CHOICE_SHARE):
    """The smallest count of segments from which every larger count of the study holds share of the bound
    at every judged point and matches every zero, or None when even the largest count misses."""
    holds = sorted((setting.segments, setting.holds(share * worst_pct)) for setting in found)
    if len({segments for segments, _ in holds}) != len(holds):
        raise ValueError("the study holds a count of segments twice")
    chosen = None
    for segments, held in reversed(holds):
        if not held:
            break
        chosen = segments
    return chosen
