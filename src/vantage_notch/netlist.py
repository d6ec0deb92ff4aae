import tomllib
from dataclasses import dataclass
from pathlib import Path

from .output import generated


def fmt(value):
    """A number as SPICE text, without trailing zeros."""
    return f"{value:.6g}"


@dataclass
class Schematic:
    """A cell that has a schematic and no layout yet."""
    name: str
    spice: str


@dataclass
class Device:
    name: str
    model: str
    nodes: tuple
    params: dict

    def line(self):
        params = " ".join(f"{key}={fmt(value)}" for key, value in self.params.items())
        return f"X{self.name} {' '.join(self.nodes)} {self.model} {params}".rstrip()


def subckt(name, ports, devices, generator, comments=()):
    """SPICE text of a subcircuit, whose first line says what generated it."""
    lines = [generated(generator, "*")]
    lines += [f"* {text}" for text in comments]
    lines.append(f".subckt {name} {' '.join(ports)}")
    lines += [device.line() for device in devices]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


IDEAL_PORTS = ("inp", "inn", "outp", "outn", "vdd")
NOISE_SOURCES = ("gm0", "gm1", "gm2", "gm3", "rp")


def ideal_section(section, name="notch1m_ideal", gamma=1.0, noisy=NOISE_SOURCES, generator=None):
    """The fully differential section from VCCS, R and C, mapped from half-circuit values.

    A transconductance Gm puts Gm*v_id/2 into each output terminal. R_P and
    C_F are drawn once per side and C_L as one floating C_L/2 from yp to yn.
    Each cell named in noisy carries a white current 4kT*Gamma*Gm between
    its two outputs: a resistor of 1/(Gamma*Gm) is shorted by a zero-volt
    source, and a current-controlled source copies its current into the
    nodes, so the noise is injected without loading them.
    """
    unknown = sorted(set(noisy) - set(NOISE_SOURCES))
    if unknown:
        raise ValueError(f"unknown noise source {', '.join(unknown)}")
    if not gamma > 0:
        raise ValueError(f"gamma must be positive, got {gamma}")
    v = {key: f"{value:.12g}" for key, value in (
        ("rp", section.r_p), ("cf", section.c_f), ("cl_half", section.c_l / 2),
        ("gm0", section.gm0 / 2), ("gm1", section.gm1 / 2), ("gm2", section.gm2 / 2),
        ("gm3", section.gm3 / 2))}
    rp_noise = "" if "rp" in noisy else " noisy=0"
    lines = [
        generated(generator or "vantage_notch.netlist.ideal_section", "*"),
        f"* f_z {section.f_z:.6g} Hz, f_p {section.f_p:.6g} Hz, Q {section.q:.5g}, gamma {gamma:g}",
        f".subckt {name} {' '.join(IDEAL_PORTS)}",
        "* R_P to vdd on each side",
        f"RPp outp vdd {v['rp']}{rp_noise}",
        f"RPn outn vdd {v['rp']}{rp_noise}",
        "* C_F per side, C_L/2 floating",
        f"CFp outp xp {v['cf']}",
        f"CFn outn xn {v['cf']}",
        f"CL yp yn {v['cl_half']}",
        "* Gm0: in to out, +",
        f"G0p 0 outp inp inn {v['gm0']}",
        f"G0n 0 outn inn inp {v['gm0']}",
        "* Gm1: out to X, -",
        f"G1p xp 0 outp outn {v['gm1']}",
        f"G1n xn 0 outn outp {v['gm1']}",
        "* Gm2: X to Y, +",
        f"G2p 0 yp xp xn {v['gm2']}",
        f"G2n 0 yn xn xp {v['gm2']}",
        "* Gm3: Y to X, -",
        f"G3p xp 0 yp yn {v['gm3']}",
        f"G3n xn 0 yn yp {v['gm3']}",
        "* common mode of X and Y held at 0 V; no current for a differential signal",
    ]
    for node in ("x", "y"):
        for side, other in (("p", "n"), ("n", "p")):
            lines.append(f"Gcm{node}{side}a {node}{side} 0 {node}{side} 0 0.5e-6")
            lines.append(f"Gcm{node}{side}b {node}{side} 0 {node}{other} 0 0.5e-6")
    drives = {"gm0": "out", "gm1": "x", "gm2": "y", "gm3": "x"}
    gms = {"gm0": section.gm0, "gm1": section.gm1, "gm2": section.gm2, "gm3": section.gm3}
    for cell in ("gm0", "gm1", "gm2", "gm3"):
        if cell not in noisy:
            continue
        node = drives[cell]
        lines += [
            f"* noise current of {cell.capitalize()}, 4kT*gamma*Gm from {node}n to {node}p",
            f"Rnoise_{cell} nz_{cell} 0 {1 / (gamma * gms[cell]):.12g}",
            f"Vnoise_{cell} nz_{cell} 0 0",
            f"Fnoise_{cell} {node}n {node}p Vnoise_{cell} 1",
        ]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def read_sized(path, table, kind, convert=None):
    """One cell's size from its table of the sizes file that `vantage-notch size` wrote, checked."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read {table} sizes from {path}: {error}") from None
    try:
        values = dict(data[table])
        size = kind(**(convert(values) if convert else values))
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: [{table}] is missing or has wrong keys ({error})") from None
    size.check()
    return size
