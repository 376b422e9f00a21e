import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ufcellpower import cli
from ufcellpower import kit as kits
from ufcellpower.errors import InputError, MeasurementError
from ufcellpower.liberty.reader import Table, WrittenCell
from ufcellpower.netlist import read_only_subcircuit
from ufcellpower.qa import short_circuit_edges as edges

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / edges.CASES
POINT = edges.Point("ufc_inv_svt_1", "own1v8", "nominal-bench", "Y", "A", "", 1.5e-9, 20e-15, "ufc_inv_svt_1.sp")
FEMTO = 1e-15
VDD = 1.8


def judged(written_rise, written_fall, integrated_rise, integrated_fall):
    return edges.judge(POINT, "cell.lib", {"rise": written_rise, "fall": written_fall},
                       {"rise": integrated_rise, "fall": integrated_fall})


# EACH EDGE AGAINST ITS INTEGRAL

@pytest.mark.parametrize("edge", edges.EDGES)
@pytest.mark.parametrize("sign", (1, -1))
@pytest.mark.parametrize("share, passed", [(0.0999, True), (0.1001, False)], ids=["inside", "past"])
def test_an_edge_just_inside_and_just_past_ten_percent(edge, sign, share, passed):
    integrated = {"rise": 6 * FEMTO, "fall": 3 * FEMTO}
    written = dict(integrated, **{edge: integrated[edge] * (1 + sign * share)})
    verdict = edges.judge(POINT, "cell.lib", written, integrated)
    assert verdict.passed == passed
    assert [result.edge for result in verdict.edges if not result.passed] == ([] if passed else [edge])
    said = "within" if passed else "past"
    assert any(f"{edge}_power" in line and f"{said} 10%" in line for line in edges.describe(verdict))
    assert not verdict.swapped


@pytest.mark.parametrize("larger", edges.EDGES)
def test_swapped_edges_fail_whichever_edge_is_larger(larger):
    integrated = {"rise": 3 * FEMTO, "fall": 3 * FEMTO, larger: 5 * FEMTO}
    verdict = judged(integrated["fall"], integrated["rise"], integrated["rise"], integrated["fall"])
    assert not verdict.passed
    assert not any(result.passed for result in verdict.edges)
    assert verdict.swapped
    assert any("as if rise_power and fall_power were swapped" in line for line in edges.describe(verdict))


def test_doubled_edges_fail_both_and_do_not_look_swapped():
    verdict = judged(12 * FEMTO, 6 * FEMTO, 6 * FEMTO, 3 * FEMTO)
    assert [result.error for result in verdict.edges] == pytest.approx([1.0, 1.0])
    assert not verdict.passed and not verdict.swapped


# EDGES APART

@pytest.mark.parametrize("which", ("written", "integrated"))
def test_edges_just_under_a_quarter_apart_are_refused(which):
    close = {"rise": 4 * FEMTO, "fall": 4 * FEMTO * (1 - 0.2499)}
    far = {"rise": 4 * FEMTO, "fall": 2 * FEMTO}
    written, integrated = (close, far) if which == "written" else (far, close)
    with pytest.raises(MeasurementError, match=f"{which} short-circuit energy .* less than 25%"):
        edges.judge(POINT, "cell.lib", written, integrated)


def test_edges_just_over_a_quarter_apart_are_judged():
    apart = {"rise": 4 * FEMTO * (1 - 0.2501), "fall": 4 * FEMTO}
    assert edges.apart(apart) == pytest.approx(0.2501)
    assert edges.judge(POINT, "cell.lib", apart, dict(apart)).passed


# POINTS THAT DO NOT GUARD THE SWAP

CLOSE = replace(POINT, guards_swap=False)


@pytest.mark.parametrize("larger", edges.EDGES)
@pytest.mark.parametrize("edge", edges.EDGES)
@pytest.mark.parametrize("share, passed", [(0.0999, True), (0.1001, False)], ids=["inside", "past"])
def test_close_edges_at_a_point_that_does_not_guard_the_swap_are_judged_on_ten_percent_alone(larger, edge, share,
                                                                                            passed):
    integrated = {"rise": 1.37 * FEMTO, "fall": 1.37 * FEMTO, larger: 1.40 * FEMTO}
    written = dict(integrated, **{edge: integrated[edge] * (1 + share)})
    verdict = edges.judge(CLOSE, "cell.lib", written, integrated)
    assert verdict.passed == passed
    assert [result.edge for result in verdict.edges if not result.passed] == ([] if passed else [edge])
    with pytest.raises(MeasurementError, match="less than 25%"):
        edges.judge(POINT, "cell.lib", written, integrated)


