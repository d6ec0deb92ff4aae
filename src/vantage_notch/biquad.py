import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
import sympy as sp
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23

s = sp.Symbol("s")
w = sp.Symbol("omega", positive=True)
Gm0, Gm1, Gm2, Gm3, RP, CF, CL = sp.symbols("G_m0 G_m1 G_m2 G_m3 R_P C_F C_L", positive=True)
ELEMENTS = (Gm0, Gm1, Gm2, Gm3, RP, CF, CL)

# half-circuit nodes and what drives them, as in the section's table of cells:
# Gm0 in -> out (+), Gm1 out -> X (-), Gm2 X -> Y (+), Gm3 Y -> X (-)
NODES = ("out", "x", "y")


@lru_cache(maxsize=None)
def nodal():
    """Admittance matrix of the half circuit, with the input's current vector.

    Row i holds the currents leaving node i; the transconductors appear as
    the currents they push into the nodes they drive, moved to the left.
    """
    vin = sp.Symbol("v_in")
    matrix = sp.Matrix([
        # out: R_P, C_F to X
        [1 / RP + s * CF, -s * CF, 0],
        # X: C_F to out, Gm1 pulls Gm1*v_out out of X, Gm3 pulls Gm3*v_y out of X
        [-s * CF + Gm1, s * CF, Gm3],
        # Y: C_L, Gm2 pushes Gm2*v_x into Y
        [0, -Gm2, s * CL],
    ])
    source = sp.Matrix([Gm0 * vin, 0, 0])
    return matrix, source, vin


@lru_cache(maxsize=None)
def transfer():
    """V_out/V_in of the half circuit, derived by nodal analysis."""
    matrix, source, vin = nodal()
    solution = matrix.LUsolve(source)
    return sp.simplify(solution[0] / vin)


@lru_cache(maxsize=None)
def transimpedance(node):
    """V_out over a unit current pushed into a node of the half circuit."""
    matrix, _, _ = nodal()
    injection = sp.Matrix([1 if name == node else 0 for name in NODES])
    return sp.simplify(matrix.LUsolve(injection)[0])


@lru_cache(maxsize=None)
def noise_gains():
    """abs(Z)^2 from each cell's noise current to the output, as functions of omega.

    Gm1 and Gm3 drive X, Gm2 drives Y; Gm0's own noise is left out, as in (2).
    """
    gains = {}
    for cell, node in (("gm1", "x"), ("gm2", "y"), ("gm3", "x")):
        z = transimpedance(node).subs(s, sp.I * w)
        gains[cell] = sp.simplify(sp.expand(z * sp.conjugate(z)))
    return gains


def noise_density():
    """Output noise density (V^2/Hz) of Gm1 to Gm3 with white currents 4kT*Gamma*Gm, symbolic."""
    k, T, G = sp.symbols("k T Gamma", positive=True)
    gains = noise_gains()
    total = sum(4 * k * T * G * gm * gains[cell]
                for cell, gm in (("gm1", Gm1), ("gm2", Gm2), ("gm3", Gm3)))
    return sp.simplify(total)


@dataclass
class Section:
    """Half-circuit values of one section; the differential netlist maps them."""
    f_z: float
    f_c: float
    k: float
    q: float
    r_p: float
    c_f: float
    c_l: float
    gm0: float
    gm1: float
    gm2: float
    gm3: float

    @property
    def f_p(self):
        return self.k * self.f_z

    def symbols(self):
        return {Gm0: self.gm0, Gm1: self.gm1, Gm2: self.gm2, Gm3: self.gm3,
                RP: self.r_p, CF: self.c_f, CL: self.c_l}

    def response(self, frequencies):
        """Complex V_out/V_in at the given frequencies (Hz)."""
        h = sp.lambdify(s, transfer().subs(self.symbols()), "numpy")
        return np.asarray(h(2j * np.pi * np.asarray(frequencies, dtype=float)), dtype=complex)

    def transimpedance_at(self, node, frequency):
        """Complex V_out over a unit current pushed into a node of the half circuit, at one frequency in Hz."""
        return complex(transimpedance(node).subs(self.symbols()).subs(s, 2j * math.pi * frequency))

    def output_noise(self, frequencies, currents):
        """Half-circuit output noise density (V^2/Hz) of Gm1 to Gm3.

        currents maps 'gm1', 'gm2', 'gm3' to the density (A^2/Hz) of each
        cell's noise current, a number or a function of frequency in Hz. The
        differential output v_outp - v_outn has four times this density.
        """
        f = np.asarray(frequencies, dtype=float)
        total = np.zeros_like(f)
        for cell, gain in noise_gains().items():
            if cell not in currents:
                raise KeyError(f"no noise current given for {cell}")
            density = currents[cell]
            density = density(f) if callable(density) else np.full_like(f, float(density))
            g = sp.lambdify(w, gain.subs(self.symbols()), "numpy")
            total += np.real(g(2 * np.pi * f)) * density
        return total

    def as_dict(self, rejection_hz):
        return {
            "f_z_hz": self.f_z,
            "f_c_hz": self.f_c,
            "k": self.k,
            "f_p_hz": self.f_p,
            "q": self.q,
            "rp_gm1": self.r_p * self.gm1,
            "r_p_ohm": self.r_p,
            "c_f_farad": self.c_f,
            "c_l_farad": self.c_l,
            "gm0_siemens": self.gm0,
            "gm_unit_siemens": self.gm1,
            "rejection_hz": rejection_hz,
            "rejection_db": float(20 * np.log10(abs(self.response([rejection_hz])[0]))),
        }


