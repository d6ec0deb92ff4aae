import argparse
import json
import sys
from pathlib import Path

import gdstk

from . import biquad, cellbench, corners, sizing, spread
from .cellbench import BenchError
from .gmid import command_tables
from .kit import UsageError, check_kit
from .layout import cells
from .netlist import ideal_section
from .ngspice import SimulationError
from .transconductor import BiasLaw, SizingChoices, gm_unit_spice, read_size, write_size

SIZES = Path("cells/gm_unit.toml")
REPORT = Path("doc/gm_unit_sizing.txt")


def sized_pair():
    size, _ = read_size(SIZES)
    return cells.pair_cc(cells.PairSize(size.pair_w, size.pair_l, size.pair_fingers))


class Schematic:
    """A cell with a schematic and no layout yet."""

    def __init__(self, name, spice):
        self.name = name
        self.spice = spice
        self.drawing = None


def gm_unit_schematic():
    size, _ = read_size(SIZES)
    return Schematic("gm_unit", gm_unit_spice(size, f"vantage-notch netlists from {SIZES}"))


# every cell and the generator that writes it
CELLS = {
    "pair_cc": sized_pair,
    "pfet_pair": cells.pfet_pair,
    "gm_unit": gm_unit_schematic,
}


def pick_cells(names):
    names = names or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise UsageError(f"no generator for cell {', '.join(unknown)}; known: {', '.join(CELLS)}")
    return [CELLS[name]() for name in names]


def write_gds(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell.drawing.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def command_layout(args):
    check_kit(args.kit)
    for cell in pick_cells(args.cells):
        if cell.drawing is None:
            continue
        path = Path(args.out) / f"{cell.name}.gds"
        write_gds(cell, path)
        print(f"wrote {path}")


def command_netlists(args):
    check_kit(args.kit)
    for cell in pick_cells(args.cells):
        path = Path(args.out) / f"{cell.name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(cell.spice)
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
    ("h_3mhz_db", "abs(H) at 3 MHz", 1, "dB"),
]


def command_size(args):
    check_kit(args.kit)
    targets = biquad.read_targets(args.spec)
    section = biquad.solve(targets)
    values = section.as_dict()
    generator = f"vantage-notch size {args.spec}"
    netlist = ideal_section(section, name=f"{targets.name}_ideal", generator=generator)
    path = Path(args.out) / f"{targets.name}_ideal.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist)
    if args.json:
        print(json.dumps({"name": targets.name, **values}, indent=2))
    else:
        print(f"{targets.name}: half-circuit values, maximally flat, DC gain {targets.dc_gain_db:g} dB")
        for key, label, scale, unit in SIZE_TABLE:
            print(f"  {label:<26} {values[key] * scale:12.5g} {unit}")
        print(f"wrote {path}")
    if args.section_only:
        return
    choices = SizingChoices(unit_gm=section.gm2)
    law = BiasLaw()
    attempt, attempts = sizing.size_gm_unit(choices, law, Path(args.work) / "gm_unit", jobs=args.jobs)
    sizes = Path(args.out) / SIZES.name
    write_size(attempt.size, law, sizes, generator)
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(sizing.report(attempt, attempts, choices, law, generator))
    if not args.json:
        print(f"wrote {sizes} and {report}; `vantage-notch netlists` writes the schematics from them")


