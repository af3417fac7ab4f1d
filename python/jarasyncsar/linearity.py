"""Code edges, DNL and endpoint-fit error of a binary SAR converter."""

import math

import numpy as np

BITS = 8
CODES = 2 ** BITS


def lowest_set_bit(code):
    return (int(code) & -int(code)).bit_length() - 1


def code_edges(weights):
    """Input at each edge c - 1 -> c, c = 1..255, from the weights of bits 7..1 (same unit as the result).

    The edge into c is the threshold of the lowest set bit of c, so it sums (2b - 1) * w
    over the bits of c above that bit. Bit 0 has no capacitor and never enters a sum.
    """
    if len(weights) != BITS - 1:
        raise ValueError(f"expected {BITS - 1} weights (bits 7..1), got {len(weights)}")
    weight = dict(zip(range(BITS - 1, 0, -1), weights))
    edges = []
    for code in range(1, CODES):
        lowest = lowest_set_bit(code)
        edges.append(sum((1 if code >> bit & 1 else -1) * weight[bit] for bit in range(BITS - 1, lowest, -1)))
    return np.array(edges, dtype=float)


def dnl(edges):
    """DNL of codes 1..254 in LSB, the LSB being the mean spacing of the edges."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) != CODES - 1:
        raise ValueError(f"expected {CODES - 1} edges, got {len(edges)}")
    width = np.diff(edges)
    step = (edges[-1] - edges[0]) / (len(edges) - 1)
    if not step > 0:
        return np.full(len(width), math.nan)
    return width / step - 1


def worst(values):
    """Largest magnitude, as a plain float; nan if any value is nan."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(np.isnan(values)):
        return math.nan
    return float(np.max(np.abs(values)))


def endpoint_error(levels, codes):
    """Error of each code against the line through the first and last (level, code) pair, and that line's gain.

    levels are in LSB of the nominal full scale, placed at code middles, so an ideal
    quantizer gives zero error. Gain is codes per nominal LSB.
    """
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if levels.shape != codes.shape or levels.size < 2:
        raise ValueError("levels and codes must pair up, two or more")
    if levels[-1] == levels[0]:
        raise ValueError("the first and last levels are equal")
    gain = (codes[-1] - codes[0]) / (levels[-1] - levels[0])
    fitted = codes[0] + gain * (levels - levels[0])
    return codes - fitted, float(gain)
