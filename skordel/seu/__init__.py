"""Upset bench: double-exponential strikes on the storage nodes of an extracted cell."""

import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from itertools import count
from pathlib import Path

RISE = 5e-12
FALLS = (50e-12, 200e-12)
CHARGES = (100e-15, 300e-15, 1000e-15)
PAIR_FALL = 50e-12
PAIR_RANGE = (0.0, 100e-15)
RESOLUTION = 0.5e-15
MARGIN = 0.1            # share of the supply that a settled node may lie from its rail
LOAD_CAP = 3e-15        # on Q
STEP = 10               # ps, the largest time step

# ns
LOAD_START, LOAD_END = 0.2, 1.2
DATA_SWITCH = 1.5
SNAPSHOT = 2.8          # the written state is saved here, ahead of the pre-strike sample
STRIKE = 3.0
SETTLE = 2.0
EDGE = 0.02

# weakest driver the datasheet allows on D
DRIVER = """.subckt seu_driver A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=0.55u l=0.13u
.ends
"""


class BenchError(Exception):
    """The bench could not decide: a simulation failed or a state was never reached."""


@dataclass(frozen=True)
class Strike:
    node: str
    charge: float       # C
    fall: float         # s


@dataclass
class Outcome:
    flipped: bool
    glitch: bool
    undecided: bool
    values: dict
    bits: tuple = ()        # indices of the bits that did not hold
    outputs: tuple = ()     # outputs that crossed mid-rail


def amplitude(charge, fall, rise=RISE):
    """Peak scale of I(t) = Q / (tf - tr) (exp(-t/tf) - exp(-t/tr)), whose integral is Q."""
    if fall <= rise:
        raise ValueError("the fall time must exceed the rise time")
    return charge / (fall - rise)


def pulse(charge, fall, start):
    """Arguments of an EXP current source that delivers the charge."""
    return f"0 {amplitude(charge, fall):.6e} {start}n {RISE:.3e} {start}n {fall:.3e}"


def source(name, node, high, charge, fall, start):
    """A current source that discharges a node at 1 to VSS or charges a node at 0 from VDD."""
    plus, minus = (node, "VSS") if high else ("VDD", node)
    return f"I{name} {plus} {minus} EXP({pulse(charge, fall, start)})"


def subckt_nets(netlist, cell):
    """Net names used inside a cell's .subckt of a SPICE file."""
    try:
        text = Path(netlist).read_text()
    except OSError as problem:
        raise BenchError(f"cannot read {netlist}: {problem.strerror}") from None
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise BenchError(f"{netlist} has no subcircuit {cell}")
    lines = body.group(1).replace("\n+", " ").splitlines()
    nets = set(lines[0].split())
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "X":
            nets.update(word for word in words[1:] if "=" not in word)
        elif kind in "MRCDL":
            nets.update(words[1:3] if kind in "RCDL" else words[1:5])
    return nets


def name(state, between="_"):
    """A written state as text: 1 for a value that every bit stores, 1_0 for one a bit."""
    return str(state) if isinstance(state, int) else between.join(map(str, state))


def kit_init(header):
    """ngspice start-up lines that load the kit's compiled models, found beside the header's libraries."""
    try:
        text = Path(header).read_text()
    except OSError as problem:
        raise BenchError(f"cannot read {header}: {problem.strerror}") from None
    match = re.search(r"^\.lib\s+(\S+/models)/cornerMOSlv\.lib", text, re.M)
    if not match:
        raise BenchError(f"{header} names no cornerMOSlv.lib")
    folder = Path(match.group(1)).parent / "osdi"
    models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    for model in models:
        if not (folder / model).is_file():
            raise BenchError(f"{folder / model} is missing")
    # ngspice spreads the compiled models over every core unless told otherwise
    return "set num_threads=1\n" + "".join(f"osdi '{folder / model}'\n" for model in models)


