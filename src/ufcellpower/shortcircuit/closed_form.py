import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

# Regions 1 and 2 each in this many segments. The study of reports/closed_form.md chose it: the smallest
# count from which every larger count of the study holds the bound at every judged point and matches every
# zero.
SEGMENTS = 48

# S is matched at tp/2 only while tp/2 lies this share of the overlap tn..tp past tn. Closer to tn the
# match divides by a vanishing interval, so S is matched at (tn + tp)/2 instead.
SLOPE_MATCH_MARGIN = 0.1
# tsatp and the crossings of the short-circuit current to this share of tau
SATURATION_TOLERANCE = 1e-9
# The short-circuit current and the saturation margin are sampled this many times a segment before their
# crossings are refined
CROSSING_SAMPLES = 8
# A segment whose solution grows without bound is searched for tsatp up to this share of the way to the pole
POLE_SHARE = 1 - 1e-9
GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(5)

# ROOT FORMS OF A SEGMENT
REAL_ROOTS = "real_roots"
COMPLEX_ROOTS = "complex_roots"
COINCIDING_ROOTS = "coinciding_roots"

# BRANCHES
NO_OVERLAP = "no_overlap"
TSATP_AFTER_TP = "tsatp_after_tp"
EXPANSION_POINT_CLAMPED = "expansion_point_clamped"
VARIANT_EXPANSION_POINT_CLAMPED = "variant_expansion_point_clamped"
T1_CLAMPED = "t1_clamped"
VARIANT_T1_CLAMPED = "variant_t1_clamped"
OVERSHOOT_PAST_T3 = "overshoot_past_t3"
T3_BEFORE_T2 = "t3_before_t2"
# the document's form only
SLOPE_AT_OVERLAP_MIDDLE = "slope_at_overlap_middle"
T1_AFTER_TSATP = "t1_after_tsatp"
SLOPE_NOT_POSITIVE = "slope_not_positive"
T2_AFTER_TSATP = "t2_after_tsatp"
# the segmented form only
NO_CROSSING = "no_crossing"
TSATP_AFTER_T3 = "tsatp_after_t3"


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
    pieces: tuple


def energy(inverter, tau_s, edge="rise", segments=SEGMENTS, region_one_segments=None):
    """E_sc with regions 1 and 2 in segments each, or region 1 in region_one_segments where given."""
    region_one_segments = segments if region_one_segments is None else region_one_segments
    for count in (segments, region_one_segments):
        if not (isinstance(count, int) and not isinstance(count, bool) and count >= 1):
            raise ValueError(f"a region takes a whole number of segments from 1, not {count!r}")
    return SegmentedForm(inverter.for_edge(edge), tau_s, segments, region_one_segments).result()


def document_energy(inverter, tau_s, edge="rise"):
    return DocumentForm(inverter.for_edge(edge), tau_s).result()


# VERHULST EQUATION
# (Co + CM) du/dt = b u^2 - a u + c with constant coefficients. With p = a/2b, v = u - p and
# q = c - a^2/4b the equation is (Co + CM) dv/dt = b v^2 + q, whose flow is the Moebius map
#     v(t) = (v0 + (q t/C) r) / (1 - v0 (b t/C) r),   x = sqrt(|q| b) t/C,
# with r = tanh(x)/x for real roots (q < 0), tan(x)/x for complex roots (q > 0) and 1 where they coincide.
# Written with r, the three forms join continuously as q changes sign.

def root_form(a, b, c):
    excess = c - a * a / (4 * b)
    if excess < 0:
        return REAL_ROOTS
    return COMPLEX_ROOTS if excess > 0 else COINCIDING_ROOTS


def _ratio(form, x):
    if form == COINCIDING_ROOTS or x == 0:
        return 1.0
    return (math.tanh(x) if form == REAL_ROOTS else math.tan(x)) / x


def verhulst(t_s, start_v, a, b, c, capacitance_f):
    """u at t_s from u(0) = start_v. Past pole(...) the map has left the solution and means nothing."""
    centre = a / (2 * b)
    excess = c - a * a / (4 * b)
    form = root_form(a, b, c)
    offset = start_v - centre
    ratio = _ratio(form, math.sqrt(abs(excess) * b) * t_s / capacitance_f)
    scaled = t_s / capacitance_f * ratio
    return centre + (offset + excess * scaled) / (1 - offset * b * scaled)


def pole(start_v, a, b, c, capacitance_f):
    """Time from the start at which u grows without bound, or infinity."""
    centre = a / (2 * b)
    excess = c - a * a / (4 * b)
    offset = start_v - centre
    form = root_form(a, b, c)
    if form == COMPLEX_ROOTS:
        half_width = math.sqrt(excess / b)
        angle = math.pi / 2 - math.atan2(offset, half_width)
        return angle * capacitance_f / math.sqrt(excess * b)
    if form == REAL_ROOTS:
        half_width = math.sqrt(-excess / b)
        if offset <= half_width:
            return math.inf
        return math.atanh(half_width / offset) * capacitance_f / math.sqrt(-excess * b)
    return capacitance_f / (b * offset) if offset > 0 else math.inf


def gauss_legendre(function, start, end):
    half = (end - start) / 2
    middle = (end + start) / 2
    return half * sum(weight * function(middle + half * node) for node, weight in zip(GAUSS_NODES, GAUSS_WEIGHTS))


def _saturation(law, vgs_v):
    # VDS = VDO saturates the device at any drive, and VD0'/VDO = (ID0'/IDO)^(1/2)
    current = law.drain_current(vgs_v, law.vdo_v)
    return current, law.vdo_v * math.sqrt(current / law.ido_a)


# PIECES OF REGION 2

@dataclass(frozen=True)
class Line:
    """A stretch of region 2 where the PMOS current is a line in time, as in the document's form."""
    start: float
    end: float
    vout: float
    current: float
    slope: float

    def output(self, edge, t):
        elapsed = t - self.start
        charge = ((self.current + edge.miller_current) * elapsed + self.slope * elapsed * elapsed / 2
                  - edge.charge_n(t) + edge.charge_n(self.start))
        return self.vout + charge / edge.capacitance

    def derivatives(self, edge, t):
        current_p = self.current + self.slope * (t - self.start)
        first = (current_p - edge.current_n(t) + edge.miller_current) / edge.capacitance
        return first, (self.slope - edge.rate_n(t)) / edge.capacitance


@dataclass(frozen=True)
class Segment:
    """A stretch of region 2 where (Co + CM) du/dt = b u^2 - a u + c, u = VDD - Vout, holds with the PMOS's
    ID0' and VD0' frozen at its middle and the saturated NMOS current at its mean."""
    start: float
    end: float
    start_v: float
    a: float
    b: float
    c: float
    capacitance: float

    @property
    def form(self):
        return root_form(self.a, self.b, self.c)

    @property
    def pole(self):
        return self.start + pole(self.start_v, self.a, self.b, self.c, self.capacitance)

    def u(self, t):
        return verhulst(t - self.start, self.start_v, self.a, self.b, self.c, self.capacitance)

    def output(self, edge, t):
        return edge.vdd - self.u(t)

    def derivatives(self, edge, t):
        u = self.u(t)
        rate = (self.b * u * u - self.a * u + self.c) / self.capacitance
        return -rate, -(2 * self.b * u - self.a) * rate / self.capacitance


