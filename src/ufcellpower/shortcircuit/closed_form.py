import math
from dataclasses import dataclass

from scipy.optimize import brentq

# S is matched at tp/2 only while tp/2 lies this share of the overlap tn..tp past tn. Closer to tn the
# match divides by a vanishing interval, so S is matched at (tn + tp)/2 instead.
SLOPE_MATCH_MARGIN = 0.1
# tsatp to this share of tau
SATURATION_TOLERANCE = 1e-9

# BRANCHES
NO_OVERLAP = "no_overlap"
SLOPE_AT_OVERLAP_MIDDLE = "slope_at_overlap_middle"
TSATP_AFTER_TP = "tsatp_after_tp"
EXPANSION_POINT_CLAMPED = "expansion_point_clamped"
VARIANT_EXPANSION_POINT_CLAMPED = "variant_expansion_point_clamped"
T1_CLAMPED = "t1_clamped"
VARIANT_T1_CLAMPED = "variant_t1_clamped"
OVERSHOOT_PAST_T3 = "overshoot_past_t3"
T1_AFTER_TSATP = "t1_after_tsatp"
SLOPE_NOT_POSITIVE = "slope_not_positive"
T3_BEFORE_T2 = "t3_before_t2"
T2_AFTER_TSATP = "t2_after_tsatp"


@dataclass(frozen=True)
class Result:
    energy_j: float
    tn: float
    tp: float
    tsatp: float
    t1: float
    t1_variant: float
    t2: float
    t3: float
    expansion_point: float
    variant_expansion_point: float
    branches: tuple


def energy(inverter, tau_s, edge="rise"):
    return _Edge(inverter.for_edge(edge), tau_s).result()


def verhulst(t_s, a, b, m, capacitance_f):
    # u = VDD - Vout in region 1; r- comes from r+ r- = -m/b, since (a - root)/2b cancels at small m
    root = math.sqrt(a * a + 4 * b * m)
    upper = (a + root) / (2 * b)
    lower = -2 * m / (a + root)
    decay = math.exp(-b * (upper - lower) * t_s / capacitance_f)
    return upper * lower * (decay - 1) / (lower * decay - upper)


def _saturation(law, vgs_v):
    # VDS = VDO saturates the device at any drive, and VD0'/VDO = (ID0'/IDO)^(1/2)
    current = law.drain_current(vgs_v, law.vdo_v)
    return current, law.vdo_v * math.sqrt(current / law.ido_a)


class _Edge:
    def __init__(self, inverter, tau_s):
        # The expansion point clamped to tp puts a zero drive under the exponent alpha - 1
        if min(inverter.nmos.alpha, inverter.pmos.alpha) < 1:
            raise ValueError(f"the closed form takes alpha of 1 or more, not {inverter.nmos.alpha!r} "
                             f"and {inverter.pmos.alpha!r}")
        self.tau = tau_s
        self.vdd = inverter.vdd_v
        self.nmos = inverter.nmos.law(self.vdd)
        self.pmos = inverter.pmos.law(self.vdd)
        self.capacitance = inverter.load_f + inverter.miller_f
        self.miller_current = inverter.miller_f * self.vdd / tau_s
        self.gate_current = inverter.pmos.cgs_f * self.vdd / tau_s
        self.tn = tau_s * self.nmos.vth_v / self.vdd
        self.tp = tau_s * (1 - self.pmos.vth_v / self.vdd)
        self.branches = []

    # DEVICES

    def source_gate_p(self, t):
        return self.vdd * (1 - t / self.tau)

    def drive_n(self, t):
        return (t - self.tn) / (self.tau - self.tn)

    def drive_p(self, t):
        return (self.tp - t) / self.tp

    def current_n(self, t):
        return _saturation(self.nmos, self.vdd * t / self.tau)[0]

    def current_p(self, t):
        return _saturation(self.pmos, self.source_gate_p(t))[0]

    def charge_n(self, t):
        # saturated NMOS from tn to t
        law = self.nmos
        return law.ido_a * (self.tau - self.tn) * self.drive_n(t) ** (law.alpha + 1) / (law.alpha + 1)

    def charge_p(self, t):
        # saturated PMOS from t to tp
        law = self.pmos
        return law.ido_a * self.tp * self.drive_p(t) ** (law.alpha + 1) / (law.alpha + 1)

    def rate_n(self, t):
        law = self.nmos
        return law.alpha * law.ido_a * self.drive_n(t) ** (law.alpha - 1) / (self.tau - self.tn)

    def rate_p(self, t):
        law = self.pmos
        return -law.alpha * law.ido_a * self.drive_p(t) ** (law.alpha - 1) / self.tp

    # OUTPUT
    # Regions 2 and 3 integrate equation (1) exactly with their own currents: the PMOS ramp, each
    # saturated device as a power of its drive, and the Miller current as a constant.

    def region_two(self, t, slope):
        elapsed = t - self.tn
        charge = ((self.start_current + self.miller_current) * elapsed + slope * elapsed * elapsed / 2
                  - self.charge_n(t))
        return self.vout_tn + charge / self.capacitance

    def region_three(self, t):
        charge = (self.miller_current * (t - self.tsatp) + self.charge_p(self.tsatp) - self.charge_p(t)
                  - self.charge_n(t) + self.charge_n(self.tsatp))
        return self.vout_tsatp + charge / self.capacitance

    def vout(self, t):
        if t <= self.tsatp:
            return self.region_two(t, self.slope)
        return self.region_three(t)

    def derivatives(self, t):
        if t <= self.tsatp:
            current_p, rate_p = self.start_current + self.slope * (t - self.tn), self.slope
        else:
            current_p, rate_p = self.current_p(t), self.rate_p(t)
        first = (current_p - self.current_n(t) + self.miller_current) / self.capacitance
        second = (rate_p - self.rate_n(t)) / self.capacitance
        return first, second

    # REGION 1

    def overshoot(self):
        current, voltage = _saturation(self.pmos, self.source_gate_p(self.tn / 2))
        u = verhulst(self.tn, 2 * current / voltage, current / voltage**2, self.miller_current, self.capacitance)
        self.vout_tn = self.vdd - u
        self.start_current = self.pmos.drain_current(self.source_gate_p(self.tn), u)

    # REGION 2

    def match_slope(self):
        match = self.tp / 2
        if match - self.tn < SLOPE_MATCH_MARGIN * (self.tp - self.tn):
            match = (self.tn + self.tp) / 2
            self.branches.append(SLOPE_AT_OVERLAP_MIDDLE)
        span = match - self.tn
        # Vout at the match falls linearly with S, so the match is a quadratic in x = VDS/VD0' there
        unramped = self.vdd - self.region_two(match, 0.0)
        per_slope = span * span / (2 * self.capacitance)
        current, voltage = _saturation(self.pmos, self.source_gate_p(match))
        linear = 2 * current + span * voltage / per_slope
        constant = self.start_current + span * unramped / per_slope
        if constant < linear - current:
            u = voltage * 2 * constant / (linear + math.sqrt(linear * linear - 4 * current * constant))
        else:
            u = unramped - per_slope * (current - self.start_current) / span
        self.slope = (self.pmos.drain_current(self.source_gate_p(match), u) - self.start_current) / span

    def saturate(self):
        def margin(t):
            return self.vdd - self.region_two(t, self.slope) - _saturation(self.pmos, self.source_gate_p(t))[1]

        if margin(self.tp) <= 0:
            self.tsatp = self.tp
            self.branches.append(TSATP_AFTER_TP)
        else:
            self.tsatp = brentq(margin, self.tn, self.tp, xtol=SATURATION_TOLERANCE * self.tau)
        self.vout_tsatp = self.region_two(self.tsatp, self.slope)

    # CROSSING TIMES

    def expansion_point(self, point, branch):
        if point > self.tp:
            self.branches.append(branch)
            return self.tp
        return point

    def end_of_overshoot(self, point, branch):
        first, second = self.derivatives(point)
        offset = self.vout(point) - self.vdd
        # falling root of offset + first d + second d^2/2, in the form free of cancellation
        discriminant = first * first - 2 * second * offset
        real = discriminant >= 0 and math.sqrt(discriminant) != first
        if real:
            t = point + 2 * offset / (math.sqrt(discriminant) - first)
        elif second != 0:
            # a complex pair stands for its real part, where the quadratic comes closest to VDD
            t = point - first / second
        else:
            t = math.inf
        if not real or not self.tn <= t <= self.t3:
            self.branches.append(branch)
        return min(max(t, self.tn), self.t3), t > self.t3

    def end_of_gate_current(self):
        law = self.pmos
        return self.tp * (1 - (self.gate_current / law.ido_a) ** (1 / law.alpha))

    # ENERGY

    def result(self):
        if self.tn >= self.tp:
            self.branches += [NO_OVERLAP, EXPANSION_POINT_CLAMPED, VARIANT_EXPANSION_POINT_CLAMPED]
            return self.finish(0.0, tsatp=self.tp, t1=self.tp, t1_variant=self.tp, t2=self.tp, t3=self.tp,
                               expansion_point=self.tp, variant_expansion_point=self.tp)
        self.overshoot()
        self.match_slope()
        self.saturate()
        times = dict(tsatp=self.tsatp, t3=self.end_of_gate_current(),
                     expansion_point=self.expansion_point(1.5 * self.tn, EXPANSION_POINT_CLAMPED),
                     variant_expansion_point=self.expansion_point(2 * self.tn, VARIANT_EXPANSION_POINT_CLAMPED))
        self.t3 = times["t3"]
        if self.t3 <= self.tn:
            self.branches.append(T3_BEFORE_T2)
            return self.finish(0.0, t1=self.tn, t1_variant=self.tn, t2=self.tn, **times)
        t1, past_t3 = self.end_of_overshoot(times["expansion_point"], T1_CLAMPED)
        times["t1_variant"] = self.end_of_overshoot(times["variant_expansion_point"], VARIANT_T1_CLAMPED)[0]
        if past_t3:
            self.branches.append(OVERSHOOT_PAST_T3)
            return self.finish(0.0, t1=t1, t2=self.t3, **times)
        # The overshoot ends with the PMOS saturated: no ramp, and the saturated current exceeds the Cgsp
        # current at once, since t1 lies before t3
        if t1 >= self.tsatp:
            self.branches.append(T1_AFTER_TSATP)
            return self.finish(self.vdd * self.saturated_charge(t1), t1=t1, t2=t1, **times)
        middle = (t1 + self.tsatp) / 2
        current = self.pmos.drain_current(self.source_gate_p(middle), self.vdd - self.region_two(middle, self.slope))
        slope = current / (middle - t1)
        if slope <= 0:
            self.branches.append(SLOPE_NOT_POSITIVE)
            return self.finish(0.0, t1=t1, t2=self.t3, **times)
        t2 = t1 + self.gate_current / slope
        if t2 >= self.t3:
            self.branches.append(T3_BEFORE_T2)
            return self.finish(0.0, t1=t1, t2=t2, **times)
        if t2 > self.tsatp:
            self.branches.append(T2_AFTER_TSATP)
            return self.finish(self.vdd * self.saturated_charge(t2), t1=t1, t2=t2, **times)
        ramp = slope * (self.tsatp - t2) ** 2 / 2
        return self.finish(self.vdd * (ramp + self.saturated_charge(self.tsatp)), t1=t1, t2=t2, **times)

    def saturated_charge(self, start):
        # charge of Ip - Cgsp VDD/tau from start to t3; empty when tsatp lies past t3
        if start >= self.t3:
            return 0.0
        return self.charge_p(start) - self.charge_p(self.t3) - self.gate_current * (self.t3 - start)

    def finish(self, energy_j, **times):
        return Result(energy_j=energy_j, tn=self.tn, tp=self.tp, branches=tuple(self.branches), **times)
