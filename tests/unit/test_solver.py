from dataclasses import replace
from pathlib import Path

import pytest

from ufcellpower.bounds import read_spec
from ufcellpower.shortcircuit import solver, table_i
from ufcellpower.shortcircuit.inverter import Device, Inverter

ROOT = Path(__file__).resolve().parents[2]
SPEC = read_spec(ROOT)["closed_form_numerical"]
VDD = SPEC["vdd"]
LOAD_F = SPEC["load_ff"] * 1e-15


def table_i_inverter(load_f=LOAD_F):
    return table_i.inverter(ROOT, VDD, load_f)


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
    assert output.tn == pytest.approx(0.4e-9, rel=1e-12)
    assert 2.5 - output.vout(0.1e-9) == pytest.approx(-0.01077407, rel=1e-6)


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
    found = solver.energy(inverter, tau)
    assert output.tn < found.t1 < found.t2 < found.t3 < output.tp
    assert output.vout(found.t1) == pytest.approx(VDD, rel=1e-9)
    ramp = VDD / tau
    peak = max(abs(output.short_circuit_current(time, output.vout(time), ramp))
               for time in (found.t1, (found.t2 + found.t3) / 2))
    for time in (found.t2, found.t3):
        assert abs(output.short_circuit_current(time, output.vout(time), ramp)) < 1e-9 * peak


def test_falling_equals_rising_of_the_mirrored_inverter():
    inverter = table_i_inverter()
    tau = 1e-9
    falling = solver.energy(inverter, tau, edge="fall")
    assert falling == solver.energy(inverter.mirrored(), tau, edge="rise")
    assert falling.energy_j != solver.energy(inverter, tau, edge="rise").energy_j


def test_an_unknown_edge_is_refused():
    with pytest.raises(ValueError, match="rise or fall"):
        solver.energy(table_i_inverter(), 1e-9, edge="both")
