"""Filler, one site: rails and ties only."""

from ..layout import Cell

LEF_CLASS = "CORE SPACER"


def build():
    cell = Cell("skordel_fill_1", 1)
    cell.frame()
    return cell
