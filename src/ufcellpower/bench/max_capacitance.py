import math

from .. import header as headers
from .. import logic
from ..errors import MeasurementError
from . import ngspice
from .settings import RAMP_SHARE, SETTLE_BASE, number

NAME = "max_capacitance"
TEMPLATE = "max_capacitance.sp"
LOW = 0.5e-15
STEPS = 12
EXPANSIONS = 12
EXPANSION_FACTOR = 4
SETTLE_TRANSITIONS = 10
GRID_TOLERANCE = 1e-9


def context(bench, plan):
    if not plan.own:
        return dict(bisection=False, max_capacitance=number(plan.max_capacitance),
                    loads=[number(load) for load in plan.loads])
    output = bench.cell.outputs[0]
    related = bench.cell.inputs[0]
    slew = plan.slews[0]
    state = logic.side_states(bench.cell.expression(output), bench.cell.inputs, related)[0]
    low_pct, high_pct = bench.thresholds["slew_lower_rise"], bench.thresholds["slew_upper_rise"]
    return dict(
        bisection=True, low=number(LOW), slew=number(slew), ramp=number(slew / RAMP_SHARE),
        static=[(pin, bench.level(value)) for pin, value in state.assignment.items()],
        related=related, start=bench.level(state.sense == "negative_unate"),
        end=bench.level(state.sense != "negative_unate"),
        steps=STEPS, expansions=EXPANSIONS, expansion_factor=EXPANSION_FACTOR,
        settle_base=number(SETTLE_BASE), settle_transitions=SETTLE_TRANSITIONS,
        step=number(bench.transient.step_for(slew / RAMP_SHARE)),
        v_low=number(bench.vdd * low_pct / 100), v_high=number(bench.vdd * high_pct / 100),
        target=number(bench.thresholds["default_max_transition"]),
        least_load=number(headers.OWN_LEAST_LOAD_F), load_points=headers.OWN_LOAD_POINTS,
    )


def read(bench, plan, session):
    section = session.bench(NAME)
    points = section.points
    count = headers.OWN_LOAD_POINTS if plan.own else len(plan.loads)
    if count < 2:
        raise MeasurementError(f"{session.deck}: a load grid of {count} points has no interval")
    known = ({f"load:{index}" for index in range(count)} | {f"centre:{index}" for index in range(count - 1)}
             | {"max_capacitance"})
    if plan.own:
        known |= {"result"} | {key for key in points if key.isdigit()}
    unknown = sorted(set(points) - known)
    if unknown:
        raise MeasurementError(f"{session.deck}: bench {NAME} has unexpected points {unknown[:3]}")

    def value(key, name):
        if name not in points.get(key, {}):
            raise MeasurementError(f"{session.deck}: bench {NAME} point {key} lacks {name}")
        return points[key][name]

    loads = [value(f"load:{index}", "load") for index in range(count)]
    max_capacitance = value("max_capacitance", "maxcap")
    if plan.own:
        low = check_bisection(points.get("result"), bench.thresholds["default_max_transition"], session.deck)
        expected = list(headers.own_loads_f(low))
    else:
        expected = [float(number(load)) for load in plan.loads]
    # The deck builds the grid itself, so it is held to the rule it was meant to follow
    if not all(math.isclose(load, want, rel_tol=GRID_TOLERANCE) for load, want in zip(loads, expected)):
        raise MeasurementError(f"{session.deck}: the load grid {loads} is not the expected {expected}")
    centres = [value(f"centre:{index}", "load") for index in range(count - 1)]
    if not all(math.isclose(centre, (low + high) / 2, rel_tol=GRID_TOLERANCE)
               for centre, low, high in zip(centres, loads, loads[1:])):
        raise MeasurementError(f"{session.deck}: the load centres {centres} are not the midpoints of {loads}")
    plan.loads = loads
    plan.centre_loads = centres
    if plan.own:
        plan.max_capacitance = max_capacitance


def check_bisection(result, target, source):
    if not result or any(key not in result for key in ("phase", "bisections", "low", "high", "below", "above")):
        raise MeasurementError(f"{source}: no bisection result")
    if result["phase"] != 1:
        raise MeasurementError(f"{source}: no load up to {result['low']:.3g} F reached a transition of {target:.3g} s")
    if result["bisections"] != STEPS:
        raise MeasurementError(f"{source}: {result['bisections']:g} bisections instead of {STEPS}")
    if not result["below"] <= target < result["above"]:
        raise MeasurementError(f"{source}: bracket {result['below']:.4g} s to {result['above']:.4g} s misses {target:.4g} s")
    if not 0 < result["low"] < result["high"]:
        raise MeasurementError(f"{source}: load bracket {result['low']:.4g} F to {result['high']:.4g} F is empty")
    return result["low"]
