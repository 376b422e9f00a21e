import json
import re
from pathlib import Path

import jinja2
import numpy as np
import pytest

from ufcellpower import stages as stage_finder
from ufcellpower.bench import arcs, ngspice, session
from ufcellpower.bench.settings import DELAY_START, END_GUARD, RAMP_SHARE, number
from ufcellpower.netlist import read_only_subcircuit

ROOT = Path(__file__).resolve().parents[2]
ARCS_DECK = ROOT / "decks" / "arcs.sp"
STAGE_LINE = re.compile(r"^\s*let (?:ipower|iground|ishort|icrowbar)_stage.*$", re.MULTILINE)
CASES = ROOT / "tests" / "cases" / "short_circuit"
INVERTER = ("ufc_inv_svt_1", "own1v8", "nominal-bench")
# The window's settling time scales with the load over max_capacitance, taken from the inverter's separate benches
SEPARATE_BENCHES = ROOT / "tests" / "cases" / "bench" / "separate_benches" / "ufc_inv_svt_1" / "cell.json"
FEMTO = 1e15

pytestmark = pytest.mark.ngspice

# SECOND SIMULATION AT ONE POINT
POINT_SLEW = 500e-12
POINT_LOAD = 5e-15
# The bench's i_P also carries the drain's share of the source charge (csd x dVout/dt in BSIM4), which
# the reference's lumped Cgsp leaves out. Measured here: the bench 16% above the reference on the
# rising edge and 2% below it on the falling edge.
TOLERANCE = 0.2

# OVERSHOOT
OVERSHOOT_SLEW = 10e-12
OVERSHOOT_LOAD = 0.5e-15
OVERSHOOT_SPAN = 300e-12

# STAGES IN OPPOSITE DIRECTIONS
OPPOSITE_SLEW = 100e-12
OPPOSITE_LOAD = 20e-15
OPPOSITE_SPAN = 1e-9


def render(name, **context):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(CASES)),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    return environment.get_template(name).render(context)


def corner_context(bench, slew):
    ramp = slew / RAMP_SHARE
    return dict(
        corner=bench.corner.name, model_library=str(bench.kit.model_library), process=bench.corner.process,
        temperature=number(bench.corner.temperature), vdd=number(bench.vdd), options=bench.transient.options(),
        delay_start=number(DELAY_START), ramp=number(ramp), ramp_end=number(DELAY_START + ramp),
        step=number(bench.transient.step_for(ramp)),
    )


# The integrand's lines come from the arcs bench itself, so that these checks follow any change there
def stage_lines(index, power, ground):
    lines = [line.strip() for line in STAGE_LINE.findall(ARCS_DECK.read_text())]
    assert len(lines) == 4, f"{ARCS_DECK} no longer has the four stage current lines these checks reuse"
    return jinja2.Template("\n".join(lines), undefined=jinja2.StrictUndefined).render(
        stage=dict(index=index, power=arcs.rail_current([power]), ground=arcs.rail_current([ground])))


def run_deck(text, folder, name, points, values):
    result = ngspice.run(text, folder, name)
    return ngspice.require(result.bench(name), points, values, result.deck)


def femtojoules(vdd, charge):
    return f"{vdd * charge * FEMTO:.4g} fJ"


def turning_off_device(subcircuit, model_kind):
    device, = [device for device in subcircuit.devices if device.model and model_kind in device.model]
    return device


def test_short_circuit_energy_of_the_inverter_matches_its_channel_current_less_gate_source_current(run_folder):
    bench, _ = session.prepare(ROOT, *INVERTER, run_folder)
    max_capacitance = json.loads(SEPARATE_BENCHES.read_text())["max_capacitance_f"]
    arc_list = arcs.enumerate_arcs(bench.cell)
    results = session.run_groups(bench, [(arc, [POINT_SLEW], [POINT_LOAD]) for arc in arc_list],
                                 max_capacitance, "arc_points")
    measured = {arc.input_edge: point for arc, _, _, point in results.values()}
    assert sorted(measured) == ["fall", "rise"]

    # REFERENCE DECK
    # A rising input turns the PMOS off and a falling one the NMOS, each in its own copy of the cell
    related, output = bench.cell.inputs[0], bench.cell.outputs[0]
    edges = []
    for edge, model_kind, start, end in (("rise", "pfet", 0.0, bench.vdd), ("fall", "nfet", bench.vdd, 0.0)):
        device = turning_off_device(bench.subcircuit, model_kind)
        ports = [{related: f"in_{edge}", output: f"out_{edge}"}.get(port, port) for port in bench.cell.ports]
        edges.append(dict(name=edge, start=number(start), end=number(end), ports=ports,
                          device=f"m.x{edge}.{device.name}.m{device.model}".lower(),
                          end_time=number(measured[edge]["tend"])))
    stop = max(point["tend"] for point in measured.values()) + END_GUARD
    text = render("channel_reference.sp", cell=bench.cell.name, netlist=str(bench.netlist.resolve()),
                  load=number(POINT_LOAD), stop=number(stop), edges=edges, **corner_context(bench, POINT_SLEW))
    values = run_deck(text, run_folder, "reference", ["rise", "fall"], ["qreference"])
    reference = {edge: values[edge]["qreference"] for edge in ("rise", "fall")}

    vdd = bench.vdd
    figures = ", ".join(f"{edge}: bench {femtojoules(vdd, measured[edge]['qshort'])}, "
                        f"reference {femtojoules(vdd, reference[edge])}" for edge in ("rise", "fall"))
    for edge in ("rise", "fall"):
        assert reference[edge] > 0, figures
        assert abs(measured[edge]["qshort"] - reference[edge]) <= TOLERANCE * reference[edge], figures

    # EDGES APART
    assert abs(reference["rise"] - reference["fall"]) > TOLERANCE * max(reference.values()), figures
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        assert abs(measured[edge]["qshort"] - reference[other]) > TOLERANCE * reference[other], figures


