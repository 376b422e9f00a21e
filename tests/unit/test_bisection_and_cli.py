import pytest

from ufcellpower.bench import max_capacitance
from ufcellpower.bench.settings import read_transient
from ufcellpower.errors import MeasurementError

TARGET = 1.5e-9


def result(**changes):
    values = dict(phase=1.0, bisections=float(max_capacitance.STEPS), low=183.05e-15,
                  high=183.11e-15, below=1.4995e-9, above=1.5001e-9)
    values.update(changes)
    return values


def test_a_good_bracket_gives_its_lower_load():
    assert max_capacitance.check_bisection(result(), TARGET, "deck") == pytest.approx(183.05e-15)


@pytest.mark.parametrize("changes, message", [
    (dict(phase=0.0), "no load up to"),
    (dict(bisections=11.0), "11 bisections"),
    (dict(below=1.5000001e-9), "misses"),
    (dict(above=1.5e-9), "misses"),
    (dict(low=183.2e-15), "is empty"),
])
def test_a_bracket_just_past_each_limit_fails(changes, message):
    with pytest.raises(MeasurementError, match=message):
        max_capacitance.check_bisection(result(**changes), TARGET, "deck")


def test_a_missing_result_fails():
    with pytest.raises(MeasurementError, match="no bisection result"):
        max_capacitance.check_bisection(None, TARGET, "deck")
    with pytest.raises(MeasurementError, match="no bisection result"):
        max_capacitance.check_bisection({"phase": 1.0}, TARGET, "deck")


# TRANSIENT SETTINGS

def test_the_committed_settings_read():
    from pathlib import Path
    settings = read_transient(Path(__file__).resolve().parents[2] / "inputs" / "transient.toml")
    assert settings.method == "gear" and settings.step > 0 and 0 < settings.reltol < 1
    assert 0 < settings.step_per_ramp < 1


def test_good_settings_read(tmp_path):
    path = tmp_path / "transient.toml"
    path.write_text("[transient]\n" + GOOD)
    settings = read_transient(path)
    assert (settings.step, settings.step_per_ramp, settings.reltol, settings.method) == (8e-12, 0.125, 1e-3, "gear")


GOOD = 'step_s = 8e-12\nstep_per_ramp = 0.125\nreltol = 1e-3\nmethod = "gear"\n'


@pytest.mark.parametrize("text, message", [
    ("[transient\nstep_s = 4e-12\n", "garbled"),
    ("[transient]\nstep_s = 4e-12\nmethod = \"gear\"\n", "needs step_s, step_per_ramp, reltol and method"),
    ("[transient]\n" + GOOD.replace("step_per_ramp = 0.125\n", ""), "needs step_s, step_per_ramp"),
    ("[transient]\n" + GOOD.replace("8e-12", '"fast"'), "needs step_s, step_per_ramp"),
    ("[transient]\n" + GOOD.replace("8e-12", "0"), "step_s is 0, outside 0 to 1"),
    ("[transient]\n" + GOOD.replace("0.125", "1.0"), "step_per_ramp is 1, outside 0 to 1"),
    ("[transient]\n" + GOOD.replace("1e-3", "-1e-3"), "reltol is -0.001, outside 0 to 1"),
])
def test_garbled_settings_fail(tmp_path, text, message):
    from ufcellpower.errors import InputError
    path = tmp_path / "transient.toml"
    path.write_text(text)
    with pytest.raises(InputError, match=message):
        read_transient(path)


def test_missing_settings_fail(tmp_path):
    from ufcellpower.errors import InputError
    with pytest.raises(InputError, match="run `ufcellpower convergence` first"):
        read_transient(tmp_path / "transient.toml")
