import tomllib
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

from ..errors import InputError, MeasurementError
from ..liberty import energy
from .interpolate import bilinear, linear
from .settings import DELAY_START, number

GRID = "grid"
CENTRE = "centre"
FIXED = "fixed"
TOGGLE_EDGES = ("rise", "fall")
FIGURES = (("delay", "time"), ("transition", "time"), ("energy", "energy"))
UNITS = {"time": (1e-12, "ps"), "energy": (1e-15, "fJ")}


@dataclass(frozen=True)
class Bound:
    time_pct: float
    time_s: float
    energy_pct: float
    energy_j: float
    passes: int

    def allowed(self, kind, direct):
        if kind == "time":
            return max(self.time_pct / 100 * abs(direct), self.time_s)
        return max(self.energy_pct / 100 * abs(direct), self.energy_j)


def read_bound(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())["grid_refinement"]
        bound = Bound(float(table["time_pct"]), float(table["time_ps"]) * 1e-12, float(table["energy_pct"]),
                      float(table["energy_fj"]) * 1e-15, table["passes"])
    except FileNotFoundError:
        raise InputError(path, None, "missing accuracy bounds") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(path, None, f"garbled file: {error}") from error
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(path, None, f"[grid_refinement] needs time_pct, time_ps, energy_pct, energy_fj and passes: {error!r}") from error
    if not isinstance(bound.passes, int) or isinstance(bound.passes, bool) or bound.passes < 0:
        raise InputError(path, None, f"[grid_refinement] passes is not a whole number: {bound.passes!r}")
    if min(bound.time_pct, bound.time_s, bound.energy_pct, bound.energy_j) <= 0:
        raise InputError(path, None, "[grid_refinement] bounds must be positive")
    return bound


@dataclass(frozen=True)
class Miss:
    arc: object
    figure: str
    slew: float
    load: float
    table: float
    direct: float
    allowed: float
    origin: str
    slew_interval: tuple
    load_interval: tuple

    @property
    def share(self):
        return abs(self.table - self.direct) / self.allowed

    def describe(self):
        scale, unit = UNITS[dict(FIGURES)[self.figure]]
        percent = "" if self.direct == 0 else f", {100 * (self.table - self.direct) / abs(self.direct):+.2f}%"
        return (f"arc {self.arc.related} {self.arc.input_edge} to {self.arc.output} {self.arc.output_edge}"
                f"{' when ' + self.arc.when if self.arc.when else ''}: {self.figure} at the {self.origin} "
                f"slew {self.slew * 1e12:.4g} ps, load {self.load * 1e15:.4g} fF, table {self.table / scale:.4g} {unit}, "
                f"direct {self.direct / scale:.4g} {unit}{percent}, {self.share:.2f} of the refinement bound")


# A toggle's table has one axis, so a miss adds only its slew midpoint
@dataclass(frozen=True)
class ToggleMiss:
    toggle: object
    edge: str
    slew: float
    table: float
    direct: float
    allowed: float
    slew_interval: tuple
    figure = "energy"
    origin = CENTRE
    load_interval = None

    @property
    def share(self):
        return abs(self.table - self.direct) / self.allowed

    def describe(self):
        scale, unit = UNITS["energy"]
        percent = "" if self.direct == 0 else f", {100 * (self.table - self.direct) / abs(self.direct):+.2f}%"
        return (f"{self.toggle.describe()} {self.edge}: energy at the centre slew {self.slew * 1e12:.4g} ps, "
                f"table {self.table / scale:.4g} {unit}, direct {self.direct / scale:.4g} {unit}{percent}, "
                f"{self.share:.2f} of the refinement bound")


# GRID AND ITS CHECK POINTS

def key(arc, slew, load):
    return (arc.index, number(slew), number(load))


def toggle_key(toggle, slew):
    return (toggle.index, number(slew))


def midpoint(low, high):
    return (low + high) / 2


