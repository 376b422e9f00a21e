import shutil
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from . import completion, energy, header as headers, inputs, logic, ngspice, raw, run_folder as run_folders
from . import kit as kits
from .errors import InputError, MeasurementError, SimulationError

# The 20% to 80% slew spans 0.6 of a straight rail-to-rail ramp, so the bench's ramp lasts slew / 0.6.
RAMP_SHARE = 0.6
DELAY_START = 20e-12
SETTLE_BASE = 1e-9
# Settling to 0.1% of a rail takes about seven RC constants. At max_capacitance the 20-80 transition is
# about default_max_transition, which is 1.4 RC, so six of those per max_capacitance covers it.
SETTLE_TRANSITIONS_AT_MAX = 6.0
END_GUARD = 1e-12
GMIN_LADDER = [10.0 ** -exponent for exponent in range(12, 19)]
PIN_CAP_RAMP = 1e-9
PIN_CAP_SETTLE = 1e-9
MAX_CAP_LOW = 0.5e-15
MAX_CAP_STEPS = 12
MAX_CAP_EXPANSIONS = 12
MAX_CAP_EXPANSION_FACTOR = 4
MAX_CAP_SETTLE_TRANSITIONS = 10
LOGIC_SHARE = 0.1


@dataclass
class Transient:
    step: float
    step_per_ramp: float
    reltol: float
    method: str
    source: str = ""

    def options(self):
        return f"method={self.method} reltol={self.reltol:g}"

    def step_for(self, ramp):
        return min(self.step, self.step_per_ramp * ramp)


def read_transient(path):
    path = Path(path)
    if not path.exists():
        raise InputError(path, None, "missing transient settings; run `ufcellpower convergence` first")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(path, None, f"garbled file: {error}") from error
    try:
        table = data["transient"]
        settings = Transient(float(table["step_s"]), float(table["step_per_ramp"]), float(table["reltol"]),
                             str(table["method"]), str(path))
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(path, None, f"[transient] needs step_s, step_per_ramp, reltol and method: {error}") from error
    for key, value in (("step_s", settings.step), ("step_per_ramp", settings.step_per_ramp), ("reltol", settings.reltol)):
        if not 0 < value < 1:
            raise InputError(path, None, f"[transient] {key} is {value:g}, outside 0 to 1")
    return settings


def number(value):
    return f"{value:.7g}"


def decks(root):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(Path(root) / "decks")),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )


@dataclass
class Bench:
    cell: object
    corner: object
    library: str
    vdd: float
    netlist: Path
    kit: object
    root: Path
    run_folder: Path
    transient: Transient
    thresholds: dict
    digest: dict = None
    sessions: list = field(default_factory=list)

    def context(self, **extra):
        base = dict(
            cell=self.cell.name,
            library=self.library,
            corner=self.corner.name,
            model_library=str(self.kit.model_library),
            process=self.corner.process,
            netlist=str(Path(self.netlist).resolve()),
            temperature=number(self.corner.temperature),
            vdd=number(self.vdd),
            ports=self.cell.ports,
            inputs=self.cell.inputs,
            outputs=self.cell.outputs,
        )
        base.update(extra)
        return base

    def run(self, template, name, **extra):
        text = decks(self.root).get_template(template).render(self.context(**extra))
        session = ngspice.run(text, self.run_folder, name)
        self.sessions.append(session)
        return session

    def level(self, value):
        return number(self.vdd) if value else "0"


# TRUTH TABLE

