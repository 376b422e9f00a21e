from bisect import bisect_right


def axis_interval(axis, value):
    # As in OpenSTA, a point beyond either end uses the outer interval, so it extrapolates linearly.
    last = len(axis) - 1
    if last == 0 or value <= axis[0]:
        return 0
    if value >= axis[last]:
        return last - 1
    return bisect_right(axis, value) - 1


def axis_fraction(axis, lower, value):
    if len(axis) == 1:
        return 0.0
    return (value - axis[lower]) / (axis[lower + 1] - axis[lower])


def check_axis(axis, name):
    if len(axis) == 0:
        raise ValueError(f"{name} is empty")
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise ValueError(f"{name} is not strictly increasing: {list(axis)}")


def bilinear(index_1, index_2, values, x, y):
    index_1 = [float(value) for value in index_1]
    index_2 = [float(value) for value in index_2]
    check_axis(index_1, "index_1")
    check_axis(index_2, "index_2")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise ValueError(f"values are not {len(index_1)} rows of {len(index_2)}")

    row = axis_interval(index_1, x)
    column = axis_interval(index_2, y)
    along_1 = axis_fraction(index_1, row, x)
    along_2 = axis_fraction(index_2, column, y)
    next_row = min(row + 1, len(index_1) - 1)
    next_column = min(column + 1, len(index_2) - 1)

    return (
        (1 - along_1) * (1 - along_2) * values[row][column]
        + along_1 * (1 - along_2) * values[next_row][column]
        + along_1 * along_2 * values[next_row][next_column]
        + (1 - along_1) * along_2 * values[row][next_column]
    )


def linear(index_1, values, x):
    if len(values) != len(index_1):
        raise ValueError(f"{len(values)} values for an index of {len(index_1)}")
    return bilinear(index_1, [0.0], [[value] for value in values], x, 0.0)
