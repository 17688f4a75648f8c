import bisect


class InterpolationError(Exception):
    pass


def _interval(index, value):
    if len(index) < 2:
        raise InterpolationError("an index needs two points")
    if any(b <= a for a, b in zip(index, index[1:])):
        raise InterpolationError(f"index not increasing: {index}")
    position = bisect.bisect_right(index, value) - 1
    return min(max(position, 0), len(index) - 2)


def bilinear(index_1, index_2, table, x, y):
    """Bilinear lookup as OpenSTA does it, extrapolating from the edge intervals."""
    if len(table) != len(index_1) or any(len(row) != len(index_2) for row in table):
        raise InterpolationError("table size does not match its indices")
    i = _interval(index_1, x)
    j = _interval(index_2, y)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])
