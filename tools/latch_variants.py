"""Schematic variants of skordel_dicelatch_1: D to Q beside the kit latch, and upset figures at ss."""

import os
import sys
from pathlib import Path

from skordel.delay import Bench as DelayBench, ratio
from skordel.seu import Bench as UpsetBench, report
from skordel.storage import storage

ROOT = Path(__file__).resolve().parent.parent
VARIANTS = ROOT / "cells" / "skordel_dicelatch_1" / "variants"
DRAWN = ROOT / "cells" / "skordel_dicelatch_1" / "skordel_dicelatch_1.spice"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
CORNERS = {"tt": (1.2, 25), "ss": (1.08, 125)}


def header(folder, corner):
    vdd, temp = CORNERS[corner]
    path = folder / f"header_{corner}.spice"
    path.write_text(f"* {corner}\n.lib {MODELS}/cornerMOSlv.lib mos_{corner}\n.temp {temp}\n.param vdd={vdd}\n")
    return path


def figures(netlist, folder):
    folder.mkdir(parents=True, exist_ok=True)
    found = {}
    for corner, (vdd, _) in CORNERS.items():
        delays = DelayBench(header(folder, corner), netlist, KIT, vdd, folder / f"delay_{corner}").measure()
        found[f"delay_{corner}"] = (delays["ours"].rise * 1e12, delays["ours"].fall * 1e12,
                                    ratio(delays["ours"], delays["kit"]))
    bench = UpsetBench(storage("skordel_dicelatch_1"), header(folder, "ss"), netlist, CORNERS["ss"][0],
                       folder / "seu_ss")
    found["seu_ss"] = dict(line.split(" = ") for line in report(bench) if not line.startswith("#"))
    return found


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/variants")
    netlists = {path.stem: path for path in sorted(VARIANTS.glob("*.spice"))}
    netlists["drawn"] = DRAWN
    print("variant      tt rise/fall ps  ratio  ss rise/fall ps  ratio  pair fC  mixed fC  flips  glitches")
    for name, netlist in netlists.items():
        found = figures(netlist, out / name)
        tt, ss, seu = found["delay_tt"], found["delay_ss"], found["seu_ss"]
        print(f"{name:12} {tt[0]:6.1f} {tt[1]:6.1f}  {tt[2]:5.2f}  {ss[0]:6.1f} {ss[1]:6.1f}  {ss[2]:5.2f}"
              f"  {seu['pair_qcrit_fc']:>7}  {seu['mixed_qcrit_fc']:>8}  {seu['single_node_flips']:>5}"
              f"  {seu['single_node_q_glitches']:>8}")


main()
