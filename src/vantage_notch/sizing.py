import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields, replace
from pathlib import Path

from . import biasbench, cellbench, cmfbbench, corners, gminbench, gmid, ngspice, sectionbench, spread
from .benchdeck import THD_AMPLITUDE, THD_FREQUENCY, write_cells
from .bias import CHAINS, RESISTOR, SEGMENT_L, BiasDevices, BiasSize, bias_spice, rail_margins, read_bias_size, worst
from .biquad import solve
from .cmfb import NODES, added_c, cmfb_devices, cmfb_size, floating_cl, mim_side, saturated
from .design import T0
from .gm_in import GmInSize, gm_in_spice, read_gm_in_size
from .output import generated, note
from .restore import restore
from .transconductor import GmUnitSize, read_size

SATURATED = ("m3", "m5", "pair")
MIN_STEP_L = 1.0         # um, the shortest body of a string step, so that its heads stay a small part of it
# A committed width or length is kept when it lands this close to its target, a tenth of the tune's
# tolerance, which is about where a full secant search ends.
KEPT_FRACTION = 0.1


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
    ideal_tune_w: float = None     # M9's width tuned on the ideal law, before the bias cell's tune

    @property
    def accepted(self):
        return self.worst_margin_at is not None and self.worst_margin >= 0


def committed_sizes(path):
    """The gm_unit and gm_in sizes of a sizes file, where the searches start; a missing file gives neither.

    A file that cannot be read is reported and left out, so the searches
    start from their first guesses as for a new section.
    """
    path = Path(path)
    if not path.exists():
        return None, None
    try:
        return read_size(path), read_gm_in_size(path)
    except ValueError as error:
        note(f"the committed sizes are not used: {error}")
        return None, None


# BIAS CELL

PLACEHOLDER_L = 20.0         # um, the output common-mode replica's length before the calibration at tt
PLACEHOLDER_STRING_A = 0.23e-6   # a string's current before the calibration at tt
# a res_xhigh_po body 0.69 um wide as the kit's model states it at the nominal corner: two heads, and the
# sheet over the effective width, with the length less 0.0592 um
PLACEHOLDER_LAW = (2 * 188.2 / (0.69 - 0.056 + 1.41) - 2000.0 * 0.0592 / (0.69 - 0.056), 2000.0 / (0.69 - 0.056))


def string_lengths(design, current, law):
    """Lengths of each string: up to vgate, up to code 0, and one body for each step of the codes.

    Every tap sits its overdrive at T0 above the replica's gate when the
    string carries current; law is the offset and slope (Ohm, Ohm/um) of
    one body against its length, so the heads count in each length.
    """
    offset, slope = law
    codes, fixed = design.bias.codes, design.bias.fixed_overdrive
    if not current > 0:
        raise SizingError(f"a string current of {current!r} A cannot set its taps")
    steps = []
    for lower, upper in zip(codes, codes[1:]):
        length = ((upper - lower) / current - offset) / slope
        if not length >= MIN_STEP_L:
            raise SizingError(f"the step from {lower:g} to {upper:g} V needs a body of {length:.3f} um, "
                              f"shorter than {MIN_STEP_L:g} um")
        steps.append(round(length, 2))
    return (resistor_length(fixed / current, law), resistor_length((codes[0] - fixed) / current, law), tuple(steps))


def bias_size(design, size, strings=None, ocm_l=PLACEHOLDER_L):
    """The bias cell's devices: the chosen ones, those copied from gm_unit, the vcm divider and the strings.

    strings holds the lengths of string_lengths; without them the strings
    take the placeholder current and law.
    """
    cell, law = design.bias_cell, design.bias
    lower = round(cell.vcm_divider_l * design.operating.core_cm / design.supply, 2)
    chosen = {item.name: getattr(cell, item.name) for item in fields(BiasDevices)}
    vgate_l, code0_l, step_l = strings or string_lengths(design, PLACEHOLDER_STRING_A, PLACEHOLDER_LAW)
    return BiasSize(**chosen, diode_w=size.tail_w, diode_l=size.tail_l,
                    vcm_upper_l=round(cell.vcm_divider_l - lower, 2), vcm_lower_l=lower,
                    follower_w=round(size.pair_w / size.pair_fingers, 4), follower_l=size.pair_l,
                    follower_stack=size.pair_fingers, replica_w=size.tune_w, replica_l=size.tune_l,
                    ocm_l=ocm_l, vgate_l=vgate_l, code0_l=code0_l, step_l=step_l, middle_code=law.middle_code)


def calibrated_ocm(design, values, first):
    """The output common-mode replica's length from one operating point at tt.

    The first cell has a replica of a placeholder length; its drop scales
    with its length at a fixed current, so the length is the placeholder
    times the drop it needs, supply - output_cm, over the drop it shows.
    """
    drop = design.supply - values["ocm"]
    if not isinstance(drop, (int, float)) or not drop > 0:
        raise SizingError(f"the calibration at tt gave the output common-mode replica's drop of {drop!r} V, "
                          "not a positive voltage")
    return round(first.ocm_l * (design.supply - design.operating.output_cm) / drop, 2)


def gm_on_bias(size, design, folder):
    """Gm2 at the middle code at tt with the bias cell in place of the ideal law, the cell calibrated anew."""
    bias = sized_bias(design, size, Path(folder) / "bias")
    cells = write_cells(size, Path(folder) / "cells", bias=bias)
    result = cellbench.run_units_on_bias(size, bias, corners.by_name("tt"), Path(folder) / "tt", cells, design,
                                         codes_only=True, codes=[bias.middle_code])
    note(f"    M9 and M10 at {size.tune_w:g} um: Gm2 {result.gm_middle * 1e6:.3f} uS at tt on the bias cell")
    return result.gm_middle


