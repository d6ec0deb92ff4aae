import pytest
import sympy as sp
from lcapy import Circuit
from lcapy import s as laplace_s

from vantage_notch import biquad

# lcapy's G pushes gm*(V(Ncp) - V(Ncm)) into its first node, which is the
# reverse of the SPICE G in netlist.py. The single-element test below pins this.
HALF_CIRCUIT = """
Vin in 0 s v_in
G0 out 0 in 0 G_m0
RP out 0 R_P
CF out x C_F
G1 x 0 0 out G_m1
G2 y 0 x 0 G_m2
G3 x 0 0 y G_m3
CL y 0 C_L
"""

BIQUAD_SYMBOLS = {str(symbol): symbol for symbol in (biquad.s,) + biquad.ELEMENTS}


def gain(netlist):
    """V(out)/V(in) in the s-domain, in biquad's own symbols."""
    circuit = Circuit(netlist)
    ratio = (circuit["out"].V(laplace_s) / circuit["in"].V(laplace_s)).sympy
    return ratio.subs({symbol: BIQUAD_SYMBOLS[symbol.name] for symbol in ratio.free_symbols})


def flipped(line, wrong):
    assert line in HALF_CIRCUIT
    return HALF_CIRCUIT.replace(line, wrong)


# SIGN CONVENTION

def test_vccs_pushes_into_first_node():
    into_load = gain("Vin in 0 s v_in\nG0 out 0 in 0 G_m0\nRP out 0 R_P\n")
    out_of_load = gain("Vin in 0 s v_in\nG0 0 out in 0 G_m0\nRP out 0 R_P\n")
    assert sp.cancel(into_load - biquad.Gm0 * biquad.RP) == 0
    assert sp.cancel(out_of_load + biquad.Gm0 * biquad.RP) == 0


# EQUATION 1

def test_netlist_matches_nodal_transfer():
    derived = gain(HALF_CIRCUIT)
    assert derived.free_symbols <= set(BIQUAD_SYMBOLS.values())
    assert sp.cancel(derived - biquad.transfer()) == 0


@pytest.mark.parametrize("line, wrong", [
    ("G0 out 0 in 0", "G0 out 0 0 in"),
    ("G1 x 0 0 out", "G1 x 0 out 0"),
    ("G2 y 0 x 0", "G2 y 0 0 x"),
    ("G3 x 0 0 y", "G3 x 0 y 0"),
])
def test_flipped_sense_is_caught(line, wrong):
    derived = gain(flipped(line, wrong))
    assert sp.cancel(derived - biquad.transfer()) != 0
