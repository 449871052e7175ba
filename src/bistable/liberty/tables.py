"""Liberty lookup tables with the interpolation OpenSTA applies to them."""

import numpy as np


class Table:
    """A one- or two-axis table; rows follow index_1 and columns index_2.

    Between grid points a lookup interpolates linearly in each axis. Past either end
    of an axis it extrapolates linearly from the end interval, as OpenSTA does, and
    an axis of one point holds its value constant.
    """

    def __init__(self, index_1, index_2, values):
        self.index_1 = _axis(index_1, "index_1")
        self.index_2 = None if index_2 is None else _axis(index_2, "index_2")
        self.values = np.array(values, dtype=float)

        expected = (len(self.index_1),) if self.index_2 is None else (len(self.index_1), len(self.index_2))
        if self.values.shape != expected:
            raise ValueError(f"values have shape {self.values.shape}, axes need {expected}")
        self.values.setflags(write=False)

    @property
    def shape(self):
        return self.values.shape

    def lookup(self, x, y=None):
        if self.index_2 is None:
            if y is not None:
                raise ValueError("a one-axis table takes one lookup value")
            low, weight = _locate(self.index_1, x)
            upper = np.minimum(low + 1, len(self.index_1) - 1)
            return _scalar((1 - weight) * self.values[low] + weight * self.values[upper])

        if y is None:
            raise ValueError("a two-axis table takes two lookup values")
        row, weight_1 = _locate(self.index_1, x)
        column, weight_2 = _locate(self.index_2, y)
        row_up = np.minimum(row + 1, len(self.index_1) - 1)
        column_up = np.minimum(column + 1, len(self.index_2) - 1)
        value = ((1 - weight_1) * (1 - weight_2) * self.values[row, column]
                 + weight_1 * (1 - weight_2) * self.values[row_up, column]
                 + (1 - weight_1) * weight_2 * self.values[row, column_up]
                 + weight_1 * weight_2 * self.values[row_up, column_up])
        return _scalar(value)

    def __repr__(self):
        return f"Table(shape={self.shape})"


def _axis(values, name):
    axis = np.array(values, dtype=float)
    if axis.ndim != 1 or axis.size == 0:
        raise ValueError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"{name} holds a value that is not finite")
    if np.any(np.diff(axis) <= 0):
        raise ValueError(f"{name} is not strictly increasing: {axis.tolist()}")
    axis.setflags(write=False)
    return axis


def _locate(axis, point):
    point = np.asarray(point, dtype=float)
    if axis.size == 1:
        return np.zeros(point.shape, dtype=int), np.zeros(point.shape)

    low = np.clip(np.searchsorted(axis, point, side="right") - 1, 0, axis.size - 2)
    weight = (point - axis[low]) / (axis[low + 1] - axis[low])
    return low, weight


def _scalar(value):
    return float(value) if np.ndim(value) == 0 else value
