import shutil
from pathlib import Path

import pytest

from ufcellpower import cli
from ufcellpower.errors import InputError
from ufcellpower.qa import kit_comparison as comparison
from ufcellpower.liberty.reader import read_written

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "qa" / "kit"
KIT = CASES / "kit.lib"
OURS = CASES / "liberty" / "nominal-bench" / "hd-plain"
VDD = 1.8
MISSES_HEADER = "library,corner,cell,figure,error,reason\n"


def compare(cell):
    return comparison.compare_cell(comparison.read_kit(KIT), read_written(OURS / f"{cell}.lib", cell), cell, VDD)


def at(found, related, slew_s, load_f):
    (point,) = [point for point in found.points if point.related == related
                and point.slew_s == pytest.approx(slew_s, rel=1e-9, abs=0)
                and point.load_f == pytest.approx(load_f, rel=1e-9, abs=0)]
    return point


# MEDIANS

def test_known_median():
    found = compare("case_known")
    assert len(found.points) == 4
    assert found.related_pins == ["A"]
    assert [point.error for point in found.points] == pytest.approx([0.1, -0.2, 0.3, -0.5])
    assert found.mean_pct == pytest.approx(25.0)


def test_errors_of_both_signs_in_both_orders_give_one_median():
    known = compare("case_known")
    mirror = compare("case_mirror")
    assert [point.error for point in mirror.points if point.related == "A"] == pytest.approx([-0.1, 0.2, -0.3, 0.5])
    assert [point.error for point in mirror.points if point.related == "B"] == pytest.approx([0.05, -0.6, 0.4, -0.15])
    assert mirror.related_pins == ["A", "B"]
    assert known.mean_pct == pytest.approx(25.0)
    assert mirror.mean_pct == pytest.approx(25.0)


