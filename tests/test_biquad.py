import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
import sympy as sp

from vantage_notch import biquad, design
from vantage_notch.biquad import CF, CL, Gm0, Gm1, Gm2, Gm3, RP, s, w

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
PRINTED = tomllib.loads((CASES / "printed_equations.toml").read_text())
SYMBOLS = {str(x): x for x in (s, w, Gm0, Gm1, Gm2, Gm3, RP, CF, CL)}
SYMBOLS.update({name: sp.Symbol(name, positive=True) for name in ("k", "T", "Gamma")})


def printed(name):
    return sp.sympify(PRINTED[name]["expression"], locals=SYMBOLS)


@pytest.fixture(scope="module")
def section():
    return biquad.solve(design.read(ROOT / "specs" / "notch1m.toml").targets)


def test_transfer_function_is_equation_1():
    assert sp.cancel(biquad.transfer() - printed("equation_1")) == 0


def test_noise_differs_from_equation_2_only_in_the_last_term():
    derived = biquad.noise_density()
    k, T, G = (SYMBOLS[n] for n in ("k", "T", "Gamma"))
    a = CF * CL / (Gm2 * Gm3)
    denominator = (1 - a * (RP * Gm1 + 1) * w**2) ** 2 + RP**2 * CF**2 * w**2
    # the derivation has Gm3^2 Gm2 / C_L^2 where the print has Gm3^2 Gm1 / C_L^2
    difference = 4 * k * T * G * RP**2 * a**2 * w**2 * Gm3**2 * (Gm2 - Gm1) / CL**2 / denominator
    assert sp.cancel(derived - printed("equation_2") - difference) == 0
    assert sp.cancel(difference) != 0
    assert sp.cancel((derived - printed("equation_2")).subs(Gm2, Gm1)) == 0


# the plan's table of derived values, per half circuit
PLAN = {
    "k": 0.43257,
    "f_p_hz": 432.56e3,
    "q": 0.7843,
    "rp_gm1": 4.3444,
    "r_p_ohm": 173.78e3,
    "c_f_farad": 2.6997e-12,
    "c_l_farad": 5.8642e-12,
    "gm0_siemens": 5.755e-6,
}


@pytest.mark.parametrize("key", sorted(PLAN))
def test_solver_reproduces_the_plan(section, key):
    assert section.as_dict(3e6)[key] == pytest.approx(PLAN[key], rel=1e-3)


def test_gain_at_3mhz(section):
    assert section.as_dict(3e6)["rejection_db"] == pytest.approx(-15.5, abs=0.05)


def test_hand_calculation(section):
    notch = math.sqrt(section.gm2 * section.gm3 / (section.c_f * section.c_l)) / (2 * math.pi)
    assert notch == pytest.approx(1e6, rel=1e-9)
    assert section.r_p == pytest.approx(((section.f_z / section.f_p) ** 2 - 1) / section.gm1, rel=1e-9)
    # maximal flatness and half power at x = f_c/f_z give k^4 = x^4 / (1 - 2x^2 + 2x^4)
    x = 0.4
    assert section.k == pytest.approx((x**4 / (1 - 2 * x**2 + 2 * x**4)) ** 0.25, rel=1e-9)
    assert section.q == pytest.approx(1 / math.sqrt(2 * (1 - section.k**2)), rel=1e-12)
    power = abs(section.response([400e3])[0]) ** 2
    assert power == pytest.approx(0.5, rel=1e-9)
    assert abs(section.response([0.0])[0]) == pytest.approx(1.0, rel=1e-12)


def test_flatness(section):
    # the w^2 terms of numerator and denominator of abs(H)^2 are equal
    a = 1 / (2 * math.pi * section.f_z) ** 2
    b = a * (section.r_p * section.gm1 + 1)
    c1 = section.r_p * section.c_f
    assert -2 * a == pytest.approx(c1**2 - 2 * b, rel=1e-9)


def test_output_noise_needs_every_current(section):
    with pytest.raises(KeyError, match="gm2"):
        section.output_noise([1e5], {"gm1": 1e-24, "gm3": 1e-24})


def test_output_noise_takes_a_function_of_frequency(section):
    white = section.output_noise([1e4, 1e5], {c: 1e-24 for c in ("gm1", "gm2", "gm3")})
    shaped = section.output_noise([1e4, 1e5], {c: (lambda f: 1e-24 * (1 + 1e5 / f))
                                               for c in ("gm1", "gm2", "gm3")})
    assert shaped == pytest.approx(white * np.array([11.0, 2.0]))
