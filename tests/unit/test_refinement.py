import json
import shutil
from pathlib import Path

import pytest

from ufcellpower import cli
from liberty.parser import parse_liberty

from ufcellpower.bench import arcs as arc_bench
from ufcellpower.bench import completion, input_power, raw, refinement, session
from ufcellpower.bench.settings import number
from ufcellpower.errors import InputError
from ufcellpower.inputs import Cell

ROOT = Path(__file__).resolve().parents[2]
BOUND = refinement.Bound(time_pct=3.75, time_s=1.5e-12, energy_pct=3.75, energy_j=1.5e-15, passes=2)
VDD = 1.8
INVERTER = Cell("ufc_inv_svt_1", "own1v8", "cells/ufc_inv_svt_1.spice", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                {"Y": "!A"}, 1)
ARCS = arc_bench.enumerate_arcs(INVERTER)
LEAKAGE = {"A": 0.0, "!A": 0.0}
NAND2 = Cell("ufc_nand2_svt_1", "own1v8", "cells/ufc_nand2_svt_1.spice",
             ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], {"Y": "!(A & B)"}, 1)
TOGGLES = input_power.enumerate_toggles(NAND2)
NAND2_LEAKAGE = {"!A&!B": 0.0, "!A&B": 0.0, "A&!B": 0.0, "A&B": 0.0}


def point(delay, transition=50e-12, energy=10e-15, load=1e-15):
    # A falling output takes no load energy, so the supply charge alone gives the internal energy
    return dict(delay=delay, transition=transition, qsupply=energy / VDD, qground=0.0, vstart=VDD, vend=0.0,
                ipeak=1e-4, iend=0.0, tend=2e-9, load=load, factor=1.0, maxstep=8e-12, reruns=0.0, qshort=0.0)


def grid_of(delay, slews, loads, centre_delay=None):
    grid = refinement.Grid(slews, loads)
    results = {refinement.GRID: {}, refinement.CENTRE: {}}
    for arc in ARCS:
        for slew in slews:
            for load in loads:
                results[refinement.GRID][refinement.key(arc, slew, load)] = (arc, slew, load, point(delay(slew, load)))
        for (slew_low, slew_high), (load_low, load_high) in grid.cells():
            slew, load = (slew_low + slew_high) / 2, (load_low + load_high) / 2
            value = (centre_delay or delay)(slew, load)
            results[refinement.CENTRE][refinement.key(arc, slew, load)] = (arc, slew, load, point(value))
    grid.add(results)
    return grid


# A MISS JUST PAST THE BOUND AND ONE JUST INSIDE

def test_the_centre_just_past_the_bound_adds_its_midpoints_and_the_one_just_inside_adds_none():
    slews, loads = [10e-12, 100e-12, 200e-12], [1e-15, 2e-15]
    flat = 100e-12
    allowed = 3.75 / 100 * flat

    def centre(slew, load):
        if slew < 100e-12:
            return flat - 1.01 * allowed * 100 / 103.75
        return flat - 0.99 * allowed * 100 / 103.75

    grid = grid_of(lambda slew, load: flat, slews, loads, centre)
    misses = refinement.judge(VDD, ARCS, grid, [], LEAKAGE, BOUND)
    assert {(miss.figure, miss.slew_interval) for miss in misses} == {("delay", (10e-12, 100e-12))}
    assert all(1.0 < miss.share < 1.02 for miss in misses)
    assert grid.refine(misses) == (1, 1)
    assert grid.slews == pytest.approx([10e-12, 55e-12, 100e-12, 200e-12])
    assert grid.loads == pytest.approx([1e-15, 1.5e-15, 2e-15])


def test_the_bound_takes_the_larger_of_its_share_and_its_floor():
    assert BOUND.allowed("time", 10e-12) == pytest.approx(1.5e-12, rel=1e-9)
    assert BOUND.allowed("time", 100e-12) == pytest.approx(3.75e-12, rel=1e-9)
    assert BOUND.allowed("energy", -100e-15) == pytest.approx(3.75e-15, rel=1e-9)
    assert BOUND.allowed("energy", 1e-15) == pytest.approx(1.5e-15, rel=1e-9)


def test_misses_come_worst_first_in_either_order():
    slews, loads = [10e-12, 100e-12, 200e-12], [1e-15, 2e-15]
    for first, second in ((0.8, 0.9), (0.9, 0.8)):
        def centre(slew, load):
            return 100e-12 * (first if slew < 100e-12 else second)
        grid = grid_of(lambda slew, load: 100e-12, slews, loads, centre)
        misses = refinement.judge(VDD, ARCS, grid, [], LEAKAGE, BOUND)
        assert misses[0].share >= misses[-1].share
        assert misses[0].direct == pytest.approx(100e-12 * min(first, second))


