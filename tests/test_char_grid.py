import pytest

from bitcalm.char import grid, kit

INDEX_1 = [0.01, 0.1, 1.0]
INDEX_2 = [0.001, 0.01, 0.1]
TABLE = [[1.0, 2.0, 4.0], [3.0, 5.0, 8.0], [7.0, 9.0, 15.0]]


def test_slews_are_the_kit_index_to_four_decimals():
    name = "sky130_fd_sc_hd__mux2_1"
    pin = kit.read(kit.path(), [name]).get_group("cell", name).get_group("pin", "X")
    index_1 = kit.index(pin.get_groups("timing")[0].get_group("cell_rise"), "index_1")
    assert grid.SLEWS == tuple(round(value, 4) for value in index_1)


def test_grid_point_gives_table_value():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert grid.interpolate(INDEX_1, INDEX_2, TABLE, x, y) == pytest.approx(TABLE[i][j])


def test_midpoint_gives_mean_of_corners():
    for i in range(2):
        for j in range(2):
            x = (INDEX_1[i] + INDEX_1[i + 1]) / 2
            y = (INDEX_2[j] + INDEX_2[j + 1]) / 2
            mean = (TABLE[i][j] + TABLE[i + 1][j] + TABLE[i][j + 1] + TABLE[i + 1][j + 1]) / 4
            assert grid.interpolate(INDEX_1, INDEX_2, TABLE, x, y) == pytest.approx(mean)


@pytest.mark.parametrize("x, y", [
    (INDEX_1[0] - 1e-6, INDEX_2[1]), (INDEX_1[-1] + 1e-6, INDEX_2[1]),
    (INDEX_1[1], INDEX_2[0] - 1e-6), (INDEX_1[1], INDEX_2[-1] + 1e-6),
])
def test_point_past_index_fails(x, y):
    with pytest.raises(grid.GridError, match="outside the index"):
        grid.interpolate(INDEX_1, INDEX_2, TABLE, x, y)


@pytest.mark.parametrize("table", [TABLE[:2], [row[:2] for row in TABLE], TABLE[:2] + [TABLE[2][:2]]])
def test_table_of_wrong_shape_fails(table):
    with pytest.raises(grid.GridError, match="shape"):
        grid.interpolate(INDEX_1, INDEX_2, table, INDEX_1[1], INDEX_2[1])


def test_linear_interpolates_one_index_and_fails_past_its_ends():
    index, values = [0.01, 0.5, 1.5], [0.2, 0.3, 0.5]
    assert grid.linear(index, values, 1.0) == pytest.approx(0.4)
    for x in (0.01 - 1e-6, 1.5 + 1e-6):
        with pytest.raises(grid.GridError):
            grid.linear(index, values, x)
    with pytest.raises(grid.GridError, match="shape"):
        grid.linear(index, values[:2], 1.0)
