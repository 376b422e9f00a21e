import re

import pytest

from ufcellpower.bench import arcs, rules
from ufcellpower.bench.settings import RAMP_SHARE
from ufcellpower.errors import MeasurementError

from runs import WRITTEN_LOG as LOG
from runs import WRITTEN_WITH
from runs import read_log as read
from runs import written_log_bench

SHARE = WRITTEN_WITH.step_per_ramp
FIRST = WRITTEN_WITH.step


def edge_for(step):
    """The transition whose output edge holds exactly 1 / SHARE steps of this size."""
    return step / SHARE * RAMP_SHARE


# RULE

def test_an_edge_just_over_the_share_holds():
    check = rules.step_held(FIRST, FIRST, edge_for(FIRST) * 1.001, SHARE, RAMP_SHARE, 0)
    assert check.held
    assert check.asked == pytest.approx(FIRST * 1.001)


def test_an_edge_just_under_the_share_falls_short():
    check = rules.step_held(FIRST, FIRST, edge_for(FIRST) * 0.999, SHARE, RAMP_SHARE, 0)
    assert not check.held
    assert "holds 7.99 steps" in check.reason and "asks 8" in check.reason


def test_a_rerun_that_holds_by_its_own_edge_passes():
    # The 8 ps run measured 14.8 ps and asked for 3.08 ps. The rerun at 2.05 ps measured 12.5 ps, whose
    # own edge asks for 2.6 ps, so the rerun holds though the first edge was slower.
    asked = SHARE * 14.8e-12 / RAMP_SHARE
    rerun = asked / rules.RERUN_DIVISOR
    check = rules.step_held(rerun, FIRST, 12.5e-12, SHARE, RAMP_SHARE, 1)
    assert check.held
    assert check.asked == pytest.approx(SHARE * 12.5e-12 / RAMP_SHARE)


def test_a_rerun_at_exactly_the_asked_step_would_ask_again():
    asked = SHARE * 14.8e-12 / RAMP_SHARE
    assert not rules.step_held(asked, FIRST, 12.5e-12, SHARE, RAMP_SHARE, 1).held


def test_a_second_rerun_still_short_fails():
    check = rules.step_held(2e-12, FIRST, edge_for(2e-12) * 0.9, SHARE, RAMP_SHARE, rules.STEP_RERUNS)
    assert not check.held
    assert "after 2 reruns" in check.reason


def test_a_step_above_the_ramp_rule_fails():
    assert not rules.step_held(FIRST * 1.01, FIRST, 1e-9, SHARE, RAMP_SHARE, 0).held


@pytest.mark.parametrize("step, reruns", [(FIRST * 0.5, 0), (FIRST, 1)], ids=["finer without rerun", "rerun not finer"])
def test_a_step_that_disagrees_with_its_reruns_fails(step, reruns):
    assert not rules.step_held(step, FIRST, 1e-9, SHARE, RAMP_SHARE, reruns).held


@pytest.mark.parametrize("arguments", [
    (float("nan"), FIRST, 1e-11, SHARE, RAMP_SHARE, 0),
    (FIRST, FIRST, None, SHARE, RAMP_SHARE, 0),
    (0.0, FIRST, 1e-11, SHARE, RAMP_SHARE, 0),
    (FIRST, FIRST, 1e-11, SHARE, RAMP_SHARE, 3),
    (FIRST, FIRST, 1e-11, SHARE, RAMP_SHARE, 0.5),
    (FIRST, FIRST, 1e-11, SHARE, RAMP_SHARE, -1),
], ids=["nan step", "no transition", "zero step", "three reruns", "half a rerun", "negative reruns"])
def test_garbled_values_are_refused(arguments):
    with pytest.raises(MeasurementError, match="step rule"):
        rules.step_held(*arguments)


# READER

@pytest.fixture
def bench_and_plan(tmp_path):
    return written_log_bench(tmp_path / "run")


def printed(text, name, value):
    """The log with the first printed value of name replaced."""
    line = re.compile(rf"^const\.{name} = \S+$", re.MULTILINE)
    assert len(line.findall(text)) == 2
    return line.sub(f"const.{name} = {value:.12e}", text, count=1)


def test_the_log_as_written_keeps_the_ramp_rule_step(bench_and_plan):
    results = read(*bench_and_plan, LOG.read_text())
    assert sorted((point["maxstep"], point["reruns"]) for _, _, _, point in results.values()) == [(FIRST, 0), (FIRST, 0)]
    rows = arcs.arc_rows(results)
    assert [row["step_s"] for row in rows] == [FIRST, FIRST]


def test_a_point_kept_after_a_rerun_that_holds_is_read(bench_and_plan):
    text = printed(printed(LOG.read_text(), "maxstep", 5e-12), "reruns", 1)
    results = read(*bench_and_plan, text)
    assert sorted(point["maxstep"] for _, _, _, point in results.values()) == [5e-12, FIRST]


def test_a_point_still_short_after_two_reruns_fails_its_cell(bench_and_plan):
    # A 30 ps transition is a 50 ps edge, which holds 6.3 steps of 7.9 ps where the share asks 8
    text = printed(printed(LOG.read_text(), "maxstep", 7.9e-12), "reruns", 2)
    assert "tran1.transition = 9.965672000000e-11" in text
    text = text.replace("tran1.transition = 9.965672000000e-11", "tran1.transition = 3.000000000000e-11", 1)
    with pytest.raises(MeasurementError, match="1 points fell short of the step rule.*after 2 reruns"):
        read(*bench_and_plan, text)


def test_a_point_without_its_step_fails(bench_and_plan):
    text = re.sub(r"^const\.maxstep = \S+\n", "", LOG.read_text(), count=1, flags=re.MULTILINE)
    with pytest.raises(MeasurementError, match="lacks maxstep"):
        read(*bench_and_plan, text)
