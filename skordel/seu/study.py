"""Upset study of the DICE latches at tt and ss, written to doc/seu_study.rst."""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import CHARGES, FALLS, Bench, BenchError, flip_flop_report, parse, report
from .. import pairs
from ..storage import storage
from ..views.lef import LefError, boundary, read_cell

CORNERS = {"tt": (1.2, 25), "ss": (1.08, 125)}
SWEEP_FALLS = (20e-12, 50e-12, 200e-12, 1000e-12)
SWEEP_TOP = 400e-15
GENERATOR = "python -m skordel.seu.study"
NOT_BUILT = "not built"

# the three layouts of one schematic
LAYOUTS = {
    "skordel_dicelatch_1": "one NWell for all PMOS",
    "skordel_dicelatchiso_1": "MP1 and MP2 in one NWell, MP3 and MP4 in another",
    "skordel_dicelatch2_1": "two bits interleaved",
}

# SEU latches in IBM 130 nm technology for SLHC/ATLAS, slide 8; the transcription gives the area of latch 5 only
REFERENCE = [
    ("latch 5", "PMOS in one NWell, NMOS enclosed and separated by guard rings", "48", "8", "2.4",
     "skordel_dicelatch_1"),
    ("latch 5.2", "PMOS in isolated NWells, NMOS enclosed by guard rings", "not given", "4", "8",
     "skordel_dicelatchiso_1"),
    ("latch 5.3", "as latch 5.2, interleaved", "not given", "5.4", "9", "skordel_dicelatch2_1"),
]


def header(folder, corner):
    vdd, temp = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    path = folder / f"header_{corner}.spice"
    path.write_text(f"* {corner}\n.lib {models}/cornerMOSlv.lib mos_{corner}\n.temp {temp}\n.param vdd={vdd}\n")
    return path


def sweep(bench, falls):
    """Pair critical charge at each fall time: {fall: least holding charge over pairs and values}."""
    with ThreadPoolExecutor(max_workers=64) as executor:
        jobs = {(fall, stored, pair): executor.submit(bench.pair_qcrit, stored, pair, high=SWEEP_TOP, fall=fall)
                for fall in falls for stored in bench.storage.states for pair in bench.storage.pairs}
        found = {}
        for fall in falls:
            flipping, holding = min((job.result() for (each, _, _), job in jobs.items() if each == fall),
                                    key=lambda result: result[1])
            found[fall] = (holding, flipping is not None)
        return found


def least(values):
    values = [value for value in values if value is not None]
    return min(values) if values else None


def drawn(cell, folder):
    """Figures of one layout from its GDS, the pair check and the upset bench; None while it has no GDS."""
    gds = Path("build/gds") / f"{cell}.gds"
    if not gds.is_file():
        return None
    layout, top = read_cell(gds, cell)
    box = boundary(layout, top)
    netlist = Path("build/extracted") / f"{cell}.spice"
    result = pairs.check(cell, gds, Path("cells") / cell / f"{cell}.spice", netlist)
    found = {
        "area": box.width() * box.height() * layout.dbu ** 2,
        "nmos": least(pair.spacing["NMOS"] for pair in result.pairs),
        "pmos": least(pair.spacing["PMOS"] for pair in result.pairs),
        "mixed": result.mixed_spacing,
        "sharing": result.pmos_pairs_sharing_well,
        "rings": result.nmos_pairs_sharing_ring,
        "comments": [line for line in pairs.report(result).splitlines() if line.startswith("#")],
    }
    for corner, (vdd, _) in CORNERS.items():
        lines = report(Bench(storage(cell), header(folder, corner), netlist, vdd, folder / cell / corner))
        found[corner] = parse("\n".join(lines))
        found[f"{corner}_lines"] = lines
    return found


FLIP_FLOPS = {"skordel_dff_1": "the unhardened reference", "skordel_diceff_1": "DICE master and slave"}


def flip_flops(folder):
    """{cell: {corner: figures}} of each flip-flop that has a GDS, the worse of its two resting clock levels."""
    found = {}
    for cell in FLIP_FLOPS:
        if not (Path("build/gds") / f"{cell}.gds").is_file():
            found[cell] = None
            continue
        described, netlist = storage(cell), Path("build/extracted") / f"{cell}.spice"
        found[cell] = {}
        for corner, (vdd, _) in CORNERS.items():
            benches = {level: Bench(described.at_rest(level), header(folder, corner), netlist, vdd,
                                    folder / cell / corner / f"clk{level}") for level in (1, 0)}
            found[cell][corner] = parse("\n".join(flip_flop_report(benches)))
    return found


