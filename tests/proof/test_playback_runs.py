from pathlib import Path

import numpy as np
import pytest

from ufcellpower import kit as kits
from ufcellpower.device import fitter, playback
from ufcellpower.bounds import read_spec

ROOT = Path(__file__).resolve().parents[2]
FLAVOUR = "svt"
DEVICE = "pfet_g5v0d10v5"

pytestmark = pytest.mark.ngspice


# A listed miss: the fitter refuses both svt devices, so the test fails on the missing fit alone. Any
# other failure still fails CI, and a fit that appears makes it pass and the strict mark fail.
@pytest.mark.xfail(strict=True, raises=playback.MissingFit,
                   reason="ufcellpower:playback:svt, the fitter refuses nfet_01v8 and pfet_01v8 at nominal-bench")
def test_the_dc_sweep_of_the_playback_deck_matches_the_law(run_folder):
    # A missing models/alpha_power.csv or ngspice raises here, so the test fails and never skips
    kit = kits.load_kit(fitter.KIT)
    corners = playback.load_corners(ROOT)
    corner = corners.corner(playback.CORNER)
    models = playback.read_models(ROOT / fitter.MODELS, kit, corners)
    bound = read_spec(ROOT)["playback"]["dc_pct"]
    inverter = playback.unit_inverter(models, FLAVOUR, corner, kit)
    matches = playback.run_dc(ROOT, inverter, corner, kit, run_folder)

    figures = "; ".join(f"{match.name} worst {match.worst * 100:.3g}% at VGS {match.worst_vgs:.3f} V, "
                        f"VDS {match.worst_vds:.3f} V over {match.judged} of {match.points} points"
                        for match in matches)
    for match, device in zip(matches, (inverter.nmos, inverter.pmos)):
        assert match.points == playback.expected_points(inverter.vdd), figures
        assert match.worst * 100 <= bound, figures

        # JUDGED REGIONS
        # The judged points reach the saturation, linear and negative-VDS parts of the law
        law = device.law
        sweep = playback.read_sweep(run_folder / playback.DC_FILE)
        gate, output = sweep["v(a_dc)"], sweep["v(y_dc)"]
        vgs, vds = (gate, output) if device.role == "nmos" else (inverter.vdd - gate, inverter.vdd - output)
        judged = np.abs(law.drain_current(vgs, vds)) >= playback.DC_FLOOR_A
        drive = np.clip((vgs - law.vth_v) / (law.vdd_v - law.vth_v), 0, None)
        saturated = vds >= law.vdo_v * drive ** (law.alpha / 2)
        assert np.any(judged & saturated), figures
        assert np.any(judged & ~saturated & (vds > 0)), figures
        assert np.any(judged & (vds < 0)), figures


def test_the_accepted_g5v_pmos_plays_back_within_the_bound(run_folder):
    # A missing models/alpha_power.csv or ngspice raises here, so the test fails and never skips
    kit = kits.load_kit(fitter.KIT)
    corners = playback.load_corners(ROOT)
    corner = corners.corner("nominal-bench")
    models = playback.read_models(ROOT / fitter.MODELS, kit, corners)
    bound = read_spec(ROOT)["playback"]["dc_pct"]
    devices = [device for device in playback.accepted_devices(models, corner.name, kit) if device.name == DEVICE]
    assert devices, f"{fitter.MODELS} has no accepted row of {DEVICE} at {corner.name}"
    found = playback.run_devices(ROOT, corner, devices, run_folder)

    (device, match), = found.played
    figures = (f"{DEVICE} worst {match.worst * 100:.3g}% at VGS {match.worst_vgs:.3f} V, VDS {match.worst_vds:.3f} V "
               f"over {match.judged} of {match.points} points")
    assert match.points == playback.expected_points(device.vdd), figures
    assert not playback.exceeds(match, bound), figures

    # JUDGED REGIONS
    law = device.law
    table = playback.read_sweep(run_folder / device.file, device.columns)
    vgs, vds = device.magnitudes(*(table[column] for column in device.columns[:2]))
    judged = np.abs(law.drain_current(vgs, vds)) >= playback.DC_FLOOR_A
    drive = np.clip((vgs - law.vth_v) / (law.vdd_v - law.vth_v), 0, None)
    saturated = vds >= law.vdo_v * drive ** (law.alpha / 2)
    assert np.any(judged & saturated), figures
    assert np.any(judged & ~saturated & (vds > 0)), figures
    assert np.any(judged & (vds < 0)), figures
