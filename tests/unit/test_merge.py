import re
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ufcellpower.bench.raw import read_raw, write_raw
from ufcellpower.errors import InputError
from ufcellpower.header import read_header
from ufcellpower.inputs import Library, load_corners
from ufcellpower.kit import load_kit
from ufcellpower.liberty.merge import merge, merge_library
from ufcellpower.liberty.writer import template_order, write_library

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "liberty"
NAND2 = CASES / "raw" / "own1v8" / "nominal-bench" / "ufc_nand2_svt_1"
MISSES = CASES / "misses"
EMPTY = MISSES / "empty.csv"
CORNERS = load_corners(ROOT / "inputs" / "corners.toml")
NOMINAL = CORNERS.corner("nominal-bench")
COLD = CORNERS.corner("flight-cold")
OWN1V8 = Library("own1v8", "1v8")
OWN = "ufcellpower_own1v8_nominal_bench"
COLD_LIBRARY = "ufcellpower_own1v8_flight_cold"


def text_of(value):
    return str(getattr(value, "value", value)).strip('"')


def changed(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new), text[:text.index(old)].count("\n") + 1


# The NAND2's raw results under other names serve as further cells. A copy on two loads gives a cell whose
# tables are 3 x 2, and a copy moved to flight-cold a cell of the other corner.
@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("liberty")
    nand2 = read_raw(NAND2)
    headers = {corner.name: read_header(load_kit("sky130"), corner, [NAND2.name]) for corner in (NOMINAL, COLD)}
    cold = dict(corner=COLD.name, process=COLD.process, temperature=COLD.temperature, vdd=COLD.supply["1v8"])
    two_loads = nand2.loads_f[:2]
    cells = {
        ("nominal-bench", "ufc_nand2_svt_1"): ({}, nand2.arcs),
        ("nominal-bench", "ufc_nand2_hvt_1"): ({}, nand2.arcs),
        ("nominal-bench", "ufc_nand2_lvt_1"): ({"loads_f": two_loads},
                                               [arc for arc in nand2.arcs if arc.load_f in two_loads]),
        ("flight-cold", "ufc_nand2_svt_1"): (cold, nand2.arcs),
        ("flight-cold", "ufc_nand2_hvt_1"): (cold, nand2.arcs),
    }
    paths = {}
    for (corner_name, cell), (changes, arcs) in cells.items():
        info = dict(nand2.cell_info(), cell=cell, **changes)
        raw = write_raw(folder / "raw" / corner_name / cell, info, arcs, nand2.leakage.values(),
                        nand2.pin_caps.values(), nand2.toggles)
        path = folder / corner_name / "own1v8" / f"{cell}.lib"
        corner = CORNERS.corner(corner_name)
        write_library(raw, headers[corner_name], corner, OWN1V8, path,
                      f"ufcellpower write --library own1v8 --corner {corner_name} {cell}")
        paths[(corner_name, cell)] = path
    return paths


@pytest.fixture
def cell_files(written):
    return [written[("nominal-bench", "ufc_nand2_svt_1")], written[("nominal-bench", "ufc_nand2_hvt_1")]]


def folder_of(tmp_path, files):
    folder = tmp_path / "liberty" / "nominal-bench" / "own1v8"
    folder.mkdir(parents=True)
    for name, path in files.items():
        shutil.copy(path, folder / f"{name}.lib")
    return folder


def merged_at_nominal(tmp_path):
    return merge_library("own1v8", "nominal-bench", tmp_path / "liberty", tmp_path / "lib", EMPTY, ROOT)


# MERGE

def test_merge_orders_cells_and_parses(tmp_path, cell_files):
    nand2_svt, nand2_hvt = cell_files
    out = merge([nand2_svt, nand2_hvt], tmp_path / "merged.lib", EMPTY, OWN1V8, NOMINAL)
    text = out.read_text()
    library = parse_liberty(text)
    assert text_of(library.args[0]) == OWN
    assert [text_of(cell.args[0]) for cell in library.get_groups("cell")] == ["ufc_nand2_hvt_1", "ufc_nand2_svt_1"]
    assert "Command:" not in text
    assert text.startswith("/*\n * Merged by ufcellpower")

    again = merge([nand2_hvt, nand2_svt], tmp_path / "again.lib", EMPTY, OWN1V8, NOMINAL)
    assert again.read_bytes() == out.read_bytes()