def test_groups_hold_only_the_points_and_centres_not_run():
    slews, loads = [10e-12, 100e-12], [1e-15, 3e-15]
    grid = grid_of(lambda slew, load: 100e-12, slews, loads)
    assert grid.groups(ARCS) == []
    grid.slews, grid.loads = [10e-12, 55e-12, 100e-12], [1e-15, 2e-15, 3e-15]
    groups = grid.groups(ARCS)
    grid_points = {(group[1].index, number(slew), number(load)) for group in groups if group[0] == refinement.GRID
                   for slew in group[2] for load in group[3]}
    assert len(grid_points) == 2 * (9 - 4)
    centres = {(group[1].index, number(slew), number(load)) for group in groups if group[0] == refinement.CENTRE
               for slew in group[2] for load in group[3]}
    assert len(centres) == 2 * 4


def test_a_centre_not_run_fails():
    grid = grid_of(lambda slew, load: 100e-12, [10e-12, 100e-12], [1e-15, 3e-15])
    grid.centres.clear()
    with pytest.raises(Exception, match="centre point of arc 0 .* was not run"):
        refinement.judge(VDD, ARCS, grid, [], LEAKAGE, BOUND)


def test_a_fixed_point_outside_the_grid_fails():
    grid = grid_of(lambda slew, load: 100e-12, [10e-12, 100e-12], [1e-15, 3e-15])
    grid.fixed[refinement.key(ARCS[0], 300e-12, 2e-15)] = (ARCS[0], 300e-12, 2e-15, point(100e-12))
    with pytest.raises(Exception, match="outside the grid"):
        refinement.judge(VDD, ARCS, grid, [(ARCS[0], 300e-12, 2e-15)], LEAKAGE, BOUND)


# TABLES OF ONE SLEW AXIS

def toggle_point(energy_rise, energy_fall, load=1e-15):
    return dict(qsupply_rise=energy_rise / VDD, qsupply_fall=energy_fall / VDD, tstart_rise=2e-11, tend_rise=2e-9,
                tstart_fall=2e-9, tend_fall=4e-9, load=load)


def toggle_grid(slews, energy, centre_energy):
    grid = refinement.Grid(slews, [1e-15, 2e-15])
    results = {refinement.GRID: {}, refinement.CENTRE: {}}
    for toggle in TOGGLES:
        for slew in slews:
            results[refinement.GRID][refinement.toggle_key(toggle, slew)] = (toggle, slew, toggle_point(*energy(slew)))
        for slew in grid.slew_centres():
            results[refinement.CENTRE][refinement.toggle_key(toggle, slew)] = (
                toggle, slew, toggle_point(*centre_energy(slew)))
    grid.add_toggles(results)
    return grid


@pytest.mark.parametrize("first, second", [(100e-15, 200e-15), (200e-15, 100e-15)], ids=["rising", "falling"])
def test_a_toggle_centre_just_past_the_bound_adds_its_slew_and_one_just_inside_adds_none(first, second):
    slews = [10e-12, 100e-12, 200e-12]
    values = {10e-12: first, 100e-12: second, 200e-12: first}
    table = (first + second) / 2

    def centre(slew):
        # The 3.75% share of the direct value exceeds the floor of 1.5 fJ here
        share = 1.01 if slew < 100e-12 else 0.99
        return (table / (1 + 0.0375 * share), -table / (1 + 0.0375 * 0.99))

    grid = toggle_grid(slews, lambda slew: (values[slew], -values[slew]), centre)
    misses = refinement.judge_toggles(VDD, TOGGLES, grid, NAND2_LEAKAGE, BOUND)
    assert {(miss.toggle.pin, miss.edge, miss.slew_interval) for miss in misses} == {
        ("A", "rise", (10e-12, 100e-12)), ("B", "rise", (10e-12, 100e-12))}
    assert all(1.0 < miss.share < 1.02 for miss in misses)
    assert "input A when !B rise: energy at the centre slew 55 ps" in misses[0].describe() + misses[1].describe()
    assert grid.refine(misses) == (1, 0)
    assert grid.slews == pytest.approx([10e-12, 55e-12, 100e-12, 200e-12])
    groups = grid.toggle_groups(TOGGLES)
    assert [(kind, toggle.pin, [number(slew) for slew in slews]) for kind, toggle, slews in groups] == [
        (refinement.GRID, "A", ["5.5e-11"]), (refinement.CENTRE, "A", ["3.25e-11", "7.75e-11"]),
        (refinement.GRID, "B", ["5.5e-11"]), (refinement.CENTRE, "B", ["3.25e-11", "7.75e-11"])]


