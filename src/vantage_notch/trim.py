import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .benchdeck import BenchError, read_wrdata

CODES = 32
LAST = CODES - 1
COARSE = (40, 300e3, 3e6)      # points per decade, first and last frequency
COARSE_POINTS = 41
FINE_POINTS = 21
FINE_SPAN = 0.04               # either side of the window's centre
# The parabola takes the fine minimum and three points either side, not the whole window. Over +-4 % the
# cubic term of abs(H)^2 moves a fitted vertex by 0.1 % when the window is centred and by 0.27 % when it is
# 3.5 % off, which is enough to let a fresh run and a sweep pick different codes; over +-1.2 % it stays
# within 0.012 %.
FIT_POINTS = 7


class NoNotch(BenchError):
    pass


@dataclass(frozen=True)
class Notch:
    frequency: float           # Hz, the vertex of the fit
    depth: float               # abs(H) at the vertex


@dataclass(frozen=True)
class Trim:
    code: int
    notch: float               # Hz
    tried: tuple               # (code, notch) in the order measured
    out_of_range: str | None   # "below" code 0's notch, "above" code 31's, or None

    @property
    def in_range(self):
        return self.out_of_range is None


@dataclass(frozen=True)
class Steps:
    steps: tuple               # % of the lower notch, from each code to the next
    largest: float             # %, the step of greatest size
    largest_at: int            # the code the largest step starts from
    rising: bool


# NOTCH AT ONE CODE

