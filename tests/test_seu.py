"""Upset bench: pulse, sense, judging, refusals, saved states, and second opinions on the DICE latch."""

import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

import skordel.seu as seu
from skordel.storage import storage

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "seu"
EXTRACTED = ROOT / "build" / "extracted" / "skordel_dicelatch_1.spice"
DICE = storage("skordel_dicelatch_1")
NODE = replace(DICE, cell="node_cell", nodes={"x1": 1}, pairs=())


def header(folder, corner="tt", vdd=1.2, temp=25):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    path = folder / "header.spice"
    path.write_text(f"* {corner}\n.lib {models}/cornerMOSlv.lib mos_{corner}\n.temp {temp}\n.param vdd={vdd}\n")
    return path


def ngspice(folder, deck):
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    return seu.parse(done.stdout)


def values(stored, pre, post, q_pre, q_min, q_max, cell=DICE, vdd=1.2):
    found = {"pre_q": q_pre, "q_min": q_min, "q_max": q_max}
    for node in cell.nodes:
        found[f"pre_{node}"] = vdd * (pre if cell.level(node, stored) else 1 - pre)
        found[f"post_{node}"] = vdd * (post if cell.level(node, stored) else 1 - post)
    return found


# pulse
def test_amplitude_integral():
    for charge, fall in ((100e-15, 50e-12), (1e-12, 200e-12)):
        assert seu.amplitude(charge, fall) * (fall - seu.RISE) == pytest.approx(charge, rel=1e-12)
    with pytest.raises(ValueError):
        seu.amplitude(1e-15, seu.RISE)


@pytest.mark.parametrize("high", [True, False])
def test_pulse_charge_in_ngspice(tmp_path, high):
    """Second simulation: ngspice integrates the source's current to the charge asked for."""
    line = seu.source("hit", "n", high, 300e-15, 200e-12, 1.0)
    deck = "\n".join(["* pulse charge", "Vdd VDD 0 1.2", "Vss VSS 0 0", "Rn n 0 1", line,
                      ".tran 1p 3n", ".control", "run", "meas tran charge integ i(Vdd) from=0 to=3n",
                      "meas tran lost integ i(Vss) from=0 to=3n", ".endc", ".end", ""])
    found = ngspice(tmp_path, deck)
    moved = found["charge"] if not high else -found["lost"]
    assert abs(moved) == pytest.approx(300e-15, rel=0.01)


@pytest.mark.parametrize("high", [True, False])
def test_strike_sense(tmp_path, high):
    """A node at 1 is pulled down, a node at 0 is pulled up."""
    level = 1.2 if high else 0.0
    deck = "\n".join(["* strike sense", "Vdd VDD 0 1.2", "Vss VSS 0 0", f"Vhold h 0 {level}", "Rh n h 10k",
                      "Cn n 0 5f", seu.source("hit", "n", high, 20e-15, 50e-12, 1.0), ".tran 1p 2n",
                      ".control", "run", "meas tran low min v(n)", "meas tran high max v(n)", ".endc", ".end", ""])
    found = ngspice(tmp_path, deck)
    if high:
        assert found["low"] < 1.2 - 0.3
    else:
        assert found["high"] > 0.3


# judging
@pytest.mark.parametrize("stored", [1, 0])
def test_judge_margin(stored):
    kept = values(stored, 1 - 0.099, 1, stored * 1.2, 0.6 + stored * 0.6, 0.6 + stored * 0.6)
    assert not seu.judge(DICE, stored, kept, 1.2).flipped
    with pytest.raises(seu.BenchError, match="write did not take"):
        seu.judge(DICE, stored, values(stored, 1 - 0.101, 1, stored * 1.2, 0, 1.2), 1.2)


def test_metastable_start_refused():
    at_middle = values(1, 0.53 / 1.08, 1, 1.08, 1.08, 1.08, vdd=1.08)
    with pytest.raises(seu.BenchError, match="write did not take"):
        seu.judge(DICE, 1, at_middle, 1.08)


@pytest.mark.parametrize("stored", [1, 0])
def test_judge_outcomes(stored):
    high, low = (1.2, 0.0) if stored else (0.0, 1.2)
    held = seu.judge(DICE, stored, values(stored, 1, 1, high, min(high, 0.7), max(high, 0.5)), 1.2)
    assert not held.flipped and not held.glitch
    turned = seu.judge(DICE, stored, values(stored, 1, 0, high, 0.0, 1.2), 1.2)
    assert turned.flipped and turned.glitch and not turned.undecided
    middle = seu.judge(DICE, stored, values(stored, 1, 0.5, high, high, high), 1.2)
    assert middle.flipped and middle.undecided and not middle.glitch


