import argparse
import os
import sys
import time

from . import Bench, BenchError, report
from ..storage import storage


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skordel.seu", description="Upset bench of one cell at one corner.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    start, cpu = time.time(), time.process_time()
    try:
        environment = {name: os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "VDD", "DIR")}
    except KeyError as missing:
        print(f"seu: {missing.args[0]} is not set; the bench runs inside signoff", file=sys.stderr)
        return 2
    try:
        bench = Bench(storage(args.cell), environment["HEADER"], environment["NETLIST"], environment["VDD"],
                      environment["DIR"], args.workers)
        lines = report(bench)
    except (BenchError, KeyError) as problem:
        print(f"seu: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    children = os.times()
    print(f"# {time.time() - start:.1f} s wall, {children.children_user + children.children_system:.1f} s in ngspice")
    return 0


sys.exit(main())
