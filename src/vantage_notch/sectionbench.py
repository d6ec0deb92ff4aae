import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import corners, ngspice
from .benchdeck import (BENCHES, CM_PASSES, CM_TOLERANCE, NOISE_PREFIX, RESTORE_PREFIX, BenchError, bias_placement,
                        check_common_modes, core_nodeset, fill, finished_run, noise_parts, number, read_wrdata,
                        section_cells, split_noise)
from .biquad import BOLTZMANN, solve
from .bias import read_bias_size
from .cmfb import floating_cl
from .gm_in import gm_in_devices, read_gm_in_size
from .transconductor import gm_unit_name

# budget rows in the order of the plan, and the instances or gm_in groups each one takes
ROWS = ("r_p", "gm0", "gm0_tail", "gm2", "rest")
LABELS = {
    "r_p": "R_P, both sides",
    "gm0": "Gm0 pair and degeneration",
    "gm0_tail": "Gm0 tail",
    "gm2": "Gm2",
    "rest": "Gm1, Gm3, cmfb, bias",
}
GM_IN_ROWS = {"load": "r_p", "pair": "gm0", "degeneration": "gm0", "tail": "gm0_tail"}
INSTANCE_ROWS = {"x2": "gm2", "x1": "rest", "x3": "rest", "xcx": "rest", "xcy": "rest", "xbias": "rest"}
GM_IN = "x0"
NODES = ("outp", "outn", "xp", "xn", "yp", "yn", "vcm", "vbpx", "vbpy", "vbn", "xbias.rg1", "xbias.rg2", "xcx.sa",
         "xcx.sb", "xcy.sa", "xcy.sb", "vgate1", "vgate2")
SWEEP = (200, 10.0, 10e6)      # points per decade, first and last frequency of the response


@dataclass
class SectionResult:
    corner: str
    temperature: float         # Celsius
    supply: float              # A, the whole core with the bias cell
    nodes: dict                # node -> V
    frequency: np.ndarray      # Hz
    response: np.ndarray       # abs(v_od / v_id)
    noise: dict                # budget row -> differential output noise at the noise frequency, V^2/Hz
    noise_total: float
    noise_frequency: float

    def gain_at(self, frequency):
        return response_at(self.frequency, self.response, frequency)

    def notch(self):
        """The frequency and depth of the least response above the passband."""
        above = self.frequency > self.frequency[0] * 10
        index = np.argmin(np.where(above, self.response, np.inf))
        if index in (0, len(self.frequency) - 1):
            raise BenchError(f"{self.corner}: the least response lies at the end of the sweep")
        return self.frequency[index], self.response[index]


# MEASUREMENTS

def row_of(vector, gm_in_groups):
    """The budget row that a noise vector's device belongs to, or None for the bench's own sources."""
    path = vector[len(NOISE_PREFIX):].lower().split(".")
    if len(path) < 2:
        return None
    instance = path[1]
    if instance in INSTANCE_ROWS:
        return INSTANCE_ROWS[instance]
    if instance != GM_IN or len(path) < 3:
        return None
    name = RESTORE_PREFIX.sub("", path[2])
    name = name[1:] if name.startswith("x") else name
    group = gm_in_groups.get(name)
    if group is None:
        raise BenchError(f"{vector} is in gm_in but belongs to none of its devices")
    return GM_IN_ROWS[group]


def noise_rows(contributions, total, gm_in_groups):
    """Differential output noise of each budget row, V^2/Hz, from every device's part."""
    return split_noise(contributions, total, lambda name: row_of(name, gm_in_groups), ROWS,
                       "no cell of the section")


def read_noise(path, gm_in_groups):
    contributions, total = noise_parts(path)
    return noise_rows(contributions, total, gm_in_groups), total ** 2


def read_response(path):
    """Frequencies and abs(v_od / v_id) from a wrdata file of one real vector."""
    data = read_wrdata(path, 2, "frequency and one magnitude")
    frequency, magnitude = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(np.diff(frequency) > 0) and np.all(magnitude >= 0)):
        raise BenchError(f"{path} holds frequencies that do not rise or magnitudes that are not finite")
    return frequency, magnitude


