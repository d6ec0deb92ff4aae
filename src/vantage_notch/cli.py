import argparse
import json
import os
import signal
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import gdstk

from . import (benchdeck, biasbench, biquad, cellbench, cmfbbench, corners, dac5bench, design, gminbench, gmid,
               grading, kit, mirror, ngspice, sectionbench, sectionrun, sizing, spread, trim, trimbench)
from .benchdeck import BenchError
from .bias import bias_lines, bias_spice, read_bias_size
from .cmfb import cmfb_size, cmfb_spice
from .dac5 import dac5_spice
from .gm_in import gm_in_lines, gm_in_spice, read_gm_in_size
from .kit import UsageError, check_kit
from .layout import cells
from .layout.bias import draw_bias
from .layout.gm_unit import gm_unit
from .netlist import Schematic, ideal_section
from .ngspice import SimulationError
from .section import biquad1m_spice
from .output import Outputs, note, writable
from .transconductor import read_size, size_text

SPEC = "specs/notch1m.toml"
JOBS_LIMIT = 64   # ngspice processes at a time
INTERRUPTED = "vantage-notch: interrupted; no output was written"


def sizes_path(args):
    if args.sizes:
        return Path(args.sizes)
    return design.read(args.spec).outputs()["sizes"]


def sized_pair(sizes):
    size = read_size(sizes)
    return cells.pair_cc(cells.PairSize(size.pair_w, size.pair_l, size.pair_fingers))


def drawn_gm_unit(sizes, isolated=False):
    return gm_unit(read_size(sizes), f"vantage-notch netlists from {Path(sizes).name}", isolated)


def bias_cell(sizes):
    size = read_bias_size(sizes)
    drawn = draw_bias(size)
    spice = bias_spice(size, f"vantage-notch netlists from {Path(sizes).name}")
    return cells.Cell(drawn.drawing, spice, drawn.gates)


@dataclass
class Schematic:
    """A cell that has a schematic and no layout generator yet."""
    name: str
    spice: str
    drawing = None


def gm_in_cell(sizes):
    return Schematic("gm_in", gm_in_spice(read_gm_in_size(sizes), f"vantage-notch netlists from {Path(sizes).name}"))


def cmfb_cell(sizes, spec, node):
    size = cmfb_size(design.read(spec).cmfb, read_size(sizes), read_bias_size(sizes), node)
    return Schematic(f"cmfb_{node}", cmfb_spice(size, f"vantage-notch netlists from {Path(sizes).name}", node))


def biquad1m_cell(sizes, spec):
    return Schematic("biquad1m", biquad1m_spice(design.read(spec), read_bias_size(sizes),
                                                f"vantage-notch netlists from {Path(sizes).name} and {Path(spec).name}"))


def dac5_cell(spec):
    return Schematic("dac5", dac5_spice(design.read(spec).dac5, f"vantage-notch netlists from {Path(spec).name}"))


# every cell and the generator that writes it, from the section's sizes and its specification
CELLS = {
    "pair_cc": lambda sizes, spec=SPEC: sized_pair(sizes),
    "pfet_pair": lambda sizes, spec=SPEC: cells.pfet_pair(),
    "res_pair": lambda sizes, spec=SPEC: cells.res_pair(),
    "iso_nfet": lambda sizes, spec=SPEC: cells.iso_nfet(),
    "gm_unit": lambda sizes, spec=SPEC: drawn_gm_unit(sizes),
    "gm_unit_iso": lambda sizes, spec=SPEC: drawn_gm_unit(sizes, isolated=True),
    "bias": lambda sizes, spec=SPEC: bias_cell(sizes),
    "gm_in": lambda sizes, spec=SPEC: gm_in_cell(sizes),
    "cmfb_x": lambda sizes, spec=SPEC: cmfb_cell(sizes, spec, "x"),
    "cmfb_y": lambda sizes, spec=SPEC: cmfb_cell(sizes, spec, "y"),
    "dac5": lambda sizes, spec=SPEC: dac5_cell(spec),
    "biquad1m": lambda sizes, spec=SPEC: biquad1m_cell(sizes, spec),
}


def pick_cells(names, sizes, spec=SPEC, drawn=False):
    """The cells named, or every cell; with drawn, only those with a layout generator."""
    unknown = [name for name in names or () if name not in CELLS]
    if unknown:
        raise UsageError(f"no generator for cell {', '.join(unknown)}; known: {', '.join(CELLS)}")
    picked = [CELLS[name](sizes, spec) for name in names or CELLS]
    if drawn:
        schematic = [cell.name for cell in picked if cell.drawing is None]
        if names and schematic:
            raise UsageError(f"cell {', '.join(schematic)} has a schematic only, no layout generator yet")
        picked = [cell for cell in picked if cell.drawing is not None]
    return picked


def gds_bytes(cell):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell.drawing.cell, *cell.drawing.cell.dependencies(True))
    with tempfile.TemporaryDirectory(prefix="vantage-notch-") as folder:
        scratch = Path(folder) / f"{cell.name}.gds"
        library.write_gds(str(scratch))
        return scratch.read_bytes()


