import math
from dataclasses import dataclass

from ..errors import MeasurementError

RAIL_SHARE = 1e-3
CURRENT_SHARE = 1e-3
WINDOW_DOUBLINGS = 3
LEAKAGE_STEP_CHANGE = 0.01


# WINDOW RULE

@dataclass(frozen=True)
class WindowCheck:
    settled: bool
    reason: str


def window_settled(t_end, ramp_end, vout_end, rail, vdd, current_end, current_peak):
    for name, value in (("t_end", t_end), ("ramp_end", ramp_end), ("vout_end", vout_end),
                        ("rail", rail), ("vdd", vdd), ("current_end", current_end),
                        ("current_peak", current_peak)):
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"window rule: {name} is {value}")
    if vdd <= 0 or current_peak <= 0:
        raise MeasurementError(f"window rule: vdd {vdd} and peak current {current_peak} must be positive")
    if t_end <= ramp_end:
        return WindowCheck(False, f"window ends at {t_end:.4g} s, before the ramp ends at {ramp_end:.4g} s")
    if abs(vout_end - rail) > RAIL_SHARE * vdd:
        return WindowCheck(False, f"output {vout_end:.6g} V is more than {RAIL_SHARE:g} VDD from {rail:g} V")
    if abs(current_end) > CURRENT_SHARE * current_peak:
        return WindowCheck(False, f"supply current {current_end:.3g} A is above {CURRENT_SHARE:g} of its peak {current_peak:.3g} A")
    return WindowCheck(True, "settled")


# LEAKAGE GMIN RULE

def converged_leakage(steps):
    """Steps are (gmin, power) pairs from the largest gmin down; the first tenfold step that moves the
    result by less than 1% gives its lower-gmin value."""
    if len(steps) < 2:
        raise MeasurementError(f"leakage: {len(steps)} gmin steps, at least two are needed")
    # Whole ladder first, so a bad value past the settling step is not passed over
    for gmin, power in steps:
        for value in (gmin, power):
            if value is None or not math.isfinite(value):
                raise MeasurementError(f"leakage: value {value} in the gmin steps")
    for (gmin_a, _), (gmin_b, _) in zip(steps, steps[1:]):
        if not math.isclose(gmin_a / gmin_b, 10.0, rel_tol=1e-6):
            raise MeasurementError(f"leakage: step from gmin {gmin_a:g} to {gmin_b:g} is not tenfold")
    for (gmin_a, power_a), (gmin_b, power_b) in zip(steps, steps[1:]):
        if power_b == 0:
            continue
        if abs(power_a - power_b) < LEAKAGE_STEP_CHANGE * abs(power_b):
            return gmin_b, power_b
    last = steps[-1]
    raise MeasurementError(
        f"leakage: no tenfold gmin step moved the result by less than 1% down to gmin {last[0]:g} "
        f"(last {steps[-2][1]:.4g} W to {last[1]:.4g} W)")
