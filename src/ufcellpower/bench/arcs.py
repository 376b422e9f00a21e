from dataclasses import dataclass

from .. import logic
from ..errors import MeasurementError
from . import ngspice, rules
from .settings import DELAY_START, END_GUARD, RAMP_SHARE, SETTLE_BASE, number

NAME = "arcs"
TEMPLATE = "arcs.sp"
# Settling to 0.1% of a rail takes about seven RC constants. At max_capacitance the 20-80 transition is
# about default_max_transition, which is 1.4 RC, so six of those per max_capacitance covers it.
SETTLE_TRANSITIONS_AT_MAX = 6.0
GRID = "loads"
CENTRES = "centres"
# Loads reach the deck as seven-digit text
LOAD_TOLERANCE = 1e-6
VALUES = ("delay", "transition", "qsupply", "qground", "vstart", "vend", "ipeak", "iend", "tend", "load", "factor",
          "maxstep", "reruns")


def stage_values(bench, arc):
    return tuple(f"qshort_stage{index}" for index, _, _ in bench.stage_currents(arc.assignment))


@dataclass
class Arc:
    index: int
    output: str
    related: str
    when: str
    sense: str
    input_edge: str
    output_edge: str
    assignment: dict
    final_state: str


def enumerate_arcs(cell):
    arcs = []
    for output in cell.outputs:
        expression = cell.expression(output)
        for related in cell.inputs:
            for state in logic.side_states(expression, cell.inputs, related):
                for input_edge in ("rise", "fall"):
                    rising_out = (input_edge == "rise") == (state.sense == "positive_unate")
                    final = {**state.assignment, related: input_edge == "rise"}
                    arcs.append(Arc(
                        index=len(arcs), output=output, related=related, when=state.when,
                        sense=state.sense, input_edge=input_edge,
                        output_edge="rise" if rising_out else "fall",
                        assignment=state.assignment,
                        final_state=logic.when_text(final, cell.inputs),
                    ))
    return arcs


def block(bench, group, arc, slews, loads):
    levels = []
    for pin in bench.cell.inputs:
        if pin == arc.related:
            low, high = bench.level(False), bench.level(True)
            levels.append((pin, (low, high) if arc.input_edge == "rise" else (high, low)))
        else:
            value = bench.level(arc.assignment[pin])
            levels.append((pin, (value, value)))
    low = bench.vdd * bench.thresholds[f"slew_lower_{arc.output_edge}"] / 100
    high = bench.vdd * bench.thresholds[f"slew_upper_{arc.output_edge}"] / 100
    return dict(
        group=group, arc=arc.index, related=arc.related, when=arc.when, input_edge=arc.input_edge,
        output_edge=arc.output_edge, levels=levels,
        slews=[(number(slew), first_step(bench, slew)) for slew in slews],
        vector=loads if isinstance(loads, str) else None,
        loads=None if isinstance(loads, str) else [number(load) for load in loads],
        rail=number(bench.vdd if arc.output_edge == "rise" else 0.0),
        transition_from=number(low if arc.output_edge == "rise" else high),
        transition_to=number(high if arc.output_edge == "rise" else low),
        stages=[dict(index=index, power=rail_current(power), ground=rail_current(ground))
                for index, power, ground in bench.stage_currents(arc.assignment)],
    )


def rail_current(sources):
    return " + ".join(f"i(v.xdut.{source})" for source in sources)


def first_step(bench, slew):
    return number(bench.transient.step_for(slew / RAMP_SHARE))


def context(bench, plan):
    # A group's loads are a list, or the name of a deck vector that the max_capacitance bench leaves
    return dict(
        blocks=[block(bench, group, arc, slews, loads) for group, (_, arc, slews, loads) in enumerate(plan.groups)],
        max_capacitance=None if plan.grid_bench else number(plan.max_capacitance),
        settle_at_max=number(SETTLE_TRANSITIONS_AT_MAX * bench.thresholds["default_max_transition"]),
        settle_base=number(SETTLE_BASE), end_guard=number(END_GUARD),
        vmid=number(bench.vdd * bench.thresholds["input_rise"] / 100),
        doublings=rules.WINDOW_DOUBLINGS, rail_band=number(rules.RAIL_SHARE * bench.vdd),
        current_share=number(rules.CURRENT_SHARE),
        step_share=number(bench.transient.step_per_ramp), rerun_divisor=number(rules.RERUN_DIVISOR),
        step_reruns=rules.STEP_RERUNS,
    )


