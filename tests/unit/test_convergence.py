import copy
import json
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from ufcellpower import cli
from ufcellpower.bench import session
from ufcellpower.bench.arcs import Arc
from ufcellpower.bench.settings import Transient, number, read_transient
from ufcellpower.bounds import allowed
from ufcellpower.errors import InputError, MeasurementError
from ufcellpower.qa import convergence
from ufcellpower.qa.convergence import (CENTRE, CORNER_POINT, FIGURES, SMALL_LOAD, Bounds, CellStudy, Run,
                                        against_reference, choose, read_bounds, read_cell, read_cells,
                                        study_points, verdicts_of, within, worst)

ACCURACY = Path(__file__).resolve().parents[2] / "spec" / "accuracy.toml"
BOUNDS = Bounds(time_pct=1.25, time_s=0.5e-12, energy_pct=1.25, energy_j=0.5e-15)
POINT = (0, "1e-11", "5e-16")


def figures(delay=3.369577e-11, transition=1.766330e-11, energy=4.5e-15, short_circuit=1.2e-15):
    return dict(delay=delay, transition=transition, energy=energy, short_circuit=short_circuit)


def unit_of(figure):
    return 1e-15 if figure in convergence.ENERGY_FIGURES else 1e-12


def row(rows, figure):
    return next(row for row in rows if row["figure"] == figure)


# BOUNDS

def test_read_bounds_takes_a_share_of_the_unseen_point_bounds(tmp_path):
    path = tmp_path / "accuracy.toml"
    path.write_text(
        "[unseen_points]\ntime_pct = 8.0\ntime_ps = 4.0\nenergy_pct = 6.0\nenergy_fj = 3.0\n\n"
        "[convergence]\nshare_of_bound = 0.25\n")
    bounds = read_bounds(path)
    assert bounds.time_pct == pytest.approx(2.0)
    assert bounds.time_s == pytest.approx(1e-12)
    assert bounds.energy_pct == pytest.approx(1.5)
    assert bounds.energy_j == pytest.approx(0.75e-15)


def test_read_bounds_of_the_specification():
    data = tomllib.loads(ACCURACY.read_text())
    unseen, share = data["unseen_points"], data["convergence"]["share_of_bound"]
    bounds = read_bounds(ACCURACY)
    assert bounds.time_pct == pytest.approx(unseen["time_pct"] * share)
    assert bounds.time_s == pytest.approx(unseen["time_ps"] * 1e-12 * share)
    assert bounds.energy_pct == pytest.approx(unseen["energy_pct"] * share)
    assert bounds.energy_j == pytest.approx(unseen["energy_fj"] * 1e-15 * share)


def test_read_bounds_without_the_share(tmp_path):
    path = tmp_path / "accuracy.toml"
    path.write_text("[unseen_points]\ntime_pct = 8.0\ntime_ps = 4.0\nenergy_pct = 6.0\nenergy_fj = 3.0\n")
    with pytest.raises(InputError, match="cannot read the convergence bounds"):
        read_bounds(path)


@pytest.mark.parametrize("value, percent, absolute, limit", [
    (100e-12, 1.25, 0.5e-12, 1.25e-12),
    (10e-12, 1.25, 0.5e-12, 0.5e-12),
    (-100e-15, 1.25, 0.5e-15, 1.25e-15),
    (-10e-15, 1.25, 0.5e-15, 0.5e-15),
])
def test_allowed_takes_the_larger_part(value, percent, absolute, limit):
    assert allowed(value, percent, absolute) == pytest.approx(limit)


# STUDY POINTS

SLEWS = [10e-12, 40e-12, 160e-12, 640e-12]
LOADS = [1e-15, 4e-15, 16e-15, 64e-15]


