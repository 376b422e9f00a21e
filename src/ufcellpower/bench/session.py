import shutil
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from .. import header as headers
from .. import inputs
from .. import kit as kits
from .. import stages as stage_finder
from ..errors import InputError, MeasurementError
from . import (arcs, completion, input_power, leakage, max_capacitance, ngspice, pin_capacitance, raw, refinement,
               truth)
from . import run_folder as run_folders
from .fixed_points import arcs_of, path_of, read as read_fixed_points
from .settings import DELAY_START, RAMP_SHARE, number, read_transient

# The benches of one characterisation, in the order the session runs them. The truth table comes first
# and stops the session on a mismatch. Leakage comes last, because its gmin options outlive its block.
BENCHES = (truth, max_capacitance, arcs, input_power, pin_capacitance, leakage)
# A refinement pass runs the new rows and columns of the arcs and the new slews of the input toggles
PASS_BENCHES = (arcs, input_power)
SESSION_TEMPLATE = "session.sp"
DIRECT = "direct"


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
    transient: object
    thresholds: dict
    digest: dict = None
    subcircuit: object = None
    stages: list = field(default_factory=list)
    side_states: list = field(default_factory=list)
    meters: list = field(default_factory=list)
    sessions: list = field(default_factory=list)

    def level(self, value):
        return number(self.vdd) if value else "0"

    def stage_currents(self, assignment):
        """(stage, power sources, ground sources) booked as short-circuit current at an arc's side state"""
        if assignment not in self.side_states:
            raise ValueError(f"{self.cell.name} has no arc at side state {assignment}")
        return stage_finder.counted_stages(self.meters, self.side_states.index(assignment))

    def saved(self):
        return ([f"v({pin})" for pin in self.cell.inputs + self.cell.outputs]
                + ["i(vvpwr)", "i(vvpb)", "i(vvgnd)", "i(vvnb)"]
                + [f"i(v{pin})" for pin in self.cell.inputs]
                + [f"i(v.xdut.{meter.source})" for meter in self.meters])

    def staged_netlist(self):
        # Each stage reaches the rails through 0 V sources of its own, written beside the deck
        self.run_folder.mkdir(parents=True, exist_ok=True)
        path = self.run_folder / f"{self.cell.name}.stages.spice"
        path.write_text(stage_finder.rewrite(self.subcircuit, self.stages, self.meters))
        return path

    def render(self, benches, plan):
        first_slew = plan.slews[0] if plan.slews else 1e-9
        context = dict(
            cell=self.cell.name,
            library=self.library,
            corner=self.corner.name,
            model_library=str(self.kit.model_library),
            process=self.corner.process,
            netlist=str(self.staged_netlist().resolve()),
            temperature=number(self.corner.temperature),
            vdd=number(self.vdd),
            ports=self.cell.ports,
            inputs=self.cell.inputs,
            output=self.cell.outputs[0],
            options=self.transient.options(),
            first_slew=number(first_slew),
            ramp_share=number(RAMP_SHARE),
            delay_start=number(DELAY_START),
            saved=self.saved(),
            benches=[dict(name=module.NAME, template=module.TEMPLATE, context=module.context(self, plan))
                     for module in benches],
        )
        return decks(self.root).get_template(SESSION_TEMPLATE).render(context)


# What the benches of one session need from the cell and leave for each other
@dataclass
class Plan:
    slews: list
    loads: list = None
    max_capacitance: float = None
    centre_loads: list = None
    own: bool = False
    grid_bench: bool = True
    groups: list = field(default_factory=list)
    toggle_groups: list = field(default_factory=list)
    toggle_load: float = None
    gmins: list = field(default_factory=lambda: list(leakage.GMIN_LADDER))
    leakage_state: str = None
    results: dict = None
    toggle_results: dict = None
    leakage_steps: dict = None
    pin_caps: list = None


def run_session(bench, benches, plan, name):
    session = ngspice.run(bench.render(benches, plan), bench.run_folder, name)
    bench.sessions.append(session)
    return session


def read_benches(bench, benches, plan, session):
    for module in benches:
        module.read(bench, plan, session)
    unknown = [name for name in session.sections if name not in {module.NAME for module in benches} | {ngspice.SETUP}]
    if unknown:
        raise MeasurementError(f"{session.deck}: unknown bench {unknown[0]}")


