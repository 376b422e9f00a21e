from pathlib import Path

import pytest

from ufcellpower.qa import short_circuit_edges as edges

ROOT = Path(__file__).resolve().parents[2]
POINTS = edges.read_points(ROOT / edges.CASES / edges.POINTS)

pytestmark = pytest.mark.ngspice


@pytest.mark.parametrize("point", POINTS, ids=lambda point: f"{point.library}/{point.cell}")
def test_written_short_circuit_edges_match_a_hand_deck(point, run_folder):
    verdict = edges.check(ROOT, point.cell, point.library, point.corner, ROOT / "liberty", run_folder)
    lines = "\n".join(edges.describe(verdict))
    assert verdict.point == point, lines
    assert verdict.passed, lines