def tune_on_bias(size, design, folder, start=None):
    """M9 and M10 tuned again, so that Gm2 on the bias cell meets the unit Gm at the middle code at tt.

    The bias cell's replica of M9 follows the width, so each step
    calibrates the cell again.
    """
    return tune(size, design, folder, measure=gm_on_bias, second=1.05, start=start)


def retuned(attempt, design, folder, jobs=2, start=None):
    """The accepted attempt with M9 and M10 tuned on the bias cell, simulated again at every corner on the ideal law.

    start is the committed width of M9 and M10, tried first.
    """
    size, _ = tune_on_bias(attempt.size, design, Path(folder) / "tune", start)
    common_mode = design.operating.core_cm
    cells = write_cells(size, Path(folder) / "cells")
    results = spread.run(size, design.bias, cells, Path(folder) / "corners", common_mode, common_mode, jobs)
    margin, where = worst_margin(results, design.sizing.min_margin)
    return replace(attempt, size=size, summary=spread.summary_of(results, design.study), worst_margin=margin,
                   worst_margin_at=where, results=results, ideal_tune_w=attempt.size.tune_w)


def sized_bias(design, size, folder):
    """The bias cell with its strings and output common-mode replica calibrated at tt, 27 C.

    One operating point of a placeholder cell gives the string current and
    the replica's drop; a body's law against its length is measured at the
    voltage where chain 2's string sits.
    """
    first = bias_size(design, size)
    folder = Path(folder) / "calibration"
    netlist = folder / "bias_schematic.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(bias_spice(first, "vantage-notch size"))
    loads = biasbench.loads_of(size, design.bias_cell)
    values, _, _ = biasbench.operating(first, loads, corners.by_name("tt"), netlist, folder / "tt")
    current = values["string_a"]
    law = resistor_law(design, values["c2_top"], values["c2_top"] - 0.004, folder / "law", width=first.resistor_w)
    strings = string_lengths(design, current, law)
    ocm_l = calibrated_ocm(design, values, first)
    note(f"    string current {current * 1e9:.1f} nA at tt: steps of {min(strings[2]):g} to {max(strings[2]):g} um, "
         f"output common-mode replica {ocm_l:g} um")
    return bias_size(design, size, strings, ocm_l)


@dataclass
class BiasPoint:
    corner: str
    vdd: float
    values: dict           # tail_a, string_a, string_v, vcm_v, supply_a and every chain node
    devices: dict          # current source -> vds, vdsat
    margins: dict          # current source -> volts past its need
    rails: dict            # vgate, code tap and string top of each chain -> volts below VDD less the margin

    @property
    def nominal(self):
        return self.vdd == corners.by_name(self.corner).vdd


def rail_nodes(size):
    """Labels of the nodes that the rail rule covers: vgate, every code tap and the top of each chain."""
    found = []
    for chain in CHAINS:
        found += [f"c{chain}_vgate", f"c{chain}_top"]
        found += [f"c{chain}_code{index}" for index in range(size.codes)]
    return found


def bias_points(bias, size, design, folder, jobs=2, supplies=None, every_corner=()):
    """The bias cell's operating point at every corner at the corner's supply, at every corner at each
    supply of every_corner, and at tt at each supply of supplies."""
    folder = Path(folder)
    netlist = folder / "bias_schematic.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(bias_spice(bias, "vantage-notch size"))
    loads = biasbench.loads_of(size, design.bias_cell)
    cases = [(corner, corner.vdd) for corner in corners.read()]
    cases += [(corner, vdd) for vdd in every_corner for corner in corners.read()]
    typical = corners.by_name("tt")
    cases += [(typical, vdd) for vdd in (supplies or ()) if vdd not in every_corner]

    def one(case):
        corner, vdd = case
        values, devices, margins = biasbench.operating(bias, loads, corner, netlist,
                                                       folder / f"{corner.name}_{vdd:g}", vdd)
        rails = rail_margins({label: values[label] for label in rail_nodes(bias)}, vdd,
                             design.bias_cell.rail_margin)
        name, margin = worst(margins)
        node, rail = worst(rails)
        note(f"    bias at {corner.name}, {vdd:g} V: tail {values['tail_a'] * 1e6:.3f} uA, "
             f"least headroom {margin * 1e3:+.0f} mV ({name}), {rail * 1e3:+.0f} mV to the rail rule ({node})")
        return BiasPoint(corner.name, vdd, values, devices, margins, rails)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, cases))


def overdrive(point, chain, index):
    """A code's overdrive above its replica's gate, in volts."""
    return point.values[f"c{chain}_code{index}"] - point.values[f"c{chain}_rg"]


def supply_movement(points, chain, index, low, high):
    """How much a code's overdrive moves between two supplies at tt, as a fraction of the lower one."""
    found = {point.vdd: overdrive(point, chain, index) for point in points if point.corner == "tt"}
    for vdd in (low, high):
        if vdd not in found:
            raise SizingError(f"no operating point at tt and {vdd:g} V")
    return found[high] / found[low] - 1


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


def kept(value, target, tolerance):
    """Whether a committed size that gives value ends its search."""
    return within_tolerance(value, target, tolerance * KEPT_FRACTION)


def tune(size, design, folder, measure=gm_at_middle, second=1.5, start=None):
    """Width of M9 and M10 that gives the unit Gm at the middle code at tt, by secant steps in log-log.

    The secant starts from the size's width and second times it. A
    committed width given as start is measured first and kept when it
    lands on the target; otherwise the secant starts from it.
    """
    choices = design.sizing
    target = design.targets.unit_gm_siemens
    least, greatest = choices.tune_width
    first = size.tune_w if start is None else snap_um(start)
    widths = [first]
    values = [measure(replace(size, tune_w=first), design, Path(folder) / "step0")]
    if start is not None and kept(values[0], target, choices.tune_tolerance):
        note(f"    the committed width {first:g} um is kept")
        return replace(size, tune_w=first), values[0]
    widths.append(snap_um(first * second))
    values.append(measure(replace(size, tune_w=widths[1]), design, Path(folder) / "step1"))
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


