"""Integral and differential nonlinearity from a swept transfer curve"""


def transitions(points, codes=256):
    """Input level of each code edge k (1 to codes - 1) from (input, code) points swept upwards.

    Each edge is placed midway between the last point below it and the first point at or above it.
    """
    if len(points) < 2:
        raise ValueError("too few points")
    inputs = [point[0] for point in points]
    if any(b <= a for a, b in zip(inputs, inputs[1:])):
        raise ValueError("inputs do not rise")

    edges = {}
    for (x_below, code_below), (x_above, code_above) in zip(points, points[1:]):
        for k in range(int(code_below) + 1, int(code_above) + 1):
            if 1 <= k < codes and k not in edges:
                edges[k] = (x_below + x_above) / 2
    missing = [k for k in range(1, codes) if k not in edges]
    if missing:
        raise ValueError(f"no edge for codes {missing[:5]}")
    return [edges[k] for k in range(1, codes)]


def nonlinearity(points, codes=256):
    """INL and DNL of every edge in LSB, against the straight line through the first and last edge"""
    edges = transitions(points, codes)
    lsb = (edges[-1] - edges[0]) / (len(edges) - 1)
    if lsb <= 0:
        raise ValueError("the transfer curve does not rise")
    inl = [(edge - edges[0]) / lsb - k for k, edge in enumerate(edges)]
    dnl = [(b - a) / lsb - 1 for a, b in zip(edges, edges[1:])]
    return inl, dnl


def worst(values):
    """The value of largest magnitude, with its sign"""
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)
