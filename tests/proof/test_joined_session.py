import csv
import json
import math
from pathlib import Path

import pytest

from ufcellpower.bench.settings import RAMP_SHARE, Transient, number

ROOT = Path(__file__).resolve().parents[2]
SEPARATE = ROOT / "tests" / "cases" / "bench" / "separate_benches"
BUILT = ROOT / "build" / "raw"
# The separate benches printed seven significant digits, so their last digit bounds the agreement
RELATIVE = 1e-5
FLOORS = {"delay_s": 1e-16, "transition_s": 1e-16, "t_end_s": 1e-16, "supply_charge_c": 1e-21,
          "ground_charge_c": 1e-21, "vout_start_v": 1e-6, "vout_end_v": 1e-6, "load_f": 1e-21}
KEY = ("output", "related_pin", "when", "input_edge", "slew_s")


# The separate benches wrote their raw results before the short-circuit column existed, so both sides
# are read as plain tables and compared on the columns they share.
def rows(folder, name):
    with open(folder / name, newline="") as handle:
        return list(csv.DictReader(handle))


def close(one, other, floor):
    return math.isclose(float(one), float(other), rel_tol=RELATIVE, abs_tol=floor)


def ordered(arcs):
    return sorted(arcs, key=lambda row: (tuple(row[name] for name in KEY[:-1]), float(row["slew_s"]), float(row["load_f"])))


@pytest.mark.parametrize("library, cell", [("own1v8", "ufc_inv_svt_1"), ("hd-plain", "sky130_fd_sc_hd__inv_4")])
def test_the_joined_session_gives_the_raw_results_of_separate_benches(library, cell):
    joined_folder = BUILT / library / "nominal-bench" / cell
    separate_folder = SEPARATE / cell
    joined = json.loads((joined_folder / "cell.json").read_text())
    separate = json.loads((separate_folder / "cell.json").read_text())
    assert joined["settings"] == separate["settings"], "the separate benches ran at other transient settings"
    assert close(joined["max_capacitance_f"], separate["max_capacitance_f"], 0.0)
    # Refinement adds rows and columns, so the base grid is compared point for point within the final one
    assert all(any(close(one, other, 0.0) for one in joined["loads_f"]) for other in separate["loads_f"])
    assert all(any(close(one, other, 0.0) for one in joined["slews_s"]) for other in separate["slews_s"])
    separate_arcs = ordered(rows(separate_folder, "arcs.csv"))
    joined_arcs = rows(joined_folder, "arcs.csv")
    assert len(separate_arcs) > 0
    # The separate benches knew only the ramp rule. A point that the step rule ran again at a finer step
    # is another run, so only points kept at the ramp rule's step are compared.
    settings = separate["settings"]
    transient = Transient(settings["step_s"], settings["step_per_ramp"], settings["reltol"], settings["method"])
    compared = 0
    for other in separate_arcs:
        matches = [one for one in joined_arcs if [one[name] for name in KEY[:-1]] == [other[name] for name in KEY[:-1]]
                   and close(one["slew_s"], other["slew_s"], 0.0) and close(one["load_f"], other["load_f"], 0.0)]
        assert len(matches) == 1, f"{[other[key] for key in KEY]} load {other['load_f']} has {len(matches)} joined rows"
        one = matches[0]
        first = float(number(transient.step_for(float(one["slew_s"]) / RAMP_SHARE)))
        if float(one["step_s"]) < first:
            continue
        assert close(one["step_s"], first, 0.0)
        compared += 1
        assert one["final_state"] == other["final_state"]
        for name, floor in FLOORS.items():
            assert close(one[name], other[name], floor), \
                f"{name} at {[one[key] for key in KEY]} load {one['load_f']}: {one[name]} against {other[name]}"
    assert compared >= len(separate_arcs) / 2, f"only {compared} of {len(separate_arcs)} points kept the ramp rule's step"
    joined_leakage = {row["when"]: row for row in rows(joined_folder, "leakage.csv")}
    separate_leakage = {row["when"]: row for row in rows(separate_folder, "leakage.csv")}
    assert joined_leakage.keys() == separate_leakage.keys()
    for when, row in joined_leakage.items():
        # The stage rewrite adds a node at VDD to the inverter's one stage, and ngspice's gmin from that
        # node to ground draws gmin x VDD^2 more from VPWR, so the leakages may differ by that much.
        added = float(separate_leakage[when]["gmin_s"]) * separate["vdd"] ** 2
        assert close(row["power_w"], separate_leakage[when]["power_w"], added)
        assert float(row["gmin_s"]) == float(separate_leakage[when]["gmin_s"])
    joined_caps = {row["pin"]: row for row in rows(joined_folder, "pin_cap.csv")}
    separate_caps = {row["pin"]: row for row in rows(separate_folder, "pin_cap.csv")}
    assert joined_caps.keys() == separate_caps.keys()
    for pin, row in joined_caps.items():
        for name in ("rise_capacitance_f", "fall_capacitance_f"):
            assert close(row[name], separate_caps[pin][name], 0.0)