def corner_names(requested):
    """The corners asked for, or every corner of the specification; an unknown or repeated name fails."""
    known = [corner.name for corner in corners.read()]
    if requested is None:
        return known
    unknown = [name for name in requested if name not in known]
    if unknown:
        raise UsageError(f"no corner {', '.join(unknown)}; known: {', '.join(known)}")
    repeated = [name for index, name in enumerate(requested) if name in requested[:index]]
    if repeated:
        raise UsageError(f"--corners names {', '.join(dict.fromkeys(repeated))} more than once")
    return list(requested)


def each_corner(label, names, bench, folder, jobs):
    """A bench at each named corner, with a progress line as each one starts and ends."""
    chosen = [corners.by_name(name) for name in names]
    note(f"{label} at {len(chosen)} corners: {', '.join(names)}")

    def one(corner):
        note(f"{label} at {corner.name}: started")
        started = time.monotonic()
        result = bench(corner, Path(folder) / corner.name)
        note(f"{label} at {corner.name}: done in {time.monotonic() - started:.0f} s")
        return result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return {corner.name: result for corner, result in zip(chosen, pool.map(one, chosen))}


# COMMANDS

def command_layout(args):
    check_kit(args.kit)
    out = writable(args.out)
    outputs = Outputs()
    for cell in pick_cells(args.cells, sizes_path(args), args.spec, drawn=True):
        outputs.add(out / f"{cell.name}.gds", gds_bytes(cell))
    for path in outputs.commit():
        print(f"wrote {path}")


def command_netlists(args):
    check_kit(args.kit)
    writable(args.out)
    outputs = Outputs()
    for cell in pick_cells(args.cells, sizes_path(args), args.spec):
        outputs.add(Path(args.out) / f"{cell.name}.spice", cell.spice)
    for path in outputs.commit():
        print(f"wrote {path}")


def command_tables(args):
    check_kit(args.kit)
    writable(args.out)
    note(f"sweeping nfet_01v8 and pfet_01v8 at {len(corners.read())} corners")
    outputs = Outputs()
    for name, text in gmid.build(args.jobs, Path(args.work)).items():
        outputs.add(Path(args.out) / name, text)
    for path in outputs.commit():
        print(f"wrote {path}")


SIZE_TABLE = [
    # key, label, scale, unit
    ("f_z_hz", "notch f_z", 1e-3, "kHz"),
    ("f_c_hz", "cutoff f_c (half power)", 1e-3, "kHz"),
    ("k", "k = f_p/f_z", 1, ""),
    ("f_p_hz", "pole frequency f_p", 1e-3, "kHz"),
    ("q", "pole Q", 1, ""),
    ("rp_gm1", "R_P Gm1", 1, ""),
    ("r_p_ohm", "R_P", 1e-3, "kOhm"),
    ("c_f_farad", "C_F", 1e12, "pF"),
    ("c_l_farad", "C_L", 1e12, "pF"),
    ("gm0_siemens", "Gm0", 1e6, "uS"),
    ("gm_unit_siemens", "Gm1 = Gm2 = Gm3", 1e6, "uS"),
    ("rejection_db", "abs(H) at the rejection", 1, "dB"),
]


def command_size(args):
    check_kit(args.kit)
    chosen = design.read(args.spec)
    targets = chosen.targets
    section = design.check_section(chosen, biquad.solve(targets))
    values = section.as_dict(targets.rejection_hz)
    generator = f"vantage-notch size {args.spec}"
    paths = chosen.outputs(args.out)
    if args.report:
        paths["report"] = Path(args.report)
    for path in paths.values():
        writable(path.parent)
    outputs = Outputs()
    outputs.add(paths["ideal"], ideal_section(section, name=f"{targets.name}_ideal", generator=generator))
    if not args.section_only:
        work = Path(args.work) / targets.name
        unit, gm_in_size = (None, None) if args.from_scratch else sizing.committed_sizes(paths["sizes"])
        attempt, attempts = sizing.size_gm_unit(chosen, work, jobs=args.jobs)
        note("M9 and M10 tuned again on the bias cell")
        attempt = sizing.retuned(attempt, chosen, work / "bias_tune", jobs=args.jobs,
                                 start=unit.tune_w if unit else None)
        note("bias cell: strings and output common-mode replica calibrated at tt")
        bias = sizing.sized_bias(chosen, attempt.size, work / "bias")
        note("bias cell at every corner at the nominal and the lowest supply, and at tt at the highest")
        points = sizing.bias_points(bias, attempt.size, chosen, work / "bias", args.jobs,
                                    supplies=kit.CORE_SUPPLY, every_corner=(kit.CORE_SUPPLY[0],))
        note("gm_in: the pair by gm/ID, R_S tuned to Gm0 at tt, then every corner on the bias cell")
        gm_in, gm_in_attempts = sizing.size_gm_in(chosen, attempt.size, bias, section, work / "gm_in", args.jobs,
                                                  committed=gm_in_size)
        text = size_text(attempt.size, generator) + "\n".join(
            bias_lines(bias) + gm_in_lines(gm_in.size) + sizing.operating_lines(points)) + "\n"

        # the benches below read the sizes from a file, and the tree's copy is written only at the commit
        fresh = work / "sizes.toml"
        fresh.parent.mkdir(parents=True, exist_ok=True)
        fresh.write_text(text)
        note("cmfb and the section core's noise budget: both common-mode loops and the core at every corner")
        loops, noise, codes = sizing.core_corners(chosen, fresh, work, args.jobs)
        outputs.add(paths["sizes"], text + "\n".join(sizing.core_lines(noise)) + "\n")
        report = sizing.report(attempt, attempts, chosen, generator, bias, points)
        report += "\n".join(sizing.code_report(codes, bias)) + "\n"
        parts = (sizing.gm_in_report(gm_in, gm_in_attempts, chosen, section) + sizing.cmfb_report(loops, chosen, fresh)
                 + sectionbench.budget_report(noise, chosen))
        outputs.add(paths["report"], report + "\n".join(parts) + "\n")
    written = outputs.commit()

    if args.json:
        print(json.dumps({"name": targets.name, **values}, indent=2))
        return
    print(f"{targets.name}: half-circuit values, maximally flat, DC gain {targets.dc_gain_db:g} dB")
    for key, label, scale, unit in SIZE_TABLE:
        if key == "rejection_db":
            label = f"abs(H) at {targets.rejection:g} f_z ({targets.rejection_hz / 1e3:g} kHz)"
        print(f"  {label:<30} {values[key] * scale:12.5g} {unit}")
    print(f"wrote {', '.join(str(path) for path in written)}")


