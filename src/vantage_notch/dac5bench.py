import math
from dataclasses import dataclass
from pathlib import Path

from . import corners, ngspice
from .benchdeck import BENCHES, BenchError, Verdict, bias_placement, fill
from .bias import CHAINS, read_bias_size
from .dac5 import TAPS, dac5_ports
from .restore import restore
from .transconductor import read_size

DECK = "dac5_pass.sp"
PROBE_HZ = (10.0, 1e9)     # the path's resistance at the first, vctrl's capacitance at the second
GATE_F_PER_UM2 = 8.4e-15   # nfet_01v8, about 4.1 nm of oxide
INSTANCES = {"1": 1, "2": 2}     # gm_unit instances on each chain: Gm1, then Gm2 and Gm3
# printed per code: the name of each chain's figure, with {chain} for its number
FIGURES = {"taps": "tap{chain}_v", "errors": "drop{chain}_v", "paths": "path{chain}_ohm",
           "sources": "source{chain}_ohm", "capacitance": "vctrl{chain}_f"}
# dac5 carries no DC current, so vgate of each chain must read the same at every code; more spread means that
# some code's operating point found another state of the bias cell
STATE_SPREAD_V = 10e-6


@dataclass
class PassResult:
    """Both trees at every code at one corner; each figure maps a chain to its value at each code."""
    corner: str
    taps: dict                 # the selected tap, V
    errors: dict               # vctrl less the selected tap at DC, V
    paths: dict                # the selected path from vctrl to the tap, Ohm
    sources: dict              # the tap's own resistance into the bias cell, Ohm
    capacitance: dict          # vctrl to ground, F
    supply: list               # dac5's supply current, A

    def steps(self, chain):
        """Each tap less the one below it; a step that is not positive fails, because the code must select it."""
        taps = self.figure("taps", chain)
        steps = [upper - lower for lower, upper in zip(taps, taps[1:])]
        for code, step in enumerate(steps, 1):
            if not step > 0:
                raise BenchError(f"{self.corner}: chain {chain}'s tap at code {code} sits {step * 1e3:+.3f} mV "
                                 "from the one below, so the string does not rise there")
        return steps

    def figure(self, name, chain):
        values = getattr(self, name).get(chain)
        if not isinstance(values, (list, tuple)) or len(values) != TAPS:
            raise BenchError(f"{self.corner}: chain {chain} holds no {name} at each of the {TAPS} codes")
        for code, value in enumerate(values):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"{self.corner}: chain {chain}'s {name} at code {code} is {value!r}, not a number")
            if name in ("paths", "sources", "capacitance") and not value > 0:
                raise BenchError(f"{self.corner}: chain {chain}'s {name} at code {code} is {value:g}, not positive")
        return list(values)

    def error_shares(self, chain):
        """vctrl's error at each code against the least step of the chain's string."""
        least = min(self.steps(chain))
        return [abs(error) / least for error in self.figure("errors", chain)]

    def path_shares(self, chain):
        """The selected path against the tap's own resistance, at each code."""
        return [path / source for path, source in zip(self.figure("paths", chain), self.figure("sources", chain))]

    def leakage(self):
        """dac5's static supply at each code, A."""
        if not isinstance(self.supply, (list, tuple)) or len(self.supply) != TAPS:
            raise BenchError(f"{self.corner}: no supply current of dac5 at each of the {TAPS} codes")
        for code, value in enumerate(self.supply):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"{self.corner}: dac5's supply at code {code} is {value!r}, not a number")
        return [abs(value) for value in self.supply]

    def settling(self, chain, share):
        """Time for vctrl to come within share of the least step after a jump across the whole string, at each code.

        The selected path and the tap's own resistance charge vctrl's
        capacitance, and the jump must shrink by the span over share of the
        least step.
        """
        steps = self.steps(chain)
        decay = math.log(sum(steps) / (share * min(steps)))
        return [(path + source) * capacitance * decay for path, source, capacitance in
                zip(self.figure("paths", chain), self.figure("sources", chain), self.figure("capacitance", chain))]


# THE RUN

def load(unit, chain):
    """The gates of M9 and M10 of every instance on a chain, F."""
    return 2 * INSTANCES[chain] * unit.tune_w * unit.tune_l * GATE_F_PER_UM2


def deck(design, sizes, bias_netlist, dac5_netlist, corner):
    bias = read_bias_size(sizes)
    if bias.codes != TAPS:
        raise BenchError(f"the bias cell of {sizes} has {bias.codes} code taps on each string, "
                         f"and dac5 selects among {TAPS}")
    unit = read_size(sizes)
    values = {
        "HEADER": corners.header(corner),
        "BIAS": Path(bias_netlist).resolve(),
        "DAC5": Path(dac5_netlist).resolve(),
        "VDD": f"{corner.vdd:g}",
        **bias_placement(design, bias),
        "DAC_NODES": " ".join("vddd" if port == "vdd" else "0" if port == "vss" else port for port in dac5_ports()),
        "LOAD1": f"{load(unit, '1'):.6g}",
        "LOAD2": f"{load(unit, '2'):.6g}",
        "CODES": " ".join(str(code) for code in range(TAPS)),
        "FLOW": f"{PROBE_HZ[0]:g}",
        "FHIGH": f"{PROBE_HZ[1]:g}",
    }
    return fill((BENCHES / DECK).read_text(), values)


