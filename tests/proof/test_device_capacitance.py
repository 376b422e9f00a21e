from pathlib import Path

import jinja2
import pytest

from ufcellpower import inputs
from ufcellpower import kit as kits
from ufcellpower.bench import ngspice
from ufcellpower.device import fitter, sweep

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "device"
MODELS = ROOT / fitter.MODELS
CORNER = "nominal-bench"
# The only device with a committed row at the first fit; any device of the table serves
DEVICE = "pfet_g5v0d10v5"
# Each step of the staircase and each quiet time around it
SEGMENT_S = 10e-12
# The staircase sums each capacitance at the middle of its treads, and the fit averages it over the grid
# points by the trapezoid rule. On this device they agreed within 1.1% (cgs), so 5% still catches a
# factor of 2, a lost overlap or the gate's view of the charge, which is 37% lower for cgd here.
TOLERANCE = 0.05

pytestmark = pytest.mark.ngspice


def staircase(vdd, sign):
    step = sweep.STEP_V
    count = round(vdd / step)
    gate = [(0.0, 0.0)]
    drain = [(0.0, vdd - step / 2)]
    windows = []
    time = SEGMENT_S
    for index in range(count):
        gate += [(time, index * step), (time + SEGMENT_S, (index + 1) * step)]
        windows.append(dict(start=f"{time - SEGMENT_S / 2:.6g}", stop=f"{time + 1.5 * SEGMENT_S:.6g}"))
        if index < count - 1:
            drain += [(time + 2 * SEGMENT_S, vdd - (index + 0.5) * step),
                      (time + 3 * SEGMENT_S, vdd - (index + 1.5) * step)]
        time += 4 * SEGMENT_S
    junction = [(0.0, vdd), (SEGMENT_S, vdd), (time - SEGMENT_S, 0.0)]

    def pwl(points):
        return " ".join(f"{moment:.6g} {sign * level:.6g}" for moment, level in points)

    return dict(gate=pwl(gate), drain=pwl(drain), junction_drain=pwl(junction), windows=windows,
                stop=f"{time:.6g}", step=f"{SEGMENT_S / 20:.6g}")


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    kit = kits.load_kit(fitter.KIT)
    corners = inputs.load_corners(ROOT / "inputs" / "corners.toml")
    corner = corners.corner(CORNER)
    bounds = fitter.read_bounds(ROOT / "spec" / "accuracy.toml")
    rows = [row for row in fitter.read_fits(MODELS, kit, corners, bounds) if (row.device, row.corner) == (DEVICE, CORNER)]
    assert rows, f"{MODELS} has no row of {DEVICE} at {CORNER}"
    device = sweep.device_named(kit, DEVICE)
    vdd = corner.supply[device.supply]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CASES)), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    deck = environment.get_template("charge_over_swing.sp").render(
        device=device.name, corner=corner.name, model_library=str(kit.model_library), process=corner.process,
        temperature=f"{corner.temperature:g}", model=device.model, w_um=f"{device.w_um:g}", l_um=f"{device.l_um:g}",
        probe=f"@m.xstair.m{device.model}".lower(), sign=device.sign, **staircase(vdd, device.sign))
    session = ngspice.run(deck, tmp_path_factory.mktemp("charge_over_swing"), "charge_over_swing")
    stairs = session.bench("staircase")
    treads = ngspice.require(stairs, [str(index) for index in range(round(vdd / sweep.STEP_V))],
                             ("qdrain", "qsource"), session.deck)
    junction = ngspice.require(session.bench("junction"), ["swing"], ("qbody",), session.deck)
    # Charges move with the gate's signed swing, sign x VDD, and with the junction drain's, -sign x VDD
    swing = device.sign * vdd * device.w_um
    return dict(
        row=rows[0],
        cgd_f_per_um=-sum(tread["qdrain"] for tread in treads.values()) / swing,
        cgs_f_per_um=-sum(tread["qsource"] for tread in treads.values()) / swing,
        cdb_f_per_um=junction["swing"]["qbody"] / swing,
    )


@pytest.mark.parametrize("column", ["cgd_f_per_um", "cgs_f_per_um", "cdb_f_per_um"])
def test_fitted_capacitance_matches_charge_over_swing(measured, column):
    fitted = getattr(measured["row"], column)
    assert measured[column] > 0
    assert abs(fitted / measured[column] - 1) <= TOLERANCE, (
        f"{DEVICE} {column}: {fitted:.4g} F/um in {MODELS.name}, {measured[column]:.4g} F/um from the charge over swing")
