from dataclasses import asdict, dataclass, fields

from .bias import segments, stack
from .netlist import Device, read_sized, subckt
from .transconductor import NFET

GM_IN_PORTS = ("inp", "inn", "outp", "outn", "vbn", "vdd", "vss")
WHOLE = ("tail_branches", "tail_stack")
WELLS = ("isolated", "substrate")


@dataclass(frozen=True)
class GmInSize:
    """Devices of Gm0, W and L in um."""
    pair_w: float              # M1, M2
    pair_l: float
    degeneration_l: float      # R_S of each side, its bodies together
    load_l: float              # R_P of each side, its bodies together
    resistor_w: float
    tail_w: float              # each device of the shared tail, as gm_unit's tails
    tail_l: float
    tail_branches: int
    tail_stack: int            # devices in series per branch
    pair_well: str             # "isolated": each pair device in a p-well tied to its source

    def check(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "pair_well":
                if value not in WELLS:
                    raise ValueError(f"pair_well must be one of {', '.join(WELLS)}, got {value!r}")
            elif item.name in WHOLE:
                if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                    raise ValueError(f"{item.name} must be a whole number of at least 1, got {value!r}")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise ValueError(f"{item.name} must be positive, got {value!r}")
        if min(self.pair_w, self.tail_w) < 0.42:
            raise ValueError("every MOS width must be at least 0.42 um")
        if self.tail_branches > 26:
            raise ValueError(f"tail_branches of {self.tail_branches} cannot be lettered A to Z")


def gm_in_devices(size):
    """Devices of gm_in and the group each belongs to: pair, degeneration, load or tail."""
    size.check()
    groups = {}

    def add(group, devices):
        for device in devices:
            groups[device.name] = group
        return devices

    # PAIR
    # M1, whose gate is inp, drives outn, so that outp takes +Gm0 v_id/2.
    # In an isolated p-well each device's body follows its source, so R_S is not multiplied by 1 + gmb/gm.
    isolated = size.pair_well == "isolated"
    found = add("pair", [
        Device("M1", NFET, ("outn", "inp", "sa", "sa" if isolated else "vss"), {"w": size.pair_w, "l": size.pair_l}),
        Device("M2", NFET, ("outp", "inn", "sb", "sb" if isolated else "vss"), {"w": size.pair_w, "l": size.pair_l}),
    ])

    # DEGENERATION
    # Each source reaches the shared tail through its own R_S, so the tail's noise is common mode.
    found += add("degeneration", segments("RSA", "sa", "tail", size.resistor_w, size.degeneration_l))
    found += add("degeneration", segments("RSB", "sb", "tail", size.resistor_w, size.degeneration_l))

    # LOADS
    found += add("load", segments("RPN", "vdd", "outn", size.resistor_w, size.load_l))
    found += add("load", segments("RPP", "vdd", "outp", size.resistor_w, size.load_l))

    # SHARED TAIL
    for branch in range(size.tail_branches):
        found += add("tail", stack(f"MT{branch_letter(branch)}", NFET, "tail", "vbn", "vss", "vss", size.tail_w,
                                   size.tail_l, size.tail_stack))
    return found, groups


def branch_letter(branch):
    return chr(ord("A") + branch)


def tail_drain_ends(size):
    """The device at the drain end of each tail branch, whose saturation the branch hangs on."""
    return [f"MT{branch_letter(branch)}" + ("1" if size.tail_stack > 1 else "")
            for branch in range(size.tail_branches)]


def gm_in_spice(size, generator):
    devices, _ = gm_in_devices(size)
    return subckt("gm_in", GM_IN_PORTS, devices, generator)


def gm_in_lines(size):
    return ["", "[gm_in]"] + [f"{key} = {value!r}" for key, value in asdict(size).items()]


def read_gm_in_size(path):
    """The gm_in size that `vantage-notch size` wrote into the sizes file."""
    return read_sized(path, "gm_in", GmInSize)