def run(design, sizes, bias_netlist, dac5_netlist, corner, folder):
    """Every code of both trees on the bias cell, every res_xhigh_po restored, in one ngspice run at a corner."""
    folder = Path(folder)
    try:
        text = Path(bias_netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the bias cell {bias_netlist}: {error.strerror}") from None
    if not Path(dac5_netlist).is_file():
        raise BenchError(f"no dac5 netlist at {dac5_netlist}")
    restored = folder / "bias_restored.spice"
    filled = deck(design, sizes, restored, dac5_netlist, corner)
    folder.mkdir(parents=True, exist_ok=True)
    restored.write_text(restore(text))
    return read_run(ngspice.run(filled, folder), corner.name)


def read_run(done, corner):
    """The figures of a run from its log: one value of each at every code, printed in the order of the codes."""
    codes = done.printed("code")
    if codes != [float(code) for code in range(TAPS)]:
        raise BenchError(f"{done.folder}: ngspice printed the codes {codes}, not 0 to {TAPS - 1} in order")

    def column(name):
        found = done.printed(name)
        if len(found) != TAPS:
            raise BenchError(f"{done.folder}: ngspice printed {len(found)} values of {name}, not one at each of "
                             f"the {TAPS} codes")
        return found

    for chain in CHAINS:
        vgate = column(f"vgate{chain}_v")
        if max(vgate) - min(vgate) > STATE_SPREAD_V:
            raise BenchError(f"{done.folder}: vgate{chain} spans {(max(vgate) - min(vgate)) * 1e6:.1f} uV over the "
                             f"codes, more than {STATE_SPREAD_V * 1e6:g} uV, so the bias cell did not hold one state")
    figures = {key: {chain: column(name.format(chain=chain)) for chain in CHAINS} for key, name in FIGURES.items()}
    return PassResult(corner, supply=column("dac_a"), **figures)


# CHECKS

def worst(results, figure, chains=CHAINS):
    """The greatest value of figure(result, chain) over every corner and chain, at its code, as (value, where).

    With chains None, figure(result, None) is one value for the cell at each code.
    """
    if not results:
        raise BenchError("no corner to judge")
    found = None
    for name, result in results.items():
        for chain in chains or (None,):
            values = figure(result, chain)
            code = max(range(len(values)), key=lambda index: values[index])
            if found is None or values[code] > found[0]:
                found = (values[code], f"{f'chain {chain}, ' if chain else ''}code {code}, {name}")
    return found


def verdicts(results, choices):
    """The pass bench's design targets of [dac5] over every corner, each with where its figure was found."""
    figures = {
        "error_share": worst(results, lambda result, chain: result.error_shares(chain)),
        "path_share": worst(results, lambda result, chain: result.path_shares(chain)),
        "settle_s": worst(results, lambda result, chain: result.settling(chain, choices.error_share)),
        "leakage_a": worst(results, lambda result, chain: result.leakage(), chains=None),
    }
    return {name: Verdict(figure, getattr(choices, name), where) for name, (figure, where) in figures.items()}


def corner_rows(result, choices):
    """One line of figures for each chain at a corner."""
    rows = []
    for chain in CHAINS:
        taps, steps = result.figure("taps", chain), result.steps(chain)
        errors = [abs(value) for value in result.figure("errors", chain)]
        paths = result.figure("paths", chain)
        slowest = max(result.settling(chain, choices.error_share))
        rows.append(f"{result.corner:<9} {chain:>5}  {taps[0]:.4f} to {taps[-1]:.4f}  {min(steps) * 1e3:9.3f}  "
                    f"{max(errors) * 1e6:10.3f}  {max(result.error_shares(chain)):7.5f}  "
                    f"{max(paths) / 1e3:7.2f} ({paths.index(max(paths)):>2})  {max(result.path_shares(chain)):7.4f}  "
                    f"{max(result.figure('sources', chain)) / 1e3:9.1f}  "
                    f"{max(result.figure('capacitance', chain)) * 1e12:6.3f}  {slowest * 1e6:6.2f}")
    return rows


HEADING = ("corner    chain  taps (V)          least step  worst error  error    worst path    path     tap's own  "
           "vctrl   settle\n"
           "                                   (mV)        (uV)         share    (kOhm) (code) share    (kOhm)     "
           "(pF)    (us)")

LABELS = {
    # label, scale, unit, format
    "error_share": ("largest error of vctrl against the least step", 1, "", ".5f"),
    "path_share": ("largest selected path against the tap's own resistance", 1, "", ".4f"),
    "settle_s": ("slowest settling across the string", 1e6, " us", ".2f"),
    "leakage_a": ("largest static supply of dac5", 1e9, " nA", ".4f"),
}


def target_lines(verdicts):
    lines = []
    for name, verdict in verdicts.items():
        label, scale, unit, style = LABELS[name]
        lines.append(f"  {label} ({verdict.where}): {verdict.figure * scale:{style}}{unit}, at most "
                     f"{verdict.limit * scale:g}{unit}{'' if verdict.met else ', MISSED'}")
    return lines


def leakage_line(results):
    return "dac5's static supply, greatest over the codes (nA): " + ", ".join(
        f"{name} {max(result.leakage()) * 1e9:.4f}" for name, result in results.items())
