import csv
import json
import math
from pathlib import Path

import pytest

from ufcellpower.bench import arcs, input_power, leakage, refinement, session
from ufcellpower.bench.settings import RAMP_SHARE, Transient, number

ROOT = Path(__file__).resolve().parents[2]
SEPARATE = ROOT / "tests" / "cases" / "bench" / "separate_benches"
CORNER = "nominal-bench"
# The separate benches printed seven significant digits, so their last digit bounds the agreement
RELATIVE = 1e-5
FLOORS = {"delay_s": 1e-16, "transition_s": 1e-16, "supply_charge_c": 1e-21,
          "ground_charge_c": 1e-21, "vout_start_v": 1e-6, "vout_end_v": 1e-6, "load_f": 1e-21}
KEY = ("output", "related_pin", "when", "input_edge")

pytestmark = pytest.mark.ngspice


def rows(folder, name):
    with open(folder / name, newline="") as handle:
        return list(csv.DictReader(handle))


def close(one, other, floor):
    return math.isclose(float(one), float(other), rel_tol=RELATIVE, abs_tol=floor)


def joined_session(cell, library, settings, run_folder):
    """The first session of a characterisation on the base grid alone, at the separate benches' settings."""
    transient = Transient(settings["step_s"], settings["step_per_ramp"], settings["reltol"], settings["method"])
    bench, header = session.prepare(ROOT, cell, library, CORNER, run_folder, transient=transient)
    arc_list = arcs.enumerate_arcs(bench.cell)
    toggles = input_power.enumerate_toggles(bench.cell)
    plan = session.cell_plan(bench, header, arc_list, toggles, [])
    plan.groups = [group for group in plan.groups if group[0] == refinement.GRID]
    plan.toggle_groups = [group for group in plan.toggle_groups if group[0] == refinement.GRID]
    found = session.run_session(bench, session.BENCHES, plan, "joined")
    session.read_benches(bench, session.BENCHES, plan, found)
    return (bench, plan, arcs.arc_rows(plan.results[refinement.GRID]),
            leakage.converged_rows(bench, plan.leakage_steps))


# The separate benches wrote their raw results before the short-circuit column and the step rule
# existed, so both sides are compared on the columns they share, at the points that kept the ramp
# rule's step. A point that the step rule ran again at a finer step is another run.
@pytest.mark.parametrize("library, cell", [("own1v8", "ufc_inv_svt_1"), ("hd-plain", "sky130_fd_sc_hd__inv_4")])
def test_the_joined_session_gives_the_raw_results_of_separate_benches(library, cell, run_folder):
    folder = SEPARATE / cell
    separate = json.loads((folder / "cell.json").read_text())
    bench, plan, joined_arcs, joined_leakage = joined_session(cell, library, separate["settings"], run_folder)
    assert close(plan.max_capacitance, separate["max_capacitance_f"], 0.0)
    assert len(plan.loads) == len(separate["loads_f"])
    assert all(close(one, other, 0.0) for one, other in zip(plan.loads, separate["loads_f"]))
    assert all(close(one, other, 0.0) for one, other in zip(plan.slews, separate["slews_s"], strict=True))

    separate_arcs = rows(folder, "arcs.csv")
    assert len(separate_arcs) == len(joined_arcs) > 0
    compared = 0
    for other in separate_arcs:
        matches = [one for one in joined_arcs if [one[name] for name in KEY] == [other[name] for name in KEY]
                   and close(one["slew_s"], other["slew_s"], 0.0) and close(one["load_f"], other["load_f"], 0.0)]
        assert len(matches) == 1, f"{[other[key] for key in KEY]} slew {other['slew_s']} load {other['load_f']} " \
                                  f"has {len(matches)} joined rows"
        one = matches[0]
        first = float(number(bench.transient.step_for(one["slew_s"] / RAMP_SHARE)))
        if one["step_s"] < first:
            continue
        assert one["step_s"] == first
        compared += 1
        assert one["final_state"] == other["final_state"]
        for name, floor in FLOORS.items():
            assert close(one[name], other[name], floor), \
                f"{name} at {[one[key] for key in KEY]} slew {one['slew_s']} load {one['load_f']}: " \
                f"{one[name]} against {other[name]}"
        # The window now ends a whole number of maximum steps after the ramp, which moves its end later by
        # up to one step, through a stretch where the output has settled
        later, printed = one["t_end_s"] - float(other["t_end_s"]), RELATIVE * float(other["t_end_s"])
        assert -printed <= later <= one["step_s"] + printed, \
            f"t_end_s at {[one[key] for key in KEY]} slew {one['slew_s']} load {one['load_f']}: " \
            f"{one['t_end_s']} against {other['t_end_s']}"
    assert compared >= len(separate_arcs) / 2, f"only {compared} of {len(separate_arcs)} points kept the ramp rule's step"

    separate_leakage = {row["when"]: row for row in rows(folder, "leakage.csv")}
    assert {row["when"] for row in joined_leakage} == separate_leakage.keys()
    for row in joined_leakage:
        # The stage rewrite adds a node at VDD to the inverter's one stage, and ngspice's gmin from that
        # node to ground draws gmin x VDD^2 more from VPWR, so the leakages may differ by that much.
        other = separate_leakage[row["when"]]
        added = float(other["gmin_s"]) * separate["vdd"] ** 2
        assert close(row["power_w"], other["power_w"], added)
        assert row["gmin_s"] == float(other["gmin_s"])

    separate_caps = {row["pin"]: row for row in rows(folder, "pin_cap.csv")}
    assert {row["pin"] for row in plan.pin_caps} == separate_caps.keys()
    for row in plan.pin_caps:
        for name in ("rise_capacitance_f", "fall_capacitance_f"):
            assert close(row[name], separate_caps[row["pin"]][name], 0.0)
