import subprocess
from pathlib import Path

import numpy as np
import pytest

from ufcellpower import inputs
from ufcellpower import kit as kits
from ufcellpower.device import trajectory
from ufcellpower.shortcircuit import against_ngspice as against
from ufcellpower.shortcircuit import study_set
from ufcellpower.shortcircuit import closed_form

ROOT = Path(__file__).resolve().parents[2]
FLAVOUR = "svt"
CORNER = "nominal-bench"
TAU_S = 5e-9
DELAY_S = 20e-12
SETTLE_S = 3e-9
STEP_S = 1e-12
# Both edges within this share of the hand integration, and the edges apart by far more
SHARE = 0.02
EDGE_RATIO = 2.0

pytestmark = pytest.mark.ngspice

# Written for this test and not rendered from decks/, so that the arcs bench and the comparison's reading
# of it are checked against a run and an integration of their own
DECK = """* svt unit inverter, input {edge}, for the check of the short-circuit comparison
.lib "{models}" {process}
.include "{netlist}"
.temp {temperature}
.option method=gear
* The wells have sources of their own, so that VPWR and VGND carry the source currents of the two devices
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
va a 0 pwl(0 {start} {delay} {start} {ramp_end} {end})
xinv a vgnd vnb vpb vpwr y ufc_inv_svt_1
cload y 0 {load}
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save i(vpwr) i(vgnd)
tran {step} {stop} 0 {step}
wrdata {table} i(vpwr) i(vgnd)
quit
.endc
.end
"""


def hand_energy(folder, edge, vdd, load, corner, kit):
    table = folder / f"hand_{edge}.txt"
    deck = folder / f"hand_{edge}.sp"
    rising = edge == "rise"
    deck.write_text(DECK.format(
        edge=edge, models=kit.model_library, process=corner.process, temperature=corner.temperature,
        netlist=(ROOT / "cells" / f"ufc_inv_{FLAVOUR}_1.spice").resolve(), vdd=vdd, start=0.0 if rising else vdd,
        end=vdd if rising else 0.0, delay=DELAY_S, ramp_end=DELAY_S + TAU_S, load=load, step=STEP_S,
        stop=DELAY_S + TAU_S + SETTLE_S, table=table))
    table.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    lines = table.read_text().splitlines()
    assert lines[0].split() == ["time", "i(vpwr)", "i(vgnd)"]
    time, power, ground = np.loadtxt(lines[1:], ndmin=2).T
    # ngspice gives a source's current into its positive node, so VPWR delivers -i(vpwr)
    current = np.maximum(0.0, np.minimum(-power, ground))
    return vdd * float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(time)))


def test_the_comparison_reads_ngspice_as_a_hand_integration_does(run_folder):
    kit = kits.load_kit(against.KIT)
    corners = inputs.load_corners(ROOT / "inputs" / "corners.toml")
    corner = corners.corner(CORNER)
    load = trajectory.study_loads(ROOT, FLAVOUR)[-1]
    rows = study_set.study_rows(ROOT, kit, corners)
    inverter = study_set.inverter_of(rows, FLAVOUR, CORNER, load)
    measured, refused = against.ngspice_energies(ROOT, FLAVOUR, CORNER, (TAU_S,), (load,), run_folder / "bench")
    assert not refused

    by_hand = {edge: hand_energy(run_folder, edge, inverter.vdd_v, load, corner, kit) for edge in against.EDGES}
    figures = ", ".join(f"{edge}: comparison {measured[edge, TAU_S, load] * 1e15:.4g} fJ, by hand "
                        f"{by_hand[edge] * 1e15:.4g} fJ" for edge in against.EDGES)
    for edge in against.EDGES:
        assert measured[edge, TAU_S, load] == pytest.approx(by_hand[edge], rel=SHARE), figures
    # A swapped edge would fail the check above only if the edges differ by more than its share
    assert max(by_hand.values()) > EDGE_RATIO * min(by_hand.values()), figures

    # CLOSED FORM
    # Its error against the comparison's reading and against the hand integration agree
    for edge in against.EDGES:
        modelled = closed_form.energy(inverter, TAU_S, edge).energy_j
        against_bench = modelled / measured[edge, TAU_S, load] - 1
        against_hand = modelled / by_hand[edge] - 1
        assert against_bench == pytest.approx(against_hand, abs=SHARE * (1 + abs(against_hand))), figures
