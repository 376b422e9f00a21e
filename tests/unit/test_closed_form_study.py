import re
from pathlib import Path

import pytest

from ufcellpower.device import trajectory
from ufcellpower.errors import InputError
from ufcellpower.shortcircuit import closed_form, solver, study, study_set
from ufcellpower.shortcircuit.study import JUDGED, REPORTED, ZERO, Judgement, Reference, Setting

ROOT = Path(__file__).resolve().parents[2]
SPEC = """[closed_form_numerical]
worst_pct = 3.0
vdd = 2.5
load_ff = 130.0
tau_min_ns = 0.1
tau_max_ns = 5.0
tau_points = 12
judged_share_of_peak = 0.01
"""


def judgement(solver_fj, closed_fj, kind, case="table-i", edge="rise", tau_s=1e-9):
    reference = Reference(case, edge, tau_s, solver.Solution(solver_fj * 1e-15, None, None, None), kind)
    closed = closed_form.Result(closed_fj * 1e-15, *([0.0] * 9), branches=(), pieces=())
    return Judgement(reference, closed)


def setting(segments, holds):
    return Setting(segments, (judgement(100.0, 101.0 if holds else 104.0, JUDGED),), 0.0)


def study_of(holding, counts=(1, 2, 4, 8)):
    return [setting(count, count in holding) for count in counts]


# CLASSES AND VERDICTS

@pytest.mark.parametrize("energy_fj, kind", [(0.0, ZERO), (9.99, REPORTED), (10.0, JUDGED), (10.01, JUDGED)])
def test_class_of_a_point_at_the_share_of_the_peak(energy_fj, kind):
    assert study.kind_of(energy_fj * 1e-15, 1000e-15, 0.01) == kind


@pytest.mark.parametrize("closed_fj, passed", [(102.99, True), (103.01, False), (97.01, True), (96.99, False)])
def test_judged_point_just_inside_and_just_past_the_bound(closed_fj, passed):
    assert judgement(100.0, closed_fj, JUDGED).passed(3.0) is passed


@pytest.mark.parametrize("closed_fj, passed", [(0.0, True), (1e-6, False)])
def test_zero_point_takes_only_an_exact_zero(closed_fj, passed):
    assert judgement(0.0, closed_fj, ZERO).passed(3.0) is passed


def test_reported_point_is_not_judged():
    assert judgement(1.0, 5.0, REPORTED).passed(3.0) is None


@pytest.mark.parametrize("order", [(101.0, 104.0), (104.0, 101.0)])
def test_worst_point_of_a_setting_in_both_orders(order):
    found = Setting(8, tuple(judgement(100.0, value, JUDGED, tau_s=(index + 1) * 1e-9)
                             for index, value in enumerate(order)), 0.0)
    assert found.worst().closed.energy_j == pytest.approx(104e-15)
    assert found.holds(3.0) is False


# CHOICE OF SEGMENTS

def test_choice_is_the_smallest_count_from_which_every_larger_holds():
    assert study.choose(study_of({2, 4, 8}), 3.0) == 2


def test_a_lucky_small_count_is_not_chosen():
    # 1 segment holds, 2 do not, so only 4 and up count
    assert study.choose(study_of({1, 4, 8}), 3.0) == 4


def test_the_order_of_the_settings_does_not_matter():
    assert study.choose(list(reversed(study_of({1, 4, 8}))), 3.0) == 4


@pytest.mark.parametrize("share, chosen", [(study.CHOICE_SHARE, 8), (1.0, 4)])
def test_a_count_inside_the_bound_but_past_the_share_is_not_chosen(share, chosen):
    # 2.5% lies inside the 3% bound and past two thirds of it
    found = [Setting(4, (judgement(100.0, 102.5, JUDGED),), 0.0), Setting(8, (judgement(100.0, 101.0, JUDGED),), 0.0)]
    assert study.choose(found, 3.0, share) == chosen


def test_no_choice_when_the_largest_count_misses():
    assert study.choose(study_of({1, 2, 4}), 3.0) is None


