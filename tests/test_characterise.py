"""Characteriser: the constraint search and its probe, ngspice sessions that fail, and second opinions on energy
and leakage."""

import os
import re
import subprocess
import textwrap
from pathlib import Path

import pytest

from skordel.characterise import CORNERS, latch_cell, search
from skordel.characterise.grid import Grid
from skordel.characterise.latch import Arcs, GROWTH, DISTURBED, LatchCell, deck, leakage, states, when
from skordel.characterise.spice import CharacteriseError, Session, header, parse, pwl
from skordel.storage import storage
from skordel.views import specify

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
EXTRACTED = ROOT / "build" / "extracted" / "skordel_dicelatch_1.spice"
TT = CORNERS["tt"]


# the search, on margins with a known edge
def stepped(edge, calls=None):
    def margin(offset):
        if calls is not None:
            calls.append(offset)
        return 1.0 if offset >= edge else -1.0
    return margin


@pytest.mark.parametrize("start", [-300e-12, 40e-12, 41e-12, 500e-12])
def test_least_working_brackets_the_edge(start):
    edge = 41.3e-12
    found = search.least_working(stepped(edge), start)
    assert edge <= found <= edge + search.RESOLUTION


@pytest.mark.parametrize("edge", [-2.0e-12, -1.2e-12, -1.0e-12, -0.5e-12, 0.5e-12, 0.8e-12, 1.0e-12, 3.0e-12])
def test_small_constraints_pass_their_probe(edge):
    """A bracket closed to 2 % of a 0.1 ns guess would leave a constraint of a few ps on the safe side of its
    own probe (design review, review of the flip-flops)."""
    found = search.least_working(stepped(edge), 0.1e-9, step=search.first_step(0.1e-9),
                                 resolution=search.resolution(0.1e-9))
    assert search.probed(stepped(edge), found) == found


def test_zero_constraint_cannot_be_probed():
    with pytest.raises(CharacteriseError, match="still works"):
        search.probed(stepped(0.0), search.least_working(stepped(0.0), 0.1e-9))


def test_least_working_gives_up_by_count():
    calls = []
    with pytest.raises(CharacteriseError):
        search.least_working(stepped(1.0, calls), 0.0, most=5)
    assert len(calls) == 6


def arcs_with(monkeypatch, delay=None, excursion=None):
    """Latch arcs whose runs are replaced by fixed figures."""
    cell = LatchCell("probe_latch", "LOAD", (("D", "Q"),), ["D", "LOAD", "Q", "VDD", "VSS"])
    arcs = Arcs(cell, 0, TT, Grid(), sessions=None)
    monkeypatch.setattr(arcs, "setup_delay", lambda *args, **kwargs: delay)
    monkeypatch.setattr(arcs, "hold_excursion", lambda *args, **kwargs: excursion)
    return arcs


# a setup run works while D to Q is at most 10 % longer than with ample setup
@pytest.mark.parametrize("growth, works", [(GROWTH - 1e-6, True), (GROWTH, True), (GROWTH + 1e-6, False)])
def test_setup_growth_limit(monkeypatch, growth, works):
    ample = 300e-12
    arcs = arcs_with(monkeypatch, delay=ample * (1 + growth))
    assert (arcs.works(None, "setup", "rise", 1e-11, 1e-11, ample)(0.0) >= 0) == works


def test_setup_without_output_fails(monkeypatch):
    arcs = arcs_with(monkeypatch, delay=None)
    assert arcs.works(None, "setup", "rise", 1e-11, 1e-11, 300e-12)(0.0) < 0


# a hold run works while the held Q moves at most 10 % of the supply
@pytest.mark.parametrize("share, works", [(DISTURBED - 1e-6, True), (DISTURBED, True), (DISTURBED + 1e-6, False)])
def test_hold_excursion_limit(monkeypatch, share, works):
    arcs = arcs_with(monkeypatch, excursion=share * TT.vdd)
    assert (arcs.works(None, "hold", "fall", 1e-11, 1e-11, 300e-12)(0.0) >= 0) == works


# the probe 30 % short of a constraint
def test_negative_hold_probed_further_negative():
    hold = -36.7e-12
    assert search.toward_failure(hold) == pytest.approx(-47.71e-12)
    assert search.toward_failure(100e-12) == pytest.approx(70e-12)
    # a cell whose edge lies at -40 ps is disturbed at -47.7 ps, so the value stands
    assert search.probed(stepped(-40e-12), hold) == hold
    # one whose edge lies at -50 ps still works there, and the characteriser fails
    with pytest.raises(CharacteriseError, match="still works"):
        search.probed(stepped(-50e-12), hold)


# the worst setup or hold of a table, whatever its order
@pytest.mark.parametrize("rows", [[[0.12, -0.03], [0.31, 0.05]], [[0.05, 0.31], [-0.03, 0.12]]])
def test_worst_constraint_either_order(rows):
    assert specify.worst(rows) == 0.31


@pytest.mark.parametrize("rows", [[[-0.141, -0.46]], [[-0.46, -0.141]]])
def test_worst_negative_hold_either_order(rows):
    assert specify.worst(rows) == -0.141


