import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields, replace
from pathlib import Path

from . import biasbench, cellbench, corners, gmid, spread
from .bias import BiasDevices, BiasSize, bias_spice, worst
from .design import T0
from .layout.cells import PairSize, pair_cc
from .output import generated, note
from .transconductor import GmUnitSize, gm_unit_spice

SATURATED = ("m3", "m5", "pair")


class SizingError(RuntimeError):
    pass


@dataclass
class Attempt:
    tail_gm_id: float
    load_gm_id: float
    size: GmUnitSize
    summary: spread.Summary
    worst_margin: float
    worst_margin_at: str
    results: dict

    @property
    def accepted(self):
        return self.worst_margin_at is not None and self.worst_margin >= 0


def write_cells(size, folder, generator="vantage-notch size", bias=None):
    """Schematics of gm_unit and its pair for a size, in a folder, and of the bias cell if given.

    The bias cell is written with its res_xhigh_po restored, as every bench needs it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gm_unit.spice").write_text(gm_unit_spice(size, generator))
    pair = pair_cc(PairSize(size.pair_w, size.pair_l, size.pair_fingers))
    (folder / "pair_cc.spice").write_text(pair.spice)
    if bias is not None:
        (folder / "bias_schematic.spice").write_text(bias_spice(bias, generator))
        biasbench.restored(folder / "bias_schematic.spice", folder, "bias.spice")
    return folder


# BIAS CELL

def bias_size(design, size):
    """The bias cell's devices: the chosen ones, the vbn diode from the tail, the vcm divider from the common mode."""
    cell = design.bias_cell
    lower = round(cell.vcm_divider_l * design.operating.core_cm / design.supply, 2)
    chosen = {item.name: getattr(cell, item.name) for item in fields(BiasDevices)}
    return BiasSize(**chosen, diode_w=size.tail_w, diode_l=size.tail_l,
                    vcm_upper_l=round(cell.vcm_divider_l - lower, 2), vcm_lower_l=lower)


@dataclass
class BiasPoint:
    corner: str
    vdd: float
    values: dict           # tail_a, string_a, vcm_v, supply_a
    devices: dict          # current source -> vds, vdsat
    margins: dict          # current source -> volts past its need


def bias_points(bias, size, design, folder, jobs=2, supplies=None):
    """The bias cell's operating point at every corner at the corner's supply, and at tt at other supplies."""
    folder = Path(folder)
    netlist = folder / "bias_schematic.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(bias_spice(bias, "vantage-notch size"))
    loads = biasbench.loads_of(size, design.bias_cell)
    cases = [(corner, corner.vdd) for corner in corners.read()]
    typical = corners.by_name("tt")
    cases += [(typical, vdd) for vdd in (supplies or ())]

    def one(case):
        corner, vdd = case
        values, devices, margins = biasbench.operating(bias, loads, corner, netlist,
                                                       folder / f"{corner.name}_{vdd:g}", vdd)
        name, margin = worst(margins)
        note(f"    bias at {corner.name}, {vdd:g} V: tail {values['tail_a'] * 1e6:.3f} uA, "
             f"vcm {values['vcm_v']:.4f} V, least headroom {margin * 1e3:+.0f} mV ({name})")
        return BiasPoint(corner.name, vdd, values, devices, margins)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, cases))


def snap_um(value, grid=0.01):
    """Round a width up to a grid in um."""
    return round(math.ceil(value / grid - 1e-9) * grid, 6)


def first_size(design, nfet, pfet, tail_gm_id, load_gm_id, tune_w):
    """Widths from the gm/ID tables at tt, 27 C, for one choice of current-source gm/ID."""
    choices, common_mode = design.sizing, design.operating.core_cm
    current = design.bias.tail_current
    # the pair's source from a first guess of its V_DS and V_SB, then the pair at that source
    source = common_mode - nfet.lookup(choices.pair_gm_id, choices.pair_l, 0.7, 0.5).vgs
    pair = nfet.lookup(choices.pair_gm_id, choices.pair_l, common_mode - source, source)
    tail = nfet.lookup(tail_gm_id, choices.tail_l, source, 0.0)
    load = pfet.lookup(load_gm_id, choices.load_l, design.supply - common_mode, 0.0)
    finger_grid = 0.01 * choices.pair_fingers
    return GmUnitSize(
        pair_w=snap_um(current / pair.id_per_w, finger_grid), pair_l=choices.pair_l,
        pair_fingers=choices.pair_fingers,
        tail_w=snap_um(current / tail.id_per_w), tail_l=choices.tail_l,
        load_w=snap_um(current / load.id_per_w), load_l=choices.load_l,
        tune_w=snap_um(tune_w), tune_l=choices.tune_l,
        fixed_w=choices.fixed_w, fixed_l=choices.fixed_l,
    )


