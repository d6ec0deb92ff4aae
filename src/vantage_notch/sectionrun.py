import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice, trim
from .benchdeck import (BENCHES, BITS, NODESETS, BenchError, bit_lines, committed, fill, is_part,
                        noise_parts, read_wrdata, thd_of)
from .output import note
from .restore import restore

TOP = "biquad1m"
INSTANCE = "xdut"
SUB_CELLS = ("pair_cc", "gm_unit", "gm_unit_iso", "bias", "gm_in", "cmfb_x", "cmfb_y", "dac5")
THD_FREQUENCY = 100e3
THD_AMPLITUDE = 0.025           # V peak at inp against cm; inn moves the other way: 100 mVpp differential
THD_PERIODS = (1, 2)            # settle one period, then analyse one
THD_STEPS = 200                 # per period, the plan's largest step
NOISE_FREQUENCY = 100e3
BODE = (20, 10.0, 10e6)         # points per decade, first and last frequency
CM_BAND = 0.05                  # V, the common mode of X and of Y against the sizes file's value
SUPPLY_FLOOR = 0.5              # of the tails and bias cell that the sizes file gives at the corner
SUPPLY_CEILING = 3.0            # of the same
PROBES = ("xp", "xn", "yp", "yn")
DEPTH_FIT_DB = 3.0              # the fit's vertex lies below the window's least point by at most this
# ngspice only warns about these, and each would leave a figure that is not what it claims
LOG_FAULTS = (("nodeset on non-existent node", "a nodeset names a node that the netlist lacks"),
              ("transient op started", "the operating point came from ngspice's transient fallback"))
FIGURES = ("notch_khz", "code", "step_max_pct", "depth_db", "idd_per_gm_ua", "out_100k_nv", "thd_dbc")


# THE NETLIST AT HAND