def test_units_of_each_file():
    point = at(compare("case_known"), "A", 10e-12, 10e-15)
    assert point.kit_rise == pytest.approx(25e-15, rel=1e-9, abs=0)
    assert point.kit_fall == pytest.approx(-5e-15, rel=1e-9, abs=0)
    assert point.states[0].rise == pytest.approx(12e-15, rel=1e-9, abs=0)
    assert point.states[0].fall == pytest.approx(4e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("cell, status", [("case_inside", "pass"), ("case_past", "miss")])
def test_a_cell_just_inside_and_just_past_the_bound(cell, status):
    found = compare(cell)
    assert found.mean_pct == pytest.approx(39.9 if cell == "case_inside" else 40.1)
    verdict = comparison.Verdict(cell, 40.0, False, found)
    assert verdict.status == status
    assert verdict.failed == (status == "miss")


# SIDE STATES

@pytest.mark.parametrize("order", [1, -1])
def test_smallest_and_largest_state_pickers_in_both_orders(order):
    states = [comparison.State("!B", 6e-15, 8e-15), comparison.State("B", 3e-15, 5e-15)][::order]
    assert comparison.smallest_state(states).when == "B"
    assert comparison.largest_state(states).when == "!B"


def test_state_figures_where_the_order_of_states_changes():
    found = compare("case_states")
    first, second = found.points[:2]
    assert comparison.smallest_state(first.states).when == "B"
    assert comparison.smallest_state(second.states).when == "!B"
    assert [point.error for point in found.points] == pytest.approx([0.1] * 4)
    assert [point.smallest_error for point in found.points] == pytest.approx([-0.2, -0.3, -0.1, -0.05])
    assert [point.largest_error for point in found.points] == pytest.approx([0.4, 0.5, 0.3, 0.25])
    assert (found.mean_pct, found.smallest_pct, found.largest_pct) == pytest.approx((10.0, 15.0, 35.0))


# EDGES

def test_half_load_energy_moved_by_hand():
    found = compare("case_known")
    point = at(found, "A", 10e-12, 10e-15)
    # 10 fF x 1.8 V x 1.8 V / 2 = 16.2 fJ; ours 12 and 4 fJ, the kit's 25 and -5 fJ
    assert point.half_load_energy == pytest.approx(16.2e-15, rel=1e-9, abs=0)
    assert point.edge_errors == pytest.approx((12 / 25 - 1, 4 / -5 - 1))
    assert point.moved_errors == pytest.approx(((12 + 16.2) / 25 - 1, (4 - 16.2) / -5 - 1))
    assert point.moved_errors == pytest.approx((0.128, 1.44))
    assert found.edge_pct == pytest.approx((20.0 + 140.0 / 3) / 2)
    assert found.moved_pct == pytest.approx(43.5)


# REFUSALS

@pytest.mark.parametrize("cell, message", [
    ("case_missing", "cell case_missing is not in the kit's Liberty"),
    ("case_when", 'has when "B"'),
    ("case_twice", "two internal_power groups"),
    ("case_zero", "rise plus fall is exactly zero"),
])
def test_kit_cells_that_are_refused(cell, message):
    with pytest.raises(InputError, match=message) as raised:
        compare(cell)
    assert raised.value.path == str(KIT)
    assert cell in raised.value.message


def test_a_kit_point_outside_our_grid():
    with pytest.raises(InputError, match="outside our index_1 of rise_power of Y/A/- range 10 to 100") as raised:
        compare("case_outside")
    assert raised.value.path == str(OURS / "case_outside.lib")


def test_a_garbled_library():
    with pytest.raises(InputError, match="cannot parse the library") as raised:
        compare("case_garbled")
    assert raised.value.line == 56


def test_a_missing_kit_file(tmp_path):
    with pytest.raises(InputError, match="cannot read the kit's Liberty"):
        comparison.read_kit(tmp_path / "nokit.lib")


def test_a_kit_header_without_its_conditions(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text("".join(line for line in KIT.read_text().splitlines(True) if "nom_temperature" not in line))
    with pytest.raises(InputError, match="no numeric nom_temperature"):
        comparison.read_kit(path)


# LIBRARY RUNS

@pytest.fixture
def project(tmp_path):
    (tmp_path / "inputs").mkdir()
    shutil.copy(CASES / "cells.toml", tmp_path / "inputs" / "cells.toml")
    shutil.copy(ROOT / "inputs" / "corners.toml", tmp_path / "inputs" / "corners.toml")
    shutil.copytree(ROOT / "spec", tmp_path / "spec")
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "misses.csv").write_text(MISSES_HEADER)
    return tmp_path


def written(project, *cells):
    folder = project / "liberty" / "nominal-bench" / "hd-plain"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        shutil.copy(OURS / f"{cell}.lib", folder / f"{cell}.lib")
    return project / "liberty"


def listed(project, cell, figure=comparison.FIGURE):
    with open(project / "reports" / "misses.csv", "a") as handle:
        handle.write(f'hd-plain,nominal-bench,{cell},{figure},40.1%,"hand-made case"\n')


def run(project, names=(), corner="nominal-bench"):
    return comparison.compare_library(project, "hd-plain", corner, project / "liberty", names, KIT)


def statuses(found):
    return {verdict.cell: verdict.status for verdict in found.verdicts}


def test_every_cell_with_a_file_is_judged(project):
    written(project, "case_known", "case_inside", "case_states")
    found = run(project)
    assert statuses(found) == {"case_known": "pass", "case_inside": "pass", "case_states": "pass"}
    assert not found.failed


def test_a_miss_that_is_not_listed_fails(project):
    written(project, "case_known", "case_past")
    found = run(project)
    assert [verdict.cell for verdict in found.failed] == ["case_past"]
    assert "does not list it" in found.failed[0].describe()


def test_a_listed_miss_that_still_misses_does_not_fail(project):
    written(project, "case_known", "case_past")
    listed(project, "case_past")
    found = run(project)
    assert statuses(found)["case_past"] == "listed miss"
    assert not found.failed


def test_a_listed_miss_that_passes_fails(project):
    written(project, "case_inside")
    listed(project, "case_inside")
    found = run(project)
    assert [verdict.status for verdict in found.failed] == ["listing must go"]
    assert "its listing must go" in found.failed[0].describe()


def test_a_listing_of_another_figure_does_not_excuse_a_miss(project):
    written(project, "case_past")
    listed(project, "case_past", figure="refinement")
    assert statuses(run(project)) == {"case_past": "miss"}


def test_a_named_cell_without_a_file_fails(project):
    written(project, "case_known")
    found = run(project, ["case_known", "case_mirror"])
    assert statuses(found) == {"case_known": "pass", "case_mirror": "refused"}
    assert "missing library" in found.failed[0].problem


def test_a_garbled_library_fails_the_run(project):
    written(project, "case_known", "case_garbled")
    found = run(project)
    assert [verdict.cell for verdict in found.failed] == ["case_garbled"]
    assert "cannot parse the library" in found.failed[0].problem


def test_a_missing_kit_cell_fails_the_run(project):
    written(project, "case_missing")
    assert "is not in the kit's Liberty" in run(project).failed[0].problem


def test_a_root_without_files_fails(project):
    written(project)
    with pytest.raises(InputError, match="no per-cell library of hd-plain at nominal-bench"):
        run(project)


def test_a_cell_of_another_library_is_unknown(project):
    written(project, "case_known")
    with pytest.raises(InputError, match="no cell case_own in library hd-plain"):
        run(project, ["case_own"])


def test_a_library_on_own_netlists_is_refused(project):
    with pytest.raises(InputError, match="judges plain kit netlists"):
        comparison.compare_library(project, "own1v8", "nominal-bench", project / "liberty", (), KIT)


def test_a_kit_at_other_conditions_does_not_apply(project):
    written(project, "case_known")
    with pytest.raises(InputError, match="at 25 C and 1.8 V and corner flight-cold is at -55 C and 1.6 V"):
        run(project, corner="flight-cold")


# COMMAND AND REPORT

def test_command_exit_status_and_report(project, monkeypatch, capsys):
    written(project, "case_known", "case_past", "case_states")
    listed(project, "case_past")
    monkeypatch.chdir(project)
    monkeypatch.setattr(comparison, "kit_liberty_path", lambda cells, corner: KIT)
    arguments = ["qa", "kit", "--liberty", "liberty", "--library", "hd-plain", "--corner", "nominal-bench",
                 "--report", "reports/kit_comparison.md"]
    assert cli.main(arguments) == 0
    out = capsys.readouterr().out
    assert "case_known: median 25.0% against 40%, pass" in out
    assert "case_past: median 40.1% against 40%, listed miss" in out
    text = (project / "reports" / "kit_comparison.md").read_text()
    assert f"Run `ufcellpower {' '.join(arguments)}` outside a git checkout" in text
    assert "| case_states | A | 4 | 10.0% | pass | 15.0% | 35.0% |" in text
    assert "case_past is a listed miss of this figure" in text

    listed(project, "case_known")
    assert cli.main(arguments[:-2]) == 1
    assert "ufcellpower qa kit: case_known: median 25.0% against 40%, pass while" in capsys.readouterr().err


def test_command_names_a_refused_run(project, monkeypatch, capsys):
    written(project, "case_known")
    monkeypatch.chdir(project)
    arguments = ["qa", "kit", "--liberty", "liberty", "--library", "hd-plain", "--corner", "flight-cold"]
    assert cli.main(arguments) == 1
    assert capsys.readouterr().err.startswith("ufcellpower qa kit: ")
