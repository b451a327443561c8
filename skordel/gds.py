"""Reading a cell and its layers from a GDS file."""

from pathlib import Path

import klayout.db as kdb

from .template import layer


def read_cell(gds, name, error=ValueError):
    """(layout, cell) of one cell; error is raised with a message that names the file."""
    gds = Path(gds)
    if not gds.is_file():
        raise error(f"{gds}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as problem:
        raise error(f"{gds}: not a readable GDS file ({problem})") from None
    if not layout.has_cell(name):
        raise error(f"{gds}: no cell {name}")
    return layout, layout.cell(name)


def region(layout, cell, name):
    """Merged shapes of a kit layer in a cell and below it; empty where the layer is absent."""
    index = layout.find_layer(*layer(name))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()