def statements(text):
    """Lines of a SPICE text with continuations joined, comments and blank lines dropped, in lower case."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return [line.lower() for line in joined]


ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "m": 4, "e": 4, "g": 4, "f": 2, "h": 2}


def element_nodes(words):
    """The nodes of one element line."""
    kind = words[0][0]
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1]
    count = ELEMENT_NODES.get(kind)
    if count is None:
        raise BenchError(f"the netlist has an element {words[0]} of a kind the bench does not read")
    return words[1:1 + count]


@dataclass(frozen=True)
class Subckt:
    ports: tuple
    nets: frozenset
    instances: dict            # instance name -> subcircuit name


def subcircuits(text):
    """Every subcircuit of a SPICE text by name."""
    found, current, body = {}, None, []
    for line in statements(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {words[1]} opens inside {current[0]}")
            ports = tuple(word for word in words[2:] if "=" not in word)
            current, body = (words[1], ports), []
        elif words[0] == ".ends":
            if current is None:
                raise BenchError("the netlist closes a subcircuit it never opened")
            name, ports = current
            nets, instances = set(ports), {}
            for element in body:
                nets.update(element_nodes(element))
                if element[0][0] == "x":
                    instances[element[0]] = [word for word in element[1:] if "=" not in word][-1]
            found[name] = Subckt(ports, frozenset(nets), instances)
            current = None
        elif current is not None and not words[0].startswith("."):
            body.append(words)
    if current is not None:
        raise BenchError(f"subcircuit {current[0]} is never closed")
    return found


def net_name(cells, net):
    """A net of biquad1m, as hierarchical 'inst.net' or plain, in the form of the netlist at hand.

    The schematic keeps its hierarchy (xdut.xcx.cm); a flat extraction
    names an inner net with underscores (xdut.xcx_cm). A net that neither
    form has fails.
    """
    top = cells.get(TOP)
    if top is None:
        raise BenchError(f"the netlist defines no subcircuit {TOP}")
    net = net.lower()
    if "." not in net:
        if net not in top.nets:
            raise BenchError(f"{TOP} has no net {net}")
        return f"{INSTANCE}.{net}"
    instance, inner = net.split(".", 1)
    cell = cells.get(top.instances.get(instance, ""))
    if cell is not None and inner in cell.nets:
        return f"{INSTANCE}.{net}"
    flat = net.replace(".", "_")
    if flat in top.nets:
        return f"{INSTANCE}.{flat}"
    raise BenchError(f"{TOP} has no net {net}, neither inside instance {instance} nor as {flat}")


# THE RUN

def prepare(setting, cells_folder="cells"):
    """The run folder's netlists, every res_xhigh_po restored: the cells that the netlist at hand does not
    define, then the netlist itself. Returns the subcircuits of all of them."""
    folder = setting.folder / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(setting.netlist).read_text()
    own = subcircuits(text)
    paths, found = [], dict(own)
    for name in SUB_CELLS:
        if name in own:
            continue
        source = Path(cells_folder) / f"{name}.spice"
        if not source.is_file():
            raise BenchError(f"no netlist of {name} at {source}")
        cell = source.read_text()
        found.update({key: value for key, value in subcircuits(cell).items() if key not in own})
        (folder / f"{name}.spice").write_text(restore(cell))
        paths.append(folder / f"{name}.spice")
    (folder / "dut.spice").write_text(restore(text))
    paths.append(folder / "dut.spice")
    return paths, found


def deck(setting, design, values, paths, found, python, periods=THD_PERIODS):
    corner = setting.corner
    nodeset = " ".join(f"v({net_name(found, net)})={values.nodes[key]:.6g}" for net, key in NODESETS)
    probes = "print v(outp) v(outn) " + " ".join(f"v({net_name(found, net)})" for net in PROBES)
    points, low, high = trim.COARSE
    least, most = supply_band(values)
    period = 1 / THD_FREQUENCY
    source = Path(__file__).resolve().parents[1]
    choose = (f"PYTHONPATH={source} {python} -m vantage_notch.sectionrun {Path(setting.folder).resolve()} "
              f"{design.targets.notch_hz:.9g}")
    return fill((BENCHES / "section.sp").read_text(), {
        "HEADER": setting.header_text().rstrip(),
        "INCLUDES": "\n".join(f".include {Path(path).resolve()}" for path in paths),
        "VDD": f"{setting.vdd:g}",
        "TRIM_SOURCES": "\n".join(f"Vtrim{bit} trim{bit} 0 0" for bit in range(BITS)),
        "ICM": f"{design.operating.output_cm:g}",
        "AMPLITUDE": f"{THD_AMPLITUDE:g}",
        "FTHD": f"{THD_FREQUENCY:g}",
        "NODESET": nodeset,
        "LAST": str(trim.LAST),
        "BITS": "\n  ".join(bit_lines(corner.vdd)),
        "COARSE": f"{points} {low:g} {high:g}",
        "FINE_POINTS": str(trim.FINE_POINTS),
        "FINE_LOW": f"{1 - trim.FINE_SPAN:g}",
        "FINE_HIGH": f"{1 + trim.FINE_SPAN:g}",
        "CHOOSE": choose,
        "SUPPLY_LEAST": f"{least:.6g}",
        "SUPPLY_MOST": f"{most:.6g}",
        **{net.upper(): net_name(found, net) for net in PROBES},
        "PROBES": probes,
        "BODE": f"{BODE[0]} {BODE[1]:g} {BODE[2]:g}",
        "FNOISE": f"{NOISE_FREQUENCY:g}",
        "TSTEP": f"{period / THD_STEPS:.6g}",
        "TSTOP": f"{periods[1] * period:.6g}",
    })


# THE CHOICE, run by the deck between the sweep and the measurements

def raw_scalar(name, value):
    """An ngspice text raw file of one real point holding one vector."""
    return ("Title: vantage-notch section bench\nDate: none\nPlotname: choice\nFlags: real\nNo. Variables: 2\n"
            f"No. Points: 1\nVariables:\n\t0\tindex\tnotype\n\t1\t{name}\tnotype\nValues:\n 0\t0\n\t{value!r}\n\n")


def choose(folder, target):
    """The search of vantage_notch.trim over the sweep's notches, written for the deck to load."""
    notches = [notch.frequency for notch in trim.read_sweep(folder)]
    found = trim.search_sweep(notches, target)
    (Path(folder) / "chosen.raw").write_text(raw_scalar("chosen", float(found.code)))
    return found


