import math
import re
import shutil
from pathlib import Path

import pytest

from ufcellpower.bench.raw import read_raw, write_raw
from ufcellpower.errors import InputError

CASES = Path(__file__).resolve().parents[1] / "cases" / "liberty"
NAND2 = CASES / "raw" / "own1v8" / "nominal-bench" / "ufc_nand2_svt_1"
XNOR2 = CASES / "raw" / "hd-plain" / "nominal-bench" / "sky130_fd_sc_hd__xnor2_1"
FILES = ("cell.json", "arcs.csv", "leakage.csv", "pin_cap.csv", "input_power.csv")


def variant(tmp_path, name, old, new, count=1):
    folder = tmp_path / "ufc_nand2_svt_1"
    shutil.copytree(NAND2, folder)
    text = (folder / name).read_text()
    assert old in text
    (folder / name).write_text(text.replace(old, new, count))
    return folder


def test_read_nand2():
    raw = read_raw(NAND2)
    assert raw.cell == "ufc_nand2_svt_1"
    assert raw.inputs == ("A", "B")
    assert raw.outputs == ("Y",)
    assert raw.area_um2 is None
    assert len(raw.arcs) == 2 * 2 * 9
    assert {point.when for point in raw.arcs} == {"A", "B"}
    assert list(raw.leakage) == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert raw.leakage["A&B"].power_w == 9.5e-12
    assert raw.pin_caps["B"].rise_capacitance_f == 1.8e-15


def test_read_xnor2_has_two_side_states_per_pin():
    raw = read_raw(XNOR2)
    states = {(point.related_pin, point.when, point.sense) for point in raw.arcs}
    assert states == {
        ("A", "!B", "negative_unate"), ("A", "B", "positive_unate"),
        ("B", "!A", "negative_unate"), ("B", "A", "positive_unate"),
    }
    assert raw.area_um2 == 8.7584


def test_rewrite_is_identical(tmp_path):
    raw = read_raw(XNOR2)
    again = write_raw(tmp_path / "copy", raw.cell_info(), raw.arcs, raw.leakage.values(), raw.pin_caps.values(),
                      raw.toggles)
    for name in FILES:
        assert (tmp_path / "copy" / name).read_bytes() == (XNOR2 / name).read_bytes()
    assert again.arcs == raw.arcs
    assert again.toggles == raw.toggles


def test_write_refuses_nan_and_writes_nothing(tmp_path):
    raw = read_raw(NAND2)
    arcs = [dict(vars(point)) for point in raw.arcs]
    arcs[3]["delay_s"] = math.nan
    with pytest.raises(ValueError, match="nan"):
        write_raw(tmp_path / "out", raw.cell_info(), arcs, raw.leakage.values(), raw.pin_caps.values(),
                  raw.toggles)
    assert not (tmp_path / "out").exists()


def test_write_refuses_a_missing_grid_point(tmp_path):
    raw = read_raw(NAND2)
    with pytest.raises(InputError, match="lacks slew"):
        write_raw(tmp_path / "out", raw.cell_info(), raw.arcs[1:], raw.leakage.values(), raw.pin_caps.values(),
                  raw.toggles)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("name", FILES)
def test_missing_file(tmp_path, name):
    folder = tmp_path / "cell"
    shutil.copytree(NAND2, folder)
    (folder / name).unlink()
    with pytest.raises(InputError, match=rf"{name}: missing raw result file"):
        read_raw(folder)


def test_garbled_json_gives_its_line():
    with pytest.raises(InputError, match=r"garbled/cell\.json:8: not JSON"):
        read_raw(CASES / "garbled")


def test_missing_json_key(tmp_path):
    folder = variant(tmp_path, "cell.json", '  "max_capacitance_f": 1e-13,\n', "")
    with pytest.raises(InputError, match=r"cell\.json: max_capacitance_f: missing"):
        read_raw(folder)


def test_missing_column(tmp_path):
    folder = variant(tmp_path, "pin_cap.csv", ",fall_capacitance_f", "")
    with pytest.raises(InputError, match=r"pin_cap\.csv:1: missing column fall_capacitance_f"):
        read_raw(folder)


def test_empty_value(tmp_path):
    folder = variant(tmp_path, "leakage.csv", "!A&B,3.3e-12", "!A&B,")
    with pytest.raises(InputError, match=r"leakage\.csv:3: empty value in column power_w"):
        read_raw(folder)


def test_non_numeric_value(tmp_path):
    folder = variant(tmp_path, "arcs.csv", ",2.35e-11,", ",fast,")
    with pytest.raises(InputError, match=r"arcs\.csv:2: delay_s is not a number: 'fast'"):
        read_raw(folder)


def test_nan_value(tmp_path):
    folder = variant(tmp_path, "arcs.csv", ",2.35e-11,", ",nan,")
    with pytest.raises(InputError, match=r"arcs\.csv:2: delay_s is nan"):
        read_raw(folder)


def test_missing_grid_point(tmp_path):
    folder = tmp_path / "cell"
    shutil.copytree(NAND2, folder)
    lines = (folder / "arcs.csv").read_text().splitlines(keepends=True)
    del lines[5]
    (folder / "arcs.csv").write_text("".join(lines))
    with pytest.raises(InputError, match=r"arcs\.csv:2: arc A to Y when 'B' input rise lacks slew 1e-10 load 1e-14"):
        read_raw(folder)


def test_final_state_without_leakage_row(tmp_path):
    folder = variant(tmp_path, "leakage.csv", "A&B,9.5e-12", "A&B&C,9.5e-12")
    with pytest.raises(InputError, match=r"arcs\.csv:2: final_state A&B has no row in leakage\.csv"):
        read_raw(folder)


