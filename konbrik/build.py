"""Writes every cell's SPICE, GDS and LEF view."""

import argparse
import sys
from pathlib import Path

from . import catalogue
from .kit import default_kit
from .write import gds
from .write.spice import same_name


def write_views(cells: list, spice_folder: Path, lef_folder: Path, gds_folder: Path, schematics: tuple = ()) -> None:
    """Writes each cell's views under its name and prints a line per cell; two unequal cells of one name raise.

    A cell in schematics has no layout yet, so only its SPICE view is written.
    """
    kit = default_kit() if cells else None
    for folder in (spice_folder, lef_folder, gds_folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
    written = {}
    for cell in [*cells, *schematics]:
        key = cell.name.lower()
        if key in written:
            same_name(written[key], cell)
            continue
        written[key] = cell
        if cell in schematics:
            Path(spice_folder, f"{cell.name}.spice").write_text(cell.spice())
            print(f"{cell.name:36s} {'schematic only':>28s}  ports {' '.join(cell.ports)}")
            continue
        layout = gds.write(cell, Path(gds_folder) / f"{cell.name}.gds", kit)
        Path(spice_folder, f"{cell.name}.spice").write_text(cell.spice())
        Path(lef_folder, f"{cell.name}.lef").write_text(cell.lef(layout))
        box = layout.cell(cell.name).dbbox()
        print(f"{cell.name:36s} {box.width():8.2f} x {box.height():7.2f} um  ports {' '.join(cell.ports)}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m konbrik.build")
    parser.add_argument("--cells", default="cells", help="folder of the SPICE views")
    parser.add_argument("--lef", default="lef", help="folder of the LEF views")
    parser.add_argument("--gds", default="build/gds", help="folder of the layouts")
    parser.add_argument("--schematics", action="store_true", help="write only the SPICE views of the blocks without a layout")
    args = parser.parse_args(argv)
    if args.schematics:
        write_views([], Path(args.cells), Path(args.lef), Path(args.gds), tuple(catalogue.schematics()))
        return 0
    write_views(catalogue.cells() + catalogue.edges(), Path(args.cells), Path(args.lef), Path(args.gds), tuple(catalogue.schematics()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