def command_spread(args):
    check_kit(args.kit)
    size, law = read_size(args.sizes)
    work = Path(args.work)
    cells_folder = sizing.write_cells(size, work / "cells")
    gm2 = spread.run(size, law, cells_folder, work / "gm2", args.jobs)
    shared = None
    if args.gm1_reference == "shared":
        shared = {name: result.nodes["vmid"] for name, result in gm2.items()}
    gm1 = spread.run(size, law, cells_folder, work / "gm1", args.jobs, input_cm=args.output_cm,
                     replica_sources=shared)
    summary = spread.summary_of(gm2)
    print("Gm at the fixed code (middle), Gm2 and Gm3 at input common mode 1.25 V, "
          f"Gm1 at {args.output_cm:g} V with "
          + ("its own replica" if shared is None else "the replica of Gm2 and Gm3"))
    print("corner    Gm2 (uS)  Gm1/Gm2  noise (pA/rtHz)  Gamma   f_k (kHz)  fit (dB)  supply (uA)")
    for name, result in gm2.items():
        kelvin = corners.by_name(name).kelvin
        gamma, corner_frequency, worst = cellbench.fit_noise(result.noise_frequency, result.noise_current / 4,
                                                             result.gm_middle, kelvin)
        print(f"{name:<9} {result.gm_middle * 1e6:8.2f}  {gm1[name].gm_middle / result.gm_middle:7.3f}"
              f"  {summary.noise[name] * 1e12:15.3f}  {gamma:5.2f}  {corner_frequency / 1e3:9.1f}  {worst:8.2f}"
              f"  {result.supply * 1e6:11.2f}")
    figures = summary.figures()
    print(f"Gm spread {figures['gm_spread']:.3f} ({summary.gm_high} over {summary.gm_low}), "
          f"notch spread {figures['notch_spread']:.3f} with MiM spread {spread.MIM_SPREAD}")
    print(f"worst noise {figures['gm2_noise_pa']:.3f} pA/rtHz at {summary.noise_worst}, "
          f"supply growth {figures['supply_growth']:.3f} at {summary.supply_worst}")
    ratios = [g1 / g2 for name in gm2 for g1, g2 in zip(gm1[name].gm, gm2[name].gm)]
    print(f"Gm1/Gm2 over every code and corner: {min(ratios):.3f} to {max(ratios):.3f}")
    misses = summary.misses()
    for name, value in misses.items():
        print(f"MISS {name}: {value:.3f} against {spread.TARGETS[name]}")
    print("all targets met" if not misses else f"{len(misses)} target(s) missed")
    return 1 if misses else 0


def parser():
    top = argparse.ArgumentParser(prog="vantage-notch",
                                  description="Sizes Gm-C filter sections and draws them on SKY130.")
    commands = top.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout", help="write the GDS of the drawn cells")
    layout.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    layout.add_argument("--out", default="build/gds")
    layout.add_argument("--kit", default="sky130")
    layout.set_defaults(run=command_layout)

    netlists = commands.add_parser("netlists", help="write the schematics of the drawn cells")
    netlists.add_argument("cells", nargs="*", help="cells to write (default: all)")
    netlists.add_argument("--out", default="cells")
    netlists.add_argument("--kit", default="sky130")
    netlists.set_defaults(run=command_netlists)

    size = commands.add_parser("size", help="solve a section's values from its targets")
    size.add_argument("spec", help="targets, such as specs/notch1m.toml")
    size.add_argument("--json", action="store_true", help="print one JSON object")
    size.add_argument("--out", default="cells")
    size.add_argument("--report", default=str(REPORT))
    size.add_argument("--work", default="build/size")
    size.add_argument("--jobs", type=int, default=2)
    size.add_argument("--section-only", action="store_true", help="solve the section only")
    size.add_argument("--kit", default="sky130")
    size.set_defaults(run=command_size)

    study = commands.add_parser("spread", help="Gm spread, noise and supply of gm_unit over the corners")
    study.add_argument("--sizes", default=str(SIZES))
    study.add_argument("--work", default="build/spread")
    study.add_argument("--jobs", type=int, default=2)
    study.add_argument("--output-cm", type=float, default=1.45, help="input common mode of Gm1")
    study.add_argument("--gm1-reference", choices=("own", "shared"), default="own",
                       help="Gm1's vctrl and vgate from its own replica, or from that of Gm2 and Gm3")
    study.add_argument("--kit", default="sky130")
    study.set_defaults(run=command_spread)

    tables = commands.add_parser("tables", help="sweep nfet_01v8 and pfet_01v8 into gm/ID tables")
    tables.add_argument("--out", default="tables")
    tables.add_argument("--kit", default="sky130")
    tables.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time")
    tables.set_defaults(run=command_tables)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        code = args.run(args)
    except (UsageError, ValueError, OSError, SimulationError, BenchError, sizing.SizingError) as error:
        print(f"vantage-notch: {error}", file=sys.stderr)
        return 2
    return code or 0


if __name__ == "__main__":
    sys.exit(main())
