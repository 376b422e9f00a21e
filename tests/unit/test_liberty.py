import dataclasses
import itertools
import re
import shutil
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from ufcellpower.bench.raw import ArcPoint, read_raw, write_raw
from ufcellpower.errors import InputError
from ufcellpower.header import read_header
from ufcellpower.kit import load_kit
from ufcellpower.liberty.energy import internal_energy, load_energy, point_energy, supply_energy, toggle_energy
from ufcellpower.liberty import writer
from ufcellpower.liberty.reader import read_written
from ufcellpower.liberty.writer import largest_transition, slowest_delay, write_library

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "liberty"
NAND2 = CASES / "raw" / "own1v8" / "nominal-bench" / "ufc_nand2_svt_1"
XNOR2 = CASES / "raw" / "hd-plain" / "nominal-bench" / "sky130_fd_sc_hd__xnor2_1"
SLEWS = [1e-11, 1e-10, 1e-09]
LOADS = [1e-15, 1e-14, 1e-13]
OWN1V8 = SimpleNamespace(name="own1v8", supply="1v8")
OWN3V3 = SimpleNamespace(name="own3v3", supply="3v3")
HD_PLAIN = SimpleNamespace(name="hd-plain", supply="1v8")


def load_corners():
    with open(ROOT / "inputs" / "corners.toml", "rb") as handle:
        entries = tomllib.load(handle)["corner"]
    return {
        entry["name"]: SimpleNamespace(outside_model_range=entry.get("outside_model_range"), **{
            key: entry[key] for key in ("name", "process", "temperature", "supply", "header")
        })
        for entry in entries
    }


CORNERS = load_corners()
NOMINAL = CORNERS["nominal-bench"]
COLD = CORNERS["flight-cold"]


@pytest.fixture(scope="module")
def headers():
    kit = load_kit("sky130")
    cells = ["sky130_fd_sc_hd__xnor2_1", "ufc_nand2_svt_1"]
    return {name: read_header(kit, corner, cells) for name, corner in CORNERS.items()}


def write(raw, headers, corner, library, path):
    command = f"ufcellpower write --library {library.name} --corner {corner.name} {raw.cell}"
    write_library(raw, headers[corner.name], corner, library, path, command)
    return path.read_text()


def group(parent, kind, **attributes):
    found = [
        child for child in parent.groups
        if child.group_name == kind
        and all(str(child.get(key, "")).strip('"') == value for key, value in attributes.items())
    ]
    assert len(found) == 1, (kind, attributes, len(found))
    return found[0]


def values(table):
    return table.get_array("values").tolist()


# ENERGY ACCOUNTING

def test_supply_energy_takes_off_the_leakage_of_the_window():
    assert supply_energy(1.8, 1e-14, 2e-9, 1e-9, 4e-9) == pytest.approx(1.8e-14 - 6e-18)


def test_load_energy_on_a_rising_output_only():
    assert load_energy(1.8, 1e-14, 0.001, 1.799, "rise") == pytest.approx(1.8 * 1e-14 * 1.798)
    assert load_energy(1.8, 1e-14, 1.799, 0.001, "fall") == 0.0


def test_internal_energy_of_a_point_by_hand():
    raw = SimpleNamespace(vdd=1.8, leakage={"A": SimpleNamespace(power_w=5e-9)})
    common = dict(related_pin="A", when="", slew_s=1e-10, load_f=1e-14, delay_s=5e-11,
                  transition_s=6e-11, step_s=8e-12, t_start_s=1e-9, t_end_s=3e-9, ground_charge_c=0.0,
                  short_circuit_charge_c=1e-16,
                  final_state="A")
    rising = ArcPoint(output="Y", input_edge="rise", output_edge="rise", sense="positive_unate",
                      supply_charge_c=2.5e-14, vout_start_v=0.0, vout_end_v=1.8, **common)
    falling = ArcPoint(output="Y", input_edge="fall", output_edge="fall", sense="positive_unate",
                       supply_charge_c=2.5e-15, vout_start_v=1.8, vout_end_v=0.0, **common)
    window_leakage = 5e-9 * 2e-9
    assert point_energy(raw, rising) == pytest.approx(1.8 * 2.5e-14 - window_leakage - 1.8 * 1e-14 * 1.8)
    assert point_energy(raw, falling) == pytest.approx(1.8 * 2.5e-15 - window_leakage)
    assert internal_energy(3e-15, 1e-15) == pytest.approx(2e-15)


