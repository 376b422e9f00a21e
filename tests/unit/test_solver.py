import functools
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad, solve_ivp
from scipy.optimize import brentq

from ufcellpower.bounds import read_spec
from ufcellpower.shortcircuit import solver, table_i
from ufcellpower.shortcircuit.inverter import Device, Inverter

ROOT = Path(__file__).resolve().parents[2]
SPEC = read_spec(ROOT)["closed_form_numerical"]
VDD = SPEC["vdd"]
LOAD_F = SPEC["load_ff"] * 1e-15


def table_i_inverter(load_f=LOAD_F):
    return table_i.inverter(ROOT, VDD, load_f)


# A solver run takes about 2 s, so tests at the same point share one
@functools.cache
def solved(inverter, tau_s, edge):
    return solver.energy(inverter, tau_s, edge)


def second_method(inverter, tau_s):
    """E_sc of the rising input from equation (1) integrated by DOP853, and the positive part of Isc by
    quad between its sign changes on the dense output."""
    vdd = inverter.vdd_v
    nmos, pmos = inverter.nmos.law(vdd), inverter.pmos.law(vdd)
    capacitance = inverter.load_f + inverter.miller_f
    gate_current = inverter.pmos.cgs_f * vdd / tau_s

    def pmos_current(time, vout):
        return pmos.drain_current(vdd * (1 - time / tau_s), vdd - vout)

    def rate(time, state):
        current = pmos_current(time, state[0]) - nmos.drain_current(vdd * time / tau_s, state[0])
        return [(current + inverter.miller_f * vdd / tau_s) / capacitance]

    tn = tau_s * inverter.nmos.vth_v / vdd
    tp = tau_s * (1 - inverter.pmos.vth_v / vdd)
    breaks = sorted({0.0, tn, tp, tau_s})
    vout, charge = vdd, 0.0
    for start, end in zip(breaks, breaks[1:]):
        found = solve_ivp(rate, (start, end), [vout], method="DOP853", rtol=1e-12, atol=1e-15, dense_output=True)
        assert found.success, found.message
        vout = found.y[0, -1]

        def short_circuit(time, output=found.sol):
            return pmos_current(time, output(time)[0]) - gate_current

        # SIGN CHANGES
        times = np.union1d(found.t, np.linspace(start, end, 201))
        values = [short_circuit(time) for time in times]
        edges = [start] + [brentq(short_circuit, before, after, xtol=1e-15 * tau_s)
                           for before, after, left, right in zip(times, times[1:], values, values[1:])
                           if left * right < 0] + [end]
        # POSITIVE STRETCHES
        for before, after in zip(edges, edges[1:]):
            if short_circuit((before + after) / 2) > 0:
                charge += quad(short_circuit, before, after, epsabs=0, epsrel=1e-11, limit=200)[0]
    return vdd * charge


def test_region_1_follows_the_verhulst_solution():
    # With alpha 0 the PMOS keeps ID0' = IDO and VD0' = VDO while it is on, so region 1 is the Verhulst
    # equation exactly. VDD 2.5 V, tau 1 ns, NMOS VTH 1 V, so In = 0 until tn = 0.4 ns.
    # u = VDD - Vout obeys du/dt = (b u^2 - a u - m) / C with u(0) = 0, where
    #   a = 2 IDO/VDO = 2e-3 A/V, b = IDO/VDO^2 = 1e-3 A/V^2, C = Co + CM = 90 fF + 10 fF = 100 fF,
    #   m = CM VDD/tau = 10 fF x 2.5 V / 1 ns = 25 uA.
    # Roots of b u^2 - a u - m: u = (a +- sqrt(a^2 + 4 b m)) / 2b, sqrt(4e-6 + 1e-7) = 2.024846e-3 A/V,
    #   so r+ = 2.012423 V and r- = -0.012423 V.
    # (u - r+)/(u - r-) = K = (r+/r-) exp(b (r+ - r-) t / C), rate b (r+ - r-)/C = 2.024846e10 /s.
    # At t = 0.1 ns: exp(2.024846) = 7.574942, K = -161.9938 x 7.574942 = -1227.094,
    #   u = (r+ - K r-) / (1 - K) = (2.012423 - 15.24413) / 1228.094 = -0.01077407 V, an overshoot.
    inverter = Inverter(nmos=Device(alpha=1.0, ido_a=1e-3, vdo_v=1.0, vth_v=1.0, cgs_f=0.0, cgd_f=5e-15),
                        pmos=Device(alpha=0.0, ido_a=1e-3, vdo_v=1.0, vth_v=0.5, cgs_f=0.0, cgd_f=5e-15),
                        vdd_v=2.5, load_f=90e-15)
    output = solver.Output(inverter, 1e-9)
    assert output.tn == pytest.approx(0.4e-9, rel=1e-12, abs=0)
    assert 2.5 - output.vout(0.1e-9) == pytest.approx(-0.01077407, rel=1e-6, abs=0)


def test_energy_falls_as_the_load_rises():
    energies = [solver.energy(table_i_inverter(load_ff * 1e-15), 2e-9).energy_j for load_ff in (50, 130, 200)]
    assert energies[0] > energies[1] > energies[2] > 0


