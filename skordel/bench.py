"""What every command bench shares inside signoff: its environment and its closing time line."""

import os
import sys
import time


def environment(program, names):
    """{name: value} of the SIGNOFF_ variables, or None after saying which one is missing."""
    try:
        return {name: os.environ[f"SIGNOFF_{name}"] for name in names}
    except KeyError as missing:
        print(f"{program}: {missing.args[0]} is not set; the bench runs inside signoff", file=sys.stderr)
        return None


def times(start):
    children = os.times()
    return f"# {time.time() - start:.1f} s wall, {children.children_user + children.children_system:.1f} s in ngspice"