def operating_lines(points):
    """The operating values of the bias cell at each corner at 1.8 V, as the sizes file holds them."""
    lines = []
    for point in points:
        if not point.nominal:
            continue
        lines += ["", f"[operating.{point.corner}]"]
        lines += [f"{key} = {point.values[key]!r}" for key in biasbench.FIGURES + ("supply_a",)]
    return lines


def core_lines(results):
    """The section core's X, Y, load gates, tail bias and the bias cell's reference gates at each corner, as the
    sizes file holds them for the section bench.

    The section bench starts Newton's method from these nets, which no code
    moves by more than millivolts.
    """
    lines = []
    for corner, result in results.items():
        nodes = result.nodes
        lines += ["", f"[core_operating.{corner}]"]
        lines += [f"x_v = {(nodes['xp'] + nodes['xn']) / 2:.7g}", f"y_v = {(nodes['yp'] + nodes['yn']) / 2:.7g}",
                  f"vbpx_v = {nodes['vbpx']:.7g}", f"vbpy_v = {nodes['vbpy']:.7g}", f"vbn_v = {nodes['vbn']:.7g}",
                  f"rg1_v = {nodes['xbias.rg1']:.7g}", f"rg2_v = {nodes['xbias.rg2']:.7g}",
                  f"vctrl1_v = {nodes['vctrl1']:.7g}", f"vctrl2_v = {nodes['vctrl2']:.7g}",
                  f"x_sources_v = {(nodes['xcx.sa'] + nodes['xcx.sb']) / 2:.7g}",
                  f"y_sources_v = {(nodes['xcy.sa'] + nodes['xcy.sb']) / 2:.7g}",
                  f"vgate1_v = {nodes['vgate1']:.7g}", f"vgate2_v = {nodes['vgate2']:.7g}"]
    return lines


def bias_report(bias, points, law, rail_margin):
    """The bias cell's part of the sizing report."""
    lines = ["", "bias cell: tail reference with no resistor, string reference over res_xhigh_po, vcm divider,",
             "output common-mode replica, and two replica chains with their graded 32-tap DAC strings", ""]
    lines.append("corner    vdd (V)  tail (uA)  string (uA)  vcm (V)  supply (uA)  least headroom (mV)"
                 "   least rail margin (mV)")
    for point in points:
        name, margin = worst(point.margins)
        node, rail = worst(point.rails)
        values = point.values
        lines.append(f"{point.corner:<9} {point.vdd:7.2f}  {values['tail_a'] * 1e6:9.3f}  "
                     f"{values['string_a'] * 1e6:11.4f}  {values['vcm_v']:7.4f}  {values['supply_a'] * 1e6:11.3f}"
                     f"  {margin * 1e3:+8.0f} ({name}){'':<{max(0, 9 - len(name))}}  {rail * 1e3:+8.0f} ({node})")
    lines += ["", "tail: a copy of the gm_unit tail with its drain held at the pair's source; string: the current of",
              "the string of Gm2 and Gm3; headroom: V_DS less the larger of 4 V_T and V_DSAT, for every current",
              f"source of the cell; rail margin: how far vgate, every code tap and the string top of each chain sit",
              f"below VDD less {rail_margin:g} V", ""]
    middle = bias.middle_code
    nominal = [point for point in points if point.nominal]
    for chain, label in (("1", "chain 1 (Gm1), gate at the output common-mode replica"),
                         ("2", "chain 2 (Gm2 and Gm3), gate at vcm")):
        lines += [f"{label}: node voltages (V)", ""]
        lines.append("corner    vdd (V)  gate    rs      rg      vgate   code0   code31  middle/T (uV/K)")
        for point in points:
            values = point.values
            gate = values["ocm"] if chain == "1" else values["vcm_v"]
            kelvin = corners.by_name(point.corner).kelvin
            lines.append(f"{point.corner:<9} {point.vdd:7.2f}  {gate:.3f}  {values[f'c{chain}_rs']:.3f}  "
                         f"{values[f'c{chain}_rg']:.3f}  {values[f'c{chain}_vgate']:.3f}  "
                         f"{values[f'c{chain}_code0']:.3f}  {values[f'c{chain}_code{bias.codes - 1}']:.3f}  "
                         f"{overdrive(point, chain, middle) / kelvin * 1e6:15.1f}")
        lines += ["", f"{label}: each code tap above the replica's gate at the corner's supply (mV)", ""]
        lines.append("code  " + "".join(f"{point.corner:>9}" for point in nominal))
        for index in range(bias.codes):
            lines.append(f"{index:4d}  " + "".join(f"{overdrive(point, chain, index) * 1e3:9.2f}" for point in nominal))
        lines.append("")
    for chain in CHAINS:
        try:
            moved = supply_movement(points, chain, middle, 1.62, 1.98)
        except SizingError:
            continue
        lines.append(f"chain {chain}: the middle code's overdrive moves by {moved * 100:+.2f} % from 1.62 V to 1.98 V at tt")
    lines += ["", "corner    vdd (V)  current source    V_DS (V)  V_DSAT (V)  headroom (mV)"]
    for point in points:
        if point.corner == "tt" and point.vdd not in (1.62, 1.8) and not point.nominal:
            continue
        for name, values in point.devices.items():
            lines.append(f"{point.corner:<9} {point.vdd:7.2f}  {name:<16} {abs(values['vds']):9.3f}  "
                         f"{abs(values['vdsat']):10.3f}  {point.margins[name] * 1e3:+13.0f}")
    return lines


DEVICE_NAMES = {"pair": "M1, M2 (pair, one finger)", "m3": "M3, M4 (tails)", "m5": "M5, M6 (loads)",
                "m7": "M7, M8 (vgate)", "m9": "M9, M10 (vctrl)"}


