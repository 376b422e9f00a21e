import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("proof_conftest", ROOT / "tests" / "proof" / "conftest.py")
shares = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(shares)


def library_item(tmp_path, cell, size, proof="test_energy_points"):
    folder = tmp_path / "nominal-bench" / "hd-plain"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.lib").write_text("x" * size)
    params = dict(liberty_root=tmp_path, corner="nominal-bench", library="hd-plain", cell=cell)
    return SimpleNamespace(originalname=proof, path=Path("test_library.py"), callspec=SimpleNamespace(params=params))


def other_item(name, path="test_other.py"):
    return SimpleNamespace(originalname=name, path=Path(path))


def test_every_item_lands_in_exactly_one_share(tmp_path):
    items = [library_item(tmp_path, f"cell{index}", 1000 * (index + 1)) for index in range(5)]
    items += [other_item("test_first"), other_item("test_second")]
    chosen = shares.dealt(items, 2)
    assert sorted(chosen[0] + chosen[1]) == list(range(len(items)))


@pytest.mark.parametrize("sizes", [(90000, 60000, 50000), (50000, 60000, 90000)])
def test_the_heaviest_goes_alone_whatever_the_order(tmp_path, sizes):
    items = [library_item(tmp_path, f"cell{index}", size) for index, size in enumerate(sizes)]
    heaviest = sizes.index(max(sizes))
    chosen = shares.dealt(items, 2)
    assert [heaviest] in chosen


@pytest.mark.parametrize("text", ["0/2", "3/2", "1", "a/b", ""])
def test_a_garbled_share_is_refused(text):
    with pytest.raises(pytest.UsageError):
        shares.share_of(text)


def test_a_good_share_is_read():
    assert shares.share_of("2/2") == (2, 2)


def test_proofs_of_one_file_stay_together(tmp_path):
    items = [other_item(f"test_{index}", "test_closed_form.py") for index in range(4)]
    items += [library_item(tmp_path, "cell", 40000)]
    chosen = shares.dealt(items, 2)
    assert [0, 1, 2, 3] in chosen and [4] in chosen


@pytest.mark.parametrize("count", [10, 300])
def test_the_closed_form_file_weighs_its_fixture_not_its_count(count):
    items = [other_item(f"test_{index}", "tests/proof/test_closed_form_runs.py") for index in range(count)]
    assert shares.lots(items) == [(shares.FILE_SECONDS["test_closed_form_runs.py"], list(range(count)))]


def test_leakage_weighs_its_states(tmp_path):
    item = library_item(tmp_path, "cell", 10, proof="test_leakage_against_lower_gmin")
    path = tmp_path / "nominal-bench" / "hd-plain" / "cell.lib"
    path.write_text("cell_leakage_power : 1;\n  leakage_power () {\n  leakage_power () {\n")
    assert shares.weight(item) == 2 * 8.0
