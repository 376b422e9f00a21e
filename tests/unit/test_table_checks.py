import re
import shutil
from decimal import Decimal
from pathlib import Path
from types import SimpleNamespace

import pytest

from ufcellpower.bench.raw import read_raw
from ufcellpower.errors import InputError
from ufcellpower.header import read_header
from ufcellpower.kit import load_kit
from ufcellpower.liberty.merge import merge
from ufcellpower.liberty.table_checks import check_library
from ufcellpower.liberty.writer import write_library

CASES = Path(__file__).resolve().parents[1] / "cases"
TABLES = CASES / "liberty" / "tables"
INVERTER = TABLES / "ufc_inv_svt_1.lib"
LOAD_FIRST = TABLES / "load_on_index_1.lib"
NAND2 = CASES / "liberty" / "raw" / "own1v8" / "nominal-bench" / "ufc_nand2_svt_1"
EMPTY_MISSES = CASES / "liberty" / "misses" / "empty.csv"
TEXT = INVERTER.read_text()
PLACE = "cell ufc_inv_svt_1 pin Y related_pin A: "
NOMINAL = SimpleNamespace(name="nominal-bench", process="tt", temperature=25.0, supply={"1v8": 1.8, "3v3": 3.3},
                          header="sky130_fd_sc_hd__tt_025C_1v80", outside_model_range=None)
OWN1V8 = SimpleNamespace(name="own1v8", supply="1v8")
COMMAND = "ufcellpower write --library own1v8 --corner nominal-bench ufc_nand2_svt_1"


def table_line(text, kind):
    return next(number for number, line in enumerate(text.splitlines(), 1) if line.strip().startswith(f"{kind} ("))


def row_line(text, kind, row):
    # The first row of values sits three lines below the table's opening line.
    return table_line(text, kind) + 2 + row


def index_values(text, kind, name):
    line = text.splitlines()[table_line(text, kind) + (0 if name == "index_1" else 1)]
    return line.split('"')[1].split(", ")


def value_at(text, kind, row, column):
    line = text.splitlines()[row_line(text, kind, row)]
    return line.split('"')[1].split(", ")[column]


def with_row(text, kind, row, change):
    lines = text.splitlines(keepends=True)
    number = row_line(text, kind, row)
    head, numbers, tail = lines[number].split('"')
    lines[number] = '"'.join([head, ", ".join(change(numbers.split(", "))), tail])
    return "".join(lines)


def with_value(text, kind, row, column, written):
    return with_row(text, kind, row, lambda numbers: numbers[:column] + [written] + numbers[column + 1:])


def one_step_below(written):
    value = Decimal(written)
    return str(value - Decimal(1).scaleb(value.as_tuple().exponent))


def refused(message, path=INVERTER):
    return pytest.raises(InputError, match=rf"{re.escape(path.name)}:\d+: {re.escape(message)}")


# VALUES FILL THE INDEX

def test_a_written_library_passes(tmp_path):
    check_library(TEXT, INVERTER)
    merge([INVERTER], tmp_path / "merged.lib", EMPTY_MISSES, OWN1V8, NOMINAL)
    assert (tmp_path / "merged.lib").exists()


def without_row(text):
    lines = text.splitlines(keepends=True)
    del lines[row_line(text, "cell_rise", 3)]
    return "".join(lines)


@pytest.mark.parametrize("change, message", [
    (without_row, "cell_rise has 6 rows of values where index_1 has 7"),
    (lambda text: with_row(text, "cell_rise", 3, lambda numbers: numbers[:-1]),
     "cell_rise has 6 values in row 4 where index_2 has 7"),
    (lambda text: with_row(text, "cell_rise", 3, lambda numbers: numbers + numbers[-1:]),
     "cell_rise has 8 values in row 4 where index_2 has 7"),
    (lambda text: with_value(text, "cell_rise", 3, 2, "nan"),
     "cell_rise value 'nan' at slew 0.122474, load 0.003577290169 is not a finite number"),
], ids=["row missing", "row short", "row long", "not a number"])
def test_merge_refuses_values_that_do_not_fill_the_index(tmp_path, change, message):
    faulty = tmp_path / INVERTER.name
    faulty.write_text(change(TEXT))
    line = table_line(TEXT, "cell_rise")
    with pytest.raises(InputError, match=rf"{faulty.name}:{line}: {re.escape(PLACE + message)}$"):
        merge([faulty], tmp_path / "merged.lib", EMPTY_MISSES, OWN1V8, NOMINAL)
    assert not (tmp_path / "merged.lib").exists()