# PREPARATION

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
    subcircuit = inputs.check_netlist(cell, kit, root)
    stages = stage_finder.find_stages(subcircuit)
    side_states = list({tuple(sorted(arc.assignment.items())): arc.assignment
                        for arc in arcs.enumerate_arcs(cell)}.values())
    meters = stage_finder.ammeters(subcircuit, stages, side_states)
    if not Path(kit.model_library).is_file():
        raise InputError(kit.model_library, None, f"missing device model library of kit {kit.name}")
    if transient is None:
        transient = read_transient(root / "inputs" / "transient.toml")
    bench = Bench(cell, target.corner, library, target.vdd, cell.netlist_path(kit, root), kit, root,
                  Path(run_folder), transient, bench_thresholds(header), input_digest(root, target, transient),
                  subcircuit, stages, side_states, meters)
    return bench, header


def input_digest(root, target, transient):
    # Only the templates a characterisation includes, so that a deck of another study changes nothing
    templates = [SESSION_TEMPLATE, "_bench.sp"] + [module.TEMPLATE for module in BENCHES]
    return completion.digest(target.cell, target.kit.name, target.library.supply,
                             target.cell.netlist_path(target.kit, root),
                             [Path(root) / "decks" / name for name in templates], target.corner, transient)


# WHOLE CELL

def fixed_points(root, bench, arc_list):
    # Held-out draws that found a table past its bound run with the base grid, arc by arc
    path = path_of(root, bench.corner.name, bench.library, bench.cell.name)
    if not path.exists():
        return []
    runs = {}
    for point in read_fixed_points(path, bench.cell):
        for arc in arcs_of(point, arc_list):
            runs.setdefault(refinement.key(arc, point.slew_s, point.load_f), (arc, point.slew_s, point.load_f))
    return list(runs.values())


def cell_plan(bench, header, arc_list, toggles, fixed):
    plan = Plan(slews=list(header.slews_s(bench.cell.name)), own=headers.is_own(bench.cell.name))
    if not plan.own:
        plan.loads = list(header.loads_f(bench.cell.name))
        plan.max_capacitance = header.max_capacitance_f(bench.cell.name)
    centre_slews = [refinement.midpoint(low, high) for low, high in zip(plan.slews, plan.slews[1:])]
    plan.groups = ([(refinement.GRID, arc, plan.slews, arcs.GRID) for arc in arc_list]
                   + [(refinement.CENTRE, arc, centre_slews, arcs.CENTRES) for arc in arc_list]
                   + [(refinement.FIXED, arc, [slew], [load]) for arc, slew, load in fixed])
    plan.toggle_groups = ([(refinement.GRID, toggle, plan.slews) for toggle in toggles]
                          + [(refinement.CENTRE, toggle, centre_slews) for toggle in toggles if centre_slews])
    return plan


def judge(bench, arc_list, toggles, grid, fixed, leakage_w, bound):
    misses = (refinement.judge(bench.vdd, arc_list, grid, fixed, leakage_w, bound)
              + refinement.judge_toggles(bench.vdd, toggles, grid, leakage_w, bound))
    return sorted(misses, key=lambda miss: -miss.share)


