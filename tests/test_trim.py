import shutil
from pathlib import Path

import numpy as np
import pytest

from vantage_notch import trim
from vantage_notch.benchdeck import BenchError

CASES = Path(__file__).resolve().parent / "cases" / "trim"
NAN = float("nan")

# the 1 MHz section's pole against its notch, with a zero of finite Q
K, Q, ZERO_Q = 0.43256, 0.78428, 30.0
# notches that rise by 1.8 % a code from 850 kHz, so 1 MHz lies near code 9
FIRST, RATIO = 850e3, 1.018
NOTCHES = [FIRST * RATIO**code for code in range(trim.CODES)]


def biquad(frequency, notch):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    zero, pole = 2 * np.pi * notch, 2 * np.pi * notch * K
    return np.abs((s**2 + s * zero / ZERO_Q + zero**2) / (s**2 + s * pole / Q + pole**2))


def least_of(notch):
    """The frequency of the least abs(H) of the biquad, from a dense sweep."""
    dense = notch * np.exp(np.linspace(-0.05, 0.05, 200001))
    return dense[np.argmin(biquad(dense, notch))]


def coarse_grid():
    points, first, last = trim.COARSE
    return np.logspace(np.log10(first), np.log10(last), trim.COARSE_POINTS)


def window(centre):
    return np.linspace(centre * (1 - trim.FINE_SPAN), centre * (1 + trim.FINE_SPAN), trim.FINE_POINTS)


def recording(notches):
    """A measure function over given notches that records every code it is asked for."""
    calls = []

    def measure(code):
        calls.append(code)
        return notches[code]
    return measure, calls


# THE SEARCH

def test_a_target_below_code_0_returns_code_0_out_of_range():
    measure, calls = recording(NOTCHES)
    found = trim.search(measure, NOTCHES[0] * 0.99)
    assert (found.code, found.out_of_range, found.in_range) == (0, "below", False)
    assert found.notch == NOTCHES[0]
    assert found.tried == ((0, NOTCHES[0]), (31, NOTCHES[31]))
    assert calls == [0, 31]


def test_a_target_above_code_31_returns_code_31_out_of_range():
    measure, calls = recording(NOTCHES)
    found = trim.search(measure, NOTCHES[31] * 1.01)
    assert (found.code, found.out_of_range) == (31, "above")
    assert found.notch == NOTCHES[31]
    assert calls == [0, 31]


@pytest.mark.parametrize("code", [0, 1, 9, 15, 16, 30, 31])
def test_a_target_exactly_at_a_code_returns_that_code(code):
    found = trim.search(recording(NOTCHES)[0], NOTCHES[code])
    assert (found.code, found.out_of_range) == (code, None)
    assert found.notch == NOTCHES[code]


@pytest.mark.parametrize("lower", [0, 9, 15, 30])
@pytest.mark.parametrize("fraction, nearer", [(0.4, 0), (0.6, 1)])
def test_between_two_codes_the_nearer_is_kept(lower, fraction, nearer):
    target = NOTCHES[lower] + fraction * (NOTCHES[lower + 1] - NOTCHES[lower])
    found = trim.search(recording(NOTCHES)[0], target)
    assert found.code == lower + nearer
    assert found.in_range


def test_a_tie_keeps_the_lower_code():
    notches = [1e6 + 1e4 * code for code in range(trim.CODES)]
    assert trim.search(recording(notches)[0], 1e6 + 1e4 * 12.5).code == 12


def test_codes_0_and_31_come_first_and_no_code_is_measured_twice_or_outside():
    targets = [NOTCHES[0] * 0.9, NOTCHES[31] * 1.1] + NOTCHES
    targets += [(a + b) / 2 for a, b in zip(NOTCHES, NOTCHES[1:])]
    targets += [a * 1.001 for a in NOTCHES] + [a * 0.999 for a in NOTCHES]
    for target in targets:
        measure, calls = recording(NOTCHES)
        found = trim.search(measure, target)
        assert calls[:2] == [0, 31]
        assert len(calls) == len(set(calls)) <= 7
        assert all(0 <= code <= 31 for code in calls)
        assert [code for code, _ in found.tried] == calls


def test_uneven_notches_never_take_the_search_outside_the_codes():
    rng = np.random.default_rng(18)
    for _ in range(200):
        notches = list(rng.uniform(0.5e6, 1.5e6, trim.CODES))
        measure, calls = recording(notches)
        trim.search(measure, 1e6)
        assert len(calls) == len(set(calls))
        assert all(0 <= code <= 31 for code in calls)


def test_the_sweep_gives_the_fresh_result_and_tried_list():
    targets = [NOTCHES[0] * 0.9, NOTCHES[31] * 1.1, NOTCHES[0], NOTCHES[31]]
    targets += list(np.linspace(NOTCHES[0], NOTCHES[31], 301))
    for target in targets:
        assert trim.search_sweep(NOTCHES, target) == trim.search(recording(NOTCHES)[0], target)


