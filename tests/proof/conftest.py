import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
COMMITTED = ROOT / "liberty"
SAMPLE = ROOT / "build" / "liberty"


def per_cell_libraries(folder):
    return [(path.parts[-3], path.parts[-2], path.stem) for path in sorted(folder.glob("*/*/*.lib"))]


def judged_cells():
    """Every committed per-cell library, and every one of the sample just written under build/liberty
    whose cell and corner has no committed file."""
    committed = per_cell_libraries(COMMITTED)
    cells = [pytest.param(COMMITTED, corner, library, cell, id=f"liberty/{corner}/{library}/{cell}")
             for corner, library, cell in committed]
    cells += [pytest.param(SAMPLE, corner, library, cell, id=f"build/liberty/{corner}/{library}/{cell}")
              for corner, library, cell in per_cell_libraries(SAMPLE) if (corner, library, cell) not in committed]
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


# SHARES OF THE PROOFS
# CI runs the proofs as two processes, one a core. Each proof that simulates a per-cell library weighs
# the size of that file, which follows its count of tables and grid points. The others weigh a fixed
# share, and the heaviest proofs are dealt first to the lighter share.
OTHER_WEIGHT = 20000


def pytest_addoption(parser):
    parser.addoption("--share", default="1/1", help="run share K of N, for example 1/2")


def share_of(text):
    match = re.fullmatch(r"([1-9][0-9]*)/([1-9][0-9]*)", text)
    if not match or int(match.group(1)) > int(match.group(2)):
        raise pytest.UsageError(f"--share takes K/N with 1 <= K <= N, not {text!r}")
    return int(match.group(1)), int(match.group(2))


def weight(item):
    spec = getattr(item, "callspec", None)
    if spec is None or "cell" not in spec.params:
        return OTHER_WEIGHT
    params = spec.params
    path = Path(params["liberty_root"]) / params["corner"] / params["library"] / f"{params['cell']}.lib"
    return path.stat().st_size if path.exists() else OTHER_WEIGHT


def dealt(items, shares):
    loads = [0] * shares
    chosen = [[] for _ in range(shares)]
    for position, item in sorted(enumerate(items), key=lambda pair: (-weight(pair[1]), pair[0])):
        lightest = loads.index(min(loads))
        loads[lightest] += weight(item)
        chosen[lightest].append(position)
    return chosen


def pytest_collection_modifyitems(config, items):
    share, shares = share_of(config.getoption("share"))
    if shares == 1:
        return
    kept = set(dealt(items, shares)[share - 1])
    config.hook.pytest_deselected(items=[item for position, item in enumerate(items) if position not in kept])
    items[:] = [item for position, item in enumerate(items) if position in kept]