class _Edge:
    def __init__(self, inverter, tau_s):
        # The expansion point clamped to tp puts a zero drive under the exponent alpha - 1
        if min(inverter.nmos.alpha, inverter.pmos.alpha) < 1:
            raise ValueError(f"the closed form takes alpha of 1 or more, not {inverter.nmos.alpha!r} "
                             f"and {inverter.pmos.alpha!r}")
        if not tau_s > 0:
            raise ValueError(f"the input transition time is {tau_s!r} s, not positive")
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
        self.pieces = []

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

    def saturation_voltage_p(self, t):
        return _saturation(self.pmos, self.source_gate_p(t))[1]

    def law_p(self, t, vout):
        return self.pmos.drain_current(self.source_gate_p(t), self.vdd - vout)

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
    # Region 3 integrates equation (1) exactly with each saturated device as a power of its drive and the
    # Miller current as a constant.

    def region_three(self, t):
        charge = (self.miller_current * (t - self.tsatp) + self.charge_p(self.tsatp) - self.charge_p(t)
                  - self.charge_n(t) + self.charge_n(self.tsatp))
        return self.vout_tsatp + charge / self.capacitance

    def piece_at(self, t):
        for piece in self.pieces:
            if t <= piece.end:
                return piece
        return self.pieces[-1]

    def vout(self, t):
        if t <= self.tsatp:
            return self.piece_at(t).output(self, t)
        return self.region_three(t)

    def derivatives(self, t):
        if t <= self.tsatp:
            return self.piece_at(t).derivatives(self, t)
        first = (self.current_p(t) - self.current_n(t) + self.miller_current) / self.capacitance
        return first, (self.rate_p(t) - self.rate_n(t)) / self.capacitance

    def saturation_margin(self, piece, t):
        # u less VD0' of the PMOS, positive once it saturates
        return self.vdd - piece.output(self, t) - self.saturation_voltage_p(t)

    def close_region_two(self, last, tsatp):
        self.pieces.append(replace(last, end=tsatp))
        self.tsatp = tsatp
        self.vout_tsatp = last.output(self, tsatp)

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

    def overshoot_ends(self, times):
        t1, past_t3 = self.end_of_overshoot(times["expansion_point"], T1_CLAMPED)
        times["t1"] = t1
        times["t1_variant"] = self.end_of_overshoot(times["variant_expansion_point"], VARIANT_T1_CLAMPED)[0]
        return past_t3

    # ENERGY

    def result(self):
        if self.tn >= self.tp:
            self.branches += [NO_OVERLAP, EXPANSION_POINT_CLAMPED, VARIANT_EXPANSION_POINT_CLAMPED]
            return self.finish(0.0, tsatp=self.tp, t1=self.tp, t1_variant=self.tp, t2=self.tp, t3=self.tp,
                               expansion_point=self.tp, variant_expansion_point=self.tp)
        self.overshoot()
        self.region_two()
        self.t3 = self.end_of_gate_current()
        times = dict(tsatp=self.tsatp, t3=self.t3,
                     expansion_point=self.expansion_point(1.5 * self.tn, EXPANSION_POINT_CLAMPED),
                     variant_expansion_point=self.expansion_point(2 * self.tn, VARIANT_EXPANSION_POINT_CLAMPED))
        if self.t3 <= self.tn:
            self.branches.append(T3_BEFORE_T2)
            return self.finish(0.0, t1=self.tn, t1_variant=self.tn, t2=self.tn, **times)
        return self.window(times)

    def saturated_charge(self, start):
        # charge of Ip - Cgsp VDD/tau from start to t3; empty when start lies past t3
        if start >= self.t3:
            return 0.0
        return self.charge_p(start) - self.charge_p(self.t3) - self.gate_current * (self.t3 - start)

    def finish(self, energy_j, **times):
        return Result(energy_j=energy_j, tn=self.tn, tp=self.tp, branches=tuple(self.branches),
                      pieces=tuple(self.pieces), **times)