def gm_at_middle(size, design, folder):
    cells = write_cells(size, Path(folder) / "cells")
    common_mode = design.operating.core_cm
    result = cellbench.run_gm_unit(size, design.bias, corners.by_name("tt"), Path(folder) / "tt", cells,
                                   common_mode, common_mode)
    note(f"    M9 and M10 at {size.tune_w:g} um: Gm {result.gm_middle * 1e6:.3f} uS at tt")
    return result.gm_middle


def within_tolerance(value, target, tolerance):
    return abs(value / target - 1) <= tolerance


def tune(size, design, folder, measure=gm_at_middle):
    """Width of M9 and M10 that gives the unit Gm at the middle code at tt, by secant steps in log-log."""
    choices = design.sizing
    target = design.targets.unit_gm_siemens
    least, greatest = choices.tune_width
    widths = [size.tune_w, size.tune_w * 1.5]
    values = [measure(replace(size, tune_w=w), design, Path(folder) / f"step{i}") for i, w in enumerate(widths)]
    for step in range(choices.tune_steps):
        (w0, w1), (g0, g1) = widths[-2:], values[-2:]
        if g1 == g0:
            raise SizingError(f"Gm does not move with the width of M9 ({w0} and {w1} um)")
        slope = math.log(g1 / g0) / math.log(w1 / w0)
        guess = w1 * math.exp(math.log(target / g1) / slope)
        guess = snap_um(min(max(guess, least), greatest))
        if guess in widths[-2:]:
            break
        widths.append(guess)
        values.append(measure(replace(size, tune_w=guess), design, Path(folder) / f"step{step + 2}"))
    best = min(range(len(widths)), key=lambda i: abs(values[i] / target - 1))
    if not within_tolerance(values[best], target, choices.tune_tolerance):
        raise SizingError(f"M9 widths from {min(widths)} to {max(widths)} um reach Gm "
                          f"{values[best] * 1e6:.2f} uS at best, not {target * 1e6:.2f} uS "
                          f"within {choices.tune_tolerance:.0%}")
    return replace(size, tune_w=widths[best]), values[best]


def worst_margin(results, minimum):
    """Smallest V_DS - V_DSAT less the required margin over saturated devices and corners, and where."""
    worst, where = math.inf, None
    for name, result in results.items():
        for device, margin in result.margins().items():
            if device in SATURATED and margin - minimum < worst:
                worst, where = margin - minimum, f"{device} at {name}"
    return worst, where


def size_gm_unit(design, folder, jobs=2, tables="tables"):
    """Size gm_unit for Gm2 by gm/ID, quietest current sources first, and simulate it at every corner.

    Returns the accepted attempt and every attempt made; each attempt's
    M9 width is tuned by simulation to the unit Gm at the middle code.
    """
    choices = design.sizing
    common_mode = design.operating.core_cm
    nfet = gmid.load("nfet_01v8", "tt", tables)
    pfet = gmid.load("pfet_01v8", "tt", tables)
    attempts = []
    for index, (tail_gm_id, load_gm_id) in enumerate(choices.source_gm_id):
        note(f"attempt {index + 1} of {len(choices.source_gm_id)}: tails at gm/ID {tail_gm_id:g}, "
             f"loads at {load_gm_id:g}")
        work = Path(folder) / f"attempt{index}"
        size = first_size(design, nfet, pfet, tail_gm_id, load_gm_id, tune_w=1.0)
        size, _ = tune(size, design, work / "tune")
        cells = write_cells(size, work / "cells")
        results = spread.run(size, design.bias, cells, work / "corners", common_mode, common_mode, jobs)
        margin, where = worst_margin(results, choices.min_margin)
        note(f"    worst margin {margin + choices.min_margin:+.3f} V ({where})")
        attempt = Attempt(tail_gm_id, load_gm_id, size, spread.summary_of(results, design.study), margin, where,
                          results)
        attempts.append(attempt)
        if attempt.accepted:
            return attempt, attempts
    raise SizingError("no choice of current-source gm/ID leaves the saturation margin at every corner: "
                      + "; ".join(f"{a.tail_gm_id:g}/{a.load_gm_id:g}: {a.worst_margin + choices.min_margin:+.3f} V "
                                  f"({a.worst_margin_at})" for a in attempts))