def test_merge_of_one_file_keeps_its_header(tmp_path, cell_files):
    text = cell_files[0].read_text()
    merged = merge(cell_files[:1], tmp_path / "merged.lib", EMPTY, OWN1V8, NOMINAL).read_text()
    header = text[text.index("library ("):text.index("    cell (")]
    assert merged[merged.index("library ("):merged.index("    cell (")] == header


def test_merge_ignores_misses_of_other_libraries_and_corners(tmp_path, cell_files):
    merge(cell_files, tmp_path / "merged.lib", MISSES / "other_libraries.csv", OWN1V8, NOMINAL)
    assert (tmp_path / "merged.lib").exists()


def test_merge_refuses_a_listed_miss(tmp_path, cell_files):
    with pytest.raises(InputError, match=r"nand2\.csv:3: cell ufc_nand2_svt_1 is a miss of own1v8 at nominal-bench, "
                                         r"yet .*ufc_nand2_svt_1\.lib still holds it"):
        merge(cell_files, tmp_path / "merged.lib", MISSES / "nand2.csv", OWN1V8, NOMINAL)
    assert not (tmp_path / "merged.lib").exists()


def test_merge_refuses_a_differing_header(tmp_path, cell_files):
    changed_file = tmp_path / "ufc_nand2_hvt_1.lib"
    text, line = changed(cell_files[1].read_text(), "    default_max_transition : 1.5;\n",
                         "    default_max_transition : 1.4;\n")
    changed_file.write_text(text)
    with pytest.raises(InputError, match=rf"ufc_nand2_hvt_1\.lib:{line}: library header differs from "
                                         rf".*ufc_nand2_svt_1\.lib$"):
        merge([cell_files[0], changed_file], tmp_path / "merged.lib", EMPTY, OWN1V8, NOMINAL)


def test_merge_refuses_a_cell_twice(tmp_path, cell_files):
    copy = tmp_path / "copy.lib"
    shutil.copy(cell_files[0], copy)
    with pytest.raises(InputError, match=r"copy\.lib: cell ufc_nand2_svt_1 is also in"):
        merge([cell_files[0], copy], tmp_path / "merged.lib", EMPTY, OWN1V8, NOMINAL)


def test_merge_needs_the_misses_file(tmp_path, cell_files):
    with pytest.raises(InputError, match=r"absent\.csv: missing misses file"):
        merge(cell_files, tmp_path / "merged.lib", MISSES / "absent.csv", OWN1V8, NOMINAL)
    with pytest.raises(InputError, match=r"no_cell_column\.csv:1: missing column cell"):
        merge(cell_files, tmp_path / "merged.lib", MISSES / "no_cell_column.csv", OWN1V8, NOMINAL)


def test_merge_refuses_a_file_it_did_not_write(tmp_path, cell_files):
    stranger = tmp_path / "stranger.lib"
    stranger.write_text(cell_files[0].read_text().split("*/", 1)[1])
    with pytest.raises(InputError, match=r"stranger\.lib:1: no generated header comment"):
        merge([cell_files[0], stranger], tmp_path / "merged.lib", EMPTY, OWN1V8, NOMINAL)


# TEMPLATES

def templates_of(library):
    return [(group.group_name, text_of(group.args[0])) for group in library.groups
            if group.group_name in ("lu_table_template", "power_lut_template")]


def index_sizes(group):
    return tuple(group.get_array(key).size for key in ("index_1", "index_2") if group.get(key) is not None)


def tables_of(group):
    for child in group.groups:
        if child.get("index_1") is not None:
            yield child
        else:
            yield from tables_of(child)