# ngspice output that cannot be read
def test_parse_keeps_failed_measures():
    text = textwrap.dedent("""\
        delay               =  2.823032e-10 targ=  1.332303e-09 trig=  1.050000e-09
        Error: measure  slew  trig(TRIG) : out of interval
         meas tran slew trig v(q) val=0.24 rise=1 targ v(q) val=0.96 rise=1 failed!
        """)
    assert parse(text) == {"delay": 2.823032e-10, "slew": None}


def test_pwl_keeps_late_edges_apart():
    corners = pwl([(0.0, 0.0), (12.0021e-6, 0.0), (12.0021e-6 + 50e-12, 1.2)]).split()
    times = [float(value) for value in corners[::2]]
    assert times[2] - times[1] == pytest.approx(50e-12, abs=1e-16)


def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    return {"PATH": f"{folder}:{os.environ['PATH']}"}


@pytest.mark.parametrize("body, problem", [
    ("echo 'garbled output'\nexit 3\n", "stopped|ended before"),
    ("while read line; do case \"$line\" in echo*) echo \"${line#echo }\";; esac; done\n", "printed no delay"),
    ("while read line; do case \"$line\" in echo*) echo 'Error: no such vector'; echo \"${line#echo }\";; "
     "esac; done\n", "no such vector"),
])
def test_session_fails_on_bad_output(tmp_path, monkeypatch, body, problem):
    for key, value in fake_ngspice(tmp_path, body).items():
        monkeypatch.setenv(key, value)
    model = header(tmp_path, "tt", "tt", 1.2, 25)
    with pytest.raises(CharacteriseError, match=problem):
        with Session(tmp_path / "run", "probe", "* probe\n.end\n", model) as session:
            session.run({}, {}, 1e-9, 1e-11, ["meas tran delay trig v(a) val=0.6 rise=1 targ v(b) val=0.6 rise=1"])


def test_session_fails_on_missing_node(tmp_path):
    model = header(tmp_path, "tt", "tt", 1.2, 25)
    circuit = "* probe\nvin a 0 PWL(0 0 1n 1.2)\nr1 a 0 1k\n.end\n"
    with Session(tmp_path / "run", "probe", circuit, model) as session:
        with pytest.raises(CharacteriseError):
            session.run({}, {}, 2e-9, 2e-11, ["meas tran high find v(nowhere) at=1.5n"])


# energy against C V^2 of a known load
@pytest.fixture
def buffer():
    return LatchCell("characterise_buffer", "LOAD", (("D", "Q"),), ["D", "LOAD", "Q", "VDD", "VSS"])


def opener(tmp_path, cell, netlist):
    model = header(tmp_path, "tt", "tt", TT.vdd, TT.temp)

    def open_session(arc):
        return Session(tmp_path / arc, arc, deck(cell, netlist, model.resolve(), TT, arc), model)
    return open_session


def test_energy_against_load_charge(tmp_path, buffer):
    """Supply energy of a rising Q grows by exactly the added load's C V^2; the internal energy does not."""
    arcs = Arcs(buffer, 0, TT, Grid(), opener(tmp_path, buffer, CASES / "buffer.spice"))
    small, large = 10e-15, 110e-15
    with arcs.sessions("energy") as session:
        low, high = (arcs.data_run(session, 20e-12, load) for load in (small, large))
    added = (large - small) * TT.vdd ** 2 * 1e12
    # without the C V^2 subtraction the rise energies would differ by the whole of it
    assert abs(high["rise_power"] - low["rise_power"]) < 0.1 * added
    assert abs(high["fall_power"] - low["fall_power"]) < 0.1 * added
    # the internal energy of one edge is far below the load's share and is not negative
    assert 0 < low["rise_power"] < 0.5 * added


# leakage against a DC operating point from the written state
@pytest.mark.skipif(not EXTRACTED.is_file(), reason="needs the extracted latch; make builds it first")
def test_leakage_against_operating_point(tmp_path):
    cell = latch_cell("skordel_dicelatch_1", EXTRACTED)
    found = dict(leakage(cell, TT, opener(tmp_path, cell, EXTRACTED)))
    state = (0, (1,), (1,))
    dice = storage("skordel_dicelatch_1")
    model = header(tmp_path, "tt", "tt", TT.vdd, TT.temp)
    sets = " ".join(f"v(xcell.{node})={TT.vdd * dice.level(node, 1)}" for node in dice.nodes)
    circuit = "\n".join([
        "* leakage of the written latch, D high and LOAD low, as an operating point",
        f".include {model.resolve()}", f".include {EXTRACTED}",
        f"vvdd vdd 0 {TT.vdd}", "vvss vss 0 0", f"vin_d n_d 0 {TT.vdd}", "vin_load n_load 0 0",
        f"xcell {' '.join({'D': 'n_d', 'LOAD': 'n_load', 'Q': 'n_q', 'VDD': 'vdd', 'VSS': 'vss'}[port] for port in cell.ports)} "
        f"{cell.name}",
        f".nodeset {sets} v(n_q)={TT.vdd}",
        ".control", "op", "print v(n_q)", f"print -{TT.vdd}*(i(vvdd)+i(vin_d))", ".endc", ".end", ""])
    (tmp_path / "op.sp").write_text(circuit)
    (tmp_path / ".spiceinit").write_text((tmp_path / "leakage" / ".spiceinit").read_text())
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    printed = dict(re.findall(r"^(\S+) = (\S+)$", done.stdout, re.M))
    assert float(printed["v(n_q)"]) > 0.9 * TT.vdd, "the operating point lost the written state"
    power = float(printed[f"-{TT.vdd}*(i(vvdd)+i(vin_d))"]) * 1e12
    assert found[when(cell, state)] == pytest.approx(power, rel=0.05)


