"""LEF abstracts of Skordel cells, written from their GDS."""

import argparse
import importlib
import re
import sys
from pathlib import Path

import klayout.db as kdb

from .. import gds as gds_file
from .. import template as tpl
from ..gds import region
from ..template import layer

GENERATOR = "skordel/views/lef.py"
METALS = ("Metal1", "Metal2")
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def read_cell(gds, name):
    return gds_file.read_cell(gds, name, LefError)


def boundary(layout, cell):
    shapes = region(layout, cell, "prBoundary")
    if shapes.is_empty():
        raise LefError(f"{cell.name}: no prBoundary shape")
    return shapes.bbox()


def pins(layout, cell):
    """{name: {metal: Region}} from pin shapes and the labels that sit on them."""
    found = {}
    for metal in METALS:
        shapes = region(layout, cell, metal + ".pin")
        number, datatype = layer(metal + ".text")
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                point = iterator.trans() * shape.text.trans.disp
                touched = shapes.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1)))
                if touched.is_empty():
                    iterator.next()
                    continue
                name = shape.text.string
                found.setdefault(name, {}).setdefault(metal, kdb.Region())
                found[name][metal] += touched
            iterator.next()
    for name in found:
        for metal in found[name]:
            found[name][metal].merge()
    return found


def directions(verilog, name):
    """Port directions from the cell's Verilog model."""
    verilog = Path(verilog)
    if not verilog.is_file():
        raise LefError(f"{verilog}: no such Verilog file")
    text = re.sub(r"//.*", "", verilog.read_text())
    module = re.search(rf"\bmodule\s+{re.escape(name)}\b(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise LefError(f"{verilog}: no module {name}")
    found = {}
    for kind, names in re.findall(r"\b(input|output|inout)\b\s*(?:wire|reg)?\s*([\w\s,]+);", module.group(1)):
        for port in re.split(r"[\s,]+", names.strip()):
            if port:
                found[port] = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}[kind]
    return found


def um(value, dbu):
    text = f"{value * dbu:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def rects(shapes, dbu, indent):
    lines = []
    for polygon in shapes.each():
        for box in kdb.Region(polygon).decompose_trapezoids_to_region().each():
            b = box.bbox()
            lines.append(f"{indent}RECT {um(b.left, dbu)} {um(b.bottom, dbu)} {um(b.right, dbu)} {um(b.top, dbu)} ;")
    return sorted(lines)


def macro(gds, verilog, name, lef_class="CORE"):
    layout, cell = read_cell(gds, name)
    dbu = layout.dbu
    box = boundary(layout, cell)
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{name}: the boundary must start at the origin")
    found = pins(layout, cell)
    ports = directions(verilog, name)
    missing = [port for port in ports if port not in found]
    if missing:
        raise LefError(f"{name}: ports {', '.join(missing)} have no labelled pin shape")
    for supply in SUPPLIES:
        if supply not in found:
            raise LefError(f"{name}: no {supply} pin")

    out = [f"MACRO {name}", f"  CLASS {lef_class} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
           f"  SIZE {um(box.width(), dbu)} BY {um(box.height(), dbu)} ;", "  SYMMETRY X Y ;", f"  SITE {tpl.site} ;"]
    order = [port for port in ports if port not in SUPPLIES] + list(SUPPLIES)
    extra = sorted(set(found) - set(order))
    if extra:
        raise LefError(f"{name}: labelled pins {', '.join(extra)} are not ports of the Verilog model")
    for port in order:
        out.append(f"  PIN {port}")
        if port in SUPPLIES:
            out += ["    DIRECTION INOUT ;", f"    USE {SUPPLIES[port]} ;", "    SHAPE ABUTMENT ;"]
        else:
            out += [f"    DIRECTION {ports[port]} ;", "    USE SIGNAL ;"]
        out.append("    PORT")
        for metal, shapes in found[port].items():
            out.append(f"      LAYER {metal} ;")
            out += rects(shapes, dbu, "        ")
        out += ["    END", f"  END {port}"]

    obstructions = []
    for metal in METALS:
        covered = kdb.Region()
        for port in found.values():
            covered += port.get(metal, kdb.Region())
        rest = region(layout, cell, metal) - covered
        if not rest.is_empty():
            obstructions.append(f"    LAYER {metal} ;")
            obstructions += rects(rest.merged(), dbu, "      ")
    if obstructions:
        out += ["  OBS"] + obstructions + ["  END"]
    out.append(f"END {name}")
    return "\n".join(out) + "\n"


def header():
    return f"# Generated by {GENERATOR}; do not edit.\nVERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"


def site():
    return (header() + f"SITE {tpl.site}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {tpl.site_width:g} BY {tpl.height:g} ;\nEND {tpl.site}\n\nEND LIBRARY\n")


def cell_class(name):
    try:
        module = importlib.import_module(f"skordel.cells.{name}")
    except ModuleNotFoundError as problem:
        if problem.name != f"skordel.cells.{name}":
            raise
        return "CORE"
    return getattr(module, "LEF_CLASS", "CORE")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a cell's LEF from its GDS.")
    parser.add_argument("--site", help="write the site LEF to this file")
    parser.add_argument("--cell")
    parser.add_argument("--gds")
    parser.add_argument("--verilog")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    if not (args.site or args.cell):
        parser.error("give --site, --cell or both")
    if args.cell and not (args.gds and args.verilog and args.out):
        parser.error("--cell needs --gds, --verilog and --out")
    try:
        if args.site:
            Path(args.site).parent.mkdir(parents=True, exist_ok=True)
            Path(args.site).write_text(site())
        if args.cell:
            text = header() + macro(args.gds, args.verilog, args.cell, cell_class(args.cell)) + "\nEND LIBRARY\n"
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(text)
    except LefError as problem:
        print(f"lef: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
