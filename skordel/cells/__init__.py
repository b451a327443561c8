"""Cell generators: each module has build() returning a skordel.layout.Cell."""

import importlib
import sys
from pathlib import Path


def build(name):
    return importlib.import_module(f"skordel.cells.{name}").build()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: python -m skordel.cells CELL OUT.gds")
    name, out = argv
    cell = build(name)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    cell.write(out)
