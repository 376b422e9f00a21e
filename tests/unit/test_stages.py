from pathlib import Path

import pytest

from ufcellpower.errors import InputError
from ufcellpower.kit import load_kit
from ufcellpower.netlist import read_only_subcircuit, read_subcircuit
from ufcellpower.stages import (ammeters, counted_stages, find_stages, held_levels, path_devices, rewrite)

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


# HELD NETS

def held(subcircuit, assignment):
    levels = held_levels(subcircuit, find_stages(subcircuit), assignment)
    return {net: level for net, level in levels.items() if net not in ("vpwr", "vgnd")}


@pytest.mark.parametrize("assignment, expected", [
    ({"A0": True, "A1": False}, {"a0": True, "a1": False}),
    ({"A0": False, "A1": True}, {"a0": False, "a1": True}),
    ({"A1": False, "S": False}, {"a1": False, "s": False, "a_27_47#": True}),
    ({"A0": True, "S": True}, {"a0": True, "s": True, "a_27_47#": False}),
])
def test_kit_mux2i_held_nets(kit, assignment, expected):
    assert held(kit_cell(kit, "mux2i_2"), assignment) == expected


def test_a_net_held_through_a_stage_whose_other_gate_switches(kit):
    # a_47_47# is the NAND of A and B, so B at 0 holds it at 1 while A switches
    xnor = kit_cell(kit, "xnor2_1")
    assert held(xnor, {"B": False}) == {"b": False, "a_47_47#": True}
    assert held(xnor, {"B": True}) == {"b": True}


def test_nets_held_through_stages_that_the_related_input_drives(kit):
    # Review finding Y4. B and CIN at 0 hold a_76_199# at 1 and COUT at 0 whatever A does, so X19 is
    # held off, X5 lies on no path and the COUT inverter has none.
    adder = kit_cell(kit, "fa_1")
    stages = find_stages(adder)
    levels = held_levels(adder, stages, {"B": False, "CIN": False})
    assert levels["a_76_199#"] is True and levels["cout"] is False
    booked = set().union(*(path_devices(stage, levels) for stage in stages))
    assert not booked & {"x5", "x19", "x24", "x25"}
    xor = kit_cell(kit, "xor2_1")
    stages = find_stages(xor)
    levels = held_levels(xor, stages, {"B": True})
    assert levels["a_35_297#"] is False
    assert "x2" not in set().union(*(path_devices(stage, levels) for stage in stages))


def test_a_floating_net_stays_unknown(kit):
    # A1_N at 1 turns off X8, so a_109_297# reaches neither rail
    levels = held(kit_cell(kit, "a2bb2oi_1"), {"A1_N": True, "A2_N": True, "B2": True})
    assert "a_109_297#" not in levels
    assert levels["a_109_47#"] is False


def test_a_net_both_rails_reach_stays_unknown():
    paths = read_only_subcircuit(CASES / "paths.spice")
    assert held(paths, {"E": False, "G": False}) == {"e": False, "g": False, "f": True, "out": False}
    assert held(paths, {"E": False, "G": True}) == {"e": False, "g": True}
    assert held(paths, {"E": True, "G": True}) == {"e": True, "g": True, "f": False, "out": True}


def test_a_side_input_keeps_its_level_where_a_rail_reaches_its_net():
    # XP1, held on by C, ties A0 towards VPWR, but the bench holds A0 at 0
    tied = read_only_subcircuit(CASES / "input_on_channel.spice")
    assert held(tied, {"A0": False, "B": False, "C": False}) == {"a0": False, "b": False, "c": False, "z": True}


@pytest.mark.parametrize("pin", ["D", "VPWR", "vgnd"])
def test_a_side_input_that_is_no_input_port_fails(kit, pin):
    mux = kit_cell(kit, "mux2i_2")
    with pytest.raises(ValueError, match=f"side input {pin} is not an input port of sky130_fd_sc_hd__mux2i_2"):
        held_levels(mux, find_stages(mux), {pin: True})