class DocumentForm(_Edge):
    """The reference document's form: region 1 frozen at tn/2, one line through region 2 matched at tp/2,
    and the S' ramp from t1."""

    def overshoot(self):
        current, voltage = _saturation(self.pmos, self.source_gate_p(self.tn / 2))
        u = verhulst(self.tn, 0.0, 2 * current / voltage, current / voltage**2, -self.miller_current,
                     self.capacitance)
        self.vout_tn = self.vdd - u
        self.start_current = self.pmos.drain_current(self.source_gate_p(self.tn), u)

    def matched(self, point):
        """The line from tn that carries the law's current there and meets the PMOS law at point along its
        own output."""
        start, vout, current = self.tn, self.vout_tn, self.start_current
        span = point - start
        unramped = self.vdd - Line(start, self.tp, vout, current, 0.0).output(self, point)
        per_slope = span * span / (2 * self.capacitance)
        saturated, voltage = _saturation(self.pmos, self.source_gate_p(point))
        # VDS at the point falls linearly with the slope, so the match is a quadratic in x = VDS/VD0'
        linear = 2 * saturated + span * voltage / per_slope
        constant = current + span * unramped / per_slope
        if constant < linear - saturated:
            u = voltage * 2 * constant / (linear + math.sqrt(linear * linear - 4 * saturated * constant))
        else:
            u = unramped - per_slope * (saturated - current) / span
        slope = (self.pmos.drain_current(self.source_gate_p(point), u) - current) / span
        return Line(start, self.tp, vout, current, slope)

    def region_two(self):
        match = self.tp / 2
        if match - self.tn < SLOPE_MATCH_MARGIN * (self.tp - self.tn):
            match = (self.tn + self.tp) / 2
            self.branches.append(SLOPE_AT_OVERLAP_MIDDLE)
        line = self.matched(match)
        if self.saturation_margin(line, self.tp) <= 0:
            self.branches.append(TSATP_AFTER_TP)
            self.close_region_two(line, self.tp)
        else:
            tsatp = brentq(lambda t: self.saturation_margin(line, t), line.start, line.end,
                           xtol=SATURATION_TOLERANCE * self.tau)
            self.close_region_two(line, tsatp)

    def window(self, times):
        past_t3 = self.overshoot_ends(times)
        t1 = times["t1"]
        if past_t3:
            self.branches.append(OVERSHOOT_PAST_T3)
            return self.finish(0.0, t2=self.t3, **times)
        # The overshoot ends with the PMOS saturated: no ramp, and the saturated current exceeds the Cgsp
        # current at once, since t1 lies before t3
        if t1 >= self.tsatp:
            self.branches.append(T1_AFTER_TSATP)
            return self.finish(self.vdd * self.saturated_charge(t1), t2=t1, **times)
        middle = (t1 + self.tsatp) / 2
        slope = self.law_p(middle, self.vout(middle)) / (middle - t1)
        if slope <= 0:
            self.branches.append(SLOPE_NOT_POSITIVE)
            return self.finish(0.0, t2=self.t3, **times)
        t2 = t1 + self.gate_current / slope
        if t2 >= self.t3:
            self.branches.append(T3_BEFORE_T2)
            return self.finish(0.0, t2=t2, **times)
        if t2 > self.tsatp:
            self.branches.append(T2_AFTER_TSATP)
            return self.finish(self.vdd * self.saturated_charge(t2), t2=t2, **times)
        ramp = slope * (self.tsatp - t2) ** 2 / 2
        return self.finish(self.vdd * (ramp + self.saturated_charge(self.tsatp)), t2=t2, **times)