@pytest.mark.parametrize("larger", edges.EDGES)
def test_swapped_close_edges_are_not_called_a_swap_where_the_point_does_not_guard_it(larger):
    integrated = {"rise": 1.37 * FEMTO, "fall": 1.37 * FEMTO, larger: 1.40 * FEMTO}
    verdict = edges.judge(CLOSE, "cell.lib", {"rise": integrated["fall"], "fall": integrated["rise"]}, integrated)
    assert verdict.passed and not verdict.swapped
    doubled = edges.judge(CLOSE, "cell.lib", {edge: 2 * value for edge, value in integrated.items()}, integrated)
    assert not doubled.passed and not doubled.swapped
    assert not any("swapped" in line for line in edges.describe(doubled))


def test_an_edge_without_short_circuit_energy_is_refused_where_the_point_does_not_guard_the_swap():
    with pytest.raises(MeasurementError, match="without short-circuit energy"):
        edges.judge(CLOSE, "cell.lib", {"rise": 0.0, "fall": 1.4 * FEMTO}, {"rise": 1.37 * FEMTO, "fall": 1.4 * FEMTO})


def test_an_edge_without_short_circuit_energy_is_refused():
    with pytest.raises(MeasurementError, match="without short-circuit energy"):
        judged(3 * FEMTO, 6 * FEMTO, 0.0, 6 * FEMTO)


# WRITTEN GRID POINT

def written_cell():
    index_1, index_2 = [0.5, 1.0, 1.5], [0.005, 0.02, 0.05]
    rise = Table(index_1, index_2, [[1e-3 * (row * 3 + column + 1) for column in range(3)] for row in range(3)])
    fall = Table(index_1, index_2, [[2e-4 * (row * 3 + column + 1) for column in range(3)] for row in range(3)])
    power = {("Y", "A", ""): {"rise_power": rise, "fall_power": fall,
                              "short_circuit_rise_power": rise, "short_circuit_fall_power": fall}}
    return WrittenCell(Path("cell.lib"), 1e-9, 1e-12, 1e-12, 1e-9, {}, power, {}, 0.2e-12, {})


def test_the_written_energy_is_read_at_exactly_the_grid_point():
    read = edges.written_edges(written_cell(), POINT)
    # Row of 1.5 ns, column of 0.02 pF, in pJ
    assert read == pytest.approx({"rise": 8e-3 * 1e-12, "fall": 1.6e-3 * 1e-12})


@pytest.mark.parametrize("slew, load, what", [(1.5e-9 * 1.0001, 20e-15, "slew"), (1.5e-9, 20e-15 * 0.9999, "load"),
                                              (1.25e-9, 20e-15, "slew")])
def test_a_point_off_the_grid_is_refused(slew, load, what):
    point = replace(POINT, slew_s=slew, load_f=load)
    with pytest.raises(MeasurementError, match=f"{what} .* lies off the index"):
        edges.written_edges(written_cell(), point)


def test_a_point_of_another_power_group_is_refused():
    point = replace(POINT, related_pin="B")
    with pytest.raises(MeasurementError, match="no internal_power of Y/B/-"):
        edges.written_edges(written_cell(), point)


# DECK RESULT

HEADER = "time i(vp_rise_1) i(vg_rise_1) i(vp_fall_1) i(vg_fall_1) v(out_rise) v(out_fall)"


def samples_file(folder, text):
    path = folder / "samples.txt"
    path.write_text(text)
    return path


def test_a_missing_deck_result_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        edges.read_samples(tmp_path / "samples.txt")


