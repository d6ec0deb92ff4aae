import math
from dataclasses import dataclass

from .bias import bias_ports
from .biquad import solve
from .cmfb import MIM_AREA, floating_cl
from .dac5 import dac5_ports
from .netlist import Device, subckt
from .transconductor import gm_unit_name

PORTS = ("inp", "inn", "outp", "outn", "trim0", "trim1", "trim2", "trim3", "trim4", "vdd", "vss")
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
# The arrays share one square unit, chosen on a 0.05 um grid near the plan's 10 um unit (Budgets, area) so that
# whole numbers of units come nearest to C_F and to each half of C_L. The model adds sw_cap_mim_dw, 0.15 um at
# the nominal corner, to each side.
MIM_SIDES_UM = tuple(round(8.0 + 0.05 * step, 2) for step in range(81))     # 8 to 12 um
MIM_GROWTH_UM = 0.15


@dataclass(frozen=True)
class Array:
    """A MiM array as the schematic holds it: units of one side, in parallel."""
    units: int
    side: float                # um
    target: float              # F, the value the units stand for

    @property
    def capacitance(self):
        """F at the nominal corner."""
        return self.units * MIM_AREA * (self.side + MIM_GROWTH_UM) ** 2

    @property
    def error(self):
        return self.capacitance / self.target - 1


def array(capacitance, side):
    """The whole number of units nearest to a capacitance; fewer than one fails."""
    unit = MIM_AREA * (side + MIM_GROWTH_UM) ** 2
    units = round(capacitance / unit)
    if units < 1 or not math.isfinite(capacitance):
        raise ValueError(f"{capacitance!r} F is less than half a MiM unit of {side:g} um ({unit * 1e15:.0f} fF)")
    return Array(units, side, capacitance)


def arrays(design):
    """C_F per side, and each half of the floating C_L (two anti-parallel halves make the array), in the unit
    whose larger error is least."""
    section = solve(design.targets)
    targets = (section.c_f, floating_cl(section, design.cmfb) / 2)
    return min((tuple(array(target, side) for target in targets) for side in MIM_SIDES_UM),
               key=lambda pair: max(abs(found.error) for found in pair))


def capacitor(name, top, bottom, found):
    """One array: m counts the units, and mult gives the kit's mismatch term the array's whole area."""
    return Device(name, CAPACITOR, (top, bottom),
                  {"w": found.side, "l": found.side, "m": found.units, "mult": found.units})


def instance(name, cell, nodes):
    return Device(name, cell, tuple(nodes), {})


def biquad1m_devices(design, bias):
    """Every instance of the section, named as the plan's benches name them (X0 to X3, Xcx, Xcy)."""
    c_f, c_l = arrays(design)
    gm1 = gm_unit_name(bias.gm1_well == "isolated")
    bias_nodes = ["vdd" if port == "vdd" else "vss" if port == "vss" else port for port in bias_ports(bias)]
    return [
        instance("bias", "bias", bias_nodes),
        instance("dac", "dac5", dac5_ports()),
        instance("0", "gm_in", ("inp", "inn", "outp", "outn", "vbn", "vdd", "vss")),
        # C_F's bottom plate (the second terminal) on the output; C_L as two anti-parallel halves
        capacitor("CFp", "xp", "outp", c_f),
        capacitor("CFn", "xn", "outn", c_f),
        capacitor("CLa", "yp", "yn", c_l),
        capacitor("CLb", "yn", "yp", c_l),
        # Gm1 senses the output and Gm3 senses Y, both driving X with crossed outputs; Gm2 drives Y from X
        instance("1", gm1, ("outp", "outn", "xn", "xp", "vctrl1", "vgate1", "vbn", "vbpx", "vmid1", "vdd", "vss")),
        instance("3", "gm_unit", ("yp", "yn", "xn", "xp", "vctrl2", "vgate2", "vbn", "vbpx", "vmid3", "vdd", "vss")),
        instance("2", "gm_unit", ("xp", "xn", "yp", "yn", "vctrl2", "vgate2", "vbn", "vbpy", "vmid2", "vdd", "vss")),
        instance("cx", "cmfb_x", ("xp", "xn", "vcm", "vbpx", "vbn", "vdd", "vss")),
        instance("cy", "cmfb_y", ("yp", "yn", "vcm", "vbpy", "vbn", "vdd", "vss")),
    ]


def biquad1m_spice(design, bias, generator):
    c_f, c_l = arrays(design)
    comments = (f"C_F: {c_f.units} units of {c_f.side:g} um per side, {c_f.capacitance * 1e12:.4g} pF at tt for "
                f"{c_f.target * 1e12:.4g} pF ({c_f.error:+.2%})",
                f"C_L: two anti-parallel halves of {c_l.units} units each, {2 * c_l.capacitance * 1e12:.4g} pF "
                f"floating at tt for {2 * c_l.target * 1e12:.4g} pF ({c_l.error:+.2%})")
    return subckt("biquad1m", PORTS, biquad1m_devices(design, bias), generator, comments)