@pytest.mark.parametrize("value", [NAN, 0.0, -1e6, float("inf"), None, True])
def test_a_garbled_notch_fails(value):
    notches = list(NOTCHES)
    notches[15] = value
    with pytest.raises(BenchError, match="code 15"):
        trim.search(recording(notches)[0], 1e6)


@pytest.mark.parametrize("target", [NAN, 0.0, -1e6, None])
def test_a_garbled_target_fails(target):
    with pytest.raises(BenchError, match="target"):
        trim.search(recording(NOTCHES)[0], target)


@pytest.mark.parametrize("count", [31, 33])
def test_a_sweep_of_another_length_fails(count):
    notches = [1e6 * 1.01**code for code in range(count)]
    with pytest.raises(BenchError, match=f"{count} notches"):
        trim.search_sweep(notches, 1e6)
    with pytest.raises(BenchError, match=f"{count} notches"):
        trim.sweep_steps(notches)


def test_no_notch_stops_the_search():
    def measure(code):
        trim.coarse_minimum(coarse_grid(), biquad(coarse_grid(), 5e6))
    with pytest.raises(trim.NoNotch, match="no notch between 300 and 3000 kHz"):
        trim.search(measure, 1e6)
    assert issubclass(trim.NoNotch, BenchError)


# NOTCH AT ONE CODE

@pytest.mark.parametrize("notch", np.linspace(0.9e6, 1.1e6, 41))
def test_coarse_then_fine_recovers_the_biquads_notch(notch):
    centre = trim.coarse_minimum(coarse_grid(), biquad(coarse_grid(), notch))
    found = trim.fitted_notch(window(centre), biquad(window(centre), notch))
    truth = least_of(notch)
    assert found.frequency == pytest.approx(truth, rel=1e-3)
    assert found.depth == pytest.approx(biquad([truth], notch)[0], rel=0.02)


@pytest.mark.parametrize("offset", [-0.035, -0.02, 0.0, 0.02, 0.035])
def test_the_fit_holds_in_a_window_off_its_centre(offset):
    notch = 1e6
    centre = least_of(notch) * (1 + offset)
    found = trim.fitted_notch(window(centre), biquad(window(centre), notch))
    assert found.frequency == pytest.approx(least_of(notch), rel=1e-3)


def test_the_depth_from_the_fit_is_never_negative():
    frequency = window(1e6)
    magnitude = np.abs(frequency / 1e6 - 1) * 10
    found = trim.fitted_notch(frequency, magnitude)
    assert found.frequency == pytest.approx(1e6, rel=1e-3)
    assert found.depth >= 0


@pytest.mark.parametrize("notch", [250e3, 5e6])
def test_a_coarse_minimum_at_an_end_is_no_notch(notch):
    with pytest.raises(trim.NoNotch, match="an end of the sweep"):
        trim.coarse_minimum(coarse_grid(), biquad(coarse_grid(), notch))


@pytest.mark.parametrize("notch", [0.955e6, 1.045e6])
def test_a_fine_minimum_at_an_end_fails(notch):
    with pytest.raises(BenchError, match="an end of the window"):
        trim.fitted_notch(window(1e6), biquad(window(1e6), notch))


def test_a_parabola_that_opens_downwards_fails():
    magnitude = np.ones(trim.FINE_POINTS)
    magnitude[7:14] = np.sqrt([1.0, 1.9, 2.0, 0.5, 2.0, 1.9, 1.0])
    with pytest.raises(BenchError, match="opens downwards"):
        trim.fitted_notch(window(1e6), magnitude)


def garbled(change):
    frequency, magnitude = window(1e6), biquad(window(1e6), 1e6)
    return change(frequency.copy(), magnitude.copy())


def with_nan(frequency, magnitude):
    magnitude[4] = NAN
    return frequency, magnitude


def with_nan_frequency(frequency, magnitude):
    frequency[4] = NAN
    return frequency, magnitude


def falling(frequency, magnitude):
    return frequency[::-1], magnitude


def repeated(frequency, magnitude):
    frequency[5] = frequency[4]
    return frequency, magnitude


def negative(frequency, magnitude):
    magnitude[2] = -0.1
    return frequency, magnitude


def unequal(frequency, magnitude):
    return frequency, magnitude[:-1]


@pytest.mark.parametrize("change, message", [
    (with_nan, "not finite"),
    (with_nan_frequency, "not finite"),
    (falling, "do not rise"),
    (repeated, "do not rise"),
    (negative, "negative"),
    (unequal, "frequencies against"),
])
def test_a_garbled_response_fails(change, message):
    with pytest.raises(BenchError, match=message):
        trim.fitted_notch(*garbled(change))
    with pytest.raises(BenchError, match=message):
        trim.coarse_minimum(*garbled(change))


def test_too_few_points_fail():
    frequency, magnitude = window(1e6), biquad(window(1e6), 1e6)
    with pytest.raises(BenchError, match="4 points, at least 5"):
        trim.fitted_notch(frequency[8:12], magnitude[8:12])
    with pytest.raises(BenchError, match="2 points, at least 3"):
        trim.coarse_minimum(frequency[9:11], magnitude[9:11])


