import argparse
import os
import sys
import time

from . import KIT, Bench, BenchError, report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skordel.delay",
                                     description="D to Q delay of a latch beside the kit's, at one corner.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--kit-netlist", required=True)
    args = parser.parse_args(argv)
    start = time.time()
    try:
        environment = {name: os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "VDD", "DIR", "CORNER")}
    except KeyError as missing:
        print(f"delay: {missing.args[0]} is not set; the bench runs inside signoff", file=sys.stderr)
        return 2
    try:
        bench = Bench(environment["HEADER"], environment["NETLIST"], args.kit_netlist, environment["VDD"],
                      environment["DIR"], args.cell, args.kit)
        lines = report(bench.measure(), [f"corner {environment['CORNER']}", *bench.notes])
    except BenchError as problem:
        print(f"delay: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    children = os.times()
    print(f"# {time.time() - start:.1f} s wall, {children.children_user + children.children_system:.1f} s in ngspice")
    return 0


sys.exit(main())
