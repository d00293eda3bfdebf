"""Writes every cell's SPICE, GDS and LEF view."""

import argparse
import sys
from pathlib import Path

from . import catalogue
from .kit import default_kit
from .write import gds


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m konbrik.build")
    parser.add_argument("--cells", default="cells", help="folder of the SPICE views")
    parser.add_argument("--lef", default="lef", help="folder of the LEF views")
    parser.add_argument("--gds", default="build/gds", help="folder of the layouts")
    args = parser.parse_args(argv)

    kit = default_kit()
    for folder in (args.cells, args.lef, args.gds):
        Path(folder).mkdir(parents=True, exist_ok=True)
    for cell in catalogue.cells():
        layout = gds.write(cell, Path(args.gds) / f"{cell.name}.gds", kit)
        Path(args.cells, f"{cell.name}.spice").write_text(cell.spice())
        Path(args.lef, f"{cell.name}.lef").write_text(cell.lef(layout))
        box = layout.cell(cell.name).dbbox()
        print(f"{cell.name:28s} {box.width():8.2f} x {box.height():6.2f} um  ports {' '.join(cell.ports)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