def report(attempt, attempts, design, generator, bias=None, points=()):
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
    if attempt.ideal_tune_w is not None:
        lines += ["", f"M9 and M10 tuned to {attempt.ideal_tune_w:g} um on the ideal bias law, then to "
                      f"{size.tune_w:g} um on the bias cell; every table below is at {size.tune_w:g} um"]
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
              f"{2 * THD_AMPLITUDE * 1e3:g} mVpp differential at {THD_FREQUENCY / 1e3:g} kHz", ""]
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
        lines += bias_report(bias, points, law, design.bias_cell.rail_margin)
    return "\n".join(lines) + "\n"


# GM_IN

RESISTOR_LAW = """\
* res_xhigh_po against its length at an operating point
{header}
Vtop top 0 dc {top:g} ac 1
{resistors}
.control
set num_threads=1
op
ac lin 1 1k 1k
{prints}
.endc
.end
"""
LAW_LENGTHS = (20.0, 50.0)     # um, single bodies


@dataclass
class GmInAttempt:
    gm_id: float
    length: float
    size: GmInSize
    results: dict              # corner -> GmInResult
    verdicts: dict             # target -> Verdict
    first_l: float             # R_S from the hand formula, before the tune

    @property
    def misses(self):
        return [name for name, verdict in self.verdicts.items() if not verdict.met]

    @property
    def accepted(self):
        return not self.misses


def gm_in_current(design, section):
    """I0, the current of each side of gm_in, which puts the output common mode at its value across R_P."""
    return (design.supply - design.operating.output_cm) / section.r_p


def resistor_law(design, top, bottom, folder, corner="tt", width=None):
    """Offset and slope (Ohm, Ohm/um) of one res_xhigh_po body against its length, small-signal, restored.

    The width is gm_in's unless given.
    """
    width = design.gm_in.resistor_w if width is None else width
    resistors, prints = [], []
    for index, length in enumerate(LAW_LENGTHS):
        resistors += [f"XR{index} top b{index} 0 {RESISTOR} w={width:g} l={length:g}", f"Vb{index} b{index} 0 {bottom:g}"]
        prints += [f"let r{index} = 1/real(i(Vb{index}))", f"print r{index}"]
    deck = RESISTOR_LAW.format(header=corners.header(corners.by_name(corner)).rstrip(), top=top,
                               resistors=restore("\n".join(resistors) + "\n").rstrip(), prints="\n".join(prints))
    done = ngspice.run(deck, folder)
    values = [done.values(f"r{index}") for index in range(len(LAW_LENGTHS))]
    return line_through(LAW_LENGTHS, values)


def line_through(lengths, values):
    """Offset and slope of a resistance through two lengths; it must rise with the length."""
    (l0, l1), (r0, r1) = lengths, values
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"a res_xhigh_po body measured {value!r} Ohm, not a resistance")
    slope = (r1 - r0) / (l1 - l0)
    if not slope > 0:
        raise SizingError(f"res_xhigh_po measured {r0:.6g} Ohm at {l0:g} um and {r1:.6g} Ohm at {l1:g} um")
    return r0 - slope * l0, slope


def resistor_length(resistance, law, longest=SEGMENT_L):
    """Total length (um) of equal bodies in series, none longer than longest, for a resistance.

    Each body brings its own heads, so the count of bodies and the length
    are found together.
    """
    offset, slope = law
    count = 1
    while True:
        length = (resistance - count * offset) / slope
        if not length > 0:
            raise SizingError(f"res_xhigh_po cannot reach {resistance:.6g} Ohm")
        needed = max(1, math.ceil(length / longest - 1e-9))
        if needed <= count:
            return round(length, 2)
        count = needed


def gm_in_first(design, section, nfet, gm_id, length, tail, load_l, law):
    """gm_in from the gm/ID tables at tt, 27 C, with R_S from 1/Gm0 = n R_S + 1/gm.

    n is 1 + gmb/gm on the substrate, and 1 in an isolated p-well, where
    V_SB is zero.
    """
    choices, gm0 = design.gm_in, section.gm0
    isolated = choices.pair_well == "isolated"
    current = gm_in_current(design, section)
    common_mode = design.operating.output_cm
    source = common_mode - nfet.lookup(gm_id, length, 0.7, 0.0 if isolated else 0.5).vgs
    for _ in range(2):
        pair = nfet.lookup(gm_id, length, common_mode - source, 0.0 if isolated else source)
        source = common_mode - pair.vgs
    resistance = (1 / gm0 - 1 / (gm_id * current)) / (1 if isolated else 1 + pair.gmb_gm)
    if not resistance > 0:
        raise SizingError(f"a pair at gm/ID {gm_id:g} carrying {current * 1e6:g} uA cannot reach Gm0 = "
                          f"{gm0 * 1e6:.4g} uS with any degeneration")
    return GmInSize(pair_w=snap_um(current / pair.id_per_w), pair_l=length,
                    degeneration_l=resistor_length(resistance, law), load_l=load_l,
                    resistor_w=choices.resistor_w, tail_w=tail.tail_w, tail_l=tail.tail_l,
                    tail_branches=choices.tail_branches, tail_stack=choices.tail_stack, pair_well=choices.pair_well)


