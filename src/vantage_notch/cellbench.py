import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import corners, ngspice
from .benchdeck import (BENCHES, THD_AMPLITUDE, THD_FREQUENCY, THD_PERIODS, THD_STEPS, BenchError, bias_placement,
                        fill, output_cm_field, thd_of)
from .biquad import BOLTZMANN
from .output import note

DEVICES = {"m3": "nfet", "m5": "pfet", "m7": "nfet", "m9": "nfet"}
QUANTITIES = ("id", "gm", "gmbs", "gds", "vgs", "vds", "vdsat", "vth")
BIAS_SHARE = 4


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
    middle_index: int              # the code of gm that the studies hold the cell at
    harmonics_dbc: dict = field(default_factory=dict)
    bias_supply: float = 0.0

    @property
    def supply(self):
        """The cell's supply with its share of the bias cell, which serves the four transconductors."""
        return self.cell_supply + self.bias_supply / BIAS_SHARE

    @property
    def gm_middle(self):
        return self.gm[self.middle_index]

    def noise_at(self, frequency):
        """Differential noise current (A/rtHz) at a frequency, interpolated in log-log."""
        f = self.noise_frequency
        if not f[0] <= frequency <= f[-1]:
            raise BenchError(f"{frequency} Hz is outside the noise sweep {f[0]:.3g} to {f[-1]:.3g} Hz")
        return math.exp(np.interp(math.log(frequency), np.log(f), 0.5 * np.log(self.noise_current)))

    def margins(self):
        """V_DS - V_DSAT of each recorded device, in volts."""
        return {name: abs(values["vds"]) - abs(values["vdsat"]) for name, values in self.devices.items()}


IDEAL_TAIL = """It vdd vbn {current}
XTm vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w={w:g} l={l:g}"""


def run_gm_unit(size, law, corner, folder, cells, input_cm, output_cm, seed=1, replica_source=None, header=None,
                probe_devices=True, cell="gm_unit"):
    """One ngspice process at one corner, on the ideal bias law: the Gm sweep over the codes, then noise,
    gout and THD at the middle code.

    The replica's source follows this cell's own degeneration midpoint,
    or sits at replica_source volts when given (a reference shared with
    another cell). header replaces the corner's model lines when given,
    as signoff hands them to a bench. An extraction renumbers the devices,
    so a run on one sets probe_devices false and records no device.
    """
    replica = ("Er rs 0 vmid 0 1" if replica_source is None else f"Vrs rs 0 {replica_source:.6g}")
    bias = law.at(corner.kelvin)
    saves = " ".join(f"@m.x1.x{name}.m{'sky130_fd_pr__' + kind}_01v8[{q}]"
                     for name, kind in DEVICES.items() for q in QUANTITIES)
    pair = " ".join(f"@m.x1.xpair.xa1.msky130_fd_pr__nfet_01v8[{q}]" for q in QUANTITIES)
    period = 1 / THD_FREQUENCY
    template = (BENCHES / "gm_unit_cell.sp").read_text()
    tail_lines = IDEAL_TAIL.format(current=f"{bias['tail_current']:.6g}", w=size.tail_w, l=size.tail_l)
    bias_supply = "let bias_supply = 0\nprint bias_supply"
    deck = fill(template, {
        "HEADER": (header or corners.header(corner, seed=seed)).rstrip(),
        "CELL": cell,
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
        "SAVES": f"{saves} {pair}" if probe_devices else "v(cm)",
        "NOISE_POINTS": "10", "NOISE_START": "1k", "NOISE_STOP": "10Meg",
        "TSTEP": f"{period / THD_STEPS:.6g}",
        "TSTOP": f"{THD_PERIODS[1] * period:.6g}",
    })
    run = ngspice.run(deck, folder)
    gm = run.printed("code_gm")
    idd = run.printed("code_idd")
    if len(gm) != len(bias["codes"]) or len(idd) != len(bias["codes"]):
        raise BenchError(f"{folder}: {len(gm)} Gm values for {len(bias['codes'])} codes")
    nodes = {name: run.values(f"v({name})") for name in ("vmid", "outp", "outn", "vbp", "vbn", "vctrl", "vgate")}
    devices = {}
    for name, kind in (list(DEVICES.items()) + [("pair", "nfet")]) if probe_devices else ():
        prefix = "xpair.xa1" if name == "pair" else f"x{name}"
        devices[name] = {q: run.values(f"@m.x1.{prefix}.msky130_fd_pr__{kind}_01v8[{q}]") for q in QUANTITIES}
    raw = run.raw("noise.raw")
    frequency = np.real(ngspice.trace(raw, "frequency"))
    noise = np.real(ngspice.trace(raw, "onoise_spectrum")) ** 2
    thd, harmonics = thd_of(Path(folder) / "thd.txt", THD_FREQUENCY, THD_PERIODS)
    return CellResult(corner.name, bias["codes"], gm, idd, run.values("supply"), nodes, devices,
                      run.values("gout"), frequency, noise, thd, law.middle_code, harmonics, run.values("bias_supply"))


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


