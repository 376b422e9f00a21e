from dataclasses import dataclass

from .. import logic
from ..errors import MeasurementError
from . import ngspice, rules
from .arcs import LOAD_TOLERANCE, SETTLE_TRANSITIONS_AT_MAX
from .settings import END_GUARD, RAMP_SHARE, SETTLE_BASE, number

NAME = "input_power"
TEMPLATE = "input_power.sp"
# The pin rises first and falls back once the first window is over
EDGES = ("rise", "fall")
EDGE_VALUES = ("qsupply", "vend", "ipeak", "iend", "tstart", "tend")
VALUES = tuple(f"{name}_{edge}" for edge in EDGES for name in EDGE_VALUES) + ("load", "factor")


@dataclass
class Toggle:
    index: int
    pin: str
    when: str
    assignment: dict
    output_high: bool
    final_states: dict

    def describe(self):
        return f"input {self.pin} when {self.when}" if self.when else f"input {self.pin}"


def enumerate_toggles(cell):
    expressions = [cell.expression(output) for output in cell.outputs]
    toggles = []
    for pin in cell.inputs:
        for state in logic.steady_states(expressions, cell.inputs, pin):
            finals = {edge: logic.when_text({**state.assignment, pin: edge == "rise"}, cell.inputs) for edge in EDGES}
            # The bench loads the first output, so its level is the rail the window waits for
            high = expressions[0].evaluate({**state.assignment, pin: False})
            toggles.append(Toggle(len(toggles), pin, state.when, state.assignment, high, finals))
    return toggles


def key(toggle, slew):
    return (toggle.index, number(slew))


def block(bench, group, toggle, slews):
    levels = []
    for pin in bench.cell.inputs:
        if pin == toggle.pin:
            levels.append((pin, (bench.level(False), bench.level(True))))
        else:
            value = bench.level(toggle.assignment[pin])
            levels.append((pin, (value, value)))
    return dict(
        group=group, toggle=toggle.index, pin=toggle.pin, when=toggle.when, levels=levels,
        slews=[(number(slew), number(bench.transient.step_for(slew / RAMP_SHARE))) for slew in slews],
        rail=number(bench.vdd if toggle.output_high else 0.0),
    )


def context(bench, plan):
    # The first session takes the smallest load from the deck vector that the max_capacitance bench leaves
    return dict(
        blocks=[block(bench, group, toggle, slews) for group, (_, toggle, slews) in enumerate(plan.toggle_groups)],
        load=None if plan.toggle_load is None else number(plan.toggle_load),
        settle_at_max=number(SETTLE_TRANSITIONS_AT_MAX * bench.thresholds["default_max_transition"]),
        settle_base=number(SETTLE_BASE), end_guard=number(END_GUARD),
        doublings=rules.WINDOW_DOUBLINGS, rail_band=number(rules.RAIL_SHARE * bench.vdd),
        current_share=number(rules.CURRENT_SHARE),
    )


def read(bench, plan, session):
    section = session.bench(NAME)
    expected = {}
    asked = set()
    for group, (kind, toggle, slews) in enumerate(plan.toggle_groups):
        for slew in slews:
            point = (kind, toggle.index, number(slew))
            if point in asked:
                raise ValueError(f"{kind} point of toggle {toggle.index} at {number(slew)} s asked twice")
            asked.add(point)
            expected[f"{group}:{number(slew)}"] = (kind, toggle, slew)
    values = ngspice.require(section, list(expected), VALUES, session.deck)
    results = {}
    unsettled = []
    for point_key, (kind, toggle, slew) in expected.items():
        point = values[point_key]
        load = plan.loads[0] if plan.toggle_load is None else plan.toggle_load
        if abs(point["load"] - load) > LOAD_TOLERANCE * load:
            raise MeasurementError(f"{session.deck}: point {point_key} ran at {point['load']:.6g} F, not {load:.6g} F")
        for edge in EDGES:
            check = rules.window_settled(
                t_end=point[f"tend_{edge}"], ramp_end=point[f"tstart_{edge}"] + slew / RAMP_SHARE,
                vout_end=point[f"vend_{edge}"], rail=bench.vdd if toggle.output_high else 0.0, vdd=bench.vdd,
                current_end=point[f"iend_{edge}"], current_peak=point[f"ipeak_{edge}"])
            if not check.settled:
                unsettled.append((toggle, edge, slew, check.reason))
        results.setdefault(kind, {})[key(toggle, slew)] = (toggle, slew, point)
    if unsettled:
        toggle, edge, slew, reason = unsettled[0]
        raise MeasurementError(
            f"{bench.cell.name}: {len(unsettled)} toggle edges did not settle after {rules.WINDOW_DOUBLINGS} "
            f"doublings of the window, first {toggle.describe()} {edge} at slew {slew:.4g} s: {reason}")
    plan.toggle_results = results


def toggle_rows(results):
    rows = []
    for toggle, slew, point in sorted(results.values(), key=lambda result: (result[0].index, result[1])):
        for edge in EDGES:
            rows.append(dict(
                pin=toggle.pin, when=toggle.when, input_edge=edge, slew_s=slew, t_start_s=point[f"tstart_{edge}"],
                t_end_s=point[f"tend_{edge}"], supply_charge_c=point[f"qsupply_{edge}"],
                final_state=toggle.final_states[edge],
            ))
    return rows
