"""Characterisation of the library on the netlists that signoff extract writes, one corner at a time."""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..delay import subckt
from ..seu import BenchError
from ..storage import CELLS as STORAGE
from .grid import Grid
from . import flipflop
from .latch import Arcs, Corner, LatchCell, deck, leakage
from .spice import CharacteriseError, Session, header

CORNERS = {
    "tt": Corner("tt", "tt", 1.2, 25, "skordel_typ_1p20V_25C", 1.0),
    "ss": Corner("ss", "ss", 1.08, 125, "skordel_slow_1p08V_125C", 1.8),
}
LATCH_JOBS = [("constraints", ("rise",)), ("constraints", ("fall",)), ("data_to_output", ()),
              ("enable_to_output", ()), ("data_pin", ()), ("enable_pin", ())]
FLIP_FLOP_JOBS = [("constraints", ("rise",)), ("constraints", ("fall",)), ("clock_to_output", ()),
                  ("data_pin", ()), ("enable_pin", ())]


@dataclass
class Result:
    cell: str
    kind: str                               # latch, flip_flop, or physical for tap and fill
    area: float = 0.0
    latch: LatchCell = None
    bits: list = field(default_factory=list)  # {job: figures} of each bit
    leakage: list = field(default_factory=list)
    runs: int = 0
    seconds: float = 0.0                    # ngspice CPU time of the cell's sessions


def latch_cell(name, netlist):
    described = STORAGE.get(name)
    if described is None:
        raise CharacteriseError(f"{name} is no latch that the characteriser knows")
    try:
        ports, _ = subckt(netlist, name)
    except BenchError as problem:
        raise CharacteriseError(str(problem)) from None
    return LatchCell(name, described.strobe, tuple((bit.data, bit.output) for bit in described.bits), ports)


class Runner:
    def __init__(self, corner, folder, jobs=None, grid=None):
        self.corner = CORNERS[corner]
        self.folder = Path(folder) / corner
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = header(self.folder, corner, self.corner.process, self.corner.vdd, self.corner.temp)
        self.jobs = jobs or len(os.sched_getaffinity(0))
        self.grid = grid or Grid()
        self.sessions = []

    def opener(self, cell, netlist, place):
        """A function that opens a session for an arc in a folder of its own."""
        def open_session(arc):
            session = Session(self.folder / cell.name / place / arc, arc,
                              deck(cell, Path(netlist).resolve(), self.header.resolve(), self.corner, arc),
                              self.header)
            self.sessions.append(session)
            return session
        return open_session

    def sequential(self, name, netlist, area, kind):
        """A latch (a bit each) or a flip-flop, its arcs in parallel."""
        cell = latch_cell(name, netlist)
        arcs_of, jobs, leak = ((Arcs, LATCH_JOBS, leakage) if kind == "latch" else
                               (flipflop.FlipFlopArcs, FLIP_FLOP_JOBS, flipflop.leakage))
        result = Result(name, kind, area, cell)
        work = []
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            for index in range(len(cell.bits)):
                arcs = arcs_of(cell, index, self.corner, self.grid, self.opener(cell, netlist, f"bit{index}"))
                work.append({f"{job}{'_' + '_'.join(args) if args else ''}": pool.submit(getattr(arcs, job), *args)
                             for job, args in jobs})
            leaking = pool.submit(leak, cell, self.corner, self.opener(cell, netlist, "cell"))
            result.bits = [{name: job.result() for name, job in found.items()} for found in work]
            result.leakage = leaking.result()
        return result


def characterise(cells, corner, folder, areas, netlists, jobs=None):
    """Result of each cell at one corner, and {arc: (runs, ngspice CPU seconds)} over the cells."""
    runner = Runner(corner, folder, jobs)
    results = []
    for name in cells:
        first = len(runner.sessions)
        if name in STORAGE:
            kind = "flip_flop" if STORAGE[name].stages else "latch"
            result = runner.sequential(name, netlists[name], areas[name], kind)
        else:
            result = Result(name, "physical", areas[name])
        sessions = runner.sessions[first:]
        result.runs = sum(session.runs for session in sessions)
        result.seconds = sum(session.cpu for session in sessions)
        results.append(result)
    arcs = {}
    for session in runner.sessions:
        runs, seconds = arcs.get(session.name, (0, 0.0))
        arcs[session.name] = (runs + session.runs, seconds + session.cpu)
    return results, arcs


__all__ = ["CORNERS", "CharacteriseError", "Result", "characterise"]
