import re

import pytest

from ufcellpower.errors import MeasurementError, SimulationError

from runs import WRITTEN_LOG as LOG
from runs import read_log as read
from runs import written_log_bench

PRINTED_STAGE_LINE = re.compile(r"^tran1\.qshort_stage0 = \S+\n", re.MULTILINE)


@pytest.fixture
def bench_and_plan(tmp_path):
    return written_log_bench(tmp_path / "run")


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