@dataclass
class StringPoint:
    process: str
    res: str
    temp: float
    top: float
    tap: float

    @property
    def per_kelvin(self):
        return self.top / (self.temp + 273.15)


def string_points(bias, design, folder, jobs=2):
    """The stand-in string's top and tap against temperature at every resistor corner."""
    folder = Path(folder)
    netlist = folder / "bias_schematic.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(bias_spice(bias, "vantage-notch size"))
    cases = [(process, res, temp) for process, res in biasbench.STRING_CORNERS
             for temp in biasbench.STRING_TEMPERATURES]

    def one(case):
        process, res, temp = case
        top, tap = biasbench.string_point(bias, process, res, temp, netlist,
                                          folder / f"{process}_{res}_{temp:g}", design.supply)
        note(f"    stand-in string at {process}, res {res}, {temp:g} C: top {top * 1e3:.1f} mV")
        return StringPoint(process, res, temp, top, tap)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, cases))


def string_report(points):
    lines = ["", "stand-in string: two res_xhigh_po segments, each twice the string reference's resistor,",
             "on the string reference's output at 1.8 V", ""]
    lines.append("process  res    temp (C)  top (mV)  top/T (uV/K)  tap/top")
    for point in points:
        lines.append(f"{point.process:<8} {point.res:<6} {point.temp:8.0f}  {point.top * 1e3:8.1f}  "
                     f"{point.per_kelvin * 1e6:12.1f}  {point.tap / point.top:7.4f}")
    ratios = [point.per_kelvin for point in points]
    lines += ["", f"top/T spreads by {(max(ratios) / min(ratios) - 1) * 100:.2f} % over every temperature, "
                  "process and resistor corner"]
    return lines


def operating_lines(points):
    """The operating values of the bias cell at each corner at 1.8 V, as the sizes file holds them."""
    lines = []
    for point in points:
        if point.vdd != corners.by_name(point.corner).vdd:
            continue
        lines += ["", f"[operating.{point.corner}]"]
        lines += [f"{key} = {point.values[key]!r}" for key in biasbench.FIGURES + ("supply_a",)]
    return lines


def bias_report(bias, points):
    """The bias cell's part of the sizing report."""
    lines = ["", "bias cell: tail reference with no resistor, string reference over res_xhigh_po, vcm divider", ""]
    lines.append("corner    vdd (V)  tail (uA)  string (uA)  vcm (V)  supply (uA)  least headroom (mV)")
    for point in points:
        name, margin = worst(point.margins)
        values = point.values
        lines.append(f"{point.corner:<9} {point.vdd:7.2f}  {values['tail_a'] * 1e6:9.3f}  "
                     f"{values['string_a'] * 1e6:11.4f}  {values['vcm_v']:7.4f}  {values['supply_a'] * 1e6:11.3f}"
                     f"  {margin * 1e3:+8.0f} ({name})")
    lines += ["", "tail: a copy of the gm_unit tail with its drain held at the pair's source; string: the string",
              "reference's output held at the stand-in string's top; headroom: V_DS less the larger of 4 V_T and",
              "V_DSAT, for every current source of the cell", ""]
    lines.append("corner    current source    V_DS (V)  V_DSAT (V)  headroom (mV)")
    for point in points:
        if point.vdd != corners.by_name(point.corner).vdd:
            continue
        for name, values in point.devices.items():
            lines.append(f"{point.corner:<9} {name:<16} {abs(values['vds']):9.3f}  {abs(values['vdsat']):10.3f}"
                         f"  {point.margins[name] * 1e3:+13.0f}")
    return lines