def test_merge_declares_the_union_of_templates_once(tmp_path, written):
    square = written[("nominal-bench", "ufc_nand2_svt_1")]
    narrow = written[("nominal-bench", "ufc_nand2_lvt_1")]
    out = merge([square, narrow], tmp_path / "merged.lib", EMPTY, OWN1V8, NOMINAL)
    library = parse_liberty(out.read_text())
    assert templates_of(library) == [
        ("lu_table_template", "delay_3_2"), ("lu_table_template", "delay_3_3"),
        ("lu_table_template", "driver_waveform_template"), ("power_lut_template", "input_power_3"),
        ("power_lut_template", "power_3_2"), ("power_lut_template", "power_3_3"),
    ]
    declared = {text_of(group.args[0]): index_sizes(group) for group in library.groups
                if group.group_name in ("lu_table_template", "power_lut_template")}
    for cell, grid in (("ufc_nand2_svt_1", "3_3"), ("ufc_nand2_lvt_1", "3_2")):
        tables = list(tables_of(library.get_groups("cell", cell)[0]))
        # timing 8, output internal power with its short-circuit part 8, input pins 4
        assert len(tables) == 20
        for table in tables:
            name = text_of(table.args[0])
            assert name in (f"delay_{grid}", f"power_{grid}", "input_power_3")
            assert index_sizes(table) == declared[name]

    again = merge([narrow, square], tmp_path / "again.lib", EMPTY, OWN1V8, NOMINAL)
    assert again.read_bytes() == out.read_bytes()


@pytest.mark.parametrize("names", [["delay_11_13", "delay_9_13"], ["delay_9_13", "delay_11_13"]])
def test_templates_are_ordered_by_their_sizes_as_numbers(names):
    assert sorted(names, key=template_order) == ["delay_9_13", "delay_11_13"]


@pytest.mark.parametrize("edited_first", [False, True], ids=["edited second", "edited first"])
def test_merge_refuses_one_template_name_defined_twice_differently(tmp_path, written, edited_first):
    square = written[("nominal-bench", "ufc_nand2_svt_1")]
    narrow = written[("nominal-bench", "ufc_nand2_lvt_1")]
    text = narrow.read_text()
    start = text.index('power_lut_template ("input_power_3")')
    edited = tmp_path / narrow.name
    edited.write_text(text[:start] + text[start:].replace('index_1 ("1, 2, 3")', 'index_1 ("1, 2, 4")', 1))
    files = [edited, square] if edited_first else [square, edited]
    second, first = (square, edited) if edited_first else (edited, square)
    with pytest.raises(InputError, match=rf"^{re.escape(str(second))}:\d+: power_lut_template input_power_3 differs "
                                         rf"from its definition in {re.escape(str(first))}$"):
        merge(files, tmp_path / "merged.lib", EMPTY, OWN1V8, NOMINAL)
    assert not (tmp_path / "merged.lib").exists()


# CORNER

def stray_message(path):
    return rf"^{re.escape(str(path))}:\d+: library {COLD_LIBRARY} where corner nominal-bench has {OWN}$"


def test_a_lone_file_of_another_corner_is_refused(tmp_path, written):
    folder = folder_of(tmp_path, {"ufc_nand2_svt_1": written[("flight-cold", "ufc_nand2_svt_1")]})
    with pytest.raises(InputError, match=stray_message(folder / "ufc_nand2_svt_1.lib")):
        merged_at_nominal(tmp_path)
    assert not (tmp_path / "lib").exists()


@pytest.mark.parametrize("stray, good", [
    ("ufc_nand2_hvt_1", ("ufc_nand2_lvt_1", "ufc_nand2_svt_1")),
    ("ufc_nand2_svt_1", ("ufc_nand2_hvt_1", "ufc_nand2_lvt_1")),
], ids=["stray sorts first", "stray sorts last"])
def test_a_stray_file_of_another_corner_is_named_wherever_it_sorts(tmp_path, written, stray, good):
    files = {name: written[("nominal-bench", name)] for name in good}
    files[stray] = written[("flight-cold", stray)]
    folder = folder_of(tmp_path, files)
    with pytest.raises(InputError, match=stray_message(folder / f"{stray}.lib")):
        merged_at_nominal(tmp_path)
    assert not (tmp_path / "lib").exists()


def test_files_of_the_corner_merge(tmp_path, written):
    folder_of(tmp_path, {name: written[("nominal-bench", name)]
                         for name in ("ufc_nand2_hvt_1", "ufc_nand2_lvt_1", "ufc_nand2_svt_1")})
    out = merged_at_nominal(tmp_path)
    assert out == tmp_path / "lib" / "nominal-bench" / "ufcellpower_own1v8.lib"
    assert len(parse_liberty(out.read_text()).get_groups("cell")) == 3


