import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from ufcellpower.bench import session, settings
from ufcellpower.bounds import allowed, read_spec
from ufcellpower.errors import InputError, MeasurementError
from ufcellpower.inputs import Cell
from ufcellpower.liberty.reader import Table, read_written
from ufcellpower.qa import proofs as qa

import runs

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "qa"
LIBRARY = CASES / "ufc_inv_svt_1.lib"
CELL = "ufc_inv_svt_1"
ARC = ("Y", "A", "negative_unate")
POWER = ("Y", "A", "")
SPEC = read_spec(ROOT)["unseen_points"]


def comparison(table, direct, limit, figure="delay rise", group="Y/A/negative_unate"):
    return qa.Comparison(CELL, group, figure, 1e-10, 1e-14, table, direct, limit)


def written():
    return read_written(LIBRARY, CELL)


# COMPARISON AND WORST

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_passed_at_the_limit(sign):
    direct, limit = 100e-12, 5e-12
    assert comparison(direct + sign * 0.999 * limit, direct, limit).passed
    assert not comparison(direct + sign * 1.001 * limit, direct, limit).passed


def test_worst_is_the_largest_share_of_its_limit_in_either_order():
    larger_error = comparison(104e-12, 100e-12, 5e-12, figure="delay rise")
    larger_share = comparison(97e-12, 100e-12, 2e-12, figure="delay fall")
    assert qa.worst([larger_error, larger_share]) is larger_share
    assert qa.worst([larger_share, larger_error]) is larger_share


def test_worst_of_nothing_raises():
    with pytest.raises(MeasurementError, match="no comparison"):
        qa.worst([])


# ALLOWED ERROR

def test_relative_part_applies_to_large_values():
    absolute = SPEC["time_ps"] * 1e-12
    crossover = absolute * 100.0 / SPEC["time_pct"]
    for value in (10 * crossover, -10 * crossover):
        assert allowed(value, SPEC["time_pct"], absolute) == pytest.approx(10 * absolute)


def test_absolute_part_applies_to_small_values():
    absolute = SPEC["time_ps"] * 1e-12
    crossover = absolute * 100.0 / SPEC["time_pct"]
    for value in (crossover / 10, -crossover / 10, 0.0):
        assert allowed(value, SPEC["time_pct"], absolute) == absolute


# POINTS BETWEEN THE GRID

def grid_s_f():
    table = written().power[POWER]["rise_power"]
    return [value * 1e-9 for value in table.index_1], [value * 1e-12 for value in table.index_2]


def test_drawn_points_repeat_for_one_cell_and_differ_for_another():
    slews, loads = grid_s_f()
    count = SPEC["points_per_arc"]
    first = qa.draw_points(slews, loads, count, CELL, "Y/A/-")
    again = qa.draw_points(slews, loads, count, CELL, "Y/A/-")
    other = qa.draw_points(slews, loads, count, "ufc_nand2_svt_1", "Y/A/-")
    assert len(first) == count
    assert first == again
    assert set(first).isdisjoint(other)


def test_drawn_points_lie_inside_the_grid_and_off_its_index():
    slews, loads = grid_s_f()
    points = qa.draw_points(slews, loads, SPEC["points_per_arc"], CELL, "Y/A/-")
    for slew, load in points:
        assert slews[0] < slew < slews[-1]
        assert loads[0] < load < loads[-1]
        assert all(abs(slew - value) > qa.OFF_INDEX_SHARE * value for value in slews)
        assert all(abs(load - value) > qa.OFF_INDEX_SHARE * value for value in loads)


def test_index_without_room_between_its_values_raises():
    # Each value's 1% band reaches past its neighbour, so no slew is far enough from the index.
    crowded = [1.0e-11, 1.015e-11]
    _, loads = grid_s_f()
    with pytest.raises(MeasurementError, match="cannot draw"):
        qa.draw_points(crowded, loads, 2, CELL, "Y/A/-")


