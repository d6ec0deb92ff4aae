import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cellbench, corners
from .output import note


class StudyError(ValueError):
    pass


@dataclass
class Summary:
    gm: dict                # corner -> Gm at the fixed code, S
    noise: dict             # corner -> differential noise current at 100 kHz, A/rtHz
    supply: dict            # corner -> cell supply at the fixed code, A
    gm_spread: float
    notch_spread: float
    gm_low: str
    gm_high: str
    noise_worst: str
    supply_worst: str
    supply_growth: float
    targets: dict

    def figures(self):
        return {
            "gm_spread": self.gm_spread,
            "notch_spread": self.notch_spread,
            "gm2_noise_pa": self.noise[self.noise_worst] * 1e12,
            "supply_growth": self.supply_growth,
        }

    def misses(self):
        """Targets that a figure exceeds, with the figure."""
        figures = self.figures()
        return {name: figures[name] for name, limit in self.targets.items() if not figures[name] <= limit}


def extreme(values, pick):
    """Key of the largest (pick=max) or smallest (pick=min) value; every value must be a positive number."""
    if not values:
        raise StudyError("no values to compare")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or value != value or not value > 0:
            raise StudyError(f"{key}: {value!r} is not a positive number")
    ordered = sorted(values, key=lambda key: values[key])
    return ordered[-1] if pick is max else ordered[0]


def summarize(gm, noise, supply, study, typical="tt"):
    """Spread of Gm at a fixed code, the notch spread it implies, the worst noise and the supply growth."""
    if set(gm) != set(noise) or set(gm) != set(supply):
        raise StudyError("Gm, noise and supply must cover the same corners")
    if typical not in supply:
        raise StudyError(f"no {typical} corner to take the supply growth from")
    low, high = extreme(gm, min), extreme(gm, max)
    worst_noise = extreme(noise, max)
    worst_supply = extreme(supply, max)
    gm_spread = gm[high] / gm[low]
    return Summary(gm, noise, supply, gm_spread, gm_spread * study.mim_spread, low, high, worst_noise,
                   worst_supply, supply[worst_supply] / supply[typical], study.targets)


def run(size, law, cells, folder, input_cm, output_cm, jobs=2, corner_list=None, replica_sources=None):
    """The cell bench at every corner of the specification, jobs at a time.

    replica_sources maps a corner to a fixed source voltage for the
    replica, standing for a reference shared with another cell.
    """
    corner_list = corner_list or corners.read()
    folder = Path(folder)

    def one(corner):
        source = None if replica_sources is None else replica_sources[corner.name]
        result = cellbench.run_gm_unit(size, law, corner, folder / corner.name, cells, input_cm, output_cm,
                                       replica_source=source)
        note(f"    {corner.name}: Gm {result.gm_middle * 1e6:.2f} uS at the middle code")
        return result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, corner_list))
    return {result.corner: result for result in results}


def summary_of(results, study):
    return summarize({name: r.gm_middle for name, r in results.items()},
                     {name: r.noise_at(study.noise_frequency) for name, r in results.items()},
                     {name: r.supply for name, r in results.items()}, study)


# THE STUDY ON THE BIAS CELL

TRIM_BITS = 5              # the trim DAC's codes are 2^TRIM_BITS, so it has 2^TRIM_BITS - 1 steps
MISMATCH_SAMPLES = 30      # fixed seeds 1 to 30


def trim_limits(path=corners.LIMITS):
    """The notch window after trim (a fraction either side) and the largest step, from the specification."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read the trim limits from {path}: {error}") from None
    found = data.get("spec", [])
    if not isinstance(found, list) or not all(isinstance(row, dict) for row in found):
        raise StudyError(f"{path}: spec must be a list of tables")
    rows = {row.get("name"): row for row in found}
    try:
        window = rows["notch_trimmed"]
        step = rows["trim_step"]
        low, high, largest = float(window["min"]), float(window["max"]), float(step["max"])
    except (KeyError, TypeError, ValueError):
        raise StudyError(f"{path} lacks the notch_trimmed window or the trim_step limit") from None
    centre = (low + high) / 2
    if not 0 < low < high or not largest > 0:
        raise StudyError(f"{path}: the notch window {low:g} to {high:g} or the step {largest:g} makes no sense")
    return (high - low) / 2 / centre, largest / 100


def positive(value):
    """A finite positive number, not a flag."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


