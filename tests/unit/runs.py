from pathlib import Path
from types import SimpleNamespace

from ufcellpower.bench import arcs, ngspice, session, settings

# An arcs session log written by session.run_groups for both arcs of the own inverter at 500 ps and 5 fF,
# with the settings in force then, not the committed ones, which the study may change
WRITTEN_LOG = Path(__file__).resolve().parents[2] / "tests" / "cases" / "short_circuit" / "arcs_session.txt"
WRITTEN_CELL = ("ufc_inv_svt_1", "own1v8", "nominal-bench")
WRITTEN_SLEW = 500e-12
WRITTEN_LOAD = 5e-15
WRITTEN_WITH = settings.Transient(8e-12, 0.125, 1e-3, "gear")


def written_log_bench(folder):
    """The bench and plan that read the written log."""
    bench, _ = session.prepare(WRITTEN_LOG.parents[3], *WRITTEN_CELL, folder, transient=WRITTEN_WITH)
    plan = session.Plan(slews=[WRITTEN_SLEW], grid_bench=False,
                        groups=[(session.DIRECT, arc, [WRITTEN_SLEW], [WRITTEN_LOAD])
                                for arc in arcs.enumerate_arcs(bench.cell)])
    return bench, plan


def read_log(bench, plan, text):
    session.read_benches(bench, (arcs,), plan, ngspice.parse(text, WRITTEN_LOG))
    return plan.results[session.DIRECT]


def fake_runs(monkeypatch, cell, vdd, point, asked, toggle_point=None, toggles_asked=None):
    """Stands in for the benches: every direct run returns the same point, and each asked key is kept."""
    bench = SimpleNamespace(cell=cell, vdd=vdd)

    def run_toggles(bench, groups, load, name):
        results = {}
        for toggle, slews in groups:
            for slew in slews:
                key = (toggle.index, settings.number(slew))
                if key in results:
                    raise ValueError(f"{key} asked twice")
                toggles_asked.append((key, load))
                results[key] = (toggle, slew, toggle_point(toggle, slew))
        return results

    def run_groups(bench, groups, max_capacitance, name):
        results = {}
        for arc, slews, loads in groups:
            for slew in slews:
                for load in loads:
                    key = (arc.index, settings.number(slew), settings.number(load))
                    if key in results:
                        raise ValueError(f"{key} asked twice")
                    asked.append(key)
                    results[key] = (arc, slew, load, dict(point))
        return results

    monkeypatch.setattr(session, "prepare", lambda *args: (bench, None))
    monkeypatch.setattr(session, "run_groups", run_groups)
    monkeypatch.setattr(session, "run_toggles", run_toggles)
