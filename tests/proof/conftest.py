import csv
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]


def committed_cells():
    cells = []
    for path in sorted((ROOT / "liberty").glob("*/*/*.lib")):
        corner, library = path.parts[-3], path.parts[-2]
        cells.append(pytest.param(corner, library, path.stem, id=f"{corner}/{library}/{path.stem}"))
    return cells


def listed_misses():
    cells = []
    with open(ROOT / "reports" / "misses.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            if row["figure"] != "unseen points":
                continue
            # Only the assertion of a still-missing table counts as the expected failure. A miss that
            # cannot be measured again, or whose error has moved from its row, fails.
            mark = pytest.mark.xfail(strict=True, raises=AssertionError,
                                     reason=f"listed miss: {row['error']}, {row['reason']}")
            cells.append(pytest.param(row["corner"], row["library"], row["cell"], row["error"], marks=mark,
                                      id=f"{row['corner']}/{row['library']}/{row['cell']}"))
    return cells


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def run_folder(request):
    name = request.node.name.replace("/", "_").replace("[", "_").replace("]", "")
    folder = ROOT / "build" / "qa" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder
