from dataclasses import dataclass, field
from pathlib import Path

from . import corners, ngspice
from .benchdeck import (BENCHES, CM_PASSES, CM_TOLERANCE, NOISE_PREFIX, RESTORE_PREFIX, THD_AMPLITUDE,
                        THD_FREQUENCY, THD_PERIODS, THD_STEPS, BenchError, Verdict, bias_placement, fill, noise_parts,
                        number, split_noise, thd_of)
from .gm_in import GM_IN_PORTS, gm_in_devices, tail_drain_ends
from .restore import restore

QUANTITIES = ("id", "gm", "gmbs", "gds", "vgs", "vds", "vdsat", "vth")
GROUPS = ("load", "pair", "degeneration", "tail", "bias")
GM0_GROUPS = ("pair", "degeneration", "tail", "bias")    # what reaches the output through Gm0 and its tail
CLOSED = 1e-3              # Ohm, switch to the 1 F capacitor that grounds an output at AC
OPEN = 1e15
DC_FREQUENCY = 10.0        # Hz, where the DC gain is read


@dataclass
class GmInResult:
    corner: str
    gm0: float                 # S, (i_outp - i_outn) / v_id into grounded outputs
    supply: float              # A, gm_in alone
    nodes: dict                # node -> V
    devices: dict              # device -> quantity -> value
    tail_devices: tuple        # drain end of each tail branch
    replica: float             # V, the bias cell's replica of the output common mode
    gain: float = None         # v_od / v_id with the outputs open
    noise: dict = field(default_factory=dict)     # group -> differential output noise, V^2/Hz
    noise_total: float = None
    thd_dbc: float = None
    harmonics: dict = field(default_factory=dict)

    def margins(self):
        """V_DS - V_DSAT of every saturated device: the pair and the drain end of each tail branch."""
        return {name: abs(self.devices[name]["vds"]) - abs(self.devices[name]["vdsat"])
                for name in ("M1", "M2", *self.tail_devices)}

    def tail_margins(self):
        found = self.margins()
        return {name: found[name] for name in self.tail_devices}

    @property
    def output_cm(self):
        return (self.nodes["outp"] + self.nodes["outn"]) / 2

    @property
    def tail_current(self):
        return sum(self.devices[name]["id"] for name in self.tail_devices)

    @property
    def gm0_noise(self):
        return sum(self.noise[group] for group in GM0_GROUPS)

    @property
    def tail_noise(self):
        return self.noise["tail"] + self.noise["bias"]


def saves(size):
    names = ["M1", "M2", *tail_drain_ends(size)]
    return " ".join(device_vector(name, quantity) for name in names for quantity in QUANTITIES)


def device_vector(name, quantity):
    return f"@m.x1.x{name.lower()}.msky130_fd_pr__nfet_01v8[{quantity}]"


def cell_nodes(size):
    """Every node of gm_in, ports first, as the bench names them."""
    devices, _ = gm_in_devices(size)
    inner = []
    for device in devices:
        for node in device.nodes:
            if node not in GM_IN_PORTS and node not in inner:
                inner.append(node)
    ports = [port for port in GM_IN_PORTS if port != "vss"]
    return {node: f"v({node})" for node in ports} | {node: f"v(x1.{node})" for node in inner}


def deck(size, bias, corner, cells, design, header=None, seed=1, figures=True):
    period = 1 / THD_FREQUENCY
    nodes = cell_nodes(size)
    rest = fill((BENCHES / "gm_in_cell_figures.sp").read_text(), {
        "OPEN": f"{OPEN:g}",
        "FDC": f"{DC_FREQUENCY:g}",
        "FNOISE": f"{design.study.noise_frequency:g}",
        "TSTEP": f"{period / THD_STEPS:.6g}",
        "TSTOP": f"{THD_PERIODS[1] * period:.6g}",
    })
    return fill((BENCHES / "gm_in_cell.sp").read_text(), {
        "HEADER": (header or corners.header(corner, seed=seed)).rstrip(),
        "CELLS": str(Path(cells).resolve()),
        "VDD": f"{corner.vdd:g}",
        **bias_placement(design, bias),
        "ICM": f"{design.operating.output_cm:g}",
        "AMPLITUDE": f"{THD_AMPLITUDE / 2:g}",
        "FTHD": f"{THD_FREQUENCY:g}",
        "CLOSED": f"{CLOSED:g}",
        "CM_PASSES": str(CM_PASSES),
        "SAVES": saves(size),
        "NODES": "print " + " ".join(nodes.values()),
        "FGM": "100k",
        "FIGURES": rest if figures else "",
    })


def restored_cells(cells, folder):
    """gm_in and the bias cell with every res_xhigh_po restored, in a run folder of their own."""
    target = Path(folder) / "cells"
    target.mkdir(parents=True, exist_ok=True)
    for name in ("gm_in.spice", "bias.spice"):
        source = Path(cells) / name
        try:
            text = source.read_text()
        except OSError as error:
            raise BenchError(f"cannot read {source}: {error.strerror}") from None
        (target / name).write_text(restore(text))
    return target