# LOAD RULE

STEPS = [("cell_rise", 4, 6), ("cell_rise", 4, 1), ("fall_transition", 2, 3)]


@pytest.mark.parametrize("kind, row, column", STEPS)
def test_a_fall_of_one_step_with_load_is_refused(kind, row, column):
    before = value_at(TEXT, kind, row, column - 1)
    text = with_value(TEXT, kind, row, column, one_step_below(before))
    slew = index_values(TEXT, kind, "index_1")[row]
    loads = index_values(TEXT, kind, "index_2")
    with refused(f"{PLACE}{kind} falls as the load rises at slew {slew}, from {before} at load "
                 f"{loads[column - 1]} to {one_step_below(before)} at load {loads[column]}"):
        check_library(text, INVERTER)


@pytest.mark.parametrize("kind, row, column", STEPS)
def test_an_equal_step_with_load_passes(kind, row, column):
    check_library(with_value(TEXT, kind, row, column, value_at(TEXT, kind, row, column - 1)), INVERTER)


def test_power_may_fall_with_load():
    assert float(value_at(TEXT, "rise_power", 6, 6)) < float(value_at(TEXT, "rise_power", 6, 0))
    check_library(TEXT, INVERTER)


# SIGNS

def test_a_negative_delay_that_rises_with_load_passes():
    assert value_at(TEXT, "cell_fall", 6, 0) == "-0.00550839"
    check_library(with_value(TEXT, "cell_rise", 6, 0, "-0.00550839"), INVERTER)


@pytest.mark.parametrize("written", ["0", "-0.008755561"])
def test_a_transition_that_is_not_positive_is_refused(written):
    with refused(f"{PLACE}rise_transition is {written} at slew 0.01, load 0.0005, "
                       "and a transition must be positive"):
        check_library(with_value(TEXT, "rise_transition", 0, 0, written), INVERTER)


# TEMPLATES

def test_load_on_index_1_is_judged_along_index_1():
    text = LOAD_FIRST.read_text()
    # This cell_fall falls along index_2, the slew, which is legal.
    assert float(value_at(text, "cell_fall", 0, 2)) < float(value_at(text, "cell_fall", 0, 1))
    check_library(text, LOAD_FIRST)
    with refused(f"{PLACE}cell_rise falls as the load rises at slew 0.122474, from 0.1089346 at load "
                       "0.00956855266 to 0.1089345 at load 0.1831144", LOAD_FIRST):
        check_library(with_value(text, "cell_rise", 2, 1, "0.1089345"), LOAD_FIRST)


def without_template(text, name):
    start = text.index(f'_template ("{name}")')
    start = text.rindex("\n", 0, start) + 1
    return text[:start] + text[text.index("    }\n", start) + 6:]


def with_template_line(text, name, key, line):
    start = text.index(f'_template ("{name}")')
    at = text.index(f"        {key}", start)
    return text[:at] + line + text[text.index("\n", at) + 1:]


@pytest.mark.parametrize("name, table", [("delay_7_7", "cell_rise"), ("power_7_7", "rise_power")])
def test_a_missing_template_is_refused(name, table):
    kind = "an lu_table_template" if name.startswith("delay") else "a power_lut_template"
    with refused(f"{PLACE}{table} uses template '{name}', which is not {kind} of the library"):
        check_library(without_template(TEXT, name), INVERTER)


def test_a_template_without_a_load_variable_is_refused():
    text = with_template_line(TEXT, "delay_7_7", "variable_2", "")
    with refused(f"{PLACE}cell_rise uses template delay_7_7, which has no total_output_net_capacitance variable"):
        check_library(text, INVERTER)


# TEMPLATE SIZE

