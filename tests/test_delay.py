"""Delay bench: worst ratio, refusals, and the measurement against a hand calculation."""

import math
import os
from pathlib import Path

import pytest

import skordel.delay as delay
from skordel.seu import parse

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "delay"
RC = CASES / "rc.spice"


def header(folder, corner="tt", vdd=1.2, temp=25):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    path = folder / "header.spice"
    path.write_text(f"* {corner}\n.lib {models}/cornerMOSlv.lib mos_{corner}\n.temp {temp}\n.param vdd={vdd}\n")
    return path


def bench(folder, netlist=RC, cell="rc_latch", kit_netlist=RC, kit="rc_kit"):
    return delay.Bench(header(folder), netlist, kit_netlist, 1.2, folder / "run", cell, kit)


def figures(ours, kit):
    return parse("\n".join(delay.report({"ours": ours, "kit": kit})))


# worst ratio
@pytest.mark.parametrize("ours, worst", [((380e-12, 270e-12), 1.9), ((300e-12, 306e-12), 1.7)],
                         ids=["rise worse", "fall worse"])
def test_ratio_takes_worse_edge(ours, worst):
    kit = delay.Delays(200e-12, 180e-12)
    assert figures(delay.Delays(*ours), kit)["ratio"] == pytest.approx(worst, abs=1e-4)


def test_ratio_just_past_limit():
    kit = delay.Delays(200e-12, 180e-12)
    found = figures(delay.Delays(200e-12 * 2.00003, 180e-12), kit)
    assert found["ratio"] > 2.0
    assert figures(delay.Delays(400e-12, 360e-12), kit)["ratio"] == 2.0


def test_delays_in_ps():
    found = figures(delay.Delays(263.2e-12, 264.9e-12), delay.Delays(197.5e-12, 173.4e-12))
    assert found == {"rise_ps": 263.2, "fall_ps": 264.9, "kit_rise_ps": 197.5, "kit_fall_ps": 173.4,
                     "ratio": pytest.approx(1.5277, abs=1e-4)}


# inputs
def test_missing_netlist(tmp_path):
    with pytest.raises(delay.BenchError, match="cannot read"):
        bench(tmp_path, netlist=tmp_path / "none.spice")


def test_missing_kit_netlist(tmp_path):
    with pytest.raises(delay.BenchError, match="cannot read"):
        bench(tmp_path, kit_netlist=tmp_path / "none.spice")


def test_kit_netlist_without_cell(tmp_path):
    with pytest.raises(delay.BenchError, match="no subcircuit sg13g2_dlhq_1"):
        bench(tmp_path, kit="sg13g2_dlhq_1")


def test_wrong_ports(tmp_path):
    with pytest.raises(delay.BenchError, match="ports"):
        bench(tmp_path, kit="rc_latch")


def test_garbled_output():
    with pytest.raises(delay.BenchError, match="unreadable"):
        delay.read((CASES / "garbled.out").read_text(), 1.2)


def test_truncated_output():
    text = (CASES / "garbled.out").read_text().replace("2.6374.92e-10", "2.637492e-10")
    with pytest.raises(delay.BenchError, match="gave no"):
        delay.read(text, 1.2)


# simulations
def test_failed_measure(tmp_path):
    stuck = bench(tmp_path, netlist=CASES / "stuck.spice", cell="stuck_latch")
    with pytest.raises(delay.BenchError, match="failed measures .*ours_rise"):
        stuck.measure()


def test_inverted_output_refused(tmp_path):
    inverting = bench(tmp_path, netlist=CASES / "inverting.spice", cell="inverting_latch")
    with pytest.raises(delay.BenchError, match="does not follow D"):
        inverting.measure()


def test_failed_simulation(tmp_path, monkeypatch):
    broken = bench(tmp_path)
    monkeypatch.setattr(broken, "deck", lambda: "* broken\nXbad a b nocell\n.tran 1p 1n\n.end\n")
    with pytest.raises(delay.BenchError, match="ngspice failed"):
        broken.measure()


def ramp_delay(tau, ramp=100e-12):
    """50 % to 50 % delay of an RC low-pass driven by a linear ramp, in closed form and bisection."""
    def output(time):
        if time <= ramp:
            return (time - tau * (1 - math.exp(-time / tau))) / ramp
        after = math.exp(-(time - ramp) / tau)
        return output(ramp) * after + 1 - after

    low, high = 0.0, ramp + 20 * tau
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if output(middle) < 0.5 else (low, middle)
    return low - ramp / 2


def test_rc_against_hand_calculation(tmp_path):
    """The RC cells charge and discharge Q through different resistors, so a swapped edge shows."""
    found = bench(tmp_path).measure()
    load = 5e-15
    expected = {"ours": delay.Delays(ramp_delay(10e3 * load), ramp_delay(30e3 * load)),
                "kit": delay.Delays(ramp_delay(20e3 * load), ramp_delay(5e3 * load))}
    for role in ("ours", "kit"):
        assert found[role].rise == pytest.approx(expected[role].rise, rel=0.02), role
        assert found[role].fall == pytest.approx(expected[role].fall, rel=0.02), role
    assert delay.ratio(found["ours"], found["kit"]) == pytest.approx(
        delay.ratio(expected["ours"], expected["kit"]), rel=0.03)
