import math
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import corners, ngspice, trim
from .benchdeck import (BENCHES, BITS, NODESETS, BenchError, bias_placement, bit_lines, check_common_modes,
                        committed, fill, section_cells)
from .bias import read_bias_size
from .biquad import solve
from .cmfb import floating_cl, mim_side
from .output import note
from .restore import restore
from .transconductor import gm_unit_name

# The zero-current state of the bias cell also solves the DC equations and draws some nA, so a code's
# operating point fails under this fraction of the bias cell's committed supply at the corner.
SUPPLY_FLOOR = 0.5
VBN_TOLERANCE = 0.01       # V, a code's vbn against the first code's, which no code moves
NODES = ("xp", "xn", "yp", "yn", "vcm", "vbn")
SENSE = "@m.xsense.msky130_fd_pr__nfet_01v8[vgs]"


def dac_ports():
    return ([f"trim{bit}" for bit in range(BITS)] + [f"ctrl{chain}_{code}" for chain in "12" for code in range(trim.CODES)]
            + ["vctrl1", "vctrl2", "vdd", "vss"])


def levels(code, vdd):
    """Each trim bit's voltage for a code, 0 or the supply."""
    if not 0 <= code <= trim.LAST:
        raise BenchError(f"trim code {code} lies outside 0 to {trim.LAST}")
    return [vdd if code >> bit & 1 else 0.0 for bit in range(BITS)]


@dataclass(frozen=True)
class Bench:
    """The section core's cells with dac5 in one folder, ready for runs at any code."""
    design: object
    cells: Path
    bias: object
    sizes: Path

    def deck(self, corner, first, last, seed=None):
        section = solve(self.design.targets)
        dac = " ".join("vdd" if port == "vdd" else "0" if port == "vss" else port for port in dac_ports())
        points, low, high = trim.COARSE
        start = committed(self.sizes, corner.name).nodes
        return fill((BENCHES / "section_trim.sp").read_text(), {
            "HEADER": corners.header(corner, mismatch=seed is not None, seed=seed or 1).rstrip(),
            "CELLS": str(Path(self.cells).resolve()),
            "GM1_CELL": gm_unit_name(self.bias.gm1_well == "isolated"),
            "VDD": f"{corner.vdd:g}",
            "BIAS_NODES": bias_placement(self.design, self.bias)["BIAS_NODES"],
            "TRIM_SOURCES": "\n".join(f"Vtrim{bit} trim{bit} 0 {level:g}"
                                      for bit, level in enumerate(levels(first, corner.vdd))),
            "DAC_NODES": dac,
            "NODESET": " ".join(f"v({net})={start[key]:.6g}" for net, key in NODESETS),
            "ICM": f"{self.design.operating.output_cm:g}",
            "CF_SIDE": f"{mim_side(section.c_f):g}",
            "CL_SIDE": f"{mim_side(floating_cl(section, self.design.cmfb) / 2):g}",
            "SENSE": SENSE,
            "FIRST": str(first),
            "LAST": str(last),
            "BITS": "\n  ".join(bit_lines(corner.vdd)),
            "NODES": "print " + " ".join(f"v({node})" for node in NODES),
            "COARSE": f"{points} {low:g} {high:g}",
            "FINE_POINTS": str(trim.FINE_POINTS),
            "FINE_LOW": f"{1 - trim.FINE_SPAN:g}",
            "FINE_HIGH": f"{1 + trim.FINE_SPAN:g}",
            "BIAS_LEAST": f"{SUPPLY_FLOOR * committed_supply(self.sizes, corner.name):.6g}",
        })

    def run(self, corner, folder, first, last, seed=None):
        """One ngspice process over codes first to last, each with its operating point checked."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for stale in [*folder.glob("coarse*.txt"), *folder.glob("fine*.txt")]:
            stale.unlink()
        done = ngspice.run(self.deck(corner, first, last, seed), folder)
        check_points(done, range(first, last + 1), committed_supply(self.sizes, corner.name), folder)
        return done

    def fresh(self, corner, folder, target, seed=None):
        """The search on one process per code; returns the search and the notch of every code tried."""
        notches = {}

        def measure(code):
            place = Path(folder) / f"code{code}"
            started = time.monotonic()
            self.run(corner, place, code, code, seed)
            notches[code] = trim.read_code(place, code)
            note(f"trim at {corner.name}: code {code}, notch {notches[code].frequency / 1e3:.3f} kHz, "
                 f"in {time.monotonic() - started:.0f} s")
            return notches[code].frequency

        return trim.search(measure, target), notches

    def sweep(self, corner, folder, seed=None):
        """Every code in one process, each window placed on the last code's notch."""
        started = time.monotonic()
        self.run(corner, folder, 0, trim.LAST, seed)
        found = trim.read_sweep(folder)
        note(f"trim sweep at {corner.name}: codes 0 to {trim.LAST} in {time.monotonic() - started:.0f} s")
        return found


