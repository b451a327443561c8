import argparse
import sys
import time

from . import Bench, BenchError, report
from ..bench import environment as signoff_environment, times
from ..storage import storage


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skordel.seu", description="Upset bench of one cell at one corner.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    start = time.time()
    environment = signoff_environment("seu", ("HEADER", "NETLIST", "VDD", "DIR"))
    if environment is None:
        return 2
    try:
        bench = Bench(storage(args.cell), environment["HEADER"], environment["NETLIST"], environment["VDD"],
                      environment["DIR"], args.workers)
        lines = report(bench)
    except (BenchError, KeyError) as problem:
        print(f"seu: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(times(start))
    return 0


sys.exit(main())
