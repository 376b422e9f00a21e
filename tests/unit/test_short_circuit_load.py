from pathlib import Path
from types import SimpleNamespace

import pytest

from ufcellpower import header as headers
from ufcellpower.bench import arcs as arc_bench
from ufcellpower.bench import settings
from ufcellpower.errors import MeasurementError
from ufcellpower.shortcircuit import load

ROOT = Path(__file__).resolve().parents[2]
FLOOR = load.read_bounds(ROOT).floor_j
LOADS = (0.5e-15, 5e-15, 50e-15)


def row(energies, slew=1e-10):
    return load.Row("svt", "ufc_inv_svt_1", "", "rise", slew, LOADS, tuple(energies), FLOOR)


# FLOOR AND STRICT FALL

def test_floor_of_the_specification():
    assert FLOOR == pytest.approx(1e-15)


def test_a_slew_just_above_the_floor_is_judged_and_one_just_below_is_reported():
    assert row([1.001 * FLOOR, 0.5 * FLOOR, 0.1 * FLOOR]).passed is True
    below = row([0.999 * FLOOR, 2 * FLOOR, 3 * FLOOR])
    assert not below.judged and below.passed is None


@pytest.mark.parametrize("energies", [
    (3e-15, 3e-15, 1e-15),
    (3e-15, 2e-15, 2e-15),
    (3e-15, 2e-15, 2.5e-15),
    (3e-15, 3.5e-15, 1e-15),
])
def test_a_judged_slew_that_does_not_fall_strictly_fails(energies):
    assert row(energies).passed is False


@pytest.mark.parametrize("energies", [(5e-15, 2e-15, 1e-15), (1.2e-15, 1.1e-15, 0.0)])
def test_a_strict_fall_passes(energies):
    assert row(energies).passed is True


def test_failures_name_the_slew_and_a_cell_with_nothing_judged():
    rows = [row([4e-15, 5e-15, 1e-15], slew=2e-10), row([0.1e-15, 0.0, 0.0], slew=1e-11)]
    rows.append(load.Row("two stages", "sky130_fd_sc_hd__buf_8", "", "fall", 1e-11, LOADS, (0.2e-15, 0.1e-15, 0.0),
                         FLOOR))
    found = load.failures(rows)
    assert found[0].startswith("ufc_inv_svt_1 input rise at slew 200 ps: 4 fJ, 5 fJ, 1 fJ")
    assert found[1] == "sky130_fd_sc_hd__buf_8: no slew reaches the floor at the smallest load, so nothing was judged"
    assert len(found) == 2


# LOADS AND RUNS

def test_first_middle_and_last_load_of_the_index():
    assert load.chosen_loads((1, 2, 3, 4, 5, 6, 7), 3) == (1, 4, 7)
    assert load.chosen_loads((1, 2, 3, 4), 3) == (1, 3, 4)


@pytest.mark.parametrize("index, count", [((1, 2), 3), ((1, 2, 3), 4)])
def test_loads_that_cannot_be_chosen_fail(index, count):
    with pytest.raises(MeasurementError):
        load.chosen_loads(index, count)


def test_a_missing_run_fails_rather_than_shrinking_the_row():
    arc = SimpleNamespace(index=0, input_edge="rise", when="")
    slews = (1e-10,)
    results = {(0, settings.number(1e-10), settings.number(value)): (arc, 1e-10, value, {"qshort": 1e-15})
               for value in LOADS[:2]}
    with pytest.raises(MeasurementError, match="no direct run"):
        load.rows_of("svt", "ufc_inv_svt_1", [arc], slews, LOADS, results, 1.8, FLOOR)


def test_energy_is_vdd_times_the_short_circuit_charge():
    arc = SimpleNamespace(index=0, input_edge="fall", when="")
    charges = (3e-15, 2e-15, 1e-15)
    results = {(0, settings.number(1e-10), settings.number(value)): (arc, 1e-10, value, {"qshort": charge})
               for value, charge in zip(LOADS, charges)}
    rows = load.rows_of("svt", "ufc_inv_svt_1", [arc], (1e-10,), LOADS, results, 1.8, FLOOR)
    assert rows[0].energies_j == pytest.approx(tuple(1.8 * charge for charge in charges))
    assert rows[0].passed is True


# ARCS OF A TARGET

MUX2I = "sky130_fd_sc_hd__mux2i_2"


def mux2i_arcs():
    return arc_bench.enumerate_arcs(headers.load_target(ROOT, MUX2I, "hd-plain", load.CORNER).cell)


def test_mux2i_2_is_measured_on_its_s_to_y_arcs_at_both_side_states_and_edges():
    target = next(target for target in load.TARGETS if target.cell == MUX2I)
    chosen = load.chosen_arcs(target, mux2i_arcs())
    assert sorted((arc.related, arc.when, arc.input_edge, arc.output_edge) for arc in chosen) == [
        ("S", "!A0&A1", "fall", "rise"), ("S", "!A0&A1", "rise", "fall"),
        ("S", "A0&!A1", "fall", "fall"), ("S", "A0&!A1", "rise", "rise")]


def test_a_target_without_a_restriction_takes_every_arc():
    arcs = mux2i_arcs()
    assert load.chosen_arcs(load.Target("any", "hd-plain", MUX2I), arcs) == arcs


def test_a_target_whose_arc_does_not_exist_fails():
    with pytest.raises(MeasurementError, match="no arc from B to Y"):
        load.chosen_arcs(load.Target("nokit", "hd-plain", MUX2I, "Y", "B"), mux2i_arcs())


def test_the_side_state_is_kept_in_the_row_the_failure_and_the_report():
    arc = SimpleNamespace(index=0, input_edge="rise", when="A0&!A1")
    results = {(0, settings.number(1.5e-9), settings.number(value)): (arc, 1.5e-9, value, {"qshort": charge})
               for value, charge in zip(LOADS, (1.0e-15, 1.3e-15, 2.2e-15))}
    rows = load.rows_of("S to Y", MUX2I, [arc], (1.5e-9,), LOADS, results, 1.8, FLOOR)
    assert rows[0].when == "A0&!A1" and rows[0].passed is False
    assert load.failures(rows)[0].startswith(f"{MUX2I} input rise when A0&!A1 at slew 1500 ps: 1.8 fJ, 2.34 fJ")
    bounds = load.Bounds(3, FLOOR)
    text = load.report_text(rows + [row([5e-15, 2e-15, 1e-15])], "make short-circuit-load", None, bounds)
    assert "| A0&!A1 | rise | 1500 | 1.8 | 2.34 | 3.96 | does not fall |" in text
    assert "| - | rise | 100 | 5 | 2 | 1 | falls |" in text
