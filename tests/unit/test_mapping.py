import shutil
from pathlib import Path

import pytest

from ufcellpower import cli, logic
from ufcellpower.qa import mapping

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "mapping"
SCRIPT = ROOT / "synth" / "map.tcl"
THREE = CASES / "three_functions.lib"
THREE_CELLS = {"case_inverter", "case_buffer", "case_nand2"}

GOOD = """
5. Printing statistics.

=== gates ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        | 
       19        - wires
        8        - ports
       15       54 cells
        6       18   case_inverter
        9       36   case_nand2

   Chip area for module '\\gates': 54.000000
     of which used for sequential elements: 0.000000 (0.00%)
"""

NO_CELLS = """
=== passthrough ===

        +----------Local Count, excluding submodules.
        | 
        2 wires
        2 ports
"""

OTHER_LIBRARY = """
=== inverters ===

        4   25.024 cells
        4   25.024   sky130_fd_sc_hd__inv_4
"""


# STAT SECTION

def test_a_good_stat_counts_cells_by_type():
    stat = mapping.read_stat(GOOD)
    assert stat.module == "gates"
    assert stat.cells == {"case_inverter": 6, "case_nand2": 9}
    assert mapping.judge(stat, THREE_CELLS, "case.lib") == {"case_inverter": 6, "case_nand2": 9}


def test_generic_cells_without_an_area_column():
    stat = mapping.read_stat("=== inverters ===\n        4 cells\n        4   $_NOT_\n")
    assert stat.cells == {"$_NOT_": 4}


def test_zero_cells_fail():
    stat = mapping.read_stat(NO_CELLS)
    assert stat.cells == {}
    with pytest.raises(mapping.MappingError, match="holds no cell of case.lib$"):
        mapping.judge(stat, THREE_CELLS, "case.lib")


def test_cells_of_another_library_only_fail():
    with pytest.raises(mapping.MappingError, match="no cell of case.lib, only 4 sky130_fd_sc_hd__inv_4"):
        mapping.judge(mapping.read_stat(OTHER_LIBRARY), THREE_CELLS, "case.lib")


def test_cells_outside_the_library_beside_its_own_fail():
    stat = mapping.Stat("gates", {"case_inverter": 2, "$_AND_": 1})
    with pytest.raises(mapping.MappingError, match=r"cells outside case.lib: 1 \$_AND_"):
        mapping.judge(stat, THREE_CELLS, "case.lib")


@pytest.mark.parametrize("text, message", [
    ("", "names no module"),
    ("5. Printing statistics.\n\n", "names no module"),
    (GOOD.replace("15       54 cells", "15       54 cells of"), "counts 'cells of' before the cells"),
    (GOOD.replace("9       36   case_nand2", "nine     36   case_nand2"), "line 13 is not a count"),
    (GOOD.replace("       15       54 cells", "       16       54 cells"), "16 cells in all and 15 by type"),
    (GOOD + "\n=== other ===\n", "names 2 modules"),
])
def test_a_garbled_or_missing_stat_section_fails(text, message):
    with pytest.raises(mapping.MappingError, match=message):
        mapping.read_stat(text)


# DESIGN CHOICE

def cells_of(*functions):
    chosen = {}
    for number, (inputs, function) in enumerate(functions):
        chosen[f"cell{number}"] = (list(inputs), [logic.parse(function)])
    return chosen


@pytest.mark.parametrize("functions, design", [
    ((("A", "!A"),), "inverters.v"),
    ((("A", "!A"), ("AB", "!(A & B)")), "gates.v"),
    ((("AB", "!A | B"),), "gates.v"),
    ((("A", "!A"), ("AB", "!(A ^ B)"), ("ABC", "!A & !B & !C")), "inverters.v"),
    ((("A", "A"),), None),
])
def test_the_design_follows_the_functions(functions, design):
    chosen = mapping.choose_design(cells_of(*functions), Path("synth"))
    assert (chosen.name if chosen else None) == design


def test_the_cells_of_a_liberty_file():
    cells = mapping.read_cells(THREE)
    assert set(cells) == THREE_CELLS
    assert cells["case_nand2"][0] == ["A", "B"]
    assert mapping.choose_design(cells).name == "gates.v"


def test_a_garbled_liberty_file_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(THREE.read_text()[:400])
    with pytest.raises(mapping.MappingError, match="cannot read"):
        mapping.read_cells(garbled)


# YOSYS RUNS

def map_case(design, liberty, tmp_path):
    return mapping.map_design(SCRIPT, design, liberty, mapping.read_cells(liberty), tmp_path / "run" / "case.log")


