from pathlib import Path

import pytest

from ufcellpower.errors import InputError
from ufcellpower.kit import load_kit
from ufcellpower.netlist import read_only_subcircuit, read_subcircuit
from ufcellpower.stages import find_stages, rewrite, stage_sources

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "stages"
OWN_INVERTER = ROOT / "cells" / "ufc_inv_svt_1.spice"


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


def kit_cell(kit, name):
    return read_subcircuit(kit.cell_spice, f"sky130_fd_sc_hd__{name}")


def groups(stages):
    return [[device.name for device in stage.transistors] for stage in stages]


def staged_copy(subcircuit, tmp_path):
    path = tmp_path / f"{subcircuit.name}.stages.spice"
    path.write_text(rewrite(subcircuit, find_stages(subcircuit)))
    return read_only_subcircuit(path)


def fields(device):
    return (device.name, device.kind, device.nodes, device.model, device.params)


# STAGE FINDER

def test_own_nand2_is_one_stage():
    stages = find_stages(read_only_subcircuit(CASES / "nand2.spice"))
    assert groups(stages) == [["XMN1", "XMN2", "XMP1", "XMP2"]]
    assert stages[0].index == 0
    assert stages[0].nets == ("Y", "net1")


def test_kit_nand2_is_one_stage(kit):
    stages = find_stages(kit_cell(kit, "nand2_1"))
    assert groups(stages) == [["X0", "X1", "X2", "X3"]]
    assert stages[0].nets == ("Y", "a_113_47#")


def test_own_buffer_has_two_stages():
    stages = find_stages(read_only_subcircuit(CASES / "buffer.spice"))
    assert groups(stages) == [["XN1", "XP1"], ["XN2", "XP2"]]
    assert [stage.index for stage in stages] == [0, 1]
    assert [stage.nets for stage in stages] == [("mid",), ("X",)]


def test_own_buffer_reversed_orders_stages_by_first_device():
    stages = find_stages(read_only_subcircuit(CASES / "buffer_reversed.spice"))
    assert groups(stages) == [["XP2", "XN2"], ["XP1", "XN1"]]
    assert [stage.nets for stage in stages] == [("x",), ("MID",)]


def test_kit_buf_2(kit):
    stages = find_stages(kit_cell(kit, "buf_2"))
    assert groups(stages) == [["X0", "X2", "X3", "X4"], ["X1", "X5"]]
    assert [stage.nets for stage in stages] == [("X",), ("a_27_47#",)]


def test_kit_buf_8(kit):
    stages = find_stages(kit_cell(kit, "buf_8"))
    output = ["X0", "X1", "X2", "X3", "X4", "X5", "X6", "X7", "X8", "X9", "X10", "X11", "X12",
              "X17", "X20", "X21"]
    assert groups(stages) == [output, ["X13", "X14", "X15", "X16", "X18", "X19"]]
    assert [stage.nets for stage in stages] == [("X",), ("a_27_47#",)]


def test_kit_xnor2(kit):
    # X0-X1 pull Y up through a_377_297#, X2 pulls it up from a_47_47#, X9 pulls it down onto a_285_47#,
    # which X4 and X8 tie to VGND. X6 and X7 pull a_47_47# up, X5 and X3 pull it down through a_129_47#.
    stages = find_stages(kit_cell(kit, "xnor2_1"))
    assert groups(stages) == [["X0", "X1", "X2", "X4", "X8", "X9"], ["X3", "X5", "X6", "X7"]]
    assert [stage.nets for stage in stages] == [("a_377_297#", "Y", "a_285_47#"), ("a_129_47#", "a_47_47#")]


def test_own_inverter_is_one_stage():
    stages = find_stages(read_only_subcircuit(OWN_INVERTER))
    assert groups(stages) == [["XMN", "XMP"]]
    assert stages[0].nets == ("Y",)


def test_nets_compared_without_case():
    stages = find_stages(read_only_subcircuit(CASES / "case.spice"))
    assert groups(stages) == [["XN1", "XP1"], ["XN2", "XP2"]]
    assert [stage.nets for stage in stages] == [("Y1",), ("y2",)]


def test_stage_without_a_rail():
    stages = find_stages(read_only_subcircuit(CASES / "half_stages.spice"))
    assert groups(stages) == [["XPU"], ["XPD"], ["XPASS"]]
    assert stages[2].nets == ("Q", "A")


@pytest.mark.parametrize("name, line, words", [
    ("rails_both.spice", 4, "transistor XFILL has rails on both sides (drain vpwr, source Vgnd)"),
    ("rails_same.spice", 2, "transistor XDECAP has rails on both sides (drain VGND, source vgnd)"),
])
def test_transistor_between_rails_fails(name, line, words):
    with pytest.raises(InputError) as caught:
        find_stages(read_only_subcircuit(CASES / name))
    assert (caught.value.path, caught.value.line) == (str(CASES / name), line)
    assert words in caught.value.message