def test_point_off_the_grid(tmp_path):
    folder = variant(tmp_path, "arcs.csv", "rise,fall,negative_unate,1e-11,", "rise,fall,negative_unate,2e-11,")
    with pytest.raises(InputError, match=r"arcs\.csv:2: slew_s 2e-11 is not one of the cell's slews_s"):
        read_raw(folder)


def test_sense_must_match_the_edges(tmp_path):
    folder = variant(tmp_path, "arcs.csv", "rise,fall,negative_unate", "rise,rise,negative_unate")
    with pytest.raises(InputError, match=r"arcs\.csv:2: a negative_unate arc cannot take rise to rise"):
        read_raw(folder)


def test_empty_when_only_for_one_input(tmp_path):
    folder = variant(tmp_path, "arcs.csv", "Y,A,B,", "Y,A,,")
    with pytest.raises(InputError, match=r"arcs\.csv:2: empty value in column when"):
        read_raw(folder)


# INPUT TOGGLES

def test_read_nand2_toggles():
    raw = read_raw(NAND2)
    assert {(point.pin, point.when) for point in raw.toggles} == {("A", "!B"), ("B", "!A")}
    assert len(raw.toggles) == 2 * 2 * 3
    rise = [point for point in raw.toggles if point.pin == "A" and point.input_edge == "rise"]
    assert [point.final_state for point in rise] == ["A&!B"] * 3
    assert rise[0].supply_charge_c == -1.1e-15


def test_a_cell_without_steady_toggles_reads_an_empty_table():
    assert read_raw(XNOR2).toggles == ()


TOGGLE_ROW = "A,!B,rise,1e-11,2e-11,1.2189999999999998e-09,-1.1e-15,A&!B"


@pytest.mark.parametrize("new, message", [
    ("A,!B,rise,1e-11,2e-11,1.2189999999999998e-09,lots,A&!B", "supply_charge_c is not a number: 'lots'"),
    ("A,!B,rise,1e-11,2e-11,1.2189999999999998e-09,inf,A&!B", "supply_charge_c is inf"),
    ("A,!B,rise,2e-11,2e-11,1.2189999999999998e-09,-1.1e-15,A&!B", "slew_s 2e-11 is not one of the cell's slews_s"),
    ("C,!B,rise,1e-11,2e-11,1.2189999999999998e-09,-1.1e-15,A&!B", "pin C is not an input of the cell"),
    ("A,B,rise,1e-11,2e-11,1.2189999999999998e-09,-1.1e-15,A&B", "a toggle of A when 'B' changes an output"),
    ("A,!B,rise,1e-11,2e-11,1.2189999999999998e-09,-1.1e-15,!A&!B", "final_state !A&!B is not A&!B"),
    ("A,!B,up,1e-11,2e-11,1.2189999999999998e-09,-1.1e-15,A&!B", "input_edge is not rise or fall: 'up'"),
    ("A,!B,rise,1e-11,2e-11,2e-11,-1.1e-15,A&!B", "t_end_s is not after t_start_s"),
    ("A,!B,rise,1e-11,2e-11,1.2189999999999998e-09,-1.1e-15", "7 fields where the header has 8"),
], ids=["garbled", "not finite", "slew off the grid", "not an input", "not steady", "final state", "edge",
        "window", "short row"])
def test_a_garbled_toggle_row_fails_with_its_line(tmp_path, new, message):
    folder = variant(tmp_path, "input_power.csv", TOGGLE_ROW, new)
    with pytest.raises(InputError, match=rf"input_power\.csv:2: {re.escape(message)}"):
        read_raw(folder)


def test_a_repeated_toggle_row_fails(tmp_path):
    folder = variant(tmp_path, "input_power.csv", TOGGLE_ROW, f"{TOGGLE_ROW}\n{TOGGLE_ROW}")
    with pytest.raises(InputError,
                       match=r"input_power\.csv:3: toggle of A when '!B' input rise at slew 1e-11 is repeated"):
        read_raw(folder)


def without_lines(tmp_path, keep):
    folder = tmp_path / "cell"
    shutil.copytree(NAND2, folder)
    lines = (folder / "input_power.csv").read_text().splitlines(keepends=True)
    (folder / "input_power.csv").write_text("".join(line for number, line in enumerate(lines, 1) if keep(number, line)))
    return folder


def test_a_state_without_both_edges_fails(tmp_path):
    folder = without_lines(tmp_path, lambda number, line: not line.startswith("B,!A,fall"))
    with pytest.raises(InputError,
                       match=r"input_power\.csv:8: toggle of B when '!A' input rise has no input fall rows"):
        read_raw(folder)


def test_a_toggle_without_a_slew_fails(tmp_path):
    folder = without_lines(tmp_path, lambda number, line: number != 4)
    with pytest.raises(InputError, match=r"input_power\.csv:2: toggle of A when '!B' input rise lacks slew 1e-10"):
        read_raw(folder)


def test_a_missing_steady_state_fails(tmp_path):
    folder = without_lines(tmp_path, lambda number, line: not line.startswith("A,"))
    with pytest.raises(InputError, match=r"input_power\.csv: no rows for the steady state of A when '!B'"):
        read_raw(folder)


def test_a_toggle_table_without_its_header_fails(tmp_path):
    folder = without_lines(tmp_path, lambda number, line: number != 1)
    with pytest.raises(InputError, match=r"input_power\.csv:1: missing column pin"):
        read_raw(folder)
