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
    "sky130_fd_sc_hd__mux2i_2": "ufcellpower:case:short-circuit-load/sky130_fd_sc_hd__mux2i_2",
}


def cases():
    for target in load.TARGETS:
        marks = ([pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISSES[target.cell])]
                 if target.cell in MISSES else [])
        yield pytest.param(target, marks=marks, id=target.cell)


@pytest.mark.parametrize("target", list(cases()))
def test_short_circuit_energy_falls_as_the_load_rises(target, root, run_folder):
    bounds = load.read_bounds(root)
    rows = load.measure(root, target, bounds, run_folder)
    found = load.failures(rows)
    assert not found, "\n".join(found)


def test_every_listed_miss_stands_on_the_pending_list():
    keys = {key for key, _, _ in read_pending(ROOT / "signoff" / "pending")}
    assert set(MISSES.values()) <= keys
    assert set(MISSES) <= {target.cell for target in load.TARGETS}