def test_a_study_with_a_count_twice_is_refused():
    with pytest.raises(ValueError, match="twice"):
        study.choose(study_of({4, 8}) + [setting(4, True)], 3.0)


def test_the_constant_is_the_reports_choice():
    text = (ROOT / "reports" / "closed_form.md").read_text()
    found = re.search(r"The study chooses (\d+) segments?\.", text)
    assert found, "reports/closed_form.md states no choice"
    assert int(found[1]) == closed_form.SEGMENTS
    assert "The code's constant agrees" in text


# STAND-INS

def test_stand_in_scales_ido_and_vdo_by_the_law():
    # 1.8 V stand-in NMOS from Table I's NMOS (IDO 1.98 mA, VDO 1.167 V, VTH 0.67 V at 2.5 V):
    # drive (1.8 - 0.45)/(2.5 - 0.67) = 0.737705, to alpha 1.3 gives 0.673 and to 0.65 gives 0.8204
    sweep = study.read_sweep(ROOT)
    found = {case.name: case for case in study.cases(ROOT, sweep)}
    case = found["standin-1v8-130ff"]
    assert case.inverter.vdd_v == 1.8
    assert case.inverter.nmos.ido_a == pytest.approx(1.98e-3 * 0.737705 ** 1.3, rel=1e-5)
    assert case.inverter.nmos.vdo_v == pytest.approx(1.167 * 0.737705 ** 0.65, rel=1e-5)
    assert case.inverter.nmos.ido_a == pytest.approx(1.3325e-3, rel=1e-3)


# SWEEP

def test_sweep_reads_the_specification(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "accuracy.toml").write_text(SPEC)
    sweep = study.read_sweep(tmp_path)
    assert len(sweep.taus_s) == 12 and sweep.taus_s[0] == pytest.approx(0.1e-9)
    assert sweep.taus_s[-1] == pytest.approx(5e-9)


@pytest.mark.parametrize("text, message", [
    ("", "no \\[closed_form_numerical\\]"),
    (SPEC.replace("vdd = 2.5\n", ""), "lacks vdd"),
    (SPEC.replace("tau_points = 12", "tau_points = 1.5"), "not a count"),
])
def test_sweep_refuses_a_missing_or_garbled_section(tmp_path, text, message):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "accuracy.toml").write_text(text)
    with pytest.raises(InputError, match=message):
        study.read_sweep(tmp_path)


def test_each_stand_in_and_study_set_runs_at_three_loads():
    sweep = study.read_sweep(ROOT)
    loads = {}
    for case in study.cases(ROOT, sweep):
        loads.setdefault(case.group, []).append(case.inverter.load_f * 1e15)
    assert loads.pop("table-i") == [130.0]
    assert loads.pop("sky130-like") == [0.5]
    for group in ("standin-1v8", "standin-3v3"):
        assert loads.pop(group) == pytest.approx([1.3, 13.0, 130.0], rel=1e-12, abs=0)
    flavours = {(row.flavour, row.corner) for row in study_set.study_rows(ROOT)}
    assert set(loads) == {f"{flavour}-{corner}" for flavour, corner in flavours}
    assert all(len(found) == 3 and found == sorted(found) for found in loads.values())
    assert [title for _, title in study.groups(study.cases(ROOT, sweep))][:4] == [
        "Table I", "1.8 V stand-in", "3.3 V stand-in", "sky130-like inverter"]


def test_a_study_set_case_is_the_inverter_at_its_study_load():
    sweep = study.read_sweep(ROOT)
    found = {case.name: case for case in study.cases(ROOT, sweep)}
    load = trajectory.study_loads(ROOT, "svt")[0]
    case = found[f"svt-nominal-bench-{load * 1e15:.4g}ff"]
    assert case.inverter == study_set.inverter_of(study_set.study_rows(ROOT), "svt", "nominal-bench", load)
    assert case.title.startswith("svt study set at nominal-bench")
