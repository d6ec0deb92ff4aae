from .bias import CHAINS, code_port
from .cmfb import mim
from .netlist import Device, subckt
from .transconductor import NFET, PFET

BITS = 5                   # trim4 is the MSB
TAPS = 2 ** BITS


def trim_port(bit):
    return f"trim{bit}"


def complement(bit):
    return f"trim{bit}_b"


def vctrl(chain):
    return f"vctrl{chain}"


def dac5_ports():
    ports = [trim_port(bit) for bit in range(BITS)]
    for chain in CHAINS:
        ports += [code_port(chain, tap) for tap in range(TAPS)]
    return tuple(ports + [vctrl(chain) for chain in CHAINS] + ["vdd", "vss"])


def tree_node(chain, level, index):
    """The node that gates 2 index and 2 index + 1 of a level drive; the last level drives vctrl."""
    return vctrl(chain) if level == BITS - 1 else f"n{chain}_{level}_{index}"


def gate_name(chain, level, index):
    return f"M{chain}L{level}_{index}"


def transmission_gate(choices, chain, level, index):
    """Gate index of a level, which conducts when bit `level` of the code equals the index's lowest bit.

    Level 0 takes the taps, so trim0 picks between adjacent taps.
    """
    inner = code_port(chain, index) if level == 0 else tree_node(chain, level - 1, index)
    outer = tree_node(chain, level, index >> 1)
    high, low = (trim_port(level), complement(level)) if index & 1 else (complement(level), trim_port(level))
    name = gate_name(chain, level, index)
    return [
        Device(f"{name}N", NFET, (inner, high, outer, "vss"), {"w": choices.pass_n_w, "l": choices.pass_n_l}),
        Device(f"{name}P", PFET, (inner, low, outer, "vdd"), {"w": choices.pass_p_w, "l": choices.pass_p_l}),
    ]


def tree(choices, chain):
    return [device for level in range(BITS) for index in range(TAPS >> level)
            for device in transmission_gate(choices, chain, level, index)]


def decoder(choices):
    """An inverter per bit for the complement; the true level is the input itself."""
    devices = []
    for bit in range(BITS):
        devices += [
            Device(f"MD{bit}N", NFET, (complement(bit), trim_port(bit), "vss", "vss"),
                   {"w": choices.inverter_n_w, "l": choices.inverter_n_l}),
            Device(f"MD{bit}P", PFET, (complement(bit), trim_port(bit), "vdd", "vdd"),
                   {"w": choices.inverter_p_w, "l": choices.inverter_p_l}),
        ]
    return devices


def dac5_devices(choices):
    devices = []

    # TREES
    for chain in CHAINS:
        devices += tree(choices, chain)

    # DECODER
    devices += decoder(choices)

    # FILTERS
    devices += [mim(f"CF{chain}", vctrl(chain), "vss", choices.filter_c) for chain in CHAINS]
    return devices


def dac5_spice(choices, generator):
    """Schematic of dac5: a tree of transmission gates on each chain's string, one decoder, a filter on each vctrl."""
    return subckt("dac5", dac5_ports(), dac5_devices(choices), generator)
