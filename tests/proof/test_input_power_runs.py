from pathlib import Path

import jinja2
import pytest

from ufcellpower import header as headers
from ufcellpower.bench import ngspice
from ufcellpower.bench.settings import RAMP_SHARE, number
from ufcellpower.liberty.reader import read_written

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "input_power"
CELL = ("sky130_fd_sc_hd__nor3_1", "hd-plain", "nominal-bench")
FEMTO = 1e15

pytestmark = pytest.mark.ngspice

# ONE POINT
PIN = "A"
HELD = {"B": True, "C": False}
WHEN = "B&!C"
# The index value nearest 0.1 ns, so the written figure is a table value and not an interpolation
SLEW_NEAR_S = 0.1e-9

# A plain deck with windows far longer than the bench's and a step far below it
WINDOW_S = 10e-9
START_S = 0.1e-9
STEP_S = 1e-12
RELTOL = 1e-4

# Measured with these settings, the written figures lay within 0.3% of this deck on either edge (rise
# -3.130 fJ against -3.124 fJ, fall 3.121 fJ against 3.131 fJ). The edges differ in sign, so a swap or a
# factor of 2 moves a figure by 100% or more.
TOLERANCE = 0.05


def render(**context):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CASES)), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template("second_simulation.sp").render(context)


def test_nor3_input_power_matches_a_plain_deck_on_each_edge(run_folder):
    cell_name, library, corner = CELL
    written = read_written(ROOT / "liberty" / corner / library / f"{cell_name}.lib", cell_name)
    tables = written.input_power[(PIN, WHEN)]
    index = tables["rise_power"].index_1
    column = min(range(len(index)), key=lambda position: abs(index[position] * written.time_s - SLEW_NEAR_S))
    slew = index[column] * written.time_s
    table = {edge: tables[f"{edge}_power"].values[column] * written.energy_j for edge in ("rise", "fall")}

    # PLAIN DECK
    target = headers.load_target(ROOT, cell_name, library, corner)
    cell, vdd = target.cell, target.vdd
    ramp = slew / RAMP_SHARE
    fall_start = START_S + WINDOW_S
    text = render(
        cell=cell.name, pin=PIN, corner=corner, model_library=str(target.kit.model_library),
        process=target.corner.process, netlist=str(cell.netlist_path(target.kit, ROOT)),
        temperature=number(target.corner.temperature), vdd=number(vdd),
        held=[(name, number(vdd if high else 0.0)) for name, high in HELD.items()],
        rise_start=number(START_S), rise_ramp_end=number(START_S + ramp), fall_start=number(fall_start),
        fall_ramp_end=number(fall_start + ramp), fall_end=number(fall_start + WINDOW_S),
        stop=number(fall_start + WINDOW_S + STEP_S), step=number(STEP_S), reltol=number(RELTOL),
        ports=[port.lower() for port in cell.ports], output=cell.outputs[0].lower(),
        load=number(written.least_load_f),
    )
    session = ngspice.run(text, run_folder, "second_simulation")
    values = ngspice.require(session.bench("second_simulation"), ["edges"], ["qrise", "qfall", "vrise", "vfall"],
                             session.deck)["edges"]
    assert abs(values["vrise"]) < 1e-3 * vdd and abs(values["vfall"]) < 1e-3 * vdd, values

    # The final states' leakage over these windows is below 0.001 fJ, and it is taken off as the bench does
    finals = {"rise": "A&B&!C", "fall": "!A&B&!C"}
    reference = {edge: vdd * values[f"q{edge}"] - written.leakage[finals[edge]] * WINDOW_S for edge in ("rise", "fall")}
    figures = ", ".join(f"{edge}: written {table[edge] * FEMTO:.4g} fJ, plain deck {reference[edge] * FEMTO:.4g} fJ"
                        for edge in ("rise", "fall"))
    figures += f" at slew {slew * 1e12:.4g} ps"
    for edge in ("rise", "fall"):
        assert abs(table[edge] - reference[edge]) <= TOLERANCE * abs(reference[edge]), figures

    # EDGES APART
    assert abs(reference["rise"] - reference["fall"]) > 2 * TOLERANCE * max(map(abs, reference.values())), figures
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        assert abs(table[edge] - reference[other]) > TOLERANCE * abs(reference[other]), figures
