import json
from dataclasses import replace
from pathlib import Path

import pytest

from ufcellpower import inputs
from ufcellpower.device import trajectory
from ufcellpower.errors import InputError, MeasurementError
from ufcellpower.kit import load_kit
from ufcellpower.shortcircuit import against_ngspice as against
from ufcellpower.shortcircuit import study_set

ROOT = Path(__file__).resolve().parents[2]
KIT = load_kit("sky130")
CORNERS = inputs.load_corners(ROOT / "inputs" / "corners.toml")
BOUNDS = against.read_bounds(ROOT)
FLOOR = BOUNDS.floor_j


def point(ngspice_fj, closed_fj, solver_fj, edge="rise", tau_ns=1.0, load_ff=1.0, flavour="svt"):
    return against.Point(flavour, "nominal-bench", edge, tau_ns * 1e-9, load_ff * 1e-15, ngspice_fj * 1e-15,
                         closed_fj * 1e-15, solver_fj * 1e-15)


# SPREAD AGAINST NGSPICE

def test_the_median_is_of_magnitudes_and_the_worst_keeps_its_sign():
    points = [point(10, 9, 10, tau_ns=1), point(10, 13, 10, tau_ns=2), point(10, 10.5, 10, tau_ns=3)]
    found = against.spread(points, "closed_form", FLOOR)
    assert found.judged == 3
    assert found.median_pct == pytest.approx(10.0)
    assert found.worst_pct == pytest.approx(30.0)
    assert found.worst is points[1]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_is_found_in_either_order(order):
    pair = [point(10, 7, 10, tau_ns=1), point(10, 12.5, 10, tau_ns=2)]
    found = against.spread([pair[index] for index in order], "closed_form", FLOOR)
    assert found.worst_pct == pytest.approx(-30.0)


def test_points_below_the_floor_are_not_judged():
    floor_fj = FLOOR * 1e15
    points = [point(floor_fj * 0.999, 100, 100), point(floor_fj, floor_fj * 1.1, floor_fj)]
    found = against.spread(points, "closed_form", FLOOR)
    assert found.judged == 1
    assert found.worst_pct == pytest.approx(10.0)
    assert against.spread(points[:1], "solver", FLOOR) is None


def test_a_point_that_ngspice_did_not_give_is_left_out_and_listed():
    refused = replace(point(10, 50, 10, tau_ns=2), ngspice_j=None, refused="1 points did not settle")
    points = [point(10, 11, 10, tau_ns=1), refused]
    found = against.spread(points, "closed_form", FLOOR)
    assert found.judged == 1
    assert found.worst_pct == pytest.approx(10.0)
    (key, reason), = against.miss_rows({("lvt", "nominal-bench"): points}, BOUNDS)
    assert key == "ufcellpower:closed-form-ngspice:lvt/nominal-bench"
    assert reason == "not measured: 1 points at 1 fF, whose arcs bench session refused them (1 points did not settle)"
    assert len(against.table_text(points, "0" * 40, FLOOR).splitlines()) == 3


# AIM OF THE MEDIAN

@pytest.mark.parametrize("closed_fj, listed", [(10 * (1 + BOUNDS.median_aim_pct / 100) - 1e-6, False),
                                               (10 * (1 + BOUNDS.median_aim_pct / 100) + 1e-6, True)])
def test_a_median_just_past_the_aim_is_listed(closed_fj, listed):
    groups = {("svt", "nominal-bench"): [point(10, closed_fj, 10, tau_ns=tau) for tau in (1, 2, 3)]}
    rows = against.miss_rows(groups, BOUNDS)
    assert bool(rows) == listed
    if listed:
        key, reason = rows[0]
        assert key == "ufcellpower:closed-form-ngspice:svt/nominal-bench"
        assert reason.startswith("miss: ")


def test_a_flavour_with_nothing_judged_is_listed():
    groups = {("hvt", "nominal-bench"): [point(FLOOR * 1e15 / 2, 0, 0)]}
    (key, reason), = against.miss_rows(groups, BOUNDS)
    assert "nothing was judged" in reason


# CLOSED FORM AGAINST THE SOLVER

def sweep(closed, solved, edge="rise"):
    return [point(10, closed_fj, solver_fj, edge=edge, tau_ns=index + 1) for index, (closed_fj, solver_fj)
            in enumerate(zip(closed, solved))]


