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