def test_the_gates_design_maps_with_three_functions(tmp_path):
    counts = map_case(ROOT / "synth" / "gates.v", THREE, tmp_path)
    assert set(counts) <= THREE_CELLS and sum(counts.values()) > 0


def test_a_template_of_another_size_than_its_tables_fails(tmp_path):
    wrong = tmp_path / "wrong_template.lib"
    text = THREE.read_text()
    template = '        index_1 ("1, 2, 3");\n        index_2 ("1, 2, 3");\n'
    assert text.count(template) == 1
    wrong.write_text(text.replace(template, '        index_1 ("1, 2");\n        index_2 ("1, 2");\n'))
    with pytest.raises(mapping.MappingError, match="yosys exited 1: .*Scl_LibertyScanTable.*Assertion"):
        map_case(ROOT / "synth" / "inverters.v", wrong, tmp_path)


def test_a_design_that_maps_no_cell_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="holds no cell of three_functions.lib$"):
        map_case(CASES / "passthrough.v", THREE, tmp_path)


def test_abc_refuses_a_library_of_one_function(tmp_path):
    with pytest.raises(mapping.MappingError, match="Library with only 1 cell classes cannot be used"):
        map_case(ROOT / "synth" / "inverters.v", CASES / "inverter_only.lib", tmp_path)


def test_a_script_that_writes_no_stat_section_fails(tmp_path):
    script = tmp_path / "map.tcl"
    script.write_text("".join(line for line in SCRIPT.read_text().splitlines(True) if "stat" not in line))
    with pytest.raises(mapping.MappingError, match="yosys wrote no stat section"):
        mapping.map_design(script, ROOT / "synth" / "inverters.v", THREE, mapping.read_cells(THREE),
                           tmp_path / "run" / "case.log")


def test_a_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(mapping.MappingError, match="yosys is not on PATH"):
        map_case(ROOT / "synth" / "inverters.v", THREE, tmp_path)


# COMMAND LINE

def merged_root(tmp_path, library, source, pending=""):
    shutil.copytree(ROOT / "synth", tmp_path / "synth")
    (tmp_path / "merged" / "nominal-bench").mkdir(parents=True)
    shutil.copy(source, tmp_path / "merged" / "nominal-bench" / f"ufcellpower_{library}.lib")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("# open items\n" + pending)
    return tmp_path


def map_command(*libraries):
    return cli.main(["yosys-map", "--corner", "nominal-bench", "--merged", "merged", *libraries])


def test_the_command_maps_each_library_and_names_each_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(merged_root(tmp_path, "good", THREE))
    status = map_command("good", "absent")
    lines = capsys.readouterr().out.splitlines()
    assert status == 1
    assert lines[0].startswith("good: gates.v mapped to ")
    assert lines[1] == ("absent: FAILS: merged/nominal-bench/ufcellpower_absent.lib does not exist; "
                        "make merge writes it")
    assert (tmp_path / "build" / "synth" / "nominal-bench" / "good.stat").is_file()


def test_the_command_fails_on_a_library_that_abc_refuses(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(merged_root(tmp_path, "own", CASES / "inverter_only.lib"))
    assert map_command("own") == 1
    (line,) = capsys.readouterr().out.splitlines()
    assert line.startswith("own: FAILS: yosys exited 1: Library with only 1 cell classes")


def test_a_listed_failure_runs_and_is_printed_but_not_counted(tmp_path, monkeypatch, capsys):
    pending = "ufcellpower:mapping:own   fails: ABC refuses a library of one function\n"
    monkeypatch.chdir(merged_root(tmp_path, "own", CASES / "inverter_only.lib", pending))
    assert map_command("own") == 0
    (line,) = capsys.readouterr().out.splitlines()
    assert line.startswith("own: listed as ufcellpower:mapping:own, fails: yosys exited 1: Library with only 1")


def test_a_listed_library_that_maps_fails_until_its_row_leaves(tmp_path, monkeypatch, capsys):
    pending = "ufcellpower:mapping:good   fails: a row that a mapping has outlived\n"
    monkeypatch.chdir(merged_root(tmp_path, "good", THREE, pending))
    assert map_command("good") == 1
    (line,) = capsys.readouterr().out.splitlines()
    assert line.endswith("FAILS: ufcellpower:mapping:good stands on the pending list, remove the row")


def test_a_missing_pending_list_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(merged_root(tmp_path, "good", THREE))
    (tmp_path / "signoff" / "pending").unlink()
    assert map_command("good") != 0
    assert "signoff/pending does not exist" in capsys.readouterr().err
