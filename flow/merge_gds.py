"""GDS of a routed block: its DEF on the kit's layers, with our cells' own GDS in place of their abstracts."""

import argparse
import json
import re
import sys
from pathlib import Path

import klayout.db as db

from skordel.template import layer

PIN_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


class MergeError(Exception):
    pass


def read_layout(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise MergeError(f"{path}: not a readable layout ({problem})") from None
    return layout


def components(def_text):
    """{master} of the DEF's COMPONENTS."""
    body = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", def_text, re.M | re.S)
    if not body:
        raise MergeError("the DEF has no COMPONENTS")
    return set(re.findall(r"^\s*-\s+\S+\s+(\S+)", body[1], re.M))


def pins(def_text, dbu):
    """[(net, metal, Box)] of the DEF's placed pins, in the layout's units."""
    body = re.search(r"^PINS \d+ ;(.*?)^END PINS", def_text, re.M | re.S)
    if not body:
        raise MergeError("the DEF has no PINS")
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text)
    if not units:
        raise MergeError("the DEF has no UNITS")
    scale = 1 / (int(units[1]) * dbu)
    found = []
    for entry in body[1].split(";"):
        if not entry.strip():
            continue
        net = re.search(r"\+ NET (\S+)", entry)
        if not net:
            raise MergeError(f"a pin has no net: {' '.join(entry.split())[:80]}")
        for port in entry.split("+ PORT"):
            place = re.search(r"\+ (?:PLACED|FIXED|COVER) \( (-?\d+) (-?\d+) \) (\w+)", port)
            if not place:
                continue
            if place[3] != "N":
                raise MergeError(f"pin {net[1]} is turned ({place[3]}); only N is read")
            x, y = int(place[1]), int(place[2])
            for metal, *corners in re.findall(r"LAYER (\S+)[^(]*\( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", port):
                left, bottom, right, top = (int(value) for value in corners)
                box = db.Box(round((x + left) * scale), round((y + bottom) * scale),
                             round((x + right) * scale), round((y + top) * scale))
                found.append((net[1], metal, box))
    if not found:
        raise MergeError("the DEF has no placed pin")
    return found


def merge(def_path, platform_path, gds_dir, out):
    platform = json.loads(Path(platform_path).read_text())
    def_text = Path(def_path).read_text()
    top = re.search(r"^DESIGN (\S+) ;", def_text, re.M)
    if not top or "END DESIGN" not in def_text:
        raise MergeError(f"{def_path}: cut off or not DEF")

    # our cells as drawn
    masters = components(def_text)
    cells = {}
    for master in sorted(masters):
        gds = Path(gds_dir, master + ".gds")
        if not gds.is_file():
            raise MergeError(f"{gds}: no GDS for {master}")
        cells[master] = read_layout(gds)
        if not cells[master].has_cell(master):
            raise MergeError(f"{gds}: no cell {master}")

    # routing and instances
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = platform["gds_map"]
    config.create_other_layers = False
    config.lef_files = [platform["tech_lef"], *platform["lef"]]
    config.read_lef_with_def = False
    config.produce_cell_outlines = False
    config.macro_resolution_mode = 2
    config.macro_layouts = list(cells.values())
    layout = db.Layout()
    layout.read(str(def_path), options)
    if not layout.has_cell(top[1]):
        raise MergeError(f"{def_path}: KLayout found no cell {top[1]}")
    block = layout.cell(top[1])

    for master in masters:
        if not layout.has_cell(master) or layout.cell(master).bbox().empty():
            raise MergeError(f"{master} is not in the merged layout as drawn")
        drawn, held = cells[master].cell(master), layout.cell(master)
        numbers = {(info.layer, info.datatype) for one in (cells[master], layout)
                   for info in map(one.get_info, one.layer_indexes())}
        for number in sorted(numbers):
            mine = db.Region(drawn.begin_shapes_rec(cells[master].layer(*number)))
            theirs = db.Region(held.begin_shapes_rec(layout.layer(*number)))
            if not (mine ^ theirs).is_empty():
                raise MergeError(f"{master} differs from {gds_dir}/{master}.gds on {number[0]}/{number[1]}")

    # block pins: metal, pin shape and name on the top cell
    # Some flows write pins on other datatypes or leave out the drawing; each pin gets what it lacks of 0, 2 and 25.
    for net, metal, box in pins(def_text, layout.dbu):
        if metal not in PIN_METALS:
            raise MergeError(f"pin {net} is on {metal}, which is no metal")
        for purpose in ("", ".pin"):
            shapes = block.shapes(layout.layer(*layer(metal + purpose)))
            if not (db.Region(box) - db.Region(shapes)).is_empty():
                shapes.insert(box)
        texts = block.shapes(layout.layer(*layer(metal + ".text")))
        if not any(shape.is_text() and shape.text_string == net and box.contains(shape.text_pos) for shape in texts.each()):
            texts.insert(db.Text(net, db.Trans(box.center().x, box.center().y)))

    for cell in layout.top_cells():
        if cell.cell_index() != block.cell_index():
            raise MergeError(f"{cell.name} is a second top cell")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    save = db.SaveLayoutOptions()
    save.format, save.write_context_info = "GDS2", False
    layout.write(str(out), save)
    return block.name, block.dbbox()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("def_path", metavar="DEF")
    parser.add_argument("out", metavar="GDS")
    parser.add_argument("--platform", default="build/platform/platform.json")
    parser.add_argument("--gds", default="build/gds", help="folder of the cells' GDS")
    args = parser.parse_args(argv)
    try:
        name, box = merge(args.def_path, args.platform, args.gds, args.out)
    except (MergeError, OSError, KeyError, ValueError, RuntimeError) as problem:
        sys.exit(f"merge_gds: {problem}")
    print(f"merge_gds: wrote {args.out}, cell {name}, {box.width():g} x {box.height():g} um")


if __name__ == "__main__":
    main()
