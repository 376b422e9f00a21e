import re
from pathlib import Path

from ufcellpower.bench import arcs, input_power, session

ROOT = Path(__file__).resolve().parents[1].parent
INVERTER = ("ufc_inv_svt_1", "own1v8", "nominal-bench")


def test_the_deck_runs_the_listed_benches_in_order_after_one_model_load(tmp_path):
    bench, header = session.prepare(ROOT, *INVERTER, tmp_path / "run")
    arc_list = arcs.enumerate_arcs(bench.cell)
    text = bench.render(session.BENCHES, session.cell_plan(bench, header, arc_list, [], []))
    assert re.findall(r"^echo BENCH (\S+)$", text, re.MULTILINE) == [module.NAME for module in session.BENCHES]
    assert [module.NAME for module in session.BENCHES][0] == "truth"
    assert [module.NAME for module in session.BENCHES][-1] == "leakage"
    assert len(re.findall(r"^\.lib ", text, re.MULTILINE)) == 1
    assert text.count(".control") == 1
    truth_end = text.index("echo BENCH max_capacitance")
    assert "tran " not in text[:truth_end] and "quit" in text[:truth_end]


def test_the_toggles_run_after_the_arcs_and_leave_the_return_edge_beyond_later_benches(tmp_path):
    bench, header = session.prepare(ROOT, "sky130_fd_sc_hd__nor3_1", "hd-plain", "nominal-bench", tmp_path / "run")
    toggles = input_power.enumerate_toggles(bench.cell)
    plan = session.cell_plan(bench, header, arcs.enumerate_arcs(bench.cell), toggles, [])
    text = bench.render(session.BENCHES, plan)
    start, end = text.index("echo BENCH input_power"), text.index("* PIN_CAP")
    assert text.index("echo BENCH arcs") < start
    block = text[start:end]
    assert block.count("* TOGGLE ") == 2 * len(toggles) == 18
    assert "let toggle_load = loads[0]" in block
    assert block.rstrip().endswith("alterparam half=1")
    # The digest covers the template through the list of benches
    assert "input_power.sp" in [module.TEMPLATE for module in session.BENCHES]


def test_a_point_whose_first_window_is_short_runs_again_doubled(tmp_path):
    # With a max_capacitance of 1 F the first window holds no settling time for the load, so a 100 fF
    # point settles only in a longer one.
    bench, _ = session.prepare(ROOT, *INVERTER, tmp_path / "run")
    arc = arcs.enumerate_arcs(bench.cell)[0]
    results = session.run_groups(bench, [(arc, [1e-10], [1e-13])], 1.0, "doubling")
    (_, _, _, point), = results.values()
    assert point["factor"] == 2.0
    assert point["tend"] > 2 * (1e-10 / 0.6 + 1e-9)


def test_a_window_a_whole_number_of_steps_long_still_runs(tmp_path):
    # nor3_1 at its slowest slew and its max_capacitance settles only in the doubled window, which then
    # lasts exactly 25 ns, 3125 steps of 8 ps. ngspice stopped there with 'Timestep too small'.
    bench, _ = session.prepare(ROOT, "sky130_fd_sc_hd__nor3_1", "hd-plain", "nominal-bench", tmp_path / "run")
    arc = arcs.enumerate_arcs(bench.cell)[0]
    results = session.run_groups(bench, [(arc, [1.5e-9], [5.2195e-14])], 5.2195e-14, "whole_steps")
    (_, _, _, point), = results.values()
    assert point["factor"] == 2.0