def device_of(vector):
    """The gm_in device that a noise vector belongs to, 'bias' for the bias cell, None for the bench's own."""
    path = vector[len(NOISE_PREFIX):].lower().split(".")
    if len(path) < 2:
        return None
    if path[1] == "xbias":
        return "bias"
    if path[1] != "x1" or len(path) < 3:
        return None
    name = RESTORE_PREFIX.sub("", path[2])
    return name[1:] if name.startswith("x") else name


def noise_groups(contributions, total, groups):
    """Differential output noise of each group, V^2/Hz, from every device's part."""
    def group_of(name):
        device = device_of(name)
        return "bias" if device == "bias" else groups.get(device)

    return split_noise(contributions, total, group_of, GROUPS, "no device of gm_in or the bias cell")


def read_noise(path, groups):
    """Noise of each group and the total at the output, V^2/Hz."""
    contributions, total = noise_parts(path)
    return noise_groups(contributions, total, groups), total ** 2


def run(size, bias, corner, folder, cells, design, header=None, seed=1, figures=True):
    """One ngspice process at one corner: gm_in on the bias cell, every res_xhigh_po restored.

    cells holds gm_in.spice and bias.spice; both are restored into the
    run folder. The input common mode is set equal to the output's. Without
    figures, only the operating point and Gm0 are simulated.
    """
    folder = Path(folder)
    restored = restored_cells(cells, folder)
    done = ngspice.run(deck(size, bias, corner, restored, design, header, seed, figures), folder)
    error = done.values("cm_error")
    if not abs(error) <= CM_TOLERANCE:
        raise BenchError(f"{folder}: the input common mode is {error * 1e3:.2f} mV from the output's")
    devices = {name: {quantity: done.values(device_vector(name, quantity)) for quantity in QUANTITIES}
               for name in ("M1", "M2", *tail_drain_ends(size))}
    nodes = {node: done.values(vector) for node, vector in cell_nodes(size).items()}
    result = GmInResult(corner.name, done.values("gm0"), done.values("supply"), nodes, devices,
                        tuple(tail_drain_ends(size)), done.values("v(xbias.ocm)"))
    if not result.gm0 > 0:
        raise BenchError(f"{folder}: Gm0 is {result.gm0!r}, not positive")
    if not figures:
        return result
    _, groups = gm_in_devices(size)
    result.noise, result.noise_total = read_noise(folder / "noise.raw",
                                                  {name.lower(): group for name, group in groups.items()})
    result.gain = done.values("gain")
    if not result.gain > 0:
        raise BenchError(f"{folder}: the DC gain is {result.gain!r}, not positive")
    result.thd_dbc, result.harmonics = thd_of(folder / "thd.txt", THD_FREQUENCY, THD_PERIODS)
    return result


# TARGETS

def worst_tail_margin(results):
    """The least V_DS - V_DSAT over every tail branch and corner, and where it is."""
    if not results:
        raise BenchError("no corner to take the tail's margin from")
    found = []
    for corner, result in results.items():
        margins = result.tail_margins()
        if not margins:
            raise BenchError(f"{corner}: no tail device to check")
        found += [(number(f"{name} at {corner}", value), f"{name} at {corner}") for name, value in margins.items()]
    return min(found)


def worst_thd(results):
    """The highest THD over the corners, and the corner."""
    if not results:
        raise BenchError("no corner to take THD from")
    return max((number(f"THD at {corner}", result.thd_dbc), corner) for corner, result in results.items())


def verdicts(results, choices, gm0, typical="tt"):
    """Each design target of gm_in with its figure, limit and where it was found; a missing figure fails.

    gm0: Gm0 against its value at tt, in percent; noise: pair, degeneration and
    tail at the output at the noise corner, nV^2/Hz; tail_share: the tail's
    part of that, in percent; tail_margin: the least V_DS - V_DSAT of the tail,
    V; thd: the highest THD, dBc.
    """
    for corner in (typical, choices.noise_corner):
        if corner not in results:
            raise BenchError(f"no result at {corner}")
    measured = number(f"Gm0 at {typical}", results[typical].gm0)
    noisy = results[choices.noise_corner]
    noise = number(f"the noise at {noisy.corner}", noisy.gm0_noise)
    tail = number(f"the tail's noise at {noisy.corner}", noisy.tail_noise)
    if not noise > 0 or tail < 0:
        raise BenchError(f"the noise at {noisy.corner} is {noise!r} V^2/Hz with the tail's {tail!r}")
    margin, where = worst_tail_margin(results)
    thd, corner = worst_thd(results)
    return {
        "gm0": Verdict(abs(measured / gm0 - 1) * 100, choices.tune_tolerance * 100, typical),
        "noise": Verdict(noise * 1e18, choices.noise_limit, noisy.corner),
        "tail_share": Verdict(tail / noise * 100, choices.tail_share * 100, noisy.corner),
        "tail_margin": Verdict(margin, choices.min_margin, where, least=True),
        "thd": Verdict(thd, choices.thd_limit, corner),
    }