def test_files_of_flight_cold_merge_at_flight_cold(tmp_path, written):
    cold = [written[("flight-cold", name)] for name in ("ufc_nand2_hvt_1", "ufc_nand2_svt_1")]
    text = merge(cold, tmp_path / "merged.lib", EMPTY, OWN1V8, COLD).read_text()
    assert COLD.outside_model_range in text[:text.index("*/")]
    with pytest.raises(InputError, match=rf"ufc_nand2_hvt_1\.lib:\d+: library {OWN} where corner flight-cold "
                                         rf"has {COLD_LIBRARY}$"):
        merge([written[("nominal-bench", "ufc_nand2_hvt_1")]], tmp_path / "nominal.lib", EMPTY, OWN1V8, COLD)


NOTE = COLD.outside_model_range.rstrip(".") + "."
COMMAND_LINE = " * Command: ufcellpower write --library own1v8 --corner nominal-bench ufc_nand2_svt_1\n"


@pytest.mark.parametrize("old, new, message", [
    # corner name
    (f'library ("{OWN}")', f'library ("{COLD_LIBRARY}")',
     f"library {COLD_LIBRARY} where corner nominal-bench has {OWN}"),
    ('operating_conditions ("nominal_bench")', 'operating_conditions ("flight_cold")',
     "operating_conditions flight_cold where corner nominal-bench has nominal_bench"),
    ('default_operating_conditions : "nominal_bench";', 'default_operating_conditions : "flight_cold";',
     "default_operating_conditions flight_cold where corner nominal-bench has nominal_bench"),
    ("--corner nominal-bench", "--corner flight-cold",
     "command --corner flight-cold where corner nominal-bench has nominal-bench"),
    # process
    ("    nom_process : 1;", "    nom_process : 2;", "nom_process 2 where corner nominal-bench has 1"),
    ("        process : 1;", "        process : 2;", "operating_conditions process 2 where corner nominal-bench has 1"),
    # temperature
    ("    nom_temperature : 25;", "    nom_temperature : -55;",
     "nom_temperature -55 where corner nominal-bench has 25"),
    ("        temperature : 25;", "        temperature : -55;",
     "operating_conditions temperature -55 where corner nominal-bench has 25"),
    # voltage
    ("    nom_voltage : 1.8;", "    nom_voltage : 1.6;", "nom_voltage 1.6 where corner nominal-bench has 1.8"),
    ("        voltage : 1.8;", "        voltage : 1.6;",
     "operating_conditions voltage 1.6 where corner nominal-bench has 1.8"),
    ('voltage_map ("VPWR", 1.8);', 'voltage_map ("VPWR", 1.6);',
     "voltage_map VPWR 1.6 where corner nominal-bench has 1.8"),
    ('voltage_map ("VPB", 1.8);', 'voltage_map ("VPB", 3.3);',
     "voltage_map VPB 3.3 where corner nominal-bench has 1.8"),
    ('voltage_map ("VNB", 0);', 'voltage_map ("VDDIO", 3.3);\n    voltage_map ("VNB", 0);',
     "voltage_map VDDIO 3.3 where corner nominal-bench has none"),
    # comment
    (" * Process corner tt.\n", " * Process corner ss.\n",
     "header comment says 'Process corner ss.' where corner nominal-bench has 'Process corner tt.'"),
    (COMMAND_LINE, f"{COMMAND_LINE} * {NOTE}\n",
     f"header comment says '{NOTE} Process corner tt.' where corner nominal-bench has 'Process corner tt.'"),
], ids=["library", "operating_conditions", "default_operating_conditions", "command", "nom_process",
        "operating process", "nom_temperature", "operating temperature", "nom_voltage", "operating voltage",
        "VPWR", "VPB", "extra rail", "process name", "note"])
