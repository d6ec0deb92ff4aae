import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import corners, ngspice
from .biquad import BOLTZMANN

BENCHES = Path(__file__).resolve().parents[2] / "benches"
DEVICES = {"m3": "nfet", "m5": "pfet", "m7": "nfet", "m9": "nfet"}
QUANTITIES = ("id", "gm", "gmbs", "gds", "vgs", "vds", "vdsat", "vth")
THD_FREQUENCY = 100e3
THD_AMPLITUDE = 0.05          # volts peak, differential: 100 mVpp
THD_PERIODS = (4, 12)         # settle, then analyse the rest
THD_HARMONICS = range(2, 10)
BIAS_SHARE = 4


class BenchError(RuntimeError):
    pass


@dataclass
class CellResult:
    corner: str
    codes: list
    gm: list
    idd: list
    cell_supply: float
    nodes: dict
    devices: dict
    gout: float
    noise_frequency: np.ndarray
    noise_current: np.ndarray      # (i_outp - i_outn) density, A^2/Hz
    thd_dbc: float
    harmonics_dbc: dict = field(default_factory=dict)
    bias_supply: float = 0.0

    @property
    def supply(self):
        """The cell's supply with its share of the bias cell, which serves the four transconductors."""
        return self.cell_supply + self.bias_supply / BIAS_SHARE

    @property
    def gm_middle(self):
        return self.gm[len(self.gm) // 2]

    def noise_at(self, frequency):
        """Differential noise current (A/rtHz) at a frequency, interpolated in log-log."""
        f = self.noise_frequency
        if not f[0] <= frequency <= f[-1]:
            raise BenchError(f"{frequency} Hz is outside the noise sweep {f[0]:.3g} to {f[-1]:.3g} Hz")
        return math.exp(np.interp(math.log(frequency), np.log(f), 0.5 * np.log(self.noise_current)))

    def margins(self):
        """V_DS - V_DSAT of each recorded device, in volts."""
        return {name: abs(values["vds"]) - abs(values["vdsat"]) for name, values in self.devices.items()}


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"bench template has unfilled fields {', '.join(sorted(set(left)))}")
    return text


IDEAL_TAIL = """It vdd vbn {current}
XTm vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w={w:g} l={l:g}"""
# the bias cell on a supply of its own, so that its current is read apart from the cell's
BIAS_TAIL = """.include {cells}/bias.spice
Vddb vddb 0 {vdd:g}
Vstring istr 0 {string_top:g}
Xbias vbn istr vcm vddb 0 bias"""