DEVICE_NAMES = {"pair": "M1, M2 (pair, one finger)", "m3": "M3, M4 (tails)", "m5": "M5, M6 (loads)",
                "m7": "M7, M8 (vgate)", "m9": "M9, M10 (vctrl)"}


def report(attempt, attempts, design, generator, bias=None, points=(), strings=()):
    """Plain-text sizing report: sizes, bias law, every device at every corner, the attempts and the bias cell."""
    size = attempt.size
    choices, law = design.sizing, design.bias
    lines = [generated(generator), "",
             "gm_unit, sized for Gm2 by gm/ID at tt, 27 C, then simulated at every corner", ""]
    lines.append("device                      W (um)   L (um)")
    for label, w, l in (("M1, M2 (pair_cc, each)", size.pair_w, size.pair_l),
                        ("M3, M4 (tails)", size.tail_w, size.tail_l),
                        ("M5, M6 (loads)", size.load_w, size.load_l),
                        ("M7, M8 (vgate)", size.fixed_w, size.fixed_l),
                        ("M9, M10 (vctrl)", size.tune_w, size.tune_l)):
        lines.append(f"{label:<26} {w:8.3f} {l:8.3f}")
    lines += ["", f"pair fingers {size.pair_fingers}; tails at gm/ID {attempt.tail_gm_id:g}/V, "
                  f"loads at gm/ID {attempt.load_gm_id:g}/V, pair at gm/ID {choices.pair_gm_id:g}/V", "",
              f"bias law: tail {law.tail_current * 1e6:g} uA x (T/{T0:g} K)^{law.tail_exponent:g}, "
              f"replica {law.replica_current * 1e6:g} uA PTAT, vgate {law.fixed_overdrive:g} V PTAT above the replica,",
              f"vctrl codes {', '.join(f'{c:g}' for c in law.codes)} V PTAT above the replica; "
              f"the fixed code is the middle one, {law.middle:g} V", ""]
    lines.append("corner    Gm (uS)  noise (pA/rtHz)  supply (uA)  THD (dBc)  gout (uS)")
    for name, result in attempt.results.items():
        lines.append(f"{name:<9} {result.gm_middle * 1e6:7.2f}  {result.noise_at(design.study.noise_frequency) * 1e12:15.3f}"
                     f"  {result.supply * 1e6:11.2f}  {result.thd_dbc:9.1f}  {result.gout * 1e6:9.3f}")
    lines += ["", f"noise: (i_outp - i_outn) with both outputs shorted, at {design.study.noise_frequency / 1e3:g} kHz; "
                  "supply includes the bench's",
              "mirror reference and replica; THD of the output current for "
              f"{2 * cellbench.THD_AMPLITUDE * 1e3:g} mVpp differential at {cellbench.THD_FREQUENCY / 1e3:g} kHz", ""]
    lines.append("corner    device                      gm/ID    V_GS     V_DS   V_DSAT   margin")
    for name, result in attempt.results.items():
        for device, label in DEVICE_NAMES.items():
            values = result.devices[device]
            gm_id = values["gm"] / values["id"] if values["id"] else float("nan")
            margin = abs(values["vds"]) - abs(values["vdsat"])
            lines.append(f"{name:<9} {label:<26} {gm_id:6.2f} {abs(values['vgs']):8.3f} {abs(values['vds']):8.3f}"
                         f" {abs(values['vdsat']):8.3f} {margin:+8.3f}")
    lines += ["", "M7 to M10 work in triode, so their margin is negative by design.", "",
              "attempts, quietest current sources first (tail gm/ID / load gm/ID):"]
    for item in attempts:
        figures = item.summary.figures()
        lines.append(f"  {item.tail_gm_id:g}/{item.load_gm_id:g}: worst margin "
                     f"{item.worst_margin + choices.min_margin:+.3f} V ({item.worst_margin_at}), "
                     f"noise {figures['gm2_noise_pa']:.3f} pA/rtHz, "
                     f"{'accepted' if item is attempt else 'margin below ' + format(choices.min_margin, 'g') + ' V'}")
    if bias is not None:
        lines += bias_report(bias, points)
    if strings:
        lines += string_report(strings)
    return "\n".join(lines) + "\n"
