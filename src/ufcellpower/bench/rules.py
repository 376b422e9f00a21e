import math
from dataclasses import dataclass

from ..errors import MeasurementError

RAIL_SHARE = 1e-3
CURRENT_SHARE = 1e-3
WINDOW_DOUBLINGS = 3
LEAKAGE_STEP_CHANGE = 0.01
STEP_RERUNS = 2
RERUN_DIVISOR = 1.5
# The deck prints twelve digits, so its own comparison may differ from ours in the last of them
STEP_TOLERANCE = 1e-9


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


# STEP RULE

@dataclass(frozen=True)
class StepCheck:
    held: bool
    asked: float
    reason: str


def asked_step(transition, share, ramp_share):
    """The largest step that the share allows on an output edge of transition / ramp_share."""
    return share * transition / ramp_share


def step_held(step, first_step, transition, share, ramp_share, reruns):
    """Judges the run that a point kept. It ran at first_step under the ramp rule, or at a finer step after
    reruns; its own output edge must hold the share."""
    for name, value in (("step", step), ("first_step", first_step), ("transition", transition),
                        ("share", share), ("ramp_share", ramp_share), ("reruns", reruns)):
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"step rule: {name} is {value}")
    if min(step, first_step, share, ramp_share) <= 0:
        raise MeasurementError(f"step rule: step {step:g}, first step {first_step:g}, share {share:g} and ramp "
                               f"share {ramp_share:g} must be positive")
    if reruns != int(reruns) or not 0 <= reruns <= STEP_RERUNS:
        raise MeasurementError(f"step rule: {reruns:g} reruns, where at most {STEP_RERUNS} are allowed")
    if transition <= 0:
        return StepCheck(False, 0.0, f"transition {transition:.4g} s is not positive")
    if step > first_step * (1 + STEP_TOLERANCE):
        return StepCheck(False, 0.0, f"step {step:.4g} s is above the ramp rule's {first_step:.4g} s")
    if (reruns == 0) != (step >= first_step * (1 - STEP_TOLERANCE)):
        return StepCheck(False, 0.0, f"step {step:.4g} s after {reruns:g} reruns from {first_step:.4g} s")
    asked = asked_step(transition, share, ramp_share)
    if step > asked * (1 + STEP_TOLERANCE):
        edge = transition / ramp_share
        return StepCheck(False, asked, f"the output edge of {edge:.4g} s holds {edge / step:.3g} steps of {step:.4g} s "
                                       f"after {reruns:g} reruns, where the share asks {1 / share:.3g}")
    return StepCheck(True, asked, "held")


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
