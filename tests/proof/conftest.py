import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
COMMITTED = ROOT / "liberty"
SAMPLE = ROOT / "build" / "liberty"


def per_cell_libraries(folder):
    return [(path.parts[-3], path.parts[-2], path.stem) for path in sorted(folder.glob("*/*/*.lib"))]


# CI proves the sample just written under build/liberty. Each committed file carries the record of its
# own proof, which `make qa-records` checks without simulating, and `make qa-committed` proves it again.
JUDGED = {"sample": (SAMPLE, "build/liberty"), "committed": (COMMITTED, "liberty")}


def judged_cells(which):
    folder, name = JUDGED[which]
    return [pytest.param(folder, corner, library, cell, id=f"{name}/{corner}/{library}/{cell}")
            for corner, library, cell in per_cell_libraries(folder)]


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
# CI runs the proofs as two processes, one a core, and deals them out heaviest first to the lighter
# share. A proof that simulates one per-cell library is dealt alone. Every other proof goes with the
# rest of its file, so that a file's shared set-up runs in one process only. The weights are rough
# seconds on one core, fitted to the proof durations of one run on ff07df2.
SECONDS_PER_PROOF = 5.0
SIMULATED = {
    "test_energy_points": lambda kilobytes, states: 0.25 * kilobytes ** 1.5,
    "test_leakage_against_lower_gmin": lambda kilobytes, states: 8.0 * states,
    "test_edge_points": lambda kilobytes, states: 15.0 + 0.2 * kilobytes,
}
# The closed-form proof solves every point of its study in one module fixture, about four minutes on one
# core on 6639ad4, so its file weighs that whatever its count of tests. The short-circuit check against a
# hand integration runs two ngspice sessions, about half a minute. On one core at 3369fad the short-circuit
# edge check of its eight points took 114 s and the load test of its six cells 213 s.
FILE_SECONDS = {"test_closed_form_runs.py": 420.0, "test_short_circuit_ngspice_runs.py": 35.0,
                "test_short_circuit_edges_runs.py": 115.0, "test_short_circuit_load_runs.py": 215.0}


def pytest_addoption(parser):
    parser.addoption("--share", default="1/1", help="run share K of N, for example 1/2")
    parser.addoption("--judged", default="sample", choices=sorted(JUDGED),
                     help="the per-cell libraries that tests/proof/test_library.py proves")


def share_of(text):
    match = re.fullmatch(r"([1-9][0-9]*)/([1-9][0-9]*)", text)
    if not match or int(match.group(1)) > int(match.group(2)):
        raise pytest.UsageError(f"--share takes K/N with 1 <= K <= N, not {text!r}")
    return int(match.group(1)), int(match.group(2))


def simulated_library(item):
    spec = getattr(item, "callspec", None)
    if getattr(item, "originalname", None) not in SIMULATED or spec is None:
        return None
    params = spec.params
    # An empty judged set leaves pytest's placeholder without parameters, and test_judged_set_is_not_empty
    # fails that run
    if not isinstance(params.get("liberty_root"), Path):
        return None
    return Path(params["liberty_root"]) / params["corner"] / params["library"] / f"{params['cell']}.lib"


def weight(item):
    path = simulated_library(item)
    if path is None:
        return SECONDS_PER_PROOF
    if not path.exists():
        return SECONDS_PER_PROOF
    text = path.read_text()
    states = len(re.findall(r"^\s*leakage_power\s*\(", text, re.MULTILINE))
    return SIMULATED[item.originalname](len(text) / 1000.0, states)


def lots(items):
    grouped = {}
    for position, item in enumerate(items):
        key = ("alone", position) if simulated_library(item) else ("file", str(item.path))
        grouped.setdefault(key, []).append(position)
    return [(lot_weight(key, [items[position] for position in positions]), positions)
            for key, positions in grouped.items()]


def lot_weight(key, chosen):
    if key[0] == "file" and Path(key[1]).name in FILE_SECONDS:
        return FILE_SECONDS[Path(key[1]).name]
    return sum(weight(item) for item in chosen)


def dealt(items, shares):
    loads = [0.0] * shares
    chosen = [[] for _ in range(shares)]
    for load, positions in sorted(lots(items), key=lambda lot: (-lot[0], lot[1][0])):
        lightest = loads.index(min(loads))
        loads[lightest] += load
        chosen[lightest].extend(positions)
    return [sorted(positions) for positions in chosen]


def pytest_collection_modifyitems(config, items):
    share, shares = share_of(config.getoption("share"))
    if shares == 1:
        return
    kept = set(dealt(items, shares)[share - 1])
    config.hook.pytest_deselected(items=[item for position, item in enumerate(items) if position not in kept])
    items[:] = [item for position, item in enumerate(items) if position in kept]
