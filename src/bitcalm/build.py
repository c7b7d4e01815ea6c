import argparse
import sys
from pathlib import Path

from bitcalm import ROOT, cells, library, magic


def build(name, out):
    layout = cells.draw(name)
    mag = layout.write(out / "mag")
    magic.write_views(mag, out / "gds" / f"{name}.gds", out / "lef" / f"{name}.lef")
    return mag


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bitcalm.build",
                                     description="Draws the library's cells and writes their GDS and LEF views.")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all of library.toml)")
    parser.add_argument("--out", type=Path, default=ROOT / "build")
    parser.add_argument("--drc", action="store_true", help="print Magic's full-rule DRC count per rule, as a drawing aid")
    args = parser.parse_args(argv)

    try:
        names = args.cells or library.names()
        for name in names:
            mag = build(name, args.out)
            print(f"{name}: wrote {mag.name}, GDS and LEF")
            if args.drc:
                for rule, boxes in magic.drc(mag).items():
                    print(f"  magic drc: {len(boxes)} x {rule}")
    except (library.LibraryError, magic.MagicError, KeyError, ValueError) as error:
        print(f"bitcalm.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