def command_spread(args):
    check_kit(args.kit)
    chosen = design.read(args.spec)
    law, study = chosen.bias, chosen.study
    core, output = chosen.operating.core_cm, chosen.operating.output_cm
    sizes = args.sizes or chosen.outputs()["sizes"]
    size, bias = read_size(sizes), read_bias_size(sizes)
    work = Path(args.work) / chosen.name
    cells_folder = benchdeck.write_cells(size, work / "cells", bias=bias)

    # THE IDEAL LAW
    note("ideal law: Gm2 and Gm3 at every corner")
    gm2 = spread.run(size, law, cells_folder, work / "ideal" / "gm2", core, core, args.jobs)
    shared = None
    if args.gm1_reference == "shared":
        shared = {name: result.nodes["vmid"] for name, result in gm2.items()}
    note("ideal law: Gm1 at every corner")
    gm1 = spread.run(size, law, cells_folder, work / "ideal" / "gm1", output, core, args.jobs,
                     replica_sources=shared)
    ideal = spread.summary_of(gm2, study)
    print(f"IDEAL LAW: tails {law.tail_current * 1e6:g} uA x (T/T0)^{law.tail_exponent:g}, vctrl and vgate from "
          f"ideal sources above a replica of M9; Gm2 and Gm3 at {core:g} V, Gm1 at {output:g} V with "
          + ("its own replica" if shared is None else "the replica of Gm2 and Gm3"))
    print_corners(gm2, {name: [a / b for a, b in zip(gm1[name].gm, gm2[name].gm)] for name in gm2}, ideal)
    low, high = spread.ratio_range({n: r.gm for n, r in gm1.items()}, {n: r.gm for n, r in gm2.items()})
    print(f"Gm1/Gm2 over every code and corner: {low:.3f} to {high:.3f}")
    print_summary(ideal, study)

    # THE BIAS CELL
    note("bias cell: Gm1, Gm2 and Gm3 at every corner")
    real = spread.run_on_bias(size, bias, cells_folder, work / "bias", chosen, args.jobs)
    note(f"bias cell: {spread.MISMATCH_SAMPLES} mismatch samples at tt")
    samples = spread.run_mismatch(size, bias, cells_folder, work / "mismatch", chosen, args.jobs)
    middles = {name: result.middle for name, result in real.items()}
    summary = spread.summary_of(middles, study)
    print()
    print(f"BIAS CELL of {sizes}: both replica chains and their DAC strings, every res_xhigh_po restored; "
          f"Gm1 ({bias.gm1_well} triode devices) at the output common mode of a stand-in of gm_in, "
          f"Gm2 and Gm3 at vcm")
    ratios = {name: [a / b for a, b in zip(result.gm1, result.gm2)] for name, result in real.items()}
    print_corners(middles, ratios, summary)
    codes = ", ".join(f"{code:g}" for code in law.codes)
    print(f"Gm2 (uS) at the code taps {codes} V (at T0) over the replica's gate:")
    for name, result in real.items():
        print(f"  {name:<9} " + " ".join(f"{value * 1e6:6.2f}" for value in result.gm2))
    low, high = spread.ratio_range({n: r.gm1 for n, r in real.items()}, {n: r.gm2 for n, r in real.items()})
    print(f"Gm1/Gm2 over every code and corner: {low:.3f} to {high:.3f} "
          f"(target {1 - study.gm1_tolerance:g} to {1 + study.gm1_tolerance:g})")
    factors = spread.notch_factors([(s.gm2[len(s.gm2) // 2], s.gm3[len(s.gm3) // 2]) for s in samples])
    sample_ratios = spread.ratio_range({i: s.gm1 for i, s in enumerate(samples)},
                                       {i: s.gm2 for i, s in enumerate(samples)})
    print(f"mismatch, {len(samples)} samples at tt: sqrt(Gm2 Gm3) at the middle code from {min(factors):.4f} "
          f"to {max(factors):.4f} of its mean; Gm1/Gm2 {sample_ratios[0]:.3f} to {sample_ratios[1]:.3f}")
    window, step_limit = spread.trim_limits()
    cover = spread.coverage({n: r.gm2 for n, r in real.items()}, {n: r.cap for n, r in real.items()},
                            chosen.targets.unit_gm_siemens, (min(factors), max(factors)), window, step_limit)
    print(f"coverage of the code range, window +-{window:.0%}, {cover.steps} steps graded at best:")
    print("corner    MiM unit (fF)  needs (uS)       reaches (uS)     low margin  high margin")
    for name in real:
        least, greatest = cover.need[name]
        first, last = cover.reach[name]
        print(f"{name:<9} {real[name].cap * 1e15:13.2f}  {least * 1e6:6.2f} to {greatest * 1e6:6.2f}  "
              f"{first * 1e6:6.2f} to {last * 1e6:6.2f}  {cover.low_margin[name]:+10.1%}  {cover.high_margin[name]:+11.1%}")
    print(f"largest step {cover.largest_step:.2%} (limit {step_limit:.0%}); "
          + ("the range covers every corner" if cover.covered else "MISS coverage: a corner is not reached"))
    bias_tt = real["tt"].middle.bias_supply
    print(f"bias cell supply at tt {bias_tt * 1e6:.2f} uA (target {study.bias_current * 1e6:g} uA)")
    real_misses = summary.misses()
    for name, value in real_misses.items():
        print(f"MISS {name}: {value:.3f} against {study.targets[name]:g}")
    failed = list(real_misses)
    if not 1 - study.gm1_tolerance <= low <= high <= 1 + study.gm1_tolerance:
        failed.append("gm1_ratio")
    if not cover.passes:
        failed.append("coverage")
    if not bias_tt <= study.bias_current:
        failed.append("bias_current")
    print("all targets met on the bias cell" if not failed else f"missed on the bias cell: {', '.join(failed)}")
    return 1 if failed else 0


def command_grade(args):
    check_kit(args.kit)
    chosen = design.read(args.spec)
    sizes = args.sizes or chosen.outputs()["sizes"]
    size, bias = read_size(sizes), read_bias_size(sizes)
    work = Path(args.work) / chosen.name
    cells_folder = benchdeck.write_cells(size, work / "cells", bias=bias)
    law = chosen.bias
    note(f"Gm against the overdrive of vctrl at every corner, from {spread.GRADING_SWEEP[0]:g} to "
         f"{spread.GRADING_SWEEP[1]:g} V at T0 in steps of {spread.GRADING_SWEEP[2] * 1e3:g} mV")
    grid, results = spread.run_grading(size, bias, cells_folder, work, chosen, args.jobs)
    fine = spread.interpolated(grid, {name: result.gm2 for name, result in results.items()})
    first, last = law.codes[0], law.codes[-1]
    graded = grading.grade(fine.grid, fine.gm, first, last, len(law.codes))
    print(f"GRADING of {len(law.codes)} codes from {first:g} to {last:g} V (at T0) above the replica's gate, from "
          f"Gm2 at every corner, swept in steps of {spread.GRADING_SWEEP[2] * 1e3:g} mV and placed on a grid of "
          f"{spread.GRADING_GRID * 1e3:g} mV")
    print("codes_v = [" + ", ".join(f"{value:.4f}" for value in graded.overdrives) + "]")
    print(f"largest step {graded.largest_step:.3%} at {graded.steepest}, from code {graded.at_code} to "
          f"{graded.at_code + 1}")
    print("corner    Gm2 at code 0 and 31 (uS)   largest step   Gm1/Gm2 over the codes")
    gm1_fine = spread.interpolated(grid, {name: result.gm1 for name, result in results.items()}).gm
    for name in results:
        gm2 = [fine.gm[name][index] for index in graded.taps]
        gm1 = [gm1_fine[name][index] for index in graded.taps]
        ratios = [a / b for a, b in zip(gm1, gm2)]
        print(f"{name:<9} {gm2[0] * 1e6:8.2f} {gm2[-1] * 1e6:8.2f}            "
              f"{max(grading.steps(gm2, range(len(gm2)))):10.3%}     {min(ratios):.3f} to {max(ratios):.3f}")
    if any(abs(a - b) > 1e-9 for a, b in zip(law.codes, graded.overdrives)):
        print("the specification's codes_v differ from this grading")
    return 0


def print_corners(results, ratios, summary):
    print("corner    Gm2 (uS)  Gm1/Gm2 (middle)  noise (pA/rtHz)  supply (uA)  tail (uA)")
    for name, result in results.items():
        middle = ratios[name][len(ratios[name]) // 2]
        print(f"{name:<9} {result.gm_middle * 1e6:8.2f}  {middle:16.3f}  {summary.noise[name] * 1e12:15.3f}"
              f"  {result.supply * 1e6:11.2f}  {result.devices['m3']['id'] * 1e6:9.3f}")
    figures = summary.figures()
    print(f"Gm spread {figures['gm_spread']:.3f} ({summary.gm_high} over {summary.gm_low}), "
          f"notch spread {figures['notch_spread']:.3f} with the MiM spread; "
          f"worst noise {figures['gm2_noise_pa']:.3f} pA/rtHz at {summary.noise_worst}, "
          f"supply growth {figures['supply_growth']:.3f} at {summary.supply_worst}")


def print_summary(summary, study):
    misses = summary.misses()
    for name, value in misses.items():
        print(f"MISS {name}: {value:.3f} against {study.targets[name]:g}")
    print("all targets met on the ideal law" if not misses else f"{len(misses)} target(s) missed on the ideal law")


def command_gmin(args):
    check_kit(args.kit)
    chosen = design.read(args.spec)
    section = design.check_section(chosen, biquad.solve(chosen.targets))
    sizes = sizes_path(args)
    size, bias = read_gm_in_size(sizes), read_bias_size(sizes)
    note(f"gm_in's cell bench at {len(corners.read())} corners on the bias cell")
    results = sizing.gm_in_corners(size, bias, chosen, Path(args.work) / chosen.name, args.jobs)
    verdicts = gminbench.verdicts(results, chosen.gm_in, section.gm0)
    print(f"gm_in of {sizes} on the bias cell, every res_xhigh_po restored")
    print("\n".join(sizing.gm_in_figures(results, chosen)))
    print("\ndesign targets:")
    print("\n".join(sizing.target_lines(verdicts)))
    missed = [name for name, verdict in verdicts.items() if not verdict.met]
    print("every design target met" if not missed else f"missed: {', '.join(missed)}")
    return 1 if missed else 0


def command_noise(args):
    check_kit(args.kit)
    chosen = design.read(args.spec)
    design.check_section(chosen, biquad.solve(chosen.targets))
    sizes = sizes_path(args)
    # the budget is judged at its own corners, so they run with any choice
    names = list(dict.fromkeys([*corner_names(args.corners), *sectionbench.budget_corners(chosen)]))
    results = each_corner("section noise", names,
                          lambda corner, folder: sectionbench.run(chosen, sizes, corner, folder),
                          Path(args.work) / chosen.name, args.jobs)
    print(f"NOISE BUDGET of {sizes} with {args.spec}")
    print("\n".join(sectionbench.budget_report(results, chosen)))
    missed = [check for check in sectionbench.checks(results, chosen) if not check.met]
    print("every budget row met" if not missed else f"{len(missed)} budget rows missed")
    return 1 if missed else 0


def command_unitbench(args):
    check_kit(args.kit)
    chosen = design.read(args.spec)
    sizes = sizes_path(args)
    setting = benchdeck.setting(args, Path("cells") / f"{args.cell}.spice", Path("build/unitbench") / args.cell)
    runs = cellbench.run_extraction(read_size(sizes), chosen, setting, args.cell)
    figures = cellbench.compare(runs["measured"], runs["reference"], chosen.study.noise_frequency)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def command_trim(args):
    check_kit(args.kit)
    chosen = design.read(args.spec)
    corner = benchdeck.corner_named(args.corner, "--corner")
    seed = benchdeck.sample(getattr(args, "seed", None), "--seed")
    sizes = sizes_path(args)
    folder = Path(args.work) / (corner.name + (f"_sample_{seed}" if seed is not None else ""))
    target = chosen.targets.notch_hz
    bench = trimbench.prepare(chosen, sizes, args.dac5, folder / "cells")
    where = f"{corner.name}" + (f" sample {seed}" if seed is not None else "")
    note(f"trim at {where}: the search on fresh runs and the 32-code sweep, {min(args.jobs, 2)} at a time")
    with ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
        fresh = pool.submit(bench.fresh, corner, folder / "fresh", target, seed)
        swept = pool.submit(bench.sweep, corner, folder / "sweep", seed)
        (found, notches), sweep = fresh.result(), swept.result()
    from_sweep = trim.search_sweep([notch.frequency for notch in sweep], target)
    steps = trim.sweep_steps([notch.frequency for notch in sweep])

    print(f"TRIM of the section core of {sizes} with {args.dac5} at {where}, target {target / 1e3:g} kHz, "
          "one ngspice process per code tried")
    print("code  notch (kHz)  abs(H) there (dB)")
    for code, _ in found.tried:
        print(f"{code:4d}  {notches[code].frequency / 1e3:11.3f}  {sectionbench.decibels(notches[code].depth):17.1f}")
    off = (found.notch / target - 1) * 100
    if found.in_range:
        print(f"code {found.code}, notch {found.notch / 1e3:.3f} kHz, {off:+.2f} % from the target")
    else:
        print(f"code {found.code}, notch {found.notch / 1e3:.3f} kHz, {off:+.2f} % from the target: OUT OF RANGE, "
              f"the target lies {found.out_of_range} the notch of code {found.code}")
    print(f"32-code sweep in one process: largest step {steps.largest:.2f} % from code {steps.largest_at} to "
          f"{steps.largest_at + 1}, " + ("the notch rises with every code" if steps.rising
                                         else "the notch does NOT rise with every code")
          + f"; the search over the sweep gives code {from_sweep.code}")
    agree = (from_sweep.code, from_sweep.out_of_range) == (found.code, found.out_of_range)
    if not agree:
        print(f"MISMATCH: the fresh runs give code {found.code}, the sweep code {from_sweep.code}")
    return 0 if found.in_range and agree else 1


def command_section(args):
    check_kit(args.kit)
    chosen = design.read(args.spec)
    sizes = sizes_path(args)
    settle, stop = args.thd_periods
    if not stop > settle:
        raise UsageError(f"--thd-periods {settle} {stop}: the tone must stop after it has settled")
    setting = benchdeck.setting(args, Path("cells/biquad1m.spice"), Path("build/section"))
    started = time.monotonic()
    result = sectionrun.run(setting, chosen, sizes, periods=tuple(args.thd_periods))
    sectionrun.plot(result, setting.folder, str(setting))
    fitted, read = sectionrun.depth_check(result)
    note(f"depth {fitted:.2f} dB from the fit, {read:.2f} dB from the window's least point")
    for code, supply in result.fallbacks:
        note(f"code {code} found an operating point that draws {supply * 1e6:.4g} uA first, and ran again from gmin "
             "stepping")
    note(f"section at {setting}: done in {time.monotonic() - started:.0f} s; plots in {setting.folder}")
    if result.out_of_range:
        note(f"the target lies {result.out_of_range} the notch of code {result.code}: OUT OF RANGE")
    for key, value in result.figures().items():
        print(f"{key} = {value:.6g}")


def command_cmfb(args):
    check_kit(args.kit)
    chosen = design.read(args.spec)
    targets = chosen.cmfb
    sizes = sizes_path(args)
    results = each_corner("cmfb loops", corner_names(args.corners),
                          lambda corner, folder: cmfbbench.run_loops(chosen, sizes, corner, folder),
                          Path(args.work) / chosen.name, args.jobs)
    print(f"COMMON-MODE LOOPS of {sizes} with {args.spec}: real gm_unit cells and bias cell, every res_xhigh_po "
          f"restored, C_F and C_L ideal; loop gain by Tian's probe at vbp, then a {targets.step_v * 1e3:g} mV step "
          "on each loop's vcm")
    print("\n".join(sizing.cmfb_figures(results)))
    found = cmfbbench.misses(results, targets)
    for text in found:
        print(f"MISS {text}")
    print(f"targets: phase margin at least {targets.phase_margin_deg:g} degrees, overshoot at most "
          f"{targets.overshoot_pct:g} %, both loops at most {targets.current_a * 1e6:g} uA at tt, sensing at least "
          f"{targets.sense_least_ohm / 1e6:g} MOhm per side; "
          + ("all met" if not found else f"{len(found)} missed"))
    return 1 if found else 0


def command_dac5(args):
    check_kit(args.kit)
    chosen = design.read(args.spec)
    targets = chosen.dac5
    sizes = sizes_path(args)
    for label, path in (("--bias", args.bias), ("--netlist", args.netlist)):
        if not Path(path).is_file():
            raise UsageError(f"{label} names {path}, which is not a file")
    results = each_corner("dac5 pass bench", corner_names(args.corners),
                          lambda corner, folder: dac5bench.run(chosen, sizes, args.bias, args.netlist, corner, folder),
                          Path(args.work) / chosen.name, args.jobs)
    print(f"DAC5 of {args.netlist} on the bias cell of {args.bias}, every res_xhigh_po restored: both trees at "
          f"every code, vctrl against its tap at DC, the selected path and the tap's own resistance at "
          f"{dac5bench.PROBE_HZ[0]:g} Hz, and vctrl's capacitance at {dac5bench.PROBE_HZ[1]:g} Hz")
    print(dac5bench.HEADING)
    for result in results.values():
        print("\n".join(dac5bench.corner_rows(result, targets)))
    print(dac5bench.leakage_line(results))
    verdicts = dac5bench.verdicts(results, targets)
    print("design targets:")
    print("\n".join(dac5bench.target_lines(verdicts)))
    missed = [name for name, verdict in verdicts.items() if not verdict.met]
    print("every design target met" if not missed else f"missed: {', '.join(missed)}")
    return 1 if missed else 0


def command_mirror(args):
    rows, passed = mirror.check(Path(args.extracted) / f"{args.cell}.spice", args.tolerance)
    print(f"{args.cell}: capacitance of each net against its mirror, at most {args.tolerance:.0%} apart")
    for net, partner, first, second, difference in rows:
        print(f"  {net:<10} {first * 1e15:9.3f} fF  {partner:<10} {second * 1e15:9.3f} fF  {difference:7.2%}"
              + ("" if difference <= args.tolerance else "  MISS"))
    return 0 if passed else 1


def command_powerup(args):
    ramp = biasbench.ramp_time(args.ramp)
    check_kit(args.kit)
    chosen = design.read(args.spec)
    sizes = sizes_path(args)
    setting = benchdeck.setting(args, Path("cells/bias.spice"), Path("build/powerup"))
    loads = biasbench.loads_of(read_size(sizes), chosen.bias_cell)
    figures = biasbench.run(ramp, sizes, loads, setting)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# OPTIONS

class Parser(argparse.ArgumentParser):
    """Reports a wrong option on one line, as every other failure is reported."""

    def error(self, message):
        self.exit(2, f"vantage-notch: {message} (see {self.prog} --help)\n")


def jobs(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, got {value}")
    if value > JOBS_LIMIT:
        raise argparse.ArgumentTypeError(f"must be at most {JOBS_LIMIT}, got {value}")
    return value


def default_jobs():
    """The processors that this process may run on, at most JOBS_LIMIT."""
    return min(len(os.sched_getaffinity(0)), JOBS_LIMIT)


def periods(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of periods") from None
    if not 1 <= value <= 20:
        raise argparse.ArgumentTypeError(f"must lie from 1 to 20 periods, got {value}")
    return value


def tolerance(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not 0 < value <= 1:
        raise argparse.ArgumentTypeError(f"must lie above 0 and at most 1, got {text}")
    return value


def parser():
    formatter = argparse.ArgumentDefaultsHelpFormatter
    top = Parser(prog="vantage-notch", formatter_class=formatter,
                 description="Sizes Gm-C filter sections and draws them on SKY130.")
    commands = top.add_subparsers(dest="command", required=True)
    processes = default_jobs()
    jobs_help = f"ngspice processes at a time, 1 to {JOBS_LIMIT}"

    def command(name, text, run, kit=True):
        found = commands.add_parser(name, help=text, description=text, formatter_class=formatter)
        found.set_defaults(run=run)
        if kit:
            found.add_argument("--kit", default="sky130", help="process kit")
        return found

    def section_options(found):
        found.add_argument("--spec", default=SPEC, help="the section's targets and design choices")
        found.add_argument("--sizes", default=None,
                           help="sizes to draw from (default: cells/NAME_sizes.toml of the spec's section)")

    def corner_options(found, work):
        section_options(found)
        found.add_argument("--corners", nargs="+", default=None,
                           help="corners to run, each once (default: every corner of the specification)")
        found.add_argument("--work", default=work, help="folder of the simulation runs")
        found.add_argument("--jobs", type=jobs, default=processes, help=jobs_help)

    layout = command("layout", "write the GDS of the drawn cells", command_layout)
    layout.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    layout.add_argument("--out", default="build/gds", help="folder of the GDS files")
    section_options(layout)

    netlists = command("netlists", "write the schematics of the cells", command_netlists)
    netlists.add_argument("cells", nargs="*", help="cells to write (default: all)")
    netlists.add_argument("--out", default="cells", help="folder of the schematics")
    section_options(netlists)

    size = command("size", "solve a section's values from its targets and size its cells", command_size)
    size.add_argument("spec", help="targets and design choices, such as specs/notch1m.toml")
    size.add_argument("--json", action="store_true", help="print the section's values as one JSON object")
    size.add_argument("--out", default="cells", help="folder of the ideal netlist and the sizes")
    size.add_argument("--report", default=None, help="where the sizing report goes (default: doc/NAME_sizing.txt)")
    size.add_argument("--work", default="build/size", help="folder of the simulation runs")
    size.add_argument("--jobs", type=jobs, default=processes, help=jobs_help)
    size.add_argument("--section-only", action="store_true", help="solve the section only, size no cell")
    size.add_argument("--from-scratch", action="store_true",
                      help="start every search from its first guess, not from the committed sizes")

    study = command("spread", "Gm spread, noise and supply of gm_unit over the corners, on the ideal bias law "
                              "and on the bias cell, with the code range's coverage", command_spread)
    study.add_argument("spec", nargs="?", default=SPEC, help="targets and design choices")
    study.add_argument("--sizes", default=None, help="sizes to simulate (default: cells/NAME_sizes.toml)")
    study.add_argument("--work", default="build/spread", help="folder of the simulation runs")
    study.add_argument("--jobs", type=jobs, default=processes, help=jobs_help)
    study.add_argument("--gm1-reference", choices=("own", "shared"), default="own",
                       help="Gm1's vctrl and vgate from its own replica, or from that of Gm2 and Gm3")

    grade = command("grade", "Gm against the overdrive of vctrl at every corner, and the codes graded so that "
                             "the largest step is least", command_grade)
    section_options(grade)
    grade.add_argument("--work", default="build/grade", help="folder of the simulation runs")
    grade.add_argument("--jobs", type=jobs, default=processes, help=jobs_help)

    gmin = command("gmin", "gm_in's cell bench at the seven corners on the bias cell, with its design targets",
                   command_gmin)
    section_options(gmin)
    gmin.add_argument("--work", default="build/gmin", help="folder of the simulation runs")
    gmin.add_argument("--jobs", type=jobs, default=processes, help=jobs_help)

    noise = command("noise", "output noise of the section core on the real cells, split by cell, against the "
                             "noise budget", command_noise)
    corner_options(noise, "build/noise")

    unitbench = command("unitbench", "gm_unit's bench on a netlist of the cell, such as the extraction that "
                                      "signoff hands it, against the schematic at the same corner", command_unitbench)
    section_options(unitbench)
    unitbench.add_argument("--cell", choices=("gm_unit", "gm_unit_iso"), default="gm_unit",
                           help="the instance of the generator whose netlist is measured")
    benchdeck.run_options(unitbench, "CELL", "build/unitbench/CELL")

    check = command("mirror", "capacitance of each net against its mirror in a cell's extraction", command_mirror,
                    kit=False)
    check.add_argument("cell", help="cell whose extraction signoff extract wrote")
    check.add_argument("--extracted", default="build/extracted", help="folder of the extracted netlists")
    check.add_argument("--tolerance", type=tolerance, default=mirror.TOLERANCE,
                       help="largest relative difference, above 0 and at most 1")

    loops = command("cmfb", "loop gain, phase margin and vcm step of the common-mode loops of X and Y at the "
                            "corners", command_cmfb)
    corner_options(loops, "build/cmfb")

    dac5 = command("dac5", "both trees of dac5 at every code on the bias cell at the corners: vctrl against its tap, "
                           "the selected path and the settling, against the design targets of [dac5]", command_dac5)
    corner_options(dac5, "build/dac5")
    dac5.add_argument("--bias", default="cells/bias.spice", help="schematic or extraction of the bias cell")
    dac5.add_argument("--netlist", default="cells/dac5.spice", help="netlist of dac5")

    powerup = command("powerup", "power-up bench of the bias cell at one corner or sample, run by signoff or "
                                  "from these options", command_powerup)
    powerup.add_argument("--ramp", required=True, default=argparse.SUPPRESS,
                         help=f"rise time of vdd from 0 V, {biasbench.RAMP_LEAST_S:g} to {biasbench.RAMP_MOST_S:g} s")
    section_options(powerup)
    benchdeck.run_options(powerup, "bias", "build/powerup")

    bench = command("section", "the section bench of biquad1m at one corner or sample, run by signoff or from "
                               "these options: the 32-code sweep, the trim code, and every binding figure there",
                    command_section)
    section_options(bench)
    bench.add_argument("--thd-periods", nargs=2, type=periods, default=list(sectionrun.THD_PERIODS),
                       metavar=("SETTLE", "STOP"),
                       help="whole periods of the THD tone to settle, and to stop after; the FFT takes those between")
    benchdeck.run_options(bench, "biquad1m", "build/section")

    calibration = command("trim", "the trim code of the section core at one corner or mismatch sample, by the search "
                                   "on fresh runs, and the 32-code sweep with its largest step", command_trim)
    section_options(calibration)
    calibration.add_argument("--corner", required=True, default=argparse.SUPPRESS,
                             help="corner of the specification to run at")
    calibration.add_argument("--seed", default=argparse.SUPPRESS,
                             help="mismatch sample of this seed, 1 or more (default: none)")
    calibration.add_argument("--dac5", default="cells/dac5.spice", help="netlist of dac5")
    calibration.add_argument("--work", default="build/trim",
                             help="folder of the runs; a run goes to CORNER or CORNER_sample_SEED inside it")
    calibration.add_argument("--jobs", type=jobs, default=processes,
                             help="ngspice processes at a time; the fresh search and the sweep run side by side "
                                  "from 2")

    tables = command("tables", "sweep nfet_01v8 and pfet_01v8 into gm/ID tables at every corner",
                     command_tables)
    tables.add_argument("--out", default="tables", help="folder of the tables")
    tables.add_argument("--work", default="build/tables", help="folder of the simulation runs")
    tables.add_argument("--jobs", type=jobs, default=processes, help=jobs_help)
    return top


def interrupted(signum, frame):
    ngspice.STOP.set()
    raise KeyboardInterrupt


def main(argv=None):
    args = parser().parse_args(argv)
    ngspice.STOP.clear()
    previous = signal.signal(signal.SIGINT, interrupted)
    try:
        code = args.run(args)
    except (KeyboardInterrupt, ngspice.Interrupted):
        print(INTERRUPTED, file=sys.stderr)
        return 130
    except (UsageError, ValueError, OSError, SimulationError, BenchError, sizing.SizingError) as error:
        print(f"vantage-notch: {error}", file=sys.stderr)
        return 2
    finally:
        signal.signal(signal.SIGINT, previous)
    return code or 0


if __name__ == "__main__":
    sys.exit(main())
