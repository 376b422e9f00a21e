import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from ufcellpower.bench.raw import read_raw, write_raw
from ufcellpower.errors import InputError
from ufcellpower.header import read_header
from ufcellpower.kit import load_kit
from ufcellpower.liberty.merge import merge
from ufcellpower.liberty.writer import write_library

CASES = Path(__file__).resolve().parents[1] / "cases" / "liberty"
NAND2 = CASES / "raw" / "own1v8" / "nominal-bench" / "ufc_nand2_svt_1"
MISSES = CASES / "misses"
NOMINAL = SimpleNamespace(name="nominal-bench", process="tt", temperature=25.0, supply={"1v8": 1.8, "3v3": 3.3},
                          header="sky130_fd_sc_hd__tt_025C_1v80", outside_model_range=None)
OWN1V8 = SimpleNamespace(name="own1v8", supply="1v8")


@pytest.fixture(scope="module")
def cell_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("liberty")
    header = read_header(load_kit("sky130"), NOMINAL, ["ufc_nand2_svt_1"])
    nand2 = read_raw(NAND2)
    # The NAND2's raw results under a second name serve as a second cell.
    info = dict(nand2.cell_info(), cell="ufc_nand2_lvt_1")
    other = write_raw(folder / "raw" / "ufc_nand2_lvt_1", info, nand2.arcs, nand2.leakage.values(),
                      nand2.pin_caps.values(), nand2.toggles)
    paths = []
    for raw in (nand2, other):
        path = folder / "nominal-bench" / "own1v8" / f"{raw.cell}.lib"
        write_library(raw, header, NOMINAL, OWN1V8, path, f"ufcellpower write --library own1v8 {raw.cell}")
        paths.append(path)
    return paths


def test_merge_orders_cells_and_parses(tmp_path, cell_files):
    nand2_svt, nand2_lvt = cell_files
    out = merge([nand2_svt, nand2_lvt], tmp_path / "merged.lib", MISSES / "empty.csv")
    text = out.read_text()
    library = parse_liberty(text)
    assert str(library.args[0]).strip('"') == "ufcellpower_own1v8_nominal_bench"
    assert [str(cell.args[0]).strip('"') for cell in library.get_groups("cell")] == ["ufc_nand2_lvt_1", "ufc_nand2_svt_1"]
    assert "Command:" not in text
    assert text.startswith("/*\n * Merged by ufcellpower")

    again = merge([nand2_lvt, nand2_svt], tmp_path / "again.lib", MISSES / "empty.csv")
    assert again.read_bytes() == out.read_bytes()


def test_merge_ignores_misses_of_other_libraries_and_corners(tmp_path, cell_files):
    merge(cell_files, tmp_path / "merged.lib", MISSES / "other_libraries.csv")
    assert (tmp_path / "merged.lib").exists()


def test_merge_refuses_a_listed_miss(tmp_path, cell_files):
    with pytest.raises(InputError, match=r"nand2\.csv:3: cell ufc_nand2_svt_1 is a miss of own1v8 at nominal-bench"):
        merge(cell_files, tmp_path / "merged.lib", MISSES / "nand2.csv")
    assert not (tmp_path / "merged.lib").exists()


def test_merge_refuses_a_differing_header(tmp_path, cell_files):
    changed = tmp_path / "ufc_nand2_lvt_1.lib"
    text = cell_files[1].read_text()
    assert "    nom_temperature : 25;\n" in text
    changed.write_text(text.replace("    nom_temperature : 25;\n", "    nom_temperature : 24;\n"))
    line = text[:text.index("nom_temperature")].count("\n") + 1
    with pytest.raises(InputError, match=rf"ufc_nand2_lvt_1\.lib:{line}: library header differs"):
        merge([cell_files[0], changed], tmp_path / "merged.lib", MISSES / "empty.csv")


def test_merge_refuses_a_cell_twice(tmp_path, cell_files):
    copy = tmp_path / "copy.lib"
    shutil.copy(cell_files[0], copy)
    with pytest.raises(InputError, match=r"copy\.lib: cell ufc_nand2_svt_1 is also in"):
        merge([cell_files[0], copy], tmp_path / "merged.lib", MISSES / "empty.csv")


def test_merge_needs_the_misses_file(tmp_path, cell_files):
    with pytest.raises(InputError, match=r"absent\.csv: missing misses file"):
        merge(cell_files, tmp_path / "merged.lib", MISSES / "absent.csv")
    with pytest.raises(InputError, match=r"no_cell_column\.csv:1: missing column cell"):
        merge(cell_files, tmp_path / "merged.lib", MISSES / "no_cell_column.csv")


def test_merge_refuses_a_file_it_did_not_write(tmp_path, cell_files):
    stranger = tmp_path / "stranger.lib"
    stranger.write_text(cell_files[0].read_text().split("*/", 1)[1])
    with pytest.raises(InputError, match=r"stranger\.lib:1: no generated header comment"):
        merge([cell_files[0], stranger], tmp_path / "merged.lib", MISSES / "empty.csv")
