from pathlib import Path

import pytest

from ufcellpower.errors import InputError
from ufcellpower.inputs import Cell, check_netlist, load_cells, load_corners
from ufcellpower.kit import load_kit

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "inputs"
CELLS = ROOT / "inputs" / "cells.toml"
CORNERS = ROOT / "inputs" / "corners.toml"


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


@pytest.fixture(scope="module")
def cells():
    return load_cells(CELLS, ROOT)


def fails(path, line, text, load=None):
    with pytest.raises(InputError) as caught:
        (load or (lambda where: load_cells(where, CASES)))(CASES / path)
    error = caught.value
    assert error.path == str(CASES / path)
    assert error.line == line
    assert text in error.message
    assert str(error).startswith(f"{CASES / path}:{line}: " if line else f"{CASES / path}: ")
    return error


# PROJECT INPUTS

def test_project_cells_load(cells):
    assert cells.kit == "sky130"
    assert {name: library.supply for name, library in cells.libraries.items()} == {
        "hd-plain": "1v8", "hd-extracted": "1v8", "own1v8": "1v8", "own3v3": "3v3"}
    assert len(cells.cells) == 24
    inverter = cells.get("sky130_fd_sc_hd__inv_4", "hd-plain")
    assert inverter.line == 19
    assert CELLS.read_text().splitlines()[inverter.line - 1] == "[[cell]]"
    assert cells.get("sky130_fd_sc_hd__inv_4", "hd-extracted").line == 63


def test_cell_pins(cells):
    mux = cells.get("sky130_fd_sc_hd__mux2i_2", "hd-plain")
    assert mux.inputs == ["A0", "A1", "S"]
    assert mux.outputs == ["Y"]
    assert mux.supply_pins == ["VGND", "VNB", "VPB", "VPWR"]
    assert mux.expression("Y").evaluate({"A0": False, "A1": True, "S": False}) is True


def test_outputs_follow_port_order():
    cell = Cell("two", "own1v8", "kit", ["A", "VGND", "VNB", "VPB", "VPWR", "Y", "Z"],
                {"Z": "A", "Y": "!A"}, 1)
    assert cell.outputs == ["Y", "Z"]
    assert cell.inputs == ["A"]


def test_netlist_paths(cells, kit):
    assert cells.get("sky130_fd_sc_hd__inv_4", "hd-plain").netlist_path(kit, ROOT) == kit.cell_spice
    assert cells.get("ufc_inv_svt_1", "own1v8").netlist_path(kit, ROOT) == ROOT / "cells" / "ufc_inv_svt_1.spice"
    assert (cells.get("sky130_fd_sc_hd__inv_4", "hd-extracted").netlist_path(kit, ROOT)
            == ROOT / "build" / "extracted" / "sky130_fd_sc_hd__inv_4.spice")


@pytest.mark.parametrize("name, library", [("sky130_fd_sc_hd__inv_4", "hd-plain"), ("ufc_inv_svt_1", "own1v8")])
def test_project_netlists_match(cells, kit, name, library):
    subcircuit = check_netlist(cells.get(name, library), kit, ROOT)
    assert subcircuit.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_unknown_cell(cells):
    with pytest.raises(InputError, match="no cell ufc_inv_svt_1 in library hd-plain"):
        cells.get("ufc_inv_svt_1", "hd-plain")


def test_project_corners_load(cells):
    corners = load_corners(CORNERS, cells)
    assert [corner.name for corner in corners] == ["nominal-bench", "flight-cold"]
    cold = corners.corner("flight-cold")
    assert (cold.process, cold.temperature, cold.supply) == ("ss", -55.0, {"1v8": 1.60, "3v3": 3.00})
    assert cold.header == "sky130_fd_sc_hd__ss_n40C_1v60"
    assert "-55 C" in cold.outside_model_range
    assert corners.corner("nominal-bench").outside_model_range is None
    assert CORNERS.read_text().splitlines()[cold.line - 1] == "[[corner]]"
    with pytest.raises(InputError, match="no corner flight-hot"):
        corners.corner("flight-hot")


# CELL LIST ERRORS

def test_missing_cell_list():
    fails("cells_absent.toml", None, "not found")


def test_garbled_cell_list():
    error = fails("cells_garbled.toml", 9, "not valid TOML")
    assert "line 9" in error.message


def test_unknown_kit():
    fails("cells_nokit.toml", 1, "unknown kit 'nokit'")


def test_unknown_library():
    fails("cells_unknown_library.toml", 15, "unknown library 'own5v0'")


def test_duplicate_cell():
    fails("cells_duplicate.toml", 13, "appears twice in library own1v8, first at line 6")


def test_missing_supply_pins():
    fails("cells_no_supply_pins.toml", 10, "lack the supply pins VNB, VPB")