# Each written state is made once up to SNAPSHOT and saved with snsave, and every strike run loads that state
# with snload and resumes. These runs use ngspice -p because snload reads the circuit itself and -b loads one first.
class Bench:
    def __init__(self, storage, header, netlist, vdd, folder, workers=None):
        self.storage = storage
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = float(vdd)
        self.folder = Path(folder).resolve()
        self.init = kit_init(self.header)
        nets = subckt_nets(self.netlist, storage.cell)
        missing = [node for node in [*storage.nodes, *storage.ports] if node not in nets]
        if missing:
            raise BenchError(f"{storage.cell} in {self.netlist} has no net {', '.join(missing)}")
        self.slots = threading.Semaphore(workers or len(os.sched_getaffinity(0)))
        self.numbers = count()
        self.lock = threading.Lock()
        self.written = set()
        self.writing = {}

    def circuit(self, stored, strikes):
        """Lines of the driven cell with a strike source on every storage node, idle unless struck."""
        s = self.storage
        vdd = self.vdd
        lines = [
            f"* upset run on {s.cell}",
            f".include {self.header}",
            f".include {self.netlist}",
            DRIVER,
            f"Vdd VDD 0 {vdd}",
            "Vss VSS 0 0",
            self.strobe(),
            f"Xdut {' '.join(s.ports)} {s.cell}",
            ".model seu_load c",
        ]
        for index, bit in enumerate(s.bits):
            # the driver inverts, so its input carries the complement of D
            before, after = (0, vdd) if s.written(stored, index) else (vdd, 0)
            lines += [f"Vin{index} din{index} 0 PWL(0 {before} {DATA_SWITCH}n {before} "
                      f"{DATA_SWITCH + EDGE}n {after})",
                      f"Xdrive{index} din{index} {bit.data} VDD VSS seu_driver",
                      f"Cload{index} {bit.output} 0 {LOAD_CAP} seu_load"]
        struck = {strike.node: strike for strike in strikes}
        for node in s.nodes:
            strike = struck.get(node, Strike(node, 0.0, PAIR_FALL))
            high = s.level(node, stored) == 1
            lines.append(source(f"strike_{node}", f"xdut.{node}", high, strike.charge, strike.fall, STRIKE))
        lines.append(f".tran {STEP}p {STRIKE + SETTLE + 0.05:.3f}n")
        return lines

    def strobe(self):
        """LOAD or CLK: high from LOAD_START to LOAD_END, or from LOAD_START on for a flip-flop resting at CLK high.

        A flip-flop's master follows D while CLK is low, and the edge at LOAD_START hands the value to the slave.
        """
        s, vdd = self.storage, self.vdd
        rise = f"PWL(0 0 {LOAD_START}n 0 {LOAD_START + EDGE}n {vdd}"
        if s.rest == 1:
            return f"Vstrobe {s.strobe} 0 {rise})"
        return f"Vstrobe {s.strobe} 0 {rise} {LOAD_END}n {vdd} {LOAD_END + EDGE}n 0)"

    def measures(self):
        s = self.storage
        end = STRIKE + SETTLE
        before_strike = STRIKE - 0.1
        lines = []
        for node in s.nodes:
            lines.append(f"meas tran pre_{node} find v(xdut.{node}) at={before_strike}n")
            lines.append(f"meas tran post_{node} find v(xdut.{node}) at={end}n")
        for bit in s.bits:
            output = bit.output.lower()
            lines += [f"meas tran pre_{output} find v({bit.output}) at={before_strike}n",
                      f"meas tran {output}_min min v({bit.output}) from={STRIKE}n to={end}n",
                      f"meas tran {output}_max max v({bit.output}) from={STRIKE}n to={end}n"]
        return lines

    def deck(self, stored, strikes):
        """A full run from time zero in one batch deck, for comparison with the resumed runs."""
        return "\n".join([*self.circuit(stored, strikes), ".control", "run", *self.measures(), ".endc", ".end", ""])

    def ngspice(self, folder, commands):
        script = "\n".join([*commands, "quit", ""])
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(self.init)
        (folder / "run.cmd").write_text(script)
        with self.slots:
            done = subprocess.run(["ngspice", "-p"], input=script, cwd=folder, capture_output=True, text=True,
                                  env=dict(os.environ, OMP_NUM_THREADS="1"))
        (folder / "run.out").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"^\s*Error", done.stdout + done.stderr, re.M | re.I):
            raise BenchError(f"ngspice failed in {folder}; see run.out")
        return done

    def state(self, stored):
        """Circuit and snapshot of the cell written with a stored value, made on first use."""
        key = name(stored)
        folder = self.folder / f"state{key}"
        circuit, snapshot = folder / "state.sp", folder / "state.snap"
        with self.lock:
            writing = self.writing.setdefault(key, threading.Lock())
        with writing:
            if key not in self.written:
                folder.mkdir(parents=True, exist_ok=True)
                snapshot.unlink(missing_ok=True)
                circuit.write_text("\n".join([*self.circuit(stored, []), ".end", ""]))
                self.ngspice(folder, [f"source {circuit}", f"stop when time = {SNAPSHOT}n", "run",
                                      f"snsave {snapshot}"])
                if not snapshot.is_file():
                    raise BenchError(f"ngspice in {folder} saved no snapshot; see run.out")
                self.written.add(key)
        return circuit, snapshot

    def simulate(self, stored, strikes):
        circuit, snapshot = self.state(stored)
        with self.lock:
            number = next(self.numbers)
        folder = self.folder / f"run{number:04d}"
        # snload sets the device temperatures before it restores the saved one, so a hot corner would run at
        # 27 C. Altering a model after the load makes ngspice set them again at the saved temperature.
        commands = [f"snload {circuit} {snapshot}", "altermod seu_load tc1 = 0"]
        commands += [f"alter @istrike_{strike.node}[exp] = [ {pulse(strike.charge, strike.fall, STRIKE)} ]"
                     for strike in strikes]
        done = self.ngspice(folder, [*commands, "resume", *self.measures()])
        # snload reports a short or foreign snapshot only on stderr, where a clean resume writes nothing
        if done.stderr.strip():
            raise BenchError(f"ngspice in {folder} did not resume cleanly; see run.out")
        values = parse(done.stdout)
        wanted = [f"{when}_{node}" for node in self.storage.nodes for when in ("pre", "post")]
        for bit in self.storage.bits:
            output = bit.output.lower()
            wanted += [f"pre_{output}", f"{output}_min", f"{output}_max"]
        missing = [name for name in wanted if name not in values]
        if missing:
            raise BenchError(f"ngspice in {folder} gave no {', '.join(missing)}")
        return values

    def strike(self, stored, strikes):
        values = self.simulate(stored, strikes)
        return judge(self.storage, stored, values, self.vdd)

    # runs
    def single_nodes(self, executor):
        jobs = []
        for stored in self.storage.states:
            for node in self.storage.nodes:
                for charge in CHARGES:
                    for fall in FALLS:
                        strike = Strike(node, charge, fall)
                        jobs.append((stored, strike, executor.submit(self.strike, stored, [strike])))
        return [(stored, strike, job.result()) for stored, strike, job in jobs]

    def pair_qcrit(self, stored, pair, low=PAIR_RANGE[0], high=PAIR_RANGE[1], fall=PAIR_FALL):
        """Least equal charge on both nodes of a pair that flips the cell: (flipping bound, holding bound)."""
        def flips(charge):
            return self.strike(stored, [Strike(node, charge, fall) for node in pair]).flipped

        if flips(low):
            raise BenchError(f"{pair} flips at {low * 1e15:g} fC with stored {stored}")
        if not flips(high):
            return None, high
        while high - low > RESOLUTION + 1e-21:
            middle = (low + high) / 2
            if flips(middle):
                high = middle
            else:
                low = middle
        return high, low