@dataclass
class Coverage:
    need: dict             # corner -> (least, greatest) Gm that the notch needs there, S
    reach: dict            # corner -> (Gm at the lowest code, Gm at the highest code), S
    low_margin: dict       # corner -> how far the lowest code's Gm lies below what it must reach, as a fraction
    high_margin: dict      # corner -> how far the highest code's Gm lies above what it must reach
    largest_step: float    # with the string graded at its best, the largest Gm step over every corner
    steps: int
    step_limit: float

    @property
    def covered(self):
        return all(value >= 0 for value in self.low_margin.values()) and \
            all(value >= 0 for value in self.high_margin.values())

    @property
    def passes(self):
        return self.covered and self.largest_step <= self.step_limit


def coverage(gm, cap, unit_gm, mismatch, window, step_limit, typical="tt", bits=TRIM_BITS):
    """Whether the code range reaches, at every corner, the Gm that puts the notch on target.

    gm maps a corner to Gm at each code tap, lowest code first; cap maps a
    corner to the MiM unit's capacitance there. The notch goes as Gm/C, so a
    corner needs unit_gm times its capacitance over the typical one, times
    each end of the mismatch spread (least, greatest). A part is trimmed
    when the notch lies within the window, so the lowest code's Gm may lie
    up to the window above the least need, and the highest code's up to
    the window below the greatest. The string may be graded freely, so the
    least possible largest step puts steps in each tap interval in
    proportion to the greatest log ratio of Gm over the corners there.
    """
    if not gm or set(gm) != set(cap):
        raise StudyError("Gm and the MiM capacitance must cover the same corners")
    if typical not in cap:
        raise StudyError(f"no {typical} corner to refer the capacitance to")
    low_factor, high_factor = mismatch
    if not 0 < low_factor <= 1 <= high_factor:
        raise StudyError(f"the mismatch spread must bracket 1, got {low_factor:g} to {high_factor:g}")
    counts = {len(values) for values in gm.values()}
    if len(counts) != 1 or counts.pop() < 2:
        raise StudyError("every corner needs Gm at the same two or more code taps")
    for name, values in gm.items():
        if not all(positive(value) for value in list(values) + [cap[name]]):
            raise StudyError(f"{name}: Gm and capacitance must be positive numbers")
        if any(b <= a for a, b in zip(values, values[1:])):
            raise StudyError(f"{name}: Gm does not rise with the code ({', '.join(f'{v:.4g}' for v in values)})")
    need, reach, low_margin, high_margin = {}, {}, {}, {}
    for name, values in gm.items():
        required = unit_gm * cap[name] / cap[typical]
        least, greatest = required * low_factor, required * high_factor
        need[name] = (least, greatest)
        reach[name] = (values[0], values[-1])
        low_margin[name] = least * (1 + window) / values[0] - 1
        high_margin[name] = values[-1] / (greatest * (1 - window)) - 1
    steps = 2 ** bits - 1
    intervals = range(len(next(iter(gm.values()))) - 1)
    spans = [max(math.log(values[k + 1] / values[k]) for values in gm.values()) for k in intervals]
    largest = math.exp(sum(spans) / steps) - 1
    return Coverage(need, reach, low_margin, high_margin, largest, steps, step_limit)


def notch_factors(samples):
    """Each sample's notch against the samples' mean, from (Gm2, Gm3) pairs: the notch goes as sqrt(Gm2 Gm3)."""
    if len(samples) < 2:
        raise StudyError("at least two samples are needed for a mismatch spread")
    values = []
    for sample in samples:
        if not isinstance(sample, (tuple, list)) or len(sample) != 2 or not all(map(positive, sample)):
            raise StudyError(f"a sample is {sample!r}, not a pair of positive Gm values")
        values.append(math.sqrt(sample[0] * sample[1]))
    mean = sum(values) / len(values)
    return [value / mean for value in values]


