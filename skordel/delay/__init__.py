"""Delay bench: D to Q of a transparent latch beside the kit's sg13g2_dlhq_1, at one corner."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..seu import BenchError, kit_init, parse

RAMP = 0.1              # ns, 0 to vdd and back
LOAD_CAP = 5e-15        # on each Q
STEP = 5                # ps, the largest time step
SETTLED = 0.1           # share of the supply that Q may lie from its rail before an edge

# ns
RISE_AT = 1.0
FALL_AT = 5.0
END = 9.0
BEFORE = 0.05

ENABLES = {"ours": "LOAD", "kit": "GATE"}
KIT = "sg13g2_dlhq_1"


@dataclass(frozen=True)
class Latch:
    role: str           # ours or kit
    cell: str
    netlist: Path
    enable: str


@dataclass(frozen=True)
class Delays:
    rise: float         # s, D rising to Q rising
    fall: float


def subckt(netlist, cell):
    """Ports and element lines of a cell's .subckt in a SPICE file."""
    try:
        text = Path(netlist).read_text()
    except OSError as problem:
        raise BenchError(f"cannot read {netlist}: {problem.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\s(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise BenchError(f"{netlist} has no subcircuit {cell}")
    first, *lines = body.group(1).splitlines()
    ports = [word for word in first.split() if "=" not in word and word.lower() != "params:"]
    elements = [line.split() for line in lines if line.strip() and not line.lstrip().startswith("*")]
    return ports, elements


def ratio(ours, kit):
    """Greater of the rising and the falling delay ratios."""
    return max(ours.rise / kit.rise, ours.fall / kit.fall)


def rounded_up(value, places=4):
    # a ratio just past its limit must not print at the limit
    return math.ceil(value * 10**places) / 10**places


class Bench:
    def __init__(self, header, netlist, kit_netlist, vdd, folder, cell="skordel_dicelatch_1", kit=KIT):
        self.header = Path(header).resolve()
        self.vdd = float(vdd)
        self.folder = Path(folder)
        self.init = kit_init(self.header)
        self.latches = [Latch("ours", cell, Path(netlist).resolve(), ENABLES["ours"]),
                        Latch("kit", kit, Path(kit_netlist).resolve(), ENABLES["kit"])]
        self.ports = {}
        self.notes = []
        wired = []
        for latch in self.latches:
            ports, elements = subckt(latch.netlist, latch.cell)
            wanted = {"D", latch.enable, "Q", "VDD", "VSS"}
            if {port.upper() for port in ports} != wanted:
                raise BenchError(f"{latch.cell} in {latch.netlist} has the ports {' '.join(ports)}, "
                                 f"not {' '.join(sorted(wanted))}")
            self.ports[latch.role] = ports
            capacitors = sum(words[0][0].upper() == "C" for words in elements)
            wired.append(capacitors > 0)
            self.notes.append(f"{latch.cell} from {os.path.relpath(latch.netlist)}: "
                              f"{len(elements) - capacitors} elements, {capacitors} wiring capacitors")
        if wired[0] != wired[1]:
            self.notes.append("only one of the two netlists carries wiring capacitance, so the ratio "
                              "compares a schematic with a layout")
        self.notes.append(f"D ramps over {RAMP * 1000:g} ps between 0 and {self.vdd:g} V with the enable high, "
                          f"{LOAD_CAP * 1e15:g} fF on each Q, delays between 50 % points")

    def nodes(self, latch):
        named = {"D": "d", latch.enable: "enable", "Q": f"q_{latch.role}", "VDD": "vdd", "VSS": "vss"}
        return " ".join(named[port.upper()] for port in self.ports[latch.role])

    def deck(self):
        vdd, half = self.vdd, self.vdd / 2
        lines = [f"* D to Q delay of {' and '.join(latch.cell for latch in self.latches)}",
                 f".include {self.header}"]
        lines += [f".include {path}" for path in dict.fromkeys(latch.netlist for latch in self.latches)]
        lines += [f"Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Venable enable 0 {vdd}",
                  f"Vd d 0 PWL(0 0 {RISE_AT}n 0 {RISE_AT + RAMP}n {vdd} {FALL_AT}n {vdd} {FALL_AT + RAMP}n 0)"]
        for latch in self.latches:
            lines += [f"X{latch.role} {self.nodes(latch)} {latch.cell}", f"C{latch.role} q_{latch.role} 0 {LOAD_CAP}"]
        lines += [f".tran 1p {END}n 0 {STEP}p", ".control", "run"]
        for latch in self.latches:
            q = f"v(q_{latch.role})"
            lines += [f"meas tran {latch.role}_rise trig v(d) val={half} rise=1 targ {q} val={half} rise=1",
                      f"meas tran {latch.role}_fall trig v(d) val={half} fall=1 targ {q} val={half} fall=1",
                      f"meas tran {latch.role}_start find {q} at={RISE_AT - BEFORE}n",
                      f"meas tran {latch.role}_high find {q} at={FALL_AT - BEFORE}n",
                      f"meas tran {latch.role}_end find {q} at={END - BEFORE}n"]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def simulate(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(self.init)
        (self.folder / "delay.sp").write_text(self.deck())
        done = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=self.folder, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
        output = done.stdout + done.stderr
        (self.folder / "delay.out").write_text(output)
        failed = re.findall(r"^\s*(?:meas\w*\s+tran\s+(\w+).*failed!|Error: measure\s+(\w+))", output, re.M | re.I)
        if failed:
            names = sorted({name for pair in failed for name in pair if name})
            raise BenchError(f"failed measures {', '.join(names)} in {self.folder}; see delay.out")
        if done.returncode != 0 or re.search(r"^\s*Error", output, re.M | re.I):
            raise BenchError(f"ngspice failed in {self.folder}; see delay.out")
        return output

    def measure(self):
        return read(self.simulate(), self.vdd)


def read(text, vdd):
    """Delays of ours and the kit from ngspice's output; Q must sit at its rail before each edge and at the end."""
    try:
        values = parse(text)
    except ValueError as problem:
        raise BenchError(f"unreadable ngspice output: {problem}") from None
    levels = {"start": (0.0, "before D rises"), "high": (vdd, "before D falls"), "end": (0.0, "at the end")}
    found = {}
    for role in ENABLES:
        names = [f"{role}_{name}" for name in ("rise", "fall", *levels)]
        missing = [name for name in names if name not in values]
        if missing:
            raise BenchError(f"ngspice gave no {', '.join(missing)}")
        for name, (level, when) in levels.items():
            value = values[f"{role}_{name}"]
            if abs(value - level) > SETTLED * vdd:
                raise BenchError(f"Q of the {role} cell is at {value:.3f} V {when}, not within {SETTLED:.0%} "
                                 f"of {level:g} V, so it does not follow D")
        delays = Delays(values[f"{role}_rise"], values[f"{role}_fall"])
        if min(delays.rise, delays.fall) <= 0:
            raise BenchError(f"the {role} cell has a delay of zero or less: {delays}")
        found[role] = delays
    return found


def report(found, notes=()):
    """Comment lines, then the delays in ps and the worse ratio of ours to the kit."""
    ours, kit = found["ours"], found["kit"]
    lines = [f"# {note}" for note in notes]
    lines += [f"rise_ps = {ours.rise * 1e12:.1f}", f"fall_ps = {ours.fall * 1e12:.1f}",
              f"kit_rise_ps = {kit.rise * 1e12:.1f}", f"kit_fall_ps = {kit.fall * 1e12:.1f}",
              f"ratio = {rounded_up(ratio(ours, kit)):.4f}"]
    return lines
