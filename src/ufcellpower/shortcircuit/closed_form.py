import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

# Region 2 in this many segments, its last found again this many times. The study of
# reports/closed_form.md chose them: the smallest count from which every larger count of the study holds
# the bound at every judged point, at Table I and at each supply of the study.
SEGMENTS = 96
PASSES = 1

# S is matched at tp/2 only while tp/2 lies this share of the overlap tn..tp past tn. Closer to tn the
# match divides by a vanishing interval, so S is matched at (tn + tp)/2 instead.
SLOPE_MATCH_MARGIN = 0.1
# tsatp and the crossings of the short-circuit current to this share of tau
SATURATION_TOLERANCE = 1e-9
# The short-circuit current is sampled this many times a segment before its crossings are refined
CROSSING_SAMPLES = 8
GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(5)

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
MATCH_IN_SATURATION = "match_in_saturation"
PASS_NOT_SETTLED = "pass_not_settled"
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


@dataclass(frozen=True)
class Piece:
    """A stretch of region 2 where the PMOS current is a line in time."""
    start: float
    end: float
    vout: float
    current: float
    slope: float
    linear: bool = True


def energy(inverter, tau_s, edge="rise", segments=SEGMENTS, passes=PASSES):
    if not (isinstance(segments, int) and segments >= 1 and isinstance(passes, int) and passes >= 0):
        raise ValueError(f"region 2 takes a whole number of segments from 1 and of passes from 0, not "
                         f"{segments!r} and {passes!r}")
    return SegmentedForm(inverter.for_edge(edge), tau_s, segments, passes).result()


def document_energy(inverter, tau_s, edge="rise"):
    return DocumentForm(inverter.for_edge(edge), tau_s).result()


def verhulst(t_s, a, b, m, capacitance_f):
    # u = VDD - Vout in region 1; r- comes from r+ r- = -m/b, since (a - root)/2b cancels at small m
    root = math.sqrt(a * a + 4 * b * m)
    upper = (a + root) / (2 * b)
    lower = -2 * m / (a + root)
    decay = math.exp(-b * (upper - lower) * t_s / capacitance_f)
    return upper * lower * (decay - 1) / (lower * decay - upper)