def test_points_of_a_grid_whose_values_all_differ():
    points = [(kind, number(slew), number(load)) for kind, slew, load in study_points(SLEWS, LOADS)]
    corners = {("1e-11", "1e-15"), ("1e-11", "6.4e-14"), ("6.4e-10", "1e-15"), ("6.4e-10", "6.4e-14")}
    small = {(number(slew), number(load)) for slew in SLEWS for load in LOADS[:2]}
    centres = {("2.5e-11", "2.5e-15"), ("1e-10", "2.5e-15"), ("4e-10", "2.5e-15")}
    found = [(slew, load) for _, slew, load in points]
    assert len(found) == len(set(found)) == 13
    assert set(found) == corners | small | centres
    assert {(slew, load) for kind, slew, load in points if kind == CORNER_POINT} == corners
    assert {(slew, load) for kind, slew, load in points if kind == SMALL_LOAD} == small - corners
    assert {(slew, load) for kind, slew, load in points if kind == CENTRE} == centres


def test_points_of_a_grid_given_in_reverse():
    assert (sorted(study_points(list(reversed(SLEWS)), list(reversed(LOADS))))
            == sorted(study_points(SLEWS, LOADS)))


def test_points_of_a_grid_of_two_loads_name_each_point_once():
    points = study_points(SLEWS[:3], LOADS[:2])
    found = [(slew, load) for _, slew, load in points]
    assert len(found) == len(set(found)) == 3 * 2 + 2
    assert sum(1 for kind, _, _ in points if kind == CORNER_POINT) == 4


@pytest.mark.parametrize("slews, loads", [(SLEWS[:1], LOADS), (SLEWS, LOADS[:1])])
def test_a_grid_without_cells_fails(slews, loads):
    with pytest.raises(MeasurementError, match="has no cells"):
        study_points(slews, loads)


def test_groups_ask_no_point_twice():
    arcs = [SimpleNamespace(index=0), SimpleNamespace(index=1)]
    points = study_points(SLEWS, LOADS)
    asked = [(arc.index, number(slew), number(load))
             for arc, slews, loads in convergence.point_groups(arcs, points) for slew in slews for load in loads]
    assert len(asked) == len(set(asked)) == 2 * len(points)


# FIGURES OF A RUN

def test_a_run_gives_the_four_figures_with_its_step_and_reruns(monkeypatch):
    arc = Arc(0, "Y", "A", "", "negative_unate", "rise", "fall", {}, "A")
    point = dict(delay=20e-12, transition=15e-12, qsupply=2e-15, vstart=1.8, vend=0.0, tend=1e-9, qshort=0.5e-15,
                 maxstep=0.3e-12, reruns=1.0)
    asked = []

    def run_groups(bench, groups, max_capacitance, name):
        results = {}
        for group_arc, slews, loads in groups:
            for slew in slews:
                for load in loads:
                    asked.append((group_arc.index, number(slew), number(load)))
                    results[asked[-1]] = (group_arc, slew, load, dict(point))
        return results

    monkeypatch.setattr(session, "run_groups", run_groups)
    bench = SimpleNamespace(vdd=1.8, cell=SimpleNamespace(name="inv"))
    points = study_points(SLEWS, LOADS)
    found = convergence.measure(bench, [arc], points, 64e-15, {"A": 1e-9}, "candidate1")
    assert len(asked) == len(set(asked)) == len(found) == len(points)
    values = found[(0, number(SLEWS[0]), number(LOADS[0]))]
    assert values["short_circuit"] == pytest.approx(1.8 * 0.5e-15)
    assert values["energy"] == pytest.approx(1.8 * 2e-15 - 1e-9 * (1e-9 - 20e-12))
    assert (values["delay"], values["transition"], values["step"], values["reruns"]) == (20e-12, 15e-12, 0.3e-12, 1)


def test_a_run_without_a_point_fails(monkeypatch):
    arc = Arc(0, "Y", "A", "", "negative_unate", "rise", "fall", {}, "A")
    monkeypatch.setattr(session, "run_groups", lambda *args: {})
    bench = SimpleNamespace(vdd=1.8, cell=SimpleNamespace(name="inv"))
    with pytest.raises(MeasurementError, match="run candidate1 has no point of arc 0"):
        convergence.measure(bench, [arc], study_points(SLEWS, LOADS), 64e-15, {"A": 1e-9}, "candidate1")


# ERRORS AGAINST THE REFERENCE