def checked_response(frequency, magnitude, where, least=3):
    """Frequencies and abs(H) as arrays; too few points, NaN or frequencies that do not rise fail."""
    try:
        frequency = np.asarray(frequency, dtype=float)
        magnitude = np.asarray(magnitude, dtype=float)
    except (TypeError, ValueError):
        raise BenchError(f"{where}: the response is not numbers") from None
    if frequency.ndim != 1 or frequency.shape != magnitude.shape:
        raise BenchError(f"{where}: {frequency.shape} frequencies against {magnitude.shape} magnitudes")
    if len(frequency) < least:
        raise BenchError(f"{where}: {len(frequency)} points, at least {least} are needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise BenchError(f"{where}: a frequency or magnitude is not finite")
    if not (frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        raise BenchError(f"{where}: the frequencies do not rise from above 0 Hz")
    if np.any(magnitude < 0):
        raise BenchError(f"{where}: a magnitude is negative")
    return frequency, magnitude


def coarse_minimum(frequency, magnitude, where="the coarse sweep"):
    """The frequency of the least abs(H); at either end of the sweep there is no notch."""
    frequency, magnitude = checked_response(frequency, magnitude, where)
    index = int(np.argmin(magnitude))
    if index in (0, len(frequency) - 1):
        raise NoNotch(f"{where}: no notch between {frequency[0] / 1e3:g} and {frequency[-1] / 1e3:g} kHz, "
                      f"abs(H) is least at {frequency[index] / 1e3:g} kHz, an end of the sweep")
    return float(frequency[index])


def fitted_notch(frequency, magnitude, where="the fine sweep"):
    """The vertex of a least-squares parabola of abs(H)^2 against ln(f) around the least abs(H)."""
    frequency, magnitude = checked_response(frequency, magnitude, where, least=5)
    index = int(np.argmin(magnitude))
    if index in (0, len(frequency) - 1):
        raise BenchError(f"{where}: abs(H) is least at {frequency[index] / 1e3:.6g} kHz, an end of the window "
                         f"from {frequency[0] / 1e3:.6g} to {frequency[-1] / 1e3:.6g} kHz")
    half = FIT_POINTS // 2
    keep = slice(max(index - half, 0), index + half + 1)
    logs = np.log(frequency[keep])
    centre = logs.mean()
    a, b, c = np.polyfit(logs - centre, magnitude[keep] ** 2, 2)
    if not a > 0:
        raise BenchError(f"{where}: the parabola through abs(H)^2 around {frequency[index] / 1e3:.6g} kHz "
                         "opens downwards")
    vertex = centre - b / (2 * a)
    if not logs[0] <= vertex <= logs[-1]:
        raise BenchError(f"{where}: the parabola's vertex at {math.exp(vertex) / 1e3:.6g} kHz lies outside "
                         f"the points it was fitted to")
    return Notch(math.exp(vertex), math.sqrt(max(c - b * b / (4 * a), 0.0)))


# THE SEARCH

def notch_number(code, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
        raise BenchError(f"the notch at code {code} is {value!r}, not a frequency")
    return float(value)


def search(measure, target):
    """The code whose notch lies nearest the target, from measure(code), which returns a notch in Hz.

    The notch rises with code. Codes 0 and 31 are measured first, and a
    target beyond either returns that end code, out of range. Otherwise a
    binary search finds the largest code whose notch is at or below the
    target, and that code is compared with the next one. No code is
    measured twice.
    """
    target = notch_number("the target", target)
    found = {}

    def notch(code):
        if code not in found:
            found[code] = notch_number(code, measure(code))
        return found[code]

    def result(code, out_of_range=None):
        return Trim(code, found[code], tuple(found.items()), out_of_range)

    notch(0)
    notch(LAST)
    if target < found[0]:
        return result(0, "below")
    if target > found[LAST]:
        return result(LAST, "above")
    if found[LAST] <= target:
        return result(LAST)

    # BINARY SEARCH, holding notch(low) <= target < notch(high)
    low, high = 0, LAST
    while high - low > 1:
        middle = (low + high) // 2
        if notch(middle) <= target:
            low = middle
        else:
            high = middle
    closer = high if abs(found[high] - target) < abs(found[low] - target) else low
    return result(closer)


def search_sweep(notches, target):
    """The same search over the notches of a 32-code sweep."""
    notches = list(notches)
    if len(notches) != CODES:
        raise BenchError(f"the sweep holds {len(notches)} notches, not {CODES}")
    checked = [notch_number(code, value) for code, value in enumerate(notches)]
    return search(lambda code: checked[code], target)


def sweep_steps(notches):
    """Each step of a 32-code sweep in % of the lower notch, the largest, and whether the notches rise."""
    notches = list(notches)
    if len(notches) != CODES:
        raise BenchError(f"the sweep holds {len(notches)} notches, not {CODES}")
    checked = [notch_number(code, value) for code, value in enumerate(notches)]
    steps = tuple((upper - lower) / min(lower, upper) * 100 for lower, upper in zip(checked, checked[1:]))
    largest_at = max(range(len(steps)), key=lambda code: abs(steps[code]))
    return Steps(steps, abs(steps[largest_at]), largest_at, all(step > 0 for step in steps))


# SWEEP FILES

def coarse_file(folder, code):
    return Path(folder) / f"coarse{code}.txt"


def fine_file(folder, code):
    return Path(folder) / f"fine{code}.txt"


def read_response(path, points):
    """Frequency and abs(H) from a wrdata file with its header, of exactly the points given."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    data = read_wrdata(path, 2, "frequency and abs(H)")
    if len(data) != points:
        raise BenchError(f"{path} holds {len(data)} points, not {points}")
    return checked_response(data[:, 0], data[:, 1], str(path))


def read_code(folder, code, coarse=True):
    """The notch of one code from its fine file, and its coarse file when there must be one or there is one.

    A code of a sweep that started its window from the previous code's
    notch has no coarse file.
    """
    if coarse or coarse_file(folder, code).exists():
        coarse_minimum(*read_response(coarse_file(folder, code), COARSE_POINTS), str(coarse_file(folder, code)))
    return fitted_notch(*read_response(fine_file(folder, code), FINE_POINTS), str(fine_file(folder, code)))


def read_sweep(folder):
    """The notch of every code of a sweep folder; code 0 must hold a coarse sweep."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchError(f"no sweep folder {folder}")
    return [read_code(folder, code, coarse=code == 0) for code in range(CODES)]