class TargetError(ValueError):
    pass


@lru_cache(maxsize=None)
def design_equations():
    """Element values in terms of the targets and k = f_p/f_z, solved from (1).

    With a = C_F C_L/(Gm2 Gm3) and b = a (R_P Gm1 + 1), the notch fixes
    a = 1/w_z^2, the poles b = 1/w_p^2, and maximal flatness makes the w^2
    terms of numerator and denominator of abs(H)^2 equal.
    """
    k, wz, gm = sp.symbols("k omega_z g_m", positive=True)
    h = transfer().subs({Gm1: gm, Gm2: gm, Gm3: gm})
    numerator, denominator = sp.fraction(sp.together(h / (Gm0 * RP)))
    numerator = sp.Poly(sp.expand(numerator), s)
    denominator = sp.Poly(sp.expand(denominator), s)
    # normalise so the constant terms are 1
    n0, d0 = numerator.coeff_monomial(1), denominator.coeff_monomial(1)
    a = sp.simplify(numerator.coeff_monomial(s**2) / n0)
    b = sp.simplify(denominator.coeff_monomial(s**2) / d0)
    c1 = sp.simplify(denominator.coeff_monomial(s) / d0)
    wp = k * wz
    unknowns = (RP, CF, CL)
    equations = [
        sp.Eq(a, 1 / wz**2),
        sp.Eq(b, 1 / wp**2),
        # abs(H)^2: numerator 1 - 2a w^2 + ..., denominator 1 + (c1^2 - 2b) w^2 + ...
        sp.Eq(-2 * a, c1**2 - 2 * b),
    ]
    solutions = sp.solve(equations, unknowns, dict=True)
    solutions = [sol for sol in solutions if all(sol[u].is_positive is not False for u in unknowns)]
    if len(solutions) != 1:
        raise RuntimeError(f"expected one positive solution of (1), found {len(solutions)}")
    return solutions[0], (k, wz, gm)


@lru_cache(maxsize=None)
def half_power_residual():
    """abs(H(j x w_z))^2 / abs(H(0))^2 - 1/2 as a function of k, x = f_c/f_z, w_z and g_m.

    The element values of design_equations() go into (1), so the notch and
    the flatness hold, and the cutoff is left as one equation in k.
    """
    solution, (k, wz, gm) = design_equations()
    x = sp.Symbol("x", positive=True)
    h = transfer().subs({Gm1: gm, Gm2: gm, Gm3: gm}).subs(solution)
    ratio = sp.lambdify((k, x, wz, gm), h.subs(s, sp.I * x * wz) / h.subs(s, 0), "numpy")

    def residual(k_value, x_value, wz_value, gm_value):
        return abs(complex(ratio(k_value, x_value, wz_value, gm_value))) ** 2 - 0.5
    return residual


def solve(targets):
    """Derive the half-circuit values of a section from its targets."""
    x = targets.cutoff_hz / targets.notch_hz
    residual = half_power_residual()
    low, high = 1e-6, 1.0 - 1e-12
    scale = (2 * math.pi * targets.notch_hz, targets.unit_gm_siemens)
    if not residual(low, x, *scale) < 0 < residual(high, x, *scale):
        raise TargetError(f"no maximally flat section has its half-power point at "
                          f"f_c/f_z = {x:.12g} with k below 1")
    k_value = brentq(residual, low, high, args=(x, *scale), xtol=1e-15, rtol=1e-14, maxiter=200)
    if not 1.0 - k_value**2 > 1e-9:
        raise TargetError(f"f_c/f_z = {x:.12g} needs k = {k_value:.15g}, too close to 1 "
                          "for a finite Q; no maximally flat solution")
    solution, (k, wz, gm) = design_equations()
    values = {k: k_value, wz: 2 * math.pi * targets.notch_hz, gm: targets.unit_gm_siemens}
    r_p = float(solution[RP].subs(values))
    c_f = float(solution[CF].subs(values))
    c_l = float(solution[CL].subs(values))
    gain = 10 ** (targets.dc_gain_db / 20)
    return Section(
        f_z=targets.notch_hz, f_c=targets.cutoff_hz, k=k_value,
        q=1 / math.sqrt(2 * (1 - k_value**2)),
        r_p=r_p, c_f=c_f, c_l=c_l, gm0=gain / r_p,
        gm1=targets.unit_gm_siemens, gm2=targets.unit_gm_siemens, gm3=targets.unit_gm_siemens,
    )
