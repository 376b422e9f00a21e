from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ufcellpower import inputs
from ufcellpower.device import fitter, sweep, trajectory
from ufcellpower.device.law import Law
from ufcellpower.errors import InputError, MeasurementError
from ufcellpower.kit import load_kit

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "device" / "trajectory"
KIT = load_kit("sky130")
CORNERS = inputs.load_corners(ROOT / "inputs" / "corners.toml")
NOMINAL = CORNERS.corner("nominal-bench")
BOUNDS = fitter.read_bounds(ROOT / "spec" / "accuracy.toml")
NFET = sweep.device_named(KIT, "nfet_01v8")
KNOWN = Law(alpha=1.45, ido_a=3.1e-4, vdo_v=0.72, vth_v=0.52, vdd_v=1.8)


def law_sweep(law, device=NFET, vdd=1.8):
    vgs_grid, vds_grid = sweep.grid(vdd)
    vgs, vds = (values.ravel() for values in np.meshgrid(vgs_grid, vds_grid, indexing="ij"))
    ones = np.ones_like(vgs_grid)
    return sweep.Sweep(device, vdd, vgs, vds, law.drain_current(vgs, vds), vgs_grid.copy(), 3e-16 * ones,
                       3.5e-16 * ones, 1e-16 * ones)


def ramp_samples(law, seconds=None):
    """A made-up rising-input trajectory of an NMOS: the gate ramps while the drain falls from the rail."""
    vgs = np.linspace(0.0, 1.8, 200)
    vds = 1.8 * (1 - np.linspace(0.0, 1.0, 200) ** 2)
    current = law.drain_current(vgs, vds)
    if seconds is None:
        seconds = np.full_like(vgs, 1e-12)
    return trajectory.Samples("svt", "nmos", vgs, vds, current, seconds)


# TIME AT EACH SAMPLE

def test_each_sample_stands_for_half_of_its_neighbouring_intervals():
    assert trajectory.seconds_at([0.0, 1.0, 4.0], 0.0, 4.0) == pytest.approx([0.5, 2.0, 1.5], abs=0)


def test_unequal_intervals_in_the_other_order():
    assert trajectory.seconds_at([0.0, 3.0, 4.0], 0.0, 4.0) == pytest.approx([1.5, 2.0, 0.5], abs=0)


def test_samples_outside_the_ramp_stand_for_no_time():
    found = trajectory.seconds_at([-1.0, 0.0, 1.0, 2.0, 3.0], 0.0, 2.0)
    assert found == pytest.approx([0.0, 0.5, 1.0, 0.5, 0.0], abs=0)
    assert found.sum() == pytest.approx(2.0)


@pytest.mark.parametrize("times", [[0.0, 2.0, 1.0], [0.0, 1.0, 1.0], [0.0]])
def test_times_that_do_not_rise_or_are_too_few_are_refused(times):
    with pytest.raises(MeasurementError):
        trajectory.seconds_at(times, 0.0, 2.0)


# LOADS

def test_the_trajectory_loads_lie_geometrically_midway():
    assert trajectory.trajectory_loads((1e-15, 4e-15, 64e-15)) == pytest.approx((2e-15, 16e-15), rel=1e-12)


def test_a_trajectory_load_that_is_also_a_study_load_is_refused():
    with pytest.raises(ValueError, match="also a study load"):
        trajectory.trajectory_loads((1e-15, 1e-15, 4e-15))


@pytest.mark.parametrize("loads", [(1e-15,), (0.0, 1e-15), (-1e-15, 1e-15), (float("nan"), 1e-15)])
def test_too_few_or_not_positive_loads_are_refused(loads):
    with pytest.raises(ValueError):
        trajectory.trajectory_loads(loads)


@pytest.mark.parametrize("flavour", list(KIT.flavours))
def test_study_and_trajectory_loads_of_each_flavour_never_share_a_value(flavour):
    study = trajectory.study_loads(ROOT, flavour)
    assert len(study) == 3 and study[0] < study[1] < study[2]
    for load in trajectory.trajectory_loads(study):
        assert all(abs(load / value - 1) > 0.1 for value in study)


# FIT ON THE TRAJECTORY

def test_a_device_that_follows_the_law_gives_its_parameters_back():
    found = fitter.fit_trajectory(law_sweep(KNOWN), ramp_samples(KNOWN), BOUNDS)
    for name in ("alpha", "ido_a", "vdo_v", "vth_v"):
        assert getattr(found.law, name) == pytest.approx(getattr(KNOWN, name), rel=1e-3)
    assert found.trajectory_rms_pct < 0.1
    assert found.sweep_rms_pct < 0.1


