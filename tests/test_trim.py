import os
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from conftest import refused
from vantage_notch import corners, design, ngspice, trim, trimbench
from vantage_notch.benchdeck import BenchError
from vantage_notch.bias import read_bias_size
from vantage_notch.biquad import solve
from vantage_notch.cmfb import floating_cl, mim_side

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"
SPEC = ROOT / "specs" / "notch1m.toml"
SIZES = ROOT / "cells" / "notch1m_sizes.toml"
DAC5 = ROOT / "cells" / "dac5.spice"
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


def test_a_fine_minimum_next_to_an_end_is_fitted():
    frequency = window(1e6)
    for index, fails in ((1, False), (0, True), (trim.FINE_POINTS - 2, False), (trim.FINE_POINTS - 1, True)):
        magnitude = np.abs(np.log(frequency / frequency[index])) + 0.01
        if fails:
            with pytest.raises(BenchError, match="an end of the window"):
                trim.fitted_notch(frequency, magnitude)
        else:
            assert trim.fitted_notch(frequency, magnitude).frequency == pytest.approx(frequency[index], rel=2e-3)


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


# THE BENCH

@pytest.mark.parametrize("code, bits", [(0, "00000"), (1, "00001"), (16, "10000"), (21, "10101"), (31, "11111")])
def test_trim4_is_the_msb(code, bits):
    found = trimbench.levels(code, 1.8)
    assert "".join("1" if level == 1.8 else "0" for level in reversed(found)) == bits


@pytest.mark.parametrize("code", [-1, 32])
def test_a_code_outside_the_range_is_refused(code):
    with pytest.raises(BenchError, match=f"code {code}"):
        trimbench.levels(code, 1.8)


def test_the_deck_fills_every_field(tmp_path):
    chosen = design.read(SPEC)
    bench = trimbench.Bench(chosen, tmp_path, read_bias_size(SIZES), SIZES)
    deck = bench.deck(corners.by_name("ss_cold"), 5, 5)
    assert "\nVtrim0 trim0 0 1.8\nVtrim1 trim1 0 0\nVtrim2 trim2 0 1.8\nVtrim3 trim3 0 0\nVtrim4 trim4 0 0\n" in deck
    dac = next(line.split() for line in deck.splitlines() if line.startswith("Xdac "))
    assert len(dac) == 1 + 5 + 2 * trim.CODES + 4 + 1 and dac[-3:] == ["vdd", "0", "dac5"]
    section = solve(chosen.targets)
    half = mim_side(floating_cl(section, chosen.cmfb) / 2)
    assert f"XCLa yp yn sky130_fd_pr__cap_mim_m3_1 w={half:g} l={half:g}" in deck
    assert f"XCLb yn yp sky130_fd_pr__cap_mim_m3_1 w={half:g} l={half:g}" in deck
    assert f"XCFp xp outp sky130_fd_pr__cap_mim_m3_1 w={mim_side(section.c_f):g}" in deck
    assert "let code = 5\nlet centre = 0\nlet seen_vbn = 0\nwhile code <= 5\n" in deck
    assert "if code_bias < " in deck and "option noopiter=0" in deck


def printed_run(tmp_path, supply=3.9e-6, xp=1.245, codes=(0, 1, 2), vbn=(0.8687, 0.8687, 0.8687),
                drawn=(3.9e-6, 3.9e-6, 3.9e-6)):
    lines = [f"supply = 2.5e-05", f"bias_supply = {supply:.6e}", f"v(xp) = {xp}", "v(xn) = 1.245", "v(yp) = 1.247",
             "v(yn) = 1.247", "v(vcm) = 1.25", "v(vbn) = 0.8687"]
    for code, value, bias in zip(codes, vbn, drawn):
        lines += [f"trim_code = {code:.8e}", f"sensed_vbn = {value:.8e}", f"code_bias = {bias:.8e}"]
    return ngspice.Run(tmp_path, "\n".join(lines) + "\n")


def test_a_run_at_its_operating_point_passes(tmp_path):
    trimbench.check_points(printed_run(tmp_path), range(3), 3.87e-6, tmp_path)


@pytest.mark.parametrize("change, message", [
    ({"supply": 1.9e-6}, "zero-current state"),
    ({"supply": 2e-12}, "zero-current state"),
    ({"xp": 1.45}, "loop is not holding"),
    ({"vbn": (0.8687, 0.8576, 0.8687)}, "at code 1 vbn sits at 0.8576"),
    ({"vbn": (0.8687, 0.8687, 0.0)}, "at code 2 vbn sits at 0.0000"),
    ({"codes": (0, 2, 1)}, "measured codes"),
    ({"codes": (0, 1), "vbn": (0.8687, 0.8687)}, "measured codes"),
    ({"drawn": (3.9e-6, -3.3e-5, 3.9e-6)}, "at code 1 the bias cell draws -33"),
    ({"drawn": (3.9e-6, 3.9e-6, 1.93e-6)}, "at code 2 the bias cell draws 1.93"),
])
def test_a_run_off_its_operating_point_fails(tmp_path, change, message):
    with pytest.raises(BenchError, match=message):
        trimbench.check_points(printed_run(tmp_path, **change), range(3), 3.87e-6, tmp_path)