# FIGURES

@dataclass
class Result:
    code: int
    notch: float               # Hz
    out_of_range: str | None
    notches: list              # Hz, every code
    steps: object              # trim.Steps
    supply: float              # A
    nodes: dict                # probe -> V
    bode: np.ndarray           # frequency, abs(H), phase in degrees
    depth: float               # abs(H) at the fitted notch of the chosen code
    least: float               # the least abs(H) of the chosen code's window
    noise: float               # V/rtHz at NOISE_FREQUENCY
    noise_parts: dict          # instance -> V^2/Hz
    thd: float                 # dBc
    harmonics: dict
    fallbacks: tuple = ()      # (code, supply) of each code whose first operating point was wrong

    def figures(self):
        return {
            "notch_khz": self.notch / 1e3,
            "code": float(self.code),
            "step_max_pct": self.steps.largest,
            "depth_db": 20 * math.log10(self.bode[0, 1] / self.depth),
            "idd_per_gm_ua": self.supply / 4 * 1e6,
            "out_100k_nv": self.noise * 1e9,
            "thd_dbc": self.thd,
        }


def check_log(log):
    lowered = log.lower()
    for text, meaning in LOG_FAULTS:
        if text in lowered:
            raise BenchError(f"ngspice: {meaning} ('{text}')")


def supply_band(values):
    """The least and greatest supply of an operating point of the section: half and three times what its tails
    and bias cell draw at the corner by the sizes file."""
    drawn = 6 * values.tail + values.bias_supply
    return SUPPLY_FLOOR * drawn, SUPPLY_CEILING * drawn


def check_supply(supply, values, where="the section"):
    least, most = supply_band(values)
    if not supply >= least:
        raise BenchError(f"{where} draws {supply * 1e6:.4g} uA, under {least * 1e6:.3g} uA, half of what its "
                         "tails and bias cell draw at this corner, so it sits in its zero-current state")
    if not supply <= most:
        raise BenchError(f"{where} draws {supply * 1e6:.4g} uA, over {most * 1e6:.3g} uA, three times what its "
                         "tails and bias cell draw at this corner, so it is not the section's operating point")


def check_common(pair, common, values, where="the section"):
    key = f"{pair}_v"
    if not abs(common - values.nodes[key]) <= CM_BAND:
        raise BenchError(f"in {where} the common mode of {pair.upper()} sits at {common:.4f} V, more than "
                         f"{CM_BAND * 1e3:g} mV from {values.nodes[key]:.4f} V where its loop holds it")


def check_point(supply, nodes, values):
    """The operating point at the chosen code: not the zero-current state, the loops holding X and Y."""
    check_supply(supply, values)
    for pair in ("x", "y"):
        check_common(pair, (nodes[f"{pair}p"] + nodes[f"{pair}n"]) / 2, values)


def check_sweep_points(done, values):
    """Every code's operating point, as the deck read it back from its window's analysis."""
    supplies, xs, ys = (done.printed(name) for name in ("code_supply", "code_x", "code_y"))
    if not len(supplies) == len(xs) == len(ys) == trim.CODES:
        raise BenchError(f"the deck read back {len(supplies)} operating points for {trim.CODES} codes")
    for code, (supply, x, y) in enumerate(zip(supplies, xs, ys)):
        where = f"the section at code {code}"
        check_supply(supply, values, where)
        check_common("x", x, values, where)
        check_common("y", y, values, where)
    wrong = tuple(zip((int(code) for code in done.printed("wrong_code")), done.printed("wrong_supply")))
    if len(wrong) != done.values("fallbacks"):
        raise BenchError(f"the deck counted {done.values('fallbacks'):g} codes run again, and named {len(wrong)}")
    return wrong