# Uneven steps on both axes and no two corners alike, so that a centre in the wrong interval shows
CENTRE_INDEX_1 = [0.01, 0.04, 0.3, 1.5]
CENTRE_INDEX_2 = [0.0005, 0.003, 0.02, 0.07, 0.18]
CENTRE_VALUES = [[0.1 * (row + 1) ** 2 + 0.01 * (column + 1) ** 3 + 0.007 * row * column
                  for column in range(len(CENTRE_INDEX_2))] for row in range(len(CENTRE_INDEX_1))]


def centre_table():
    return Table(CENTRE_INDEX_1, CENTRE_INDEX_2, CENTRE_VALUES)


def test_centres_number_one_per_grid_cell():
    centres = qa.grid_centres(CENTRE_INDEX_1, CENTRE_INDEX_2)
    assert len(centres) == (len(CENTRE_INDEX_1) - 1) * (len(CENTRE_INDEX_2) - 1) == 12
    assert len(set(centres)) == len(centres)
    assert len({value for row in CENTRE_VALUES for value in row}) == len(CENTRE_INDEX_1) * len(CENTRE_INDEX_2)


def test_centres_reach_the_last_interval_of_both_axes():
    centres = qa.grid_centres(CENTRE_INDEX_1, CENTRE_INDEX_2)
    assert ((0.3 + 1.5) / 2, (0.07 + 0.18) / 2) in centres
    assert max(slew for slew, _ in centres) == pytest.approx(0.9)
    assert max(load for _, load in centres) == pytest.approx(0.125)
    assert min(slew for slew, _ in centres) == pytest.approx(0.025)
    assert min(load for _, load in centres) == pytest.approx(0.00175)


def test_lookup_at_each_centre_is_the_mean_of_its_grid_cell():
    table = centre_table()
    centres = iter(qa.grid_centres(CENTRE_INDEX_1, CENTRE_INDEX_2))
    for row in range(len(CENTRE_INDEX_1) - 1):
        for column in range(len(CENTRE_INDEX_2) - 1):
            slew, load = next(centres)
            assert slew == pytest.approx((CENTRE_INDEX_1[row] + CENTRE_INDEX_1[row + 1]) / 2)
            assert load == pytest.approx((CENTRE_INDEX_2[column] + CENTRE_INDEX_2[column + 1]) / 2)
            corners = [CENTRE_VALUES[row][column], CENTRE_VALUES[row + 1][column],
                       CENTRE_VALUES[row][column + 1], CENTRE_VALUES[row + 1][column + 1]]
            assert table.at(slew, load) == pytest.approx(sum(corners) / 4, rel=1e-12)


# WRITTEN LIBRARY

def test_read_written_units_tables_leakage_and_max_capacitance():
    cell = written()
    assert cell.path == LIBRARY
    assert cell.time_s == pytest.approx(1e-9)
    assert cell.capacitance_f == pytest.approx(1e-12)
    assert cell.energy_j == pytest.approx(1e-12)
    assert cell.leakage_w == pytest.approx(1e-9)
    assert set(cell.timing) == {ARC}
    assert set(cell.timing[ARC]) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert set(cell.power) == {POWER}
    assert set(cell.power[POWER]) == {"rise_power", "fall_power", "short_circuit_rise_power", "short_circuit_fall_power"}
    rise = cell.timing[ARC]["cell_rise"]
    assert rise.index_1 == [0.01, 0.122474, 1.5]
    assert rise.index_2 == [0.0005, 0.009566935246, 0.1830525]
    assert rise.values[2] == [0.1054531, 0.3358012, 1.616313]
    assert cell.power[POWER]["fall_power"].values[0][2] == -0.001558124208
    assert cell.leakage == {"!A": pytest.approx(0.0002217133e-9), "A": pytest.approx(0.5047499e-9)}
    assert cell.max_capacitance_f == pytest.approx(0.1830525e-12)


def test_missing_library_raises(tmp_path):
    with pytest.raises(InputError, match="missing library"):
        read_written(tmp_path / "absent.lib", CELL)


