"""Bilinear interpolation on an NLDM table, with expected values worked by hand."""
from __future__ import annotations

import numpy as np
import pytest

from usher_wave.interp import bilinear
from usher_wave.kit import UsherError

# 3 x 4, non-uniform indices, values from no bilinear function
INDEX_1 = [1.0, 2.0, 5.0]                # e.g. input_net_transition
INDEX_2 = [10.0, 20.0, 40.0, 100.0]      # e.g. total_output_net_capacitance
VALUES = [[1.0, 2.5, 7.0, 11.0],
          [3.0, 4.0, 12.0, 30.0],
          [8.0, 9.5, 20.0, 65.0]]


def test_exact_at_every_grid_point():
    for i, x1 in enumerate(INDEX_1):
        for j, x2 in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, VALUES, x1, x2) == pytest.approx(VALUES[i][j], rel=1e-14)


def test_off_the_grid_in_both_axes():
    # (3, 30): between 2 and 5 (u = 1/3) and between 20 and 40 (w = 1/2), entries 4, 12 (row 2.0) and
    # 9.5, 20 (row 5.0): 2/3 x 1/2 x 4 + 1/3 x 1/2 x 9.5 + 2/3 x 1/2 x 12 + 1/3 x 1/2 x 20 = 10.25
    assert bilinear(INDEX_1, INDEX_2, VALUES, 3.0, 30.0) == pytest.approx(10.25, rel=1e-14)
    # (1.5, 15): u = 1/2, w = 1/2 over 1, 2.5, 3, 4: 2.625
    assert bilinear(INDEX_1, INDEX_2, VALUES, 1.5, 15.0) == pytest.approx(2.625, rel=1e-14)


def test_in_the_last_interval_of_each_axis():
    # (4, 70): u = 2/3 in [2, 5], w = 1/2 in [40, 100], entries 12, 30 (row 2.0) and 20, 65 (row 5.0):
    # 1/3 x 1/2 x 12 + 2/3 x 1/2 x 20 + 1/3 x 1/2 x 30 + 2/3 x 1/2 x 65 = 106/3
    assert bilinear(INDEX_1, INDEX_2, VALUES, 4.0, 70.0) == pytest.approx(106 / 3, rel=1e-14)
    # (1.5, 85): first interval of index_1 (u = 1/2), last of index_2 (w = 3/4), entries 7, 11, 12, 30:
    # 1/2 x 1/4 x 7 + 1/2 x 1/4 x 12 + 1/2 x 3/4 x 11 + 1/2 x 3/4 x 30 = 17.75
    assert bilinear(INDEX_1, INDEX_2, VALUES, 1.5, 85.0) == pytest.approx(17.75, rel=1e-14)
    # on the last line of index_1, between 20 and 40: 9.5 + 1/2 x (20 - 9.5) = 14.75
    assert bilinear(INDEX_1, INDEX_2, VALUES, 5.0, 30.0) == pytest.approx(14.75, rel=1e-14)
    # on the last line of index_2, between 2 and 5: 30 + 2/3 x (65 - 30)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 4.0, 100.0) == pytest.approx(30 + 2 / 3 * 35, rel=1e-14)


def test_axes_are_not_swapped():
    # the transposed table on swapped indices gives the same value; a swap of u and w inside would not
    transposed = np.array(VALUES).T
    assert bilinear(INDEX_2, INDEX_1, transposed, 70.0, 4.0) == pytest.approx(106 / 3, rel=1e-14)
    assert bilinear(INDEX_2, INDEX_1, transposed, 30.0, 3.0) == pytest.approx(10.25, rel=1e-14)


@pytest.mark.parametrize("x1,x2", [(5.0 + 1e-9, 30.0), (1.0 - 1e-9, 30.0), (3.0, 100.0 + 1e-9),
                                   (3.0, 10.0 - 1e-9), (float("nan"), 30.0), (3.0, float("nan"))])
def test_outside_the_table_raises(x1, x2):
    with pytest.raises(UsherError, match="outside the table"):
        bilinear(INDEX_1, INDEX_2, VALUES, x1, x2)


def test_on_the_table_edges_just_inside():
    assert bilinear(INDEX_1, INDEX_2, VALUES, 5.0, 100.0) == pytest.approx(65.0, rel=1e-14)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 1.0, 10.0) == pytest.approx(1.0, rel=1e-14)


@pytest.mark.parametrize("index_1,index_2,values", [
    (INDEX_1, INDEX_2, np.array(VALUES).T),                    # shape does not fit the indices
    (INDEX_1, INDEX_2, [row[:3] for row in VALUES]),
    ([1.0, 2.0, 2.0], INDEX_2, VALUES),                        # index_1 not increasing
    ([1.0, 5.0, 2.0], INDEX_2, VALUES),
    (INDEX_1, [10.0, 40.0, 20.0, 100.0], VALUES),              # index_2 not increasing
    ([1.0], INDEX_2, VALUES[:1]),                              # one point on an axis
    ([1.0, float("nan"), 5.0], INDEX_2, VALUES),               # a non-finite index
    (INDEX_1, INDEX_2, [VALUES[0], [3.0, float("nan"), 12.0, 30.0], VALUES[2]]),  # a non-finite value
], ids=["transposed", "short-rows", "repeated-index", "decreasing-index_1", "decreasing-index_2",
        "one-point", "nan-index", "nan-value"])
def test_garbled_table_raises(index_1, index_2, values):
    with pytest.raises(UsherError):
        bilinear(index_1, index_2, values, 2.0, 20.0)
