import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import corners, ngspice
from .benchdeck import (BENCHES, BenchError, Verdict, bias_placement, check_common_modes, core_nodeset, fill,
                        finished_run, output_cm_field, read_wrdata, write_cells)
from .bias import read_bias_size, segments
from .biquad import solve
from .cmfb import NODES, cmfb_size, cmfb_spice, floating_cl, saturated
from .restore import restore
from .transconductor import gm_unit_name, read_size

PROBES = ("out", "in")            # at the amplifier's output (vbp) and at its input (the sensing gate)
# The probe at the input checks the one at the output by a second break of the loop. Each probe costs
# an operating point per injection, so the check runs at this corner only.
CHECK_CORNER = "tt"
SWEEP = (20, 10.0, 1e9)           # points per decade, first and last frequency
STEP_AT = 2e-6                    # the X step; the Y step follows one window later
WINDOW = 10e-6
TIME_STEP = 50e-9          # 10 ns gave the same overshoot within 0.05 points
SETTLED_SHARE = 0.2               # the last fifth of a window must lie inside the settling band
SENSE_V = 0.1
QUANTITIES = ("id", "gm", "vds", "vdsat")


@dataclass
class Loop:
    """Figures of one loop gain: at the lowest frequency, and at the crossing of unity with the least margin."""
    dc_db: float
    crossover_hz: float
    margin_deg: float
    crossings: int


@dataclass
class Step:
    size_v: float
    overshoot_pct: float
    settle_s: float


@dataclass
class LoopsResult:
    corner: str
    loops: dict                   # (node, probe) -> Loop
    steps: dict                   # node -> Step
    supply: dict                  # node -> A
    sense_ohm: float
    nodes: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)     # (node, device) -> quantity -> value

    @property
    def current(self):
        return sum(self.supply.values())

    def device(self, node, name):
        if (node, name) not in self.devices:
            raise BenchError(f"{self.corner}: no operating point of {name} in the loop of {node}")
        return self.devices[(node, name)]

    def gm_id(self, node, name):
        point = self.device(node, name)
        return point["gm"] / abs(point["id"])

    def margin(self, node, name):
        """V_DS - V_DSAT, of either polarity."""
        point = self.device(node, name)
        return abs(point["vds"]) - abs(point["vdsat"])


# MEASUREMENTS