def test_garbled_library_raises_with_its_line():
    with pytest.raises(InputError, match="cannot parse") as raised:
        read_written(CASES / "garbled.lib", CELL)
    assert raised.value.path == str(CASES / "garbled.lib")
    assert raised.value.line == 43


def test_missing_cell_raises():
    with pytest.raises(InputError, match="ufc_nand2_svt_1 is not in the library"):
        read_written(LIBRARY, "ufc_nand2_svt_1")


@pytest.mark.parametrize("case, message", [
    ("values_short_row.lib", "cell_fall values are not 3 rows of 3"),
    ("values_missing_row.lib", r"rise_transition table has shape \(2, 3\)"),
])
def test_values_that_do_not_fit_the_index_raise(case, message):
    with pytest.raises(InputError, match=message):
        read_written(CASES / case, CELL)


def test_cell_without_internal_power_raises():
    with pytest.raises(InputError, match="lacks"):
        read_written(CASES / "no_internal_power.lib", CELL)


# TABLE LOOKUP

def by_hand(table, rows, columns, x, y):
    # along index_2 in both rows, then along index_1
    def line(a, b, value_a, value_b, at):
        return value_a + (value_b - value_a) * (at - a) / (b - a)
    (r0, r1), (c0, c1) = rows, columns
    i1, i2, v = table.index_1, table.index_2, table.values
    low = line(i2[c0], i2[c1], v[r0][c0], v[r0][c1], y)
    high = line(i2[c0], i2[c1], v[r1][c0], v[r1][c1], y)
    return line(i1[r0], i1[r1], low, high, x)


@pytest.mark.parametrize("x, y, rows, columns", [
    (2.0, 0.25, (1, 2), (1, 2)),
    (0.005, 0.0002, (0, 1), (0, 1)),
    (2.0, 0.0002, (1, 2), (0, 1)),
    (0.004, 0.3, (0, 1), (1, 2)),
    (0.8, 0.1, (1, 2), (1, 2)),
], ids=["above both", "below both", "above slew below load", "below slew above load", "last interval"])
def test_table_at_off_the_grid_and_in_the_last_interval(x, y, rows, columns):
    table = written().timing[ARC]["cell_rise"]
    corners = {table.values[0][0], table.values[0][-1], table.values[-1][0], table.values[-1][-1]}
    assert len(corners) == 4
    assert table.at(x, y) == pytest.approx(by_hand(table, rows, columns, x, y), rel=1e-12)


# INTERNAL ENERGY BY HAND

def supply_v():
    return float(parse_liberty(LIBRARY.read_text())["nom_voltage"])


def values_text(rows):
    return ", \\\n".join('"' + ", ".join(f"{v:.10g}" for v in row) + '"' for row in rows)


def with_load_term(shares):
    """The small library with share x C_load x VDD^2 added to each named power table."""
    text = LIBRARY.read_text()
    cell, vdd = written(), supply_v()
    for name, share in shares.items():
        table = cell.power[POWER][name]
        rows = [[value + share * load * cell.capacitance_f * vdd**2 / cell.energy_j
                 for value, load in zip(row, table.index_2)] for row in table.values]
        pattern = re.compile(rf'({name} \([^)]*\) \{{[^}}]*?values \()[^)]*(\);)')
        # The first table of the name is the internal one, the second is inside short_circuit_power
        text, found = pattern.subn(lambda match: match.group(1) + values_text(rows) + match.group(2), text, count=1)
        assert found == 1
    return text


def test_written_energies_at_largest_load_pass():
    comparisons = qa.energy_by_hand(written(), supply_v())
    assert len(comparisons) == 6
    assert all(c.load_f == pytest.approx(0.1830525e-12) for c in comparisons)
    assert all(c.passed for c in comparisons)