# The relative part is taken of the reference value, so each candidate value here would land on the other
# side of the limit if it were taken of the candidate.
@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("coarse, inside", [(98.76, True), (101.26, False), (98.74, False), (101.24, True)])
def test_move_where_the_relative_part_applies(figure, coarse, inside):
    unit = unit_of(figure)
    rows = against_reference({POINT: figures(**{figure: coarse * unit})}, {POINT: figures(**{figure: 100 * unit})}, BOUNDS)
    found = row(rows, figure)
    assert found["limit"] == pytest.approx(1.25 * unit)
    assert found["error"] == pytest.approx((coarse - 100) * unit)
    assert found["inside"] is inside


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("coarse, inside", [(10.49, True), (9.51, True), (10.51, False), (9.49, False)])
def test_move_where_the_absolute_part_applies(figure, coarse, inside):
    unit = unit_of(figure)
    rows = against_reference({POINT: figures(**{figure: coarse * unit})}, {POINT: figures(**{figure: 10 * unit})}, BOUNDS)
    found = row(rows, figure)
    assert found["limit"] == pytest.approx(0.5 * unit)
    assert found["share"] == pytest.approx(abs(coarse - 10) / 0.5)
    assert found["inside"] is inside


def test_time_and_energy_use_their_own_bounds():
    bounds = Bounds(time_pct=1.0, time_s=2e-12, energy_pct=3.0, energy_j=4e-15)
    values = figures(delay=1e-9, energy=1e-15, short_circuit=1e-12)
    rows = against_reference({POINT: values}, {POINT: values}, bounds)
    assert row(rows, "delay")["limit"] == pytest.approx(1e-11)
    assert row(rows, "transition")["limit"] == pytest.approx(2e-12)
    assert row(rows, "energy")["limit"] == pytest.approx(4e-15)
    assert row(rows, "short_circuit")["limit"] == pytest.approx(3e-14)


def test_rows_cover_every_point_and_figure():
    other = (1, "1e-11", "5e-16")
    rows = against_reference({POINT: figures(), other: figures()}, {POINT: figures(), other: figures()}, BOUNDS)
    assert [(row["point"], row["figure"]) for row in rows] == [
        (point, figure) for point in sorted([POINT, other]) for figure in FIGURES]
    assert all(row["inside"] and row["error"] == 0 for row in rows)


def test_point_missing_from_the_reference():
    other = (1, "1e-11", "5e-16")
    with pytest.raises(MeasurementError, match=r"runs differ in points \[\(1, '1e-11', '5e-16'\)\]"):
        against_reference({POINT: figures(), other: figures()}, {POINT: figures()}, BOUNDS)


def test_point_only_in_the_reference():
    other = (1, "1e-11", "5e-16")
    with pytest.raises(MeasurementError, match=r"runs differ in points \[\(1, '1e-11', '5e-16'\)\]"):
        against_reference({POINT: figures()}, {POINT: figures(), other: figures()}, BOUNDS)


# WITHIN AND WORST

def test_within_of_no_rows():
    with pytest.raises(MeasurementError, match="no figures to compare"):
        within([])


def test_within_needs_every_row_inside():
    inside = against_reference({POINT: figures()}, {POINT: figures()}, BOUNDS)
    assert within(inside)
    outside = against_reference({POINT: figures(delay=40e-12)}, {POINT: figures()}, BOUNDS)
    assert not within(outside)
    assert not within(list(reversed(outside)))


def test_worst_in_either_order():
    small = dict(share=0.4, figure="delay")
    large = dict(share=0.7, figure="energy")
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_worst_of_no_rows():
    with pytest.raises(MeasurementError, match="no figures to compare"):
        worst([])


# CELL STUDIES

SETTINGS = convergence.candidates()
ARCS = {0: dict(output="Y", related="A", when="", input_edge="rise", output_edge="fall"),
        1: dict(output="Y", related="A", when="", input_edge="fall", output_edge="rise")}


def cell_study(cell="inv", path=None):
    points = study_points(SLEWS, LOADS)
    values = {(arc, number(slew), number(load)): dict(figures(), step=0.5e-12, reruns=0)
              for arc in ARCS for _, slew, load in points}
    return CellStudy(cell, "hd-plain", "nominal-bench", 1.8, list(SLEWS), list(LOADS), 64e-15, points, dict(ARCS),
                     [Run(setting, copy.deepcopy(values)) for setting in SETTINGS],
                     Run(convergence.reference(SETTINGS[-1]), copy.deepcopy(values)),
                     command=f"ufcellpower convergence {cell}", revision="abc1234", seconds=12.0, path=path)