def gm_in_cells(size, bias, folder, generator="vantage-notch size"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gm_in.spice").write_text(gm_in_spice(size, generator))
    (folder / "bias.spice").write_text(bias_spice(bias, generator))
    return folder


def gm0_at_tt(size, bias, design, folder):
    cells = gm_in_cells(size, bias, Path(folder) / "cells")
    result = gminbench.run(size, bias, corners.by_name("tt"), Path(folder) / "tt", cells, design, figures=False)
    note(f"    R_S of {size.degeneration_l:g} um: Gm0 {result.gm0 * 1e6:.4f} uS at tt")
    return result.gm0


def tune_degeneration(size, bias, design, gm0, folder, second=1.2, start=None):
    """Length of R_S that gives Gm0 at tt, by secant steps in log-log from the size's length and second times it.

    A committed length given as start is measured first and kept when it
    lands on Gm0; otherwise the secant starts from it.
    """
    choices = design.gm_in
    least, greatest = choices.degeneration_range
    first = size.degeneration_l if start is None else round(start, 2)
    lengths = [first]
    values = [gm0_at_tt(replace(size, degeneration_l=first), bias, design, Path(folder) / "step0")]
    if start is not None and kept(values[0], gm0, choices.tune_tolerance):
        note(f"    the committed length {first:g} um of R_S is kept")
        return replace(size, degeneration_l=first), values[0]
    lengths.append(round(first * second, 2))
    values.append(gm0_at_tt(replace(size, degeneration_l=lengths[1]), bias, design, Path(folder) / "step1"))
    for step in range(choices.tune_steps):
        (l0, l1), (g0, g1) = lengths[-2:], values[-2:]
        if g1 == g0:
            raise SizingError(f"Gm0 does not move with the length of R_S ({l0} and {l1} um)")
        slope = math.log(g1 / g0) / math.log(l1 / l0)
        guess = round(min(max(l1 * math.exp(math.log(gm0 / g1) / slope), least), greatest), 2)
        if guess in lengths[-2:]:
            break
        lengths.append(guess)
        values.append(gm0_at_tt(replace(size, degeneration_l=guess), bias, design, Path(folder) / f"step{step + 2}"))
    best = min(range(len(lengths)), key=lambda i: abs(values[i] / gm0 - 1))
    if not within_tolerance(values[best], gm0, choices.tune_tolerance):
        raise SizingError(f"R_S from {min(lengths)} to {max(lengths)} um reaches Gm0 {values[best] * 1e6:.4g} uS "
                          f"at best, not {gm0 * 1e6:.4g} uS within {choices.tune_tolerance:.0%}")
    return replace(size, degeneration_l=lengths[best]), values[best]


def gm_in_corners(size, bias, design, folder, jobs=2):
    """gm_in's cell bench at every corner of the specification."""
    corners.by_name(design.gm_in.noise_corner)
    cells = gm_in_cells(size, bias, Path(folder) / "cells")

    def one(corner):
        result = gminbench.run(size, bias, corner, Path(folder) / corner.name, cells, design)
        note(f"    gm_in at {corner.name}: Gm0 {result.gm0 * 1e6:.3f} uS, noise "
             f"{result.gm0_noise * 1e18:.0f} nV^2/Hz, THD {result.thd_dbc:.1f} dBc")
        return result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return {result.corner: result for result in pool.map(one, corners.read())}


def size_gm_in(design, unit, bias, section, folder, jobs=2, tables="tables", committed=None):
    """Size gm_in by gm/ID for each pair choice in turn, R_S tuned to Gm0 at tt, and simulate it at every corner.

    Returns the first attempt that meets every design target, or, when none
    does, the one with the fewest misses and then the least noise, with
    every attempt made. The attempt that comes out as the committed size
    starts the tune of R_S from its committed length.

    Every tune, and then every corner of every attempt, runs from one pool,
    so no processor waits at the end of an attempt. An attempt after the
    first one that meets every target is simulated but not kept.
    """
    folder = Path(folder)
    corners.by_name(design.gm_in.noise_corner)
    law = resistor_law(design, design.supply, design.operating.output_cm, folder / "law")
    load_l = resistor_length(section.r_p, law)
    note(f"    R_P of {section.r_p / 1e3:.5g} kOhm is {load_l:g} um of res_xhigh_po")
    nfet = gmid.load("nfet_01v8", "tt", tables)
    choices = list(design.gm_in.pair_choices)

    def tuned(index):
        gm_id, length = choices[index]
        first = gm_in_first(design, section, nfet, gm_id, length, unit, load_l, law)
        start = None
        if committed is not None and replace(first, degeneration_l=committed.degeneration_l) == committed:
            start = committed.degeneration_l
        size, _ = tune_degeneration(first, bias, design, section.gm0, folder / f"attempt{index}" / "tune", start=start)
        return first, size

    note(f"gm_in: {len(choices)} pair choices, R_S of each tuned to Gm0 at tt")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        prepared = list(pool.map(tuned, range(len(choices))))
    cells = [gm_in_cells(size, bias, folder / f"attempt{index}" / "corners" / "cells")
             for index, (_, size) in enumerate(prepared)]
    cases = [(index, corner) for index in range(len(choices)) for corner in corners.read()]

    def one(case):
        index, corner = case
        result = gminbench.run(prepared[index][1], bias, corner, folder / f"attempt{index}" / "corners" / corner.name,
                               cells[index], design)
        note(f"    gm_in attempt {index + 1} at {corner.name}: Gm0 {result.gm0 * 1e6:.3f} uS, noise "
             f"{result.gm0_noise * 1e18:.0f} nV^2/Hz, THD {result.thd_dbc:.1f} dBc")
        return result

    note("gm_in: every pair choice at every corner on the bias cell")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(one, cases))
    attempts = []
    for index, (gm_id, length) in enumerate(choices):
        first, size = prepared[index]
        results = {corner.name: result for (which, corner), result in zip(cases, runs) if which == index}
        verdicts = gminbench.verdicts(results, design.gm_in, section.gm0)
        attempt = GmInAttempt(gm_id, length, size, results, verdicts, first.degeneration_l)
        attempts.append(attempt)
        note(f"gm_in attempt {index + 1} of {len(choices)}, pair at gm/ID {gm_id:g} and L {length:g} um: "
             f"misses {', '.join(attempt.misses) or 'none'}")
        if attempt.accepted:
            return attempt, attempts
    return min(attempts, key=lambda a: (len(a.misses), a.verdicts["noise"].figure)), attempts


