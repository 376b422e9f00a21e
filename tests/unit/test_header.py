import dataclasses
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from ufcellpower.errors import InputError
from ufcellpower.header import KitTemplate, own_loads_f, read_header, unit_scale
from ufcellpower.kit import load_kit

CASES = Path(__file__).resolve().parents[1] / "cases" / "liberty" / "header"
INV_4 = "sky130_fd_sc_hd__inv_4"
TT_HEADER = "sky130_fd_sc_hd__tt_025C_1v80"


@pytest.fixture(scope="module")
def mini_kit():
    return dataclasses.replace(load_kit("sky130"), liberty_dir=CASES)


def corner(header):
    return SimpleNamespace(name="nominal-bench", header=header)


def test_real_tt_header_of_inv_4():
    kit = load_kit("sky130")
    started = time.perf_counter()
    header = read_header(kit, corner(TT_HEADER), [INV_4, "ufc_inv_svt_1"])
    assert time.perf_counter() - started < 3.0

    assert header.name == TT_HEADER
    assert header.thresholds == {
        "input_threshold_pct_rise": 50.0,
        "input_threshold_pct_fall": 50.0,
        "output_threshold_pct_rise": 50.0,
        "output_threshold_pct_fall": 50.0,
        "slew_lower_threshold_pct_rise": 20.0,
        "slew_lower_threshold_pct_fall": 20.0,
        "slew_upper_threshold_pct_rise": 80.0,
        "slew_upper_threshold_pct_fall": 80.0,
    }
    grid = header.grid(INV_4)
    assert len(grid.index_1) == 7
    assert grid.index_1[0] == pytest.approx(0.01)
    assert grid.index_1[-1] == pytest.approx(1.5)
    assert len(grid.index_2) == 7
    assert grid.max_capacitance > grid.index_2[0]

    assert header.slew_derate_from_library == 1.0
    assert header.default_max_transition == pytest.approx(1.5)
    assert header.time_s == pytest.approx(1e-9)
    assert header.capacitance_f == pytest.approx(1e-12)
    assert header.leakage_w == pytest.approx(1e-9)
    assert header.energy_j == pytest.approx(1e-12)
    assert header.delay_template == KitTemplate("lu_table_template", "del_1_7_7",
                                                ("input_net_transition", "total_output_net_capacitance"))
    assert header.power_template == KitTemplate("power_lut_template", "power_outputs_1",
                                                ("input_transition_time", "total_output_net_capacitance"))
    assert header.input_power_template == KitTemplate("power_lut_template", "power_inputs_1",
                                                      ("input_transition_time",))
    assert header.waveform_template == "driver_waveform_template"
    assert header.slews_s(INV_4)[-1] == pytest.approx(1.5e-9)


def test_own_cell_takes_the_slew_index_of_inv_1(mini_kit):
    header = read_header(mini_kit, corner("mini_tt"), ["ufc_inv_svt_1", INV_4])
    assert header.grid("ufc_inv_svt_1").cell == "sky130_fd_sc_hd__inv_1"
    assert header.slews_s("ufc_inv_svt_1") == pytest.approx((1e-10, 1e-9))
    assert header.loads_f(INV_4) == pytest.approx((4e-15, 5e-13))
    with pytest.raises(ValueError, match="own_loads_f"):
        header.loads_f("ufc_inv_svt_1")


def test_the_waveform_and_its_template_are_kept_verbatim(mini_kit):
    header = read_header(mini_kit, corner("mini_tt"), [INV_4])
    text = (CASES / "mini_tt.lib").read_text()
    for block in (header.waveform_template_group, header.driver_waveform_group):
        assert "\n".join("    " + line for line in block.splitlines()) in text
    assert header.waveform_template == "del_1_7_7"
    assert header.waveform_template_group.startswith('lu_table_template ("del_1_7_7")')
    assert sorted(header.templates) == ["del_1_7_7", "power_outputs_1"]


def delay_template_without_its_load(text):
    start = text.index('lu_table_template ("del_1_7_7")')
    return text[:start] + text[start:].replace('        variable_2 : "total_output_net_capacitance";\n', "", 1)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('normalized_driver_waveform ("del_1_7_7")', 'normalized_driver_waveform ("ramp")'),
     r"mini_tt\.lib: normalized_driver_waveform names template ramp, defined 0 times in the header"),
    (delay_template_without_its_load,
     r"mini_tt\.lib:\d+: template del_1_7_7 of cell sky130_fd_sc_hd__inv_1 has 1 variables where its tables have two"),
], ids=["waveform template missing", "delay template of one variable"])
def test_a_header_whose_templates_cannot_serve_is_refused(tmp_path, change, message):
    (tmp_path / "mini_tt.lib").write_text(change((CASES / "mini_tt.lib").read_text()))
    kit = dataclasses.replace(load_kit("sky130"), liberty_dir=tmp_path)
    with pytest.raises(InputError, match=message):
        read_header(kit, corner("mini_tt"), [INV_4])


def test_a_header_without_an_input_power_template_fails_only_when_asked(mini_kit):
    header = read_header(mini_kit, corner("mini_tt"), [INV_4])
    assert header.input_templates == ()
    with pytest.raises(InputError, match=r"mini_tt\.lib: expected one power_lut_template on input_transition_time "
                                         r"alone for input-pin internal power, found none"):
        header.input_power_template


def test_own_loads_are_seven_geometric_points():
    loads = own_loads_f(50e-15)
    assert len(loads) == 7
    assert loads[0] == 0.5e-15
    assert loads[-1] == 50e-15
    ratios = [later / earlier for earlier, later in zip(loads, loads[1:])]
    assert ratios == pytest.approx([ratios[0]] * 6)
    with pytest.raises(ValueError):
        own_loads_f(0.5e-15)


def test_unit_texts():
    assert unit_scale("1ns", "s") == pytest.approx(1e-9)
    assert unit_scale("1kohm", "ohm") == pytest.approx(1e3)
    assert unit_scale("10pW", "W") == pytest.approx(1e-11)
    with pytest.raises(ValueError):
        unit_scale("1 furlong", "s")


@pytest.mark.parametrize("header, cells, message", [
    ("absent", [INV_4], r"absent\.lib: cannot read"),
    ("mini_no_time_unit", [INV_4], r"mini_no_time_unit\.lib: expected one 'time_unit'"),
    ("mini_tt", ["sky130_fd_sc_hd__nand2_1"], r"mini_tt\.lib: cell sky130_fd_sc_hd__nand2_1 is not"),
    ("mini_index_disagree", [INV_4], r"mini_index_disagree\.lib:59: .* disagree on their index"),
    ("mini_garbled", [INV_4], r"mini_garbled\.lib:62: cannot parse"),
])
def test_header_errors_name_the_file(mini_kit, header, cells, message):
    with pytest.raises(InputError, match=message):
        read_header(mini_kit, corner(header), cells)