def test_toggle_energy_takes_off_the_leakage_and_no_load():
    assert toggle_energy(1.8, -1e-15, 2e-9, 1e-9, 4e-9) == pytest.approx(-1.8e-15 - 6e-18)


# PICKERS

SLOW_LOW_LOAD = [[3.0, 1.0], [2.0, 1.0]]
SLOW_HIGH_LOAD = [[1.0, 4.0], [1.0, 5.0]]


@pytest.mark.parametrize("picker", [slowest_delay, largest_transition])
def test_pickers_in_both_orders(picker):
    expected = [[3.0, 4.0], [2.0, 5.0]]
    assert picker([SLOW_LOW_LOAD, SLOW_HIGH_LOAD]) == expected
    assert picker([SLOW_HIGH_LOAD, SLOW_LOW_LOAD]) == expected


def test_pickers_refuse_nothing_and_mismatched_tables():
    with pytest.raises(ValueError):
        slowest_delay([])
    with pytest.raises(ValueError):
        largest_transition([[[1.0, 2.0]], [[1.0]]])


# WRITTEN LIBRARY

def test_units_and_energy_of_the_xnor2(tmp_path, headers):
    text = write(read_raw(XNOR2), headers, NOMINAL, HD_PLAIN, tmp_path / "xnor2.lib")
    library = parse_liberty(text)
    cell = group(library, "cell")
    assert float(cell["area"]) == pytest.approx(8.7584)

    # leakage in nW
    assert float(group(cell, "leakage_power", when="!A&!B")["value"]) == pytest.approx(6.2e-3)
    assert float(cell["cell_leakage_power"]) == pytest.approx((6.2 + 5.1 + 7.4 + 8.8) / 4 * 1e-3)
    # capacitance in pF
    pin_a = group(cell, "pin", direction="input", capacitance="0.00165")
    assert float(pin_a["rise_capacitance"]) == pytest.approx(1.7e-3)
    output = group(cell, "pin", direction="output")
    assert float(output["max_capacitance"]) == pytest.approx(0.1)

    # time in ns
    timing = group(output, "timing", related_pin="A", timing_sense="negative_unate")
    fall = group(timing, "cell_fall")
    assert fall.get_array("index_1").tolist() == [[0.01, 0.1, 1.0]]
    assert fall.get_array("index_2").tolist() == [[0.001, 0.01, 0.1]]
    assert values(fall)[0][0] == pytest.approx(0.0225)
    assert str(fall.args[0]).strip('"') == "delay_3_3"

    # energy in pJ
    # The raw xnor2 was built so that its internal energy is 2 fJ, plus 1.5 fJ per slew step, plus 0.02 times
    # the load in volts squared, once the load and the window's leakage are taken off.
    for when, offset in (("!B", 0.0), ("B", 2e-16)):
        power = group(output, "internal_power", related_pin="A", when=when)
        for kind in ("rise_power", "fall_power"):
            table = group(power, kind)
            assert str(table.args[0]).strip('"') == "power_3_3"
            for row, column in itertools.product(range(3), range(3)):
                expected = 2e-15 + 1.5e-15 * row + 0.02 * LOADS[column] + offset
                assert values(table)[row][column] == pytest.approx(expected / 1e-12, rel=1e-9)


