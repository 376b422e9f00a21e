import shutil
from pathlib import Path

import pytest

from ufcellpower import coverage
from ufcellpower.errors import InputError

ROOT = Path(__file__).resolve().parents[2]


@pytest.fixture
def project(tmp_path):
    for name in ("inputs", "cells", "liberty", "signoff", "reports"):
        shutil.copytree(ROOT / name, tmp_path / name)
    return tmp_path


def test_the_repository_is_consistent():
    assert coverage.check(ROOT) == []


def test_a_written_cell_that_is_also_pending(project):
    with open(project / "signoff" / "pending", "a") as handle:
        handle.write("ufcellpower:cell:own1v8/ufc_inv_svt_1   listed by mistake here\n")
    assert coverage.check(project) == [
        "own1v8/nominal-bench/ufc_inv_svt_1 is both written and pending"]


def test_a_cell_that_is_neither_written_nor_pending(project):
    (project / "liberty" / "nominal-bench" / "own1v8" / "ufc_inv_svt_1.lib").unlink()
    assert coverage.check(project) == [
        "own1v8/nominal-bench/ufc_inv_svt_1 is neither written nor pending"]


def test_a_miss_without_its_pending_row(project):
    pending = project / "signoff" / "pending"
    text = "".join(line for line in pending.read_text().splitlines(True)
                   if not line.startswith("ufcellpower:miss:"))
    pending.write_text(text)
    problems = coverage.check(project)
    assert any("has no ufcellpower:miss row" in problem for problem in problems)
    assert any("neither written nor pending" in problem for problem in problems)


def test_a_pending_miss_without_its_row(project):
    (project / "reports" / "misses.csv").write_text("library,corner,cell,figure,error,reason\n")
    assert any("has no row in reports/misses.csv" in p for p in coverage.check(project))


def test_a_stray_library_file(project):
    folder = project / "liberty" / "nominal-bench" / "own1v8"
    shutil.copy(folder / "ufc_inv_svt_1.lib", folder / "ufc_inv_nokit_1.lib")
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