def test_a_point_just_inside_the_bound_holds_and_just_past_does_not():
    inside = 10 * (1 + BOUNDS.worst_pct / 100) - 1e-6
    past = 10 * (1 + BOUNDS.worst_pct / 100) + 1e-6
    assert against.slope(sweep([inside], [10]), BOUNDS.worst_pct, BOUNDS.judged_share).holds
    found = against.slope(sweep([past], [10]), BOUNDS.worst_pct, BOUNDS.judged_share)
    assert not found.holds
    assert (found.judged, found.judged_held) == (1, 0)


def test_a_zero_of_the_solver_needs_an_exact_zero():
    assert against.slope(sweep([0, 10], [0, 10]), BOUNDS.worst_pct, BOUNDS.judged_share).holds
    found = against.slope(sweep([1e-9, 10], [0, 10]), BOUNDS.worst_pct, BOUNDS.judged_share)
    assert (found.zeros, found.zeros_matched) == (1, 0)
    assert not found.holds


def test_points_under_the_share_of_the_peak_are_reported_only():
    share = BOUNDS.judged_share
    tiny = 10 * share / 2
    found = against.slope(sweep([tiny * 5, 10], [tiny, 10]), BOUNDS.worst_pct, share)
    assert (found.judged, found.zeros) == (1, 0)
    assert found.holds


@pytest.mark.parametrize("reverse", [False, True])
def test_the_slope_worst_is_found_in_either_order(reverse):
    closed, solved = [9.0, 10.5], [10.0, 10.0]
    if reverse:
        closed, solved = closed[::-1], solved[::-1]
    found = against.slope(sweep(closed, solved), BOUNDS.worst_pct, BOUNDS.judged_share)
    assert found.worst_pct == pytest.approx(-10.0)


def test_each_edge_and_load_is_classed_against_its_own_peak():
    # The falling sweep's peak is a hundred times smaller, and its points are judged against it
    points = sweep([10, 5], [10, 5]) + sweep([0.1, 0.05 * 1.5], [0.1, 0.05], edge="fall")
    found = against.slope(points, BOUNDS.worst_pct, BOUNDS.judged_share)
    assert found.judged == 4
    assert found.judged_held == 3


# INVERTER OF THE STUDY SET

def test_the_output_carries_the_load_and_both_drain_junctions():
    rows = study_set.study_rows(ROOT)
    nmos, pmos = [next(row for row in rows if (row.flavour, row.role, row.corner) == ("svt", role, "nominal-bench"))
                  for role in trajectory.ROLES]
    inverter = study_set.inverter_of(rows, "svt", "nominal-bench", 1e-15)
    assert inverter.load_f == pytest.approx(1e-15 + nmos.cdb_f_per_um * 0.65 + pmos.cdb_f_per_um * 1.0, rel=1e-12)
    assert inverter.nmos.ido_a == pytest.approx(nmos.ido_a_per_um * 0.65, rel=1e-12)
    assert inverter.pmos.cgs_f == pytest.approx(pmos.cgs_f_per_um * 1.0, rel=1e-12)
    assert inverter.vdd_v == 1.8


def test_a_flavour_without_a_study_set_is_refused():
    rows = [row for row in study_set.study_rows(ROOT) if not (row.flavour == "svt" and row.role == "pmos")]
    with pytest.raises(InputError, match="pmos of svt"):
        study_set.inverter_of(rows, "svt", "nominal-bench", 1e-15)


# FILES

def test_points_are_written_and_read_back(tmp_path):
    points = sweep([9, 10], [10, 10])
    path = against.write_points(tmp_path / "svt.json", points)
    assert against.read_points(path) == points


def test_a_missing_or_garbled_points_file_is_refused(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        against.read_points(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps([{"flavour": "svt"}]))
    with pytest.raises(InputError, match="garbled"):
        against.read_points(garbled)


def test_a_point_given_twice_is_refused(tmp_path):
    path = against.write_points(tmp_path / "svt.json", sweep([9], [10]))
    with pytest.raises(MeasurementError, match="twice"):
        against.join(ROOT, [path, path], "a test", tmp_path / "report.md", tmp_path / "table.csv")


def test_the_table_marks_judged_points():
    text = against.table_text([point(FLOOR * 1e15, 1, 1), point(FLOOR * 1e15 * 0.999, 1, 1)], "0" * 40, FLOOR)
    lines = text.splitlines()
    assert lines[0] == f"# Generated by {against.GENERATOR} at commit {'0' * 40}. Do not edit."
    assert lines[1] == ",".join(against.TABLE_COLUMNS)
    assert [line.split(",")[-1] for line in lines[2:]] == ["true", "false"]
