import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest
from numpy.polynomial import Polynomial
from scipy.integrate import quad

from ufcellpower.shortcircuit import closed_form, solver
from ufcellpower.shortcircuit.closed_form import (
    EXPANSION_POINT_CLAMPED, MATCH_IN_SATURATION, NO_CROSSING, NO_OVERLAP, OVERSHOOT_PAST_T3, PASS_NOT_SETTLED,
    SLOPE_AT_OVERLAP_MIDDLE, SLOPE_MATCH_MARGIN, SLOPE_NOT_POSITIVE, T1_AFTER_TSATP, T1_CLAMPED, T2_AFTER_TSATP,
    T3_BEFORE_T2, TSATP_AFTER_T3, TSATP_AFTER_TP, VARIANT_EXPANSION_POINT_CLAMPED, Piece, SegmentedForm,
    gauss_legendre, verhulst)
from ufcellpower.shortcircuit.inverter import Device, Inverter
from ufcellpower.shortcircuit.table_i import inverter as table_i_inverter

ROOT = Path(__file__).resolve().parents[2]
TABLE_I = table_i_inverter(ROOT, 2.5, 130e-15)
NMOS, PMOS = TABLE_I.nmos, TABLE_I.pmos
SWEEP_S = np.geomspace(0.1e-9, 5e-9, 12)
ZERO = {NO_OVERLAP, OVERSHOOT_PAST_T3, SLOPE_NOT_POSITIVE, T3_BEFORE_T2}


def table_i(vdd_v=2.5, load_f=130e-15, nmos=None, pmos=None):
    return Inverter(dataclasses.replace(NMOS, **(nmos or {})), dataclasses.replace(PMOS, **(pmos or {})),
                    vdd_v, load_f)


def check(result):
    times = [getattr(result, field.name) for field in dataclasses.fields(result) if field.name not in ("branches", "pieces")]
    assert all(math.isfinite(value) for value in times)
    branches = set(result.branches)
    assert (result.energy_j == 0.0) == bool(branches & ZERO)
    assert result.energy_j >= 0.0
    if NO_OVERLAP in branches:
        assert result.tp < result.tn
        assert result.tsatp == result.t1 == result.t1_variant == result.t2 == result.t3 == result.tp
        return
    assert result.expansion_point == (result.tp if EXPANSION_POINT_CLAMPED in branches else 1.5 * result.tn)
    assert result.variant_expansion_point == (
        result.tp if VARIANT_EXPANSION_POINT_CLAMPED in branches else 2 * result.tn)
    assert result.tn < result.tsatp <= result.tp
    assert result.t3 <= result.tp
    assert (result.tsatp == result.tp) == (TSATP_AFTER_TP in branches)
    if T3_BEFORE_T2 in branches:
        assert result.t3 <= result.t2
        return
    assert result.tn <= result.t1 <= result.t3
    assert result.tn <= result.t1_variant <= result.t3
    if branches & ZERO:
        return
    if T1_AFTER_TSATP in branches:
        assert result.tsatp <= result.t1 == result.t2 < result.t3
    elif T2_AFTER_TSATP in branches:
        assert result.t1 < result.tsatp < result.t2 < result.t3
    else:
        assert result.t1 <= result.t2 <= result.tsatp
        assert result.t2 < result.t3


def quadrature(inverter, tau_s, result, edge="rise"):
    # E_sc rebuilt from the result's crossing times and integrated numerically
    inverter = inverter.for_edge(edge)
    vdd = inverter.vdd_v
    pmos = inverter.pmos.law(vdd)
    gate_current = inverter.pmos.cgs_f * vdd / tau_s

    def saturated(t):
        return pmos.drain_current(vdd * (1 - t / tau_s), pmos.vdo_v) - gate_current

    def ramp(t):
        return gate_current * (t - result.t1) / (result.t2 - result.t1) - gate_current

    start = max(result.t2, result.tsatp)
    charge = quad(saturated, start, result.t3, epsabs=0, epsrel=1e-12)[0]
    if result.t2 < result.tsatp:
        charge += quad(ramp, result.t2, result.tsatp, epsabs=0, epsrel=1e-12)[0]
    return vdd * charge


