"""Metal2 tracks free to cross a cell."""

import pytest

from skordel import template as tpl
from skordel.layout import Cell
from skordel.tracks import TrackError, crossable


def cell_with(tmp_path, metal2=(), sites=4):
    cell = Cell("probe", sites)
    cell.frame()
    for x1, x2 in metal2:
        cell.rect("Metal2", x1, 1.0, x2, 2.0)
    path = tmp_path / "probe.gds"
    cell.write(path)
    return path


def test_empty_cell(tmp_path):
    assert crossable(cell_with(tmp_path), "probe") == (4, 4)


@pytest.mark.parametrize("gap, free", [(0.205, 2), (0.215, 3)])
def test_space_limit(tmp_path, gap, free):
    # a shape whose left edge lies gap past the edge of a wire on track 1; it always blocks track 2
    edge = tpl.metal2_track(1) + 0.1 + gap
    assert crossable(cell_with(tmp_path, [(edge, edge + 0.2)]), "probe") == (free, 4)


def test_shape_on_track(tmp_path):
    x = tpl.metal2_track(2)
    assert crossable(cell_with(tmp_path, [(x - 0.1, x + 0.1)]), "probe") == (3, 4)


def test_missing_file(tmp_path):
    with pytest.raises(TrackError):
        crossable(tmp_path / "none.gds", "probe")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(TrackError):
        crossable(path, "probe")


def test_no_boundary(tmp_path):
    cell = Cell("probe", 2)
    cell.rect("Metal2", 0, 0, 0.2, 1)
    path = tmp_path / "bare.gds"
    cell.write(path)
    with pytest.raises(TrackError):
        crossable(path, "probe")