def check_truth_table(bench):
    vectors = []
    expected = []
    table = logic.truth_table(bench.cell.expression(bench.cell.outputs[0]), bench.cell.inputs)
    for index, (vector, _) in enumerate(table):
        vectors.append(dict(index=index, levels=[(pin, bench.level(vector[pin])) for pin in bench.cell.inputs]))
        expected.append({output: bench.cell.expression(output).evaluate(vector) for output in bench.cell.outputs})
    # A netlist that does not simulate at all is an input error, like one that disagrees with its function
    names = [f"out_{output}".lower() for output in bench.cell.outputs]
    try:
        session = bench.run("truth.sp", "truth", vectors=vectors, options=bench.transient.options())
        values = ngspice.require(session, [str(v["index"]) for v in vectors], names, session.deck)
    except (SimulationError, MeasurementError) as error:
        raise InputError(bench.netlist, None, f"{bench.cell.name} does not simulate its truth table: {error}") from error
    for vector, want in zip(vectors, expected):
        got = values[str(vector["index"])]
        for output in bench.cell.outputs:
            volts = got[f"out_{output}".lower()]
            target = bench.vdd if want[output] else 0.0
            if abs(volts - target) > LOGIC_SHARE * bench.vdd:
                state = " ".join(f"{pin}={level}" for pin, level in vector["levels"])
                raise InputError(bench.netlist, None,
                                 f"{bench.cell.name} disagrees with its function {output} = "
                                 f"{bench.cell.function[output]}: at {state} the netlist gives "
                                 f"{volts:.4g} V, the function {int(want[output])}")


# MAX CAPACITANCE

def find_max_capacitance(bench, slew, target):
    output = bench.cell.outputs[0]
    related = bench.cell.inputs[0]
    state = logic.side_states(bench.cell.expression(output), bench.cell.inputs, related)[0]
    start = bench.level(state.sense == "negative_unate")
    end = bench.level(state.sense != "negative_unate")
    low_pct, high_pct = bench.thresholds["slew_lower_rise"], bench.thresholds["slew_upper_rise"]
    session = bench.run(
        "max_capacitance.sp", "max_capacitance",
        low=number(MAX_CAP_LOW), ramp=number(slew / RAMP_SHARE),
        static=[(pin, bench.level(value)) for pin, value in state.assignment.items()],
        related=related, start=start, end=end, delay_start=number(DELAY_START), output=output,
        options=bench.transient.options(), steps=MAX_CAP_STEPS, expansions=MAX_CAP_EXPANSIONS,
        expansion_factor=MAX_CAP_EXPANSION_FACTOR, settle_base=number(SETTLE_BASE),
        settle_transitions=MAX_CAP_SETTLE_TRANSITIONS, step_time=number(bench.transient.step_for(slew / RAMP_SHARE)),
        v_low=number(bench.vdd * low_pct / 100), v_high=number(bench.vdd * high_pct / 100),
        target=number(target),
    )
    return check_bisection(session.points.get("result"), target, session.deck)


def check_bisection(result, target, source):
    if not result or any(key not in result for key in ("phase", "bisections", "low", "high", "below", "above")):
        raise MeasurementError(f"{source}: no bisection result")
    if result["phase"] != 1:
        raise MeasurementError(f"{source}: no load up to {result['low']:.3g} F reached a transition of {target:.3g} s")
    if result["bisections"] != MAX_CAP_STEPS:
        raise MeasurementError(f"{source}: {result['bisections']:g} bisections instead of {MAX_CAP_STEPS}")
    if not result["below"] <= target < result["above"]:
        raise MeasurementError(f"{source}: bracket {result['below']:.4g} s to {result['above']:.4g} s misses {target:.4g} s")
    if not 0 < result["low"] < result["high"]:
        raise MeasurementError(f"{source}: load bracket {result['low']:.4g} F to {result['high']:.4g} F is empty")
    return result["low"]


# ARCS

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


def arc_block(bench, arc, slews, loads, window_factor):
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
        arc=arc.index, related=arc.related, when=arc.when, input_edge=arc.input_edge,
        output_edge=arc.output_edge, levels=levels,
        slews=[(number(slew), number(bench.transient.step_for(slew / RAMP_SHARE))) for slew in slews],
        loads=[number(load) for load in loads], window_factor=window_factor,
        transition_from=number(low if arc.output_edge == "rise" else high),
        transition_to=number(high if arc.output_edge == "rise" else low),
    )


