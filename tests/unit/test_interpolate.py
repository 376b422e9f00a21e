import pytest

from ufcellpower.bench.interpolate import bilinear, linear

# corners of one bilinear cell
INDEX_1 = [1.0, 2.0]
INDEX_2 = [10.0, 20.0]
CORNERS = [[1.0, 2.0], [4.0, 6.0]]


def plane(x, y):
    return 1 + 3 * (x - 1) + 0.1 * (y - 10) + 0.1 * (x - 1) * (y - 10)


def test_four_different_corners_inside():
    assert bilinear(INDEX_1, INDEX_2, CORNERS, 1.5, 15.0) == pytest.approx(3.25)
    assert bilinear(INDEX_1, INDEX_2, CORNERS, 1.25, 12.0) == pytest.approx(plane(1.25, 12.0))


def test_off_the_grid_in_both_axes():
    assert bilinear(INDEX_1, INDEX_2, CORNERS, 3.0, 30.0) == pytest.approx(plane(3.0, 30.0))
    assert bilinear(INDEX_1, INDEX_2, CORNERS, 0.0, 0.0) == pytest.approx(plane(0.0, 0.0))
    assert bilinear(INDEX_1, INDEX_2, CORNERS, 0.5, 25.0) == pytest.approx(plane(0.5, 25.0))


def test_exact_grid_points():
    index_1 = [0.01, 0.1, 1.0]
    index_2 = [0.001, 0.01, 0.1]
    values = [[0.11, 0.12, 0.13], [0.21, 0.22, 0.23], [0.31, 0.32, 0.37]]
    for row, x in enumerate(index_1):
        for column, y in enumerate(index_2):
            assert bilinear(index_1, index_2, values, x, y) == values[row][column]


def test_last_interval_of_each_axis():
    index_1 = [0.0, 1.0, 3.0]
    index_2 = [0.0, 2.0, 6.0]
    values = [[0.0, 0.0, 0.0], [0.0, 5.0, 7.0], [0.0, 9.0, 15.0]]
    # halfway along both last intervals
    assert bilinear(index_1, index_2, values, 2.0, 4.0) == pytest.approx((5.0 + 7.0 + 9.0 + 15.0) / 4)
    # last interval of index_1 only
    assert bilinear(index_1, index_2, values, 2.0, 1.0) == pytest.approx((0.0 + 5.0 + 0.0 + 9.0) / 4)
    # beyond the last point
    assert bilinear(index_1, index_2, values, 5.0, 6.0) == pytest.approx(7.0 + 2 * (15.0 - 7.0))


def test_single_point_axis_is_constant_along_it():
    assert bilinear([1.0], [1.0, 3.0], [[2.0, 4.0]], 7.0, 2.0) == pytest.approx(3.0)


def test_bad_tables_are_refused():
    with pytest.raises(ValueError, match="strictly increasing"):
        bilinear([1.0, 1.0], INDEX_2, CORNERS, 1.0, 10.0)
    with pytest.raises(ValueError, match="rows"):
        bilinear(INDEX_1, INDEX_2, [[1.0, 2.0]], 1.0, 10.0)


# ONE INDEX, AS IN THE INPUT-PIN TABLES

LINE_INDEX = [0.01, 0.1, 1.5]
LINE_VALUES = [2.0, 3.0, -1.0]


def test_line_at_its_points_and_inside():
    for x, value in zip(LINE_INDEX, LINE_VALUES):
        assert linear(LINE_INDEX, LINE_VALUES, x) == value
    assert linear(LINE_INDEX, LINE_VALUES, 0.055) == pytest.approx(2.5)


def test_line_in_its_last_interval_and_off_both_ends():
    assert linear(LINE_INDEX, LINE_VALUES, 0.8) == pytest.approx(3.0 - 4.0 * 0.7 / 1.4)
    assert linear(LINE_INDEX, LINE_VALUES, 2.9) == pytest.approx(-1.0 - 4.0)
    assert linear(LINE_INDEX, LINE_VALUES, 0.0) == pytest.approx(2.0 - 0.01 / 0.09)


def test_bad_lines_are_refused():
    with pytest.raises(ValueError, match="3 values for an index of 2"):
        linear([0.1, 1.0], LINE_VALUES, 0.5)
    with pytest.raises(ValueError, match="strictly increasing"):
        linear([0.1, 0.1, 1.0], LINE_VALUES, 0.5)
