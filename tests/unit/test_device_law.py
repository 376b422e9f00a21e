import numpy as np
import pytest

from ufcellpower.device.law import Law, drain_current

# alpha 2, IDO 1 mA, VDO 1 V, VTH 0.5 V at VDD 1.5 V, so g = (VGS - 0.5) / 1.0
LAW = Law(alpha=2.0, ido_a=1e-3, vdo_v=1.0, vth_v=0.5, vdd_v=1.5)


def test_cut_off():
    # VGS 0.4 V is below VTH 0.5 V: no current at any VDS
    assert LAW.drain_current(0.4, 1.0) == 0.0
    # VGS equal to VTH is still cut off
    assert LAW.drain_current(0.5, 1.0) == 0.0


def test_saturation():
    # VGS 1.0 V: g = 0.5, ID0' = 1 mA x 0.5^2 = 0.25 mA, VD0' = 1 V x 0.5^(2/2) = 0.5 V.
    # VDS 0.8 V >= 0.5 V, so the current is ID0' = 0.25 mA.
    assert LAW.drain_current(1.0, 0.8) == pytest.approx(2.5e-4, rel=1e-12)
    # VGS = VDD: g = 1, so ID0' = IDO = 1 mA and VD0' = VDO = 1 V; VDS 1.2 V saturates
    assert LAW.drain_current(1.5, 1.2) == pytest.approx(1e-3, rel=1e-12)


def test_linear():
    # VGS 1.0 V, VDS 0.25 V: VDS/VD0' = 0.25 / 0.5 = 0.5, so ID = 0.25 mA x (2 - 0.5) x 0.5 = 0.1875 mA
    assert LAW.drain_current(1.0, 0.25) == pytest.approx(1.875e-4, rel=1e-12)
    # At VDS = VD0' the linear expression meets saturation: 0.25 mA x (2 - 1) x 1 = 0.25 mA
    assert LAW.drain_current(1.0, 0.5) == pytest.approx(2.5e-4, rel=1e-12)


def test_negative_vds_uses_the_linear_expression():
    # VGS 1.0 V, VDS -0.1 V: VDS/VD0' = -0.2, so ID = 0.25 mA x (2 + 0.2) x (-0.2) = -0.11 mA
    assert LAW.drain_current(1.0, -0.1) == pytest.approx(-1.1e-4, rel=1e-12)


def test_saturation_voltage_takes_half_the_exponent():
    # alpha 1: VGS 1.0 V gives g = 0.5, ID0' = 1 mA x 0.5 = 0.5 mA and VD0' = 1 V x 0.5^0.5 = 0.70711 V.
    # VDS 0.5 V is linear: r = 0.5 / 0.70711 = 0.70711, ID = 0.5 mA x (2 - 0.70711) x 0.70711 = 0.45711 mA
    law = Law(alpha=1.0, ido_a=1e-3, vdo_v=1.0, vth_v=0.5, vdd_v=1.5)
    assert law.drain_current(1.0, 0.5) == pytest.approx(4.5711e-4, rel=1e-4)
    assert law.drain_current(1.0, 0.8) == pytest.approx(5e-4, rel=1e-12)


def test_arrays_match_points():
    vgs = np.array([0.4, 1.0, 1.0, 1.0])
    vds = np.array([1.0, 0.8, 0.25, -0.1])
    expected = [0.0, 2.5e-4, 1.875e-4, -1.1e-4]
    assert drain_current(vgs, vds, 2.0, 1e-3, 1.0, 0.5, 1.5) == pytest.approx(expected, rel=1e-12)