def test_function_that_does_not_parse():
    fails("cells_bad_function.toml", 11, "function of Y: expected ')'")


def test_function_naming_a_pin_outside_the_ports():
    fails("cells_stranger_pin.toml", 11, "names C")


def test_wrong_type():
    fails("cells_wrong_type.toml", 10, "'ports' must be a non-empty list of names")


def test_missing_key():
    fails("cells_missing_key.toml", 13, "missing key 'netlist'")


def test_unknown_key_and_unused_input(tmp_path):
    text = CELLS.read_text()
    (tmp_path / "typo.toml").write_text(text.replace('function = { Y = "!A" }', 'fuction = { Y = "!A" }', 1))
    with pytest.raises(InputError, match="unknown key 'fuction'") as caught:
        load_cells(tmp_path / "typo.toml", ROOT)
    assert caught.value.line == 24
    (tmp_path / "unused.toml").write_text(text.replace('{ Y = "!A & !B & !C" }', '{ Y = "!A & !B" }', 1))
    with pytest.raises(InputError, match="input C appears in no function") as caught:
        load_cells(tmp_path / "unused.toml", ROOT)
    assert caught.value.line == 30


# NETLIST CHECK

@pytest.fixture(scope="module")
def netlist_cases():
    return load_cells(CASES / "cells_netlists.toml", CASES)


def check_fails(cells, kit, library, line, text):
    with pytest.raises(InputError) as caught:
        check_netlist(cells.get("ufc_inv_svt_1", library), kit, CASES)
    error = caught.value
    assert (error.path, error.line) == (str(CASES / "cells_netlists.toml"), line)
    assert text in error.message
    return error


def test_swapped_ports(netlist_cases, kit):
    error = check_fails(netlist_cases, kit, "swapped", 15, "differ from A VGND VNB VPB Y VPWR")
    assert f"{CASES / 'ufc_inv_svt_1_swapped.spice'}:1" in error.message


def test_missing_netlist(netlist_cases, kit):
    error = check_fails(netlist_cases, kit, "absent", 22, "not found")
    assert str(CASES / "ufc_inv_svt_1_absent.spice") in error.message


def test_netlist_with_two_subcircuits(netlist_cases, kit):
    error = check_fails(netlist_cases, kit, "twice", 29, "holds 2")
    assert "ufc_inv_svt_2 at line 6" in error.message


def test_device_outside_the_kit(netlist_cases, kit):
    check_fails(netlist_cases, kit, "foreign", 36, "device XMP")


def test_netlist_of_another_cell(cells, kit, tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "ufc_inv_svt_1.spice").write_text(
        (ROOT / "tests" / "cases" / "inputs" / "two_subcircuits.spice").read_text().split("\n\n")[1])
    with pytest.raises(InputError, match="holds subcircuit ufc_inv_svt_2, not ufc_inv_svt_1") as caught:
        check_netlist(cells.get("ufc_inv_svt_1", "own1v8"), kit, tmp_path)
    assert caught.value.line == 107


def test_missing_kit_subcircuit(cells, kit, tmp_path):
    cell = cells.get("sky130_fd_sc_hd__inv_4", "hd-plain")
    renamed = Cell("sky130_fd_sc_hd__inv_99", cell.library, cell.netlist, cell.ports, cell.function,
                   cell.line, cell.source)
    with pytest.raises(InputError, match="no subcircuit named sky130_fd_sc_hd__inv_99") as caught:
        check_netlist(renamed, kit, ROOT)
    assert (caught.value.path, caught.value.line) == (str(CELLS), 19)


# CORNER LIST ERRORS

def load_corner_case(cells):
    return lambda where: load_corners(where, cells)


def test_missing_corner_list(cells):
    fails("corners_absent.toml", None, "not found", load_corner_case(cells))


def test_garbled_corner_list(cells):
    fails("corners_garbled.toml", 5, "not valid TOML", load_corner_case(cells))


def test_duplicate_corner(cells):
    fails("corners_duplicate.toml", 8, "appears twice, first at line 1", load_corner_case(cells))


def test_corner_without_header(cells):
    fails("corners_no_header.toml", 8, "missing key 'header'", load_corner_case(cells))


def test_corner_without_supply_of_a_class(cells):
    fails("corners_missing_class.toml", 5, "no supply for class 3v3 of library own3v3", load_corner_case(cells))


def test_corner_header_not_in_kit(cells, tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text(CORNERS.read_text().replace("sky130_fd_sc_hd__ss_n40C_1v60", "sky130_fd_sc_hd__ss_n55C_1v60"))
    with pytest.raises(InputError, match="not found") as caught:
        load_corners(path, cells)
    assert caught.value.line == 16
