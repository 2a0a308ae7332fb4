"""Draw every configured cell from its schematic: build/gds/CELL.gds and build/lef/CELL.lef."""

import argparse
import pathlib
import sys

from . import netlist, place, schematic
from .cell import LayoutError
from .router import RouteError


def build(name, cells_folder, out):
    ports = schematic.ports(schematic.CELLS[name])
    subcircuit = netlist.read(pathlib.Path(cells_folder) / f"{name}.spice", name, required_ports=ports)
    cell = place.sdmlp(subcircuit)
    cell.gds(out / "gds" / f"{name}.gds")
    cell.lef(out / "lef" / f"{name}.lef")
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw bolanes cells from their schematics")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--cells", default="cells", help="folder of CELL.spice schematics")
    parser.add_argument("names", nargs="*", help="cells to draw (default: all configured)")
    args = parser.parse_args(argv)
    names = args.names or list(schematic.CELLS)
    unknown = [name for name in names if name not in schematic.CELLS]
    if unknown:
        print(f"generate: unknown cell {', '.join(unknown)}; known: {', '.join(schematic.CELLS)}", file=sys.stderr)
        return 2
    out = pathlib.Path(args.out)
    for name in names:
        try:
            cell = build(name, args.cells, out)
        except (netlist.NetlistError, LayoutError, RouteError) as error:
            print(f"generate: {name}: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {cell.width / 1000:.2f} um, {cell.width // 480} sites, {cell.width * cell.height / 1e6:.2f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