def prepare(design, sizes, dac5, folder):
    """The section core's cells from a sizes file and dac5's netlist, every res_xhigh_po restored."""
    dac5 = Path(dac5)
    if not dac5.is_file():
        raise BenchError(f"no dac5 netlist at {dac5}")
    text = dac5.read_text()
    if not any(line.lower().split()[:2] == [".subckt", "dac5"] for line in text.splitlines() if line.strip()):
        raise BenchError(f"{dac5} holds no subcircuit dac5")
    taps = read_bias_size(sizes).codes
    if taps != trim.CODES:
        raise BenchError(f"the bias cell of {sizes} has {taps} code taps, the trim needs {trim.CODES}")
    cells, bias, _ = section_cells(design, sizes, folder)
    (cells / "dac5.spice").write_text(restore(text))
    return Bench(design, cells, bias, Path(sizes))


def committed_supply(sizes, corner):
    """The bias cell's supply current at a corner, as `vantage-notch size` wrote it into the sizes file."""
    try:
        data = tomllib.loads(Path(sizes).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the committed operating values in {sizes}: {error}") from None
    value = data.get("operating", {}).get(corner, {}).get("supply_a")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
        raise BenchError(f"{sizes} holds no bias supply at corner {corner}, found {value!r}")
    return float(value)


def check_points(done, codes, bias_supply, folder):
    """The first code's operating point and every code's vbn: not the zero-current state, the loops holding X and Y."""
    codes = list(codes)
    drawn = done.values("bias_supply")
    if not drawn >= SUPPLY_FLOOR * bias_supply:
        raise BenchError(f"{folder}: at code {codes[0]} the bias cell draws {drawn * 1e6:.3g} uA, under "
                         f"{SUPPLY_FLOOR:.0%} of its committed {bias_supply * 1e6:.3g} uA, so it sits in its "
                         "zero-current state")
    nodes = {node: done.values(f"v({node})") for node in NODES}
    try:
        check_common_modes(nodes)
    except BenchError as error:
        raise BenchError(f"{folder}: at code {codes[0]} {error}") from None

    visited = done.printed("trim_code")
    if visited != [float(code) for code in codes]:
        raise BenchError(f"{folder}: ngspice measured codes {[int(code) for code in visited]}, "
                         f"not {codes[0]} to {codes[-1]}")
    sensed = done.printed("sensed_vbn")
    if len(sensed) != len(codes):
        raise BenchError(f"{folder}: ngspice printed vbn {len(sensed)} times for {len(codes)} codes")
    drawn_at = done.printed("code_bias")
    if len(drawn_at) != len(codes):
        raise BenchError(f"{folder}: ngspice printed the bias cell's supply {len(drawn_at)} times for {len(codes)} codes")
    for code, value in zip(codes, drawn_at):
        if not value >= SUPPLY_FLOOR * bias_supply:
            raise BenchError(f"{folder}: at code {code} the bias cell draws {value * 1e6:.3g} uA, under "
                             f"{SUPPLY_FLOOR:.0%} of its committed {bias_supply * 1e6:.3g} uA")
    for code, value in zip(codes, sensed):
        if not abs(value - nodes["vbn"]) <= VBN_TOLERANCE:
            raise BenchError(f"{folder}: at code {code} vbn sits at {value:.4f} V against {nodes['vbn']:.4f} V at "
                             f"code {codes[0]}, so the bias cell has left its operating point")
