import math
from pathlib import Path

import pytest

from ufcellpower.shortcircuit import report

ROOT = Path(__file__).resolve().parents[2]
SWEEP = report.read_sweep(ROOT)

# LISTED MISSES
# Each is a point whose closed form misses the solver, listed in signoff/pending under its key with the
# error measured by ufcellpower closed-form-report. A point that starts to pass fails its strict mark.
MISSES = {
    "ufcellpower:closed-form:table-i/rise/0.5919ns":
        "closed form +41.73% against the solver (bound 3%), 56.01 fJ against 39.52 fJ at tau 0.5919 ns, rising input",
    "ufcellpower:closed-form:table-i/rise/0.8447ns":
        "closed form +27.56% against the solver (bound 3%), 115.5 fJ against 90.56 fJ at tau 0.8447 ns, rising input",
    "ufcellpower:closed-form:table-i/rise/1.205ns":
        "closed form +19.85% against the solver (bound 3%), 210.1 fJ against 175.3 fJ at tau 1.205 ns, rising input",
    "ufcellpower:closed-form:table-i/rise/1.72ns":
        "closed form +14.75% against the solver (bound 3%), 354.1 fJ against 308.6 fJ at tau 1.72 ns, rising input",
    "ufcellpower:closed-form:table-i/rise/2.455ns":
        "closed form +10.72% against the solver (bound 3%), 566 fJ against 511.3 fJ at tau 2.455 ns, rising input",
    "ufcellpower:closed-form:table-i/rise/3.504ns":
        "closed form +7.29% against the solver (bound 3%), 871.9 fJ against 812.7 fJ at tau 3.504 ns, rising input",
    "ufcellpower:closed-form:table-i/rise/5ns":
        "closed form +6.47% against the solver (bound 3%), 1336 fJ against 1255 fJ at tau 5 ns, rising input",
    "ufcellpower:closed-form:table-i/fall/0.2037ns":
        "closed form 2.488 fJ where the solver gives exactly 0 at tau 0.2037 ns, falling input",
    "ufcellpower:closed-form:table-i/fall/0.4148ns":
        "closed form +56.60% against the solver (bound 3%), 40.9 fJ against 26.12 fJ at tau 0.4148 ns, falling input",
    "ufcellpower:closed-form:table-i/fall/0.5919ns":
        "closed form +37.05% against the solver (bound 3%), 86.27 fJ against 62.95 fJ at tau 0.5919 ns, falling input",
    "ufcellpower:closed-form:table-i/fall/0.8447ns":
        "closed form +27.31% against the solver (bound 3%), 158.3 fJ against 124.3 fJ at tau 0.8447 ns, falling input",
    "ufcellpower:closed-form:table-i/fall/1.205ns":
        "closed form +21.38% against the solver (bound 3%), 267.5 fJ against 220.4 fJ at tau 1.205 ns, falling input",
    "ufcellpower:closed-form:table-i/fall/1.72ns":
        "closed form +17.18% against the solver (bound 3%), 428.2 fJ against 365.4 fJ at tau 1.72 ns, falling input",
    "ufcellpower:closed-form:table-i/fall/2.455ns":
        "closed form +13.27% against the solver (bound 3%), 656.6 fJ against 579.7 fJ at tau 2.455 ns, falling input",
    "ufcellpower:closed-form:table-i/fall/3.504ns":
        "closed form +13.07% against the solver (bound 3%), 1009 fJ against 892.3 fJ at tau 3.504 ns, falling input",
    "ufcellpower:closed-form:table-i/fall/5ns":
        "closed form +13.35% against the solver (bound 3%), 1524 fJ against 1344 fJ at tau 5 ns, falling input",
}


def cases():
    for edge in report.EDGES:
        for index, tau in enumerate(SWEEP.taus_s):
            key = report.miss_key(edge, tau)
            marks = ([pytest.mark.xfail(strict=True, raises=AssertionError, reason=f"{key}, {MISSES[key]}")]
                     if key in MISSES else [])
            yield pytest.param(edge, index, marks=marks, id=f"{edge}-{tau * 1e9:.4g}ns")


@pytest.fixture(scope="module")
def points():
    return report.compare(ROOT, SWEEP)


def test_every_listed_miss_is_a_point_of_the_sweep():
    keys = {report.miss_key(edge, tau) for edge in report.EDGES for tau in SWEEP.taus_s}
    assert set(MISSES) <= keys


def test_each_edge_has_judged_points(points):
    # Without judged points the proof of an edge would pass on nothing
    for edge in report.EDGES:
        kinds = [point.kind for point in points.values() if point.edge == edge]
        assert report.JUDGED in kinds, f"{edge}: {kinds}"


@pytest.mark.parametrize("edge, index", list(cases()))
def test_closed_form_against_the_solver(points, edge, index):
    point = points[edge, index]
    said = report.describe(point)
    if point.kind == report.ZERO:
        assert point.closed.energy_j == 0, said
    elif point.kind == report.JUDGED:
        assert abs(point.error) * 100 <= SWEEP.worst_pct, said
    else:
        # Reported only: the closed form still gives a finite energy that is not negative
        assert point.kind == report.REPORTED, said
        assert math.isfinite(point.closed.energy_j) and point.closed.energy_j >= 0, said


def test_every_listed_miss_stands_on_the_pending_list():
    from ufcellpower.qa.coverage import read_pending
    rows = {key: reason for key, reason, _ in read_pending(ROOT / "signoff" / "pending")}
    for key, reason in MISSES.items():
        assert key in rows, key
        assert reason.split(",")[0] in rows[key], f"{key}: {rows[key]}"
