import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ufcellpower import qa
from ufcellpower.errors import InputError, MeasurementError

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "qa"
LIBRARY = CASES / "ufc_inv_svt_1.lib"
CELL = "ufc_inv_svt_1"
ARC = ("Y", "A", "negative_unate")
POWER = ("Y", "A", "")
SPEC = qa.read_spec(ROOT)["unseen_points"]


def comparison(table, direct, limit, figure="delay rise", group="Y/A/negative_unate"):
    return qa.Comparison(CELL, group, figure, 1e-10, 1e-14, table, direct, limit)


def written():
    return qa.read_written(LIBRARY, CELL)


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
        assert qa.allowed(value, SPEC["time_pct"], absolute) == pytest.approx(10 * absolute)


def test_absolute_part_applies_to_small_values():
    absolute = SPEC["time_ps"] * 1e-12
    crossover = absolute * 100.0 / SPEC["time_pct"]
    for value in (crossover / 10, -crossover / 10, 0.0):
        assert qa.allowed(value, SPEC["time_pct"], absolute) == absolute


# UNSEEN POINTS

def grid_s_f():
    table = written().timing[ARC]["cell_rise"]
    return [v * 1e-9 for v in table.index_1], [v * 1e-12 for v in table.index_2]


def test_drawn_points_repeat_for_one_cell_and_differ_for_another():
    slews, loads = grid_s_f()
    count = SPEC["points_per_arc"]
    first = qa.draw_points(slews, loads, count, CELL, "Y/A/negative_unate")
    again = qa.draw_points(slews, loads, count, CELL, "Y/A/negative_unate")
    other = qa.draw_points(slews, loads, count, "ufc_nand2_svt_1", "Y/A/negative_unate")
    assert len(first) == count
    assert first == again
    assert set(first).isdisjoint(other)


def test_drawn_points_lie_inside_the_grid_and_off_its_index():
    slews, loads = grid_s_f()
    points = qa.draw_points(slews, loads, SPEC["points_per_arc"], CELL, "Y/A/negative_unate")
    for slew, load in points:
        assert slews[0] < slew < slews[-1]
        assert loads[0] < load < loads[-1]
        assert all(abs(slew - v) > qa.OFF_INDEX_SHARE * v for v in slews)
        assert all(abs(load - v) > qa.OFF_INDEX_SHARE * v for v in loads)


def test_index_without_room_between_its_values_raises():
    # Each value's 1% band reaches past its neighbour, so no slew is far enough from the index.
    crowded = [1.0e-11, 1.015e-11]
    _, loads = grid_s_f()
    with pytest.raises(MeasurementError, match="cannot draw"):
        qa.draw_points(crowded, loads, 2, CELL, "Y/A/negative_unate")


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
    assert set(cell.power[POWER]) == {"rise_power", "fall_power"}
    rise = cell.timing[ARC]["cell_rise"]
    assert rise.index_1 == [0.01, 0.122474, 1.5]
    assert rise.index_2 == [0.0005, 0.009566935246, 0.1830525]
    assert rise.values[2] == [0.1054531, 0.3358012, 1.616313]
    assert cell.power[POWER]["fall_power"].values[0][2] == -0.001558124208
    assert cell.leakage == {"!A": pytest.approx(0.0002217133e-9), "A": pytest.approx(0.5047499e-9)}
    assert cell.max_capacitance_f == pytest.approx(0.1830525e-12)


def test_missing_library_raises(tmp_path):
    with pytest.raises(InputError, match="missing library"):
        qa.read_written(tmp_path / "absent.lib", CELL)


def test_garbled_library_raises_with_its_line():
    with pytest.raises(InputError, match="cannot parse") as raised:
        qa.read_written(CASES / "garbled.lib", CELL)
    assert raised.value.path == str(CASES / "garbled.lib")
    assert raised.value.line == 43


def test_missing_cell_raises():
    with pytest.raises(InputError, match="ufc_nand2_svt_1 is not in the library"):
        qa.read_written(LIBRARY, "ufc_nand2_svt_1")


@pytest.mark.parametrize("case, message", [
    ("values_short_row.lib", "cell_fall values are not 3 rows of 3"),
    ("values_missing_row.lib", r"rise_transition table has shape \(2, 3\)"),
])
def test_values_that_do_not_fit_the_index_raise(case, message):
    with pytest.raises(InputError, match=message):
        qa.read_written(CASES / case, CELL)


def test_cell_without_internal_power_raises():
    with pytest.raises(InputError, match="lacks"):
        qa.read_written(CASES / "no_internal_power.lib", CELL)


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
        text, found = pattern.subn(lambda match: match.group(1) + values_text(rows) + match.group(2), text)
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
    comparisons = qa.energy_by_hand(qa.read_written(path, CELL), supply_v())
    failed = [c for c in comparisons if not c.passed]
    assert {c.figure for c in failed} == failing
    assert len(failed) == 3 * len(failing)
    assert all(c.load_f == pytest.approx(0.1830525e-12) for c in failed)


# LISTED MISSES

def listed_comparison(direct, table):
    return qa.Comparison("cell", "Y/A/negative_unate", "delay fall", 5e-10, 3e-14, table, direct, 6.6e-12)


def test_a_listed_error_that_still_holds():
    fresh = qa.check_listed_error(listed_comparison(131.9e-12, 122.85e-12), "6.86%")
    assert fresh == pytest.approx(6.86, abs=0.01)


@pytest.mark.parametrize("table", [131.9e-12 * (1 - 0.0686 * 1.11), 131.9e-12 * (1 - 0.0686 * 0.89)])
def test_a_listed_error_that_moved_past_a_tenth(table):
    with pytest.raises(MeasurementError, match="its row lists 6.86%"):
        qa.check_listed_error(listed_comparison(131.9e-12, table), "6.86%")


@pytest.mark.parametrize("table", [131.9e-12 * (1 - 0.0686 * 1.09), 131.9e-12 * (1 - 0.0686 * 0.91)])
def test_a_listed_error_just_inside_a_tenth(table):
    qa.check_listed_error(listed_comparison(131.9e-12, table), "6.86%")


def test_a_garbled_listed_error():
    with pytest.raises(MeasurementError, match="not a percentage"):
        qa.check_listed_error(listed_comparison(131.9e-12, 122.85e-12), "about seven")


def test_a_zero_direct_value_has_no_percentage():
    with pytest.raises(MeasurementError, match="direct value is zero"):
        qa.percent_error(listed_comparison(0.0, 1e-12))