def test_overshoot_gives_no_short_circuit_charge():
    # NMOS VTH 2 V puts tn = 0.8 tau after tp = 0.748 tau, so the PMOS conducts only while the output
    # stands above VDD. Cgsp 0 leaves the sign of Ip alone to decide.
    inverter = table_i_inverter()
    inverter = replace(inverter, nmos=replace(inverter.nmos, vth_v=2.0), pmos=replace(inverter.pmos, cgs_f=0.0))
    tau = 1e-9
    output = solver.Output(inverter, tau)
    assert output.tp < output.tn
    assert output.vout(output.tp) > VDD
    assert output.pmos_current(output.tp / 2, output.vout(output.tp / 2)) < 0
    found = solver.energy(inverter, tau)
    assert found.energy_j == 0.0
    assert (found.t2, found.t3) == (None, None)
    assert found.t1 > output.tn


def test_the_crossing_times_fall_in_order_inside_the_overlap():
    inverter = table_i_inverter()
    tau = 1e-9
    output = solver.Output(inverter, tau)
    found = solved(inverter, tau, "rise")
    assert output.tn < found.t1 < found.t2 < found.t3 < output.tp
    assert output.vout(found.t1) == pytest.approx(VDD, rel=1e-9, abs=0)
    ramp = VDD / tau
    peak = max(abs(output.short_circuit_current(time, output.vout(time), ramp))
               for time in (found.t1, (found.t2 + found.t3) / 2))
    for time in (found.t2, found.t3):
        assert abs(output.short_circuit_current(time, output.vout(time), ramp)) < 1e-9 * peak


def test_falling_equals_rising_of_the_mirrored_inverter():
    inverter = table_i_inverter()
    tau = 1e-9
    falling = solved(inverter, tau, "fall")
    assert falling == solved(inverter.mirrored(), tau, "rise")
    assert falling.energy_j != solved(inverter, tau, "rise").energy_j


def test_an_unknown_edge_is_refused():
    with pytest.raises(ValueError, match="rise or fall"):
        solver.energy(table_i_inverter(), 1e-9, edge="both")


def test_solver_agrees_with_a_second_integration_method():
    inverter = table_i_inverter()
    energies = {edge: solved(inverter, 1e-9, edge).energy_j for edge in ("rise", "fall")}
    for edge, energy_j in energies.items():
        assert energy_j == pytest.approx(second_method(inverter.for_edge(edge), 1e-9), rel=1e-6, abs=0)
    # A swapped edge or a factor of 2 would fail here
    assert abs(energies["fall"] / energies["rise"] - 1) > 0.1


# MARGIN AT A ZERO

def dense_peak(inverter, tau_s):
    """The largest Ip - Cgsp VDD/tau of the rising input on a DOP853 output sampled 20,000 times to tp."""
    vdd = inverter.vdd_v
    nmos, pmos = inverter.nmos.law(vdd), inverter.pmos.law(vdd)
    capacitance = inverter.load_f + inverter.miller_f
    gate_current = inverter.pmos.cgs_f * vdd / tau_s

    def rate(time, state):
        current = (pmos.drain_current(vdd * (1 - time / tau_s), vdd - state[0])
                   - nmos.drain_current(vdd * time / tau_s, state[0]))
        return [(current + inverter.miller_f * vdd / tau_s) / capacitance]

    tn = tau_s * inverter.nmos.vth_v / vdd
    tp = tau_s * (1 - inverter.pmos.vth_v / vdd)
    vout, peak = vdd, -gate_current
    for start, end in zip([0.0, tn], [tn, tp]):
        found = solve_ivp(rate, (start, end), [vout], method="DOP853", rtol=1e-12, atol=1e-15, dense_output=True)
        times = np.linspace(start, end, 10001)
        outputs = found.sol(times)[0]
        peak = max(peak, max(pmos.drain_current(vdd * (1 - time / tau_s), vdd - output) - gate_current
                             for time, output in zip(times, outputs)))
        vout = found.y[0, -1]
    return peak


@pytest.mark.parametrize("tau_s, edge", [(0.2037e-9, "fall"), (0.2906e-9, "rise")], ids=["zero", "positive"])
def test_peak_margin_against_a_dense_second_integration(tau_s, edge):
    # At Table I's falling 0.2037 ns point the PMOS current peaks just below the Cgsp current and E_sc is
    # zero; at the rising 0.2906 ns point it peaks just above it
    inverter = table_i_inverter()
    found = solved(inverter, tau_s, edge)
    mirrored = inverter.for_edge(edge)
    gate_current = mirrored.pmos.cgs_f * VDD / tau_s
    assert found.peak_margin_a == pytest.approx(dense_peak(mirrored, tau_s), rel=0, abs=1e-4 * gate_current)
    assert (found.peak_margin_a <= 0) == (found.energy_j == 0) == (edge == "fall")


def test_peak_margin_of_an_input_too_fast_for_any_conduction_is_the_whole_cgsp_current():
    # Ip never rises above zero while the output overshoots, so the peak is at the edge's start
    found = solved(table_i_inverter(), 0.1e-9, "rise")
    assert found.energy_j == 0
    assert found.peak_margin_a == pytest.approx(-table_i_inverter().pmos.cgs_f * VDD / 0.1e-9, rel=1e-12)