def test_subcircuit_without_transistor_fails():
    with pytest.raises(InputError) as caught:
        find_stages(read_only_subcircuit(CASES / "no_transistor.spice"))
    assert (caught.value.path, caught.value.line) == (str(CASES / "no_transistor.spice"), 2)
    assert caught.value.message == "subcircuit stage_passive has no transistor"


def test_fet_of_another_model_fails():
    with pytest.raises(InputError) as caught:
        find_stages(read_only_subcircuit(CASES / "special_fet.spice"))
    assert caught.value.line == 4
    assert "XPASS uses sky130_fd_pr__special_nfet_01v8" in caught.value.message


# SOURCES

def test_sources_of_two_stages(kit):
    assert stage_sources(find_stages(kit_cell(kit, "buf_2"))) == [
        ("vpwr_stage0", "vgnd_stage0"), ("vpwr_stage1", "vgnd_stage1")]


@pytest.mark.parametrize("name, expected", [
    ("half_stages.spice", [("vpwr_stage0", None), (None, "vgnd_stage1"), (None, None)]),
    ("half_stages_reversed.spice", [(None, "vgnd_stage0"), (None, None), ("vpwr_stage2", None)]),
])
def test_sources_of_one_rail_stages(name, expected):
    sources = stage_sources(find_stages(read_only_subcircuit(CASES / name)))
    assert sources == expected
    assert [(source.power, source.ground) for source in sources] == expected


# REWRITE

def test_own_inverter_rewrite(tmp_path):
    inverter = read_only_subcircuit(OWN_INVERTER)
    assert rewrite(inverter, find_stages(inverter)) == (
        ".subckt ufc_inv_svt_1 A VGND VNB VPB VPWR Y\n"
        "XMN Y A gnd_stage0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
        "XMP Y A pwr_stage0 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n"
        "vpwr_stage0 VPWR pwr_stage0 {0}\n"
        "vgnd_stage0 gnd_stage0 VGND {0}\n"
        ".ends ufc_inv_svt_1\n")
    staged = staged_copy(inverter, tmp_path)
    assert [fields(device) for device in staged.devices] == [
        ("XMN", "X", ["Y", "A", "gnd_stage0", "VNB"], "sky130_fd_pr__nfet_01v8", {"w": "0.65", "l": "0.15"}),
        ("XMP", "X", ["Y", "A", "pwr_stage0", "VPB"], "sky130_fd_pr__pfet_01v8", {"w": "1.0", "l": "0.15"}),
        ("vpwr_stage0", "V", ["VPWR", "pwr_stage0"], "{0}", {}),
        ("vgnd_stage0", "V", ["gnd_stage0", "VGND"], "{0}", {}),
    ]


def test_kit_buf_2_rewrite_moves_drains_and_sources(kit, tmp_path):
    buffer = kit_cell(kit, "buf_2")
    staged = staged_copy(buffer, tmp_path)
    assert (staged.name, staged.ports) == (buffer.name, buffer.ports)
    nodes = {device.name: device.nodes for device in staged.devices}
    assert nodes["X0"] == ["X", "a_27_47#", "gnd_stage0", "VNB"]
    assert nodes["X1"] == ["a_27_47#", "A", "pwr_stage1", "VPB"]
    assert nodes["X2"] == ["gnd_stage0", "a_27_47#", "X", "VNB"]
    assert nodes["X3"] == ["X", "a_27_47#", "pwr_stage0", "VPB"]
    assert nodes["X4"] == ["pwr_stage0", "a_27_47#", "X", "VPB"]
    assert nodes["X5"] == ["a_27_47#", "A", "gnd_stage1", "VNB"]
    assert nodes["vpwr_stage0"] == ["VPWR", "pwr_stage0"]
    assert nodes["vgnd_stage0"] == ["gnd_stage0", "VGND"]
    assert nodes["vpwr_stage1"] == ["VPWR", "pwr_stage1"]
    assert nodes["vgnd_stage1"] == ["gnd_stage1", "VGND"]
    assert len(staged.devices) == 10


