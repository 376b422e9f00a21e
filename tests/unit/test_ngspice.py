from pathlib import Path

import pytest

from ufcellpower.errors import MeasurementError, SimulationError
from ufcellpower.ngspice import check_errors, parse, require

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


# GOOD SAMPLE

def test_good_sample():
    session = parsed("good.log")
    assert list(session.points) == [FIRST, SECOND]
    assert session.points[FIRST]["delay"] == 1.698868e-11
    assert session.points[FIRST]["qsupply"] == -4.98544e-15
    assert session.points[FIRST]["tend"] == 1.133333e-09
    assert session.points[SECOND]["transition"] == 1.766330e-11
    assert session.points[SECOND]["ipeak"] == 3.164864e-04
    assert all(set(point) == set(ARC_VALUES) for point in session.points.values())


def test_meas_lines_stay_out_of_the_points_around_them():
    session = parsed("good.log")
    # The meas lines of the second point print vend = 1.8 and vstart = 4.64e-9 between the two points
    assert session.points[FIRST]["vend"] == 4.642605e-09
    assert session.points[FIRST]["vstart"] == 1.8
    assert session.points[SECOND]["vend"] == 1.8
    assert session.points[SECOND]["vstart"] == 4.642605e-09


def test_require_returns_the_named_values():
    session = parsed("good.log")
    values = require(session, [FIRST, SECOND], ("delay", "vend"), "arcs")
    assert values == {
        FIRST: {"delay": 1.698868e-11, "vend": 4.642605e-09},
        SECOND: {"delay": 3.369577e-11, "vend": 1.8},
    }


def test_compatibility_note_is_harmless():
    text, path = read("good.log")
    assert "No compatibility mode selected" in text
    check_errors(text, path)


# NGSPICE ERROR LINES

@pytest.mark.parametrize("name, line, words", [
    ("measure_out_of_interval.log", 2, "Error: measure  delay  trig(TRIG) : out of interval"),
    ("measure_failed.log", 2, "meas tran vend find v(y) at=1.043659e-09 failed!"),
    ("checkvalid.log", 4, "Warning from checkvalid: vector transition is not available"),
    ("timestep_too_small.log", 3, "doAnalyses: TRAN:  Timestep too small"),
    ("unknown_subckt.log", 4, "Error: unknown subckt: xcell"),
])
def test_error_line_voids_the_session(name, line, words):
    text, path = read(name)
    with pytest.raises(SimulationError) as caught:
        parse(text, path)
    assert str(caught.value).startswith(f"{path}: ngspice line {line}: ")
    assert words in str(caught.value)


def test_missing_done_line():
    with pytest.raises(SimulationError, match="unfinished.log: the session did not finish"):
        parsed("unfinished.log")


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
    session = parsed("good.log")
    with pytest.raises(MeasurementError, match="arcs: no output for point 2:5.31329e-11:1.61275e-15"):
        require(session, [FIRST, SECOND, "2:5.31329e-11:1.61275e-15"], ("delay",), "arcs")


def test_unexpected_point():
    session = parsed("good.log")
    with pytest.raises(MeasurementError, match=r"arcs: unexpected points \['1:5.31329e-11:1.61275e-15'\]"):
        require(session, [FIRST], ("delay",), "arcs")


def test_missing_value():
    session = parsed("good.log")
    with pytest.raises(MeasurementError, match=f"arcs: point {FIRST} lacks power"):
        require(session, [FIRST, SECOND], ("delay", "power"), "arcs")
