import argparse
import sys
import time
from pathlib import Path

from . import CORNERS, CharacteriseError, characterise
from .grid import Grid
from .liberty import write
from ..views.lef import LefError, boundary, read_cell


def area(cell):
    layout, top = read_cell(Path("build/gds") / f"{cell}.gds", cell)
    box = boundary(layout, top)
    return box.width() * box.height() * layout.dbu ** 2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skordel.characterise",
                                     description="Liberty of the cells at one corner, from the extracted netlists.")
    parser.add_argument("--corner", required=True, choices=list(CORNERS))
    parser.add_argument("--out", required=True, help="Liberty file to write")
    parser.add_argument("--folder", default="build/characterise", help="run folders, one an arc")
    parser.add_argument("--jobs", type=int, help="arcs at once (default: the cores of the machine)")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        areas = {cell: area(cell) for cell in args.cells}
        netlists = {cell: Path("build/extracted") / f"{cell}.spice" for cell in args.cells}
        results, arcs = characterise(args.cells, args.corner, args.folder, areas, netlists, args.jobs)
        corner = CORNERS[args.corner]
        write(Path(args.out), corner.library, corner, Grid(), results)
    except (CharacteriseError, LefError) as problem:
        print(f"characterise: {problem}", file=sys.stderr)
        return 1
    for result in results:
        if result.runs:
            print(f"characterise {args.corner}: cell {result.cell}: {result.runs} runs, "
                  f"{result.seconds:.1f} s of ngspice CPU")
    for arc, (runs, seconds) in sorted(arcs.items()):
        print(f"characterise {args.corner}: arc {arc}: {runs} runs, {seconds:.1f} s of ngspice CPU")
    print(f"characterise {args.corner}: wrote {args.out} in {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
