from dataclasses import dataclass, replace

from ..device.law import Law


@dataclass(frozen=True)
class Device:
    alpha: float
    ido_a: float
    vdo_v: float
    vth_v: float
    cgs_f: float
    cgd_f: float

    def law(self, vdd_v):
        return Law(self.alpha, self.ido_a, self.vdo_v, self.vth_v, vdd_v)


# The rising input: the NMOS turns on and the PMOS off. A falling input is the same problem with the two
# devices swapped, so both solvers take the mirrored inverter for it.
@dataclass(frozen=True)
class Inverter:
    nmos: Device
    pmos: Device
    vdd_v: float
    load_f: float

    @property
    def miller_f(self):
        return self.nmos.cgd_f + self.pmos.cgd_f

    def mirrored(self):
        return replace(self, nmos=self.pmos, pmos=self.nmos)

    def for_edge(self, edge):
        if edge == "rise":
            return self
        if edge == "fall":
            return self.mirrored()
        raise ValueError(f"an input edge is rise or fall, not {edge!r}")