# THE THREE INSTANCES ON THE BIAS CELL

@dataclass
class UnitsResult:
    """Gm1, Gm2 and Gm3 at every code tap on the bias cell, and Gm2's figures at the middle code."""
    corner: str
    gm1: list
    gm2: list
    gm3: list
    cap: float                  # one 10 um MiM unit at this corner, F
    bias_at_codes: list         # the bias cell's supply at each code, A
    middle_index: int           # where in the lists the middle code lies
    middle: CellResult = None   # Gm2 at the middle code; None for a run of codes only
    nodes: dict = field(default_factory=dict)

    @property
    def gm_middle(self):
        return self.gm2[self.middle_index]


def selector(ports):
    """A behavioural voltage equal to the tap that v(sel) picks, 0 for the first port."""
    terms = [f"v({port})*u({index}.5-v(sel))*u(v(sel)-{index - 1}.5)" for index, port in enumerate(ports)]
    return " + ".join(terms)


def run_units_on_bias(size, bias, corner, folder, cells, design, seed=1, mismatch=False, codes_only=False,
                      overdrives=None, codes=None):
    """One ngspice process at one corner: the three instances on the bias cell, every res_xhigh_po restored.

    cells holds pair_cc, gm_unit, gm_unit_iso and the bias cell with its
    res_xhigh_po already restored. With codes_only, only the sweep over
    the code taps runs, which is what a mismatch sample needs. With
    overdrives (V at T0), each vctrl sits that overdrive times T/T0 above
    its chain's replica gate instead of on a tap, for the grading of the
    strings, and only that sweep runs. codes limits the sweep over the
    taps to those codes, which must hold the middle one.
    """
    from .bias import code_port
    from .design import T0
    from .transconductor import gm_unit_name

    folder = Path(folder)
    taps = list(range(bias.codes)) if codes is None else list(codes)
    if bias.middle_code not in taps or any(not 0 <= code < bias.codes for code in taps):
        raise BenchError(f"codes {taps} must be codes of the string and hold the middle one, {bias.middle_code}")
    count = len(taps) if overdrives is None else len(overdrives)
    codes_only = codes_only or overdrives is not None
    middle = taps.index(bias.middle_code)
    isolated = bias.gm1_well == "isolated"
    saves = " ".join(f"@m.x2.x{name}.m{'sky130_fd_pr__' + kind}_01v8[{q}]"
                     for name, kind in DEVICES.items() for q in QUANTITIES)
    pair = " ".join(f"@m.x2.xpair.xa1.msky130_fd_pr__nfet_01v8[{q}]" for q in QUANTITIES)
    period = 1 / THD_FREQUENCY
    nodes = ("vmid1", "vmid2", "ocm", "vcm", "vbn", "vctrl1", "vctrl2", "vgate1", "vgate2", "o2p", "o2n")
    fields_ = {
        "HEADER": corners.header(corner, mismatch=mismatch, seed=seed).rstrip(),
        "CELLS": str(Path(cells).resolve()),
        "GM1_CELL": gm_unit_name(isolated),
        **bias_placement(design, bias),
        "OUTPUT_CM": output_cm_field(bias),
        "AMPLITUDE": f"{THD_AMPLITUDE:g}",
        "FTHD": f"{THD_FREQUENCY:g}",
        "VDD": f"{corner.vdd:g}",
        "VBP0": f"{corner.vdd - 1.0:g}",
        "SERVO": "1e8",
        "SELECT1": selector([code_port("1", index) for index in range(bias.codes)]),
        "SELECT2": selector([code_port("2", index) for index in range(bias.codes)]),
        "CODES": " ".join(str(code) for code in taps),
        **({} if overdrives is None else {
            "SELECT1": f"v(xbias.rg1) + v(sel)*{corner.kelvin / T0:.8g}",
            "SELECT2": f"v(xbias.rg2) + v(sel)*{corner.kelvin / T0:.8g}",
            "CODES": " ".join(f"{value:.6g}" for value in overdrives)}),
        "FGM": "100k",
    }
    if codes_only:
        fields_["MIDDLE"] = ""
    else:
        fields_["MIDDLE"] = fill((BENCHES / "gm_units_bias_middle.sp").read_text(), {
            "MIDDLE_INDEX": str(bias.middle_code),
            "NODES": "\n".join(f"print v({node})" for node in nodes),
            "SAVES": f"{saves} {pair}",
            "FGM": "100k",
            "NOISE_POINTS": "10", "NOISE_START": "1k", "NOISE_STOP": "10Meg",
            "TSTEP": f"{period / THD_STEPS:.6g}",
            "TSTOP": f"{THD_PERIODS[1] * period:.6g}",
        })
    run = ngspice.run(fill((BENCHES / "gm_units_bias.sp").read_text(), fields_), folder)
    gm1, gm2, gm3 = (run.printed(f"code_gm{k}") for k in (1, 2, 3))
    caps, bias_supply = run.printed("cap_f"), run.printed("code_bias")
    if not all(len(values) == count for values in (gm1, gm2, gm3, caps, bias_supply)):
        raise BenchError(f"{folder}: the bench printed {len(gm2)} Gm values for {count} settings of vctrl")
    for name, values in (("Gm1", gm1), ("Gm2", gm2), ("Gm3", gm3)):
        if not all(value > 0 for value in values):
            raise BenchError(f"{folder}: {name} is not positive at every code: {values}")
    result = UnitsResult(corner.name, gm1, gm2, gm3, caps[0], bias_supply, middle)
    if codes_only:
        return result
    devices = {}
    for name, kind in list(DEVICES.items()) + [("pair", "nfet")]:
        prefix = "xpair.xa1" if name == "pair" else f"x{name}"
        devices[name] = {q: run.values(f"@m.x2.{prefix}.msky130_fd_pr__{kind}_01v8[{q}]") for q in QUANTITIES}
    raw = run.raw("noise.raw")
    frequency = np.real(ngspice.trace(raw, "frequency"))
    noise = np.real(ngspice.trace(raw, "onoise_spectrum")) ** 2
    thd, harmonics = thd_of(folder / "thd.txt", THD_FREQUENCY, THD_PERIODS)
    result.nodes = {node: run.values(f"v({node})") for node in nodes}
    result.middle = CellResult(corner.name, taps, gm2, run.printed("code_idd"), run.values("supply"),
                               result.nodes, devices, run.values("gout"), frequency, noise, thd, middle, harmonics,
                               run.values("bias_supply"))
    return result