def gauss_legendre(function, start, end):
    half = (end - start) / 2
    middle = (end + start) / 2
    return half * sum(weight * function(middle + half * node) for node, weight in zip(GAUSS_NODES, GAUSS_WEIGHTS))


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
    # Regions 2 and 3 integrate equation (1) exactly with their own currents: the PMOS line of each
    # piece, each saturated device as a power of its drive, and the Miller current as a constant.

    def piece_vout(self, piece, t):
        elapsed = t - piece.start
        charge = ((piece.current + self.miller_current) * elapsed + piece.slope * elapsed * elapsed / 2
                  - self.charge_n(t) + self.charge_n(piece.start))
        return piece.vout + charge / self.capacitance

    def piece_margin(self, piece, t):
        return self.vdd - self.piece_vout(piece, t) - self.saturation_voltage_p(t)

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
            return self.piece_vout(self.piece_at(t), t)
        return self.region_three(t)

    def derivatives(self, t):
        if t <= self.tsatp:
            piece = self.piece_at(t)
            current_p, rate_p = piece.current + piece.slope * (t - piece.start), piece.slope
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

    def matched(self, start, end, vout, current, point):
        """The piece from start that carries current there and meets the PMOS law at point along its
        own output."""
        span = point - start
        unramped = self.vdd - self.piece_vout(Piece(start, end, vout, current, 0.0), point)
        per_slope = span * span / (2 * self.capacitance)
        saturated, voltage = _saturation(self.pmos, self.source_gate_p(point))
        # VDS at the point falls linearly with the slope, so the match is a quadratic in x = VDS/VD0'
        linear = 2 * saturated + span * voltage / per_slope
        constant = current + span * unramped / per_slope
        on_linear_law = constant < linear - saturated
        if on_linear_law:
            u = voltage * 2 * constant / (linear + math.sqrt(linear * linear - 4 * saturated * constant))
        else:
            u = unramped - per_slope * (saturated - current) / span
        slope = (self.pmos.drain_current(self.source_gate_p(point), u) - current) / span
        return Piece(start, end, vout, current, slope, on_linear_law)

    def saturation_time(self, piece):
        return brentq(lambda t: self.piece_margin(piece, t), piece.start, piece.end,
                      xtol=SATURATION_TOLERANCE * self.tau)

    def close_region_two(self, last, tsatp):
        self.pieces.append(replace(last, end=tsatp))
        self.tsatp = tsatp
        self.vout_tsatp = self.piece_vout(last, tsatp)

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
    """The reference document's form: one line through region 2 matched at tp/2, and the S' ramp from t1."""

    def region_two(self):
        match = self.tp / 2
        if match - self.tn < SLOPE_MATCH_MARGIN * (self.tp - self.tn):
            match = (self.tn + self.tp) / 2
            self.branches.append(SLOPE_AT_OVERLAP_MIDDLE)
        line = self.matched(self.tn, self.tp, self.vout_tn, self.start_current, match)
        if self.piece_margin(line, self.tp) <= 0:
            self.branches.append(TSATP_AFTER_TP)
            self.close_region_two(line, self.tp)
        else:
            self.close_region_two(line, self.saturation_time(line))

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
    """Region 2 marched from tn in segments of equal length, and the window by quadrature."""

    def __init__(self, inverter, tau_s, segments, passes):
        super().__init__(inverter, tau_s)
        self.segments = segments
        self.passes = passes

    def region_two(self):
        length = (self.tp - self.tn) / self.segments
        start, vout = self.tn, self.vout_tn
        for index in range(self.segments):
            end = self.tp if index == self.segments - 1 else self.tn + (index + 1) * length
            # Each segment starts from the law's current on the output so far. Carrying the last
            # segment's current over instead makes each correct the last one's error, and the errors grow.
            current = self.law_p(start, vout)
            piece = self.matched(start, end, vout, current, (start + end) / 2)
            if self.piece_margin(piece, end) < 0:
                self.pieces.append(piece)
                start, vout = end, self.piece_vout(piece, end)
                continue
            self.saturating_segment(piece)
            return
        # The march reached tp with the PMOS linear throughout
        self.branches.append(TSATP_AFTER_TP)
        self.tsatp = self.tp
        self.vout_tsatp = vout

    def saturating_segment(self, piece):
        # Matched again at the middle of the unsaturated part, since past tsatp the linear law no longer
        # holds. A pass whose line no longer saturates inside the segment is dropped with the later ones.
        tsatp = self.saturation_time(piece)
        for _ in range(self.passes):
            trial = self.matched(piece.start, piece.end, piece.vout, piece.current, (piece.start + tsatp) / 2)
            if self.piece_margin(trial, piece.end) < 0:
                self.branches.append(PASS_NOT_SETTLED)
                break
            piece, tsatp = trial, self.saturation_time(trial)
        if not piece.linear:
            self.branches.append(MATCH_IN_SATURATION)
        self.close_region_two(piece, tsatp)

    def short_circuit_current(self, t):
        return self.law_p(t, self.vout(t)) - self.gate_current

    def crossings(self, end):
        """Upward and downward crossings of the short-circuit current between tn and end."""
        samples = {self.tn, end}
        for piece in self.pieces:
            if piece.start < end:
                samples.update(np.linspace(piece.start, min(piece.end, end), CROSSING_SAMPLES + 1).tolist())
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
            charge = gauss_legendre(self.short_circuit_current, t2, self.tsatp) + self.saturated_charge(self.tsatp)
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
        return self.finish(self.vdd * gauss_legendre(self.short_circuit_current, t2, window_end), t2=t2, **times)