# RAIL-TO-RAIL PATHS

MUX_OUTPUT = {"A0&!A1": {"X14", "X17", "X4", "X7", "X2", "X6", "X0", "X3"},
              "!A0&A1": {"X10", "X16", "X5", "X11", "X1", "X13", "X8", "X9"}}


@pytest.mark.parametrize("when, assignment", [
    ("A0&!A1", {"A0": True, "A1": False}),
    ("!A0&A1", {"A0": False, "A1": True}),
])
def test_kit_mux2i_paths_of_the_select_arc(kit, when, assignment):
    mux = kit_cell(kit, "mux2i_2")
    stages = find_stages(mux)
    levels = held_levels(mux, stages, assignment)
    assert path_devices(stages[0], levels) == {name.lower() for name in MUX_OUTPUT[when]}
    assert path_devices(stages[1], levels) == {"x12", "x15"}


def test_paths_leave_out_a_dangling_branch_and_a_shorted_device():
    paths = read_only_subcircuit(CASES / "paths.spice")
    stages = find_stages(paths)
    inverter = stages[0]
    assert [device.name for device in inverter.transistors] == ["XP1", "XN1", "XN2", "XD1", "XD2"]
    assert path_devices(inverter, held_levels(paths, stages, {})) == {"xp1", "xn1", "xn2"}


def test_paths_through_a_fight_and_through_a_held_off_device():
    paths = read_only_subcircuit(CASES / "paths.spice")
    stages = find_stages(paths)
    fight = stages[1]
    assert path_devices(fight, held_levels(paths, stages, {"E": False, "G": True})) == {"xfp", "xfn"}
    assert path_devices(fight, held_levels(paths, stages, {"E": False, "G": False})) == frozenset()
    assert path_devices(fight, held_levels(paths, stages, {"E": True, "G": True})) == frozenset()


def test_a_stage_with_one_rail_has_no_path():
    halves = read_only_subcircuit(CASES / "half_stages.spice")
    stages = find_stages(halves)
    assert [path_devices(stage, held_levels(halves, stages, {})) for stage in stages] == [frozenset()] * 3


# AMMETERS

MUX_STATES = [{"A0": True, "A1": False}, {"A0": False, "A1": True}]


def summary(meters):
    return [(meter.stage, meter.rail, meter.source, meter.node, meter.devices, meter.counted) for meter in meters]


def test_kit_mux2i_ammeters_of_the_select_arcs(kit):
    mux = kit_cell(kit, "mux2i_2")
    assert summary(ammeters(mux, find_stages(mux), MUX_STATES)) == [
        (0, "VPWR", "vpwr_stage0_1", "pwr_stage0_1", ("X10", "X16"), (False, True)),
        (0, "VPWR", "vpwr_stage0_2", "pwr_stage0_2", ("X14", "X17"), (True, False)),
        (0, "VGND", "vgnd_stage0_1", "gnd_stage0_1", ("X0", "X3"), (True, False)),
        (0, "VGND", "vgnd_stage0_2", "gnd_stage0_2", ("X8", "X9"), (False, True)),
        (1, "VPWR", "vpwr_stage1", "pwr_stage1", ("X15",), (True, True)),
        (1, "VGND", "vgnd_stage1", "gnd_stage1", ("X12",), (True, True)),
    ]


def test_single_input_cells_keep_one_ammeter_a_stage_and_rail(kit):
    buffer = kit_cell(kit, "buf_2")
    assert [(meter.source, meter.devices, meter.counted) for meter in ammeters(buffer, find_stages(buffer), [{}])] == [
        ("vpwr_stage0", ("X3", "X4"), (True,)), ("vgnd_stage0", ("X0", "X2"), (True,)),
        ("vpwr_stage1", ("X1",), (True,)), ("vgnd_stage1", ("X5",), (True,))]