@pytest.mark.parametrize("text, said", [
    ("", "empty"),
    (f"{HEADER}\n", "0 samples"),
    (f"{HEADER}\n0 0 0 0 0 0 1.8\n", "1 samples"),
    ("0 0 0 0 0 0 1.8\n1e-12 0 0 0 0 0 1.8\n", "header"),
    (f"{HEADER}\n0 0 0 0 0 0 1.8\n1e-12 0 0 0 0 0\n", "6 values for 7 columns"),
    (f"{HEADER}\n0 0 0 0 0 0 1.8\n1e-12 0 0 abc 0 0 1.8\n", "cannot read"),
    (f"{HEADER}\n0 0 0 0 0 0 1.8\n1e-12 0 nan 0 0 0 1.8\n", "not finite"),
    (f"{HEADER}\n0 0 0 0 0 0 1.8\n0 0 0 0 0 0 1.8\n", "time does not increase"),
], ids=["empty", "no samples", "one sample", "no header", "short line", "unparsed", "nan", "time"])
def test_a_garbled_deck_result_fails(tmp_path, text, said):
    with pytest.raises(MeasurementError, match=said):
        edges.read_samples(samples_file(tmp_path, text))


@pytest.mark.parametrize("header, said", [
    (HEADER.replace(" i(vg_fall_1)", ""), "stage 1 of the fall edge lacks"),
    (HEADER.replace(" v(out_rise)", ""), "the rise edge lacks"),
    (HEADER.replace("i(vp_fall_1) i(vg_fall_1)", "i(vp_fall_2) i(vg_fall_2)"), "different stages"),
    (HEADER.replace("v(out_fall)", "v(a)"), "column v\\(a\\) is neither"),
])
def test_a_deck_result_without_its_columns_fails(tmp_path, header, said):
    columns = len(header.split())
    rows = "".join(" ".join([f"{row}e-12"] + ["0"] * (columns - 1)) + "\n" for row in range(3))
    with pytest.raises(MeasurementError, match=said):
        edges.integrate(edges.read_samples(samples_file(tmp_path, f"{header}\n{rows}")), VDD, "samples.txt")


# INTEGRAL OF A HAND-MADE TABLE

def test_the_integral_of_a_hand_made_current_table_matches_a_hand_calculation(tmp_path):
    # Times in ps. Rising output: stage 1 sees i_P 0, 4, 4, 0 uA and i_G 0, 2, 6, 0 uA, so min is
    # 0, 2, 4, 0 uA and the trapezoids give (1 + 3 + 2) uA ps; stage 2 has i_G below zero at 1 ps,
    # which counts as nothing, and min 0, 0, 2, 0 uA gives (0 + 1 + 1) uA ps. Falling output: one lobe
    # of min 0, 6, 0, 0 uA gives (3 + 3) uA ps, and an i_P below zero at 2 ps gives nothing.
    header = ("time i(vp_rise_1) i(vg_rise_1) i(vp_rise_2) i(vg_rise_2) i(vp_fall_1) i(vg_fall_1) "
              "i(vp_fall_2) i(vg_fall_2) v(out_rise) v(out_fall)")
    micro = 1e-6
    rows = [
        (0, 0, 0, 0, 0, 0, 0, 0, 0, 0.0, 1.8),
        (1, 4, 2, 3, -1, 6, 8, 0, 0, 0.9, 0.9),
        (2, 4, 6, 2, 5, 0, 1, -2, 3, 1.8, 0.0),
        (3, 0, 0, 0, 0, 0, 0, 0, 0, 1.8, 0.0),
    ]
    text = header + "\n" + "".join(
        " ".join([f"{row[0]}e-12"] + [f"{value * micro:g}" for value in row[1:9]] + [f"{value:g}" for value in row[9:]])
        + "\n" for row in rows)
    energies = edges.integrate(edges.read_samples(samples_file(tmp_path, text)), VDD, "samples.txt")
    assert energies["rise"] == pytest.approx(VDD * (6 + 2) * micro * 1e-12)
    assert energies["fall"] == pytest.approx(VDD * 6 * micro * 1e-12)


def test_an_output_that_has_not_reached_its_rail_fails(tmp_path):
    rows = "0 0 0 0 0 0 1.8\n1e-12 1e-6 1e-6 1e-6 1e-6 0.9 0.9\n2e-12 0 0 0 0 1.7 0\n"
    with pytest.raises(MeasurementError, match="the rise output runs from 0 V to 1.7 V"):
        edges.integrate(edges.read_samples(samples_file(tmp_path, f"{HEADER}\n{rows}")), VDD, "samples.txt")


