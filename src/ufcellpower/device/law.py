from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Law:
    alpha: float
    ido_a: float
    vdo_v: float
    vth_v: float
    vdd_v: float

    def drain_current(self, vgs, vds):
        return drain_current(vgs, vds, self.alpha, self.ido_a, self.vdo_v, self.vth_v, self.vdd_v)


def drain_current(vgs, vds, alpha, ido_a, vdo_v, vth_v, vdd_v):
    """Alpha-power law with a quadratic linear region, in magnitudes for a PMOS.

    The linear expression also serves a small negative VDS, as during overshoot, where it gives a
    negative current.
    """
    if not vdd_v > vth_v:
        raise ValueError(f"VTH {vth_v!r} V is not below VDD {vdd_v!r} V")
    if np.ndim(vgs) == 0 and np.ndim(vds) == 0:
        return scalar_current(float(vgs), float(vds), alpha, ido_a, vdo_v, vth_v, vdd_v)
    vgs = np.asarray(vgs, dtype=float)
    vds = np.asarray(vds, dtype=float)
    # CUT-OFF
    on = vgs > vth_v
    drive = np.where(on, (vgs - vth_v) / (vdd_v - vth_v), 0.0)
    saturation_current = ido_a * drive ** alpha
    saturation_voltage = vdo_v * drive ** (alpha / 2)
    # LINEAR AND SATURATION
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(on, vds / np.where(on, saturation_voltage, 1.0), 0.0)
    linear = saturation_current * (2 - ratio) * ratio
    current = np.where(ratio >= 1.0, saturation_current, linear)
    current = np.where(on, current, 0.0)
    return current if current.ndim else float(current)


def scalar_current(vgs, vds, alpha, ido_a, vdo_v, vth_v, vdd_v):
    # The same law on plain floats, several times faster than the arrays for the solver's single points
    if not vgs > vth_v:
        return 0.0
    drive = (vgs - vth_v) / (vdd_v - vth_v)
    saturation_current = ido_a * drive ** alpha
    ratio = vds / (vdo_v * drive ** (alpha / 2))
    if ratio >= 1.0:
        return saturation_current
    return saturation_current * (2 - ratio) * ratio