def test_nor3_pull_downs_are_booked_only_at_their_own_arc(kit):
    nor = kit_cell(kit, "nor3_1")
    states = [{"B": False, "C": False}, {"A": False, "C": False}, {"A": False, "B": False}]
    meters = ammeters(nor, find_stages(nor), states)
    assert [(meter.source, meter.devices, meter.counted) for meter in meters] == [
        ("vpwr_stage0", ("X2",), (True, True, True)),
        ("vgnd_stage0_1", ("X0",), (True, False, False)),
        ("vgnd_stage0_2", ("X1",), (False, True, False)),
        ("vgnd_stage0_3", ("X3",), (False, False, True)),
    ]
    assert [counted_stages(meters, state) for state in range(3)] == [
        [(0, ("vpwr_stage0",), ("vgnd_stage0_1",))],
        [(0, ("vpwr_stage0",), ("vgnd_stage0_2",))],
        [(0, ("vpwr_stage0",), ("vgnd_stage0_3",))],
    ]


def test_a_stage_without_a_path_at_a_state_is_not_booked(kit):
    # At B = 0 the NAND stage of xnor2 holds its output, so A toggles it without a path between the rails
    xnor = kit_cell(kit, "xnor2_1")
    meters = ammeters(xnor, find_stages(xnor), [{"B": False}, {"B": True}])
    assert [index for index, _, _ in counted_stages(meters, 0)] == [0]
    assert [index for index, _, _ in counted_stages(meters, 1)] == [0, 1]


def test_a_stage_with_a_counted_source_on_one_rail_only_is_not_booked():
    halves = read_only_subcircuit(CASES / "half_stages.spice")
    assert ammeters(halves, find_stages(halves), [{}]) == []
    meters = ammeters(read_only_subcircuit(CASES / "nand2.spice"),
                      find_stages(read_only_subcircuit(CASES / "nand2.spice")), [{"B": True}])
    lopsided = [meter for meter in meters if meter.rail == "VPWR"]
    assert counted_stages(lopsided, 0) == []
    assert counted_stages(meters, 0) == [(0, ("vpwr_stage0",), ("vgnd_stage0",))]
    # B at 1 holds XMP2 off at the only state, so its terminal stays on the rail
    assert [meter.devices for meter in meters] == [("XMP1",), ("XMN2",)]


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


@pytest.mark.parametrize("name", ["half_stages.spice", "half_stages_reversed.spice"])
def test_stages_on_no_path_stay_on_the_rails(name, tmp_path):
    halves = read_only_subcircuit(CASES / name)
    staged = staged_copy(halves, tmp_path)
    assert [fields(device) for device in staged.devices] == [fields(device) for device in halves.devices]


def test_kit_mux2i_rewrite_moves_each_group_onto_its_own_node(kit, tmp_path):
    mux = kit_cell(kit, "mux2i_2")
    stages = find_stages(mux)
    path = tmp_path / "mux.stages.spice"
    path.write_text(rewrite(mux, stages, ammeters(mux, stages, MUX_STATES)))
    staged = read_only_subcircuit(path)
    nodes = {device.name: device.nodes for device in staged.devices}
    assert nodes["X10"][2] == nodes["X16"][0] == "pwr_stage0_1"
    assert nodes["X14"][2] == nodes["X17"][0] == "pwr_stage0_2"
    assert nodes["X0"][2] == nodes["X3"][0] == "gnd_stage0_1"
    assert nodes["X8"][2] == nodes["X9"][0] == "gnd_stage0_2"
    assert nodes["X15"][2] == "pwr_stage1" and nodes["X12"][2] == "gnd_stage1"
    assert nodes["vpwr_stage0_1"] == ["VPWR", "pwr_stage0_1"]
    assert nodes["vgnd_stage0_2"] == ["gnd_stage0_2", "VGND"]
    assert len(staged.devices) == len(mux.devices) + 6
    for original in mux.devices:
        moved = nodes[original.name]
        assert [node for node in moved if node.startswith(("pwr_", "gnd_"))] or not (
            {"VPWR", "VGND"} & {original.nodes[0], original.nodes[2]})
        assert (moved[1], moved[3]) == (original.nodes[1], original.nodes[3])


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
