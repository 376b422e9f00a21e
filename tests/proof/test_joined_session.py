import math
from pathlib import Path

import pytest

from ufcellpower.bench.raw import read_raw

ROOT = Path(__file__).resolve().parents[2]
SEPARATE = ROOT / "tests" / "cases" / "bench" / "separate_benches"
BUILT = ROOT / "build" / "raw"
# The separate benches printed seven significant digits, so their last digit bounds the agreement
RELATIVE = 1e-5
FLOORS = {"delay_s": 1e-16, "transition_s": 1e-16, "t_end_s": 1e-16, "supply_charge_c": 1e-21,
          "ground_charge_c": 1e-21, "vout_start_v": 1e-6, "vout_end_v": 1e-6, "load_f": 1e-21}


def close(one, other, floor):
    return math.isclose(one, other, rel_tol=RELATIVE, abs_tol=floor)


def key(point):
    return (point.output, point.related_pin, point.when, point.input_edge, point.slew_s)


@pytest.mark.parametrize("library, cell", [("own1v8", "ufc_inv_svt_1"), ("hd-plain", "sky130_fd_sc_hd__inv_4")])
def test_the_joined_session_gives_the_raw_results_of_separate_benches(library, cell):
    joined = read_raw(BUILT / library / "nominal-bench" / cell)
    separate = read_raw(SEPARATE / cell)
    assert joined.settings == separate.settings, "the separate benches ran at other transient settings"
    assert close(joined.max_capacitance_f, separate.max_capacitance_f, 0.0)
    assert len(joined.loads_f) == len(separate.loads_f)
    assert all(close(one, other, 0.0) for one, other in zip(joined.loads_f, separate.loads_f))
    assert joined.slews_s == separate.slews_s
    assert len(joined.arcs) == len(separate.arcs)
    ordered = sorted(separate.arcs, key=lambda point: (key(point), point.load_f))
    for one, other in zip(sorted(joined.arcs, key=lambda point: (key(point), point.load_f)), ordered):
        assert key(one) == key(other) and one.final_state == other.final_state
        for name, floor in FLOORS.items():
            assert close(getattr(one, name), getattr(other, name), floor), \
                f"{name} at {key(one)} load {one.load_f:.4g} F: {getattr(one, name)!r} against {getattr(other, name)!r}"
    assert joined.leakage.keys() == separate.leakage.keys()
    for when in joined.leakage:
        assert close(joined.leakage[when].power_w, separate.leakage[when].power_w, 0.0)
        assert joined.leakage[when].gmin_s == separate.leakage[when].gmin_s
    for pin in joined.pin_caps:
        assert close(joined.pin_caps[pin].rise_capacitance_f, separate.pin_caps[pin].rise_capacitance_f, 0.0)
        assert close(joined.pin_caps[pin].fall_capacitance_f, separate.pin_caps[pin].fall_capacitance_f, 0.0)