def point_of(kind, arc=0, which=0):
    _, slew, load = [point for point in study_points(SLEWS, LOADS) if point[0] == kind][which]
    return (arc, number(slew), number(load))


def test_the_coarsest_missing_only_at_a_small_load_centre_gives_the_next():
    studies = [cell_study("inv"), cell_study("buf")]
    centre = point_of(CENTRE, arc=1, which=1)
    studies[1].candidates[0].results[centre]["transition"] += 0.6e-12
    verdicts = verdicts_of(studies, BOUNDS)
    assert [within(rows) for _, rows in verdicts] == [False, True, True, True, True]
    missed = [row for row in verdicts[0][1] if not row["inside"]]
    assert [(row["cell"], row["point"], row["figure"]) for row in missed] == [("buf", centre, "transition")]
    assert choose(verdicts) == SETTINGS[1]


def test_the_short_circuit_energy_is_judged():
    studies = [cell_study()]
    studies[0].candidates[0].results[point_of(SMALL_LOAD)]["short_circuit"] += 0.51e-15
    verdicts = verdicts_of(studies, BOUNDS)
    assert choose(verdicts) == SETTINGS[1]
    studies[0].candidates[0].results[point_of(SMALL_LOAD)]["short_circuit"] -= 0.02e-15
    assert choose(verdicts_of(studies, BOUNDS)) == SETTINGS[0]


def test_moves_that_do_not_shrink_are_judged_by_the_reference():
    # inv_4's rise energy at slew 10 ps and 0.5 fF: halvings moved it 1.3, 0.3 and 0.38 fJ, and a run at a
    # 0.25 ps step and reltol 1e-5 gave 18.38 fJ. Judged by its own last halving, 17.8 fJ would pass.
    studies = [cell_study()]
    corner = point_of(CORNER_POINT)
    for run in studies[0].candidates + [studies[0].reference]:
        run.results = {point: dict(values, energy=18.38e-15) for point, values in run.results.items()}
    for run, value in zip(studies[0].candidates, [16.2, 17.5, 17.8, 18.18, 18.3]):
        run.results[corner]["energy"] = value * 1e-15
    verdicts = verdicts_of(studies, BOUNDS)
    assert abs(17.8 - 18.18) < BOUNDS.energy_j * 1e15
    assert choose(verdicts) == SETTINGS[3]


def test_the_coarsest_setting_inside_is_chosen_whatever_its_neighbours_do():
    studies = [cell_study()]
    studies[0].candidates[1].results[point_of(CORNER_POINT)]["delay"] += 1e-12
    assert choose(verdicts_of(studies, BOUNDS)) == SETTINGS[0]
    studies[0].candidates[0].results[point_of(CORNER_POINT)]["delay"] += 1e-12
    studies[0].candidates[1].results[point_of(CORNER_POINT)]["delay"] -= 1e-12
    assert choose(verdicts_of(studies, BOUNDS)) == SETTINGS[1]


def test_no_setting_inside_gives_none():
    studies = [cell_study()]
    for run in studies[0].candidates:
        run.results[point_of(CENTRE)]["energy"] += 1e-15
    assert choose(verdicts_of(studies, BOUNDS)) is None


def test_no_setting_run_fails():
    study = cell_study()
    study.candidates = []
    with pytest.raises(MeasurementError, match="no candidate setting"):
        verdicts_of([study], BOUNDS)
    with pytest.raises(MeasurementError, match="no cell"):
        verdicts_of([], BOUNDS)


def test_candidates_halve_from_the_coarsest_and_the_reference_is_far_finer():
    settings = convergence.candidates()
    assert len(settings) == convergence.CANDIDATES
    for coarse, fine in zip(settings, settings[1:]):
        assert fine.step == pytest.approx(coarse.step / 2)
        assert fine.step_per_ramp == pytest.approx(coarse.step_per_ramp / 2)
        assert fine.reltol == pytest.approx(coarse.reltol / 2)
    exact = convergence.reference(settings[-1])
    assert exact.step == pytest.approx(settings[-1].step / 16)
    assert exact.step_per_ramp == pytest.approx(settings[-1].step_per_ramp / 16)
    assert exact.reltol == pytest.approx(settings[-1].reltol / 25)


