import pytest

from ufcellpower.qa import kit_comparison as comparison

from conftest import COMMITTED, SAMPLE, per_cell_libraries

LIBRARY = "hd-plain"


def judged_runs():
    """One run per corner of the committed hd-plain libraries, and one per corner of the sample's hd-plain
    libraries under build/liberty whose cell and corner has no committed file."""
    committed = [(corner, cell) for corner, library, cell in per_cell_libraries(COMMITTED) if library == LIBRARY]
    sample = [(corner, cell) for corner, library, cell in per_cell_libraries(SAMPLE)
              if library == LIBRARY and (corner, cell) not in committed]
    runs = []
    for root, name, found in ((COMMITTED, "liberty", committed), (SAMPLE, "build/liberty", sample)):
        for corner in sorted({corner for corner, _ in found}):
            cells = [cell for where, cell in found if where == corner]
            runs.append(pytest.param(root, corner, cells, id=f"{name}/{corner}/{LIBRARY}"))
    return runs


RUNS = judged_runs()


def test_committed_libraries_are_judged():
    assert any(run.values[0] == COMMITTED for run in RUNS), f"no committed {LIBRARY} per-cell library under liberty/"


@pytest.mark.parametrize("liberty_root, corner, cells", RUNS)
def test_internal_power_against_the_kit(liberty_root, corner, cells, root):
    found = comparison.compare_library(root, LIBRARY, corner, liberty_root, cells)
    for verdict in found.verdicts:
        print(verdict.describe())
    assert [verdict.cell for verdict in found.verdicts] == cells
    failed = [verdict.describe() for verdict in found.failed]
    assert not failed, "\n".join(failed)