# A load term left in, taken out twice (2 x C_load x VDD^2 in all) or put on the falling edge
@pytest.mark.parametrize("shares, failing", [
    ({"rise_power": 1.0}, {"rise_power"}),
    ({"rise_power": -1.0}, {"rise_power"}),
    ({"rise_power": 1.0, "fall_power": -1.0}, {"rise_power", "fall_power"}),
], ids=["left in", "taken twice", "moved to fall"])
def test_wrong_load_term_fails_at_largest_load(shares, failing, tmp_path):
    path = tmp_path / LIBRARY.name
    path.write_text(with_load_term(shares))
    comparisons = qa.energy_by_hand(read_written(path, CELL), supply_v())
    failed = [c for c in comparisons if not c.passed]
    assert {c.figure for c in failed} == failing
    assert len(failed) == 3 * len(failing)
    assert all(c.load_f == pytest.approx(0.1830525e-12) for c in failed)


# ENERGY PROOF WITHOUT NGSPICE

VDD = 1.8
SUPPLY_CHARGE_C = 2e-15
SHORT_CIRCUIT_CHARGE_C = 3e-16
WINDOW_S = 1e-9


def fake_bench(monkeypatch, asked):
    cell = Cell(CELL, "own1v8", "cells/ufc_inv_svt_1.spice", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], {"Y": "!A"}, 1)
    point = dict(qsupply=SUPPLY_CHARGE_C, tend=settings.DELAY_START + WINDOW_S, vstart=0.0, vend=VDD,
                 qshort=SHORT_CIRCUIT_CHARGE_C)
    runs.fake_runs(monkeypatch, cell, VDD, point, asked)


def test_energy_points_run_every_draw_and_centre_of_each_power_table(monkeypatch, tmp_path):
    folder = tmp_path / "nominal-bench" / "own1v8"
    folder.mkdir(parents=True)
    shutil.copy(LIBRARY, folder / LIBRARY.name)
    asked = []
    fake_bench(monkeypatch, asked)
    comparisons = qa.energy_points(ROOT, CELL, "own1v8", "nominal-bench", tmp_path, tmp_path / "run")
    count = SPEC["points_per_arc"]
    assert len(asked) == len(set(asked)) == 2 * (count + 4)
    assert {comparison.group for comparison in comparisons} == {"Y/A/-"}
    assert {comparison.figure for comparison in comparisons} == {
        "energy rise", "energy fall", "short-circuit energy rise", "short-circuit energy fall"}
    for figure in ("energy rise", "energy fall", "short-circuit energy rise", "short-circuit energy fall"):
        chosen = [comparison for comparison in comparisons if comparison.figure == figure]
        assert [comparison.origin for comparison in chosen] == ["draw"] * count + ["centre"] * 4
        assert (chosen[-1].slew_s, chosen[-1].load_f) == pytest.approx(((0.122474 + 1.5) / 2 * 1e-9,
                                                                         (0.009566935246 + 0.1830525) / 2 * 1e-12))


def test_energy_points_take_the_load_term_from_the_rising_edge_only(monkeypatch, tmp_path):
    folder = tmp_path / "nominal-bench" / "own1v8"
    folder.mkdir(parents=True)
    shutil.copy(LIBRARY, folder / LIBRARY.name)
    fake_bench(monkeypatch, [])
    comparisons = qa.energy_points(ROOT, CELL, "own1v8", "nominal-bench", tmp_path, tmp_path / "run")
    cell = written()
    short = [comparison for comparison in comparisons if comparison.figure.startswith("short-circuit")]
    assert short and all(comparison.direct == pytest.approx(VDD * SHORT_CIRCUIT_CHARGE_C) for comparison in short)
    for comparison in comparisons:
        if comparison.figure.startswith("short-circuit"):
            continue
        # A on the falling output, !A on the rising one
        leakage = cell.leakage["A" if comparison.figure == "energy fall" else "!A"]
        expected = VDD * SUPPLY_CHARGE_C - leakage * WINDOW_S
        if comparison.figure == "energy rise":
            expected -= VDD * comparison.load_f * VDD
        assert comparison.direct == pytest.approx(expected, rel=1e-12)
        table = cell.power[POWER][comparison.figure.replace("energy ", "") + "_power"]
        assert comparison.table == pytest.approx(table.at(comparison.slew_s * 1e9, comparison.load_f * 1e12) * 1e-12)


