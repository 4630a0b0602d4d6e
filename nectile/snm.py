# ==============================================================================
# nectile/snm.py  Static noise margin from a butterfly
# ==============================================================================
import math
import pathlib

import numpy as np

GRID_POINTS = 4001
ZERO_BAND   = 1e-3


class ButterflyError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _curve(curve, label):
    try:
        sweep, response = (np.asarray(part, dtype=float) for part in curve)
    except (TypeError, ValueError) as error:
        raise ButterflyError(f"{label}: expected a pair of numeric arrays") from error
    if sweep.ndim != 1 or response.ndim != 1 or sweep.shape != response.shape:
        raise ButterflyError(f"{label}: sweep and response differ in shape")
    if sweep.size < 8:
        raise ButterflyError(f"{label}: only {sweep.size} points")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(response))):
        raise ButterflyError(f"{label}: non-finite values")
    if np.any(np.diff(sweep) <= 0):
        raise ButterflyError(f"{label}: sweep is not strictly increasing")

    # An inverter curve falls, so sweep minus response rises strictly. Anything
    # else is a swapped column or a broken run.
    if np.any(np.diff(sweep - response) <= 0) or response[0] <= response[-1]:
        raise ButterflyError(f"{label}: response is not a falling transfer curve")
    return sweep, response


# ------------------------------------------------------------------------------
# Largest square in the smaller lobe
# ------------------------------------------------------------------------------

def hold_snm(forward, backward):
    """SNM in volts of a butterfly given as two half-cell curves.

    forward is (q, qb) with q swept, backward is (qb, q) with qb swept. The
    curves are rotated by 45 degrees, so the diagonal of a square between them
    is their vertical distance and its side that distance over sqrt(2). A cell
    without two closed lobes has no hold margin and gives 0.
    """
    sweep_f, response_f = _curve(forward, "forward curve")
    sweep_b, response_b = _curve(backward, "backward curve")

    # rotated frame, u along x - y and v along x + y
    u_f = (sweep_f - response_f) / math.sqrt(2)
    v_f = (sweep_f + response_f) / math.sqrt(2)
    u_b = (response_b - sweep_b)[::-1] / math.sqrt(2)
    v_b = (response_b + sweep_b)[::-1] / math.sqrt(2)

    low = max(u_f[0], u_b[0])
    high = min(u_f[-1], u_b[-1])
    if high <= low:
        raise ButterflyError("the two curves do not overlap")
    grid = np.linspace(low, high, GRID_POINTS)
    distance = np.interp(grid, u_f, v_f) - np.interp(grid, u_b, v_b)

    # lobes as runs of one sign
    scale = max(np.max(np.abs(sweep_f)), np.max(np.abs(sweep_b)))
    band = ZERO_BAND * scale
    sign = np.where(distance > band, 1, np.where(distance < -band, -1, 0))
    runs = []
    index = 0
    while index < len(sign):
        if sign[index] == 0:
            index += 1
            continue
        start = index
        while index < len(sign) and sign[index] == sign[start]:
            index += 1
        runs.append((sign[start], start, index, np.max(np.abs(distance[start:index]))))

    # A lobe must close at its outer end, where the curves meet at a stable
    # point. A run that reaches the end of the grid belongs to an open region.
    best = 0.0
    for left, right in zip(runs, runs[1:]):
        if left[0] == right[0] or left[1] == 0 or right[2] == len(sign):
            continue
        best = max(best, min(left[3], right[3]))
    return best / math.sqrt(2)


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def read_butterfly(path):
    """Forward and backward curves from the snm deck's wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ButterflyError(f"missing butterfly file {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ButterflyError(f"unreadable butterfly file {path}") from error
    if data.shape[1] != 3:
        raise ButterflyError(f"{path}: expected 3 columns, found {data.shape[1]}")
    sweep = data[:, 0]
    return (sweep, data[:, 1]), (sweep, data[:, 2])