def characterise_cell(root, cell_name, library, corner_name, raw_folder, run_folder):
    bench, header = prepare(root, cell_name, library, corner_name, run_folder)
    bound = refinement.read_bound(Path(root) / "spec" / "accuracy.toml")
    arc_list = arcs.enumerate_arcs(bench.cell)
    toggles = input_power.enumerate_toggles(bench.cell)
    fixed = fixed_points(root, bench, arc_list)
    ngspice.ngspice_binary()
    with run_folders.claim(bench.run_folder):
        # Old raw results go before the session, so that an interrupted run leaves none to write from
        shutil.rmtree(raw_folder, ignore_errors=True)
        plan = cell_plan(bench, header, arc_list, toggles, fixed)
        session = run_session(bench, BENCHES, plan, "session")
        write_sessions(bench)
        read_benches(bench, BENCHES, plan, session)
        leakage_rows = leakage.converged_rows(bench, plan.leakage_steps)
        leakage_w = {row["when"]: row["power_w"] for row in leakage_rows}

        # GRID REFINEMENT
        grid = refinement.Grid(plan.slews, plan.loads)
        grid.add(plan.results)
        grid.add_toggles(plan.toggle_results)
        misses = judge(bench, arc_list, toggles, grid, fixed, leakage_w, bound)
        passes = 1
        while misses and passes <= bound.passes:
            grid.refine(misses)
            refined = Plan(slews=grid.slews, max_capacitance=plan.max_capacitance, grid_bench=False,
                           groups=grid.groups(arc_list), toggle_groups=grid.toggle_groups(toggles),
                           toggle_load=grid.loads[0])
            session = run_session(bench, PASS_BENCHES, refined, f"pass{passes + 1}")
            write_sessions(bench)
            read_benches(bench, PASS_BENCHES, refined, session)
            grid.add(refined.results)
            grid.add_toggles(refined.toggle_results)
            misses = judge(bench, arc_list, toggles, grid, fixed, leakage_w, bound)
            passes += 1

        area = None if plan.own else kits.cell_area_um2(bench.kit, bench.cell.name)
        info = dict(
            cell=bench.cell.name, library=library, corner=bench.corner.name, process=bench.corner.process,
            temperature=bench.corner.temperature, vdd=bench.vdd, ports=list(bench.cell.ports),
            function=dict(bench.cell.function), slews_s=grid.slews, loads_f=grid.loads,
            max_capacitance_f=plan.max_capacitance, area_um2=area,
            settings=dict(step_s=bench.transient.step, step_per_ramp=bench.transient.step_per_ramp,
                          reltol=bench.transient.reltol, method=bench.transient.method),
        )
        raw.write_raw(raw_folder, info, arcs.arc_rows(grid.points), leakage_rows, plan.pin_caps,
                      input_power.toggle_rows(grid.toggle_points))
        completion.write_record(raw_folder, bench.digest, grid.slews, grid.loads, passes=passes,
                                verdict=completion.MISS if misses else completion.MEASURED,
                                misses=[miss.describe() for miss in misses])
    return info, misses


def write_sessions(bench):
    lines = ["session,seconds,peak_memory_kb"]
    for session in bench.sessions:
        lines.append(f"{session.deck.stem},{session.seconds:.1f},{session.peak_memory_kb}")
    (bench.run_folder / "sessions.csv").write_text("\n".join(lines) + "\n")


# DIRECT RUNS FOR THE PROOFS AND STUDIES

# Each group is an arc with the slews and loads to run it at, every pair of the two
def run_groups(bench, groups, max_capacitance_f, name):
    plan = Plan(slews=sorted({slew for _, slews, _ in groups for slew in slews}), max_capacitance=max_capacitance_f,
                grid_bench=False, groups=[(DIRECT, arc, list(slews), list(loads)) for arc, slews, loads in groups])
    session = run_session(bench, (arcs,), plan, name)
    read_benches(bench, (arcs,), plan, session)
    return plan.results.get(DIRECT, {})


def run_arcs(bench, arc_list, slews, loads, max_capacitance_f, name="arcs"):
    return run_groups(bench, [(arc, slews, loads) for arc in arc_list], max_capacitance_f, name)


# Each group is a toggle with the slews to run it at, all at one load
def run_toggles(bench, groups, load_f, name):
    plan = Plan(slews=sorted({slew for _, slews in groups for slew in slews}), grid_bench=False,
                toggle_groups=[(DIRECT, toggle, list(slews)) for toggle, slews in groups], toggle_load=load_f)
    session = run_session(bench, (input_power,), plan, name)
    read_benches(bench, (input_power,), plan, session)
    return plan.toggle_results.get(DIRECT, {})


def run_leakage(bench, gmins=None, state=None, name="leakage"):
    plan = Plan(slews=[], grid_bench=False, gmins=list(gmins or leakage.GMIN_LADDER), leakage_state=state)
    session = run_session(bench, (leakage,), plan, name)
    read_benches(bench, (leakage,), plan, session)
    return plan.leakage_steps