# CELL FILES

def written(tmp_path, study, name=None):
    path = tmp_path / f"{name or study.cell}.json"
    convergence.write_cell(path, study)
    return path


def test_a_cell_file_reads_back(tmp_path):
    study = cell_study()
    found = read_cell(written(tmp_path, study))
    assert found.points == study.points and found.arcs == study.arcs
    assert [run.results for run in found.candidates] == [run.results for run in study.candidates]
    assert found.reference.results == study.reference.results
    assert all(convergence.same_setting(a.setting, b.setting) for a, b in zip(found.candidates, study.candidates))
    assert (found.command, found.revision, found.seconds) == (study.command, study.revision, study.seconds)


def test_a_missing_cell_file_is_refused(tmp_path):
    path = tmp_path / "inv.json"
    with pytest.raises(InputError, match=f"{path}: missing cell study"):
        read_cells([written(tmp_path, cell_study("buf")), path])


@pytest.mark.parametrize("text", ['{"cell": "inv", "points": [', "[1, 2]", "\xff\xfe"])
def test_a_garbled_cell_file_is_refused(tmp_path, text):
    path = tmp_path / "inv.json"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(InputError, match=f"{path}: garbled cell study"):
        read_cells([path])


def edited(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda data: data["reference"]["results"].pop(3), "the reference lacks points"),
    (lambda data: data["candidates"][2]["results"].append(data["candidates"][2]["results"][0]), "twice"),
    (lambda data: data["candidates"][1]["results"][0].pop("short_circuit"), "no number short_circuit"),
    (lambda data: data["candidates"][1]["results"][0].update(energy="1e-15"), "no number energy"),
    (lambda data: data["candidates"][0]["results"][0].update(step=None), "no number step"),
    (lambda data: data["candidates"][0]["results"][0].update(reruns=3), "0 to 2 reruns"),
    (lambda data: data["candidates"][0]["results"][0].update(step=0.0), "positive step"),
    (lambda data: data.pop("candidates"), "no list candidates"),
    (lambda data: data.pop("reference"), "the reference is missing"),
    (lambda data: data["points"][0].update(kind="edge"), "a point of kind 'edge'"),
])
def test_an_incomplete_cell_file_is_refused(tmp_path, change, message):
    path = edited(written(tmp_path, cell_study()), change)
    with pytest.raises(InputError, match=message) as caught:
        read_cells([path])
    assert str(path) in str(caught.value)


def test_files_with_other_candidate_settings_are_refused(tmp_path):
    first = written(tmp_path, cell_study("inv"))
    other = cell_study("buf")
    other.candidates[2].setting = Transient(4.1e-12, 1 / 16, 5e-4, "gear")
    second = written(tmp_path, other)
    with pytest.raises(InputError, match=f"{second}: the candidate settings differ from those of {first}"):
        read_cells([first, second])
    with pytest.raises(InputError, match=f"{first}: the candidate settings differ from those of {second}"):
        read_cells([second, first])


def test_files_with_another_reference_or_fewer_candidates_are_refused(tmp_path):
    first = written(tmp_path, cell_study("inv"))
    other = cell_study("buf")
    other.reference.setting = Transient(1e-13, 1 / 1024, 5e-6, "gear")
    with pytest.raises(InputError, match="candidate settings differ"):
        read_cells([first, written(tmp_path, other)])
    other = cell_study("lvt")
    other.candidates.pop()
    with pytest.raises(InputError, match="candidate settings differ"):
        read_cells([first, written(tmp_path, other)])


def test_a_cell_given_twice_is_refused(tmp_path):
    first = written(tmp_path, cell_study("inv"))
    second = written(tmp_path, cell_study("inv"), name="again")
    with pytest.raises(InputError, match=f"{second}: inv at nominal-bench is also given in {first}"):
        read_cells([first, second])


# JOIN

