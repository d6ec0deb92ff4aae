from dataclasses import asdict, dataclass, fields

from .netlist import Device, read_sized, subckt
from .output import generated

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

GM_UNIT_PORTS = ("inp", "inn", "outp", "outn", "vctrl", "vgate", "vbn", "vbp", "vmid", "vdd", "vss")


@dataclass
class GmUnitSize:
    """Devices of the unit transconductor of Fig. 14(a), W and L in um."""
    pair_w: float          # per device, over pair_fingers
    pair_l: float
    pair_fingers: int
    tail_w: float          # M3, M4 and the bench's mirror device
    tail_l: float
    load_w: float          # M5, M6
    load_l: float
    tune_w: float          # M9, M10 at vctrl, and the replica
    tune_l: float
    fixed_w: float         # M7, M8 at vgate
    fixed_l: float

    def check(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "pair_fingers":
                if not isinstance(value, int) or value < 4 or value % 4:
                    raise ValueError(f"pair_fingers must be a multiple of 4, got {value!r}")
            elif not isinstance(value, (int, float)) or not value > 0:
                raise ValueError(f"{item.name} must be positive, got {value!r}")


def gm_unit_name(isolated):
    return "gm_unit_iso" if isolated else "gm_unit"


def gm_unit_spice(size, generator, isolated=False):
    """Schematic of gm_unit. outp takes +Gm*v_id/2, so the pair's A device (gate inp) drives outn.

    With isolated, M7 to M10 sit in a p-well tied to the degeneration
    midpoint, which takes the body effect out of their threshold; this is
    the instance for Gm1, whose sources sit higher than those of Gm2 and Gm3.
    """
    size.check()
    body = "vmid" if isolated else "vss"
    devices = [
        Device("PAIR", "pair_cc", ("outn", "outp", "inp", "inn", "sa", "sb", "vss"), {}),
        Device("M3", NFET, ("sa", "vbn", "vss", "vss"), {"w": size.tail_w, "l": size.tail_l}),
        Device("M4", NFET, ("sb", "vbn", "vss", "vss"), {"w": size.tail_w, "l": size.tail_l}),
        Device("M5", PFET, ("outn", "vbp", "vdd", "vdd"), {"w": size.load_w, "l": size.load_l}),
        Device("M6", PFET, ("outp", "vbp", "vdd", "vdd"), {"w": size.load_w, "l": size.load_l}),
        Device("M7", NFET, ("sa", "vgate", "vmid", body), {"w": size.fixed_w, "l": size.fixed_l}),
        Device("M8", NFET, ("sb", "vgate", "vmid", body), {"w": size.fixed_w, "l": size.fixed_l}),
        Device("M9", NFET, ("sa", "vctrl", "vmid", body), {"w": size.tune_w, "l": size.tune_l}),
        Device("M10", NFET, ("sb", "vctrl", "vmid", body), {"w": size.tune_w, "l": size.tune_l}),
    ]
    return subckt(gm_unit_name(isolated), GM_UNIT_PORTS, devices, generator)


def read_size(path):
    """The gm_unit size that `vantage-notch size` wrote."""
    return read_sized(path, "gm_unit", GmUnitSize)


def size_text(size, generator):
    """The sizes file of a section, as `vantage-notch size` writes it."""
    size.check()
    lines = [generated(generator), "[gm_unit]"]
    lines += [f"{key} = {value!r}" for key, value in asdict(size).items()]
    return "\n".join(lines) + "\n"