TARGET_LABELS = {
    # label, unit, how the figure is printed, how it meets its limit
    "gm0": ("Gm0 at {where} against its value", "%", ".3f", "within"),
    "noise": ("pair, R_S and tail noise at the output at {where}", "nV^2/Hz", ".0f", "at most"),
    "tail_share": ("the tail's part of it at {where}", "%", ".2g", "at most"),
    "tail_margin": ("least V_DS - V_DSAT of the tail ({where})", "V", ".3f", "at least"),
    "thd": ("highest THD ({where})", "dBc", ".1f", "at most"),
}


def target_lines(verdicts):
    lines = []
    for name, verdict in verdicts.items():
        label, unit, style, word = TARGET_LABELS[name]
        lines.append(f"  {label.format(where=verdict.where)}: {verdict.figure:{style}} {unit}, "
                     f"{word} {verdict.limit:g} {unit}{'' if verdict.met else ', MISSED'}")
    return lines


def gm_in_figures(results, design):
    """gm_in's figures, node voltages and saturation margins at every corner, as text lines."""
    names = list(results)
    lines = ["                                                              noise (nV^2/Hz)"]
    lines.append("corner    Gm0 (uS)  gain (dB)  tail (uA)  out (V)  out - ocm (mV)    R_P   pair    R_S   tail"
                 "  THD (dBc)  tail margin (mV)")
    for name, result in results.items():
        noise = {group: value * 1e18 for group, value in result.noise.items()}
        lines.append(f"{name:<9} {result.gm0 * 1e6:8.3f}  {20 * math.log10(result.gain):9.2f}  "
                     f"{result.tail_current * 1e6:9.3f}  {result.output_cm:7.3f}  "
                     f"{(result.output_cm - result.replica) * 1e3:+14.1f}  "
                     f"{noise['load']:5.0f}  {noise['pair']:5.0f}  {noise['degeneration']:5.0f}  "
                     f"{result.tail_noise * 1e18:5.1f}  {result.thd_dbc:9.1f}  "
                     f"{min(result.tail_margins().values()) * 1e3:+16.0f}")
    lines += ["", f"noise: differential output with the outputs open at {design.study.noise_frequency / 1e3:g} kHz, "
                  "split by device with ngspice's noise analysis;",
              "tail: its devices and the bias cell behind vbn; THD of the differential output for "
              f"{2 * THD_AMPLITUDE * 1e3:g} mVpp at {THD_FREQUENCY / 1e3:g} kHz;",
              "the input common mode is set equal to the output's at every corner; ocm: the bias cell's replica of the",
              "output common mode, which Gm1's chain takes", "",
              "node voltages (V)", "", "node      " + "".join(f"{name:>9}" for name in names)]
    for node in results[names[0]].nodes:
        lines.append(f"{node:<10}" + "".join(f"{results[name].nodes[node]:9.4f}" for name in names))
    lines += ["", "V_DS - V_DSAT of the saturated devices (mV)", "", "device    " + "".join(f"{name:>9}" for name in names)]
    for device in results[names[0]].margins():
        lines.append(f"{device:<10}" + "".join(f"{results[name].margins()[device] * 1e3:+9.0f}" for name in names))
    lines += ["", "gm/ID of the saturated devices (/V)", "", "device    " + "".join(f"{name:>9}" for name in names)]
    for device in results[names[0]].margins():
        lines.append(f"{device:<10}" + "".join(f"{gm_over_id(results[name].devices[device]):9.2f}" for name in names))
    return lines


def gm_over_id(quantities):
    """gm/ID of a device from its operating point; a device that carries no current fails."""
    current = quantities["id"]
    if not abs(current) > 0:
        raise SizingError(f"a device carries {current!r} A, so its gm/ID is undefined")
    return quantities["gm"] / abs(current)


def gm_in_report(attempt, attempts, design, section):
    """gm_in's part of the sizing report: sizes, figures, node voltages and margins at every corner, attempts."""
    size, results = attempt.size, attempt.results
    bodies = {label: math.ceil(length / SEGMENT_L - 1e-9) for label, length in
              (("R_S", size.degeneration_l), ("R_P", size.load_l))}
    well = "each in a p-well on its source" if size.pair_well == "isolated" else "on the substrate"
    lines = ["", f"gm_in (Gm0): NMOS pair {well}, R_S from each source to a shared tail, R_P from each output to vdd;",
             "the pair by gm/ID at tt, 27 C, R_S tuned to Gm0 at tt, then simulated on the bias cell at every corner", "",
             "device                                W (um)   L (um)"]
    tail = f"MTA1 to MT{chr(ord('A') + size.tail_branches - 1)}{size.tail_stack} (tail, {size.tail_branches} x {size.tail_stack})"
    for label, w, l in (("M1, M2 (pair)", size.pair_w, size.pair_l),
                        (f"RSA, RSB (R_S, {bodies['R_S']} body each)", size.resistor_w, size.degeneration_l),
                        (f"RPN, RPP (R_P, {bodies['R_P']} body each)", size.resistor_w, size.load_l),
                        (tail, size.tail_w, size.tail_l)):
        lines.append(f"{label:<36} {w:8.3f} {l:8.3f}")
    lines += ["", f"R_P {section.r_p / 1e3:.5g} kOhm and Gm0 {section.gm0 * 1e6:.5g} uS at tt, 27 C; "
                  f"I0 {gm_in_current(design, section) * 1e6:.4g} uA per side for an output at "
                  f"{design.operating.output_cm:g} V; pair at gm/ID {attempt.gm_id:g}/V;",
              f"R_S tuned from {attempt.first_l:g} um (1/Gm0 = n R_S + 1/gm"
              + (", n = 1 in the p-well" if size.pair_well == "isolated" else "")
              + f") to {size.degeneration_l:g} um", ""]
    lines += gm_in_figures(results, design)
    lines += ["", "design targets:"] + target_lines(attempt.verdicts)
    lines += ["", "attempts, pair gm/ID and L in the order of the specification:"]
    for item in attempts:
        lines.append(f"  {item.gm_id:g}/V, {item.length:g} um: W {item.size.pair_w:g} um, R_S {item.size.degeneration_l:g} um, "
                     f"noise {item.verdicts['noise'].figure:.0f} nV^2/Hz at {item.verdicts['noise'].where}, "
                     f"tail margin {item.verdicts['tail_margin'].figure * 1e3:+.0f} mV, "
                     f"THD {item.verdicts['thd'].figure:.1f} dBc; "
                     + (f"misses {', '.join(item.misses)}" if item.misses else "meets every target")
                     + ("; kept" if item is attempt else ""))
    return lines