def test_a_current_that_has_not_settled_fails(tmp_path):
    rows = "0 0 0 0 0 0 1.8\n1e-12 1e-6 1e-6 1e-6 1e-6 0.9 0.9\n2e-12 1e-8 1e-8 0 0 1.8 0\n"
    with pytest.raises(MeasurementError, match="the rise edge's short-circuit current ends at 1e-08 A"):
        edges.integrate(edges.read_samples(samples_file(tmp_path, f"{HEADER}\n{rows}")), VDD, "samples.txt")


# NAMED POINTS AND THE HAND COPY OF BUF_8

MUX2I = "sky130_fd_sc_hd__mux2i_2"


def test_the_named_points_are_read_and_each_has_its_deck():
    points = edges.read_points(CASES / edges.POINTS)
    assert sorted({(point.cell, point.library) for point in points}) == [
        ("sky130_fd_sc_hd__buf_8", "hd-plain"), (MUX2I, "hd-plain"), ("ufc_inv_svt_1", "own1v8")]
    for point in points:
        assert (CASES / point.deck).is_file()
        assert point.netlist is None or (CASES / point.netlist).is_file()
    assert [point.cell for point in points if point.guards_swap] == ["ufc_inv_svt_1", "sky130_fd_sc_hd__buf_8"]


def test_every_point_of_a_cell_is_found_in_file_order():
    found = edges.find_points(edges.read_points(CASES / edges.POINTS), MUX2I, "hd-plain", "nominal-bench")
    assert [(point.when, point.load_f) for point in found] == [
        (when, load) for when in ("A0&!A1", "!A0&A1") for load in (5e-16, 7.3499e-15, 1.08042e-13)]
    assert {(point.related_pin, point.slew_s, point.guards_swap) for point in found} == {("S", 1.5e-9, False)}
    assert [point.settle_s for point in found] == [3e-9, 3e-9, 6e-9] * 2


def test_a_cell_without_a_named_point_is_refused():
    with pytest.raises(MeasurementError, match="no named point for ufc_inv_lvt_1"):
        edges.find_points(edges.read_points(CASES / edges.POINTS), "ufc_inv_lvt_1", "own1v8", "nominal-bench")


def test_the_deck_runs_for_the_point_settle_time():
    assert edges.stop_time(POINT) == pytest.approx(edges.DELAY_START + 2.5e-9 + 3e-9)
    assert edges.stop_time(replace(POINT, settle_s=6e-9)) == pytest.approx(edges.DELAY_START + 2.5e-9 + 6e-9)


def test_a_garbled_file_of_named_points_is_refused(tmp_path):
    path = tmp_path / "points.toml"
    path.write_text('[[point]]\ncell = "ufc_inv_svt_1"\nslew_s = "fast"\n')
    with pytest.raises(InputError, match="missing"):
        edges.read_points(path)


POINT_TEXT = """[[point]]
cell = "ufc_inv_svt_1"
library = "own1v8"
corner = "nominal-bench"
output = "Y"
related_pin = "A"
when = ""
slew_s = 1.5e-9
load_f = 2e-14
deck = "ufc_inv_svt_1.sp"
"""


def points_file(folder, *entries):
    path = folder / "points.toml"
    path.write_text("\n".join(entries))
    return path


def test_a_file_of_points_with_one_swap_guard_is_read(tmp_path):
    close = POINT_TEXT.replace("2e-14", "3e-14") + "guards_swap = false\nsettle_s = 6e-9\n"
    points = edges.read_points(points_file(tmp_path, close, POINT_TEXT))
    assert [(point.guards_swap, point.settle_s) for point in points] == [(False, 6e-9), (True, 3e-9)]


def test_a_file_of_points_without_a_swap_guard_is_refused(tmp_path):
    close = POINT_TEXT + "guards_swap = false\n"
    with pytest.raises(InputError, match="no point guards the swap"):
        edges.read_points(points_file(tmp_path, close, close.replace("2e-14", "3e-14")))


