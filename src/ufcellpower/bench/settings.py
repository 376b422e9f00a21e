import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..errors import InputError

# The 20% to 80% slew spans 0.6 of a straight rail-to-rail ramp, so the bench's ramp lasts slew / 0.6.
RAMP_SHARE = 0.6
DELAY_START = 20e-12
SETTLE_BASE = 1e-9
END_GUARD = 1e-12


@dataclass
class Transient:
    step: float
    step_per_ramp: float
    reltol: float
    method: str
    source: str = ""

    def options(self):
        return f"method={self.method} reltol={self.reltol:g}"

    def step_for(self, ramp):
        return min(self.step, self.step_per_ramp * ramp)


def read_transient(path):
    path = Path(path)
    if not path.exists():
        raise InputError(path, None, "missing transient settings; run `ufcellpower convergence` first")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(path, None, f"garbled file: {error}") from error
    try:
        table = data["transient"]
        settings = Transient(float(table["step_s"]), float(table["step_per_ramp"]), float(table["reltol"]),
                             str(table["method"]), str(path))
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(path, None, f"[transient] needs step_s, step_per_ramp, reltol and method: {error}") from error
    for key, value in (("step_s", settings.step), ("step_per_ramp", settings.step_per_ramp), ("reltol", settings.reltol)):
        if not 0 < value < 1:
            raise InputError(path, None, f"[transient] {key} is {value:g}, outside 0 to 1")
    return settings


def number(value):
    return f"{value:.7g}"
