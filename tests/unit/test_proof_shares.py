import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("proof_conftest", ROOT / "tests" / "proof" / "conftest.py")
shares = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(shares)


def library_item(tmp_path, cell, size):
    folder = tmp_path / "nominal-bench" / "hd-plain"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.lib").write_text("x" * size)
    params = dict(liberty_root=tmp_path, corner="nominal-bench", library="hd-plain", cell=cell)
    return SimpleNamespace(name=cell, callspec=SimpleNamespace(params=params))


def test_every_item_lands_in_exactly_one_share(tmp_path):
    items = [library_item(tmp_path, f"cell{index}", 1000 * (index + 1)) for index in range(5)]
    items += [SimpleNamespace(name="other")]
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