# inputs
def test_missing_node(tmp_path):
    broken = replace(NODE, nodes={"x9": 1})
    with pytest.raises(seu.BenchError, match="x9"):
        seu.Bench(broken, header(tmp_path), CASES / "node.spice", 1.2, tmp_path)


def test_garbled_netlist(tmp_path):
    with pytest.raises(seu.BenchError, match="no subcircuit"):
        seu.Bench(NODE, header(tmp_path), CASES / "garbled.spice", 1.2, tmp_path)


def test_missing_netlist(tmp_path):
    with pytest.raises(seu.BenchError, match="cannot read"):
        seu.Bench(NODE, header(tmp_path), tmp_path / "none.spice", 1.2, tmp_path)


def test_header_without_models(tmp_path):
    plain = tmp_path / "plain.spice"
    plain.write_text("* no models\n.temp 25\n")
    with pytest.raises(seu.BenchError, match="cornerMOSlv"):
        seu.Bench(NODE, plain, CASES / "node.spice", 1.2, tmp_path)


def test_failed_simulation(tmp_path, monkeypatch):
    bench = seu.Bench(NODE, header(tmp_path), CASES / "node.spice", 1.2, tmp_path)
    monkeypatch.setattr(bench, "circuit", lambda stored, strikes: ["* broken", "Xbad a b nocell", ".tran 1p 1n"])
    with pytest.raises(seu.BenchError, match="ngspice failed"):
        bench.simulate(1, [])