ARC_VALUES = ("delay", "transition", "qsupply", "qground", "vstart", "vend", "ipeak", "iend", "tend")


def run_arcs(bench, arcs, slews, loads, max_capacitance, name="arcs"):
    return run_groups(bench, [(arc, slews, loads) for arc in arcs], max_capacitance, name)


def run_groups(bench, groups, max_capacitance, name):
    """Each group is an arc with the slews and loads to run it at, every pair of the two."""
    output = bench.cell.outputs[0]
    vmid = bench.vdd * bench.thresholds["input_rise"] / 100
    settle_per_farad = SETTLE_TRANSITIONS_AT_MAX * bench.thresholds["default_max_transition"] / max_capacitance
    pending = {}
    for arc, slews, loads in groups:
        for slew in slews:
            for load in loads:
                key = (arc.index, number(slew), number(load))
                if key in pending:
                    raise ValueError(f"arc {arc.index} point {key[1]} s, {key[2]} F asked twice")
                pending[key] = (arc, slew, load)
    arcs = [arc for arc, _, _ in groups]
    results = {}
    blocks = [arc_block(bench, arc, slews, loads, 1) for arc, slews, loads in groups]
    factor = 1
    attempt = 0
    while True:
        session = bench.run(
            "arc.sp", name if attempt == 0 else f"{name}_window{factor}",
            first_slew=number(groups[0][1][0]), first_load=number(groups[0][2][0]),
            ramp_share=number(RAMP_SHARE),
            delay_start=number(DELAY_START), output=output,
            related_pins=sorted({arc.related for arc in arcs}, key=bench.cell.inputs.index),
            options=bench.transient.options(), blocks=blocks, settle_base=number(SETTLE_BASE),
            settle_per_farad=number(settle_per_farad), end_guard=number(END_GUARD), vmid=number(vmid),
        )
        keys = [f"{arc_index}:{slew}:{load}" for (arc_index, slew, load) in pending]
        values = ngspice.require(session, keys, ARC_VALUES, session.deck)
        unsettled = {}
        for key, (arc, slew, load) in pending.items():
            point = values[f"{key[0]}:{key[1]}:{key[2]}"]
            rail = bench.vdd if arc.output_edge == "rise" else 0.0
            check = energy.window_settled(
                t_end=point["tend"], ramp_end=DELAY_START + slew / RAMP_SHARE, vout_end=point["vend"],
                rail=rail, vdd=bench.vdd, current_end=point["iend"], current_peak=point["ipeak"])
            if check.settled:
                results[key] = (arc, slew, load, point)
            else:
                unsettled[key] = (arc, slew, load, check.reason)
        if not unsettled:
            break
        attempt += 1
        if attempt > energy.WINDOW_DOUBLINGS:
            key, (arc, slew, load, reason) = next(iter(unsettled.items()))
            raise MeasurementError(
                f"{bench.cell.name}: {len(unsettled)} points did not settle after {energy.WINDOW_DOUBLINGS} "
                f"doublings of the window, first arc {arc.index} slew {slew:.4g} s load {load:.4g} F: {reason}")
        factor *= 2
        pending = {key: value[:3] for key, value in unsettled.items()}
        blocks = [arc_block(bench, arc, [slew], [load], factor) for (arc, slew, load) in pending.values()]
    return results


def arc_rows(results):
    rows = []
    ordered = sorted(results.values(), key=lambda result: (result[0].index, result[1], result[2]))
    for arc, slew, load, point in ordered:
        rows.append(dict(
            output=arc.output, related_pin=arc.related, when=arc.when, input_edge=arc.input_edge,
            output_edge=arc.output_edge, sense=arc.sense, slew_s=slew, load_f=load,
            delay_s=point["delay"], transition_s=point["transition"], t_start_s=DELAY_START,
            t_end_s=point["tend"], supply_charge_c=point["qsupply"], ground_charge_c=point["qground"],
            vout_start_v=point["vstart"], vout_end_v=point["vend"], final_state=arc.final_state,
        ))
    return rows


