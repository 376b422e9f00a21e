import dataclasses
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
from numpy.polynomial import Polynomial
from scipy.integrate import quad, solve_ivp

from ufcellpower.errors import InputError
from ufcellpower.shortcircuit import closed_form, solver, study
from ufcellpower.shortcircuit.closed_form import (
    COINCIDING_ROOTS, COMPLEX_ROOTS, EXPANSION_POINT_CLAMPED, NO_CROSSING, NO_OVERLAP, OVERSHOOT_PAST_T3,
    REAL_ROOTS, SLOPE_AT_OVERLAP_MIDDLE, SLOPE_MATCH_MARGIN, SLOPE_NOT_POSITIVE, T1_AFTER_TSATP, T1_CLAMPED,
    T2_AFTER_TSATP, T3_BEFORE_T2, TSATP_AFTER_T3, TSATP_AFTER_TP, VARIANT_EXPANSION_POINT_CLAMPED, Segment,
    SegmentedForm, gauss_legendre, pole, root_form, verhulst)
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
    assert verhulst(50e-12, 0.0, 2e-3, 1e-3, -1e-4, 100e-15) == pytest.approx(-0.0314460, rel=1e-5, abs=0)


def test_verhulst_settles_on_the_negative_root():
    assert verhulst(0.0, 0.0, 2e-3, 1e-3, -1e-4, 100e-15) == 0.0
    assert verhulst(1e-9, 0.0, 2e-3, 1e-3, -1e-4, 100e-15) == pytest.approx(1 - math.sqrt(1.1), rel=1e-8, abs=0)


def test_without_miller_capacitance_region_1_has_no_overshoot():
    assert verhulst(50e-12, 0.0, 2e-3, 1e-3, 0.0, 100e-15) == 0.0


# ROOT FORMS
# Powers of two, so that a^2 = 4bc holds exactly in floating point where the roots coincide. C/b is
# about 7.3 ps, the time over which the quadratic term acts. The roots centre on a/2b = 1 V.
A, B, CAPACITANCE = 2.0 ** -12, 2.0 ** -13, 2.0 ** -50
COINCIDING = A * A / (4 * B)


def integrated(start_v, c, t_s):
    found = solve_ivp(lambda t, u: (B * u * u - A * u + c) / CAPACITANCE, (0.0, t_s), [start_v], method="DOP853",
                      rtol=1e-13, atol=1e-15)
    assert found.success
    return found.y[0, -1]


@pytest.mark.parametrize("c, form", [(0.5 * COINCIDING, REAL_ROOTS), (COINCIDING, COINCIDING_ROOTS),
                                     (2 * COINCIDING, COMPLEX_ROOTS)], ids=["real", "coinciding", "complex"])