def tian(voltage_ratio, current_ratio):
    """Loop gain from the two injections of a probe.

    voltage_ratio is -v(driver side)/v(driven side) with the series source
    driven, current_ratio is i(series source)/(1 - i(series source)) with
    the current source driven; this is Middlebrook's combination.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape or tv.size == 0:
        raise BenchError(f"the two injections hold {tv.size} and {ti.size} points")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise BenchError("an injection holds a value that is not finite")
    return (tv * ti - 1) / (tv + ti + 2)


def loop_figures(frequency, gain):
    """DC gain and the least phase margin over every downward crossing of unity."""
    f = np.asarray(frequency, dtype=float)
    t = np.asarray(gain, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or f.size < 3:
        raise BenchError(f"a loop gain needs matching frequencies and values, got {f.size} and {t.size}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))) or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise BenchError("a loop gain holds frequencies that are not rising and positive, or values not finite")
    magnitude = np.abs(t)
    if not magnitude[0] > 1:
        raise BenchError(f"the loop gain is {magnitude[0]:.3g} at {f[0]:g} Hz, not above unity")
    if not t[0].real > 0:
        raise BenchError(f"the loop gain at {f[0]:g} Hz has phase {math.degrees(np.angle(t[0])):.0f} degrees; "
                         "the loop is not negative feedback")
    phase = np.degrees(np.unwrap(np.angle(t)))
    level = np.log(magnitude)
    worst = None
    crossings = 0
    for index in np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]:
        crossings += 1
        share = level[index] / (level[index] - level[index + 1])
        where = math.exp(math.log(f[index]) + share * math.log(f[index + 1] / f[index]))
        margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        if worst is None or margin < worst[1]:
            worst = (where, margin)
    if worst is None:
        raise BenchError(f"the loop gain stays above unity up to {f[-1]:g} Hz")
    return Loop(20 * math.log10(magnitude[0]), worst[0], worst[1], crossings)


def step_figures(time, value, start, stop, settle_pct):
    """Overshoot and settling time of a step applied at start, judged up to stop.

    The final value is the mean of the window's last fifth, which must
    itself lie inside the settling band.
    """
    t = np.asarray(time, dtype=float)
    v = np.asarray(value, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise BenchError("a step needs matching finite times and values")
    before = t < start
    inside = (t > start) & (t <= stop)
    if before.sum() < 2 or inside.sum() < 20:
        raise BenchError(f"the step has {before.sum()} points before {start:g} s and {inside.sum()} after")
    initial = v[before][-1]
    tt, vv = t[inside], v[inside]
    tail = tt >= stop - SETTLED_SHARE * (stop - start)
    final = vv[tail].mean()
    size = final - initial
    band = settle_pct / 100 * abs(size)
    if not abs(size) > 0 or np.ptp(vv[tail]) > band:
        raise BenchError(f"the step of {size * 1e3:.3g} mV has not settled to {settle_pct:g} % "
                         f"by {stop:g} s")
    outside = np.nonzero(np.abs(vv - final) > band)[0]
    settle = tt[outside[-1]] - start if outside.size else 0.0
    overshoot = max(0.0, (vv - final).max() / size if size > 0 else (final - vv).max() / -size) * 100
    return Step(size, overshoot, settle)


def second_order_overshoot(margin_deg):
    """Step overshoot in % of a loop of an integrator and one pole with this phase margin."""
    if not 0 < margin_deg < 90:
        return 0.0 if margin_deg >= 90 else 100.0
    low, high = 1e-6, 10.0
    for _ in range(200):
        zeta = (low + high) / 2
        margin = math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))
        low, high = (zeta, high) if margin < margin_deg else (low, zeta)
    if zeta >= 1:
        return 0.0
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


def worst(values, lowest=True):
    """The key with the least (or greatest) value, and that value."""
    if not values:
        raise BenchError("no values to compare")
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{key}: {value!r} is not a number")
    pick = min if lowest else max
    key = pick(sorted(values), key=lambda name: values[name])
    return key, values[key]


def verdicts(results, choices):
    """Each design target of the loops with its worst figure and the corner of it.

    The current is judged at tt only, and is left out when tt was not run.
    """
    found = {}
    for node in NODES:
        corner, margin = worst({name: r.loops[(node, "out")].margin_deg for name, r in results.items()})
        found[f"{node}_margin"] = Verdict(margin, choices.phase_margin_deg, corner, least=True)
        corner, overshoot = worst({name: r.steps[node].overshoot_pct for name, r in results.items()}, lowest=False)
        found[f"{node}_overshoot"] = Verdict(overshoot, choices.overshoot_pct, corner)
    corner, least = worst({name: r.sense_ohm for name, r in results.items()})
    found["sensing"] = Verdict(least, choices.sense_least_ohm, corner, least=True)
    if "tt" in results:
        _, current = worst({"tt": results["tt"].current})
        found["current"] = Verdict(current, choices.current_a, "tt")
    return found


MISSES = {
    "margin": "{node} phase margin {figure:.1f} degrees at {where}",
    "overshoot": "{node} overshoot {figure:.1f} % at {where}",
    "sensing": "sensing {megohm:.3f} MOhm per side at {where}",
    "current": "current {microamp:.3f} uA at {where}",
}


def misses(results, choices):
    """Every design target that the runs miss, as text."""
    found = []
    for name, verdict in verdicts(results, choices).items():
        if not verdict.met:
            node, _, kind = name.rpartition("_")
            found.append(MISSES[kind].format(node=node, figure=verdict.figure, where=verdict.where,
                                             megohm=verdict.figure / 1e6, microamp=verdict.figure * 1e6))
    if "tt" not in results:
        found.append("no run at tt for the current")
    return found


# THE BENCH

def device_vector(node, name, model, quantity):
    return f"@m.xc{node}.x{name.lower()}.m{model}[{quantity}]"


def saves(sizes):
    """Every quantity of every saturated device of both probed loops, as ngspice names it."""
    return " ".join(device_vector(node, name, model, quantity) for node in NODES
                    for name, model in saturated(sizes[node]).items() for quantity in QUANTITIES)


def read_devices(values, sizes):
    """Operating point of every saturated device of both loops from a reader of printed values.

    A device that ngspice did not print fails in the reader, and one that
    prints no current or no transconductance fails here.
    """
    found = {}
    for node in NODES:
        for name, model in saturated(sizes[node]).items():
            point = {quantity: values(device_vector(node, name, model, quantity)) for quantity in QUANTITIES}
            for quantity, value in point.items():
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise BenchError(f"{name} of the loop of {node}: {quantity} is {value!r}, not a number")
            if not abs(point["id"]) > 0 or not point["gm"] > 0:
                raise BenchError(f"{name} of the loop of {node} carries {point['id']!r} A at gm {point['gm']!r} S")
            found[(node, name)] = point
    return found


def probe_block(node, probe):
    """Both injections of one probe, each written to its own file."""
    source, current = {"out": (f"Vo{node}", f"Io{node}"), "in": (f"Vi{node}", f"Ii{node}")}[probe]
    driver, driven = {"out": (f"vba{node}", f"vbp{node}"), "in": (f"cm{node}", f"cmg{node}")}[probe]
    sweep = f"ac dec {SWEEP[0]} {SWEEP[1]:g} {SWEEP[2]:g}"
    return "\n".join([
        f"alter {source} acmag=1", sweep, f"let tv = -v({driver})/v({driven})",
        f"wrdata {node}_{probe}_v.txt tv", f"alter {source} acmag=0", "destroy all",
        f"alter {current} acmag=1", sweep, f"let ti = i({source})/(1 - i({source}))",
        f"wrdata {node}_{probe}_i.txt ti", f"alter {current} acmag=0", "destroy all",
    ])


def read_ratio(path):
    """Frequencies and one complex vector from a wrdata file."""
    data = read_wrdata(path, 3, "frequency and one complex vector")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_loop(folder, node, probe):
    frequency, voltage_ratio = read_ratio(Path(folder) / f"{node}_{probe}_v.txt")
    again, current_ratio = read_ratio(Path(folder) / f"{node}_{probe}_i.txt")
    if frequency.shape != again.shape or not np.allclose(frequency, again):
        raise BenchError(f"{folder}: the two injections of {node}_{probe} were swept at different frequencies")
    return frequency, tian(voltage_ratio, current_ratio)


def read_steps(path, settle_pct):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 3:
        raise BenchError(f"{path} holds {data.shape[1]} columns, not time and both common modes")
    steps = {}
    for column, node in enumerate(NODES, start=1):
        start = STEP_AT + (column - 1) * WINDOW
        steps[node] = step_figures(data[:, 0], data[:, column], start, start + WINDOW, settle_pct)
    return steps


def loop_cells(design, sizes, folder):
    """gm_unit, gm_unit_iso, pair_cc, the bias cell and the probed loops, every res_xhigh_po restored."""
    gm_size, bias = read_size(sizes), read_bias_size(sizes)
    cells = write_cells(gm_size, folder, bias=bias)
    loops = {node: cmfb_size(design.cmfb, gm_size, bias, node) for node in NODES}
    text = "".join(cmfb_spice(loops[node], "vantage-notch cmfb", node, probe=True) for node in NODES)
    (Path(cells) / "cmfb_probe.spice").write_text(restore(text))
    return cells, bias, loops


def deck(design, bias, corner, cells, loops, seed=1):
    section = solve(design.targets)
    middle = bias.middle_code
    nodes = ("xp", "xn", "yp", "yn", "vbpx", "vbpy", "vcm", "outp")
    choices = design.cmfb
    sense = [device.line().replace(" vss ", " 0 ") for device in
             segments("RT", "sense", "0", choices.resistor_w, choices.sense_l)]
    return fill((BENCHES / "cmfb_loops.sp").read_text(), {
        "HEADER": corners.header(corner, seed=seed).rstrip(),
        "CELLS": str(Path(cells).resolve()),
        "GM1_CELL": gm_unit_name(bias.gm1_well == "isolated"),
        "VDD": f"{corner.vdd:g}",
        **bias_placement(design, bias),
        "CORE_NODESET": core_nodeset(design, ("cmx", "cmy")),
        "OUTPUT_CM": output_cm_field(bias),
        "CF": f"{section.c_f:.6g}",
        "CL_HALF": f"{floating_cl(section, design.cmfb):.6g}",
        "MIDDLE": str(middle),
        "TX": f"{STEP_AT:g}", "TXR": f"{STEP_AT + TIME_STEP / 10:g}",
        "TY": f"{STEP_AT + WINDOW:g}", "TYR": f"{STEP_AT + WINDOW + TIME_STEP / 10:g}",
        "STEP": f"{choices.step_v:g}",
        "SENSE_V": f"{SENSE_V:g}",
        "SENSE": restore("\n".join(sense) + "\n").rstrip(),
        "NODES": "\n".join(f"let node_{node} = v({node})\nprint node_{node}" for node in nodes),
        "SAVES": saves(loops),
        "PROBES": "\n".join(probe_block(node, probe) for node in NODES for probe in probes_at(corner)),
        "TSTEP": f"{TIME_STEP:g}",
        "TSTOP": f"{STEP_AT + 2 * WINDOW:g}",
    })


def probes_at(corner):
    """The probes that the loop bench runs at a corner."""
    return PROBES if corner.name == CHECK_CORNER else PROBES[:1]


def run_loops(design, sizes, corner, folder, seed=1):
    """One ngspice process at one corner: both loops at their probes, then both steps."""
    folder = Path(folder)
    cells, bias, sized = loop_cells(design, sizes, folder / "cells")
    run = ngspice.run(deck(design, bias, corner, cells, sized, seed), folder)
    return loops_of(design, corner, folder, run, sized)


def read_loops(design, sizes, corner, folder):
    """The figures of a run of run_loops that is already in its folder, such as the sizing's."""
    run = finished_run(folder, "loop bench")
    gm_size, bias = read_size(sizes), read_bias_size(sizes)
    sized = {node: cmfb_size(design.cmfb, gm_size, bias, node) for node in NODES}
    return loops_of(design, corner, Path(folder), run, sized)


def loops_of(design, corner, folder, run, sized):
    nodes = {name: run.values(f"node_{name}") for name in ("xp", "xn", "yp", "yn", "vbpx", "vbpy", "vcm", "outp")}
    try:
        check_common_modes(nodes)
    except BenchError as error:
        raise BenchError(f"{folder}: {error}") from None
    loops = {(node, probe): loop_figures(*read_loop(folder, node, probe)) for node in NODES
             for probe in probes_at(corner)}
    steps = read_steps(folder / "step.txt", design.cmfb.settle_pct)
    supply = {"x": run.values("supply_x"), "y": run.values("supply_y")}
    for node, value in supply.items():
        if not value > 0:
            raise BenchError(f"{folder}: the loop of {node} draws {value!r} A")
    return LoopsResult(corner.name, loops, steps, supply, run.values("sense_ohm"), nodes,
                       read_devices(run.values, sized))