# LEAKAGE

def run_leakage(bench):
    states = []
    for index, (vector, _) in enumerate(logic.truth_table(bench.cell.expression(bench.cell.outputs[0]), bench.cell.inputs)):
        states.append(dict(
            index=index, when=logic.when_text(vector, bench.cell.inputs),
            levels=[(pin, bench.level(vector[pin])) for pin in bench.cell.inputs]))
    gmins = [number(g) for g in GMIN_LADDER]
    session = bench.run("leakage.sp", "leakage", states=states, gmins=gmins, options="")
    keys = [f"{state['index']}:{gmin}" for state in states for gmin in gmins]
    values = ngspice.require(session, keys, ("power",), session.deck)
    rows = []
    for state in states:
        steps = [(float(gmin), values[f"{state['index']}:{gmin}"]["power"]) for gmin in gmins]
        try:
            gmin, power = energy.converged_leakage(steps)
        except MeasurementError as error:
            raise MeasurementError(f"{bench.cell.name} state {state['when']}: {error}") from error
        rows.append(dict(when=state["when"], power_w=power, gmin_s=gmin,
                         steps=1 + [number(g) for g in GMIN_LADDER].index(number(gmin))))
    return rows


# PIN CAPACITANCE

def run_pin_capacitance(bench):
    expression = bench.cell.expression(bench.cell.outputs[0])
    cases = []
    for pin in bench.cell.inputs:
        for state in logic.side_states(expression, bench.cell.inputs, pin):
            for edge in ("rise", "fall"):
                levels = []
                for other in bench.cell.inputs:
                    if other == pin:
                        low, high = bench.level(False), bench.level(True)
                        levels.append((other, (low, high) if edge == "rise" else (high, low)))
                    else:
                        value = bench.level(state.assignment[other])
                        levels.append((other, (value, value)))
                cases.append(dict(index=len(cases), pin=pin, edge=edge, when=state.when, levels=levels))
    stop = DELAY_START + PIN_CAP_RAMP + PIN_CAP_SETTLE
    session = bench.run(
        "pin_cap.sp", "pin_cap", cases=cases, ramp=number(PIN_CAP_RAMP),
        delay_start=number(DELAY_START), integrate_to=number(stop - END_GUARD), stop=number(stop),
        step=number(bench.transient.step_for(PIN_CAP_RAMP)), options=bench.transient.options())
    values = ngspice.require(session, [str(case["index"]) for case in cases], ("qin",), session.deck)
    rows = []
    for pin in bench.cell.inputs:
        figures = {}
        for edge in ("rise", "fall"):
            charges = [values[str(case["index"])]["qin"] for case in cases if case["pin"] == pin and case["edge"] == edge]
            if not charges:
                raise MeasurementError(f"{bench.cell.name}: pin {pin} has no {edge} case")
            figures[edge] = sum(abs(charge) for charge in charges) / len(charges) / bench.vdd
        rows.append(dict(pin=pin, rise_capacitance_f=figures["rise"], fall_capacitance_f=figures["fall"]))
    return rows




# WHOLE CELL

