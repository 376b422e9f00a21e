import tomllib
from pathlib import Path

import pytest

from ufcellpower.bench.settings import Transient
from ufcellpower.errors import MeasurementError
from ufcellpower.qa import convergence
from ufcellpower.qa.convergence import FIGURES, Bounds, against_reference, allowed, choose, read_bounds, within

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


# ERRORS AGAINST THE REFERENCE

# The relative part is taken of the reference value, so each candidate value here would land on the other
# side of the limit if it were taken of the candidate.
@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("coarse, inside", [(98.76, True), (101.26, False)])
def test_move_where_the_relative_part_applies(figure, coarse, inside):
    unit = 1e-15 if figure == "energy" else 1e-12
    rows = against_reference({POINT: figures(**{figure: coarse * unit})}, {POINT: figures(**{figure: 100 * unit})}, BOUNDS)
    found = row(rows, figure)
    assert found["limit"] == pytest.approx(1.25 * unit)
    assert found["error"] == pytest.approx((coarse - 100) * unit)
    assert found["inside"] is inside


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("coarse, inside", [(10.49, True), (9.51, True), (10.51, False), (9.49, False)])
def test_move_where_the_absolute_part_applies(figure, coarse, inside):
    unit = 1e-15 if figure == "energy" else 1e-12
    rows = against_reference({POINT: figures(**{figure: coarse * unit})}, {POINT: figures(**{figure: 10 * unit})}, BOUNDS)
    found = row(rows, figure)
    assert found["limit"] == pytest.approx(0.5 * unit)
    assert found["inside"] is inside


def test_time_and_energy_use_their_own_bounds():
    bounds = Bounds(time_pct=1.0, time_s=2e-12, energy_pct=3.0, energy_j=4e-15)
    rows = against_reference({POINT: figures(delay=1e-9, energy=1e-15)}, {POINT: figures(delay=1e-9, energy=1e-15)}, bounds)
    assert row(rows, "delay")["limit"] == pytest.approx(1e-11)
    assert row(rows, "transition")["limit"] == pytest.approx(2e-12)
    assert row(rows, "energy")["limit"] == pytest.approx(4e-15)


def test_rows_cover_every_point_and_figure():
    other = ("fall", "1e-11", "5e-16")
    rows = against_reference({POINT: figures(), other: figures()}, {POINT: figures(), other: figures()}, BOUNDS)
    assert [(row["point"], row["figure"]) for row in rows] == [
        (key, figure) for key in sorted([POINT, other]) for figure in FIGURES]
    assert all(row["inside"] and row["error"] == 0 for row in rows)


def test_point_missing_from_the_reference():
    other = ("fall", "1e-11", "5e-16")
    with pytest.raises(MeasurementError, match=r"runs differ in points \[\('fall', '1e-11', '5e-16'\)\]"):
        against_reference({POINT: figures(), other: figures()}, {POINT: figures()}, BOUNDS)


def test_point_only_in_the_reference():
    other = ("fall", "1e-11", "5e-16")
    with pytest.raises(MeasurementError, match=r"runs differ in points \[\('fall', '1e-11', '5e-16'\)\]"):
        against_reference({POINT: figures()}, {POINT: figures(), other: figures()}, BOUNDS)


# WITHIN

def test_within_of_no_rows():
    with pytest.raises(MeasurementError, match="no figures to compare"):
        within([])


def test_within_needs_every_row_inside():
    inside = against_reference({POINT: figures()}, {POINT: figures()}, BOUNDS)
    assert within(inside)
    outside = against_reference({POINT: figures(delay=40e-12)}, {POINT: figures()}, BOUNDS)
    assert not within(outside)
    assert not within(list(reversed(outside)))


# CHOICE OF SETTING

SETTINGS = [Transient(16e-12 / 2 ** level, 0.25 / 2 ** level, 2e-3 / 2 ** level, "gear") for level in range(4)]
FAST = ("rise", "1e-11", "5e-16")


def energies(values):
    return [(setting, {FAST: figures(energy=value * 1e-15)}) for setting, value in zip(SETTINGS, values)]


def test_moves_that_shrink_pick_the_first_setting_inside_the_reference():
    # Each halving moves the energy less than the one before, towards 18.0 fJ.
    chosen, verdicts = choose(energies([16.0, 17.0, 17.6, 17.8]), {FAST: figures(energy=18.0e-15)}, BOUNDS)
    assert chosen == SETTINGS[2]
    assert [within(rows) for _, rows in verdicts] == [False, False, True, True]


def test_moves_that_do_not_shrink_are_judged_by_the_reference():
    # inv_4's rise energy at slew 10 ps and 0.5 fF: halvings moved it 1.3, 0.3 and 0.38 fJ, and a run at a
    # 0.25 ps step and reltol 1e-5 gave 18.38 fJ. Judged by its own last halving, 17.8 fJ would pass.
    results = energies([16.2, 17.5, 17.8, 18.18])
    assert abs(17.8 - 18.18) < BOUNDS.energy_j * 1e15
    chosen, verdicts = choose(results, {FAST: figures(energy=18.38e-15)}, BOUNDS)
    assert chosen == SETTINGS[3]
    assert row(verdicts[2][1], "energy")["error"] == pytest.approx(-0.58e-15)


def test_the_coarsest_setting_inside_is_chosen_in_either_order_of_its_neighbours():
    reference = {FAST: figures(energy=18.0e-15)}
    chosen, _ = choose(energies([17.8, 17.0, 17.9, 18.0]), reference, BOUNDS)
    assert chosen == SETTINGS[0]
    chosen, _ = choose(energies([17.0, 17.8, 17.9, 18.0]), reference, BOUNDS)
    assert chosen == SETTINGS[1]


def test_no_setting_inside_fails():
    with pytest.raises(MeasurementError, match="no candidate lies within"):
        choose(energies([16.0, 17.0, 17.3, 17.4]), {FAST: figures(energy=18.0e-15)}, BOUNDS)


def test_no_setting_run_fails():
    with pytest.raises(MeasurementError, match="no candidate setting"):
        choose([], {FAST: figures()}, BOUNDS)


def test_candidates_halve_from_the_coarsest_and_the_reference_is_far_finer():
    settings = convergence.candidates()
    assert len(settings) == convergence.CANDIDATES
    for coarse, fine in zip(settings, settings[1:]):
        assert fine.step == pytest.approx(coarse.step / 2)
        assert fine.step_per_ramp == pytest.approx(coarse.step_per_ramp / 2)
        assert fine.reltol == pytest.approx(coarse.reltol / 2)
    exact = convergence.reference(settings[-1])
    assert exact.step == pytest.approx(settings[-1].step / 16)
    assert exact.step_per_ramp == pytest.approx(settings[-1].step_per_ramp / 16)
    assert exact.reltol == pytest.approx(settings[-1].reltol / 25)


# STEP AT A POINT

@pytest.mark.parametrize("ramp, step", [(10e-12 / 0.6, 10e-12 / 0.6 / 8), (1.5e-9 / 0.6, 8e-12), (64e-12, 8e-12),
                                        (63e-12, 63e-12 / 8)])
def test_the_step_is_the_smaller_of_the_maximum_and_the_share_of_the_ramp(ramp, step):
    assert Transient(8e-12, 0.125, 1e-3, "gear").step_for(ramp) == pytest.approx(step)
