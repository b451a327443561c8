"""Metal2 tracks on which a router's vertical wire can cross a cell."""

import argparse
import sys

import klayout.db as kdb

from . import template as tpl
from .gds import read_cell, region
from .template import rules


class TrackError(Exception):
    pass


def crossable(gds, name):
    """(free tracks, all tracks) of a cell: a track is free when a minimum-width Metal2 wire on it, over
    the whole height, keeps the Metal2 space from every Metal2 shape of the cell."""
    layout, cell = read_cell(gds, name, TrackError)
    boundary = region(layout, cell, "prBoundary").bbox()
    if boundary.empty():
        raise TrackError(f"{gds}: {name} has no prBoundary")
    dbu = layout.dbu
    sites = boundary.width() * dbu / tpl.site_width
    if abs(sites - round(sites)) > 1e-6:
        raise TrackError(f"{gds}: {name} is {boundary.width() * dbu:g} um wide, not a whole number of sites")
    metal = region(layout, cell, "Metal2")
    reach = rules.metal2_width / 2 + rules.metal2_space
    free = 0
    for index in range(round(sites)):
        x = boundary.left * dbu + tpl.metal2_track(index)
        lane = kdb.Box(round((x - reach) / dbu) + 1, boundary.bottom, round((x + reach) / dbu) - 1, boundary.top)
        if (metal & kdb.Region(lane)).is_empty():
            free += 1
    return free, round(sites)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skordel.tracks", description=crossable.__doc__.split("\n")[0])
    parser.add_argument("--cell", required=True)
    parser.add_argument("--gds")
    args = parser.parse_args(argv)
    try:
        free, tracks = crossable(args.gds or f"build/gds/{args.cell}.gds", args.cell)
    except TrackError as problem:
        print(f"tracks: {problem}", file=sys.stderr)
        return 1
    print(f"{args.cell}: {free} of {tracks} Metal2 tracks free to cross")
    return 0


if __name__ == "__main__":
    sys.exit(main())