def parse(text):
    values = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M):
        values[name.lower()] = float(value)
    return values


def judge(storage, stored, values, vdd):
    """Outcome of one run over every bit; raises when the cell did not hold its written state before the strike."""
    band = MARGIN * vdd

    def near(value, level):
        return abs(value - level * vdd) <= band

    for node in storage.nodes:
        if not near(values[f"pre_{node}"], storage.level(node, stored)):
            raise BenchError(f"{node} is at {values[f'pre_{node}']:.3f} V before the strike, "
                             f"not within {MARGIN:.0%} of its rail; the write did not take")
    for index, bit in enumerate(storage.bits):
        value, before = storage.written(stored, index), values[f"pre_{bit.output.lower()}"]
        if not near(before, value):
            raise BenchError(f"{bit.output} is at {before:.3f} V before the strike, not at the stored {value}")

    # A bit struck on no node still counts when it flips. A bit that is neither held nor turned is counted as a
    # flip, so that it never passes.
    flipped, glitched, undecided = [], [], False
    for index, bit in enumerate(storage.bits):
        value, output = storage.written(stored, index), bit.output.lower()
        held = all(near(values[f"post_{node}"], bit.level(node, value)) for node in bit.nodes)
        turned = all(near(values[f"post_{node}"], bit.level(node, 1 - value)) for node in bit.nodes)
        if not held:
            flipped.append(index)
        undecided = undecided or not (held or turned)
        if values[f"{output}_min"] < vdd / 2 if value else values[f"{output}_max"] > vdd / 2:
            glitched.append(bit.output)
    return Outcome(flipped=bool(flipped), glitch=bool(glitched), undecided=undecided, values=values,
                   bits=tuple(flipped), outputs=tuple(glitched))


