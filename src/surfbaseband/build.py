# Build every cell's GDS and SPICE

import argparse
import sys
from pathlib import Path

from surfbaseband.cells import CELLS
from surfbaseband.layout.cell import CellError
from surfbaseband.tech.sky130 import TechError


def build(names, out):
    gds, spice = Path(out, "gds"), Path(out, "spice")
    gds.mkdir(parents=True, exist_ok=True)
    spice.mkdir(parents=True, exist_ok=True)
    for name in names:
        if name not in CELLS:
            raise CellError(f"unknown cell '{name}'")
        cell = CELLS[name]()
        if cell.name != name:
            raise CellError(f"cell list entry {name} builds a cell named {cell.name}")
        cell.to_gds(gds / f"{name}.gds")
        (spice / f"{name}.spice").write_text(cell.to_spice())
        print(f"built {name}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        build(args.cells or list(CELLS), args.out)
    except (CellError, TechError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