# REGION 1

def test_verhulst_solution_by_hand():
    # a 2 mS, b 1 mA/V^2, m 0.1 mA, Co + CM 100 fF. Roots of u^2 - 2u - 0.1: r+ = 2.048809 V,
    # r- = -0.048809 V; b (r+ - r-)/(Co + CM) = 2.097618e10 /s, so at 50 ps the exponent is 1.048809 and
    # exp = 2.854249. E = (r+/r-) exp = -119.8105 and u = (r+ - E r-)/(1 - E) = -3.799018/120.8105.
    assert verhulst(50e-12, 2e-3, 1e-3, 1e-4, 100e-15) == pytest.approx(-0.0314460, rel=1e-5, abs=0)


def test_verhulst_settles_on_the_negative_root():
    assert verhulst(0.0, 2e-3, 1e-3, 1e-4, 100e-15) == 0.0
    assert verhulst(1e-9, 2e-3, 1e-3, 1e-4, 100e-15) == pytest.approx(1 - math.sqrt(1.1), rel=1e-8, abs=0)


def test_without_miller_capacitance_region_1_has_no_overshoot():
    assert verhulst(50e-12, 2e-3, 1e-3, 0.0, 100e-15) == 0.0


# DOCUMENT FORM

# TABLE I

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fast_input_is_exactly_zero(edge):
    result = closed_form.document_energy(TABLE_I, 0.1e-9, edge)
    check(result)
    assert result.energy_j == 0.0
    assert OVERSHOOT_PAST_T3 in result.branches
    assert result.t1 == result.t3


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slow_input_takes_both_integrals(edge):
    result = closed_form.document_energy(TABLE_I, 5e-9, edge)
    check(result)
    assert not set(result.branches) & ZERO
    assert result.tn < result.t1 < result.t2 < result.tsatp < result.t3 < result.tp
    assert result.energy_j == pytest.approx(quadrature(TABLE_I, 5e-9, result, edge), rel=1e-9, abs=0)


