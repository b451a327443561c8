import argparse
import sys
import time

from pathlib import Path

from . import Bench, BenchError, flip_flop_report, node_report, report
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
        described = storage(args.cell)
        settings = (environment["HEADER"], environment["NETLIST"], environment["VDD"])
        if described.stages:
            lines = flip_flop_report({level: Bench(described.at_rest(level), *settings,
                                                   Path(environment["DIR"]) / f"clk{level}", args.workers)
                                      for level in (1, 0)})
        else:
            bench = Bench(described, *settings, environment["DIR"], args.workers)
            lines = report(bench) if described.pairs else node_report(bench)
    except (BenchError, KeyError) as problem:
        print(f"seu: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(times(start))
    return 0


sys.exit(main())
