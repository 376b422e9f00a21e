import csv

import pytest

from ufcellpower import qa
from ufcellpower.inputs import load_cells, load_corners

from conftest import ROOT, committed_cells, listed_misses

CELLS = committed_cells()
MISSES = listed_misses()


def record(run_folder, comparisons):
    with open(run_folder / "comparisons.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "group", "figure", "slew_s", "load_f", "table", "direct", "limit", "passed"])
        for c in comparisons:
            writer.writerow([c.cell, c.group, c.figure, c.slew_s, c.load_f, c.table, c.direct, c.limit, c.passed])


def summary(failed):
    return "\n".join(
        f"{c.group} {c.figure} at slew {c.slew_s:.4g} s, load {c.load_f:.4g} F: table {c.table:.5g}, "
        f"direct {c.direct:.5g}, allowed {c.limit:.3g}" for c in failed)


def test_committed_library_is_not_empty():
    assert CELLS, "no per-cell library under liberty/"


@pytest.mark.parametrize("corner, library, cell", CELLS)
def test_unseen_points(corner, library, cell, root, run_folder):
    comparisons = qa.unseen_points(root, cell, library, corner, root / "liberty", run_folder)
    record(run_folder, comparisons)
    failed = [c for c in comparisons if not c.passed]
    assert not failed, summary(failed)


# A listed miss is measured again on the sample that CI has just rebuilt under build/liberty. Strict
# xfail turns a miss that starts to pass into a failure, so its row is then removed.
@pytest.mark.parametrize("corner, library, cell, listed", MISSES)
def test_listed_miss_still_misses(corner, library, cell, listed, root, run_folder):
    comparisons = qa.unseen_points(root, cell, library, corner, root / "build" / "liberty", run_folder)
    record(run_folder, comparisons)
    failed = [c for c in comparisons if not c.passed]
    if failed:
        qa.check_listed_error(qa.worst(failed), listed)
    assert not failed, summary(failed)


@pytest.mark.parametrize("corner, library, cell", CELLS)
def test_leakage_against_lower_gmin(corner, library, cell, root, run_folder):
    comparisons = qa.leakage_second_run(root, cell, library, corner, root / "liberty", run_folder)
    record(run_folder, comparisons)
    failed = [c for c in comparisons if not c.passed]
    assert not failed, summary(failed)


@pytest.mark.parametrize("corner, library, cell", CELLS)
def test_internal_energy_at_largest_load_by_hand(corner, library, cell, root):
    cells = load_cells(root / "inputs" / "cells.toml", root)
    supply = cells.libraries[library].supply
    vdd = load_corners(root / "inputs" / "corners.toml", cells).corner(corner).supply[supply]
    written = qa.read_written(root / "liberty" / corner / library / f"{cell}.lib", cell)
    comparisons = qa.energy_by_hand(written, vdd)
    failed = [c for c in comparisons if not c.passed]
    assert not failed, summary(failed)
