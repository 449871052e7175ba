import numpy as np
import pytest

from bistable.liberty.tables import Table

# rows follow index_1, columns index_2; every value differs
INDEX_1 = [0.0, 1.0, 3.0]
INDEX_2 = [10.0, 20.0, 60.0]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 5.0, 9.0],
          [7.0, 11.0, 20.0]]


@pytest.fixture
def table():
    return Table(INDEX_1, INDEX_2, VALUES)


def test_grid_points(table):
    for row, x in enumerate(INDEX_1):
        for column, y in enumerate(INDEX_2):
            assert table.lookup(x, y) == VALUES[row][column]


def test_off_grid_in_both_axes(table):
    # x = 0.25 in [0, 1]: weight 0.25; y = 12 in [10, 20]: weight 0.2
    # corners (0,10)=1, (1,10)=3, (0,20)=2, (1,20)=5
    # 0.75*0.8*1 + 0.25*0.8*3 + 0.75*0.2*2 + 0.25*0.2*5 = 0.6 + 0.6 + 0.3 + 0.25
    assert table.lookup(0.25, 12.0) == pytest.approx(1.75, rel=1e-12)


def test_last_interval_of_each_axis(table):
    # x = 2.5 in [1, 3]: weight 1.5/2 = 0.75; y = 50 in [20, 60]: weight 30/40 = 0.75
    # corners (1,20)=5, (3,20)=11, (1,60)=9, (3,60)=20
    # 0.25*0.25*5 + 0.75*0.25*11 + 0.25*0.75*9 + 0.75*0.75*20
    #   = 0.3125 + 2.0625 + 1.6875 + 11.25
    assert table.lookup(2.5, 50.0) == pytest.approx(15.3125, rel=1e-12)


def test_extrapolation_past_the_upper_ends(table):
    # x = 4 from [1, 3]: weight 3/2 = 1.5; y = 70 from [20, 60]: weight 50/40 = 1.25
    # (-0.5)(-0.25)*5 + 1.5*(-0.25)*11 + (-0.5)*1.25*9 + 1.5*1.25*20
    #   = 0.625 - 4.125 - 5.625 + 37.5
    assert table.lookup(4.0, 70.0) == pytest.approx(28.375, rel=1e-12)


def test_extrapolation_past_the_lower_ends(table):
    # x = -1 from [0, 1]: weight -1; y = 5 from [10, 20]: weight -0.5
    # 2*1.5*1 + (-1)*1.5*3 + 2*(-0.5)*2 + (-1)(-0.5)*5 = 3 - 4.5 - 2 + 2.5
    assert table.lookup(-1.0, 5.0) == pytest.approx(-1.0, abs=1e-12)


def test_lookup_of_arrays(table):
    found = table.lookup(np.array([0.25, 2.5]), np.array([12.0, 50.0]))
    assert np.allclose(found, [1.75, 15.3125], rtol=1e-12)


def test_one_axis_table():
    table = Table([0.0, 1.0, 3.0], None, [2.0, 4.0, 10.0])
    # 2 in [1, 3]: 4 + (1/2)*(10 - 4)
    assert table.lookup(2.0) == pytest.approx(7.0, rel=1e-12)
    # 5 from [1, 3]: slope 6/2 = 3, so 4 + 3*4
    assert table.lookup(5.0) == pytest.approx(16.0, rel=1e-12)
    # -1 from [0, 1]: slope 2, so 2 - 2
    assert table.lookup(-1.0) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ValueError):
        table.lookup(1.0, 2.0)


def test_single_point_axis_holds_its_value():
    table = Table([0.5], [1.0, 2.0], [[3.0, 5.0]])
    # x is ignored; y = 1.5 halfway between 3 and 5
    assert table.lookup(9.0, 1.5) == pytest.approx(4.0, rel=1e-12)


def test_values_are_read_only(table):
    assert isinstance(table.values, np.ndarray)
    with pytest.raises(ValueError):
        table.values[0, 0] = 0.0


def test_shape_mismatch_fails():
    with pytest.raises(ValueError, match="shape"):
        Table(INDEX_1, INDEX_2, [row[:2] for row in VALUES])
    with pytest.raises(ValueError, match="shape"):
        Table(INDEX_1, INDEX_2, VALUES[:2])
    with pytest.raises(ValueError, match="shape"):
        Table(INDEX_1, None, VALUES)


def test_non_increasing_axis_fails():
    with pytest.raises(ValueError, match="index_1"):
        Table([0.0, 3.0, 1.0], INDEX_2, VALUES)
    with pytest.raises(ValueError, match="index_2"):
        Table(INDEX_1, [10.0, 20.0, 20.0], VALUES)
    with pytest.raises(ValueError, match="index_1"):
        Table([3.0, 1.0, 0.0], None, [1.0, 2.0, 3.0])