def deck_loads(plan, loads):
    if not isinstance(loads, str):
        return loads
    if loads == GRID:
        return plan.loads
    if loads == CENTRES:
        return plan.centre_loads
    raise ValueError(f"no deck vector {loads}")


def read(bench, plan, session):
    section = session.bench(NAME)
    expected = {}
    asked = set()
    for group, (kind, arc, slews, loads) in enumerate(plan.groups):
        for slew in slews:
            for index, load in enumerate(deck_loads(plan, loads)):
                point = (kind, arc.index, number(slew), number(load))
                if point in asked:
                    raise ValueError(f"{kind} point of arc {arc.index} at {number(slew)} s, {number(load)} F asked twice")
                asked.add(point)
                expected[f"{group}:{number(slew)}:{index}"] = (kind, arc, slew, load)
    values = ngspice.require(section, list(expected), VALUES, session.deck)
    # Each arc prints the stages booked at its own side state
    for key, (_, arc, _, _) in expected.items():
        for name in stage_values(bench, arc):
            if name not in section.points[key]:
                raise MeasurementError(f"{session.deck}: bench {section.name} point {key} lacks {name}")
            values[key][name] = section.points[key][name]
    results = {}
    unsettled = []
    short = []
    for key, (kind, arc, slew, load) in expected.items():
        point = values[key]
        if abs(point["load"] - load) > LOAD_TOLERANCE * load:
            raise MeasurementError(f"{session.deck}: point {key} ran at {point['load']:.6g} F, not {load:.6g} F")
        check = rules.window_settled(
            t_end=point["tend"], ramp_end=DELAY_START + slew / RAMP_SHARE, vout_end=point["vend"],
            rail=bench.vdd if arc.output_edge == "rise" else 0.0, vdd=bench.vdd,
            current_end=point["iend"], current_peak=point["ipeak"])
        if not check.settled:
            unsettled.append((arc, slew, load, check.reason))
        else:
            step = rules.step_held(point["maxstep"], float(first_step(bench, slew)), point["transition"],
                                   bench.transient.step_per_ramp, RAMP_SHARE, point["reruns"])
            if not step.held:
                short.append((arc, slew, load, step.reason))
        point["qshort"] = sum(point[name] for name in stage_values(bench, arc))
        results.setdefault(kind, {})[(arc.index, number(slew), number(load))] = (arc, slew, load, point)
    if unsettled:
        arc, slew, load, reason = unsettled[0]
        raise MeasurementError(
            f"{bench.cell.name}: {len(unsettled)} points did not settle after {rules.WINDOW_DOUBLINGS} "
            f"doublings of the window, first arc {arc.index} slew {slew:.4g} s load {load:.4g} F: {reason}")
    if short:
        arc, slew, load, reason = short[0]
        raise MeasurementError(
            f"{bench.cell.name}: {len(short)} points fell short of the step rule, first arc {arc.index} "
            f"slew {slew:.4g} s load {load:.4g} F: {reason}")
    plan.results = results


def arc_rows(results):
    rows = []
    ordered = sorted(results.values(), key=lambda result: (result[0].index, result[1], result[2]))
    for arc, slew, load, point in ordered:
        rows.append(dict(
            output=arc.output, related_pin=arc.related, when=arc.when, input_edge=arc.input_edge,
            output_edge=arc.output_edge, sense=arc.sense, slew_s=slew, load_f=load,
            delay_s=point["delay"], transition_s=point["transition"], step_s=point["maxstep"], t_start_s=DELAY_START,
            t_end_s=point["tend"], supply_charge_c=point["qsupply"], ground_charge_c=point["qground"],
            short_circuit_charge_c=point["qshort"],
            vout_start_v=point["vstart"], vout_end_v=point["vend"], final_state=arc.final_state,
        ))
    return rows
