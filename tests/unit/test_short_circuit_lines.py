import re
from pathlib import Path

import pytest

from ufcellpower.bench import arcs, ngspice, session
from ufcellpower.bench.settings import Transient
from ufcellpower.errors import MeasurementError, SimulationError

ROOT = Path(__file__).resolve().parents[2]
# Written by session.run_groups for both arcs of the own inverter at one point
LOG = ROOT / "tests" / "cases" / "short_circuit" / "arcs_session.txt"
INVERTER = ("ufc_inv_svt_1", "own1v8", "nominal-bench")
SLEW = 500e-12
LOAD = 5e-15
# The settings in force when the log was written, not the committed ones, which the study may change
WRITTEN_WITH = Transient(8e-12, 0.125, 1e-3, "gear")
PRINTED_STAGE_LINE = re.compile(r"^tran1\.qshort_stage0 = \S+\n", re.MULTILINE)


@pytest.fixture
def bench_and_plan(tmp_path):
    bench, _ = session.prepare(ROOT, *INVERTER, tmp_path / "run", transient=WRITTEN_WITH)
    plan = session.Plan(slews=[SLEW], grid_bench=False,
                        groups=[(session.DIRECT, arc, [SLEW], [LOAD]) for arc in arcs.enumerate_arcs(bench.cell)])
    return bench, plan


def read(bench, plan, text):
    session.read_benches(bench, (arcs,), plan, ngspice.parse(text, LOG))
    return plan.results[session.DIRECT]


def test_the_session_log_as_written_gives_the_printed_stage_charges(bench_and_plan):
    results = read(*bench_and_plan, LOG.read_text())
    assert sorted(point["qshort"] for _, _, _, point in results.values()) == [3.626192e-16, 7.775497e-16]


@pytest.mark.parametrize("replacement, error, message", [
    ("tran1.qshort_stage0 = nan\n", SimulationError, "bench arcs failed"),
    ("tran1.qshort_stage0 = -inf\n", SimulationError, "bench arcs failed"),
    ("tran1.qshort_stage0 = 3.62x6192e-16\n", MeasurementError, "lacks qshort_stage0"),
    ("tran1.qshort_stage0 =\n", MeasurementError, "lacks qshort_stage0"),
    ("", MeasurementError, "lacks qshort_stage0"),
], ids=["nan", "inf", "garbled", "empty", "deleted"])
def test_a_garbled_stage_charge_line_fails_the_point(bench_and_plan, replacement, error, message):
    text = LOG.read_text()
    assert len(PRINTED_STAGE_LINE.findall(text)) == 2
    garbled = PRINTED_STAGE_LINE.sub(replacement, text, count=1)
    with pytest.raises(error, match=message):
        read(*bench_and_plan, garbled)
