from dataclasses import replace
from pathlib import Path

import pytest

from ufcellpower.bench import arcs, session
from ufcellpower.bounds import allowed
from ufcellpower.qa.convergence import read_bounds

ROOT = Path(__file__).resolve().parents[2]
CELL = ("sky130_fd_sc_hd__inv_4", "hd-plain", "nominal-bench")
# The held-out draw's inv_4 point, where a small load after a middle slew gives an output edge far
# faster than the input ramp
SLEW = 80.65e-12
LOAD = 0.537e-15

pytestmark = pytest.mark.ngspice


def transitions(bench, max_capacitance, name):
    groups = [(arc, [SLEW], [LOAD]) for arc in arcs.enumerate_arcs(bench.cell)]
    results = session.run_groups(bench, groups, max_capacitance, name)
    return {arc.output_edge: point for arc, _, _, point in results.values()}


def test_the_kept_step_gives_the_transition_of_a_quarter_step_run(run_folder):
    bench, header = session.prepare(ROOT, *CELL, run_folder)
    max_capacitance = header.max_capacitance_f(CELL[0])
    chosen = transitions(bench, max_capacitance, "chosen")
    first = bench.transient
    bench.transient = replace(first, step=first.step / 4, step_per_ramp=first.step_per_ramp / 4)
    quarter = transitions(bench, max_capacitance, "quarter")

    bounds = read_bounds(ROOT / "spec" / "accuracy.toml")
    assert set(chosen) == set(quarter) == {"rise", "fall"}
    for edge in ("rise", "fall"):
        kept, fine = chosen[edge], quarter[edge]
        limit = allowed(fine["transition"], bounds.time_pct, bounds.time_s)
        assert abs(kept["transition"] - fine["transition"]) <= limit, (
            f"output {edge}: {kept['transition'] * 1e12:.4g} ps at a kept step of {kept['maxstep'] * 1e12:.4g} ps "
            f"after {kept['reruns']:g} reruns, {fine['transition'] * 1e12:.4g} ps at a quarter of the settings, "
            f"{limit * 1e12:.3g} ps allowed")