class Grid:
    def __init__(self, slews, loads):
        self.slews = sorted(slews)
        self.loads = sorted(loads)
        self.points = {}
        self.centres = {}
        self.fixed = {}
        self.toggle_points = {}
        self.toggle_centres = {}

    def add(self, results):
        for kind, store in ((GRID, self.points), (CENTRE, self.centres), (FIXED, self.fixed)):
            for point_key, result in results.get(kind, {}).items():
                if point_key in store:
                    raise MeasurementError(f"{kind} point {point_key} ran twice")
                store[point_key] = result
        unknown = set(results) - {GRID, CENTRE, FIXED}
        if unknown:
            raise ValueError(f"results of unknown kind {sorted(unknown)}")

    def add_toggles(self, results):
        for kind, store in ((GRID, self.toggle_points), (CENTRE, self.toggle_centres)):
            for point_key, result in results.get(kind, {}).items():
                if point_key in store:
                    raise MeasurementError(f"{kind} toggle point {point_key} ran twice")
                store[point_key] = result
        unknown = set(results) - {GRID, CENTRE}
        if unknown:
            raise ValueError(f"toggle results of unknown kind {sorted(unknown)}")

    def slew_centres(self):
        return [midpoint(low, high) for low, high in zip(self.slews, self.slews[1:])]

    def cells(self):
        for row in range(len(self.slews) - 1):
            for column in range(len(self.loads) - 1):
                yield ((self.slews[row], self.slews[row + 1]), (self.loads[column], self.loads[column + 1]))

    def point(self, arc, slew, load, store, kind):
        found = store.get(key(arc, slew, load))
        if found is None:
            raise MeasurementError(f"the {kind} point of arc {arc.index} at slew {number(slew)} s, "
                                   f"load {number(load)} F was not run")
        return found[3]

    def toggle_point(self, toggle, slew, store, kind):
        found = store.get(toggle_key(toggle, slew))
        if found is None:
            raise MeasurementError(f"the {kind} point of the {toggle.describe()} toggle at slew {number(slew)} s "
                                   "was not run")
        return found[2]

    def refine(self, misses):
        slews = {number(slew): slew for slew in self.slews}
        loads = {number(load): load for load in self.loads}
        for miss in misses:
            slew = midpoint(*miss.slew_interval)
            slews.setdefault(number(slew), slew)
            if miss.load_interval is not None:
                load = midpoint(*miss.load_interval)
                loads.setdefault(number(load), load)
        added = (len(slews) - len(self.slews), len(loads) - len(self.loads))
        self.slews = sorted(slews.values())
        self.loads = sorted(loads.values())
        return added

    def groups(self, arcs):
        """The grid points and cell centres not run yet, one group per arc and slew."""
        groups = []
        for arc in arcs:
            for slew in self.slews:
                loads = [load for load in self.loads if key(arc, slew, load) not in self.points]
                if loads:
                    groups.append((GRID, arc, [slew], loads))
            centres = {}
            for slews, loads in self.cells():
                slew, load = midpoint(*slews), midpoint(*loads)
                if key(arc, slew, load) not in self.centres:
                    centres.setdefault(slew, []).append(load)
            groups += [(CENTRE, arc, [slew], loads) for slew, loads in sorted(centres.items())]
        return groups

    def toggle_groups(self, toggles):
        """The grid slews and slew centres of each toggle not run yet."""
        groups = []
        for toggle in toggles:
            slews = [slew for slew in self.slews if toggle_key(toggle, slew) not in self.toggle_points]
            if slews:
                groups.append((GRID, toggle, slews))
            centres = [slew for slew in self.slew_centres() if toggle_key(toggle, slew) not in self.toggle_centres]
            if centres:
                groups.append((CENTRE, toggle, centres))
        return groups


# JUDGEMENT

def figure_value(vdd, arc, load, point, leakage_w, figure):
    if figure == "energy":
        return energy.run_energy(vdd, point, leakage_w, load, arc.output_edge, DELAY_START)
    return point[figure]


def interval(axis, value):
    if not axis[0] <= value <= axis[-1]:
        raise MeasurementError(f"{value:.4g} lies outside the grid from {axis[0]:.4g} to {axis[-1]:.4g}")
    index = min(bisect_right(axis, value) - 1, len(axis) - 2)
    return axis[index], axis[index + 1]


def judge(vdd, arcs, grid, fixed_points, leakage, bound):
    """Every cell centre of the grid, and every fixed point, against bilinear interpolation of the grid."""
    misses = []
    for arc in arcs:
        leakage_w = leakage[arc.final_state]
        checks = [(CENTRE, midpoint(*slews), midpoint(*loads), grid.point(arc, midpoint(*slews), midpoint(*loads),
                                                                          grid.centres, CENTRE))
                  for slews, loads in grid.cells()]
        for point_arc, slew, load in fixed_points:
            if point_arc.index == arc.index:
                interval(grid.slews, slew)
                interval(grid.loads, load)
                checks.append((FIXED, slew, load, grid.point(arc, slew, load, grid.fixed, FIXED)))
        for figure, kind in FIGURES:
            values = [[figure_value(vdd, arc, load, grid.point(arc, slew, load, grid.points, GRID), leakage_w, figure)
                       for load in grid.loads] for slew in grid.slews]
            for origin, slew, load, point in checks:
                table = bilinear(grid.slews, grid.loads, values, slew, load)
                direct = figure_value(vdd, arc, load, point, leakage_w, figure)
                allowed = bound.allowed(kind, direct)
                if abs(table - direct) > allowed:
                    misses.append(Miss(arc, figure, slew, load, table, direct, allowed, origin,
                                       interval(grid.slews, slew), interval(grid.loads, load)))
    return sorted(misses, key=lambda miss: -miss.share)


def judge_toggles(vdd, toggles, grid, leakage, bound):
    """Every slew centre of each toggle's table against linear interpolation along the grid's slews."""
    misses = []
    for toggle in toggles:
        for edge in TOGGLE_EDGES:
            leakage_w = leakage[toggle.final_states[edge]]
            values = [energy.run_toggle_energy(vdd, grid.toggle_point(toggle, slew, grid.toggle_points, GRID),
                                               edge, leakage_w) for slew in grid.slews]
            for interval_slews in zip(grid.slews, grid.slews[1:]):
                slew = midpoint(*interval_slews)
                table = linear(grid.slews, values, slew)
                point = grid.toggle_point(toggle, slew, grid.toggle_centres, CENTRE)
                direct = energy.run_toggle_energy(vdd, point, edge, leakage_w)
                allowed = bound.allowed("energy", direct)
                if abs(table - direct) > allowed:
                    misses.append(ToggleMiss(toggle, edge, slew, table, direct, allowed, interval_slews))
    return sorted(misses, key=lambda miss: -miss.share)