def test_a_toggle_centre_not_run_fails():
    grid = toggle_grid([10e-12, 100e-12], lambda slew: (1e-15, -1e-15), lambda slew: (1e-15, -1e-15))
    grid.toggle_centres.clear()
    with pytest.raises(Exception, match="centre point of the input A when !B toggle at slew 5.5e-11 s was not run"):
        refinement.judge_toggles(VDD, TOGGLES, grid, NAND2_LEAKAGE, BOUND)


def test_toggle_misses_and_arc_misses_come_worst_first_together():
    slews = [10e-12, 100e-12, 200e-12]
    grid = toggle_grid(slews, lambda slew: (100e-15, -100e-15), lambda slew: (100e-15 * 1.1, -100e-15))
    toggle_misses = refinement.judge_toggles(VDD, TOGGLES, grid, NAND2_LEAKAGE, BOUND)
    assert toggle_misses and all(miss.load_interval is None for miss in toggle_misses)
    assert [miss.share for miss in toggle_misses] == sorted((miss.share for miss in toggle_misses), reverse=True)


@pytest.mark.parametrize("text, message", [
    ("[grid_refinement]\ntime_pct = 4.0\n", "needs time_pct"),
    ("[grid_refinement\n", "garbled"),
    ("[grid_refinement]\ntime_pct = 4.0\ntime_ps = 1.6\nenergy_pct = 4.0\nenergy_fj = 1.6\npasses = 1.5\n",
     "passes is not a whole number"),
])
def test_garbled_bounds_fail(tmp_path, text, message):
    path = tmp_path / "accuracy.toml"
    path.write_text(text)
    with pytest.raises(InputError, match=message):
        refinement.read_bound(path)


def test_the_committed_bounds_read():
    bound = refinement.read_bound(ROOT / "spec" / "accuracy.toml")
    assert bound.passes == BOUND.passes
    assert (bound.time_pct, bound.time_s, bound.energy_pct, bound.energy_j) == pytest.approx(
        (BOUND.time_pct, BOUND.time_s, BOUND.energy_pct, BOUND.energy_j), rel=1e-9)


# WHOLE CHARACTERISATION WITHOUT NGSPICE

def kinked(slew, load):
    # A kink away from every midpoint that a pass can add, so that each pass only halves the centre's error
    return 100e-12 + abs(slew - 333e-12) + 1e3 * load


def fake_sessions(monkeypatch, delay, toggle_energy=lambda slew: (-3e-15, 3e-15), states=("A", "!A"), plans=None):
    names = []

    def run_session(bench, benches, plan, name):
        names.append(name)
        return name

    def read_benches(bench, benches, plan, session_name):
        if plan.grid_bench:
            plan.centre_loads = [(low + high) / 2 for low, high in zip(plan.loads, plan.loads[1:])]
            plan.leakage_steps = {state: [(1e-12, 1e-12), (1e-13, 1e-12)] for state in states}
            plan.pin_caps = [dict(pin=pin, rise_capacitance_f=2e-15, fall_capacitance_f=2e-15)
                             for pin in bench.cell.inputs]
        results = {}
        for kind, arc, slews, loads in plan.groups:
            for slew in slews:
                for load in arc_bench.deck_loads(plan, loads):
                    results.setdefault(kind, {})[refinement.key(arc, slew, load)] = (
                        arc, slew, load, point(delay(slew, load), load=load))
        plan.results = results
        load = plan.loads[0] if plan.toggle_load is None else plan.toggle_load
        toggles = {}
        for kind, toggle, slews in plan.toggle_groups:
            for slew in slews:
                toggles.setdefault(kind, {})[refinement.toggle_key(toggle, slew)] = (
                    toggle, slew, toggle_point(*toggle_energy(slew), load))
        plan.toggle_results = toggles
        if plans is not None:
            plans.append(plan)

    monkeypatch.setattr(session, "run_session", run_session)
    monkeypatch.setattr(session, "read_benches", read_benches)
    monkeypatch.setattr(session.ngspice, "ngspice_binary", lambda: "ngspice")
    return names


@pytest.fixture
def project(tmp_path, monkeypatch):
    folder = tmp_path / "project"
    for name in ("inputs", "decks", "cells", "spec"):
        shutil.copytree(ROOT / name, folder / name)
    (folder / "reports").mkdir()
    (folder / "reports" / "misses.csv").write_text("library,corner,cell,figure,error,reason\n")
    monkeypatch.chdir(folder)
    return folder


CELL = ["--library", "hd-plain", "--corner", "nominal-bench", "sky130_fd_sc_hd__inv_4"]
RAW = Path("build/raw/hd-plain/nominal-bench/sky130_fd_sc_hd__inv_4")


def test_a_table_that_bilinear_fits_is_written_after_one_session(project, monkeypatch):
    names = fake_sessions(monkeypatch, lambda slew, load: 20e-12 + 0.1 * slew + 1e3 * load)
    assert cli.main(["characterise", *CELL]) == 0
    record = json.loads((project / RAW / completion.RECORD_FILE).read_text())
    assert names == ["session"] and record["verdict"] == "measured" and record["passes"] == 1
    assert cli.main(["write", *CELL]) == 0


