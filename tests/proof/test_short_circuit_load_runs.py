from pathlib import Path

import pytest

from ufcellpower.qa.coverage import read_pending
from ufcellpower.shortcircuit import load

ROOT = Path(__file__).resolve().parents[2]

# LISTED MISSES
# Each is a cell whose short-circuit energy does not fall strictly over the three loads, listed in
# signoff/pending under its key with the energies measured by ufcellpower short-circuit-load. A cell
# that starts to pass fails its strict mark.
MISSES = {
    "sky130_fd_sc_hd__buf_8": "ufcellpower:case:short-circuit-load/sky130_fd_sc_hd__buf_8",
}


def cases():
    for flavour, library, cell in load.TARGETS:
        marks = ([pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISSES[cell])]
                 if cell in MISSES else [])
        yield pytest.param(flavour, library, cell, marks=marks, id=cell)


@pytest.mark.parametrize("flavour, library, cell", list(cases()))
def test_short_circuit_energy_falls_as_the_load_rises(flavour, library, cell, root, run_folder):
    bounds = load.read_bounds(root)
    rows = load.measure(root, flavour, library, cell, bounds, run_folder)
    found = load.failures(rows)
    assert not found, "\n".join(found)


def test_every_listed_miss_stands_on_the_pending_list():
    keys = {key for key, _, _ in read_pending(ROOT / "signoff" / "pending")}
    assert set(MISSES.values()) <= keys
    assert set(MISSES) <= {cell for _, _, cell in load.TARGETS}