def bench_thresholds(header):
    thresholds = header.thresholds
    if header.slew_derate_from_library != 1.0:
        raise InputError(header.path, None, f"slew_derate_from_library is {header.slew_derate_from_library:g}; "
                         "the benches drive a ramp over slew / 0.6, which needs a derate of 1")
    for edge in ("rise", "fall"):
        if (thresholds[f"slew_lower_threshold_pct_{edge}"], thresholds[f"slew_upper_threshold_pct_{edge}"]) != (20.0, 80.0):
            raise InputError(header.path, None, "the benches drive a ramp over slew / 0.6, which needs 20/80 slew thresholds")
        if thresholds[f"input_threshold_pct_{edge}"] != thresholds[f"output_threshold_pct_{edge}"]:
            raise InputError(header.path, None, "input and output delay thresholds differ")
    return dict(
        input_rise=thresholds["input_threshold_pct_rise"],
        slew_lower_rise=thresholds["slew_lower_threshold_pct_rise"],
        slew_upper_rise=thresholds["slew_upper_threshold_pct_rise"],
        slew_lower_fall=thresholds["slew_lower_threshold_pct_fall"],
        slew_upper_fall=thresholds["slew_upper_threshold_pct_fall"],
        default_max_transition=header.default_max_transition * header.time_s,
    )


def prepare(root, cell_name, library, corner_name, run_folder, transient=None):
    root = Path(root)
    target = headers.load_target(root, cell_name, library, corner_name)
    cell, kit, header = target.cell, target.kit, target.header
    inputs.check_netlist(cell, kit, root)
    if not Path(kit.model_library).is_file():
        raise InputError(kit.model_library, None, f"missing device model library of kit {kit.name}")
    if transient is None:
        transient = read_transient(root / "inputs" / "transient.toml")
    bench = Bench(cell, target.corner, library, target.vdd, cell.netlist_path(kit, root), kit, root,
                  Path(run_folder), transient, bench_thresholds(header), input_digest(root, target, transient))
    return bench, header


def input_digest(root, target, transient):
    return completion.digest(target.cell, target.kit.name, target.library.supply,
                             target.cell.netlist_path(target.kit, root), Path(root) / "decks", target.corner,
                             transient)


def characterise_cell(root, cell_name, library, corner_name, raw_folder, run_folder):
    bench, header = prepare(root, cell_name, library, corner_name, run_folder)
    ngspice.ngspice_binary()
    with run_folders.claim(bench.run_folder):
        check_truth_table(bench)
        # Old raw results go once the inputs have passed, so that a failed or interrupted run leaves none
        shutil.rmtree(raw_folder, ignore_errors=True)
        info = run_benches(bench, header, raw_folder)
        write_sessions(bench)
    return info


def run_benches(bench, header, raw_folder):
    cell = bench.cell
    library = bench.library
    slews = list(header.slews_s(cell.name))
    if headers.is_own(cell.name):
        max_capacitance = find_max_capacitance(bench, slews[0], bench.thresholds["default_max_transition"])
        loads = list(headers.own_loads_f(max_capacitance))
        area = None
    else:
        max_capacitance = header.max_capacitance_f(cell.name)
        loads = list(header.loads_f(cell.name))
        area = kits.cell_area_um2(bench.kit, cell.name)
    arcs = enumerate_arcs(cell)
    results = run_arcs(bench, arcs, slews, loads, max_capacitance)
    leakage = run_leakage(bench)
    pin_caps = run_pin_capacitance(bench)
    info = dict(
        cell=cell.name, library=library, corner=bench.corner.name, process=bench.corner.process,
        temperature=bench.corner.temperature, vdd=bench.vdd, ports=list(cell.ports),
        function=dict(cell.function), slews_s=slews, loads_f=loads, max_capacitance_f=max_capacitance,
        area_um2=area,
        settings=dict(step_s=bench.transient.step, step_per_ramp=bench.transient.step_per_ramp,
                      reltol=bench.transient.reltol, method=bench.transient.method),
    )
    raw.write_raw(raw_folder, info, arc_rows(results), leakage, pin_caps)
    completion.write_record(raw_folder, bench.digest, slews, loads, passes=1, verdict=completion.MEASURED)
    return info


def write_sessions(bench):
    lines = ["session,seconds,peak_memory_kb"]
    for session in bench.sessions:
        lines.append(f"{session.deck.stem},{session.seconds:.1f},{session.peak_memory_kb}")
    (bench.run_folder / "sessions.csv").write_text("\n".join(lines) + "\n")