# GM_UNIT ON ITS EXTRACTION

def run_extraction(size, design, setting, cell):
    """The cell bench on the schematic and on the setting's netlist, with the same models."""
    schematic = Path("cells") / f"{cell}.spice"
    header = setting.header_text()
    common_mode = design.operating.core_cm
    note(f"{cell} at {setting}: {setting.netlist} against the schematic {schematic}, in {setting.folder}")
    runs = {}
    for label, source in (("reference", schematic), ("measured", setting.netlist)):
        cells = setting.folder / label / "cells"
        cells.mkdir(parents=True, exist_ok=True)
        (cells / "pair_cc.spice").write_text(Path("cells/pair_cc.spice").read_text())
        (cells / f"{cell}.spice").write_text(Path(source).read_text())
        started = time.monotonic()
        note(f"ngspice started on the {label} netlist")
        runs[label] = run_gm_unit(size, design.bias, setting.corner, setting.folder / label, cells, common_mode,
                                  common_mode, header=header, probe_devices=label == "reference", cell=cell)
        note(f"done in {time.monotonic() - started:.1f} s")
    return runs


def compare(measured, reference, frequency):
    """The figures of one gm_unit run and how far they lie from the schematic's run at the same corner."""
    for name, result in (("measured", measured), ("reference", reference)):
        if not (result.gm_middle > 0 and result.supply > 0):
            raise BenchError(f"the {name} run has Gm {result.gm_middle!r} and supply {result.supply!r}")
    noise, noise_reference = measured.noise_at(frequency), reference.noise_at(frequency)
    return {
        "gm_us": measured.gm_middle * 1e6,
        "noise_pa": noise * 1e12,
        "thd_dbc": measured.thd_dbc,
        "supply_ua": measured.supply * 1e6,
        "schematic_gm_us": reference.gm_middle * 1e6,
        "schematic_noise_pa": noise_reference * 1e12,
        "schematic_thd_dbc": reference.thd_dbc,
        "schematic_supply_ua": reference.supply * 1e6,
        "gm_error_pct": abs(measured.gm_middle / reference.gm_middle - 1) * 100,
        "noise_error_db": abs(20 * math.log10(noise / noise_reference)),
        "thd_error_db": abs(measured.thd_dbc - reference.thd_dbc),
    }
