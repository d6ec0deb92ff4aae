import math
from dataclasses import dataclass, fields

from .bias import segments, stack
from .netlist import Device, subckt
from .transconductor import NFET, PFET

CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
CMFB_PORTS = ("inp", "inn", "vcm", "vbp", "vbn", "vdd", "vss")
PROBE_PORTS = ("vba", "cm", "cmg")     # amplifier output, sensed midpoint and the gate it drives
NODES = ("x", "y")
MIM_AREA = 2.0e-15         # F/um2 of cap_mim_m3_1 at the nominal corner
MIM_GROWTH = 0.15          # um added to each drawn side at the nominal corner
MIM_LEAST = 2.0            # um, the smallest side drawn


@dataclass(frozen=True)
class CmfbSize:
    """Devices of one common-mode loop, W and L in um, capacitances in F."""
    resistor_w: float
    sense_l: float             # from each input to the sensed midpoint
    pair_w: float              # one finger of gm_unit's pair
    pair_l: float
    tail_w: float              # gm_unit's tail device
    tail_l: float
    tail_stack: int            # tail devices in series under each source
    pmirror_w: float           # PMOS mirrors that fold both drains of the pair
    pmirror_l: float
    nmirror_w: float           # NMOS mirror that turns the vcm side round to the output
    nmirror_l: float
    nmirror_stack: int
    degeneration_l: float      # between the two sources, 0 to join them
    sense_c: float             # across each sensing resistor, 0 for none
    miller_c: float            # from vbp to each input, 0 for none
    hold_c: float              # from vbp to vdd, 0 for none
    hold_l: float              # in series with the hold capacitor, 0 for none

    def check(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name.endswith("_stack"):
                if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                    raise ValueError(f"{item.name} must be a whole number of at least 1, got {value!r}")
            elif item.name.endswith("_c") or item.name in ("degeneration_l", "hold_l"):
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
                    raise ValueError(f"{item.name} must be zero or positive, got {value!r}")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise ValueError(f"{item.name} must be positive, got {value!r}")
        if min(self.pair_w, self.tail_w, self.pmirror_w, self.nmirror_w) < 0.42:
            raise ValueError("every MOS width must be at least 0.42 um")
        if self.hold_l and not self.hold_c:
            raise ValueError("hold_l needs a hold capacitor in series")


def cmfb_name(node):
    if node not in NODES:
        raise ValueError(f"no common-mode loop for node {node!r}; known: {', '.join(NODES)}")
    return f"cmfb_{node}"


def cmfb_size(choices, gm_size, bias_size, node):
    """The loop of node x or y from the [cmfb] choices, gm_unit's devices and the bias cell's follower.

    The pair is one finger of gm_unit's pair on as many tail devices in
    series as the pair has fingers, so it runs at the pair's density.
    """
    cmfb_name(node)
    return CmfbSize(choices.resistor_w, choices.sense_l, bias_size.follower_w, bias_size.follower_l,
                    gm_size.tail_w, gm_size.tail_l, bias_size.follower_stack, choices.pmirror_w, choices.pmirror_l,
                    choices.nmirror_w, choices.nmirror_l, choices.nmirror_stack, **choices.node(node))


def added_c(choices, node):
    """Capacitance that the loop of a node adds from each side of it to differential ground, F.

    The sensed midpoint and vbp carry no differential signal, so a sensing
    or Miller capacitor counts whole on its side.
    """
    compensation = choices.node(cmfb_name(node)[-1])
    return compensation["sense_c"] + compensation["miller_c"]


def floating_cl(section, choices):
    """The floating C_L array across Y, F: half of C_L less what cmfb_y adds to each side of Y."""
    value = (section.c_l - added_c(choices, "y")) / 2
    if not value > 0:
        raise ValueError(f"cmfb_y adds {added_c(choices, 'y') * 1e15:.0f} fF to each side of Y, "
                         f"more than C_L of {section.c_l * 1e12:.4g} pF")
    return value


def mim_side(capacitance):
    """Side of a square cap_mim_m3_1 that holds a capacitance at the nominal corner, in um."""
    side = math.sqrt(capacitance / MIM_AREA) - MIM_GROWTH
    if side < MIM_LEAST:
        raise ValueError(f"{capacitance * 1e15:.3g} fF needs a MiM side of {side:.2f} um, "
                         f"below the {MIM_LEAST:g} um drawn at least")
    return round(side, 2)


def mim(name, top, bottom, capacitance):
    side = mim_side(capacitance)
    return Device(name, CAPACITOR, (top, bottom), {"w": side, "l": side})


def cmfb_devices(size, output="vbp", gate="cm"):
    size.check()
    devices = []

    # SENSING
    devices += segments("RP", "inp", "cm", size.resistor_w, size.sense_l)
    devices += segments("RN", "inn", "cm", size.resistor_w, size.sense_l)
    if size.sense_c:
        devices += [mim("CSP", "inp", "cm", size.sense_c), mim("CSN", "inn", "cm", size.sense_c)]

    # ERROR AMPLIFIER
    sources = ("sa", "sb") if size.degeneration_l else ("cs", "cs")
    devices += [
        Device("MA", NFET, ("da", gate, sources[0], "vss"), {"w": size.pair_w, "l": size.pair_l}),
        Device("MB", NFET, ("db", "vcm", sources[1], "vss"), {"w": size.pair_w, "l": size.pair_l}),
    ]
    tail = (size.tail_w, size.tail_l, size.tail_stack)
    devices += stack("MTA", NFET, sources[0], "vbn", "vss", "vss", *tail)
    devices += stack("MTB", NFET, sources[1], "vbn", "vss", "vss", *tail)
    if size.degeneration_l:
        devices += segments("RD", "sa", "sb", size.resistor_w, size.degeneration_l)

    # FOLDED OUTPUT
    pmirror = {"w": size.pmirror_w, "l": size.pmirror_l}
    devices += [
        Device("MPA", PFET, ("da", "da", "vdd", "vdd"), pmirror),
        Device("MPB", PFET, (output, "da", "vdd", "vdd"), pmirror),
        Device("MPC", PFET, ("db", "db", "vdd", "vdd"), pmirror),
        Device("MPD", PFET, ("dn", "db", "vdd", "vdd"), pmirror),
    ]
    nmirror = (size.nmirror_w, size.nmirror_l, size.nmirror_stack)
    devices += stack("MNA", NFET, "dn", "dn", "vss", "vss", *nmirror)
    devices += stack("MNB", NFET, output, "dn", "vss", "vss", *nmirror)

    # COMPENSATION
    if size.miller_c:
        devices += [mim("CMP", "inp", "vbp", size.miller_c), mim("CMN", "inn", "vbp", size.miller_c)]
    if size.hold_c and size.hold_l:
        devices += segments("RH", "vbp", "hold", size.resistor_w, size.hold_l)
        devices.append(mim("CH", "hold", "vdd", size.hold_c))
    elif size.hold_c:
        devices.append(mim("CH", "vbp", "vdd", size.hold_c))
    return devices


def saturated(size):
    """The devices of a loop that must stay saturated, with their models.

    These are the pair, the drain end of each stack and the four PMOS
    mirrors.
    """
    models = {device.name: device.model for device in cmfb_devices(size)}
    tail = "1" if size.tail_stack > 1 else ""
    mirror = "1" if size.nmirror_stack > 1 else ""
    names = ("MA", "MB", f"MTA{tail}", f"MTB{tail}", "MPA", "MPB", "MPC", "MPD", f"MNA{mirror}", f"MNB{mirror}")
    return {name: models[name] for name in names}


def cmfb_spice(size, generator, node, probe=False):
    """Schematic of the loop of one node.

    With probe, the amplifier's output (vba) and the gate of the sensing
    side of the pair (cmg) leave the cell apart from vbp and the sensed
    midpoint (cm), so that a bench can break the loop at either place.
    The cell is otherwise the same.
    """
    name = cmfb_name(node)
    if probe:
        return subckt(f"{name}_probe", CMFB_PORTS + PROBE_PORTS, cmfb_devices(size, "vba", "cmg"), generator)
    return subckt(name, CMFB_PORTS, cmfb_devices(size), generator)