def test_energy_points_refuse_power_groups_that_differ_from_the_arcs(monkeypatch, tmp_path):
    folder = tmp_path / "nominal-bench" / "own1v8"
    folder.mkdir(parents=True)
    shutil.copy(LIBRARY, folder / LIBRARY.name)
    fake_bench(monkeypatch, [])
    nand = Cell(CELL, "own1v8", "cells/ufc_inv_svt_1.spice", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
                {"Y": "!(A & B)"}, 1)
    monkeypatch.setattr(session, "prepare", lambda *args: (SimpleNamespace(cell=nand, vdd=VDD), None))
    with pytest.raises(MeasurementError, match="differ in Y/A/-, Y/A/B, Y/B/A"):
        qa.energy_points(ROOT, CELL, "own1v8", "nominal-bench", tmp_path, tmp_path / "run")


# EDGE CHECK AT GRID POINTS

@pytest.mark.parametrize("rows, columns, expected", [
    (3, 3, [(0, 0), (1, 1), (2, 2)]),
    (7, 4, [(0, 0), (3, 2), (6, 3)]),
    (2, 5, [(0, 0), (1, 2), (1, 4)]),
    (1, 1, [(0, 0)]),
])
def test_diagonal_points_are_first_middle_and_last(rows, columns, expected):
    index_1 = [float(row + 1) for row in range(rows)]
    index_2 = [10.0 * (column + 1) for column in range(columns)]
    points = qa.diagonal_points(index_1, index_2)
    assert points == [("grid", index_1[row], index_2[column]) for row, column in expected]


def table_runs(monkeypatch, library, leakage_of):
    """Direct runs whose internal energy equals the given library's table of the run's output edge."""
    cell = Cell(CELL, "own1v8", "cells/ufc_inv_svt_1.spice", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], {"Y": "!A"}, 1)
    tables = read_written(library, CELL).power[POWER]
    asked = []

    def run_groups(bench, groups, max_capacitance, name):
        results = {}
        for arc, slews, loads in groups:
            for slew in slews:
                for load in loads:
                    wanted = tables[f"{arc.output_edge}_power"].at(slew * 1e9, load * 1e12) * 1e-12
                    load_term = VDD * load * VDD if arc.output_edge == "rise" else 0.0
                    charge = (wanted + leakage_of[arc.final_state] * WINDOW_S + load_term) / VDD
                    point = dict(qsupply=charge, tend=settings.DELAY_START + WINDOW_S, vstart=0.0,
                                 vend=VDD if arc.output_edge == "rise" else 0.0, qshort=0.0)
                    key = (arc.index, settings.number(slew), settings.number(load))
                    asked.append(key)
                    results[key] = (arc, slew, load, point)
        return results

    monkeypatch.setattr(session, "prepare", lambda *args: (SimpleNamespace(cell=cell, vdd=VDD), None))
    monkeypatch.setattr(session, "run_groups", run_groups)
    return asked


def swapped_edges(text):
    marked = text.replace("rise_power", "EDGE_MARK").replace("fall_power", "rise_power")
    return marked.replace("EDGE_MARK", "fall_power")


def test_edge_points_pass_the_written_edges_and_catch_swapped_ones(monkeypatch, tmp_path):
    cell = written()
    folder = tmp_path / "nominal-bench" / "own1v8"
    folder.mkdir(parents=True)
    shutil.copy(LIBRARY, folder / LIBRARY.name)
    asked = table_runs(monkeypatch, LIBRARY, cell.leakage)
    comparisons = qa.edge_points(ROOT, CELL, "own1v8", "nominal-bench", tmp_path, tmp_path / "run")
    energies = [comparison for comparison in comparisons if not comparison.figure.startswith("short-circuit")]
    assert len(asked) == 2 * 3 and len(energies) == 2 * 3
    assert {comparison.origin for comparison in comparisons} == {"grid"}
    assert all(comparison.passed for comparison in energies)

    # Swapped rise_power and fall_power
    (folder / LIBRARY.name).write_text(swapped_edges(LIBRARY.read_text()))
    swapped = read_written(folder / LIBRARY.name, CELL).power[POWER]
    assert swapped["rise_power"].values == cell.power[POWER]["fall_power"].values
    comparisons = qa.edge_points(ROOT, CELL, "own1v8", "nominal-bench", tmp_path, tmp_path / "run")
    failed = {comparison.figure for comparison in comparisons if not comparison.passed}
    assert {"energy rise", "energy fall"} <= failed