def test_a_vbn_just_inside_its_tolerance_passes(tmp_path):
    trimbench.check_points(printed_run(tmp_path, vbn=(0.8687, 0.8588, 0.8786)), range(3), 3.87e-6, tmp_path)
    with pytest.raises(BenchError, match="at code 1 vbn"):
        trimbench.check_points(printed_run(tmp_path, vbn=(0.8687, 0.8586, 0.8687)), range(3), 3.87e-6, tmp_path)
    with pytest.raises(BenchError, match="at code 2 vbn"):
        trimbench.check_points(printed_run(tmp_path, vbn=(0.8687, 0.8687, 0.8788)), range(3), 3.87e-6, tmp_path)


def test_a_supply_just_inside_the_floor_passes(tmp_path):
    trimbench.check_points(printed_run(tmp_path, supply=3.87e-6 * 0.501), range(3), 3.87e-6, tmp_path)
    with pytest.raises(BenchError, match="zero-current state"):
        trimbench.check_points(printed_run(tmp_path, supply=3.87e-6 * 0.499), range(3), 3.87e-6, tmp_path)


def test_the_committed_supply_is_read(tmp_path):
    assert trimbench.committed_supply(SIZES, "ss_cold") > 0
    with pytest.raises(BenchError, match="no bias supply at corner nocorner"):
        trimbench.committed_supply(SIZES, "nocorner")
    garbled = tmp_path / "sizes.toml"
    garbled.write_text("[operating.tt]\nsupply_a = -1e-6\n")
    with pytest.raises(BenchError, match="no bias supply at corner tt"):
        trimbench.committed_supply(garbled, "tt")
    garbled.write_text("[operating.tt\n")
    with pytest.raises(BenchError, match="cannot read"):
        trimbench.committed_supply(garbled, "tt")
    with pytest.raises(BenchError, match="cannot read"):
        trimbench.committed_supply(tmp_path / "none.toml", "tt")


def test_a_missing_dac5_is_refused_before_ngspice(tmp_path, capsys):
    refused(["trim", "--corner", "tt", "--dac5", str(tmp_path / "dac5.spice"), "--work", str(tmp_path / "work")],
            capsys, tmp_path / "work", "no dac5 netlist")


def test_a_netlist_without_dac5_is_refused(tmp_path, capsys):
    other = tmp_path / "other.spice"
    other.write_text(".subckt dac4 a b\n.ends\n")
    refused(["trim", "--corner", "tt", "--dac5", str(other), "--work", str(tmp_path / "work")],
            capsys, tmp_path / "work", "holds no subcircuit dac5")


def test_a_bias_cell_without_32_taps_is_refused(tmp_path, capsys):
    dac5 = tmp_path / "dac5.spice"
    dac5.write_text(".subckt dac5 a b\n.ends dac5\n")
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES.read_text().replace("step_l = [", "step_l = [1.5, 2.5, "))
    taps = read_bias_size(sizes).codes
    refused(["trim", "--corner", "tt", "--dac5", str(dac5), "--sizes", str(sizes), "--work", str(tmp_path / "work")],
            capsys, tmp_path / "work", f"has {taps} code taps, the trim needs 32")


@pytest.mark.parametrize("argv, words", [
    (["--corner", "nowhere"], ("--corner", "nowhere")),
    (["--corner", "tt", "--seed", "0"], ("--seed", "1 or more")),
    (["--corner", "tt", "--seed", "many"], ("--seed", "many")),
    (["--corner", "tt", "--kit", "nokit"], ("nokit",)),
])
def test_bad_options_are_refused_in_one_line(tmp_path, capsys, argv, words):
    refused(["trim", *argv, "--work", str(tmp_path / "work")], capsys, tmp_path / "work", *words)


# THE SECTION CORE, FRESH RUNS AGAINST THE SWEEP

SIMULATED = ("tt", "ss_cold", "ff_hot")
PROCESSES = min(3, len(os.sched_getaffinity(0)))


def timed(job, *args):
    started = time.monotonic()
    return job(*args), time.monotonic() - started


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """The search on fresh runs and the sweep at each corner, the sweeps started first, with their times."""
    chosen = design.read(SPEC)
    work = tmp_path_factory.mktemp("trim")
    bench = trimbench.prepare(chosen, SIZES, DAC5, work / "cells")
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        sweeps = {name: pool.submit(timed, bench.sweep, corners.by_name(name), work / name / "sweep")
                  for name in SIMULATED}
        fresh = {name: pool.submit(timed, bench.fresh, corners.by_name(name), work / name / "fresh",
                                   chosen.targets.notch_hz)
                 for name in SIMULATED}
        return chosen.targets.notch_hz, {name: (fresh[name].result(), sweeps[name].result()) for name in SIMULATED}


@pytest.mark.simulation
@pytest.mark.parametrize("corner", SIMULATED)
def test_fresh_runs_and_the_sweep_choose_the_same_code(simulated, corner):
    target, runs = simulated
    ((found, notches), fresh_time), (sweep, sweep_time) = runs[corner]
    print(f"{corner}: fresh search {fresh_time:.0f} s over {len(found.tried)} codes, sweep {sweep_time:.0f} s")
    from_sweep = trim.search_sweep([notch.frequency for notch in sweep], target)
    assert (from_sweep.code, from_sweep.out_of_range) == (found.code, found.out_of_range)
    assert [code for code, _ in from_sweep.tried] == [code for code, _ in found.tried]
    for code, value in found.tried:
        assert value == pytest.approx(sweep[code].frequency, rel=1e-4)