def run_gm_unit(size, law, corner, folder, cells, input_cm, output_cm, seed=1, replica_source=None,
                tail="ideal", string_top=None):
    """One ngspice process at one corner: the Gm sweep over the codes, then noise, gout and THD at the middle code.

    The replica's source follows this cell's own degeneration midpoint,
    or sits at replica_source volts when given (a reference shared with
    another cell). With tail "bias" the tails take vbn from the bias cell
    in the cells folder, whose res_xhigh_po must already be restored,
    instead of the law's ideal current, with its string output held at
    string_top volts.
    """
    if tail not in ("ideal", "bias"):
        raise BenchError(f"tail must be ideal or bias, got {tail!r}")
    if tail == "bias" and string_top is None:
        raise BenchError("a bench on the bias cell needs the voltage of its string output")
    replica = ("Er rs 0 vmid 0 1" if replica_source is None else f"Vrs rs 0 {replica_source:.6g}")
    bias = law.at(corner.kelvin)
    saves = " ".join(f"@m.x1.x{name}.m{'sky130_fd_pr__' + kind}_01v8[{q}]"
                     for name, kind in DEVICES.items() for q in QUANTITIES)
    pair = " ".join(f"@m.x1.xpair.xa1.msky130_fd_pr__nfet_01v8[{q}]" for q in QUANTITIES)
    period = 1 / THD_FREQUENCY
    template = (BENCHES / "gm_unit_cell.sp").read_text()
    if tail == "ideal":
        tail_lines = IDEAL_TAIL.format(current=f"{bias['tail_current']:.6g}", w=size.tail_w, l=size.tail_l)
        bias_supply = "let bias_supply = 0\nprint bias_supply"
    else:
        tail_lines = BIAS_TAIL.format(cells=Path(cells).resolve(), vdd=corner.vdd, string_top=string_top)
        bias_supply = "let bias_supply = -i(Vddb)\nprint bias_supply"
    deck = fill(template, {
        "HEADER": corners.header(corner, seed=seed).rstrip(),
        "TAIL": tail_lines,
        "BIAS_SUPPLY": bias_supply,
        "REPLICA": replica,
        "CELLS": str(Path(cells).resolve()),
        "VDD": f"{corner.vdd:g}",
        "ICM": f"{input_cm:g}",
        "OCM": f"{output_cm:g}",
        "VBP0": f"{corner.vdd - 1.0:g}",
        "AMPLITUDE": f"{THD_AMPLITUDE / 2:g}",
        "FTHD": f"{THD_FREQUENCY:g}",
        "FGM": "100k",
        "IREP": f"{bias['replica_current']:.6g}",
        "TUNE_W": f"{size.tune_w:g}", "TUNE_L": f"{size.tune_l:g}",
        "OVG": f"{bias['fixed_overdrive']:.6g}",
        "OVLIST": " ".join(f"{code:.6g}" for code in bias["codes"]),
        "OV": f"{bias['middle']:.6g}",
        "SAVES": f"{saves} {pair}",
        "NOISE_POINTS": "10", "NOISE_START": "1k", "NOISE_STOP": "10Meg",
        "TSTEP": f"{period / 500:.6g}",
        "TSTOP": f"{THD_PERIODS[1] * period:.6g}",
    })
    run = ngspice.run(deck, folder)
    gm = run.printed("code_gm")
    idd = run.printed("code_idd")
    if len(gm) != len(bias["codes"]) or len(idd) != len(bias["codes"]):
        raise BenchError(f"{folder}: {len(gm)} Gm values for {len(bias['codes'])} codes")
    nodes = {name: run.values(f"v({name})") for name in ("vmid", "outp", "outn", "vbp", "vbn", "vctrl", "vgate")}
    devices = {}
    for name, kind in list(DEVICES.items()) + [("pair", "nfet")]:
        prefix = "xpair.xa1" if name == "pair" else f"x{name}"
        devices[name] = {q: run.values(f"@m.x1.{prefix}.msky130_fd_pr__{kind}_01v8[{q}]") for q in QUANTITIES}
    raw = run.raw("noise.raw")
    frequency = np.real(ngspice.trace(raw, "frequency"))
    noise = np.real(ngspice.trace(raw, "onoise_spectrum")) ** 2
    thd, harmonics = thd_of(Path(folder) / "thd.txt", THD_FREQUENCY, THD_PERIODS)
    return CellResult(corner.name, bias["codes"], gm, idd, run.values("supply"), nodes, devices,
                      run.values("gout"), frequency, noise, thd, harmonics, run.values("bias_supply"))


def thd_of(path, frequency, periods):
    """THD of harmonics 2 to 9 (dBc) over the whole periods after settling, from a wrdata file."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the transient {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 100:
        raise BenchError(f"{path} holds no usable waveform")
    time, signal = data[:, 0], data[:, 1]
    start = periods[0] / frequency
    stop = periods[1] / frequency
    keep = (time >= start - 1e-15) & (time < stop - 1e-15)
    time, signal = time[keep], signal[keep]
    cycles = periods[1] - periods[0]
    points = len(time)
    if points < 64 * cycles:
        raise BenchError(f"{path}: {points} points over {cycles} periods is too coarse")
    spectrum = np.abs(np.fft.rfft(signal - signal.mean())) / points * 2
    fundamental = spectrum[cycles]
    if not fundamental > 0:
        raise BenchError(f"{path}: no fundamental")
    harmonics = {n: spectrum[n * cycles] / fundamental for n in THD_HARMONICS if n * cycles < len(spectrum)}
    if len(harmonics) != len(THD_HARMONICS):
        raise BenchError(f"{path}: the sampling reaches only harmonic {max(harmonics, default=1)}")
    total = math.sqrt(sum(value**2 for value in harmonics.values()))
    return 20 * math.log10(total), {n: 20 * math.log10(max(v, 1e-300)) for n, v in harmonics.items()}


def fit_noise(frequency, density, gm, kelvin, band=(1e3, 10e6)):
    """Gamma and f_k of 4kT*Gamma*Gm*(1 + f_k/f) fitted to a half-circuit noise current density.

    The fit is least squares on the relative error, so each decade counts alike.
    """
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float)
    keep = (f >= band[0]) & (f <= band[1])
    if keep.sum() < 4 or np.any(s[keep] <= 0):
        raise BenchError("too few positive noise points to fit")
    f, s = f[keep], s[keep]
    basis = np.vstack([1 / s, 1 / (f * s)]).T
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(s), rcond=None)
    if not white > 0:
        raise BenchError("the fitted white noise is not positive")
    gamma = white / (4 * BOLTZMANN * kelvin * gm)
    corner_frequency = flicker / white
    worst = float(np.max(np.abs(10 * np.log10((white + flicker / f) / s))))
    return gamma, corner_frequency, worst
