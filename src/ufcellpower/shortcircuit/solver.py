from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, minimize_scalar

RTOL = 1e-9
# The state is the output voltage and the charge drawn through the PMOS less its Cgs current. Each atol
# is the rtol times a floor far below what we resolve, a millivolt and an attocoulomb, so the relative
# tolerance governs. The smallest positive E_sc of the Table I sweep, 0.28 fJ, is 0.11 fC at 2.5 V. The
# charge restarts from zero in every segment, where only its atol bounds the step.
ATOL = (RTOL * 1e-3, RTOL * 1e-18)
# Crossing times are refined to this share of the input transition time
CROSSING_SHARE = 1e-12


@dataclass(frozen=True)
class Solution:
    energy_j: float
    t1: float | None
    t2: float | None
    t3: float | None
    # The largest Ip - Cgsp dVin/dt while the PMOS conducts, which is not positive at a zero
    peak_margin_a: float | None = None


@dataclass(frozen=True)
class Segment:
    start_s: float
    end_s: float
    ramp_v_per_s: float
    steps: np.ndarray
    dense: object

    def vout(self, time_s):
        return self.dense(time_s)[0]

    def charge(self, time_s):
        return self.dense(time_s)[1]


class Output:
    """The rising-input output equation of one inverter and input transition time, integrated piecewise
    between the break points tn, tp and tau."""

    def __init__(self, inverter, tau_s):
        if not tau_s > 0:
            raise ValueError(f"the input transition time is {tau_s!r} s, not positive")
        self.inverter = inverter
        self.tau_s = tau_s
        self.vdd_v = inverter.vdd_v
        self.nmos = inverter.nmos.law(inverter.vdd_v)
        self.pmos = inverter.pmos.law(inverter.vdd_v)
        self.capacitance_f = inverter.load_f + inverter.miller_f
        self.tn = tau_s * inverter.nmos.vth_v / inverter.vdd_v
        self.tp = tau_s * (1 - inverter.pmos.vth_v / inverter.vdd_v)
        breaks = sorted({0.0, tau_s} | {time for time in (self.tn, self.tp) if 0 < time < tau_s})
        self.segments = []
        vout = self.vdd_v
        for start, end in zip(breaks, breaks[1:]):
            segment = self.integrate(start, end, vout, self.vdd_v / tau_s)
            self.segments.append(segment)
            vout = segment.vout(end)

    def vout(self, time_s):
        for segment in self.segments:
            if segment.start_s <= time_s <= segment.end_s:
                return segment.vout(time_s)
        raise ValueError(f"{time_s!r} s lies outside 0 to tau = {self.tau_s!r} s")

    def input_voltage(self, time_s):
        return self.vdd_v * min(time_s / self.tau_s, 1.0)

    def pmos_current(self, time_s, vout):
        return self.pmos.drain_current(self.vdd_v - self.input_voltage(time_s), self.vdd_v - vout)

    def nmos_current(self, time_s, vout):
        return self.nmos.drain_current(self.input_voltage(time_s), vout)

    def short_circuit_current(self, time_s, vout, ramp_v_per_s):
        return self.pmos_current(time_s, vout) - self.inverter.pmos.cgs_f * ramp_v_per_s

    def integrate(self, start_s, end_s, vout_v, ramp_v_per_s):
        # The ramp is constant over a segment, so the input's corner at tau is a segment boundary and
        # never a point inside a step
        def rate(time_s, state):
            vout = state[0]
            ip = self.pmos_current(time_s, vout)
            current = ip - self.nmos_current(time_s, vout) + self.inverter.miller_f * ramp_v_per_s
            return np.array([current / self.capacitance_f, ip - self.inverter.pmos.cgs_f * ramp_v_per_s])

        found = solve_ivp(rate, (start_s, end_s), [vout_v, 0.0], method="Radau", rtol=RTOL, atol=ATOL,
                          dense_output=True)
        if not found.success:
            raise ArithmeticError(f"solve_ivp stopped between {start_s:.6g} s and {end_s:.6g} s: {found.message}")
        return Segment(start_s, end_s, ramp_v_per_s, found.t, found.sol)

    def crossings(self, segment, function):
        """Times inside the segment where function(time, vout) changes sign strictly between two steps,
        each with the sign it takes after the crossing."""
        values = [function(time, segment.vout(time)) for time in segment.steps]
        found = []
        for (before, after), (left, right) in zip(zip(segment.steps, segment.steps[1:]), zip(values, values[1:])):
            if left * right < 0:
                time = brentq(lambda time: function(time, segment.vout(time)), before, after,
                              xtol=CROSSING_SHARE * self.tau_s)
                found.append((time, 1 if right > 0 else -1))
        return found

    def peak(self, segment, function):
        """The largest value of function(time, vout) in the segment, refined between the steps beside the
        largest step."""
        values = [function(time, segment.vout(time)) for time in segment.steps]
        best = int(np.argmax(values))
        low, high = segment.steps[max(best - 1, 0)], segment.steps[min(best + 1, len(values) - 1)]
        found = minimize_scalar(lambda time: -function(time, segment.vout(time)), bounds=(low, high),
                                method="bounded", options={"xatol": CROSSING_SHARE * self.tau_s})
        return max(values[best], -found.fun)

    def overshoot_end(self):
        back = lambda time, vout: vout - self.vdd_v
        for segment in self.segments:
            for time, sign in self.crossings(segment, back):
                if sign < 0:
                    return time
        # The output may still be above VDD at tau, and only the NMOS, now fully on, brings it back.
        # A discharge of the whole of VDD at the NMOS's full current bounds the time this takes.
        vout = self.vout(self.tau_s)
        if vout <= self.vdd_v:
            return None
        horizon = self.capacitance_f * self.vdd_v / self.inverter.nmos.ido_a
        after = self.integrate(self.tau_s, self.tau_s + horizon, vout, 0.0)
        for time, sign in self.crossings(after, back):
            if sign < 0:
                return time
        return None


def energy(inverter, tau_s, edge="rise"):
    output = Output(inverter.for_edge(edge), tau_s)
    energy_j = 0.0
    upward = []
    downward = []
    peak = -output.inverter.pmos.cgs_f * output.vdd_v / tau_s
    for segment in output.segments:
        # The PMOS is off from tp on, where the short-circuit current is constant and never positive
        if segment.start_s >= output.tp:
            continue
        current = lambda time, vout, ramp=segment.ramp_v_per_s: output.short_circuit_current(time, vout, ramp)
        peak = max(peak, output.peak(segment, current))
        crossings = output.crossings(segment, current)
        upward += [time for time, sign in crossings if sign > 0]
        downward += [time for time, sign in crossings if sign < 0]
        # POSITIVE PART
        # Between two crossings the current keeps its sign, so each charge step counts whole or not at all
        times = [segment.start_s] + [time for time, _ in crossings] + [segment.end_s]
        charges = [segment.charge(time) for time in times]
        energy_j += output.vdd_v * sum(max(0.0, later - earlier) for earlier, later in zip(charges, charges[1:]))
    return Solution(energy_j=float(energy_j), t1=output.overshoot_end(), t2=upward[0] if upward else None,
                    t3=downward[-1] if downward else None, peak_margin_a=float(peak))