def instance_of(name):
    """The instance of biquad1m that a noise vector's device sits in, or 'devices' on a flat netlist."""
    path = re.split(r"[._]", name.lower(), maxsplit=1)[1] if name.lower().startswith("onoise") else name
    parts = path.split(".")
    if INSTANCE in parts and parts.index(INSTANCE) + 1 < len(parts) - 1:
        return parts[parts.index(INSTANCE) + 1]
    return "devices"


def noise_by_instance(contributions):
    """V^2/Hz of each instance, each device counted once (its parts are left out)."""
    names = set(contributions)
    found = {}
    for name, density in contributions.items():
        if is_part(name, names):
            continue
        group = instance_of(name)
        found[group] = found.get(group, 0.0) + density ** 2
    return found


def read_result(folder, done, values, target, periods=THD_PERIODS):
    folder = Path(folder)
    notches = trim.read_sweep(folder)
    frequencies = [notch.frequency for notch in notches]
    found = trim.search_sweep(frequencies, target)
    chosen = done.values("chosen")
    if chosen != found.code:
        raise BenchError(f"the deck measured at code {chosen:g}, vantage_notch.trim chooses {found.code}")
    visited = done.printed("trim_code")
    if visited != [float(code) for code in range(trim.CODES)]:
        raise BenchError(f"the sweep measured codes {[int(code) for code in visited]}, not 0 to {trim.LAST}")
    fallbacks = check_sweep_points(done, values)
    steps = trim.sweep_steps(frequencies)
    supply = done.values("supply")
    nodes = {net: done.values(f"v({INSTANCE}.{net})") for net in PROBES}
    nodes.update({net: done.values(f"v({net})") for net in ("outp", "outn")})
    check_point(supply, nodes, values)
    bode = read_wrdata(folder / "bode.txt", 3, "frequency, abs(H) and phase")
    contributions, total = noise_parts(folder / "noise.raw")
    thd, harmonics = thd_of(folder / "thd.txt", THD_FREQUENCY, periods)
    window = trim.read_response(trim.fine_file(folder, found.code), trim.FINE_POINTS)[1]
    return Result(found.code, found.notch, found.out_of_range, frequencies, steps, supply, nodes, bode,
                  notches[found.code].depth, float(window.min()), total, noise_by_instance(contributions), thd,
                  harmonics, fallbacks)


def run(setting, design, sizes, python=sys.executable, periods=THD_PERIODS):
    """One section run in one ngspice process: the figures, or a failure that names what went wrong.

    Between the sweep and the measurements the deck runs this module through
    ngspice's shell command, so that the code comes from the search of
    vantage_notch.trim.
    """
    values = committed(sizes, setting.corner.name)
    folder = Path(setting.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob("coarse*.txt"), *folder.glob("fine*.txt"), folder / "chosen.raw"]:
        stale.unlink(missing_ok=True)
    paths, found = prepare(setting)
    text = deck(setting, design, values, paths, found, python, periods)
    note(f"section at {setting}: ngspice started in {folder}")
    try:
        done = ngspice.run(text, folder)
    except ngspice.SimulationError as error:
        # the sweep's own reason, such as no notch, says more than the load that failed after it
        if not (folder / "chosen.raw").exists():
            trim.search_sweep([notch.frequency for notch in trim.read_sweep(folder)], design.targets.notch_hz)
        raise BenchError(str(error)) from None
    check_log(done.log)
    result = read_result(folder, done, values, design.targets.notch_hz, periods)
    if not result.steps.rising:
        falls = [code for code, step in enumerate(result.steps.steps) if not step > 0]
        raise BenchError(f"the notch does not rise with every code: it falls or stays from code {falls[0]} to "
                         f"{falls[0] + 1} ({result.steps.steps[falls[0]]:+.3f} %)")
    return result