def test_each_item_of_another_corner_is_refused_on_its_own(tmp_path, cell_files, old, new, message):
    text, line = changed(cell_files[0].read_text(), old, new)
    # A wrong note is reported at the comment's first line
    line = 1 if old in (COMMAND_LINE, " * Process corner tt.\n") else line
    stray = tmp_path / "ufc_nand2_svt_1.lib"
    stray.write_text(text)
    with pytest.raises(InputError, match=rf"^{re.escape(str(stray))}:{line}: {re.escape(message)}$"):
        merge([cell_files[1], stray], tmp_path / "merged.lib", EMPTY, OWN1V8, NOMINAL)
    with pytest.raises(InputError, match=rf"^{re.escape(str(stray))}:{line}: {re.escape(message)}$"):
        merge([stray, cell_files[1]], tmp_path / "merged.lib", EMPTY, OWN1V8, NOMINAL)
    assert not (tmp_path / "merged.lib").exists()


def test_the_corner_name_alone_is_refused(tmp_path, cell_files):
    text = cell_files[0].read_text().replace("nominal_bench", "flight_cold").replace("nominal-bench", "flight-cold")
    stray = tmp_path / "ufc_nand2_svt_1.lib"
    stray.write_text(text)
    with pytest.raises(InputError, match=stray_message(stray)):
        merge([stray, cell_files[1]], tmp_path / "merged.lib", EMPTY, OWN1V8, NOMINAL)


@pytest.mark.parametrize("old, new, message", [
    ("    nom_temperature : 25;", "    nom_temperature : warm;", "nom_temperature 'warm' is not a number"),
    ("    nom_voltage : 1.8;\n", "", "0 nom_voltage attributes where one is written"),
    ('    voltage_map ("VPB", 1.8);\n', "", "no voltage_map VPB where corner nominal-bench has 1.8"),
    ('voltage_map ("VPB", 1.8);', 'voltage_map ("VPWR", 1.8);', "voltage_map (VPWR, 1.8) is not a rail of its own"),
    ('voltage_map ("VGND", 0);', 'voltage_map ("VGND", low);', "voltage_map VGND 'low' is not a number"),
    ('    default_operating_conditions : "nominal_bench";\n',
     '    default_operating_conditions : "nominal_bench";\n' * 2,
     "2 default_operating_conditions attributes where one is written"),
    ("--corner nominal-bench ", "", "the command in the header comment has no --corner"),
    (COMMAND_LINE, COMMAND_LINE * 2, "2 Command: lines in the header comment where one is written"),
], ids=["garbled number", "missing attribute", "missing rail", "rail twice", "garbled rail", "attribute twice",
        "command without corner", "command twice"])
def test_a_garbled_or_missing_corner_item_is_refused(tmp_path, cell_files, old, new, message):
    text, _ = changed(cell_files[0].read_text(), old, new)
    faulty = tmp_path / "ufc_nand2_svt_1.lib"
    faulty.write_text(text)
    with pytest.raises(InputError, match=rf"^{re.escape(str(faulty))}:\d+: {re.escape(message)}"):
        merge([faulty], tmp_path / "merged.lib", EMPTY, OWN1V8, NOMINAL)
    assert not (tmp_path / "merged.lib").exists()


def test_a_missing_operating_conditions_group_is_refused(tmp_path, cell_files):
    text = cell_files[0].read_text()
    start = text.index("    operating_conditions (")
    faulty = tmp_path / "ufc_nand2_svt_1.lib"
    faulty.write_text(text[:start] + text[text.index("    }\n", start) + 6:])
    with pytest.raises(InputError, match=r"ufc_nand2_svt_1\.lib:\d+: 0 operating_conditions groups where one is "
                                         r"written"):
        merge([faulty], tmp_path / "merged.lib", EMPTY, OWN1V8, NOMINAL)


def test_merge_refuses_an_unknown_library_or_corner(tmp_path, written):
    folder = tmp_path / "liberty" / "nominal-bench" / "own5v0"
    folder.mkdir(parents=True)
    shutil.copy(written[("nominal-bench", "ufc_nand2_svt_1")], folder)
    with pytest.raises(InputError, match=r"cells\.toml: no library own5v0"):
        merge_library("own5v0", "nominal-bench", tmp_path / "liberty", tmp_path / "lib", EMPTY, ROOT)
    with pytest.raises(InputError, match=r"corners\.toml: no corner flight-hot"):
        merge_library("own1v8", "flight-hot", tmp_path / "liberty", tmp_path / "lib", EMPTY, ROOT)
    assert not (tmp_path / "lib").exists()
