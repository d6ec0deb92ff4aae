import argparse
import sys
from pathlib import Path

import gdstk

from .layout import cells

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