# HAND CHECKS, each kind of figure once against a second reading or a sum

def depth_check(result):
    """The depth from two gains read as they are, abs(H) at the first point of the response and the least point
    of the chosen code's window, which the fitted vertex can only undercut, and by at most DEPTH_FIT_DB."""
    fitted = result.figures()["depth_db"]
    read = 20 * math.log10(result.bode[0, 1] / result.least)
    if not read <= fitted + 1e-9 <= read + DEPTH_FIT_DB:
        raise BenchError(f"the depth is {fitted:.2f} dB from the fit but {read:.2f} dB from the window's least "
                         f"point; the fit may lower it by 0 to {DEPTH_FIT_DB:g} dB")
    return fitted, read


def supply_estimate(values, vdd, output_cm, r_p, loops):
    """The section's supply as the sum of its cells' currents: two tails of each gm_unit and the bias cell as the
    sizes file has them, gm_in's two loads carrying (vdd - output) / R_P, and both loops' current."""
    return 6 * values.tail + values.bias_supply + 2 * (vdd - output_cm) / r_p + loops


def notch_estimate(gm2, gm3, c_f, c_l):
    """f_z = sqrt(Gm2 Gm3 / (C_F C_L)) / 2 pi, with C_L per half circuit."""
    for name, value in (("Gm2", gm2), ("Gm3", gm3), ("C_F", c_f), ("C_L", c_l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise BenchError(f"{name} is {value!r}")
    return math.sqrt(gm2 * gm3 / (c_f * c_l)) / (2 * math.pi)


# PLOTS

def plot(result, folder, title):
    """A Bode plot, the output noise by instance and the sweep's notches, as PNG files in the run folder."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    figure, (magnitude, phase) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 6))
    frequency = result.bode[:, 0]
    magnitude.semilogx(frequency, 20 * np.log10(result.bode[:, 1]))
    magnitude.axvline(result.notch, color="grey", linestyle=":")
    magnitude.set_ylabel("abs(H) (dB)")
    magnitude.set_title(f"{title}: code {result.code}, notch {result.notch / 1e3:.1f} kHz")
    phase.semilogx(frequency, result.bode[:, 2])
    phase.set_ylabel("phase (degrees)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "bode.png", dpi=100)
    pyplot.close(figure)

    figure, axes = pyplot.subplots(figsize=(7, 4))
    names = sorted(result.noise_parts, key=result.noise_parts.get, reverse=True)
    axes.bar(names, [result.noise_parts[name] * 1e18 for name in names])
    axes.set_ylabel(f"output noise at {NOISE_FREQUENCY / 1e3:g} kHz (nV^2/Hz)")
    axes.set_title(f"{title}: {result.noise * 1e9:.1f} nV/rtHz in all")
    figure.tight_layout()
    figure.savefig(folder / "noise.png", dpi=100)
    pyplot.close(figure)

    figure, axes = pyplot.subplots(figsize=(7, 4))
    axes.plot(range(trim.CODES), [notch / 1e3 for notch in result.notches], marker="o")
    axes.axhline(1000, color="grey", linestyle=":")
    axes.set_xlabel("trim code")
    axes.set_ylabel("notch (kHz)")
    axes.set_title(f"{title}: largest step {result.steps.largest:.2f} %")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "sweep.png", dpi=100)
    pyplot.close(figure)


def main(argv):
    """The deck's shell step: python -m vantage_notch.sectionrun FOLDER TARGET_HZ."""
    if len(argv) != 2:
        print("usage: python -m vantage_notch.sectionrun FOLDER TARGET_HZ", file=sys.stderr)
        return 2
    try:
        found = choose(argv[0], float(argv[1]))
    except (BenchError, ValueError, OSError) as error:
        print(f"vantage-notch section: {error}", file=sys.stderr)
        return 1
    print(f"vantage_notch.trim chose code {found.code}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
