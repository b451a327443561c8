import argparse
import sys
import time

from . import KIT, Bench, BenchError, report
from ..bench import environment as signoff_environment, times


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skordel.delay",
                                     description="D to Q delay of a latch beside the kit's, at one corner.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--kit-netlist", required=True)
    args = parser.parse_args(argv)
    start = time.time()
    environment = signoff_environment("delay", ("HEADER", "NETLIST", "VDD", "DIR", "CORNER"))
    if environment is None:
        return 2
    try:
        bench = Bench(environment["HEADER"], environment["NETLIST"], args.kit_netlist, environment["VDD"],
                      environment["DIR"], args.cell, args.kit)
        lines = report(bench.measure(), [f"corner {environment['CORNER']}", *bench.notes])
    except BenchError as problem:
        print(f"delay: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(times(start))
    return 0


sys.exit(main())