def test_input_pins_hold_one_internal_power_per_steady_state(tmp_path, headers):
    raw = read_raw(NAND2)
    text = write(raw, headers, NOMINAL, OWN1V8, tmp_path / "nand2.lib")
    cell = group(parse_liberty(text), "cell")
    for pin, when, rise_state in (("A", "!B", "A&!B"), ("B", "!A", "!A&B")):
        found, = [child for child in cell.get_groups("pin") if str(child.args[0]).strip('"') == pin]
        power = group(found, "internal_power", when=when)
        for kind, edge, state in (("rise_power", "rise", rise_state), ("fall_power", "fall", "!A&!B")):
            table = group(power, kind)
            assert str(table.args[0]).strip('"') == "input_power_3"
            assert table.get_array("index_1").tolist() == [[0.01, 0.1, 1.0]]
            rows = [point for point in raw.toggles if (point.pin, point.when, point.input_edge) == (pin, when, edge)]
            leakage = raw.leakage[state].power_w
            expected = [1.8 * row.supply_charge_c - leakage * (row.t_end_s - row.t_start_s) for row in rows]
            assert values(table)[0] == pytest.approx([value / 1e-12 for value in expected], rel=1e-9)
    assert [float(value) for value in values(group(group(found, "internal_power", when="!A"), "rise_power"))[0]] \
        == pytest.approx([-0.00144, -0.00153, -0.0018], abs=1e-7)


def test_the_input_power_template_comes_from_the_header(tmp_path, headers):
    without = {name: dataclasses.replace(header, input_templates=()) for name, header in headers.items()}
    with pytest.raises(InputError, match="expected one power_lut_template on input_transition_time alone"):
        write(read_raw(NAND2), without, NOMINAL, OWN1V8, tmp_path / "nand2.lib")
    # A cell without steady toggles does not need the template
    write(read_raw(XNOR2), without, NOMINAL, HD_PLAIN, tmp_path / "xnor2.lib")
    cell = group(parse_liberty((tmp_path / "xnor2.lib").read_text()), "cell")
    assert all(not pin.get_groups("internal_power") for pin in cell.get_groups("pin")
               if str(pin["direction"]).strip('"') == "input")


def test_one_timing_group_per_related_pin_and_sense(tmp_path, headers):
    text = write(read_raw(XNOR2), headers, NOMINAL, HD_PLAIN, tmp_path / "xnor2.lib")
    output = group(group(parse_liberty(text), "cell"), "pin", direction="output")
    timings = {(str(timing["related_pin"]).strip('"'), str(timing["timing_sense"]).strip('"'))
               for timing in output.get_groups("timing")}
    assert timings == {("A", "negative_unate"), ("A", "positive_unate"),
                       ("B", "negative_unate"), ("B", "positive_unate")}
    assert len(output.get_groups("internal_power")) == 4


def test_rewrite_is_byte_identical(tmp_path, headers):
    first = write(read_raw(NAND2), headers, NOMINAL, OWN1V8, tmp_path / "first.lib")
    header = read_header(load_kit("sky130"), NOMINAL, ["ufc_nand2_svt_1"])
    second = write(read_raw(NAND2), {NOMINAL.name: header}, NOMINAL, OWN1V8, tmp_path / "second.lib")
    assert (tmp_path / "first.lib").read_bytes() == (tmp_path / "second.lib").read_bytes()
    assert first == second


def test_own_cell_has_no_area_and_nominal_comment(tmp_path, headers):
    text = write(read_raw(NAND2), headers, NOMINAL, OWN1V8, tmp_path / "nand2.lib")
    assert "area" not in text
    assert "lies outside" not in text
    assert text.startswith("/*\n * Generated by ufcellpower")
    assert " * Command: ufcellpower write --library own1v8 --corner nominal-bench ufc_nand2_svt_1\n" in text
    library = parse_liberty(text)
    assert str(library.args[0]).strip('"') == "ufcellpower_own1v8_nominal_bench"
    assert str(library["default_operating_conditions"]).strip('"') == "nominal_bench"