@pytest.mark.parametrize("line, said", [
    ('guards_swap = "no"', "guards_swap must be true or false"),
    ("guards_swap = 0", "guards_swap must be true or false"),
    ('settle_s = "long"', "settle_s must be a positive number"),
    ("settle_s = 0.0", "settle_s must be a positive number"),
    ("settle_s = -3e-9", "settle_s must be a positive number"),
    ("guard_swap = false", "unknown \\['guard_swap'\\]"),
])
def test_a_garbled_optional_key_is_refused(tmp_path, line, said):
    with pytest.raises(InputError, match=said):
        edges.read_points(points_file(tmp_path, POINT_TEXT + line + "\n"))


def test_a_point_named_twice_is_refused(tmp_path):
    with pytest.raises(InputError, match="point 2: .* is named twice"):
        edges.read_points(points_file(tmp_path, POINT_TEXT, POINT_TEXT + "guards_swap = false\n"))


def kit_target():
    kit = kits.load_kit("sky130")
    cell = SimpleNamespace(netlist_path=lambda kit, root: Path(kit.cell_spice))
    return SimpleNamespace(cell=cell, kit=kit)


def buf_8_point():
    return next(point for point in edges.read_points(CASES / edges.POINTS) if point.cell == "sky130_fd_sc_hd__buf_8")


def test_the_hand_copy_of_buf_8_holds_the_kit_transistors():
    assert edges.netlist_of(ROOT, buf_8_point(), kit_target()) == ROOT / edges.CASES / buf_8_point().netlist


@pytest.mark.parametrize("cell, kept, changed", [
    ("sky130_fd_sc_hd__buf_8", "X21 VPWR_X a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u",
     "X21 VPWR_X a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=2e+06u"),
    ("sky130_fd_sc_hd__mux2i_2", "X9 VGND_S S a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u",
     "X9 VGND_S S a_193_47# VNB sky130_fd_pr__nfet_01v8 w=420000u"),
])
def test_a_hand_copy_that_differs_from_the_kit_is_refused(cell, kept, changed, tmp_path):
    point = buf_8_point() if cell == "sky130_fd_sc_hd__buf_8" else mux2i_points()[0]
    folder = tmp_path / edges.CASES
    folder.mkdir(parents=True)
    text = (CASES / point.netlist).read_text()
    assert kept in text
    (folder / point.netlist).write_text(text.replace(kept, changed))
    with pytest.raises(InputError, match=f"its transistors differ from {cell}"):
        edges.netlist_of(tmp_path, point, kit_target())


def test_the_crowbar_current_is_the_positive_part_of_the_smaller_rail_current():
    power = np.array([1.0, -1.0, 3.0, 2.0])
    ground = np.array([2.0, 5.0, -0.5, 2.0])
    assert edges.crowbar(power, ground).tolist() == [1.0, 0.0, 0.0, 2.0]


# THE HAND COPY AND DECKS OF MUX2I_2

def mux2i_points():
    return edges.find_points(edges.read_points(CASES / edges.POINTS), MUX2I, "hd-plain", "nominal-bench")


def test_the_hand_copy_of_mux2i_2_holds_the_kit_transistors():
    point = mux2i_points()[0]
    assert edges.netlist_of(ROOT, point, kit_target()) == ROOT / edges.CASES / point.netlist


def test_each_branch_of_the_mux2i_2_copy_reaches_rail_ports_of_its_own():
    # The comparison with the kit reads every rail port as VPWR or VGND, so it cannot see a device moved
    # to another branch's port. This test pins each branch's devices.
    copy = read_only_subcircuit(CASES / mux2i_points()[0].netlist)
    ports = {}
    for device in copy.devices:
        for node in device.nodes:
            if edges.STAGE_RAIL.match(node):
                ports.setdefault(node, set()).add(device.name)
    assert ports == {"VPWR_SELECT": {"X15"}, "VGND_SELECT": {"X12"}, "VPWR_S": {"X10", "X16"},
                     "VGND_S": {"X8", "X9"}, "VPWR_INNER": {"X14", "X17"}, "VGND_INNER": {"X0", "X3"}}


# At A0&!A1 the output follows S and the inner branch conducts, at !A0&A1 it follows !S and the S branch
# conducts
SIDE_STATES = {"A0&!A1": ({"a0": "{{ vdd }}", "a1": "0"}, "INNER", "positive"),
               "!A0&A1": ({"a0": "0", "a1": "{{ vdd }}"}, "S", "negative")}