def flip_flop_table(found):
    rows = [("single-node flips", "single_node_flips", ""), ("Q glitches", "single_node_q_glitches", ""),
            ("node critical charge, 50 ps", "node_qcrit_fc", " fC"),
            ("pair critical charge, 50 ps", "pair_qcrit_fc", " fC"),
            ("mixed pair critical charge, 50 ps", "mixed_qcrit_fc", " fC")]
    header_row = ["figure"] + [f"{cell}, {corner}" for cell in FLIP_FLOPS for corner in CORNERS]
    table = [("stages", *(FLIP_FLOPS[cell] for cell in FLIP_FLOPS for _ in CORNERS))]
    for title, key, unit in rows:
        values = []
        for cell in FLIP_FLOPS:
            for corner in CORNERS:
                if found[cell] is None:
                    values.append(NOT_BUILT)
                elif key in found[cell][corner]:
                    values.append(f"{found[cell][corner][key]:g}{unit}")
                else:
                    values.append("not measured")
        table.append((title, *values))
    return list_table(tuple(header_row), table)


def list_table(header_row, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header_row, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {value}" for value in row[1:])]
    return "\n".join(lines)


def layout_table(layouts):
    def charge(key, corner):
        return lambda found: f"{found[corner][key]:.2f} fC" if key in found[corner] else "not measured"

    def distance(key):
        return lambda found: "none" if found[key] is None else f"{found[key]:.2f} um"

    figures = [("area", lambda found: f"{found['area']:.3f} um2"),
               ("least NMOS drain separation, named pairs", distance("nmos")),
               ("least PMOS drain separation, named pairs", distance("pmos")),
               ("least NMOS to PMOS drain separation, mixed pairs", distance("mixed")),
               ("named pairs with both PMOS drains in one NWell", lambda found: str(found["sharing"])),
               ("named pairs whose NMOS drains share a guard ring", lambda found: str(found["rings"])),
               ("pair critical charge, tt", charge("pair_qcrit_fc", "tt")),
               ("pair critical charge, ss", charge("pair_qcrit_fc", "ss")),
               ("mixed pair critical charge, tt", charge("mixed_qcrit_fc", "tt")),
               ("mixed pair critical charge, ss", charge("mixed_qcrit_fc", "ss"))]
    rows = [("layout", *LAYOUTS.values())]
    for title, value in figures:
        rows.append((title, *(NOT_BUILT if layouts[cell] is None else value(layouts[cell]) for cell in LAYOUTS)))
    return list_table(("figure", *LAYOUTS), rows)


def reference_table():
    return list_table(("130 nm latch", "layout", "area, um2", "PMOS separation, um", "NMOS separation, um",
                       "our layout"), REFERENCE)


def write(path, cell, results, falls, layouts, started, flops):
    tt, ss = results["tt"], results["ss"]
    described = storage(cell)
    strikes = len(described.states) * len(described.nodes) * len(CHARGES) * len(FALLS)
    rows = [(f"single-node flips ({strikes} strikes)", "single_node_flips", "",
             "single-node critical charge ~1 pC (slide 4)"),
            ("Q glitches in the same strikes", "single_node_q_glitches", "", ""),
            ("pair critical charge, 50 ps", "pair_qcrit_fc", " fC", "~40 fC (slide 4)"),
            ("mixed NMOS and PMOS pair critical charge, 50 ps", "mixed_qcrit_fc", " fC", "")]
    table = list_table(("figure", "tt", "ss", "130 nm reference, context only"),
                       [(title, f"{tt[key]:g}{unit}", f"{ss[key]:g}{unit}", reference)
                        for title, key, unit, reference in rows])
    sweep_rows = []
    for fall, (charge, bounded) in falls.items():
        value = f"{charge * 1e15:.2f} fC" if bounded else f"more than {charge * 1e15:.0f} fC"
        sweep_rows.append((f"{fall * 1e12:g} ps", value))
    comments = layouts[cell]["comments"]

    def per_pair(lines):
        return "\n".join("   " + line for line in lines if line.startswith(("# pair", "# mixed")))

    text = f""".. Generated by {GENERATOR}; do not edit.

Upset study
===========

The study strikes the extracted {cell} with double-exponential current pulses
(5 ps rise) on its storage nodes. Each run first writes the cell through LOAD, then drives D to the
other value through a weak inverter (NMOS 0.42 um, PMOS 0.55 um) and refuses to strike unless every
storage node lies within 10 % of its rail. The stored value is judged on the storage nodes 2 ns after
the pulse, and Q (loaded with 3 fF) is watched for a mid-rail crossing throughout. The same bench runs
inside sign-off as seu_dicelatch. A single node is struck with 100, 300 and 1000 fC at 50 and 200 ps
fall times for both stored values. Both nodes of each sensitive pair are struck with equal charges,
bisected from 0 to 100 fC to 0.5 fC, and the largest charge that still holds is reported. The mixed pairs
are an NMOS drain at 1 with the PMOS drain at 0 of the node before it round the loop, struck the same way.

In the two-bit slice every bit is written, the two bits storing opposite values in one set of runs and
the same value in another. The nodes of each bit are struck in turn, a flip of either bit or a crossing on
either output counts, and each figure is the worst over both bits.

The reference is "SEU latches in IBM 130 nm technology for SLHC/ATLAS". Its figures are printed beside
ours as context only and are never limits.

Results
-------

{table}

Per pair at tt, stored value and charges that hold and flip:

.. code-block:: text

{per_pair(results['tt_lines'])}

Per pair at ss:

.. code-block:: text

{per_pair(results['ss_lines'])}

Pair separation
---------------

The pair check (skordel/pairs.py) measures the least edge-to-edge distance between the drain
diffusions of the two nodes of a pair on the generated layout, against the project's rule of 2.0 um.
For {cell}:

.. code-block:: text

{chr(10).join('   ' + line for line in comments)}

Layouts
-------

The three layouts share one schematic. Each one that has a GDS is measured by the pair check and struck
by the upset bench at tt and ss, as above. A layout that is not drawn yet is marked as not built.

{layout_table(layouts)}

The reference drew three layouts of its own latch, which correspond to ours as listed below (slide 8).
Its transcription gives the area of latch 5 only.

{reference_table()}

Flip-flops
----------

A flip-flop holds its value in the master while CLK is high and in the slave while CLK is low, and the
other stage follows its input. The bench writes the value with a CLK edge, leaves CLK at one level, moves
D to the other value and strikes only the stage that holds there; each figure is the worse of the two
levels. The reference flip-flop has no sensitive pairs, so its figure is the least charge on one storage
node that flips it, bisected as the pairs are. The DICE flip-flop is struck as the latch is.

{flip_flop_table(flops)}

Fall time
---------

The pair critical charge at tt for other fall times gates nothing. It grows with the fall time because
the restoring devices have longer to remove the collected charge.

{list_table(("fall time", "pair critical charge, tt"), sweep_rows)}

Strike timing against LOAD is not swept yet.

This page was written by ``{GENERATOR}`` in {time.time() - started:.0f} s, from the extracted netlists
in build/extracted.
"""
    path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--cell", default="skordel_dicelatch_1", choices=list(LAYOUTS))
    parser.add_argument("--out", default="doc/seu_study.rst")
    parser.add_argument("--folder", default="build/seu_study")
    args = parser.parse_args(argv)
    started = time.time()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        layouts = {cell: drawn(cell, folder) for cell in LAYOUTS}
        if layouts[args.cell] is None:
            raise BenchError(f"{args.cell} has no GDS in build/gds")
        netlist = Path("build/extracted") / f"{args.cell}.spice"
        bench = Bench(storage(args.cell), header(folder, "tt"), netlist, CORNERS["tt"][0], folder / "sweep")
        falls = sweep(bench, SWEEP_FALLS)
        flops = flip_flops(folder)
    except (BenchError, pairs.PairError, LefError) as problem:
        print(f"study: {problem}", file=sys.stderr)
        return 1
    write(Path(args.out), args.cell, layouts[args.cell], falls, layouts, started, flops)
    return 0


if __name__ == "__main__":
    sys.exit(main())