# SECTION CORE

CODE_CORNERS = ("tt", "ss_cold", "ff_hot")    # where the report gives Gm1 and Gm2 at every code


def core_corners(design, sizes, folder, jobs=2):
    """Both common-mode loops and the section core's noise at every corner, and the three instances at every
    code at CODE_CORNERS, from one pool of runs.

    The loop runs take about three times as long as the noise runs and go
    first, so the short runs fill the processors at the end.
    """
    folder = Path(folder)
    cases = [("cmfb", corner) for corner in corners.read()] + [("noise", corner) for corner in corners.read()]
    cases += [("codes", corners.by_name(name)) for name in CODE_CORNERS]
    bias = read_bias_size(sizes)
    cells = write_cells(read_size(sizes), folder / "codes" / "cells", bias=bias)

    def one(case):
        bench, corner = case
        if bench == "cmfb":
            note(f"cmfb loops at {corner.name}")
            return cmfbbench.run_loops(design, sizes, corner, folder / "cmfb" / corner.name)
        if bench == "codes":
            note(f"Gm1 to Gm3 at every code at {corner.name}")
            return cellbench.run_units_on_bias(read_size(sizes), bias, corner, folder / "codes" / corner.name, cells,
                                               design, codes_only=True)
        note(f"section noise at {corner.name}")
        return sectionbench.run(design, sizes, corner, folder / "noise" / corner.name)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, cases))
    found = {"cmfb": {}, "noise": {}, "codes": {}}
    for (bench, corner), result in zip(cases, results):
        found[bench][corner.name] = result
    return found["cmfb"], found["noise"], found["codes"]


def code_report(results, bias):
    """Gm2 and Gm1 at every code, with each step of Gm2, at the corners of the code runs."""
    names = list(results)
    lines = ["", "Gm2 and Gm1 on the bias cell at every code (uS), each step of Gm2 over the code below (%), "
                 "vctrl from each chain's tap", ""]
    lines.append("code  " + "".join(f"{name + ' Gm2':>13} {'step':>6} {'Gm1':>7}" for name in names))
    for code in range(bias.codes):
        row = f"{code:4d}  "
        for name in names:
            gm2, gm1 = results[name].gm2, results[name].gm1
            step = f"{(gm2[code] / gm2[code - 1] - 1) * 100:6.2f}" if code else f"{'':>6}"
            row += f"{gm2[code] * 1e6:13.3f} {step} {gm1[code] * 1e6:7.3f}"
        lines.append(row)
    lines.append("")
    for name in names:
        gm2, gm1 = results[name].gm2, results[name].gm1
        steps = [b / a - 1 for a, b in zip(gm2, gm2[1:])]
        largest = max(range(len(steps)), key=lambda index: steps[index])
        ratios = [a / b for a, b in zip(gm1, gm2)]
        lines.append(f"{name}: largest step of Gm2 {steps[largest] * 100:.2f} % from code {largest} to {largest + 1}"
                     f"{'' if min(steps) > 0 else ', and Gm2 does not rise at every code'}; "
                     f"Gm1/Gm2 {min(ratios):.3f} to {max(ratios):.3f}")
    return lines


# CMFB

CMFB_ROLES = {
    # name without its index, row of the device table, size field of a capacitor
    "RP": ("sensing", None), "RN": ("sensing", None),
    "MA": ("pair", None), "MB": ("pair", None),
    "MTA": ("tails", None), "MTB": ("tails", None),
    "RD": ("degeneration", None),
    "MPA": ("PMOS mirrors", None), "MPB": ("PMOS mirrors", None),
    "MPC": ("PMOS mirrors", None), "MPD": ("PMOS mirrors", None),
    "MNA": ("NMOS mirror", None), "MNB": ("NMOS mirror", None),
    "CSP": ("across the sensing", "sense_c"), "CSN": ("across the sensing", "sense_c"),
    "CMP": ("Miller", "miller_c"), "CMN": ("Miller", "miller_c"),
    "RH": ("hold resistor", None),
    "CH": ("hold capacitor", "hold_c"),
}
CMFB_TARGETS = {
    # label, unit, scale, how the figure is printed, how it meets its limit
    "margin": ("least phase margin of the loop of {node} ({where})", "degrees", 1, ".1f", "at least"),
    "overshoot": ("greatest overshoot of the loop of {node} ({where})", "%", 1, ".1f", "at most"),
    "sensing": ("least sensing resistance per side ({where})", "MOhm", 1e-6, ".3f", "at least"),
    "current": ("both loops together at {where}", "uA", 1e6, ".3f", "at most"),
}


def device_groups(size):
    """Rows of a loop's device table: the names, W, L and count of each role, and a capacitor's value."""
    groups = {}
    for device in cmfb_devices(size):
        prefix = device.name.rstrip("0123456789")
        if prefix not in CMFB_ROLES:
            raise SizingError(f"device {device.name} of a common-mode loop has no row in the report")
        role, capacitance = CMFB_ROLES[prefix]
        row = groups.setdefault(role, {"names": {}, "sizes": set(), "count": 0,
                                       "capacitance": getattr(size, capacitance) if capacitance else None})
        row["names"].setdefault(prefix, []).append(device.name)
        row["sizes"].add((device.params["w"], device.params["l"]))
        row["count"] += 1
    for role, row in groups.items():
        if len(row["sizes"]) != 1:
            raise SizingError(f"the {role} devices of a common-mode loop differ in size: {sorted(row['sizes'])}")
    return groups


