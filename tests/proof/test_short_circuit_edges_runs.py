from pathlib import Path

import pytest

from ufcellpower.qa import short_circuit_edges as edges
from ufcellpower.qa.coverage import read_pending

ROOT = Path(__file__).resolve().parents[2]
POINTS = edges.read_points(ROOT / edges.CASES / edges.POINTS)

pytestmark = pytest.mark.ngspice

# LISTED MISSES
# Each is a cell whose written short_circuit_power lies past 10% of the hand deck's integral, listed in
# signoff/pending under its key with the figures measured by make short-circuit-edges. A point that
# starts to pass fails its strict mark.
MISSES = {}


def name(point):
    return f"{point.library}/{point.cell}/{point.when or '-'}/{point.load_f * 1e15:.6g}fF"


def cases():
    for point in POINTS:
        marks = ([pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISSES[point.cell])]
                 if point.cell in MISSES else [])
        yield pytest.param(point, marks=marks, id=name(point))


@pytest.mark.parametrize("point", list(cases()))
def test_written_short_circuit_edges_match_a_hand_deck(point, run_folder):
    verdict = edges.check_point(ROOT, point, ROOT / "liberty", run_folder)
    lines = "\n".join(edges.describe(verdict))
    assert verdict.point == point, lines
    assert verdict.passed, lines


def test_every_listed_miss_stands_on_the_pending_list():
    keys = {key for key, _, _ in read_pending(ROOT / "signoff" / "pending")}
    assert set(MISSES.values()) <= keys
    assert set(MISSES) <= {point.cell for point in POINTS}
