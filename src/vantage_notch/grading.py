import math
from dataclasses import dataclass

import numpy as np


class GradingError(ValueError):
    pass


@dataclass(frozen=True)
class Grading:
    taps: tuple               # grid index of each code, rising
    overdrives: tuple         # V at T0, one per code
    largest_step: float       # greatest Gm ratio less one over every step and corner
    steepest: str             # corner where it lies
    at_code: int              # the step from this code to the next


def curves_of(overdrives, gm):
    """Grid and ln Gm of each corner, checked: a rising grid, and Gm positive and rising at every corner."""
    grid = np.asarray(overdrives, dtype=float)
    if grid.ndim != 1 or len(grid) < 2 or not np.all(np.isfinite(grid)) or not np.all(np.diff(grid) > 0):
        raise GradingError("the overdrives must be a rising list of at least two finite values")
    if not gm:
        raise GradingError("no corner to grade over")
    logs = {}
    for corner, values in gm.items():
        values = np.asarray(values, dtype=float)
        if values.shape != grid.shape:
            raise GradingError(f"{corner}: {values.size} Gm values for {grid.size} overdrives")
        if not (np.all(np.isfinite(values)) and np.all(values > 0)):
            raise GradingError(f"{corner}: Gm is not positive and finite at every overdrive")
        if not np.all(np.diff(values) > 0):
            index = int(np.argmin(np.diff(values)))
            raise GradingError(f"{corner}: Gm does not rise from {grid[index]:.4f} to {grid[index + 1]:.4f} V")
        logs[corner] = np.log(values)
    return grid, logs


def index_of(grid, value, label):
    found = np.flatnonzero(np.isclose(grid, value, rtol=0, atol=1e-9))
    if not found.size:
        raise GradingError(f"{label} {value:g} V is not a point of the sweep")
    return int(found[0])


def grade(overdrives, gm, first, last, codes=32):
    """Codes on the sweep's grid from first to last, so that the largest Gm step over every corner is least.

    overdrives is the grid of the sweep (V at T0), gm maps a corner to Gm
    at each grid point. The least largest step comes from a minimax pass
    over the grid; a second pass keeps every step within it and evens the
    steps out, by the least sum of squared steps in ln Gm.
    """
    grid, logs = curves_of(overdrives, gm)
    start, end = index_of(grid, first, "code 0 at"), index_of(grid, last, f"code {codes - 1} at")
    if end - start < codes - 1:
        raise GradingError(f"{end - start} grid steps from {first:g} to {last:g} V cannot hold {codes - 1} codes")
    points = np.arange(start, end + 1)
    stack = np.vstack([logs[corner][points] for corner in logs])
    # step[i, j]: the largest ln Gm rise over the corners from point i to point j; only j > i is a step
    step = np.max(stack[:, None, :] - stack[:, :, None], axis=0)
    step = np.where(np.triu(np.ones_like(step, dtype=bool), 1), step, np.inf)

    # MINIMAX PASS
    size = len(points)
    cost = np.full(size, np.inf)
    cost[0] = 0.0
    for _ in range(codes - 1):
        cost = np.min(np.maximum(cost[:, None], step), axis=0)
    least = cost[-1]
    if not math.isfinite(least):
        raise GradingError("no grading reaches the last code")

    # EVEN PASS within the least largest step
    allowed = np.where(step <= least * (1 + 1e-9), step ** 2, np.inf)
    total = np.full(size, np.inf)
    total[0] = 0.0
    choices = []
    for _ in range(codes - 1):
        sums = total[:, None] + allowed
        choices.append(np.argmin(sums, axis=0))
        total = np.min(sums, axis=0)
    taps = [size - 1]
    for chosen in reversed(choices):
        taps.append(int(chosen[taps[-1]]))
    taps = [int(points[index]) for index in reversed(taps)]
    if taps[0] != start or len(set(taps)) != codes:
        raise GradingError("the even pass lost the first code")

    worst = max(((float(logs[corner][b] - logs[corner][a]), corner, code)
                 for code, (a, b) in enumerate(zip(taps, taps[1:])) for corner in sorted(logs)),
                key=lambda item: item[0])
    return Grading(tuple(taps), tuple(float(grid[index]) for index in taps), math.expm1(worst[0]), worst[1],
                   worst[2])


def steps(gm, taps):
    """Each step of Gm from code to code, as a ratio less one, at one corner."""
    values = [gm[index] for index in taps]
    return [b / a - 1 for a, b in zip(values, values[1:])]
