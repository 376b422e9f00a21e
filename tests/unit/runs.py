from types import SimpleNamespace

from ufcellpower.bench import session, settings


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
