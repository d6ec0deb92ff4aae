import numpy as np


class CompareError(ValueError):
    pass


def _arrays(measured, expected):
    measured = np.asarray(measured)
    expected = np.asarray(expected)
    if measured.shape != expected.shape or measured.ndim != 1 or measured.size == 0:
        raise CompareError(f"cannot compare {measured.shape} values with {expected.shape}")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(expected))):
        raise CompareError("a value to compare is not finite")
    return measured, expected


def response_within(measured, expected, tolerance_db, floor):
    """Worst complex error of a response, as a share of what tolerance_db allows.

    At each point abs(measured - expected) may reach (10^(tol/20) - 1)
    times abs(expected), plus floor, which stands for the depth below which
    a notch counts as exact. Returns whether every point passes, the worst
    share (1 is the limit) and its index.
    """
    measured, expected = _arrays(measured, expected)
    if not tolerance_db > 0 or not floor >= 0:
        raise CompareError("tolerance must be positive and floor not negative")
    allowed = (10 ** (tolerance_db / 20) - 1) * np.abs(expected) + floor
    share = np.abs(measured - expected) / allowed
    worst = int(np.argmax(share))
    return float(share[worst]) <= 1.0, float(share[worst]), worst


def density_within(measured, expected, tolerance_db):
    """Whether two power densities agree within tolerance_db, the worst ratio in dB and its index."""
    measured, expected = _arrays(measured, expected)
    if np.any(measured <= 0) or np.any(expected <= 0):
        raise CompareError("a noise density to compare is zero or negative")
    error = np.abs(10 * np.log10(measured / expected))
    worst = int(np.argmax(error))
    return float(error[worst]) <= tolerance_db, float(error[worst]), worst