def test_a_table_that_still_misses_after_the_last_pass_leaves_the_cell_out(project, monkeypatch, capsys):
    committed = project / "liberty" / "nominal-bench" / "hd-plain" / "sky130_fd_sc_hd__inv_4.lib"
    committed.parent.mkdir(parents=True)
    committed.write_text("library (old) { }\n")
    names = fake_sessions(monkeypatch, kinked)
    assert cli.main(["characterise", *CELL]) == 0
    error = capsys.readouterr().err
    assert "misses the refinement bound" in error and "removed" in error
    assert not committed.exists()
    record = json.loads((project / RAW / completion.RECORD_FILE).read_text())
    assert names == ["session", "pass2", "pass3"]
    assert record["verdict"] == "miss" and record["passes"] == 3 and record["misses"]
    assert len(record["slews_s"]) > 7
    # An unlisted miss is an error, a listed one is left out
    assert cli.main(["write", *CELL]) == 1
    assert "list sky130_fd_sc_hd__inv_4 in" in capsys.readouterr().err
    with open(project / "reports" / "misses.csv", "a") as handle:
        handle.write("hd-plain,nominal-bench,sky130_fd_sc_hd__inv_4,refinement,5%,curved\n")
    # A file and its proof record written again by hand go out together when write leaves the cell out
    committed.write_text("library (old) { }\n")
    proof = committed.with_suffix(".proof.json")
    proof.write_text("{}\n")
    assert cli.main(["write", *CELL]) == 0
    assert "left out sky130_fd_sc_hd__inv_4" in capsys.readouterr().out
    assert not committed.exists() and not proof.exists()


NOR3 = ["--library", "hd-plain", "--corner", "nominal-bench", "sky130_fd_sc_hd__nor3_1"]
NOR3_RAW = Path("build/raw/hd-plain/nominal-bench/sky130_fd_sc_hd__nor3_1")
NOR3_STATES = ["!A&!B&!C", "!A&!B&C", "!A&B&!C", "!A&B&C", "A&!B&!C", "A&!B&C", "A&B&!C", "A&B&C"]


def kinked_toggle(slew):
    # Flat to 0.5 ns and steep after it, so the centre of the kit's interval from 0.2823 to 0.6507 ns
    # misses and the two centres of its halves pass
    energy = 50e-15 + 1e-4 * max(0.0, slew - 0.5e-9)
    return energy, -energy


def test_a_toggle_table_that_misses_adds_a_slew_to_every_table_and_the_pass_runs_it(project, monkeypatch):
    plans = []
    names = fake_sessions(monkeypatch, lambda slew, load: 20e-12 + 0.1 * slew + 1e3 * load, kinked_toggle,
                          NOR3_STATES, plans)
    assert cli.main(["characterise", *NOR3]) == 0
    record = json.loads((project / NOR3_RAW / completion.RECORD_FILE).read_text())
    assert names == ["session", "pass2"] and record["verdict"] == "measured" and record["passes"] == 2
    added = (0.282311e-9 + 0.650743e-9) / 2
    assert len(record["slews_s"]) == 8 and any(abs(slew - added) < 1e-18 for slew in record["slews_s"])

    # The pass runs the new slew and the two new centres of every toggle, and the new row of every arc
    second = plans[1]
    assert second.toggle_load == pytest.approx(record["loads_f"][0])
    assert len(second.toggle_groups) == 2 * 9
    assert {tuple(number(slew) for slew in slews) for kind, _, slews in second.toggle_groups
            if kind == refinement.GRID} == {(number(added),)}
    assert all(len(slews) == 2 for kind, _, slews in second.toggle_groups if kind == refinement.CENTRE)
    assert {number(slews[0]) for kind, _, slews, _ in second.groups if kind == refinement.GRID} == {number(added)}

    # Every toggle and edge holds the final grid's slews, and the library writes them
    result = raw.read_raw(project / NOR3_RAW)
    assert len(result.toggles) == 9 * 2 * 8
    assert cli.main(["write", *NOR3]) == 0
    text = (project / "liberty" / "nominal-bench" / "hd-plain" / "sky130_fd_sc_hd__nor3_1.lib").read_text()
    cell = parse_liberty(text).get_groups("cell")[0]
    pin_a, = [pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == "A"]
    powers = pin_a.get_groups("internal_power")
    assert [str(power["when"]).strip('"') for power in powers] == ["!B&C", "B&!C", "B&C"]
    rise = powers[0].get_groups("rise_power")[0]
    assert str(rise.args[0]).strip('"') == "input_power_8"
    assert len(rise.get_array("values")[0]) == 8