def raw_at(tmp_path, corner, library, vdd):
    folder = tmp_path / library / corner.name / "ufc_nand2_svt_1"
    shutil.copytree(NAND2, folder)
    text = (folder / "cell.json").read_text()
    for old, new in (('"own1v8"', f'"{library}"'), ('"nominal-bench"', f'"{corner.name}"'),
                     ('"tt"', f'"{corner.process}"'), ('"temperature": 25.0', f'"temperature": {corner.temperature!r}'),
                     ('"vdd": 1.8', f'"vdd": {vdd!r}')):
        text = text.replace(old, new)
    (folder / "cell.json").write_text(text)
    return read_raw(folder)


@pytest.mark.parametrize("corner, library, supply", [
    (COLD, OWN1V8, 1.6),
    (NOMINAL, OWN3V3, 3.3),
    (COLD, OWN3V3, 3.0),
])
def test_conditions_come_from_the_corner_list(tmp_path, headers, corner, library, supply):
    raw = raw_at(tmp_path, corner, library.name, supply)
    text = write(raw, headers, corner, library, tmp_path / "out.lib")
    parsed = parse_liberty(text)
    condition = corner.name.replace("-", "_")
    assert str(parsed.args[0]).strip('"') == f"ufcellpower_{library.name}_{condition}"
    assert float(parsed["nom_voltage"]) == supply
    assert float(parsed["nom_temperature"]) == corner.temperature
    assert float(parsed["nom_process"]) == 1.0
    conditions = group(parsed, "operating_conditions")
    assert str(conditions.args[0]).strip('"') == condition
    assert float(conditions["voltage"]) == supply
    maps = {str(name).strip('"'): float(value) for name, value in parsed.get_attributes("voltage_map")}
    assert maps == {"VPWR": supply, "VPB": supply, "VGND": 0.0, "VNB": 0.0}
    assert ("lies outside" in text) == (corner is COLD)


def test_flight_cold_comment_carries_the_model_range_sentence(tmp_path, headers):
    text = write(raw_at(tmp_path, COLD, "own1v8", 1.6), headers, COLD, OWN1V8, tmp_path / "cold.lib")
    comment = text[:text.index("*/")]
    assert COLD.outside_model_range in comment


def test_raw_from_another_corner_is_refused(tmp_path, headers):
    raw = raw_at(tmp_path, COLD, "own1v8", 1.6)
    with pytest.raises(InputError, match=r"cell\.json: corner is flight-cold, expected nominal-bench"):
        write(raw, headers, NOMINAL, OWN1V8, tmp_path / "out.lib")
    assert not (tmp_path / "out.lib").exists()


def test_raw_with_another_supply_is_refused(tmp_path, headers):
    raw = raw_at(tmp_path, NOMINAL, "own1v8", 1.7)
    with pytest.raises(InputError, match=r"cell\.json: vdd is 1\.7 V"):
        write(raw, headers, NOMINAL, OWN1V8, tmp_path / "out.lib")


# TEMPLATES

KIT_TEMPLATES = ("del_1_7_7", "power_outputs_1", "power_inputs_1", "constraint_3_0_1", "vio_3_3_1")


def two_load_nand2(tmp_path):
    nand2 = read_raw(NAND2)
    loads = nand2.loads_f[:2]
    return write_raw(tmp_path / "raw", dict(nand2.cell_info(), loads_f=loads),
                     [arc for arc in nand2.arcs if arc.load_f in loads], nand2.leakage.values(),
                     nand2.pin_caps.values(), nand2.toggles)


def templates_of(library):
    return {str(group.args[0]).strip('"'): group for group in library.groups
            if group.group_name in ("lu_table_template", "power_lut_template")}


def sizes(group):
    return tuple(group.get_array(key).size for key in ("index_1", "index_2") if group.get(key) is not None)


