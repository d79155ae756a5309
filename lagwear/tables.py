"""Lookup tables"""

import math
from bisect import bisect_right
from dataclasses import dataclass


@dataclass(frozen=True)
class Table:
    """Values over input slew (index_1, ns) and output load (index_2, pF)."""
    index_1: tuple
    index_2: tuple
    values: tuple

    def __post_init__(self):
        if len(self.values) != len(self.index_1):
            raise ValueError("table rows do not match index_1")
        for row in self.values:
            if len(row) != len(self.index_2):
                raise ValueError("table columns do not match index_2")
        for index in (self.index_1, self.index_2):
            if any(later <= earlier for earlier, later in zip(index, index[1:])):
                raise ValueError("table index is not increasing")

        # Refuse a NaN or infinite entry, which would reach Liberty as text
        for number in [*self.index_1, *self.index_2, *(value for row in self.values for value in row)]:
            if not math.isfinite(number):
                raise ValueError(f"table holds {number}")

    def at(self, x, y):
        """Bilinear interpolation, and linear extrapolation beyond the last interval."""
        i = _interval(self.index_1, x)
        j = _interval(self.index_2, y)
        x0, x1 = self.index_1[i], self.index_1[i + 1]
        y0, y1 = self.index_2[j], self.index_2[j + 1]
        u = (x - x0) / (x1 - x0)
        v = (y - y0) / (y1 - y0)
        v00, v01 = self.values[i][j], self.values[i][j + 1]
        v10, v11 = self.values[i + 1][j], self.values[i + 1][j + 1]
        return ((1 - u) * (1 - v) * v00 + (1 - u) * v * v01
                + u * (1 - v) * v10 + u * v * v11)


def _interval(index, value):
    if len(index) < 2:
        raise ValueError("interpolation needs two points on each axis")
    return min(max(bisect_right(index, value) - 1, 0), len(index) - 2)
