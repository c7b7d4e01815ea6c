"""The grids by value, the reference point and interpolation in a table."""

import bisect

SLEWS = (0.01, 0.0231, 0.0531, 0.1225, 0.2823, 0.6507, 1.5)     # ns, the kit's tt points
REFERENCE = (0.0531, 0.0035)                                     # ns, pF
CONSTRAINT_SLEWS = (0.01, 0.5, 1.5)                              # ns
# the tables' units against SI: ns, pF, pJ and nW
NANO = 1e9
PICO = 1e12


class GridError(Exception):
    pass


def nearest(values, target):
    """The index of the value closest to target."""
    return min(range(len(values)), key=lambda index: abs(values[index] - target))


def bracket(values, target, name):
    """The index i such that values[i] <= target <= values[i + 1]; a target past either end of
    the index fails."""
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
        raise GridError(f"the {name} index is not a rising list of two or more values")
    if not values[0] <= target <= values[-1]:
        raise GridError(f"{name} {target:g} lies outside the index {values[0]:g} to {values[-1]:g}")
    return min(bisect.bisect_right(values, target) - 1, len(values) - 2)


def interpolate(index_1, index_2, table, x, y):
    """Bilinear interpolation of table[i][j] at (x, y), as a static timer reads Liberty."""
    i = bracket(index_1, x, "index_1")
    j = bracket(index_2, y, "index_2")
    if len(table) != len(index_1) or any(len(row) != len(index_2) for row in table):
        raise GridError("the table's shape does not match its indices")
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def linear(index, values, x):
    """Linear interpolation of values[i] at x, for a table of one index."""
    i = bracket(index, x, "index_1")
    if len(values) != len(index):
        raise GridError("the table's shape does not match its index")
    u = (x - index[i]) / (index[i + 1] - index[i])
    return (1 - u) * values[i] + u * values[i + 1]
