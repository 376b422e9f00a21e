from pathlib import Path

import pytest

from ufcellpower.errors import MeasurementError, SimulationError
from ufcellpower.bench.ngspice import SETUP, parse, require

CASES = Path(__file__).resolve().parents[1] / "cases" / "ngspice"
FIRST = "0:5.31329e-11:1.61275e-15"
SECOND = "1:5.31329e-11:1.61275e-15"
ARC_VALUES = ("delay", "transition", "qsupply", "qground", "vstart", "vend", "ipeak", "iend", "tend")


def read(name):
    path = CASES / name
    return path.read_text(), path


def parsed(name):
    text, path = read(name)
    return parse(text, path)


def arcs(name="good.log"):
    return parsed(name).bench("arcs")


# GOOD SAMPLE

def test_good_sample():
    section = arcs()
    assert list(section.points) == [FIRST, SECOND]
    assert section.points[FIRST]["delay"] == 1.698868e-11
    assert section.points[FIRST]["qsupply"] == -4.98544e-15
    assert section.points[FIRST]["tend"] == 1.133333e-09
    assert section.points[SECOND]["transition"] == 1.766330e-11
    assert section.points[SECOND]["ipeak"] == 3.164864e-04
    assert all(set(point) == set(ARC_VALUES) for point in section.points.values())


def test_meas_lines_stay_out_of_the_points_around_them():
    section = arcs()
    # The meas lines of the second point print vend = 1.8 and vstart = 4.64e-9 between the two points
    assert section.points[FIRST]["vend"] == 4.642605e-09
    assert section.points[FIRST]["vstart"] == 1.8
    assert section.points[SECOND]["vend"] == 1.8
    assert section.points[SECOND]["vstart"] == 4.642605e-09


def test_require_returns_the_named_values():
    section = arcs()
    values = require(section, [FIRST, SECOND], ("delay", "vend"), "arcs")
    assert values == {
        FIRST: {"delay": 1.698868e-11, "vend": 4.642605e-09},
        SECOND: {"delay": 3.369577e-11, "vend": 1.8},
    }


def test_compatibility_note_is_harmless():
    text, path = read("good.log")
    assert "No compatibility mode selected" in text
    assert all(not section.errors for section in parse(text, path).sections.values())


# NGSPICE ERROR LINES

@pytest.mark.parametrize("name, line, words", [
    ("measure_out_of_interval.log", 3, "Error: measure  delay  trig(TRIG) : out of interval"),
    ("measure_failed.log", 3, "meas tran vend find v(y) at=1.043659e-09 failed!"),
    ("checkvalid.log", 5, "Warning from checkvalid: vector transition is not available"),
    ("timestep_too_small.log", 4, "doAnalyses: TRAN:  Timestep too small"),
])
def test_an_error_line_fails_its_bench(name, line, words):
    with pytest.raises(SimulationError) as caught:
        arcs(name)
    assert str(caught.value).startswith(f"{CASES / name}: bench arcs failed, ngspice line {line}: ")
    assert words in str(caught.value)


def test_an_error_before_the_first_bench_fails_every_bench():
    session = parsed("unknown_subckt.log")
    assert session.sections[SETUP].errors == [(4, "Error: unknown subckt: xcell a vgnd vnb vpb vpwr y ufc_inv_svt_9")]
    with pytest.raises(SimulationError, match="failed before the first bench, line 4: Error: unknown subckt"):
        session.bench("truth")


def test_an_error_in_one_bench_leaves_the_one_before_it_readable():
    session = parsed("two_benches.log")
    assert session.bench("truth").points["1"]["out_y"] == 2.104519e-07
    with pytest.raises(SimulationError, match="bench leakage failed, ngspice line 12: Error: no such vector"):
        session.bench("leakage")


def test_a_bench_that_printed_nothing_fails():
    with pytest.raises(MeasurementError, match="bench arcs printed nothing"):
        parsed("two_benches.log").bench("arcs")


def test_a_non_zero_exit_fails_with_the_first_error_line():
    session = parsed("two_benches.log")
    session.status = 1
    with pytest.raises(SimulationError, match="exited with 1, bench leakage, line 12: Error: no such vector"):
        session.bench("truth")


def test_a_non_zero_exit_without_an_error_line_says_so():
    session = parsed("good.log")
    session.status = 3
    with pytest.raises(SimulationError, match="exited with 3, no error line"):
        session.bench("arcs")


def test_missing_done_line():
    with pytest.raises(SimulationError, match="unfinished.log: the session did not finish"):
        parsed("unfinished.log").bench("leakage")


def test_a_bench_printed_twice_fails():
    with pytest.raises(MeasurementError, match="bench truth printed twice"):
        parse("BENCH truth\nBENCH truth\nngspice-45 done\n", "twice")


def test_a_point_outside_a_bench_fails():
    with pytest.raises(MeasurementError, match="point 0 outside a bench"):
        parse("POINT 0\nout_y = 1\nEND\nngspice-45 done\n", "outside")


# POINT STRUCTURE

@pytest.mark.parametrize("name, message", [
    ("point_without_end.log", "point 0:1e-12 has no END line"),
    ("last_point_without_end.log", "point 0:1e-13 has no END line"),
    ("point_twice.log", "point 0:1e-12 printed twice"),
    ("value_twice.log", "point 0:1e-12 prints power twice"),
    ("end_outside_point.log", "END line outside a point"),
])
def test_broken_point_structure(name, message):
    with pytest.raises(MeasurementError, match=f"{name}: {message}"):
        parsed(name)


def test_missing_point():
    section = arcs()
    with pytest.raises(MeasurementError, match="arcs: bench arcs has no output for point 2:5.31329e-11:1.61275e-15"):
        require(section, [FIRST, SECOND, "2:5.31329e-11:1.61275e-15"], ("delay",), "arcs")


def test_unexpected_point():
    section = arcs()
    with pytest.raises(MeasurementError, match=r"arcs: bench arcs has unexpected points \['1:5.31329e-11:1.61275e-15'\]"):
        require(section, [FIRST], ("delay",), "arcs")


def test_missing_value():
    section = arcs()
    with pytest.raises(MeasurementError, match=f"arcs: bench arcs point {FIRST} lacks power"):
        require(section, [FIRST, SECOND], ("delay", "power"), "arcs")
