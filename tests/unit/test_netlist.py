from pathlib import Path

import pytest

from ufcellpower.errors import InputError
from ufcellpower.kit import load_kit
from ufcellpower.netlist import read_only_subcircuit, read_subcircuit, spice_value

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "inputs"
OWN_INVERTER = ROOT / "cells" / "ufc_inv_svt_1.spice"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


# KIT SPICE

def test_kit_inverter(kit):
    inverter = read_subcircuit(kit.cell_spice, "sky130_fd_sc_hd__inv_4")
    assert inverter.name == "sky130_fd_sc_hd__inv_4"
    assert inverter.ports == PORTS
    assert inverter.path == Path(kit.cell_spice)
    assert len(inverter.devices) == 8
    first = inverter.devices[0]
    assert (first.name, first.kind, first.nodes, first.model) == (
        "X0", "X", ["Y", "A", "VGND", "VNB"], "sky130_fd_pr__nfet_01v8")
    assert first.params == {"w": "650000u", "l": "150000u"}
    assert spice_value(first.params["w"]) == pytest.approx(0.65)
    assert first.line == inverter.line + 1
    assert kit.cell_spice.read_text().splitlines()[inverter.line - 1].startswith(".subckt sky130_fd_sc_hd__inv_4 ")


def test_kit_subcircuit_with_continued_ports(kit):
    spare = read_subcircuit(kit.cell_spice, "sky130_fd_sc_hd__lpflow_isobufsrckapwr_16")
    assert spare.ports[-1] == "X"
    assert len(spare.ports) == 8


def test_kit_pmos_width(kit):
    xnor = read_subcircuit(kit.cell_spice, "sky130_fd_sc_hd__xnor2_1")
    pmos = [device for device in xnor.devices if device.model.startswith("sky130_fd_pr__pfet")]
    assert pmos and all(spice_value(device.params["w"]) > 0.4 for device in pmos)


def test_missing_subcircuit_in_kit(kit):
    with pytest.raises(InputError, match="no subcircuit named sky130_fd_sc_hd__inv_99"):
        read_subcircuit(kit.cell_spice, "sky130_fd_sc_hd__inv_99")


# OWN NETLISTS

def test_own_inverter():
    inverter = read_only_subcircuit(OWN_INVERTER)
    assert (inverter.name, inverter.ports, inverter.line) == ("ufc_inv_svt_1", PORTS, 1)
    nmos, pmos = inverter.devices
    assert nmos.nodes == ["Y", "A", "VGND", "VNB"]
    assert (nmos.params, nmos.line) == ({"w": "0.65", "l": "0.15"}, 2)
    assert pmos.model == "sky130_fd_pr__pfet_01v8"


def test_continuations_comments_and_case():
    nand = read_subcircuit(CASES / "continued.spice", "ufc_nand2_svt_1")
    assert nand.line == 2
    assert nand.ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [device.name for device in nand.devices] == ["XMN1", "XMN2", "XMP1", "XMP2", "C1"]
    first = nand.devices[0]
    assert first.params == {"w": "0.65", "l": "0.15"}
    assert first.line == 6
    assert nand.devices[1].params == {"w": "0.65", "l": "0.15"}
    capacitor = nand.devices[-1]
    assert (capacitor.kind, capacitor.nodes, capacitor.model) == ("C", ["Y", "VGND"], None)
    assert spice_value(capacitor.params["value"]) == pytest.approx(0.2e-15)


def test_spice_values():
    assert spice_value("1e+06u") == pytest.approx(1.0)
    assert spice_value("2.5meg") == pytest.approx(2.5e6)
    assert spice_value("-3m") == pytest.approx(-3e-3)
    assert spice_value("0.15") == pytest.approx(0.15)
    with pytest.raises(ValueError):
        spice_value("w")


# ERRORS

def test_missing_file():
    with pytest.raises(InputError, match="not found") as caught:
        read_subcircuit(CASES / "absent.spice", "ufc_inv_svt_1")
    assert caught.value.path.endswith("absent.spice")


def test_missing_subcircuit():
    with pytest.raises(InputError, match="no subcircuit named ufc_inv_svt_9"):
        read_subcircuit(OWN_INVERTER, "ufc_inv_svt_9")


def test_unterminated_subcircuit():
    with pytest.raises(InputError, match="no .ends") as caught:
        read_subcircuit(CASES / "unterminated.spice", "ufc_inv_svt_1")
    assert caught.value.line == 2


def test_unreadable_device_line():
    with pytest.raises(InputError, match="XMP") as caught:
        read_subcircuit(CASES / "bad_device.spice", "ufc_inv_svt_1")
    assert caught.value.line == 3
    assert str(caught.value).startswith(f"{CASES / 'bad_device.spice'}:3: ")


def test_mosfet_node_count(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text(".subckt one A Y\nM1 Y A 0 nch\n.ends\n")
    with pytest.raises(InputError, match="3 nodes") as caught:
        read_subcircuit(path, "one")
    assert caught.value.line == 2


def test_ends_naming_another_subcircuit(tmp_path):
    path = tmp_path / "wrong_end.spice"
    path.write_text(".subckt one A Y\nR1 A Y 1k\n.ends two\n")
    with pytest.raises(InputError, match="closes subcircuit one") as caught:
        read_subcircuit(path, "one")
    assert caught.value.line == 3


def test_two_subcircuits_in_a_cell_netlist():
    with pytest.raises(InputError, match="holds 2") as caught:
        read_only_subcircuit(CASES / "two_subcircuits.spice")
    assert caught.value.line == 6
    assert read_subcircuit(CASES / "two_subcircuits.spice", "ufc_inv_svt_2").line == 6


def test_file_without_subcircuit(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(InputError, match="no subcircuit"):
        read_only_subcircuit(path)
