from pathlib import Path

import pytest

SOURCES = Path(__file__).resolve().parents[2] / "src" / "ufcellpower"


def test_no_code_reads_a_wider_bound():
    # A miss leaves its cell out of the library. The locked file still carries a wider-bound entry
    # from the plan, and no code of ours may read it.
    readers = [str(path.relative_to(SOURCES)) for path in SOURCES.rglob("*.py") if "wider_bound" in path.read_text()]
    assert readers == []


def test_the_locked_bounds_are_the_ones_the_proofs_use():
    from ufcellpower.bounds import allowed, read_spec
    spec = read_spec(SOURCES.parents[1])
    assert allowed(100e-12, spec["unseen_points"]["time_pct"], spec["unseen_points"]["time_ps"] * 1e-12) == pytest.approx(5e-12)
    assert allowed(10e-15, spec["unseen_points"]["energy_pct"], spec["unseen_points"]["energy_fj"] * 1e-15) == pytest.approx(2e-15)