def test_edge_points_refuse_a_missing_library(monkeypatch, tmp_path):
    table_runs(monkeypatch, LIBRARY, written().leakage)
    with pytest.raises(InputError, match="missing library"):
        qa.edge_points(ROOT, CELL, "own1v8", "nominal-bench", tmp_path, tmp_path / "run")


# INPUT-PIN ENERGY PROOF WITHOUT NGSPICE

NAND2_RAW = ROOT / "tests" / "cases" / "liberty" / "raw" / "own1v8" / "nominal-bench" / "ufc_nand2_svt_1"
NAND2 = Cell("ufc_nand2_svt_1", "own1v8", "cells/ufc_nand2_svt_1.spice", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
             {"Y": "!(A & B)"}, 1)
TOGGLE_WINDOW_S = 2e-9


def toggle_charge(toggle, slew, edge):
    # Unequal edges that change with the slew, so that a swap or a lookup at the wrong slew shows
    return (-1.0e-15 if edge == "rise" else 1.3e-15) * (1 + 1e8 * slew) * (2 if toggle.pin == "B" else 1)


def toggle_point(toggle, slew):
    return dict(qsupply_rise=toggle_charge(toggle, slew, "rise"), qsupply_fall=toggle_charge(toggle, slew, "fall"),
                tstart_rise=2e-11, tend_rise=2e-11 + TOGGLE_WINDOW_S, tstart_fall=3e-9,
                tend_fall=3e-9 + TOGGLE_WINDOW_S)


@pytest.fixture
def nand2_library(tmp_path):
    from ufcellpower.bench.raw import read_raw
    from ufcellpower.header import read_header
    from ufcellpower.kit import load_kit
    from ufcellpower.liberty.writer import write_library
    corner = SimpleNamespace(name="nominal-bench", process="tt", temperature=25.0, supply={"1v8": 1.8},
                             header="sky130_fd_sc_hd__tt_025C_1v80", outside_model_range=None)
    path = tmp_path / "nominal-bench" / "own1v8" / "ufc_nand2_svt_1.lib"
    write_library(read_raw(NAND2_RAW), read_header(load_kit("sky130"), corner, [NAND2.name]), corner,
                  SimpleNamespace(name="own1v8", supply="1v8"), path, "ufcellpower write ufc_nand2_svt_1")
    return path


def nand2_runs(monkeypatch, toggles_asked):
    point = dict(qsupply=SUPPLY_CHARGE_C, tend=settings.DELAY_START + WINDOW_S, vstart=0.0, vend=VDD,
                 qshort=SHORT_CIRCUIT_CHARGE_C)
    runs.fake_runs(monkeypatch, NAND2, VDD, point, [], toggle_point, toggles_asked)