def test_output_overshoot_gives_no_short_circuit_current(run_folder):
    bench, _ = session.prepare(ROOT, *INVERTER, run_folder)
    (index, (power,), (ground,)), = bench.stage_currents({})
    netlist = bench.staged_netlist()
    context = corner_context(bench, OVERSHOOT_SLEW)
    stop = DELAY_START + OVERSHOOT_SLEW / RAMP_SHARE + OVERSHOOT_SPAN
    samples = run_folder / "overshoot.txt"
    samples.unlink(missing_ok=True)
    text = render("overshoot.sp", cell=bench.cell.name, netlist=str(netlist.resolve()), ports=bench.cell.ports,
                  input=bench.cell.inputs[0], output=bench.cell.outputs[0], load=number(OVERSHOOT_LOAD),
                  power=power, ground=ground, index=index, stage_lines=stage_lines(index, power, ground),
                  samples=samples.name, stop=number(stop), end=number(stop - END_GUARD), **context)
    values = run_deck(text, run_folder, "overshoot", ["rise"], ["above", "below", "peak", "qshort"])["rise"]
    time, vout, ipower, _, icrowbar = np.loadtxt(samples, skiprows=1, ndmin=2).T

    # OVERSHOOT INTERVAL
    vdd = bench.vdd
    interval = values["below"] - values["above"]
    above = vout > vdd
    figures = (f"output above {vdd} V from {values['above'] * 1e12:.2f} ps to {values['below'] * 1e12:.2f} ps "
               f"({interval * 1e12:.2f} ps, peak {values['peak']:.4f} V, {above.sum()} samples)")
    assert interval > 0 and above.sum() >= 2, figures
    assert np.all((time[above] >= values["above"]) & (time[above] <= values["below"])), figures

    # INTEGRAND THERE
    assert np.all(ipower[above] < 0), f"{figures}; largest i_P there {ipower[above].max():.4g} A"
    assert np.all(icrowbar[above] == 0.0), f"{figures}; largest integrand there {icrowbar[above].max():.4g} A"


def test_stages_that_switch_in_opposite_directions_book_no_short_circuit_energy(run_folder):
    # The own inverter's bench gives the corner, the kit and the transient settings
    bench, _ = session.prepare(ROOT, *INVERTER, run_folder)
    subcircuit = read_only_subcircuit(CASES / "opposite_stages.spice")
    stages = stage_finder.find_stages(subcircuit)
    members = [[device.name for device in stage.transistors] for stage in stages]
    assert members == [["XMN1", "XMP1"], ["XMP2", "XMN2"]]
    # The held-off devices lie on no rail-to-rail path, so the bench books neither stage. Both rails of
    # each stage are metered here all the same, so that min() itself is shown to book nothing.
    assert stage_finder.ammeters(subcircuit, stages, [{}]) == []
    meters = [stage_finder.Ammeter(stage.index, rail, stage_finder.meter_source(rail, stage.index),
                                   stage_finder.meter_node(rail, stage.index),
                                   tuple(device.name for device in stage.transistors
                                         if rail in (device.nodes[0], device.nodes[2])), (True,))
              for stage in stages for rail in ("VPWR", "VGND")]
    sources = [(power, ground) for _, (power,), (ground,) in stage_finder.counted_stages(meters, 0)]
    assert len(sources) == len(stages)
    netlist = run_folder / f"{subcircuit.name}.stages.spice"
    netlist.write_text(stage_finder.rewrite(subcircuit, stages, meters))

    stop = DELAY_START + OPPOSITE_SLEW / RAMP_SHARE + OPPOSITE_SPAN
    text = render("opposite_stages.sp", cell=subcircuit.name, netlist=str(netlist.resolve()),
                  load=number(OPPOSITE_LOAD), stop=number(stop), end=number(stop - END_GUARD),
                  stages=[dict(index=stage.index, power=power, ground=ground,
                               lines=stage_lines(stage.index, power, ground))
                          for stage, (power, ground) in zip(stages, sources)],
                  **corner_context(bench, OPPOSITE_SLEW))
    names = [f"qshort_stage{stage.index}" for stage in stages]
    values = run_deck(text, run_folder, "opposite_stages", ["together"],
                      names + ["qshort_cell", "qpower_cell", "qground_cell", "vx_end", "vy_end"])["together"]

    vdd = bench.vdd
    stage_energy = [vdd * values[name] for name in names]
    cell_energy = vdd * values["qshort_cell"]
    figures = (f"per stage {', '.join(f'{energy * FEMTO:.4g} fJ' for energy in stage_energy)}, "
               f"min(i_VPWR, i_VGND) of the cell {cell_energy * FEMTO:.4g} fJ; "
               f"VPWR gave {values['qpower_cell'] * FEMTO:.4g} fC, "
               f"VGND took {values['qground_cell'] * FEMTO:.4g} fC; "
               f"X ends at {values['vx_end']:.4g} V, Y at {values['vy_end']:.4g} V")
    assert values["vx_end"] < 0.01 * vdd and values["vy_end"] > 0.99 * vdd, figures
    assert cell_energy > 10e-15, figures
    assert all(0 <= energy < 0.01 * cell_energy for energy in stage_energy), figures