def test_no_branch_at_one_nanosecond():
    result = closed_form.document_energy(TABLE_I, 1e-9)
    check(result)
    assert result.branches == ()
    assert result.energy_j == pytest.approx(quadrature(TABLE_I, 1e-9, result), rel=1e-9, abs=0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("tau_s", SWEEP_S)
def test_sweep_is_finite_and_ordered(edge, tau_s):
    check(closed_form.document_energy(TABLE_I, tau_s, edge))


@pytest.mark.parametrize("form", [closed_form.document_energy, closed_form.energy], ids=["document", "segmented"])
@pytest.mark.parametrize("tau_s", [0.5e-9, 2e-9, 5e-9])
def test_falling_input_is_the_rising_input_of_the_mirrored_inverter(form, tau_s):
    fall = form(TABLE_I, tau_s, "fall")
    assert fall == form(TABLE_I.mirrored(), tau_s, "rise")
    assert fall.energy_j != form(TABLE_I, tau_s, "rise").energy_j


@pytest.mark.parametrize("form", [closed_form.document_energy, closed_form.energy], ids=["document", "segmented"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_energy_falls_as_the_load_rises(form, edge):
    energies = [form(table_i(load_f=load), 2e-9, edge).energy_j for load in (50e-15, 130e-15, 200e-15)]
    assert energies[0] > energies[1] > energies[2] > 0


@pytest.mark.parametrize("tau_s", [2e-9, 5e-9])
def test_miller_charge_is_not_short_circuit_energy(tau_s):
    # The Miller current is drawn from the input, not from VDD. A larger CM only holds the output above
    # VDD for longer, so E_sc must not rise; booked as short-circuit charge, the extra 198 fF would add
    # about 1.24 pJ.
    small = table_i(nmos={"cgd_f": 0.75e-15}, pmos={"cgs_f": 0.0, "cgd_f": 1.25e-15})
    large = table_i(nmos={"cgd_f": 75e-15}, pmos={"cgs_f": 0.0, "cgd_f": 125e-15})
    small_result = closed_form.document_energy(small, tau_s)
    large_result = closed_form.document_energy(large, tau_s)
    check(small_result)
    check(large_result)
    assert 0 < large_result.energy_j < small_result.energy_j


# BRANCHES

def test_no_overlap_when_the_thresholds_exceed_the_supply():
    # VTHN + VTHP = 1.3 V
    result = closed_form.document_energy(table_i(vdd_v=1.2), 1e-9)
    check(result)
    assert NO_OVERLAP in result.branches
    assert result.energy_j == 0.0


@pytest.mark.parametrize("vdd_v, clamped", [(1.62, True), (1.65, False)])
def test_expansion_point_past_tp(vdd_v, clamped):
    # 1.5 VTHN + VTHP = 1.635 V
    result = closed_form.document_energy(table_i(vdd_v=vdd_v), 2e-9)
    check(result)
    assert (EXPANSION_POINT_CLAMPED in result.branches) == clamped
    assert result.energy_j > 0


@pytest.mark.parametrize("vdd_v, clamped", [(1.95, True), (1.99, False)])
def test_variant_expansion_point_past_tp(vdd_v, clamped):
    # 2 VTHN + VTHP = 1.97 V
    result = closed_form.document_energy(table_i(vdd_v=vdd_v), 2e-9)
    check(result)
    assert (VARIANT_EXPANSION_POINT_CLAMPED in result.branches) == clamped
    assert EXPANSION_POINT_CLAMPED not in result.branches


@pytest.mark.parametrize("offset_v, middle", [(-0.02, True), (0.02, False)])
def test_slope_match_moves_to_the_overlap_middle_inside_the_margin(offset_v, middle):
    # tp/2 - tn = margin (tp - tn) where VDD = VTHP + VTHN (1 - margin)/(1/2 - margin), 2.1375 V here
    edge_v = PMOS.vth_v + NMOS.vth_v * (1 - SLOPE_MATCH_MARGIN) / (0.5 - SLOPE_MATCH_MARGIN)
    result = closed_form.document_energy(table_i(vdd_v=edge_v + offset_v), 2e-9)
    check(result)
    assert (SLOPE_AT_OVERLAP_MIDDLE in result.branches) == middle
    assert result.energy_j > 0


def test_t1_clamped_to_t3():
    result = closed_form.document_energy(TABLE_I, 0.1e-9)
    assert T1_CLAMPED in result.branches
    assert result.t1 == result.t3


def test_t1_clamped_to_tn():
    # Low thresholds: at 1.5 tn the output still rises, and the expansion falls through VDD only before tn
    inverter = table_i(nmos={"vth_v": 0.25, "alpha": 1.5}, pmos={"vth_v": 0.25})
    result = closed_form.document_energy(inverter, 2e-9)
    check(result)
    assert T1_CLAMPED in result.branches
    assert result.t1 == result.tn
    assert result.energy_j > 0


def test_complex_root_inside_the_interval_is_named():
    result = closed_form.document_energy(TABLE_I, 5e-9)
    assert T1_CLAMPED in result.branches
    assert result.tn < result.t1 < result.t3


def test_tsatp_after_tp():
    inverter = table_i(load_f=13e-15, pmos={"cgd_f": 125e-15})
    result = closed_form.document_energy(inverter, 0.1e-9)
    check(result)
    assert TSATP_AFTER_TP in result.branches
    assert result.tsatp == result.tp


def test_t2_after_tsatp_starts_the_saturated_integral_at_t2():
    inverter = Inverter(Device(alpha=1.3, ido_a=2e-3, vdo_v=2.5, vth_v=0.25, cgs_f=5e-15, cgd_f=2e-15),
                        Device(alpha=1.1, ido_a=2e-3, vdo_v=2.0, vth_v=0.3, cgs_f=50e-15, cgd_f=0.5e-15),
                        vdd_v=2.5, load_f=30e-15)
    result = closed_form.document_energy(inverter, 1e-9)
    check(result)
    assert T2_AFTER_TSATP in result.branches
    assert result.energy_j == pytest.approx(quadrature(inverter, 1e-9, result), rel=1e-9, abs=0)


def test_t1_after_tsatp_takes_the_saturated_integral_from_t1():
    inverter = table_i(load_f=13e-15, nmos={"vth_v": 0.25, "alpha": 1.5, "cgd_f": 75e-15}, pmos={"vth_v": 0.25})
    result = closed_form.document_energy(inverter, 0.5e-9)
    check(result)
    assert T1_AFTER_TSATP in result.branches
    assert result.energy_j == pytest.approx(quadrature(inverter, 0.5e-9, result), rel=1e-9, abs=0)


def test_slope_not_positive():
    inverter = table_i(load_f=13e-15, nmos={"vth_v": 0.25, "alpha": 1.5}, pmos={"vth_v": 0.25})
    result = closed_form.document_energy(inverter, 0.5e-9)
    check(result)
    assert SLOPE_NOT_POSITIVE in result.branches
    assert result.energy_j == 0.0


def test_t3_before_t2():
    result = closed_form.document_energy(TABLE_I, 0.15e-9)
    check(result)
    assert T3_BEFORE_T2 in result.branches
    assert result.tn < result.t3 < result.t2


def test_t3_before_tn():
    result = closed_form.document_energy(table_i(pmos={"cgs_f": 1e-12}), 0.5e-9)
    check(result)
    assert T3_BEFORE_T2 in result.branches
    assert result.t3 < result.tn == result.t1 == result.t2


# INPUTS

@pytest.mark.parametrize("nmos_alpha, pmos_alpha", [(0.9, 1.2), (1.2, 0.9)])
def test_alpha_below_one_is_refused(nmos_alpha, pmos_alpha):
    with pytest.raises(ValueError, match="alpha of 1 or more"):
        closed_form.document_energy(table_i(nmos={"alpha": nmos_alpha}, pmos={"alpha": pmos_alpha}), 1e-9)


# SEGMENTED FORM

def largest_short_circuit_current(form, inverter):
    gate_current = inverter.pmos.cgs_f * inverter.vdd_v / form.tau
    times = np.linspace(form.tn, form.t3, 1001)
    return max(form.law_p(time, form.vout(time)) - gate_current for time in times)


# SEGMENTS

def test_segments_join_on_a_continuous_output_at_the_law_current():
    form = SegmentedForm(TABLE_I, 2e-9, 8, 1)
    pieces = form.result().pieces
    assert len(pieces) == 6
    assert len({piece.slope for piece in pieces}) == len({piece.current for piece in pieces}) == len(pieces)
    for before, after in zip(pieces, pieces[1:]):
        assert before.end == after.start
        assert form.piece_vout(before, before.end) == pytest.approx(after.vout, rel=1e-12, abs=0)
    for piece in pieces:
        assert piece.current == pytest.approx(form.law_p(piece.start, piece.vout), rel=1e-12, abs=0)


def test_each_unsaturated_segment_meets_the_law_at_its_middle():
    form = SegmentedForm(TABLE_I, 2e-9, 8, 1)
    pieces = form.result().pieces
    for piece in pieces[:-1]:
        middle = (piece.start + piece.end) / 2
        line = piece.current + piece.slope * (middle - piece.start)
        assert line == pytest.approx(form.law_p(middle, form.piece_vout(piece, middle)), rel=1e-9, abs=0)


# An NMOS thirty times Table I's pulls the output down within the first eighth of the overlap. At 2 ns
# Table I saturates the PMOS in the sixth segment. At 0.2 ns the load holds the output up until the PMOS
# is nearly off, so it saturates only in the last segment.
@pytest.mark.parametrize("inverter, tau_s, index", [(table_i(nmos={"ido_a": 30 * NMOS.ido_a}), 5e-9, 0),
                                                     (TABLE_I, 2e-9, 5), (TABLE_I, 0.2e-9, 7)],
                         ids=["first", "middle", "last"])
def test_tsatp_lies_inside_the_segment_that_saturates_the_pmos(inverter, tau_s, index):
    result = closed_form.energy(inverter, tau_s, segments=8)
    length = (result.tp - result.tn) / 8
    assert len(result.pieces) == index + 1
    assert TSATP_AFTER_TP not in result.branches
    last = result.pieces[-1]
    assert last.end == result.tsatp
    assert last.start == pytest.approx(result.tn + index * length, rel=1e-12, abs=0)
    assert last.start < result.tsatp < last.start + length


def test_pmos_never_saturates_while_the_overshoot_lasts_past_tp():
    # VD0' falls to zero at tp, so the PMOS stays linear to tp only if the output is still above VDD there
    form = SegmentedForm(TABLE_I, 0.1e-9, 8, 1)
    result = form.result()
    assert TSATP_AFTER_TP in result.branches
    assert result.tsatp == result.tp == result.pieces[-1].end
    assert len(result.pieces) == 8
    assert form.vout(result.tp) > TABLE_I.vdd_v


# QUADRATURE

@pytest.mark.parametrize("degree, exact", [(9, True), (10, False)])
def test_gauss_legendre_is_exact_up_to_degree_nine(degree, exact):
    current = Polynomial(np.linspace(1.0, 2.0, degree + 1) * 1e-4, domain=[0.0, 1e-9])
    charge = current.integ()(0.9e-9) - current.integ()(0.2e-9)
    error = abs(gauss_legendre(current, 0.2e-9, 0.9e-9) / charge - 1)
    if exact:
        assert error < 1e-9
    else:
        assert error > 1e-6


# ZERO BRANCHES

@pytest.mark.parametrize("vdd_v, present", [(1.29, True), (1.31, False)])
def test_no_overlap_below_the_sum_of_the_thresholds(vdd_v, present):
    # VTHN + VTHP = 1.3 V
    result = closed_form.energy(table_i(vdd_v=vdd_v), 1e-9)
    assert (NO_OVERLAP in result.branches) == present
    assert (result.tp <= result.tn) == present
    if present:
        assert result.energy_j == 0.0


@pytest.mark.parametrize("cgs_f, present", [(225e-15, True), (220e-15, False)])
def test_t3_before_tn_above_the_limiting_gate_source_capacitance(cgs_f, present):
    # At 0.5 ns, tn = 0.134 ns and tp = 0.374 ns, so 1 - tn/tp = 0.641711 and (1 - tn/tp)^1.167 = 0.595889.
    # t3 = tn where Cgsp VDD/tau = IDOP x 0.595889, at Cgsp = 0.5 ns x 1.87 mA x 0.595889 / 2.5 V = 222.86 fF.
    result = closed_form.energy(table_i(pmos={"cgs_f": cgs_f}), 0.5e-9)
    assert (T3_BEFORE_T2 in result.branches) == present
    assert (result.t3 <= result.tn) == present
    if present:
        assert result.energy_j == 0.0


@pytest.mark.parametrize("tau_s, present", [(0.276e-9, True), (0.282e-9, False)])
def test_no_crossing_below_the_limiting_transition_time(tau_s, present):
    # At Table I, rising input, the short-circuit current first turns positive before t3 at tau 0.2793 ns
    form = SegmentedForm(TABLE_I, tau_s, 8, 1)
    result = form.result()
    assert TSATP_AFTER_T3 in result.branches
    assert (NO_CROSSING in result.branches) == present
    assert (largest_short_circuit_current(form, TABLE_I) < 0) == present
    assert (result.energy_j == 0.0) == present


@pytest.mark.parametrize("tau_s, present", [(0.138e-9, True), (0.141e-9, False)])
def test_overshoot_past_t3_below_the_limiting_transition_time(tau_s, present):
    # At Table I, rising input, the closed-form output stays above VDD at t3 up to tau 0.1395 ns
    form = SegmentedForm(TABLE_I, tau_s, 8, 1)
    result = form.result()
    assert (OVERSHOOT_PAST_T3 in result.branches) == present
    assert (form.vout(form.t3) > TABLE_I.vdd_v) == present
    if present:
        assert result.energy_j == 0.0


# PASSES

@pytest.mark.parametrize("passes, present", [(0, True), (1, False)])
def test_match_in_saturation_only_without_a_pass(passes, present):
    # At 2 ns the PMOS saturates 38% of the way into its segment, so the segment's middle lies past tsatp
    result = closed_form.energy(TABLE_I, 2e-9, segments=8, passes=passes)
    assert (MATCH_IN_SATURATION in result.branches) == present
    assert result.pieces[-1].linear != present


def test_a_pass_whose_line_no_longer_saturates_is_dropped():
    # The hand-made line pulls the output down so fast that the PMOS saturates a third of the way into the
    # first segment, while the line matched again at the middle of that stretch follows the law, which at
    # 2 ns leaves the PMOS linear to the segment's end.
    form = SegmentedForm(TABLE_I, 2e-9, 8, 1)
    end = form.tn + (form.tp - form.tn) / 8
    piece = Piece(form.tn, end, TABLE_I.vdd_v, 0.0, -3e8)
    saturation = form.saturation_time(piece)
    trial = form.matched(piece.start, end, piece.vout, piece.current, (piece.start + saturation) / 2)
    assert form.piece_margin(trial, end) < 0
    form.saturating_segment(piece)
    assert form.branches == [PASS_NOT_SETTLED]
    assert form.pieces == [dataclasses.replace(piece, end=saturation)]
    assert form.tsatp == saturation


# TABLE I

def test_falling_input_at_the_third_sweep_point_is_exactly_zero():
    tau_s = SWEEP_S[2]
    assert closed_form.energy(TABLE_I, tau_s, "fall").energy_j == 0.0
    assert solver.energy(TABLE_I, tau_s, "fall").energy_j == 0.0


# INPUTS

@pytest.mark.parametrize("segments, passes", [(0, 1), (1.5, 1), (8, -1)])
def test_bad_segments_or_passes_are_refused(segments, passes):
    with pytest.raises(ValueError, match="whole number of segments"):
        closed_form.energy(TABLE_I, 1e-9, segments=segments, passes=passes)


# SHORT SEGMENTS

# The march follows the law only while a segment is short against the output's time constant. Here the
# PMOS is twice Table I's and the load 5 fF. With 8 segments the march saturates the PMOS at 1.88 ns while
# the solver's output still stands at 2.40 V, and region 3 then drives the output with a saturated PMOS
# stronger than the NMOS, up to 27 V, which reads as an overshoot past t3. The chosen count holds.
@pytest.mark.parametrize("segments, holds", [(8, False), (closed_form.SEGMENTS, True)])
def test_a_strong_pmos_on_a_small_load_needs_short_segments(segments, holds):
    inverter = table_i(load_f=5e-15, pmos={"ido_a": 2 * PMOS.ido_a})
    result = closed_form.energy(inverter, 5e-9, segments=segments)
    assert (OVERSHOOT_PAST_T3 not in result.branches) == holds
    solved = solver.energy(inverter, 5e-9).energy_j
    assert solved == pytest.approx(2.01e-12, rel=0.01, abs=0)
    assert (abs(result.energy_j / solved - 1) <= 0.03) == holds