@pytest.mark.parametrize("when", sorted(SIDE_STATES))
def test_each_mux2i_2_deck_holds_its_side_state_and_writes_only_the_branch_with_a_path(when):
    levels, branch, sense = SIDE_STATES[when]
    decks = {point.deck for point in mux2i_points() if point.when == when}
    assert len(decks) == 1
    text = (CASES / decks.pop()).read_text()
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    for pin, level in levels.items():
        assert f"v{pin} {pin} 0 {level}" in lines
    order = read_only_subcircuit(CASES / mux2i_points()[0].netlist).ports
    for edge in edges.EDGES:
        card = next(line for line in text.replace("\n+", " ").splitlines() if line.startswith(f"x{edge} "))
        port_of = dict(zip(card.split()[1:-1], order))
        stages = {}
        for line in lines:
            match = re.fullmatch(rf"v([pg])_{edge}_(\d+) (\S+) (\S+) 0", line)
            if match:
                rail, stage, positive, negative = match.groups()
                stages[(rail, int(stage))] = port_of[negative if rail == "p" else positive]
        assert stages == {("p", 1): "VPWR_SELECT", ("g", 1): "VGND_SELECT",
                          ("p", 2): f"VPWR_{branch}", ("g", 2): f"VGND_{branch}"}
        ramp = next(line for line in lines if line.startswith(f"vs_{edge} s_{edge} 0 pwl("))
        rising = ramp.startswith(f"vs_{edge} s_{edge} 0 pwl(0 0 ")
        assert rising == ((edge == "rise") == (sense == "positive"))
        assert port_of[f"s_{edge}"] == "S" and port_of[f"out_{edge}"] == "Y"
        assert f"cload_{edge} out_{edge} 0 {{{{ load }}}}" in lines
    written = re.search(r"^wrdata \{\{ samples \}\} (.*)$", text, re.MULTILINE).group(1).split()
    assert sorted(written) == sorted([f"i(v{rail}_{edge}_{stage})" for rail in "pg" for edge in edges.EDGES
                                      for stage in (1, 2)] + ["v(out_rise)", "v(out_fall)"])


# EVERY POINT OF A CELL

def fake_verdict(point, written_rise):
    return edges.judge(point, "cell.lib", {"rise": written_rise, "fall": 1.4 * FEMTO},
                       {"rise": 1.37 * FEMTO, "fall": 1.4 * FEMTO})


def test_every_point_of_the_cell_runs_in_a_folder_of_its_own(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(edges, "check_point", lambda root, point, liberty, folder: seen.append((point, folder)))
    edges.check(ROOT, MUX2I, "hd-plain", "nominal-bench", ROOT / "liberty", tmp_path)
    assert [point for point, _ in seen] == mux2i_points()
    assert [folder for _, folder in seen] == [tmp_path / f"point_{number}" for number in range(1, 7)]


@pytest.mark.parametrize("failing", (0, 1))
def test_the_command_fails_when_any_point_fails(monkeypatch, capsys, failing):
    points = mux2i_points()[:2]
    verdicts = [fake_verdict(point, 1.37 * FEMTO * (1.2 if number == failing else 1.0))
                for number, point in enumerate(points)]
    monkeypatch.setattr(edges, "check", lambda *args: verdicts)
    status = cli.main(["qa", "short-circuit-edges", "--liberty", "liberty", "--library", "hd-plain",
                       "--corner", "nominal-bench", MUX2I])
    out = capsys.readouterr().out
    assert status == 1
    assert out.count("short-circuit edges of") == 2 and out.count("past 10% of the integral") == 2


def test_the_command_passes_when_every_point_passes(monkeypatch, capsys):
    verdicts = [fake_verdict(point, 1.37 * FEMTO) for point in mux2i_points()[:2]]
    monkeypatch.setattr(edges, "check", lambda *args: verdicts)
    assert cli.main(["qa", "short-circuit-edges", "--liberty", "liberty", "--library", "hd-plain",
                     "--corner", "nominal-bench", MUX2I]) == 0
    assert capsys.readouterr().out.count("both edges within 10% of the integral") == 2