# saved states
@pytest.mark.parametrize("damage", ["missing", "junk", "half", "tail"])
def test_damaged_snapshot(tmp_path, damage):
    """A snapshot that is gone, foreign or cut short fails, also where ngspice only warns and runs on."""
    bench = seu.Bench(NODE, header(tmp_path), CASES / "node.spice", 1.2, tmp_path)
    assert "pre_x1" in bench.simulate(1, [])
    _, snapshot = bench.state(1)
    data = snapshot.read_bytes()
    snapshot.unlink()
    damaged = {"junk": bytes(range(256)) * 16, "half": data[:len(data) // 2], "tail": data[:-8]}
    if damage in damaged:
        snapshot.write_bytes(damaged[damage])
    with pytest.raises(seu.BenchError, match="ngspice failed|did not resume"):
        bench.simulate(1, [])


def test_snapshot_after_the_sample(tmp_path, monkeypatch):
    """The state must be saved before the pre-strike sample, which a resumed run cannot see otherwise."""
    monkeypatch.setattr(seu, "SNAPSHOT", seu.STRIKE - 0.05)
    bench = seu.Bench(NODE, header(tmp_path), CASES / "node.spice", 1.2, tmp_path)
    with pytest.raises(seu.BenchError):
        bench.simulate(1, [])


# figures
class FakeBench:
    def __init__(self, results):
        self.storage = DICE
        self.results = results

    def single_nodes(self, executor):
        flip = seu.Outcome(True, False, False, {})
        hold = seu.Outcome(False, True, False, {})
        return [(1, seu.Strike("x1", 1e-13, 5e-11), flip), (0, seu.Strike("x2", 1e-13, 5e-11), hold)]

    def pair_qcrit(self, stored, pair):
        return self.results[(stored, pair)]


@pytest.mark.parametrize("order", [0, 1])
def test_report_least(order):
    small, large = (18.3e-15, 18.0e-15), (25.4e-15, 25.0e-15)
    first, second = (small, large) if order else (large, small)
    results = {(1, ("x1", "x3")): first, (1, ("x2", "x4")): second,
               (0, ("x1", "x3")): large, (0, ("x2", "x4")): (None, 100e-15),
               (1, ("x1", "x4")): second, (1, ("x3", "x2")): first,
               (0, ("x2", "x1")): large, (0, ("x4", "x3")): large}
    lines = seu.report(FakeBench(results))
    figures = seu.parse("\n".join(lines))
    assert figures == {"single_node_flips": 1, "single_node_q_glitches": 1, "pair_qcrit_fc": 18.0,
                       "mixed_qcrit_fc": 18.0}


def test_mixed_strikes_take_the_sensitive_value():
    assert seu.mixed_strikes(DICE) == [(1, ("x1", "x4")), (1, ("x3", "x2")), (0, ("x2", "x1")), (0, ("x4", "x3"))]


# the DICE latch after extraction
def dice_bench(tmp_path, corner, vdd, temp):
    assert EXTRACTED.is_file(), "run make first: the bench needs the extracted netlist"
    return seu.Bench(DICE, header(tmp_path, corner, vdd, temp), EXTRACTED, vdd, tmp_path / "runs")


def full_run(bench, folder, stored, strikes):
    folder.mkdir()
    (folder / ".spiceinit").write_text(bench.init)
    return seu.judge(bench.storage, stored, ngspice(folder, bench.deck(stored, strikes)), bench.vdd)


def test_resumed_and_full_runs_agree(tmp_path):
    """At the hot corner, where snload alone would leave the devices at 27 C, a run from time zero holds and
    flips on either side of the resumed runs' bisection."""
    bench = dice_bench(tmp_path, "ss", 1.08, 125)
    pair = DICE.pairs[1]
    flipping, holding = bench.pair_qcrit(1, pair)
    assert flipping is not None
    for charge, flips in ((holding - 0.1e-15, False), (flipping + 0.1e-15, True)):
        strikes = [seu.Strike(node, charge, seu.PAIR_FALL) for node in pair]
        assert bench.strike(1, strikes).flipped == flips
        assert full_run(bench, tmp_path / f"full{int(flips)}", 1, strikes).flipped == flips


def test_unwritten_start_refused(tmp_path, monkeypatch):
    """R8: with no strobe the loop rests wherever the operating point left it, and the bench must refuse."""
    monkeypatch.setattr(seu, "LOAD_START", seu.STRIKE + 10)
    monkeypatch.setattr(seu, "LOAD_END", seu.STRIKE + 11)
    bench = dice_bench(tmp_path, "ss", 1.08, 125)
    with pytest.raises(seu.BenchError, match="before the strike"):
        bench.strike(1, [seu.Strike("x1", 1e-15, 50e-12)])


def test_pair_qcrit_second_opinion(tmp_path):
    bench = dice_bench(tmp_path, "tt", 1.2, 25)
    pair = ("x1", "x3")
    flipping, holding = bench.pair_qcrit(1, pair)
    assert flipping is not None and flipping - holding <= seu.RESOLUTION + 1e-21

    def run(charge):
        return bench.strike(1, [seu.Strike(node, charge, seu.PAIR_FALL) for node in pair]).flipped

    # fixed charges a femtocoulomb either side
    assert not run(holding - 1e-15)
    assert run(flipping + 1e-15)

    # hand estimate: C VDD / 2 + I_on tf, C from the extracted wiring and gates, I_on of MP1
    wiring = sum(float(value) for a, b, value in re.findall(r"^C\w*\s+(\S+)\s+(\S+)\s+(\S+)", EXTRACTED.read_text(), re.M)
                 if "x1" in (a, b))
    gates = 2.2e-15 * (1.2 + 0.74) / 1.0     # about 2.2 fF a um of 0.13 um gate, MP2 and MN4
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    (tmp_path / ".spiceinit").write_text(seu.kit_init(header(tmp_path)))
    found = ngspice(tmp_path, "\n".join(["* restoring current", f".lib {models}/cornerMOSlv.lib mos_tt",
                                         "Vd d 0 0", "Vg g 0 0", "Vs s 0 1.2",
                                         "XP d g s s sg13_lv_pmos w=1.2u l=0.13u", ".op", ".control", "run",
                                         "print -i(Vd)", ".endc", ".end", ""]).replace("print -i(Vd)", "let on = i(Vd)\nprint on"))
    current = abs(found["on"])
    estimate = (wiring + gates) * 1.2 / 2 + current * seu.PAIR_FALL
    print(f"pair qcrit {holding * 1e15:.2f} fC, estimate {estimate * 1e15:.2f} fC (wiring {wiring * 1e15:.2f} fF, I_on {current * 1e6:.0f} uA)")
    assert 0.5 <= holding / estimate <= 2.0, (holding, estimate, wiring, current)


@pytest.mark.parametrize("stored", [1, 0])
def test_cold_write_reaches_q(tmp_path, stored):
    """Review case V1: at ss and -40 C a write must reach Q through the C-element."""
    bench = dice_bench(tmp_path, "ss", 1.08, -40)
    outcome = bench.strike(stored, [seu.Strike("x1", 0.0, 50e-12)])
    assert not outcome.flipped and not outcome.glitch


# a cell of two bits
SLICE_CASE = ROOT / "tests" / "cases" / "seu_slice" / "slice.spice"
SLICE = replace(storage("skordel_dicelatch2_1"), cell="seu_slice")


def flatten(folder, case=SLICE_CASE, instances=None):
    """The case's instances of a copy of the extracted latch, flattened as signoff extract names the slice's nets."""
    assert EXTRACTED.is_file(), "run make first: the bench needs the extracted netlist"
    latch = folder / "latch.spice"
    shutil.copy(EXTRACTED, latch)
    body = re.search(r"^\.subckt\s+skordel_dicelatch_1\s+(.*?)\n(.*?)^\.ends", latch.read_text(), re.M | re.S)
    ports = body[1].split()
    top = re.search(r"^\.subckt\s+(\S+)\s+(.*?)\n(.*?)^\.ends", case.read_text(), re.M | re.S)
    lines = [f"* {top[1]}, flattened from {case.name} and {EXTRACTED.name}", f".subckt {top[1]} {top[2]}"]
    for instance in top[3].splitlines():
        words = instance.split()
        if not words or words[0].startswith("*") or (instances and words[0] not in instances):
            continue
        prefix = words[0].lower()
        outside = dict(zip(ports, words[1:-1]))
        for line in body[2].splitlines():
            element = line.split()
            if not element or element[0].startswith("*"):
                continue
            nets = {"X": 4, "C": 2, "R": 2}[element[0][0].upper()]
            renamed = [outside.get(net, f"{prefix}_{net}") for net in element[1:1 + nets]]
            lines.append(" ".join([f"{element[0]}_{prefix}", *renamed, *element[1 + nets:]]))
    path = folder / "slice.spice"
    path.write_text("\n".join([*lines, ".ends", ""]))
    return path


def slice_values(stored, flipped_bits=(), q_glitches=(), vdd=1.2):
    """Settled values of a two-bit run: each bit in flipped_bits ends at the other value, and each output in
    q_glitches crosses mid-rail."""
    found = {}
    for index, bit in enumerate(SLICE.bits):
        value = stored[index]
        for node in bit.nodes:
            found[f"pre_{node}"] = vdd * bit.level(node, value)
            found[f"post_{node}"] = vdd * bit.level(node, 1 - value if index in flipped_bits else value)
        output = bit.output.lower()
        found[f"pre_{output}"] = vdd * value
        low, high = (0.0, vdd) if bit.output in q_glitches else (vdd * value, vdd * value)
        found[f"{output}_min"], found[f"{output}_max"] = low, high
    return found


def test_slice_states():
    assert SLICE.states == ((1, 0), (0, 1), (1, 1), (0, 0))
    assert [SLICE.level(node, (1, 0)) for node in SLICE.nodes] == [1, 0, 1, 0, 0, 1, 0, 1]


@pytest.mark.parametrize("stored", [(1, 0), (0, 0)])
@pytest.mark.parametrize("bit", [0, 1])
def test_slice_judge_every_bit(stored, bit):
    """A bit that flips is a flip, whichever bit was struck, and each output is watched."""
    held = seu.judge(SLICE, stored, slice_values(stored), 1.2)
    assert not held.flipped and not held.glitch
    other = seu.judge(SLICE, stored, slice_values(stored, flipped_bits=(bit,), q_glitches=(f"Q{bit}",)), 1.2)
    assert other.flipped and other.glitch and not other.undecided
    assert other.bits == (bit,) and other.outputs == (f"Q{bit}",)


def test_slice_unwritten_output_refused():
    found = slice_values((1, 0))
    found["pre_q1"] = 1.2
    with pytest.raises(seu.BenchError, match="Q1 is at 1.200 V before the strike"):
        seu.judge(SLICE, (1, 0), found, 1.2)


def test_slice_mixed_strikes_per_bit():
    found = seu.mixed_strikes(SLICE)
    assert len(found) == 16
    for stored, (nmos_node, pmos_node) in found:
        index = SLICE.bit_of(nmos_node)
        assert SLICE.bit_of(pmos_node) == index
        assert SLICE.bits[index].level(nmos_node, stored[index]) == 1
    assert (1, 0) in [stored for stored, pair in found if pair == ("xb1_x2", "xb1_x1")]


class FakeSlice:
    def __init__(self, results):
        self.storage = SLICE
        self.results = results

    def single_nodes(self, executor):
        # a strike on bit 0 that flips bit 1
        other = seu.Outcome(True, False, False, {}, bits=(1,))
        hold = seu.Outcome(False, False, False, {})
        return [((1, 0), seu.Strike("xb0_x1", 1e-13, 5e-11), other), ((0, 1), seu.Strike("xb1_x2", 1e-13, 5e-11), hold)]

    def pair_qcrit(self, stored, pair):
        return self.results[(stored, pair)]


@pytest.mark.parametrize("weaker", [0, 1])
def test_slice_report_worst_bit(weaker):
    """The figures are the worst over both bits, whichever bit is weaker."""
    def charges(bit, pair):
        charge = 20e-15 if bit == weaker else 24e-15
        return charge + 0.4e-15, charge + (1e-15 if "x2" in pair[0] else 0.0)

    results = {}
    for stored in SLICE.states:
        for pair in SLICE.pairs:
            results[(stored, pair)] = charges(SLICE.bit_of(pair[0]), pair)
    for stored, pair in seu.mixed_strikes(SLICE):
        flipping, holding = charges(SLICE.bit_of(pair[0]), pair)
        results[(stored, pair)] = (flipping / 2, holding / 2)
    lines = seu.report(FakeSlice(results))
    assert seu.parse("\n".join(lines)) == {"single_node_flips": 1, "single_node_q_glitches": 0,
                                           "pair_qcrit_fc": 20.0, "mixed_qcrit_fc": 10.0}
    assert "# flip: stored 1,0, xb0_x1, 100 fC, 50 ps, bits 1 flipped" in lines


def test_slice_missing_bit_node(tmp_path):
    netlist = flatten(tmp_path, instances={"Xb0"})
    with pytest.raises(seu.BenchError, match="has no net xb1_x1, xb1_x2, xb1_x3, xb1_x4"):
        seu.Bench(SLICE, header(tmp_path), netlist, 1.2, tmp_path / "runs")


def test_slice_strike_on_bit_one(tmp_path):
    """Strikes on bit 1 of two extracted latches are judged on both bits and both outputs, resumed and in full."""
    bench = seu.Bench(SLICE, header(tmp_path), flatten(tmp_path), 1.2, tmp_path / "runs")
    stored = (1, 0)
    assert not bench.strike(stored, []).flipped

    single = bench.strike(stored, [seu.Strike("xb1_x2", 1000e-15, 200e-12)])
    assert not single.flipped and not single.glitch

    pair = [seu.Strike(node, 60e-15, seu.PAIR_FALL) for node in ("xb1_x1", "xb1_x3")]
    for outcome in (bench.strike(stored, pair), full_run(bench, tmp_path / "full", stored, pair)):
        assert outcome.flipped and outcome.bits == (1,)
        assert outcome.glitch and outcome.outputs == ("Q1",)

    flipping, holding = bench.pair_qcrit(stored, ("xb1_x2", "xb1_x4"))
    assert flipping is not None and 15e-15 < holding < flipping <= holding + seu.RESOLUTION + 1e-21


# the study's table of the three layouts
def test_study_layouts_not_built():
    """A layout without a GDS is shown as not built, never as a zero."""
    from skordel.seu import study
    figures = {"pair_qcrit_fc": 25.78, "mixed_qcrit_fc": 12.5}
    found = {"area": 74.995, "nmos": 4.52, "pmos": 8.28, "mixed": 7.555, "sharing": 2, "rings": 1, "tt": figures, "ss": figures}
    table = study.layout_table({"skordel_dicelatch_1": found, "skordel_dicelatchiso_1": None,
                                "skordel_dicelatch2_1": None})
    rows = table.split("   * - ")[3:]
    assert len(rows) == 10
    for row in rows:
        values = [value.strip() for value in row.split("     - ")[1:]]
        assert values[1:] == [study.NOT_BUILT, study.NOT_BUILT]
        assert not values[0].startswith(("0 ", "0.00"))
    assert "74.995 um2" in table and "4.52 um" in table and "12.50 fC" in table


# flip-flops: the holding stage at each resting clock level
FF_CASE = ROOT / "tests" / "cases" / "seu_ff" / "ff.spice"
FF = replace(storage("skordel_diceff_1"), cell="seu_ff")
CLOCK_INVERTER = ["XMNI clkb CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1",
                  "XMPI clkb CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1"]


def test_flip_flop_views():
    master, slave = FF.at_rest(1), FF.at_rest(0)
    assert set(master.nodes) == {"xm_x1", "xm_x2", "xm_x3", "xm_x4"} and master.rest == 1
    assert set(slave.nodes) == {"xs_x1", "xs_x2", "xs_x3", "xs_x4"} and slave.rest == 0
    assert master.pairs == (("xm_x1", "xm_x3"), ("xm_x2", "xm_x4")) and master.strobe == "CLK"
    with pytest.raises(ValueError):
        replace(FF, stages=FF.stages[:1]).at_rest(0)


@pytest.mark.parametrize("rest, falls", [(1, False), (0, True), (None, True)])
def test_strobe_at_rest(rest, falls):
    bench = object.__new__(seu.Bench)
    bench.storage, bench.vdd = replace(DICE, rest=rest), 1.2
    points = bench.strobe().split("PWL(")[1].rstrip(")").split()
    assert points[-1] == ("0" if falls else "1.2")
    assert len(points) == (10 if falls else 6)


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_flip_flop_report_takes_the_worse(monkeypatch, order):
    canned = {1: ["# flip: stored 1, xm_x1", "single_node_flips = 1", "single_node_q_glitches = 0",
                  "pair_qcrit_fc = 22.50", "mixed_qcrit_fc = 12.00"],
              0: ["single_node_flips = 0", "single_node_q_glitches = 2", "pair_qcrit_fc = 19.75",
                  "mixed_qcrit_fc = 13.25"]}
    benches = {level: type("Bench", (), {"storage": replace(FF.at_rest(level)), "level": level})()
               for level in order}
    monkeypatch.setattr(seu, "report", lambda bench: canned[bench.level])
    lines = seu.flip_flop_report(benches)
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert figures == {"single_node_flips": "1", "single_node_q_glitches": "2", "pair_qcrit_fc": "19.75",
                       "mixed_qcrit_fc": "12.00"}
    assert "# CLK high, the master holds: flip: stored 1, xm_x1" in lines


def test_flip_flop_report_refuses_a_missing_level(monkeypatch):
    canned = {1: ["pair_qcrit_fc = 22.50"], 0: []}
    benches = {level: type("Bench", (), {"storage": FF.at_rest(level), "level": level})() for level in (1, 0)}
    monkeypatch.setattr(seu, "report", lambda bench: canned[bench.level])
    with pytest.raises(seu.BenchError, match="1 of 2 clock levels"):
        seu.flip_flop_report(benches)


def flip_flop_netlist(folder):
    flat = flatten(folder, FF_CASE)
    text = flat.read_text().replace(".ends\n", "\n".join(CLOCK_INVERTER) + "\n.ends\n")
    flat.write_text(text)
    return flat


@pytest.mark.parametrize("rest", [1, 0])
def test_flip_flop_holding_stage(tmp_path, rest):
    """At each resting level the holding stage keeps the value through one node and loses it to a pair, and Q
    shows it; the transparent stage is neither struck nor judged."""
    netlist = flip_flop_netlist(tmp_path)
    view = FF.at_rest(rest)
    bench = seu.Bench(view, header(tmp_path), netlist, 1.2, tmp_path / f"clk{rest}")
    first, third = sorted(view.nodes)[0], sorted(view.nodes)[2]
    held = bench.strike(1, [seu.Strike(first, 1000e-15, 50e-12)])
    assert not held.flipped and not held.glitch
    lost = bench.strike(1, [seu.Strike(first, 80e-15, 50e-12), seu.Strike(third, 80e-15, 50e-12)])
    assert lost.flipped and lost.glitch


def test_study_flip_flops_not_built():
    from skordel.seu import study
    found = {"skordel_dff_1": {"tt": {"node_qcrit_fc": 6.5}, "ss": {"node_qcrit_fc": 4.75}}, "skordel_diceff_1": None}
    table = study.flip_flop_table(found)
    assert "6.5 fC" in table and "4.75 fC" in table
    assert table.count(study.NOT_BUILT) == 2 * 5
    assert "- 0" not in table
