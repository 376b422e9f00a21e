import csv

from ufcellpower.inputs import load_cells, load_corners
from ufcellpower.liberty.reader import read_written
from ufcellpower.qa import proofs as qa

from conftest import JUDGED, judged_cells


def pytest_generate_tests(metafunc):
    if "cell" in metafunc.fixturenames:
        metafunc.parametrize("liberty_root, corner, library, cell", judged_cells(metafunc.config.getoption("judged")))


def record(run_folder, comparisons):
    with open(run_folder / "comparisons.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "group", "origin", "figure", "slew_s", "load_f", "table", "direct", "limit", "passed"])
        for comparison in comparisons:
            writer.writerow([comparison.cell, comparison.group, comparison.origin, comparison.figure, comparison.slew_s,
                             comparison.load_f, comparison.table, comparison.direct, comparison.limit, comparison.passed])


def summary(failed):
    return "\n".join(
        f"{comparison.group} {comparison.origin} {comparison.figure} at slew {comparison.slew_s:.4g} s, "
        f"load {comparison.load_f:.4g} F: table {comparison.table:.5g}, direct {comparison.direct:.5g}, "
        f"allowed {comparison.limit:.3g}" for comparison in failed)


def test_judged_set_is_not_empty(request):
    which = request.config.getoption("judged")
    assert judged_cells(which), f"no per-cell library under {JUDGED[which][1]}/"


def test_energy_points(liberty_root, corner, library, cell, root, run_folder):
    comparisons = qa.energy_points(root, cell, library, corner, liberty_root, run_folder)
    record(run_folder, comparisons)
    failed = [comparison for comparison in comparisons if not comparison.passed]
    assert not failed, summary(failed)


def test_edge_points(liberty_root, corner, library, cell, root, run_folder):
    comparisons = qa.edge_points(root, cell, library, corner, liberty_root, run_folder)
    record(run_folder, comparisons)
    failed = [comparison for comparison in comparisons if not comparison.passed]
    assert not failed, summary(failed)


def test_leakage_against_lower_gmin(liberty_root, corner, library, cell, root, run_folder):
    comparisons = qa.leakage_second_run(root, cell, library, corner, liberty_root, run_folder)
    record(run_folder, comparisons)
    failed = [comparison for comparison in comparisons if not comparison.passed]
    assert not failed, summary(failed)


def test_internal_energy_at_largest_load_by_hand(liberty_root, corner, library, cell, root):
    cells = load_cells(root / "inputs" / "cells.toml", root)
    supply = cells.libraries[library].supply
    vdd = load_corners(root / "inputs" / "corners.toml", cells).corner(corner).supply[supply]
    written = read_written(liberty_root / corner / library / f"{cell}.lib", cell)
    comparisons = qa.energy_by_hand(written, vdd)
    failed = [comparison for comparison in comparisons if not comparison.passed]
    assert not failed, summary(failed)