@pytest.mark.parametrize("name, key, points, message", [
    ("delay_7_7", "index_2", "1, 2, 3, 4, 5, 6",
     "cell_rise has 7 points on index_2 where its template delay_7_7 has 6 points"),
    ("delay_7_7", "index_1", "1, 2, 3, 4, 5, 6, 7, 8",
     "cell_rise has 7 points on index_1 where its template delay_7_7 has 8 points"),
    ("power_7_7", "index_1", "1, 2, 3, 4, 5, 6, 7, 8",
     "rise_power has 7 points on index_1 where its template power_7_7 has 8 points"),
    ("power_7_7", "index_2", "1, 2", "rise_power has 7 points on index_2 where its template power_7_7 has 2 points"),
    ("delay_7_7", "index_1", "1, x, 3, 4, 5, 6, 7",
     "cell_rise uses template delay_7_7, whose index_1 value 'x' is not a finite number"),
], ids=["delay short", "delay long", "power long", "power short", "garbled"])
def test_a_template_of_another_size_is_refused(tmp_path, name, key, points, message):
    text = with_template_line(TEXT, name, key, f'        {key} ("{points}");\n')
    with refused(PLACE + message):
        check_library(text, INVERTER)
    faulty = tmp_path / INVERTER.name
    faulty.write_text(text)
    with refused(PLACE + message, faulty):
        merge([faulty], tmp_path / "merged.lib", EMPTY_MISSES, OWN1V8, NOMINAL)
    assert not (tmp_path / "merged.lib").exists()


def test_a_template_without_an_index_is_refused():
    text = with_template_line(TEXT, "delay_7_7", "index_2", "")
    with refused(f"{PLACE}cell_rise has 7 points on index_2 where its template delay_7_7 has no index_2"):
        check_library(text, INVERTER)


# LIBRARY TEXT