# THE SWEEP'S FIGURES

def test_steps_of_a_rising_sweep():
    found = trim.sweep_steps(NOTCHES)
    assert len(found.steps) == 31
    assert found.steps[0] == pytest.approx(1.8)
    assert found.largest == pytest.approx(1.8)
    assert found.rising


@pytest.mark.parametrize("first, second", [(2.5, 2.2), (2.2, 2.5)])
def test_the_largest_step_in_both_orders(first, second):
    notches = [FIRST]
    for code in range(1, trim.CODES):
        step = {6: first, 20: second}.get(code, (RATIO - 1) * 100)
        notches.append(notches[-1] * (1 + step / 100))
    found = trim.sweep_steps(notches)
    assert found.largest == pytest.approx(max(first, second))
    assert found.largest_at == (5 if first > second else 19)


def test_a_notch_that_falls_is_a_step_in_percent_of_the_lower_and_not_rising():
    notches = list(NOTCHES)
    notches[10] = notches[9] / 1.03
    found = trim.sweep_steps(notches)
    assert not found.rising
    assert found.steps[9] == pytest.approx(-3.0)
    assert found.largest == pytest.approx(abs(notches[11] - notches[10]) / notches[10] * 100)


def test_an_equal_notch_is_not_rising():
    notches = list(NOTCHES)
    notches[4] = notches[3]
    assert not trim.sweep_steps(notches).rising


# SWEEP FILES

def write_response(path, frequency, magnitude):
    lines = [" frequency       h              "]
    lines += [f" {f:.8e}  {m:.8e} " for f, m in zip(frequency, magnitude)]
    path.write_text("\n".join(lines) + "\n")


def write_sweep(folder, notches, coarse_codes=(0,)):
    """A sweep folder as the bench writes it: a coarse sweep where named, each window on the last minimum."""
    folder.mkdir(parents=True, exist_ok=True)
    centre = None
    for code, notch in enumerate(notches):
        if code in coarse_codes or centre is None:
            grid = coarse_grid()
            write_response(trim.coarse_file(folder, code), grid, biquad(grid, notch))
            centre = grid[np.argmin(biquad(grid, notch))]
        fine = window(centre)
        write_response(trim.fine_file(folder, code), fine, biquad(fine, notch))
        centre = fine[np.argmin(biquad(fine, notch))]
    return folder


@pytest.fixture
def sweep(tmp_path):
    return write_sweep(tmp_path / "sweep", NOTCHES)


def test_a_sweep_folder_is_read(sweep):
    found = trim.read_sweep(sweep)
    assert len(found) == trim.CODES
    for notch, truth in zip(found, NOTCHES):
        assert notch.frequency == pytest.approx(least_of(truth), rel=1e-3)


def test_a_code_that_fell_back_to_a_coarse_sweep_is_read(tmp_path):
    folder = write_sweep(tmp_path / "sweep", NOTCHES, coarse_codes=(0, 17))
    assert trim.read_sweep(folder)[17].frequency == pytest.approx(least_of(NOTCHES[17]), rel=1e-3)


def test_a_fresh_code_needs_its_coarse_sweep(sweep):
    with pytest.raises(BenchError, match="coarse5.txt is missing"):
        trim.read_code(sweep, 5)
    assert trim.read_code(sweep, 0).frequency == pytest.approx(least_of(NOTCHES[0]), rel=1e-3)


@pytest.mark.parametrize("name", ["fine0.txt", "fine13.txt", "fine31.txt", "coarse0.txt"])
def test_a_missing_file_fails_with_its_name(sweep, name):
    (sweep / name).unlink()
    with pytest.raises(BenchError, match=f"{name} is missing"):
        trim.read_sweep(sweep)


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(BenchError, match="no sweep folder"):
        trim.read_sweep(tmp_path / "nothing")


@pytest.mark.parametrize("case, message", [
    ("garbled_line.txt", "cannot read"),
    ("three_columns.txt", "not frequency and abs"),
    ("short.txt", "12 points, not 21"),
    ("fine_edge.txt", "an end of the window"),
])
def test_a_garbled_fine_file_fails_with_its_name(sweep, case, message):
    shutil.copy(CASES / case, trim.fine_file(sweep, 13))
    with pytest.raises(BenchError, match=message) as failure:
        trim.read_sweep(sweep)
    assert "fine13.txt" in str(failure.value)


def test_a_coarse_file_without_a_notch_fails(sweep):
    shutil.copy(CASES / "no_notch_coarse.txt", trim.coarse_file(sweep, 0))
    with pytest.raises(trim.NoNotch, match="coarse0.txt: no notch"):
        trim.read_sweep(sweep)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_an_empty_file_fails(sweep):
    trim.fine_file(sweep, 7).write_text("")
    with pytest.raises(BenchError, match="fine7.txt"):
        trim.read_sweep(sweep)