@pytest.mark.parametrize("start_v", [-0.1, 0.0, 0.6])
def test_each_root_form_against_a_numerical_integration(c, form, start_v):
    assert root_form(A, B, c) == form
    for t_s in (1e-12, 5e-12, 20e-12):
        if t_s < pole(start_v, A, B, c, CAPACITANCE):
            assert verhulst(t_s, start_v, A, B, c, CAPACITANCE) == pytest.approx(
                integrated(start_v, c, t_s), rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("share", [1 - 1e-6, 1 + 1e-6], ids=["real", "complex"])
def test_each_side_of_the_discriminant_joins_the_coinciding_form(share):
    # A millionth either side of a^2 = 4bc changes the form but hardly the solution
    c = share * COINCIDING
    assert root_form(A, B, c) == (REAL_ROOTS if share < 1 else COMPLEX_ROOTS)
    for t_s in (1e-12, 10e-12):
        value = verhulst(t_s, 0.2, A, B, c, CAPACITANCE)
        assert value == pytest.approx(integrated(0.2, c, t_s), rel=1e-9, abs=1e-12)
        assert value == pytest.approx(verhulst(t_s, 0.2, A, B, COINCIDING, CAPACITANCE), rel=1e-5, abs=0)


@pytest.mark.parametrize("c, start_v", [(2 * COINCIDING, 0.0), (COINCIDING, 1.5), (0.5 * COINCIDING, 2.0)],
                         ids=["complex", "coinciding", "real, above the upper root"])
def test_the_solution_grows_without_bound_at_its_pole(c, start_v):
    time = pole(start_v, A, B, c, CAPACITANCE)
    assert 0 < time < math.inf
    assert verhulst(time * (1 - 1e-7), start_v, A, B, c, CAPACITANCE) > 1e5
    assert integrated(start_v, c, time * 0.999) == pytest.approx(
        verhulst(time * 0.999, start_v, A, B, c, CAPACITANCE), rel=1e-7)


@pytest.mark.parametrize("c, start_v", [(0.5 * COINCIDING, 0.5), (COINCIDING, 0.2), (0.5 * COINCIDING, -1.0)])
def test_a_solution_below_the_upper_root_has_no_pole(c, start_v):
    assert pole(start_v, A, B, c, CAPACITANCE) == math.inf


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

def test_segments_carry_the_output_over_and_freeze_at_their_middle():
    form = SegmentedForm(TABLE_I, 2e-9, 8)
    pieces = form.result().pieces
    assert len(pieces) == 6
    assert pieces[0].start_v == pytest.approx(TABLE_I.vdd_v - form.vout_tn, rel=1e-15, abs=0)
    for before, after in zip(pieces, pieces[1:]):
        assert before.end == after.start
        assert after.start_v == before.u(before.end)
    # The last segment ends at tsatp, but its coefficients belong to the whole segment
    length = (form.tp - form.tn) / 8
    for index, piece in enumerate(pieces):
        start, end = form.tn + index * length, form.tn + (index + 1) * length
        current, voltage = closed_form._saturation(form.pmos, form.source_gate_p((start + end) / 2))
        assert piece.a == pytest.approx(2 * current / voltage, rel=1e-15)
        assert piece.b == pytest.approx(current / voltage ** 2, rel=1e-15)
        mean_n = quad(form.current_n, start, end, epsabs=0, epsrel=1e-12)[0] / (end - start)
        assert piece.c + form.miller_current == pytest.approx(mean_n, rel=1e-9)


def test_a_segment_follows_its_own_equation():
    form = SegmentedForm(TABLE_I, 2e-9, 8)
    piece = form.result().pieces[2]
    found = solve_ivp(lambda t, u: (piece.b * u * u - piece.a * u + piece.c) / piece.capacitance,
                      (piece.start, piece.end), [piece.start_v], method="DOP853", rtol=1e-13, atol=1e-15)
    assert piece.u(piece.end) == pytest.approx(found.y[0, -1], rel=1e-9)


# An NMOS thirty times Table I's pulls the output down within the first eighth of the overlap. At 2 ns
# Table I saturates the PMOS in the sixth segment. At 0.2 ns the load holds the output up until the PMOS
# is nearly off, so it saturates only in the last segment.
@pytest.mark.parametrize("inverter, tau_s, index", [(table_i(nmos={"ido_a": 30 * NMOS.ido_a}), 5e-9, 0),
                                                     (TABLE_I, 2e-9, 5), (TABLE_I, 0.2e-9, 7)],
                         ids=["first", "middle", "last"])
def test_tsatp_lies_where_the_segment_reaches_the_saturation_voltage(inverter, tau_s, index):
    form = SegmentedForm(inverter, tau_s, 8)
    result = form.result()
    length = (result.tp - result.tn) / 8
    assert len(result.pieces) == index + 1
    assert TSATP_AFTER_TP not in result.branches
    last = result.pieces[-1]
    assert last.end == result.tsatp
    assert last.start == pytest.approx(result.tn + index * length, rel=1e-12, abs=0)
    assert last.start < result.tsatp < last.start + length
    assert last.u(result.tsatp) == pytest.approx(form.saturation_voltage_p(result.tsatp), rel=1e-6)
    assert form.saturation_margin(last, last.start) < 0


def test_pmos_never_saturates_while_the_overshoot_lasts_past_tp():
    # VD0' falls to zero at tp, so the PMOS stays linear to tp only if the output is still above VDD there
    form = SegmentedForm(TABLE_I, 0.1e-9, 8)
    result = form.result()
    assert TSATP_AFTER_TP in result.branches
    assert result.tsatp == result.tp == result.pieces[-1].end
    assert len(result.pieces) == 8
    assert form.vout(result.tp) > TABLE_I.vdd_v


def test_tsatp_is_found_before_a_pole_inside_the_segment():
    # A hand-made segment whose NMOS current far exceeds the PMOS's: u passes every VD0' and grows
    # without bound before the segment ends
    form = SegmentedForm(TABLE_I, 2e-9, 8)
    form.result()
    start, end = form.tn, form.tn + (form.tp - form.tn) / 8
    current, voltage = closed_form._saturation(form.pmos, form.source_gate_p((start + end) / 2))
    piece = Segment(start, end, 0.0, 2 * current / voltage, current / voltage ** 2, 50 * current, form.capacitance)
    assert start < piece.pole < end
    tsatp = form.saturation_time(piece)
    assert start < tsatp < piece.pole
    assert piece.u(tsatp) == pytest.approx(form.saturation_voltage_p(tsatp), rel=1e-6)


def test_the_window_is_the_law_along_the_output_segment_by_segment():
    form = SegmentedForm(TABLE_I, 2e-9, 8)
    result = form.result()
    charge = sum(quad(form.short_circuit_current, max(result.t2, piece.start), piece.end, epsabs=0,
                      epsrel=1e-12)[0] for piece in result.pieces if piece.end > result.t2)
    assert result.energy_j == pytest.approx(TABLE_I.vdd_v * (charge + form.saturated_charge(result.tsatp)),
                                            rel=1e-9)


# PROBE OF SKY130-LIKE PARAMETERS
# Lines in time, 96 of them, broke down at these three points. Each segment now solves its own equation.

def probes():
    _, found = study.read_sky130_like(ROOT)
    return [pytest.param(*probe, id=f"{probe[1]}-{probe[0] * 1e9:g}ns") for probe in found]


@pytest.mark.parametrize("tau_s, edge, solver_j", probes())
def test_the_probe_points_hold_three_percent(tau_s, edge, solver_j):
    inverter, _ = study.read_sky130_like(ROOT)
    solved = solver.energy(inverter, tau_s, edge).energy_j
    assert solved == pytest.approx(solver_j, rel=1e-4)
    assert closed_form.energy(inverter, tau_s, edge).energy_j == pytest.approx(solved, rel=0.03)


@pytest.mark.parametrize("text, message", [(None, "cannot read"), ("vdd = 1.8\n", "garbled"),
                                           ("[nmos\n", "garbled")])
def test_a_missing_or_garbled_probe_file_is_refused(tmp_path, text, message):
    path = tmp_path / study.SKY130_LIKE
    path.parent.mkdir(parents=True)
    if text is not None:
        path.write_text(text)
    with pytest.raises(InputError, match=message):
        study.read_sky130_like(tmp_path)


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
    # At Table I, rising input, the short-circuit current first turns positive before t3 at tau 0.2788 ns
    form = SegmentedForm(TABLE_I, tau_s, 8)
    result = form.result()
    assert TSATP_AFTER_T3 in result.branches
    assert (NO_CROSSING in result.branches) == present
    assert (largest_short_circuit_current(form, TABLE_I) < 0) == present
    assert (result.energy_j == 0.0) == present


@pytest.mark.parametrize("tau_s, present", [(0.138e-9, True), (0.141e-9, False)])
def test_overshoot_past_t3_below_the_limiting_transition_time(tau_s, present):
    # At Table I, rising input, the closed-form output stays above VDD at t3 up to tau 0.1393 ns
    form = SegmentedForm(TABLE_I, tau_s, 8)
    result = form.result()
    assert (OVERSHOOT_PAST_T3 in result.branches) == present
    assert (form.vout(form.t3) > TABLE_I.vdd_v) == present
    if present:
        assert result.energy_j == 0.0


# TABLE I

def test_falling_input_at_the_third_sweep_point_is_exactly_zero():
    tau_s = SWEEP_S[2]
    assert closed_form.energy(TABLE_I, tau_s, "fall").energy_j == 0.0
    assert solver.energy(TABLE_I, tau_s, "fall").energy_j == 0.0


# INPUTS

@pytest.mark.parametrize("segments, region_one", [(0, None), (1.5, None), (True, None), (8, 0), (8, 2.0)])
def test_bad_segments_are_refused(segments, region_one):
    with pytest.raises(ValueError, match="whole number of segments"):
        closed_form.energy(TABLE_I, 1e-9, segments=segments, region_one_segments=region_one)


# SHORT SEGMENTS

# Lines in time needed segments short against the output's time constant. Here the PMOS is twice Table I's
# and the load 5 fF, where 8 lines drove the output up to 27 V. The Verhulst segments hold at 8 already.
@pytest.mark.parametrize("segments", [8, closed_form.SEGMENTS])
def test_a_strong_pmos_on_a_small_load_holds_at_any_count(segments):
    inverter = table_i(load_f=5e-15, pmos={"ido_a": 2 * PMOS.ido_a})
    result = closed_form.energy(inverter, 5e-9, segments=segments)
    assert OVERSHOOT_PAST_T3 not in result.branches
    solved = solver.energy(inverter, 5e-9).energy_j
    assert solved == pytest.approx(2.01e-12, rel=0.01, abs=0)
    assert abs(result.energy_j / solved - 1) <= 0.03


# REGION 1 IN SEGMENTS

def region_one(inverter, tau_s):
    """u at tn of the rising input, integrated by DOP853 with the PMOS law as it weakens."""
    vdd = inverter.vdd_v
    pmos = inverter.pmos.law(vdd)
    capacitance = inverter.load_f + inverter.miller_f
    tn = tau_s * inverter.nmos.vth_v / vdd

    def rate(t, u):
        return [(-pmos.drain_current(vdd * (1 - t / tau_s), u[0]) - inverter.miller_f * vdd / tau_s) / capacitance]

    return solve_ivp(rate, (0.0, tn), [0.0], method="DOP853", rtol=1e-12, atol=1e-15).y[0, -1]


# A PMOS of alpha 3.8 weakens about fourfold over region 1 at 1.6 V, as the svt study set does at
# flight-cold, so one piece frozen at tn/2 halves the overshoot that region 2 starts from
STEEP = Inverter(Device(alpha=2.33, ido_a=0.27e-3, vdo_v=0.80, vth_v=0.674, cgs_f=0.34e-15, cgd_f=0.30e-15),
                 Device(alpha=3.80, ido_a=0.11e-3, vdo_v=1.32, vth_v=0.548, cgs_f=0.53e-15, cgd_f=0.47e-15),
                 vdd_v=1.6, load_f=9.9e-15)


@pytest.mark.parametrize("segments, low, high", [(1, 0.4, 0.6), (32, 0.0, 0.01)])
def test_region_one_segments_follow_the_weakening_pmos(segments, low, high):
    # One piece gives -4.4 mV against -9.2 mV
    form = SegmentedForm(STEEP, 3.5e-9, segments)
    form.result()
    overshoot = region_one(STEEP, 3.5e-9)
    assert overshoot < 0
    assert low <= abs((STEEP.vdd_v - form.vout_tn) / overshoot - 1) < high


def test_one_region_one_segment_is_the_documents_piece():
    segmented = SegmentedForm(STEEP, 3.5e-9, 1)
    document = closed_form.DocumentForm(STEEP, 3.5e-9)
    segmented.result()
    document.result()
    assert segmented.vout_tn == document.vout_tn


# POLES

def pole_points():
    found = tomllib.loads((ROOT / "tests" / "cases" / "closed_form" / "poles.toml").read_text())["point"]
    return [pytest.param(point, id=f"{point['load_ff']}fF-{point['edge']}-{point['tau_ns']}ns") for point in found]


# The saturating segment's tangent form has its pole before the segment ends, so tsatp must be found on
# the closed solution short of the pole, and so must every point of the window
@pytest.mark.parametrize("point", pole_points())
def test_tsatp_before_a_pole_of_the_saturating_segment(point):
    inverter, _ = study.read_sky130_like(ROOT)
    inverter = dataclasses.replace(inverter, load_f=point["load_ff"] * 1e-15)
    tau_s = point["tau_ns"] * 1e-9
    form = SegmentedForm(inverter.for_edge(point["edge"]), tau_s, point["segments"])
    result = form.result()
    last = result.pieces[-1]
    assert last.form == COMPLEX_ROOTS
    assert result.tsatp < last.pole < last.start + (result.tp - result.tn) / point["segments"]
    solved = solver.energy(inverter, tau_s, point["edge"]).energy_j
    assert result.energy_j == pytest.approx(solved, rel=0.03)