def response_at(frequency, magnitude, where):
    """abs(H) at one frequency inside the sweep, interpolated on log scales."""
    if not frequency[0] <= where <= frequency[-1]:
        raise BenchError(f"{where:g} Hz lies outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(where), np.log(frequency), np.log(magnitude))))


def load_noise_by_hand(result, r_p, gm0):
    """The R_P row from 4kT/R_P of each side through the section's measured response.

    Each side's current reaches v_od through H/Gm0, the transimpedance of
    the output node, so both give 2 x 4kT/R_P x abs(H/Gm0)^2.
    """
    kelvin = result.temperature + 273.15
    return 2 * 4 * BOLTZMANN * kelvin / r_p * (result.gain_at(result.noise_frequency) / gm0) ** 2


# THE BENCH

def deck(design, bias, corner, cells, seed=1):
    section = solve(design.targets)
    sweep = f"ac dec {SWEEP[0]} {SWEEP[1]:g} {SWEEP[2]:g}"
    return fill((BENCHES / "section_noise.sp").read_text(), {
        "HEADER": corners.header(corner, seed=seed).rstrip(),
        "CELLS": str(Path(cells).resolve()),
        "GM1_CELL": gm_unit_name(bias.gm1_well == "isolated"),
        "VDD": f"{corner.vdd:g}",
        **bias_placement(design, bias),
        "CORE_NODESET": core_nodeset(design, ("xcx.cm", "xcy.cm")),
        "ICM": f"{design.operating.output_cm:g}",
        "CM_PASSES": str(CM_PASSES),
        "CF": f"{section.c_f:.6g}",
        "CL_FLOAT": f"{floating_cl(section, design.cmfb):.6g}",
        "MIDDLE": str(bias.middle_code),
        "NODES": "print " + " ".join(f"v({node})" for node in NODES) + " " + " ".join(
            f"v({tap})" for tap in middle_taps(bias.middle_code)),
        "RESPONSE": "\n".join([sweep, "let h = mag(v(outp) - v(outn))", "wrdata response.txt h", "destroy all"]),
        "FNOISE": f"{design.study.noise_frequency:g}",
    })


def middle_taps(middle):
    """The middle code's tap of each chain, which drives that chain's vctrl in the core."""
    return (f"ctrl1_{middle}", f"ctrl2_{middle}")


def run(design, sizes, corner, folder, seed=1):
    """One ngspice process at one corner: the section core at the middle code taps."""
    folder = Path(folder)
    cells, bias, gm_in = section_cells(design, sizes, folder / "cells")
    done = ngspice.run(deck(design, bias, corner, cells, seed), folder)
    return result_of(design, corner, folder, done, gm_in, bias.middle_code)


def read(design, sizes, corner, folder):
    """The figures of a run of run that is already in its folder, such as the sizing's."""
    run = finished_run(folder, "section bench")
    return result_of(design, corner, Path(folder), run, read_gm_in_size(sizes), read_bias_size(sizes).middle_code)


def result_of(design, corner, folder, done, gm_in, middle):
    error = done.values("cm_error")
    if not abs(error) <= CM_TOLERANCE:
        raise BenchError(f"{folder}: the input common mode is {error * 1e3:.2f} mV from the output's")
    nodes = {node: done.values(f"v({node})") for node in NODES}
    nodes.update({f"vctrl{chain}": done.values(f"v({tap})") for chain, tap in zip("12", middle_taps(middle))})
    try:
        check_common_modes(nodes)
    except BenchError as error:
        raise BenchError(f"{folder}: {error}") from None
    frequency, response = read_response(folder / "response.txt")
    _, groups = gm_in_devices(gm_in)
    noise, total = read_noise(folder / "noise.raw", {name.lower(): group for name, group in groups.items()})
    supply = done.values("supply")
    if not supply > 0:
        raise BenchError(f"{folder}: the section draws {supply!r} A")
    return SectionResult(corner.name, corner.temp, supply, nodes,
                         frequency, response, noise, total, design.study.noise_frequency)


# BUDGET

@dataclass(frozen=True)
class Check:
    corner: str
    row: str
    figure: float              # nV^2/Hz
    limit: float

    @property
    def met(self):
        return self.figure <= self.limit


def budget(design):
    """The plan's budget of each row and of the total, nV^2/Hz; Gm0's pair and degeneration take gm_in's target."""
    rows = {"r_p": design.noise_budget.r_p, "gm0": design.gm_in.noise_limit, "gm0_tail": 0.0,
            "gm2": design.noise_budget.gm2, "rest": design.noise_budget.rest}
    return rows, sum(rows.values())


def budget_corners(design):
    return ("tt", design.gm_in.noise_corner)


def checks(results, design):
    """Each row and the total against the budget at tt and at gm_in's noise corner; a missing figure fails.

    The tail's budget is no noise at all, so it is held to gm_in's share
    of the pair and degeneration row instead.
    """
    rows, total = budget(design)
    found = []
    for corner in budget_corners(design):
        if corner not in results:
            raise BenchError(f"no section noise run at {corner}")
        noise = results[corner].noise
        if set(noise) != set(ROWS):
            raise BenchError(f"{corner}: the noise rows are {sorted(noise)}, not {sorted(ROWS)}")
        figures = {row: number(f"{row} at {corner}", noise[row]) * 1e18 for row in ROWS}
        for row in ROWS:
            limit = design.gm_in.tail_share * figures["gm0"] if row == "gm0_tail" else rows[row]
            found.append(Check(corner, row, figures[row], limit))
        found.append(Check(corner, "total", sum(figures.values()), total))
    return found


def worst_corner(results, row):
    """The corner where a row is largest, and its figure in nV^2/Hz."""
    if not results:
        raise BenchError("no corner to compare")
    values = {name: number(f"{row} at {name}", result.noise[row]) * 1e18 for name, result in results.items()}
    name = max(sorted(values), key=lambda key: values[key])
    return name, values[name]


def decibels(value):
    return 20 * math.log10(value)


def budget_report(results, design):
    """The section's part of the sizing report: response, the noise budget at every corner, the checks.

    The hand check of the R_P row takes Gm0 and R_P at their values,
    which gm_in holds at tt, 27 C.
    """
    section = solve(design.targets)
    gm0, r_p = section.gm0, section.r_p
    rows, total = budget(design)
    names = list(results)
    frequency = design.study.noise_frequency
    lines = ["", "section core on the real cells: gm_in, Gm1 to Gm3 at the middle code taps, cmfb_x, cmfb_y and the",
             f"bias cell, every res_xhigh_po restored; C_F {section.c_f * 1e12:.4g} pF per side and a floating C_L of "
             f"{floating_cl(section, design.cmfb) * 1e12:.4g} pF, ideal", ""]
    lines.append(f"{'corner':<9} {'supply (uA)':>11} {'gain at 10 Hz (dB)':>18} "
                 f"{'at ' + format(frequency / 1e3, 'g') + ' kHz (dB)':>17} {'notch (kHz)':>11} {'depth (dB)':>10}")
    for name in names:
        result = results[name]
        notch, depth = result.notch()
        lines.append(f"{name:<9} {result.supply * 1e6:11.2f} {decibels(result.gain_at(10.0)):18.2f} "
                     f"{decibels(result.gain_at(frequency)):17.2f} {notch / 1e3:11.1f} {decibels(depth):10.1f}")

    lines += ["", f"noise budget: differential output noise at {frequency / 1e3:g} kHz (nV^2/Hz), split by cell with "
                  "ngspice's noise analysis", ""]
    lines.append(f"{'row':<27} {'budget':>7}" + "".join(f" {name:>8}" for name in names))
    for row in ROWS:
        lines.append(f"{LABELS[row]:<27} {rows[row]:7.0f}"
                     + "".join(f" {results[name].noise[row] * 1e18:8.0f}" for name in names))
    lines.append(f"{'total':<27} {total:7.0f}" + "".join(f" {results[name].noise_total * 1e18:8.0f}" for name in names))
    lines.append(f"{'total (nV/rtHz)':<27} {math.sqrt(total):7.1f}"
                 + "".join(f" {math.sqrt(results[name].noise_total * 1e18):8.1f}" for name in names))
    lines.append("the bias cell's middle code taps feed Gm1 to Gm3 directly, and its row stands for dac5 as well")

    typical = results.get("tt")
    if typical is None:
        raise BenchError("no section noise run at tt for the hand checks")
    by_hand = load_noise_by_hand(typical, r_p, gm0) * 1e18
    z_y = abs(section.transimpedance_at("y", frequency))
    lines += ["", "hand checks at tt:",
              f"  R_P row {typical.noise['r_p'] * 1e18:.0f} nV^2/Hz against 2 x 4kT/R_P x abs(H/Gm0)^2 = {by_hand:.0f}, "
              f"with R_P {r_p / 1e3:.2f} kOhm, Gm0 {gm0 * 1e6:.4g} uS and the bench's abs(H)",
              f"  Gm2 row as a noise current (i_outp - i_outn) through the ideal transimpedance of Y, "
              f"{z_y / 1e3:.2f} kOhm: {math.sqrt(typical.noise['gm2']) / z_y * 1e12:.3f} pA/rtHz"]

    lines += ["", "worst corner of each row:"]
    for row in ROWS:
        name, value = worst_corner(results, row)
        lines.append(f"  {LABELS[row]}: {value:.0f} nV^2/Hz at {name}")

    lines += ["", "budget, at " + " and ".join(budget_corners(design)) + ":"]
    for check in checks(results, design):
        label = "total" if check.row == "total" else LABELS[check.row]
        limit = (f"at most {design.gm_in.tail_share:.0%} of the pair and degeneration, {check.limit:.0f}"
                 if check.row == "gm0_tail" else f"at most {check.limit:.0f}")
        lines.append(f"  {check.corner:<7} {label}: {check.figure:.0f} nV^2/Hz, {limit}"
                     + ("" if check.met else ", MISSED"))
    return lines
