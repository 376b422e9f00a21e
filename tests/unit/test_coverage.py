import shutil
from pathlib import Path

import pytest

from ufcellpower.qa import coverage
from ufcellpower.errors import InputError

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = ROOT / "tests" / "cases" / "qa" / "ufc_inv_svt_1.lib"
OWN = Path("liberty") / "nominal-bench" / "own1v8"


@pytest.fixture
def project(tmp_path):
    for name in ("inputs", "cells", "liberty", "signoff", "reports"):
        if (ROOT / name).exists():
            shutil.copytree(ROOT / name, tmp_path / name)
    (tmp_path / OWN).mkdir(parents=True, exist_ok=True)
    return tmp_path


def without_lines(path, start):
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith(start)))


def test_the_repository_is_consistent():
    assert coverage.check(ROOT) == []


def test_a_written_cell_that_is_also_pending(project):
    shutil.copy(LIBRARY, project / OWN / "ufc_inv_svt_4.lib")
    assert coverage.check(project) == [
        "own1v8/nominal-bench/ufc_inv_svt_4 is both written and pending"]


def test_a_cell_that_is_neither_written_nor_pending(project):
    without_lines(project / "signoff" / "pending", "ufcellpower:cell:own1v8/ufc_inv_svt_4 ")
    without_lines(project / "signoff" / "pending", "own1v8:liberty:ufc_inv_svt_4/nominal-bench/present ")
    assert coverage.check(project) == [
        "own1v8/nominal-bench/ufc_inv_svt_4 is neither written nor pending"]


def test_a_written_cell_off_the_pending_list_is_consistent(project):
    shutil.copy(LIBRARY, project / OWN / "ufc_inv_svt_4.lib")
    without_lines(project / "signoff" / "pending", "ufcellpower:cell:own1v8/ufc_inv_svt_4 ")
    without_lines(project / "signoff" / "pending", "own1v8:liberty:ufc_inv_svt_4/nominal-bench/present ")
    assert coverage.check(project) == []


def test_a_miss_without_its_pending_row(project):
    (project / OWN / "ufc_inv_svt_1.lib").unlink()
    with open(project / "reports" / "misses.csv", "a") as handle:
        handle.write('own1v8,nominal-bench,ufc_inv_svt_1,refinement,5.00%,"planted"\n')
    problems = coverage.check(project)
    assert any("has no ufcellpower:miss row" in problem for problem in problems)
    assert any("neither written nor pending" in problem for problem in problems)


def test_a_pending_miss_without_its_row(project):
    (project / OWN / "ufc_inv_svt_1.lib").unlink()
    with open(project / "signoff" / "pending", "a") as handle:
        handle.write("ufcellpower:miss:own1v8/nominal-bench/ufc_inv_svt_1   miss, left out: planted for the test\n")
    problems = coverage.check(project)
    assert any("has no row in reports/misses.csv" in problem for problem in problems)
    assert not any("neither written nor pending" in problem for problem in problems)


def test_a_stray_library_file(project):
    shutil.copy(LIBRARY, project / OWN / "ufc_inv_nokit_1.lib")
    assert any("ufc_inv_nokit_1.lib is not a cell" in p for p in coverage.check(project))


def test_a_garbled_pending_row(project):
    with open(project / "signoff" / "pending", "a") as handle:
        handle.write("ufcellpower:part:thing too-short\n")
    with pytest.raises(InputError, match="three words"):
        coverage.check(project)


def test_misses_without_their_columns(project):
    (project / "reports" / "misses.csv").write_text("library,corner,cell\n")
    with pytest.raises(InputError, match="missing column"):
        coverage.check(project)