@pytest.mark.parametrize("name, moved", [
    ("buffer.spice", {"XN1": (2, "gnd_stage0"), "XP1": (2, "pwr_stage0"),
                      "XN2": (2, "gnd_stage1"), "XP2": (0, "pwr_stage1")}),
    ("buffer_reversed.spice", {"XP2": (0, "pwr_stage0"), "XN2": (2, "gnd_stage0"),
                               "XP1": (2, "pwr_stage1"), "XN1": (2, "gnd_stage1")}),
])
def test_own_buffer_reads_back(name, moved, tmp_path):
    buffer = read_only_subcircuit(CASES / name)
    staged = staged_copy(buffer, tmp_path)
    assert (staged.name, staged.ports, staged.params) == (buffer.name, buffer.ports, buffer.params)
    assert staged.params == {"scale": "1", "wn": "{0.65*scale}", "wp": "'1.0*scale'"}
    kept = staged.devices[:len(buffer.devices)]
    for original, copy in zip(buffer.devices, kept):
        expected = list(original.nodes)
        if original.name in moved:
            terminal, node = moved[original.name]
            expected[terminal] = node
        assert fields(copy) == (original.name, original.kind, expected, original.model, original.params)
    added = [(device.name, device.nodes) for device in staged.devices[len(buffer.devices):]]
    assert added == [("vpwr_stage0", ["VPWR", "pwr_stage0"]), ("vgnd_stage0", ["gnd_stage0", "VGND"]),
                     ("vpwr_stage1", ["VPWR", "pwr_stage1"]), ("vgnd_stage1", ["gnd_stage1", "VGND"])]


def test_own_buffer_keeps_gates_bodies_parameters_and_parasitics(tmp_path):
    staged = staged_copy(read_only_subcircuit(CASES / "buffer.spice"), tmp_path)
    devices = {device.name: device for device in staged.devices}
    assert [devices[name].nodes[1] for name in ("XN1", "XP1", "XN2", "XP2")] == ["A", "A", "mid", "mid"]
    assert [devices[name].nodes[3] for name in ("XN1", "XP1", "XN2", "XP2")] == ["VNB", "VPB", "VNB", "VPB"]
    assert devices["XN2"].params == {"w": "'2*wn'", "l": "0.15", "mult": "1"}
    assert devices["XP2"].params == {"w": "{2*wp}", "l": "0.15"}
    assert fields(devices["RX"]) == ("RX", "R", ["X", "out_node"], None, {"value": "10"})
    assert fields(devices["CX"]) == ("CX", "C", ["out_node", "VGND"], None, {"value": "1f"})
    assert fields(devices["CM"]) == ("CM", "C", ["mid", "vpwr"], None, {"value": "0.5f"})


def test_rewrite_is_one_device_a_line():
    buffer = read_only_subcircuit(CASES / "buffer.spice")
    lines = rewrite(buffer, find_stages(buffer)).splitlines()
    assert not any(line.startswith("+") for line in lines)
    assert "XN2 X mid gnd_stage1 VNB sky130_fd_pr__nfet_01v8 w='2*wn' l=0.15 mult=1" in lines
    assert lines[0] == ".subckt stage_buffer A VGND VNB VPB VPWR X"
    assert lines[-1] == ".ends stage_buffer"


@pytest.mark.parametrize("name, added", [
    ("half_stages.spice", [("vpwr_stage0", ["VPWR", "pwr_stage0"]), ("vgnd_stage1", ["gnd_stage1", "VGND"])]),
    ("half_stages_reversed.spice", [("vgnd_stage0", ["gnd_stage0", "VGND"]), ("vpwr_stage2", ["VPWR", "pwr_stage2"])]),
])
def test_one_rail_stages_get_one_source(name, added, tmp_path):
    halves = read_only_subcircuit(CASES / name)
    staged = staged_copy(halves, tmp_path)
    assert [(device.name, device.nodes) for device in staged.devices[len(halves.devices):]] == added
    nodes = {device.name: device.nodes for device in staged.devices}
    assert nodes["XPASS"] == ["Q", "C", "A", "VNB"]
    assert nodes["RP"] == ["P", "VGND"]
    assert nodes["RN"] == ["N", "VPWR"]


def test_kit_xnor2_reads_back(kit, tmp_path):
    xnor = kit_cell(kit, "xnor2_1")
    staged = staged_copy(xnor, tmp_path)
    stage_of = {"X0": 0, "X1": 0, "X2": 0, "X4": 0, "X8": 0, "X9": 0, "X3": 1, "X5": 1, "X6": 1, "X7": 1}
    for original, copy in zip(xnor.devices, staged.devices):
        index = stage_of[original.name]
        rails = {"VPWR": f"pwr_stage{index}", "VGND": f"gnd_stage{index}"}
        expected = [rails.get(node, node) if terminal in (0, 2) else node
                    for terminal, node in enumerate(original.nodes)]
        assert fields(copy) == (original.name, original.kind, expected, original.model, original.params)
    assert len(staged.devices) == len(xnor.devices) + 4


def test_rewrite_refuses_a_taken_node_name():
    taken = read_only_subcircuit(CASES / "name_taken.spice")
    with pytest.raises(InputError) as caught:
        rewrite(taken, find_stages(taken))
    assert caught.value.line == 4
    assert "C1 uses PWR_STAGE0" in caught.value.message


def test_rewrite_refuses_stages_of_another_cell(kit):
    with pytest.raises(ValueError, match="stages do not cover the transistors of sky130_fd_sc_hd__buf_2"):
        rewrite(kit_cell(kit, "buf_2"), find_stages(kit_cell(kit, "nand2_1")))