def test_time_weights_decide_which_samples_the_fit_follows():
    # Two halves of the trajectory follow two laws, and the half that holds the time wins
    other = Law(alpha=2.0, ido_a=5e-4, vdo_v=1.0, vth_v=0.4, vdd_v=1.8)
    samples = ramp_samples(KNOWN)
    second = ramp_samples(other)
    joined = trajectory.join_samples([samples, second])
    slow_first = np.concatenate([np.full(200, 1e-10), np.full(200, 1e-14)])
    slow_second = slow_first[::-1].copy()
    first = fitter.fit_trajectory(law_sweep(KNOWN), replace(joined, seconds=slow_first), BOUNDS)
    last = fitter.fit_trajectory(law_sweep(KNOWN), replace(joined, seconds=slow_second), BOUNDS)
    assert first.law.alpha == pytest.approx(KNOWN.alpha, rel=0.05)
    assert last.law.alpha == pytest.approx(other.alpha, rel=0.05)


def test_samples_below_the_floor_or_at_negative_vds_are_left_out():
    samples = ramp_samples(KNOWN)
    floor = BOUNDS.current_floor * KNOWN.drain_current(1.8, 1.8)
    chosen = trajectory.chosen(samples, floor)
    assert not chosen[samples.current <= floor].any()
    negative = replace(samples, vds=-samples.vds)
    assert not trajectory.chosen(negative, floor).any()


def test_too_few_samples_above_the_floor_are_refused():
    samples = ramp_samples(KNOWN)
    with pytest.raises(MeasurementError, match="too few"):
        fitter.fit_trajectory(law_sweep(KNOWN), replace(samples, current=samples.current * 1e-6), BOUNDS)


# TRAJECTORY TABLES FROM NGSPICE

def inverters():
    return tuple(trajectory.inverter(ROOT, KIT, NOMINAL, flavour) for flavour in KIT.flavours.values())


def test_the_probes_name_the_devices_of_the_cell_netlists():
    found = {item.flavour: item for item in inverters()}
    assert found["svt"].probes == {"nmos": "@m.xtrajectory_svt.xmn.msky130_fd_pr__nfet_01v8[id]",
                                   "pmos": "@m.xtrajectory_svt.xmp.msky130_fd_pr__pfet_01v8[id]"}
    assert found["g5v"].vdd == 3.3
    assert found["lvt"].nodes == ("a_lvt", "0", "0", "vpwr_lvt", "vpwr_lvt", "y_lvt")


def test_a_missing_trajectory_table_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="wrote no table"):
        trajectory.read_data(tmp_path / "absent.txt", inverters(), 3)


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "cannot read"),
    ("short.txt", "ngspice counted"),
    ("no_probe.txt", "lacks"),
    ("empty.txt", "empty"),
])
def test_a_garbled_trajectory_table_is_refused(case, message):
    svt = tuple(item for item in inverters() if item.flavour == "svt")
    with pytest.raises(MeasurementError, match=message):
        trajectory.read_data(CASES / case, svt, 3)


def test_a_good_trajectory_table_is_read():
    svt = tuple(item for item in inverters() if item.flavour == "svt")
    table = trajectory.read_data(CASES / "good.txt", svt, 3)
    assert table["time"] == pytest.approx([0.0, 1e-11, 3e-11], abs=0)


# STUDY SET FILE

def rows():
    fitted = fitter.fit_trajectory(law_sweep(KNOWN), ramp_samples(KNOWN), BOUNDS)
    measured = law_sweep(KNOWN)
    return [fitter.study_row(fitted, measured, "svt", "nmos", NOMINAL)]


def test_the_study_set_is_written_and_read_back(tmp_path):
    path = trajectory.write_rows(tmp_path / "set.csv", rows(), "a test", KIT, CORNERS)
    found, = trajectory.read_rows(path, KIT, CORNERS)
    expected, = rows()
    assert (found.flavour, found.device, found.role, found.corner) == ("svt", "nfet_01v8", "nmos", "nominal-bench")
    for column in trajectory.COLUMNS[4:]:
        # Six significant digits are written
        assert getattr(found, column) == pytest.approx(getattr(expected, column), rel=1e-5, abs=1e-20)
    assert path.read_text().splitlines()[1] == trajectory.STATEMENT


def test_a_missing_study_set_is_refused(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        trajectory.read_rows(tmp_path / "absent.csv", KIT, CORNERS)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1] + lines[2:], "study set, not the written model"),
    (lambda lines: lines[:3] + [lines[3].replace("nfet_01v8", "pfet_01v8", 1)], "not 'pfet_01v8'"),
    (lambda lines: lines[:3] + [lines[3].replace(",svt,", ",svt,", 1).replace("svt,", "nokit,", 1)], "unknown flavour"),
    (lambda lines: lines[:3] + [lines[3] + ",1"], "fields"),
    (lambda lines: lines + lines[3:4], "given twice"),
])
def test_a_garbled_study_set_is_refused(tmp_path, edit, message):
    path = trajectory.write_rows(tmp_path / "set.csv", rows(), "a test", KIT, CORNERS)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(InputError, match=message):
        trajectory.read_rows(path, KIT, CORNERS)


def test_the_committed_study_set_says_what_it_is_and_covers_every_flavour_at_both_corners():
    found = trajectory.read_rows(ROOT / trajectory.REPORT, KIT, CORNERS)
    keys = {(row.flavour, row.role, row.corner) for row in found}
    assert keys == {(flavour, role, corner.name) for flavour in KIT.flavours for role in trajectory.ROLES
                    for corner in CORNERS}
