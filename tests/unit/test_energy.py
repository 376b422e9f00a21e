import math

import pytest

from ufcellpower.bench.rules import converged_leakage, window_settled
from ufcellpower.errors import MeasurementError
from ufcellpower.liberty.energy import run_energy

VDD = 1.8
PEAK = 3.164864e-04
RAMP_END = 1.085548e-10
JUST_INSIDE = 0.999e-3
JUST_PAST = 1.001e-3


def window(**changes):
    values = dict(t_end=1.133333e-09, ramp_end=RAMP_END, vout_end=VDD, rail=VDD, vdd=VDD,
                  current_end=7.692823e-12, current_peak=PEAK)
    values.update(changes)
    return window_settled(**values)


def ladder(*powers):
    return [(10.0 ** -(12 + index), power) for index, power in enumerate(powers)]


# WINDOW RULE

@pytest.mark.parametrize("rail", [0.0, VDD])
def test_window_settled_on_either_rail(rail):
    check = window(rail=rail, vout_end=rail)
    assert check.settled
    assert check.reason == "settled"


@pytest.mark.parametrize("rail", [0.0, VDD])
@pytest.mark.parametrize("side", [-1, 1])
def test_output_just_inside_the_rail_band(rail, side):
    assert window(rail=rail, vout_end=rail + side * JUST_INSIDE * VDD).settled


@pytest.mark.parametrize("rail", [0.0, VDD])
@pytest.mark.parametrize("side", [-1, 1])
def test_output_just_past_the_rail_band(rail, side):
    check = window(rail=rail, vout_end=rail + side * JUST_PAST * VDD)
    assert not check.settled
    assert f"VDD from {rail:g} V" in check.reason


@pytest.mark.parametrize("side", [-1, 1])
def test_current_just_inside_its_share_of_peak(side):
    assert window(current_end=side * JUST_INSIDE * PEAK).settled


@pytest.mark.parametrize("side", [-1, 1])
def test_current_just_past_its_share_of_peak(side):
    check = window(current_end=side * JUST_PAST * PEAK)
    assert not check.settled
    assert "supply current" in check.reason


def test_window_ending_just_after_the_ramp():
    assert window(t_end=RAMP_END * (1 + 1e-9)).settled


@pytest.mark.parametrize("t_end", [RAMP_END, RAMP_END * (1 - 1e-9)])
def test_window_ending_at_or_before_the_ramp(t_end):
    check = window(t_end=t_end)
    assert not check.settled
    assert "before the ramp ends" in check.reason


@pytest.mark.parametrize("name", ["t_end", "ramp_end", "vout_end", "rail", "vdd", "current_end", "current_peak"])
@pytest.mark.parametrize("bad", [None, math.nan, math.inf])
def test_window_refuses_missing_values(name, bad):
    with pytest.raises(MeasurementError, match=f"window rule: {name} is {bad}"):
        window(**{name: bad})


def test_window_refuses_zero_peak_current():
    with pytest.raises(MeasurementError, match="peak current 0.0 must be positive"):
        window(current_peak=0.0, current_end=0.0)


def test_window_refuses_zero_supply():
    with pytest.raises(MeasurementError, match="vdd 0.0"):
        window(vdd=0.0)


# LEAKAGE GMIN RULE

def test_ladder_settles_at_third_step():
    steps = ladder(2.0e-11, 1.2e-11, 1.1e-11, 1.095e-11, 5.0e-12, 9.0e-11)
    assert converged_leakage(steps) == (1e-15, 1.095e-11)


def test_ladder_of_a_real_leakage_session():
    steps = ladder(1.384697e-11, 2.183349e-12, 1.016684e-12, 8.999863e-13, 8.883191e-13,
                   8.874620e-13, 8.866735e-13)
    assert converged_leakage(steps) == (1e-17, 8.874620e-13)


@pytest.mark.parametrize("side", [-1, 1])
def test_move_of_099_percent_is_accepted(side):
    settled = 1.0e-11
    steps = ladder(settled * (1 + side * 0.0099), settled, 2.0e-11)
    assert converged_leakage(steps) == (1e-13, settled)


@pytest.mark.parametrize("side", [-1, 1])
def test_move_of_101_percent_is_refused_at_that_step(side):
    settled = 1.0e-11
    steps = ladder(settled * (1 + side * 0.0101), settled, settled * 1.001)
    assert converged_leakage(steps) == (1e-14, settled * 1.001)


def test_ladder_that_never_settles():
    steps = ladder(*(1.0e-11 * 1.05 ** index for index in range(7)))
    with pytest.raises(MeasurementError, match="no tenfold gmin step .* down to gmin 1e-18"):
        converged_leakage(steps)


@pytest.mark.parametrize("steps", [
    [(1e-12, 1.0e-11), (1e-14, 1.0e-11)],
    [(1e-13, 1.0e-11), (1e-12, 1.0e-11)],
    [(1e-12, 2.0e-11), (1e-13, 1.0e-11), (1e-14, 1.0e-11), (1e-16, 1.0e-11)],
])
def test_step_that_is_not_tenfold(steps):
    with pytest.raises(MeasurementError, match="is not tenfold"):
        converged_leakage(steps)


@pytest.mark.parametrize("steps", [[], [(1e-12, 1.0e-11)]])
def test_fewer_than_two_steps(steps):
    with pytest.raises(MeasurementError, match=f"{len(steps)} gmin steps, at least two"):
        converged_leakage(steps)


@pytest.mark.parametrize("steps", [
    [(1e-12, math.nan), (1e-13, 1.0e-11)],
    [(1e-12, 1.0e-11), (math.nan, 1.0e-11)],
    [(1e-12, 1.0e-11), (1e-13, None)],
    [(1e-12, 1.0e-11), (1e-13, 1.0e-11), (1e-14, math.nan)],
])
def test_value_that_is_not_a_number(steps):
    with pytest.raises(MeasurementError, match="leakage: value (nan|None) in the gmin steps"):
        converged_leakage(steps)


# ENERGY OF ONE DIRECT RUN

@pytest.mark.parametrize("edge, expected_fj", [
    ("rise", 1.8 * 10.0 - 1e-3 * 1.0 - 1.8 * 2.0 * 1.8),
    ("fall", 1.8 * 10.0 - 1e-3 * 1.0),
])
def test_run_energy_by_hand(edge, expected_fj):
    # 10 fC from a 1.8 V supply over 1 ns with 1 nW of leakage, and a 2 fF load swinging rail to rail
    point = dict(qsupply=10e-15, tend=1.02e-9, vstart=0.0, vend=1.8)
    energy = run_energy(1.8, point, 1e-9, 2e-15, edge, 0.02e-9)
    assert energy == pytest.approx(expected_fj * 1e-15)