def test_a_table_of_its_own_size_names_a_template_of_that_size(tmp_path, headers):
    path = tmp_path / "nand2.lib"
    write(two_load_nand2(tmp_path), headers, NOMINAL, OWN1V8, path)
    library = parse_liberty(path.read_text())
    templates = templates_of(library)
    assert sorted(templates) == ["delay_3_2", "driver_waveform_template", "input_power_3", "power_3_2"]
    assert not set(KIT_TEMPLATES) & set(templates)
    assert templates["delay_3_2"].group_name == "lu_table_template"
    assert sizes(templates["delay_3_2"]) == (3, 2)
    assert templates["power_3_2"].group_name == "power_lut_template"
    assert str(templates["power_3_2"]["variable_2"]).strip('"') == "total_output_net_capacitance"
    assert sizes(templates["input_power_3"]) == (3,)
    assert templates["input_power_3"].get("variable_2") is None

    cell = group(library, "cell")
    output = group(cell, "pin", direction="output")
    for timing in output.get_groups("timing"):
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            table = group(timing, kind)
            assert str(table.args[0]).strip('"') == "delay_3_2" and sizes(table) == (3, 2)
    for power in output.get_groups("internal_power"):
        for parent in (power, group(power, "short_circuit_power")):
            for kind in ("rise_power", "fall_power"):
                table = group(parent, kind)
                assert str(table.args[0]).strip('"') == "power_3_2" and sizes(table) == (3, 2)

    written = read_written(path, "ufc_nand2_svt_1")
    assert {len(table.index_1) for tables in written.timing.values() for table in tables.values()} == {3}
    assert {len(table.index_2) for tables in written.power.values() for table in tables.values()} == {2}
    assert {len(line.index_1) for lines in written.input_power.values() for line in lines.values()} == {3}


def test_the_written_header_keeps_the_waveform_and_its_template(tmp_path, headers):
    text = write(read_raw(XNOR2), headers, NOMINAL, HD_PLAIN, tmp_path / "xnor2.lib")
    library = parse_liberty(text)
    assert sorted(templates_of(library)) == ["delay_3_3", "driver_waveform_template", "power_3_3"]
    waveform = group(library, "normalized_driver_waveform")
    assert str(waveform.args[0]).strip('"') == "driver_waveform_template"


def test_a_template_of_another_size_is_refused_by_the_writer(tmp_path, headers, monkeypatch):
    declared = writer.template_group

    def one_point_short(template):
        # Drops the last point of the first index and keeps the name
        return re.sub(r', [0-9]+"\)', '")', declared(template), count=1)

    monkeypatch.setattr(writer, "template_group", one_point_short)
    out = tmp_path / "xnor2.lib"
    with pytest.raises(InputError, match=re.escape(
            "cell sky130_fd_sc_hd__xnor2_1 pin Y related_pin A: cell_rise has 3 points on index_1 "
            "where its template delay_3_3 has 2 points")):
        write(read_raw(XNOR2), headers, NOMINAL, HD_PLAIN, out)
    assert not out.exists()


# SYNTHETIC CELLS

def state_text(state, order):
    return "&".join(pin if state[pin] else f"!{pin}" for pin in order)