def name_span(names):
    return ", ".join(", ".join(found) if len(found) < 3 else f"{found[0]} to {found[-1]}" for found in names.values())


def cmfb_device_lines(size):
    lines = ["device                                      W (um)   L (um)  count  note"]
    for role, row in device_groups(size).items():
        (w, l), = row["sizes"]
        label = f"{name_span(row['names'])} ({role})"
        if row["capacitance"] is not None:
            value = row["capacitance"]
            amount = f"{value * 1e12:g} pF" if value >= 1e-12 else f"{value * 1e15:.0f} fF"
            remark = f"{amount}, side {mim_side(value):g} um"
        elif role in ("sensing", "degeneration", "hold resistor"):
            remark = f"{l * row['count'] / len(row['names']):g} um per resistor"
        else:
            remark = ""
        lines.append(f"{label:<42} {w:8.3f} {l:8.3f}  {row['count']:5d}  {remark}".rstrip())
    return lines


def cmfb_figures(results):
    """Loop gain, step, common mode, current and sensing of both loops at every corner, as text lines."""
    lines = ["loop  corner    DC gain (dB)  crossover (MHz)  phase margin (deg)  at the input (deg)  "
             "overshoot (%)  settling to 1 % (us)  common mode (mV from vcm)"]
    for node in NODES:
        for name, result in results.items():
            loop, step = result.loops[(node, "out")], result.steps[node]
            inner = result.loops.get((node, "in"))
            checked = f"{inner.margin_deg:18.1f}" if inner else f"{'':>18}"
            offset = (result.nodes[f"{node}p"] + result.nodes[f"{node}n"]) / 2 - result.nodes["vcm"]
            lines.append(f"{node:<5} {name:<9} {loop.dc_db:12.1f}  {loop.crossover_hz / 1e6:15.3f}  "
                         f"{loop.margin_deg:18.1f}  {checked}  {step.overshoot_pct:13.1f}  "
                         f"{step.settle_s * 1e6:20.2f}  {offset * 1e3:+25.2f}")
    lines += ["", "corner    loop of X (uA)  loop of Y (uA)  together (uA)  sensing resistor (MOhm)"]
    for name, result in results.items():
        lines.append(f"{name:<9} {result.supply['x'] * 1e6:14.3f}  {result.supply['y'] * 1e6:14.3f}  "
                     f"{result.current * 1e6:13.3f}  {result.sense_ohm / 1e6:23.3f}")
    return lines


def cmfb_device_figures(results, node, names):
    """gm/ID and V_DS - V_DSAT of a loop's saturated devices at every corner, as text lines."""
    corners_run = list(results)
    header = "device    " + "".join(f"{name:>9}" for name in corners_run)
    lines = [f"loop of {node.upper()}: gm/ID (/V)", "", header]
    for device in names:
        lines.append(f"{device:<10}" + "".join(f"{results[name].gm_id(node, device):9.2f}" for name in corners_run))
    lines += ["", f"loop of {node.upper()}: V_DS - V_DSAT (mV)", "", header]
    for device in names:
        lines.append(f"{device:<10}" + "".join(f"{results[name].margin(node, device) * 1e3:+9.0f}"
                                               for name in corners_run))
    return lines


def cmfb_target_lines(verdicts):
    lines = []
    for name, verdict in verdicts.items():
        node, _, kind = name.rpartition("_")
        label, unit, scale, style, word = CMFB_TARGETS[kind]
        lines.append(f"  {label.format(node=node.upper(), where=verdict.where)}: {verdict.figure * scale:{style}} "
                     f"{unit}, {word} {verdict.limit * scale:g} {unit}, {'MET' if verdict.met else 'MISSED'}")
    return lines


def cmfb_report(results, design, sizes):
    """The common-mode loops' part of the sizing report: devices, figures at every corner and design targets."""
    choices = design.cmfb
    gm_size, bias = read_size(sizes), read_bias_size(sizes)
    loops = {node: cmfb_size(choices, gm_size, bias, node) for node in NODES}
    lines = ["", "cmfb_x and cmfb_y: the common-mode loops of X and Y, on the sized gm_unit cells and bias cell with",
             "C_F and C_L ideal, every res_xhigh_po restored; loop gain by Tian's probe at vbp, and at the sensing gate",
             f"at {cmfbbench.CHECK_CORNER} as a check, then a {choices.step_v * 1e3:g} mV step on each loop's vcm"]
    for node in NODES:
        lines += ["", f"cmfb_{node}"] + cmfb_device_lines(loops[node])
    lines += ["", "W and L of a capacitor are the sides of one square cap_mim_m3_1; W and L of a resistor are those of one body", ""]
    lines += cmfb_figures(results)
    for node in NODES:
        lines += [""] + cmfb_device_figures(results, node, list(saturated(loops[node])))
    lines += ["", "MA and MB: the pair; MTA and MTB: the drain end of each tail stack; MNA and MNB: the drain end of",
              "each stack of the NMOS mirror", "", "design targets:"]
    lines += cmfb_target_lines(cmfbbench.verdicts(results, choices))
    if "tt" not in results:
        lines.append("  both loops together at tt: not run, MISSED")
    section = solve(design.targets)
    added = added_c(choices, "y")
    lines += ["", f"cmfb_y adds {added * 1e15:.0f} fF to each side of Y ({choices.y_sense_c * 1e15:.0f} fF across the "
                  f"sensing, {choices.y_miller_c * 1e15:.0f} fF Miller), so the floating C_L array holds "
                  f"{floating_cl(section, choices) * 1e12:.4f} pF,",
              f"half of C_L ({section.c_l * 1e12:.4f} pF) less that"]
    return lines