def report(bench, workers=None):
    """Figures of a DICE cell, the worst over its bits: single_node_flips, single_node_q_glitches, pair_qcrit_fc
    and mixed_qcrit_fc."""
    lines = []
    several = len(bench.storage.bits) > 1
    with ThreadPoolExecutor(max_workers=64) as executor:
        singles = bench.single_nodes(executor)
        pairs = {(stored, pair): executor.submit(bench.pair_qcrit, stored, pair)
                 for stored in bench.storage.states for pair in bench.storage.pairs}
        mixed = {(stored, pair): executor.submit(bench.pair_qcrit, stored, pair)
                 for stored, pair in mixed_strikes(bench.storage)}
        pairs = {key: job.result() for key, job in pairs.items()}
        mixed = {key: job.result() for key, job in mixed.items()}

    flips = sum(outcome.flipped for _, _, outcome in singles)
    glitches = sum(outcome.glitch for _, _, outcome in singles)
    for stored, strike, outcome in singles:
        if outcome.flipped or outcome.glitch:
            what = "undecided" if outcome.undecided else ("flip" if outcome.flipped else "Q glitch")
            where = ""
            if several:
                where = "".join([f", bits {' '.join(map(str, outcome.bits))} flipped" if outcome.bits else "",
                                 f", {' '.join(outcome.outputs)} crossed" if outcome.outputs else ""])
            lines.append(f"# {what}: stored {name(stored, ',')}, {strike.node}, {strike.charge * 1e15:g} fC, "
                         f"{strike.fall * 1e12:g} ps{where}")
    lines += [f"single_node_flips = {flips}", f"single_node_q_glitches = {glitches}",
              f"pair_qcrit_fc = {least_charge(pairs, 'pair', lines) * 1e15:.2f}"]
    if mixed:
        lines.append(f"mixed_qcrit_fc = {least_charge(mixed, 'mixed', lines) * 1e15:.2f}")
    return lines


def node_report(bench):
    """Figure of an unhardened cell: node_qcrit_fc, the least charge on one storage node that flips it."""
    lines = []
    with ThreadPoolExecutor(max_workers=64) as executor:
        jobs = {(stored, (node,)): executor.submit(bench.pair_qcrit, stored, (node,))
                for stored in bench.storage.states for node in bench.storage.nodes}
        found = {key: job.result() for key, job in jobs.items()}
    lines.append(f"node_qcrit_fc = {least_charge(found, 'node', lines) * 1e15:.2f}")
    return lines


REST = {1: "CLK high, the master holds", 0: "CLK low, the slave holds"}


def flip_flop_report(benches):
    """Figures of a flip-flop, the worse of its two resting clock levels; benches is {level: Bench}."""
    lines, found = [], {}
    for level, bench in benches.items():
        run = report(bench) if bench.storage.pairs else node_report(bench)
        for line in run:
            if line.startswith("#"):
                lines.append(f"# {REST[level]}: {line[2:]}")
                continue
            figure, value = line.split(" = ")
            found.setdefault(figure, []).append(float(value))
            lines.append(f"# {REST[level]}: {line}")
    for figure, values in found.items():
        if len(values) != len(benches):
            raise BenchError(f"{figure} was measured at {len(values)} of {len(benches)} clock levels")
        if figure.endswith(("_flips", "_glitches")):
            lines.append(f"{figure} = {int(sum(values))}")
        else:
            lines.append(f"{figure} = {min(values):.2f}")
    return lines


def mixed_strikes(storage):
    """(written state, (node at 1, node at 0)) for each NMOS and PMOS drain pair that flips together."""
    found = []
    for stored in storage.states:
        for nmos_node, pmos_node in storage.mixed:
            if storage.level(nmos_node, stored) == 1 and storage.level(pmos_node, stored) == 0:
                found.append((stored, (nmos_node, pmos_node)))
    return found


def least_charge(results, kind, lines):
    """Least holding charge of a set of bisections; each one is also written as a comment line."""
    least = None
    for (stored, pair), (flipping, holding) in results.items():
        nodes, written = "+".join(pair), name(stored, ",")
        if flipping is None:
            lines.append(f"# {kind} {nodes}, stored {written}: holds at {holding * 1e15:g} fC")
        else:
            lines.append(f"# {kind} {nodes}, stored {written}: holds at {holding * 1e15:.2f} fC, "
                         f"flips at {flipping * 1e15:.2f} fC")
        least = holding if least is None else min(least, holding)
    return least
