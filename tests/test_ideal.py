import tomllib
from pathlib import Path

import numpy as np
import pytest
import sympy as sp

from vantage_notch import biquad, design, ideal
from vantage_notch.compare import CompareError, density_within, response_within
from vantage_notch.netlist import ideal_section

ROOT = Path(__file__).resolve().parents[1]
PRINTED = tomllib.loads((Path(__file__).parent / "cases" / "printed_equations.toml").read_text())
GAMMA = 1.0
TEMPERATURE = 300.15   # ngspice's default of 27 C


def printed(name, section, variable):
    names = {str(x): x for x in biquad.ELEMENTS + (biquad.s, biquad.w)}
    names.update({n: sp.Symbol(n, positive=True) for n in ("k", "T", "Gamma")})
    expression = sp.sympify(PRINTED[name]["expression"], locals=names).subs(section.symbols())
    expression = expression.subs({names["k"]: biquad.BOLTZMANN, names["T"]: TEMPERATURE,
                                  names["Gamma"]: GAMMA})
    return sp.lambdify(variable, expression, "numpy")


@pytest.fixture(scope="module")
def section():
    return biquad.solve(design.read(ROOT / "specs" / "notch1m.toml").targets)


@pytest.fixture(scope="module")
def netlist(section):
    return ideal_section(section, gamma=GAMMA, noisy=("gm1", "gm2", "gm3"))


def compare(section, text, folder):
    chosen = design.read(ROOT / "specs" / "notch1m.toml")
    f, h, fn, density = ideal.simulate(text, folder, chosen.supply, chosen.operating.output_cm)
    expected_h = printed("equation_1", section, biquad.s)(2j * np.pi * f)
    # (2) is the half circuit's v_out; the differential output is twice the voltage
    expected_noise = 4 * printed("equation_2", section, biquad.w)(2 * np.pi * fn)
    return response_within(h, expected_h, 0.01, 1e-6), density_within(density, expected_noise, 0.1)


def test_ideal_netlist_follows_equations_1_and_2(section, netlist, tmp_path):
    (ok_h, share, worst), (ok_n, error_db, _) = compare(section, netlist, tmp_path)
    assert ok_h, f"AC error is {share:.3g} of 0.01 dB at point {worst}"
    assert ok_n, f"noise differs from (2) by {error_db:.3g} dB"


def test_grounded_cl_fails_the_comparison(section, netlist, tmp_path):
    cl = f"{section.c_l / 2:.12g}"
    wrong = netlist.replace(f"CL yp yn {cl}", f"CLp yp 0 {cl}\nCLn yn 0 {cl}")
    assert wrong != netlist
    (ok_h, _, _), (ok_n, _, _) = compare(section, wrong, tmp_path)
    assert not ok_h
    assert not ok_n


def test_noise_of_rp_and_gm0_can_be_left_out(section):
    quiet = ideal_section(section, noisy=())
    assert "noisy=0" in quiet and "Rnoise" not in quiet
    loud = ideal_section(section)
    assert "noisy=0" not in loud and loud.count("Rnoise") == 4
    with pytest.raises(ValueError, match="unknown noise source"):
        ideal_section(section, noisy=("gm4",))


def test_response_comparison_limits():
    expected = np.array([1.0, 0.5j, 1e-9])
    allowed = 10 ** (0.01 / 20) - 1
    just_inside = expected * (1 + 0.99 * allowed)
    just_outside = expected.copy()
    just_outside[1] *= 1 + 1.01 * allowed
    assert response_within(just_inside, expected, 0.01, 0.0)[0]
    ok, share, worst = response_within(just_outside, expected, 0.01, 0.0)
    assert not ok and worst == 1 and share == pytest.approx(1.01)
    # a notch counts as exact below the floor, in either order of the two values
    assert response_within(np.array([1e-7]), np.array([0.0]), 0.01, 1e-6)[0]
    assert response_within(np.array([0.0]), np.array([1e-7]), 0.01, 1e-6)[0]
    assert not response_within(np.array([2e-6]), np.array([0.0]), 0.01, 1e-6)[0]
    # the worst point is picked whichever comes first
    ok, _, worst = response_within(np.array([1.0, 1.1]), np.array([1.0, 1.0]), 0.01, 0.0)
    assert worst == 1
    ok, _, worst = response_within(np.array([1.1, 1.0]), np.array([1.0, 1.0]), 0.01, 0.0)
    assert worst == 0


def test_density_comparison_limits():
    expected = np.array([1e-16, 4e-16])
    ok, error, worst = density_within(expected * 10 ** (0.099 / 10), expected, 0.1)
    assert ok
    ok, error, worst = density_within(expected * np.array([1.0, 10 ** (0.101 / 10)]), expected, 0.1)
    assert not ok and worst == 1
    ok, error, worst = density_within(expected * np.array([10 ** (-0.2 / 10), 1.0]), expected, 0.1)
    assert not ok and worst == 0 and error == pytest.approx(0.2)


@pytest.mark.parametrize("measured, expected", [
    (np.array([1.0, np.nan]), np.array([1.0, 1.0])),
    (np.array([1.0]), np.array([1.0, 1.0])),
    (np.array([]), np.array([])),
    (np.array([1.0, 0.0]), np.array([1.0, 1.0])),
])
def test_garbled_values_fail(measured, expected):
    with pytest.raises(CompareError):
        density_within(measured, expected, 0.1)
    if measured.size and np.all(np.isfinite(measured)) and measured.shape == expected.shape:
        return
    with pytest.raises(CompareError):
        response_within(measured, expected, 0.01, 0.0)