class SegmentedForm(_Edge):
    """Regions 1 and 2 marched in segments of equal length, each solving its own Verhulst equation from the
    value carried over, and the window by quadrature segment by segment."""

    def __init__(self, inverter, tau_s, segments, region_one_segments=None):
        super().__init__(inverter, tau_s)
        self.segments = segments
        self.region_one_segments = segments if region_one_segments is None else region_one_segments

    def overshoot(self):
        # Region 1 in segments too, since a PMOS of large alpha weakens several times between t = 0 and tn
        # and one piece frozen at tn/2 misses the overshoot that region 2 starts from
        count = self.region_one_segments
        length = self.tn / count
        u = 0.0
        for index in range(count):
            start = index * length
            end = self.tn if index == count - 1 else (index + 1) * length
            current, voltage = _saturation(self.pmos, self.source_gate_p((start + end) / 2))
            u = verhulst(end - start, u, 2 * current / voltage, current / voltage**2, -self.miller_current,
                         self.capacitance)
        self.vout_tn = self.vdd - u

    def segment(self, start, end, start_v):
        current, voltage = _saturation(self.pmos, self.source_gate_p((start + end) / 2))
        mean_n = (self.charge_n(end) - self.charge_n(start)) / (end - start)
        return Segment(start, end, start_v, a=2 * current / voltage, b=current / voltage**2,
                       c=mean_n - self.miller_current, capacitance=self.capacitance)

    def region_two(self):
        length = (self.tp - self.tn) / self.segments
        start, u = self.tn, self.vdd - self.vout_tn
        for index in range(self.segments):
            end = self.tp if index == self.segments - 1 else self.tn + (index + 1) * length
            segment = self.segment(start, end, u)
            tsatp = self.saturation_time(segment)
            if tsatp is not None:
                self.close_region_two(segment, tsatp)
                return
            self.pieces.append(segment)
            start, u = end, segment.u(end)
        # The march reached tp with the PMOS linear throughout
        self.branches.append(TSATP_AFTER_TP)
        self.tsatp = self.tp
        self.vout_tsatp = self.vdd - u

    def saturation_time(self, segment):
        """The first time in the segment where u reaches VD0' of the PMOS, or None."""
        # Where the solution has a pole inside the segment, u passes every VD0' before it
        end = min(segment.end, segment.start + (segment.pole - segment.start) * POLE_SHARE)
        times = np.linspace(segment.start, end, CROSSING_SAMPLES + 1).tolist()
        margins = [self.saturation_margin(segment, t) for t in times]
        for (before, after), (left, right) in zip(zip(times, times[1:]), zip(margins, margins[1:])):
            if left < 0 <= right:
                if right == 0:
                    return after
                return brentq(lambda t: self.saturation_margin(segment, t), before, after,
                              xtol=SATURATION_TOLERANCE * self.tau)
        return None

    def short_circuit_current(self, t):
        return self.law_p(t, self.vout(t)) - self.gate_current

    def spans(self, start, end):
        """The parts of start..end that each piece of region 2 covers."""
        found = []
        for piece in self.pieces:
            low, high = max(start, piece.start), min(end, piece.end)
            if low < high:
                found.append((low, high))
        return found

    def window_charge(self, start, end):
        # five-point Gauss-Legendre in each segment, where the current is smooth
        return sum(gauss_legendre(self.short_circuit_current, low, high) for low, high in self.spans(start, end))

    def crossings(self, end):
        """Upward and downward crossings of the short-circuit current between tn and end."""
        samples = {self.tn, end}
        for low, high in self.spans(self.tn, end):
            samples.update(np.linspace(low, high, CROSSING_SAMPLES + 1).tolist())
        times = sorted(samples)
        values = [self.short_circuit_current(t) for t in times]
        upward, downward = [], []
        for (before, after), (left, right) in zip(zip(times, times[1:]), zip(values, values[1:])):
            if (left <= 0) == (right <= 0):
                continue
            found = brentq(self.short_circuit_current, before, after, xtol=SATURATION_TOLERANCE * self.tau)
            (upward if right > 0 else downward).append(found)
        return upward, downward

    def window(self, times):
        self.overshoot_ends(times)
        if self.vout(self.t3) >= self.vdd:
            self.branches.append(OVERSHOOT_PAST_T3)
            return self.finish(0.0, t2=self.t3, **times)
        if self.tsatp < self.t3:
            upward, _ = self.crossings(self.tsatp)
            # Isc at tsatp is the saturated current less the Cgsp current, positive before t3, so only
            # rounding can hide the crossing
            t2 = upward[0] if upward else self.tsatp
            charge = self.window_charge(t2, self.tsatp) + self.saturated_charge(self.tsatp)
            return self.finish(self.vdd * charge, t2=t2, **times)
        # The window closes in region 2, where the linear current falls back below the Cgsp current
        self.branches.append(TSATP_AFTER_T3)
        upward, downward = self.crossings(self.t3)
        if not upward:
            self.branches.append(NO_CROSSING)
            return self.finish(0.0, t2=self.t3, **times)
        t2 = upward[0]
        closing = [t for t in downward if t > t2]
        window_end = closing[0] if closing else self.t3
        return self.finish(self.vdd * self.window_charge(t2, window_end), t2=t2, **times)