@pytest.fixture
def project(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "accuracy.toml").write_text(ACCURACY.read_text())
    (tmp_path / "inputs").mkdir()
    (tmp_path / "inputs" / "transient.toml").write_text("kept\n")
    return tmp_path


def test_the_join_writes_the_chosen_setting_and_the_report(project):
    studies = [cell_study("inv"), cell_study("buf")]
    studies[1].candidates[0].results[point_of(CENTRE)]["delay"] += 0.6e-12
    paths = [written(project, study) for study in studies]
    chosen, _, _ = convergence.join(project, paths, "inputs/transient.toml", "reports/convergence.md",
                                    "ufcellpower join-convergence")
    assert chosen == SETTINGS[1]
    settings = read_transient(project / "inputs" / "transient.toml")
    assert (settings.step, settings.step_per_ramp, settings.reltol, settings.method) == (
        SETTINGS[1].step, SETTINGS[1].step_per_ramp, SETTINGS[1].reltol, "gear")
    assert (project / "inputs" / "transient.toml").read_text().startswith("# Generated by `make convergence`")
    text = (project / "reports" / "convergence.md").read_text()
    assert "| gear | 8 ps | 0.125 | 0.001 |" in text
    assert "| candidate 1 | 16 ps | 0.25 | 0.002 | buf | 1.20 | 0.00 | 0.00 | 0.00 | no |" in text
    assert "| candidate 1 | 16 ps | 0.25 | 0.002 | inv | 0.00 | 0.00 | 0.00 | 0.00 | yes |" in text
    assert "`ufcellpower convergence buf` | abc1234 | 12 |" in text


@pytest.mark.parametrize("first, second", [(0.3e-12, 0.55e-12), (0.55e-12, 0.3e-12)])
def test_the_report_gives_the_worst_point_in_either_order(project, first, second):
    study = cell_study()
    study.candidates[0].results[point_of(SMALL_LOAD, which=0)]["delay"] += first
    study.candidates[0].results[point_of(SMALL_LOAD, which=1)]["delay"] += second
    convergence.join(project, [written(project, study)], "inputs/transient.toml", "reports/convergence.md", "join")
    text = (project / "reports" / "convergence.md").read_text()
    assert "| candidate 1 | 16 ps | 0.25 | 0.002 | inv | 1.10 |" in text
    line = next(line for line in text.splitlines() if line.startswith("| candidate 1 | delay |"))
    assert line.endswith("| 1.10 |")
    slew = 160e-12 if second > first else 40e-12
    assert f"slew {slew * 1e12:.4g} ps, load 1 fF" in line


def test_the_join_without_a_setting_inside_keeps_the_settings(project):
    study = cell_study()
    for run in study.candidates:
        run.results[point_of(CENTRE)]["short_circuit"] += 1e-15
    chosen, verdicts, studies = convergence.join(project, [written(project, study)], "inputs/transient.toml",
                                                 "reports/convergence.md", "join")
    assert chosen is None
    assert (project / "inputs" / "transient.toml").read_text() == "kept\n"
    assert "No candidate lies inside at every point" in (project / "reports" / "convergence.md").read_text()
    assert convergence.misses(studies, verdicts)[0].startswith("candidate 1: worst short-circuit energy, 2.00 of")


def test_the_join_command_refuses_a_missing_file(project, monkeypatch, capsys):
    monkeypatch.chdir(project)
    present = written(project, cell_study("inv"))
    assert cli.main(["join-convergence", str(present), "absent.json"]) == 1
    assert "absent.json: missing cell study" in capsys.readouterr().err
    assert (project / "inputs" / "transient.toml").read_text() == "kept\n"
    assert not (project / "reports").exists()


# STEP AT A POINT

@pytest.mark.parametrize("ramp, step", [(10e-12 / 0.6, 10e-12 / 0.6 / 8), (1.5e-9 / 0.6, 8e-12), (64e-12, 8e-12),
                                        (63e-12, 63e-12 / 8)])
def test_the_step_is_the_smaller_of_the_maximum_and_the_share_of_the_ramp(ramp, step):
    assert Transient(8e-12, 0.125, 1e-3, "gear").step_for(ramp) == pytest.approx(step)
