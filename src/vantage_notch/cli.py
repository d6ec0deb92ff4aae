import argparse
import json
import sys
from pathlib import Path

import gdstk

from . import biquad
from .layout import cells
from .netlist import ideal_section

KITS = ("sky130",)

# every drawn cell and the generator that draws it
CELLS = {
    "pair_cc": cells.pair_cc,
    "pfet_pair": cells.pfet_pair,
}


class UsageError(Exception):
    pass


def check_kit(kit):
    if kit not in KITS:
        raise UsageError(f"kit '{kit}' is not supported; vantage-notch draws for {', '.join(KITS)}")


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
    netlist = ideal_section(section, name=f"{targets.name}_ideal",
                            generator=f"vantage-notch size {args.spec}")
    path = Path(args.out) / f"{targets.name}_ideal.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist)
    if args.json:
        print(json.dumps({"name": targets.name, **values}, indent=2))
        return
    print(f"{targets.name}: half-circuit values, maximally flat, DC gain {targets.dc_gain_db:g} dB")
    for key, label, scale, unit in SIZE_TABLE:
        print(f"  {label:<26} {values[key] * scale:12.5g} {unit}")
    print(f"wrote {path}")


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
    size.add_argument("--kit", default="sky130")
    size.set_defaults(run=command_size)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (UsageError, ValueError, OSError) as error:
        print(f"vantage-notch: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
