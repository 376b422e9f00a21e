from types import SimpleNamespace

import pytest

from ufcellpower.bench import input_power, ngspice, refinement
from ufcellpower.errors import MeasurementError, SimulationError
from ufcellpower.inputs import Cell

VDD = 1.8
NOR3 = Cell("sky130_fd_sc_hd__nor3_1", "hd-plain", "kit", ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"],
            {"Y": "!A & !B & !C"}, 1)
MUX2I = Cell("sky130_fd_sc_hd__mux2i_2", "hd-plain", "kit", ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"],
             {"Y": "(!A0 & !S) | (!A1 & S)"}, 1)
SLEW = 1e-10
LOAD = 5e-16


# TOGGLES

def test_nor3_toggles_hold_the_output_low_and_name_both_final_states():
    toggles = input_power.enumerate_toggles(NOR3)
    assert [(toggle.pin, toggle.when) for toggle in toggles[:3]] == [("A", "!B&C"), ("A", "B&!C"), ("A", "B&C")]
    assert len(toggles) == 9 and not any(toggle.output_high for toggle in toggles)
    assert toggles[0].final_states == {"rise": "A&!B&C", "fall": "!A&!B&C"}
    assert [toggle.index for toggle in toggles] == list(range(9))


def test_mux2i_select_toggles_hold_the_output_at_the_inverse_of_the_data():
    toggles = {(toggle.pin, toggle.when): toggle for toggle in input_power.enumerate_toggles(MUX2I)}
    assert len(toggles) == 6
    assert toggles[("S", "!A0&!A1")].output_high and not toggles[("S", "A0&A1")].output_high
    assert toggles[("A0", "A1&S")].final_states == {"rise": "A0&A1&S", "fall": "!A0&A1&S"}


# READING THE BENCH

def point_text(key, **changes):
    values = dict(qsupply_rise=-1.6e-15, vend_rise=1e-5, ipeak_rise=2e-5, iend_rise=1e-11, tstart_rise=2e-11,
                  tend_rise=1.186e-9, qsupply_fall=1.7e-15, vend_fall=2e-5, ipeak_fall=3e-5, iend_fall=1e-11,
                  tstart_fall=1.187e-9, tend_fall=2.353e-9, load=LOAD, factor=1)
    values.update(changes)
    lines = [f"POINT {key}"] + [f"{name} = {value!r}" for name, value in values.items() if value is not None]
    return "\n".join(lines + ["END"])


def read(*points, extra=""):
    toggle = input_power.enumerate_toggles(NOR3)[0]
    text = "\n".join(["BENCH input_power", extra, *points, "ngspice-45 done"])
    session = ngspice.parse(text, "deck.sp")
    plan = SimpleNamespace(toggle_groups=[(refinement.GRID, toggle, [SLEW])], toggle_load=LOAD, loads=None,
                           toggle_results=None)
    input_power.read(SimpleNamespace(cell=NOR3, vdd=VDD), plan, session)
    return plan.toggle_results


def test_a_settled_point_gives_both_edges():
    results = read(point_text("0:1e-10"))
    (toggle, slew, point), = results[refinement.GRID].values()
    assert (toggle.pin, toggle.when, slew) == ("A", "!B&C", SLEW)
    rows = input_power.toggle_rows(results[refinement.GRID])
    assert [(row["input_edge"], row["supply_charge_c"], row["final_state"]) for row in rows] == [
        ("rise", -1.6e-15, "A&!B&C"), ("fall", 1.7e-15, "!A&!B&C")]
    assert rows[1]["t_start_s"] == 1.187e-9 and rows[1]["t_end_s"] == 2.353e-9


@pytest.mark.parametrize("changes, message", [
    (dict(vend_fall=0.01), "output 0.01 V is more than 0.001 VDD from 0 V"),
    (dict(iend_rise=1e-7), "supply current 1e-07 A is above 0.001 of its peak"),
], ids=["output", "current"])
def test_an_edge_that_never_settled_fails_the_cell(changes, message):
    with pytest.raises(MeasurementError, match=rf"1 toggle edges did not settle .* input A when !B&C .*{message}"):
        read(point_text("0:1e-10", factor=8, **changes))


def test_a_missing_value_fails():
    with pytest.raises(MeasurementError, match="point 0:1e-10 lacks qsupply_fall"):
        read(point_text("0:1e-10", qsupply_fall=None))


def test_a_failed_measure_fails_with_its_line():
    with pytest.raises(SimulationError, match="bench input_power failed, ngspice line 2: .*qsupply_fall.*failed"):
        read(point_text("0:1e-10"), extra=" meas tran qsupply_fall integ isupply from=1e-9 to=2e-9 failed!")


def test_a_point_at_another_load_fails():
    with pytest.raises(MeasurementError, match="ran at 1e-15 F, not 5e-16 F"):
        read(point_text("0:1e-10", load=1e-15))