def ratio_range(gm1, gm2):
    """Least and greatest Gm1/Gm2 over every corner and code: the maps hold one list per corner."""
    if not gm1 or set(gm1) != set(gm2):
        raise StudyError("Gm1 and Gm2 must cover the same corners")
    ratios = []
    for name in gm1:
        if len(gm1[name]) != len(gm2[name]):
            raise StudyError(f"{name}: Gm1 and Gm2 hold different numbers of codes")
        if not all(map(positive, list(gm1[name]) + list(gm2[name]))):
            raise StudyError(f"{name}: every Gm must be a positive number")
        ratios += [a / b for a, b in zip(gm1[name], gm2[name])]
    if not ratios:
        raise StudyError("no codes to compare")
    return min(ratios), max(ratios)


def run_on_bias(size, bias, cells, folder, design, jobs=2):
    """The three instances on the bias cell at every corner of the specification, jobs at a time."""
    folder = Path(folder)

    def one(corner):
        result = cellbench.run_units_on_bias(size, bias, corner, folder / corner.name, cells, design)
        note(f"    {corner.name}: Gm2 {result.gm_middle * 1e6:.2f} uS at the middle code")
        return result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, corners.read()))
    return {result.corner: result for result in results}


def run_mismatch(size, bias, cells, folder, design, jobs=2, corner="tt", samples=MISMATCH_SAMPLES):
    """The code sweep of the three instances for mismatch samples of fixed seeds 1 to samples, at one corner."""
    folder = Path(folder)
    at = corners.by_name(corner)

    def one(seed):
        return cellbench.run_units_on_bias(size, bias, at, folder / f"seed{seed}", cells, design, seed=seed,
                                           mismatch=True, codes_only=True)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, range(1, samples + 1)))


# GRADING OF THE STRINGS

GRADING_SWEEP = (0.120, 0.250, 0.0005)     # V at T0: first, last and step of the dense sweep
GRADING_GRID = 0.0001                       # V, where the grading may place a code, between the sweep's points


def grading_grid(sweep=GRADING_SWEEP):
    first, last, step = sweep
    count = round((last - first) / step)
    return [round(first + index * step, 6) for index in range(count + 1)]


@dataclass
class Curves:
    grid: list
    gm: dict                 # corner -> Gm at each point of the grid


def interpolated(sweep, gm, step=GRADING_GRID):
    """Gm of each corner on a finer grid, by a cubic spline of ln Gm through the sweep."""
    from scipy.interpolate import CubicSpline

    count = round((sweep[-1] - sweep[0]) / step)
    grid = [round(sweep[0] + index * step, 7) for index in range(count + 1)]
    found = {}
    for name, values in gm.items():
        if len(values) != len(sweep) or not all(positive(value) for value in values):
            raise StudyError(f"{name}: {len(values)} Gm values for {len(sweep)} overdrives, or one is not positive")
        found[name] = [float(value) for value in np.exp(CubicSpline(sweep, np.log(values))(grid))]
    return Curves(grid, found)


def run_grading(size, bias, cells, folder, design, jobs=2, sweep=GRADING_SWEEP):
    """Gm1, Gm2 and Gm3 against the overdrive of vctrl above each replica gate, at every corner."""
    folder = Path(folder)
    grid = grading_grid(sweep)

    def one(corner):
        result = cellbench.run_units_on_bias(size, bias, corner, folder / corner.name, cells, design,
                                             overdrives=grid)
        note(f"    {corner.name}: Gm2 {result.gm2[0] * 1e6:.2f} to {result.gm2[-1] * 1e6:.2f} uS over "
             f"{grid[0]:g} to {grid[-1]:g} V")
        return result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, corners.read()))
    return grid, {result.corner: result for result in results}
