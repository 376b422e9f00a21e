from pathlib import Path

from .. import kit as kits
from ..device import trajectory
from ..errors import InputError
from ..inputs import load_corners
from .inverter import Device, Inverter

KIT = "sky130"
PARAMETERS = trajectory.REPORT


def study_rows(root, kit=None, corners=None):
    kit = kit or kits.load_kit(KIT)
    corners = corners or load_corners(Path(root) / "inputs" / "corners.toml")
    return trajectory.read_rows(Path(root) / PARAMETERS, kit, corners)


def device_of(row):
    return Device(alpha=row.alpha, ido_a=row.ido_a_per_um * row.w_um, vdo_v=row.vdo_v, vth_v=row.vth_v,
                  cgs_f=row.cgs_f_per_um * row.w_um, cgd_f=row.cgd_f_per_um * row.w_um)


def inverter_of(rows, flavour, corner, load_f):
    """The unit inverter of the study set, its output carrying the load and both drain junctions."""
    found = {row.role: row for row in rows if (row.flavour, row.corner) == (flavour, corner)}
    missing = [role for role in trajectory.ROLES if role not in found]
    if missing:
        raise InputError(PARAMETERS, None, f"no study set of the {missing[0]} of {flavour} at {corner}")
    junctions = sum(row.cdb_f_per_um * row.w_um for row in found.values())
    return Inverter(nmos=device_of(found["nmos"]), pmos=device_of(found["pmos"]), vdd_v=found["nmos"].vdd,
                    load_f=load_f + junctions)
