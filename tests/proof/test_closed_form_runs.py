import math
from pathlib import Path

import pytest

from ufcellpower.shortcircuit import closed_form, report, study

ROOT = Path(__file__).resolve().parents[2]
SWEEP = study.read_sweep(ROOT)
CASES = study.cases(ROOT, SWEEP)

# LISTED MISSES
# Each is a point whose closed form misses the solver, listed in signoff/pending under its key with the
# error measured by ufcellpower closed-form-report. A point that starts to pass fails its strict mark.
MISSES = {}


def keys():
    return [study.miss_key(case.name, edge, tau) for case in CASES for edge in study.EDGES for tau in SWEEP.taus_s]


def cases():
    for key in keys():
        marks = ([pytest.mark.xfail(strict=True, raises=AssertionError, reason=f"{key}, {MISSES[key]}")]
                 if key in MISSES else [])
        yield pytest.param(key, marks=marks, id=key.split(":")[-1])


@pytest.fixture(scope="module")
def points():
    references = study.references(CASES, SWEEP)
    return {judgement.key: judgement for judgement in study.judge(CASES, references, closed_form.energy)}


def test_every_listed_miss_is_a_point_of_the_study():
    assert set(MISSES) <= set(keys())


def test_each_case_and_edge_is_judged(points):
    # Without judged points or zeros the proof of an edge would pass on nothing. Where the solver gives no
    # short-circuit energy at any tau, as on some study sets at flight-cold, the zeros alone judge the edge.
    for case in CASES:
        for edge in study.EDGES:
            kinds = [point.reference.kind for point in points.values()
                     if (point.reference.case, point.reference.edge) == (case.name, edge)]
            assert study.JUDGED in kinds or set(kinds) == {study.ZERO}, f"{case.name} {edge}: {kinds}"


@pytest.mark.parametrize("key", list(cases()))
def test_closed_form_against_the_solver(points, key):
    point = points[key]
    said = report.describe(point)
    if point.reference.kind == study.ZERO:
        assert point.closed.energy_j == 0, said
    elif point.reference.kind == study.JUDGED:
        assert abs(point.error) * 100 <= SWEEP.worst_pct, said
    else:
        # Reported only: the closed form still gives a finite energy that is not negative
        assert point.reference.kind == study.REPORTED, said
        assert math.isfinite(point.closed.energy_j) and point.closed.energy_j >= 0, said


def test_every_listed_miss_stands_on_the_pending_list():
    from ufcellpower.qa.coverage import read_pending
    rows = {key: reason for key, reason, _ in read_pending(ROOT / "signoff" / "pending")}
    for key, reason in MISSES.items():
        assert key in rows, key
        assert reason.split(",")[0] in rows[key], f"{key}: {rows[key]}"