@pytest.mark.parametrize("text, message", [
    ("", "no library text"),
    (TEXT[:len(TEXT) // 2], "cannot read the library"),
    (TEXT.replace('timing_type : "combinational";', 'timing_type "combinational";'),
     "cannot read the library: expected '(' or ':', found \"combinational\""),
    (TEXT[:TEXT.index("    cell (")] + "}\n", "the library has no cell"),
])
def test_a_missing_or_garbled_library_is_refused(text, message):
    with pytest.raises(InputError, match=re.escape(message)):
        check_library(text, INVERTER)


# WRITE

def test_write_refuses_a_delay_that_falls_with_load(tmp_path):
    folder = tmp_path / "raw" / NAND2.name
    shutil.copytree(NAND2, folder)
    arcs = (folder / "arcs.csv").read_text()
    row = "Y,A,B,rise,fall,negative_unate,1e-11,1e-13,3.7e-10,"
    assert arcs.count(row) == 1
    (folder / "arcs.csv").write_text(arcs.replace(row, "Y,A,B,rise,fall,negative_unate,1e-11,1e-13,5.4e-11,"))
    header = read_header(load_kit("sky130"), NOMINAL, [NAND2.name])
    out = tmp_path / "ufc_nand2_svt_1.lib"
    out.write_text("library written before\n")
    with pytest.raises(InputError, match=re.escape(
            "cell ufc_nand2_svt_1 pin Y related_pin A: cell_fall falls as the load rises at slew 0.01, "
            "from 0.055 at load 0.01 to 0.054 at load 0.1")):
        write_library(read_raw(folder), header, NOMINAL, OWN1V8, out, COMMAND)
    assert out.read_text() == "library written before\n"
    fresh = tmp_path / "fresh" / "ufc_nand2_svt_1.lib"
    with pytest.raises(InputError):
        write_library(read_raw(folder), header, NOMINAL, OWN1V8, fresh, COMMAND)
    assert not fresh.parent.exists()


# TABLES OF ONE INDEX

@pytest.fixture(scope="module")
def nand2_text(tmp_path_factory):
    header = read_header(load_kit("sky130"), NOMINAL, [NAND2.name])
    out = tmp_path_factory.mktemp("nand2") / "ufc_nand2_svt_1.lib"
    write_library(read_raw(NAND2), header, NOMINAL, OWN1V8, out, COMMAND)
    return out.read_text()


INPUT_TABLE = '                rise_power ("input_power_3") {\n'
INPUT_PLACE = "cell ufc_nand2_svt_1 pin A when !B: rise_power "


def with_input_line(text, offset, change):
    lines = text.splitlines(keepends=True)
    number = lines.index(INPUT_TABLE) + offset
    lines[number] = change(lines[number])
    return "".join(lines)


def with_input_values(text, written):
    return with_input_line(text, 2, lambda line: f'                    values ({written});\n')


def test_a_written_table_of_one_index_passes(nand2_text, tmp_path):
    assert nand2_text.count(INPUT_TABLE) == 2
    check_library(nand2_text, NAND2 / "written.lib")
    path = tmp_path / "ufc_nand2_svt_1.lib"
    path.write_text(nand2_text)
    merge([path], tmp_path / "merged.lib", EMPTY_MISSES, OWN1V8, NOMINAL)


@pytest.mark.parametrize("written, message", [
    ('"-0.00198, -0.00216, -0.00252", "-0.00198, -0.00216, -0.00252"',
     "has 2 rows of values where a table of one index has one"),
    ('"-0.00198, -0.00216"', "has 2 values where index_1 has 3"),
    ('"-0.00198, -0.00216, -0.00252, -0.00252"', "has 4 values where index_1 has 3"),
    ('""', "has 1 values where index_1 has 3"),
    ('"-0.00198, nan, -0.00252"', "value 'nan' at index_1 0.1 is not a finite number"),
    ('"-0.00198, -0.00216, inf"', "value 'inf' at index_1 1 is not a finite number"),
], ids=["ragged", "short", "long", "empty", "nan", "inf"])
def test_a_table_of_one_index_that_does_not_fill_it_is_refused(nand2_text, tmp_path, written, message):
    text = with_input_values(nand2_text, written)
    path = tmp_path / "ufc_nand2_svt_1.lib"
    with refused(INPUT_PLACE + message, path):
        check_library(text, path)
    path.write_text(text)
    with refused(INPUT_PLACE + message, path):
        merge([path], tmp_path / "merged.lib", EMPTY_MISSES, OWN1V8, NOMINAL)
    assert not (tmp_path / "merged.lib").exists()


def test_an_empty_index_of_one_is_refused(nand2_text):
    text = with_input_line(nand2_text, 1, lambda line: '                    index_1 ("");\n')
    with refused(INPUT_PLACE + "index_1 value '' is not a finite number", NAND2 / "written.lib"):
        check_library(text, NAND2 / "written.lib")


def test_a_second_index_on_a_template_of_one_variable_is_refused(nand2_text):
    text = with_input_line(nand2_text, 1, lambda line: line + '                    index_2 ("0.001, 0.01, 0.1");\n')
    with refused(INPUT_PLACE + "has an index_2, and its template input_power_3 has one variable",
                 NAND2 / "written.lib"):
        check_library(text, NAND2 / "written.lib")


def test_a_table_of_one_index_on_an_unknown_template_is_refused(nand2_text):
    text = with_input_line(nand2_text, 0, lambda line: line.replace("input_power_3", "input_power_9"))
    with refused(INPUT_PLACE + "uses template 'input_power_9', which is not a power_lut_template of the library",
                 NAND2 / "written.lib"):
        check_library(text, NAND2 / "written.lib")


@pytest.mark.parametrize("points, message", [
    ("1, 2", "has 3 points on index_1 where its template input_power_3 has 2 points"),
    ("1, 2, 3, 4", "has 3 points on index_1 where its template input_power_3 has 4 points"),
])
def test_a_table_of_one_index_on_a_template_of_another_size_is_refused(nand2_text, points, message):
    text = with_template_line(nand2_text, "input_power_3", "index_1", f'        index_1 ("{points}");\n')
    with refused(INPUT_PLACE + message, NAND2 / "written.lib"):
        check_library(text, NAND2 / "written.lib")


def test_a_table_of_one_index_whose_template_has_a_second_index_is_refused(nand2_text):
    start = nand2_text.index('power_lut_template ("input_power_3")')
    at = nand2_text.index("\n", nand2_text.index("index_1", start)) + 1
    text = nand2_text[:at] + '        index_2 ("1, 2");\n' + nand2_text[at:]
    with refused(INPUT_PLACE + "has no index_2 where its template input_power_3 has 2 points", NAND2 / "written.lib"):
        check_library(text, NAND2 / "written.lib")