def test_energy_points_judge_each_input_pin_table_at_its_draws_and_slew_centres(monkeypatch, tmp_path, nand2_library):
    asked = []
    nand2_runs(monkeypatch, asked)
    comparisons = qa.energy_points(ROOT, NAND2.name, "own1v8", "nominal-bench", tmp_path, tmp_path / "run")
    count = SPEC["points_per_arc"]
    assert len(asked) == len({key for key, _ in asked}) == 2 * (count + 2)
    assert all(load == pytest.approx(1e-15) for _, load in asked)
    written = read_written(nand2_library, NAND2.name)
    toggles = [comparison for comparison in comparisons if comparison.figure.startswith("input energy")]
    assert {comparison.group for comparison in toggles} == {"A/!B", "B/!A"}
    for group, pin, when, finals in (("A/!B", "A", "!B", {"rise": "A&!B", "fall": "!A&!B"}),
                                     ("B/!A", "B", "!A", {"rise": "!A&B", "fall": "!A&!B"})):
        for edge in ("rise", "fall"):
            chosen = [comparison for comparison in toggles
                      if comparison.group == group and comparison.figure == f"input energy {edge}"]
            assert [comparison.origin for comparison in chosen] == ["draw"] * count + ["centre"] * 2
            assert [comparison.slew_s for comparison in chosen[-2:]] == pytest.approx([5.5e-11, 5.5e-10])
            assert all(not any(abs(comparison.slew_s - value) <= 0.01 * value for value in (1e-11, 1e-10, 1e-9))
                       for comparison in chosen)
            table = written.input_power[(pin, when)][f"{edge}_power"]
            toggle = SimpleNamespace(pin=pin)
            for comparison in chosen:
                expected = VDD * toggle_charge(toggle, comparison.slew_s, edge) \
                    - written.leakage[finals[edge]] * TOGGLE_WINDOW_S
                assert comparison.direct == pytest.approx(expected, rel=1e-12)
                assert comparison.table == pytest.approx(table.at(comparison.slew_s * 1e9) * 1e-12, rel=1e-12)


def test_input_pin_draws_repeat_for_one_table_and_differ_for_another():
    index = [1e-11, 1e-10, 1e-9]
    first = qa.draw_slews(index, 8, NAND2.name, "A/!B")
    assert first == qa.draw_slews(index, 8, NAND2.name, "A/!B")
    assert first != qa.draw_slews(index, 8, NAND2.name, "B/!A")
    with pytest.raises(MeasurementError, match="cannot draw 2 slews off the index"):
        qa.draw_slews([1e-11, 1.01e-11], 2, NAND2.name, "A/!B")


@pytest.mark.parametrize("old, new, names", [
    ('when : "!B";\n                rise_power', 'when : "B";\n                rise_power', "A/!B, A/B"),
    ('when : "!A";\n                rise_power', 'when : "A";\n                rise_power', "B/!A, B/A"),
], ids=["not steady", "other pin"])
def test_energy_points_refuse_input_pin_groups_that_differ_from_the_steady_states(monkeypatch, tmp_path,
                                                                                  nand2_library, old, new, names):
    text = nand2_library.read_text()
    assert text.count(old) == 1
    nand2_library.write_text(text.replace(old, new))
    asked = []
    nand2_runs(monkeypatch, asked)
    with pytest.raises(MeasurementError, match=f"input-pin internal_power groups .* differ in {re.escape(names)}$"):
        qa.energy_points(ROOT, NAND2.name, "own1v8", "nominal-bench", tmp_path, tmp_path / "run")
    assert asked == []


def test_a_written_file_without_input_pin_groups_fails_for_a_cell_with_steady_toggles(monkeypatch, tmp_path,
                                                                                       nand2_library):
    text = nand2_library.read_text()
    start = text.index('            internal_power () {\n                when : "!B"')
    end = text.index("\n            }\n", text.index("fall_power", start)) + len("\n            }\n")
    nand2_library.write_text(text[:start] + text[end:])
    nand2_runs(monkeypatch, [])
    with pytest.raises(MeasurementError, match="differ in A/!B$"):
        qa.energy_points(ROOT, NAND2.name, "own1v8", "nominal-bench", tmp_path, tmp_path / "run")


def test_an_input_pin_table_that_does_not_fill_its_index_fails_to_read(nand2_library):
    text = nand2_library.read_text()
    start = text.index('rise_power ("input_power_3")')
    values = text.index("values (", start)
    end = text.index(");", values)
    nand2_library.write_text(text[:values] + 'values ("-0.00198, -0.00216"' + text[end:])
    with pytest.raises(InputError, match=r"rise_power table has shape \(1, 2\) for an index of 3"):
        read_written(nand2_library, NAND2.name)