def synthetic_raw(folder, cell, inputs, function, evaluate, timing):
    arcs = []
    toggles = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low, high = evaluate({**side, pin: 0}), evaluate({**side, pin: 1})
            if low == high:
                for input_edge, slew in itertools.product(("rise", "fall"), SLEWS):
                    rising_input = input_edge == "rise"
                    toggles.append(dict(
                        pin=pin, when=state_text(side, others), input_edge=input_edge, slew_s=slew,
                        t_start_s=2e-11, t_end_s=2e-9, supply_charge_c=-1e-15 if rising_input else 1e-15,
                        final_state=state_text({**side, pin: int(rising_input)}, inputs),
                    ))
                continue
            sense = "positive_unate" if high else "negative_unate"
            when = state_text(side, others)
            for input_edge in ("rise", "fall"):
                rising_input = input_edge == "rise"
                output_edge = input_edge if high else ("fall" if rising_input else "rise")
                for (row, slew), (column, load) in itertools.product(enumerate(SLEWS), enumerate(LOADS)):
                    delay, transition = timing(pin, when, row, column)
                    arcs.append(dict(
                        output="Y", related_pin=pin, when=when, input_edge=input_edge, output_edge=output_edge,
                        sense=sense, slew_s=slew, load_f=load, delay_s=delay, transition_s=transition,
                        step_s=8e-12, t_start_s=1e-9, t_end_s=3e-9, supply_charge_c=1e-15, ground_charge_c=1e-15,
                        short_circuit_charge_c=1e-16, vout_start_v=0.0 if output_edge == "rise" else 1.8,
                        vout_end_v=1.8 if output_edge == "rise" else 0.0,
                        final_state=state_text({**side, pin: int(rising_input)}, inputs),
                    ))
    leakage = [
        dict(when=state_text(dict(zip(inputs, levels)), inputs), power_w=1e-12, gmin_s=1e-15, steps=3)
        for levels in itertools.product((0, 1), repeat=len(inputs))
    ]
    caps = [dict(pin=pin, rise_capacitance_f=2e-15, fall_capacitance_f=2e-15) for pin in inputs]
    info = dict(
        cell=cell, library="own1v8", corner="nominal-bench", process="tt", temperature=25.0, vdd=1.8,
        ports=inputs + ["VGND", "VNB", "VPB", "VPWR", "Y"], function={"Y": function}, slews_s=SLEWS,
        loads_f=LOADS, max_capacitance_f=1e-13, area_um2=None, settings={},
    )
    return write_raw(folder, info, arcs, leakage, caps, toggles)


def aoi21_timing(pin, when, row, column):
    # Pin C's slowest state is !A&B at the smallest load and !A&!B at the largest.
    picks = {
        "!A&!B": (10e-12 + 20e-12 * column, 20e-12 + 10e-12 * row),
        "!A&B": (30e-12 + 5e-12 * column, 50e-12 - 10e-12 * row),
        "A&!B": (5e-12, 5e-12),
    }
    return picks.get(when, (30e-12, 30e-12))


def test_timing_holds_the_slowest_state_and_largest_transition(tmp_path, headers):
    raw = synthetic_raw(tmp_path / "aoi21", "ufc_aoi21_svt_1", ["A", "B", "C"], "!((A & B) | C)",
                        lambda state: int(not ((state["A"] and state["B"]) or state["C"])), aoi21_timing)
    text = write(raw, headers, NOMINAL, OWN1V8, tmp_path / "aoi21.lib")
    output = group(group(parse_liberty(text), "cell"), "pin", direction="output")
    timing = group(output, "timing", related_pin="C")
    for kind in ("cell_rise", "cell_fall"):
        assert values(group(timing, kind)) == [[0.03, 0.035, 0.05]] * 3
    for kind in ("rise_transition", "fall_transition"):
        assert values(group(timing, kind)) == [[0.05] * 3, [0.04] * 3, [0.04] * 3]
    assert len([power for power in output.get_groups("internal_power")
                if str(power["related_pin"]).strip('"') == "C"]) == 3


def test_one_input_cell_has_no_when(tmp_path, headers):
    raw = synthetic_raw(tmp_path / "inv", "ufc_inv_svt_1", ["A"], "!A",
                        lambda state: int(not state["A"]), lambda pin, when, row, column: (2e-11, 3e-11))
    text = write(raw, headers, NOMINAL, OWN1V8, tmp_path / "inv.lib")
    output = group(group(parse_liberty(text), "cell"), "pin", direction="output")
    power = group(output, "internal_power", related_pin="A")
    assert "when" not in power
    assert len(output.get_groups("timing")) == 1
    assert [str(leak["when"]).strip('"') for leak in group(parse_liberty(text), "cell").get_groups("leakage_power")] == ["!A", "A"]
