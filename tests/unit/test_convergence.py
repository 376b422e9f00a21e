import tomllib
from pathlib import Path

import pytest

from ufcellpower.convergence import FIGURES, Bounds, allowed, moves, read_bounds, settled
from ufcellpower.errors import MeasurementError

ACCURACY = Path(__file__).resolve().parents[2] / "spec" / "accuracy.toml"
BOUNDS = Bounds(time_pct=1.25, time_s=0.5e-12, energy_pct=1.25, energy_j=0.5e-15)
POINT = ("rise", "1e-11", "5e-16")


def figures(delay=3.369577e-11, transition=1.766330e-11, energy=4.5e-15):
    return dict(delay=delay, transition=transition, energy=energy)


def row(rows, figure):
    return next(row for row in rows if row["figure"] == figure)


# BOUNDS

def test_read_bounds_takes_a_share_of_the_unseen_point_bounds(tmp_path):
    path = tmp_path / "accuracy.toml"
    path.write_text(
        "[unseen_points]\ntime_pct = 8.0\ntime_ps = 4.0\nenergy_pct = 6.0\nenergy_fj = 3.0\n\n"
        "[convergence]\nshare_of_bound = 0.25\n")
    bounds = read_bounds(path)
    assert bounds.time_pct == pytest.approx(2.0)
    assert bounds.time_s == pytest.approx(1e-12)
    assert bounds.energy_pct == pytest.approx(1.5)
    assert bounds.energy_j == pytest.approx(0.75e-15)


def test_read_bounds_of_the_specification():
    data = tomllib.loads(ACCURACY.read_text())
    unseen, share = data["unseen_points"], data["convergence"]["share_of_bound"]
    bounds = read_bounds(ACCURACY)
    assert bounds.time_pct == pytest.approx(unseen["time_pct"] * share)
    assert bounds.time_s == pytest.approx(unseen["time_ps"] * 1e-12 * share)
    assert bounds.energy_pct == pytest.approx(unseen["energy_pct"] * share)
    assert bounds.energy_j == pytest.approx(unseen["energy_fj"] * 1e-15 * share)


@pytest.mark.parametrize("value, percent, absolute, limit", [
    (100e-12, 1.25, 0.5e-12, 1.25e-12),
    (10e-12, 1.25, 0.5e-12, 0.5e-12),
    (-100e-15, 1.25, 0.5e-15, 1.25e-15),
    (-10e-15, 1.25, 0.5e-15, 0.5e-15),
])
def test_allowed_takes_the_larger_part(value, percent, absolute, limit):
    assert allowed(value, percent, absolute) == pytest.approx(limit)


# MOVES

# The relative part is taken of the finer result, so each coarse value here would land on the other side
# of the limit if it were taken of the coarse one.
@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("coarse, inside", [(98.76, True), (101.26, False)])
def test_move_where_the_relative_part_applies(figure, coarse, inside):
    unit = 1e-15 if figure == "energy" else 1e-12
    rows = moves({POINT: figures(**{figure: coarse * unit})}, {POINT: figures(**{figure: 100 * unit})}, BOUNDS)
    found = row(rows, figure)
    assert found["limit"] == pytest.approx(1.25 * unit)
    assert found["move"] == pytest.approx((100 - coarse) * unit)
    assert found["inside"] is inside


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("coarse, inside", [(10.49, True), (9.51, True), (10.51, False), (9.49, False)])
def test_move_where_the_absolute_part_applies(figure, coarse, inside):
    unit = 1e-15 if figure == "energy" else 1e-12
    rows = moves({POINT: figures(**{figure: coarse * unit})}, {POINT: figures(**{figure: 10 * unit})}, BOUNDS)
    found = row(rows, figure)
    assert found["limit"] == pytest.approx(0.5 * unit)
    assert found["inside"] is inside


def test_time_and_energy_use_their_own_bounds():
    bounds = Bounds(time_pct=1.0, time_s=2e-12, energy_pct=3.0, energy_j=4e-15)
    rows = moves({POINT: figures(delay=1e-9, energy=1e-15)}, {POINT: figures(delay=1e-9, energy=1e-15)}, bounds)
    assert row(rows, "delay")["limit"] == pytest.approx(1e-11)
    assert row(rows, "transition")["limit"] == pytest.approx(2e-12)
    assert row(rows, "energy")["limit"] == pytest.approx(4e-15)


def test_rows_cover_every_point_and_figure():
    other = ("fall", "1e-11", "5e-16")
    rows = moves({POINT: figures(), other: figures()}, {POINT: figures(), other: figures()}, BOUNDS)
    assert [(row["point"], row["figure"]) for row in rows] == [
        (key, figure) for key in sorted([POINT, other]) for figure in FIGURES]
    assert all(row["inside"] and row["move"] == 0 for row in rows)


def test_point_missing_from_the_finer_run():
    other = ("fall", "1e-11", "5e-16")
    with pytest.raises(MeasurementError, match=r"runs differ in points \[\('fall', '1e-11', '5e-16'\)\]"):
        moves({POINT: figures(), other: figures()}, {POINT: figures()}, BOUNDS)


def test_point_only_in_the_finer_run():
    other = ("fall", "1e-11", "5e-16")
    with pytest.raises(MeasurementError, match=r"runs differ in points \[\('fall', '1e-11', '5e-16'\)\]"):
        moves({POINT: figures()}, {POINT: figures(), other: figures()}, BOUNDS)


# SETTLED

def test_settled_of_no_rows():
    with pytest.raises(MeasurementError, match="no figures to compare"):
        settled([])


def test_settled_needs_every_row_inside():
    inside = moves({POINT: figures()}, {POINT: figures()}, BOUNDS)
    assert settled(inside)
    outside = moves({POINT: figures(delay=40e-12)}, {POINT: figures()}, BOUNDS)
    assert not settled(outside)
    assert not settled(list(reversed(outside)))