def test_states_of_two_bits():
    cell = LatchCell("pair", "LOAD", (("D0", "Q0"), ("D1", "Q1")), [])
    found = states(cell)
    assert len(found) == 4 + 16
    assert when(cell, (1, (1, 0), (1, 0))) == "LOAD&D0&Q0&!D1&!Q1"
    assert len(set(found)) == len(found)


# the index points, from the kit's Liberty
def test_grid_from_kit():
    grid = Grid()
    assert grid.slews[0] == 0.0186 and grid.slews[-1] == 2.5074 and len(grid.slews) == 5
    assert grid.loads[0] == 0.001 and grid.loads[-1] == 0.3 and len(grid.loads) == 5
    assert grid.constraint_slews == [0.0186, 0.51636, 2.5074]


def test_grid_refuses_garbled_template(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text('lu_table_template (TIMING_DELAY_7x7ds1) { index_1 ("0.1, x"); index_2 ("1"); }\n')
    with pytest.raises(CharacteriseError, match="unreadable"):
        Grid(broken)
    with pytest.raises(CharacteriseError, match="cannot read"):
        Grid(tmp_path / "absent.lib")


# the Verilog models' specify blocks, from the committed typical Liberty
TYPICAL = ROOT / "lib" / "skordel_typ_1p20V_25C.lib"


@pytest.mark.parametrize("cell", ["skordel_dicelatch_1", "skordel_dicelatchiso_1", "skordel_dicelatch2_1"])
def test_models_carry_the_typical_specify(cell):
    model = ROOT / "cells" / cell / f"{cell}.v"
    text = model.read_text()
    lines = specify.timings(TYPICAL.read_text(), cell)
    assert lines, f"{cell} has no timing in the typical Liberty"
    assert specify.with_specify(text, lines, "lib/skordel_typ_1p20V_25C.lib") == text


def test_specify_refuses_a_missing_table():
    liberty = TYPICAL.read_text().replace("cell_fall", "cell_fell", 1)
    with pytest.raises(specify.SpecifyError):
        specify.timings(liberty, "skordel_dicelatch_1")


# flip-flops, on one of two extracted latches and a clock inverter (tests/cases/seu_ff)
@pytest.fixture
def flip_flop(tmp_path, monkeypatch):
    import sys
    from dataclasses import replace
    import skordel.storage as storages
    sys.path.insert(0, str(ROOT / "tests"))
    import test_seu
    netlist = test_seu.flip_flop_netlist(tmp_path)
    monkeypatch.setitem(storages.CELLS, "seu_ff", replace(storage("skordel_diceff_1"), cell="seu_ff"))
    return latch_cell("seu_ff", netlist), netlist


@pytest.mark.skipif(not EXTRACTED.is_file(), reason="needs the extracted latch; make builds it first")
def test_clock_to_output(tmp_path, flip_flop):
    """CLK to Q rises and falls once each, after the write that every run starts with."""
    from skordel.characterise.flipflop import FlipFlopArcs
    cell, netlist = flip_flop
    arcs = FlipFlopArcs(cell, 0, TT, Grid(), opener(tmp_path, cell, netlist))
    with arcs.sessions("clock") as session:
        found = arcs.clock_run(session, 96.6e-12, 23.4e-15)
    # the slave is a skordel_dicelatch_1 opened by CLK: its LOAD to Q at this point is 0.355 and 0.352 ns
    assert 0.3 < found["cell_rise"] < 0.45 and 0.3 < found["cell_fall"] < 0.45
    assert 0 < found["rise_transition"] < 0.2 and 0 < found["fall_transition"] < 0.2


@pytest.mark.skipif(not EXTRACTED.is_file(), reason="needs the extracted latch; make builds it first")
def test_flip_flop_leakage_states(tmp_path, flip_flop):
    from skordel.characterise import flipflop
    cell, netlist = flip_flop
    found = dict(flipflop.leakage(cell, TT, opener(tmp_path, cell, netlist)))
    assert set(found) == {f"{c}CLK&{d}D&{q}Q" for c in ("", "!") for d in ("", "!") for q in ("", "!")}
    # two latches and an inverter: about twice the latch's 0.69 to 0.91 nW
    assert all(1000 < value < 2500 for value in found.values())
