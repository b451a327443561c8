"""Tests of the LEF writer."""

import random
from pathlib import Path

import klayout.db as kdb
import pytest

from skordel.template import layer
from skordel.views import lef

CASES = Path(__file__).resolve().parent / "cases" / "lef"
CELL = "probe"


def write_gds(path, stray_label=False):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)

    def box(name, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer(name))).insert(kdb.DBox(x1, y1, x2, y2))

    def label(text, x, y):
        cell.shapes(layout.layer(*layer("Metal1.text"))).insert(kdb.DText(text, kdb.DTrans(kdb.DVector(x, y))))

    def pin(name, x1, y1, x2, y2):
        box("Metal1", x1, y1, x2, y2)
        box("Metal1.pin", x1, y1, x2, y2)
        label(name, (x1 + x2) / 2, (y1 + y2) / 2)

    box("prBoundary", 0, 0, 0.96, 5.04)
    pin("VSS", 0, -0.22, 0.96, 0.22)
    pin("VDD", 0, 4.82, 0.96, 5.26)
    pin("D", 0.095, 2.4, 0.865, 2.61)
    box("Metal1", 0.3, 1.0, 0.66, 1.5)

    # a label on plain Metal1 names no pin
    if stray_label:
        label("Q", 0.48, 1.25)

    layout.write(str(path))
    return path


def run(tmp_path, gds, verilog="probe.v"):
    out = tmp_path / "probe.lef"
    status = lef.main(["--cell", CELL, "--gds", str(gds), "--verilog", str(CASES / verilog), "--out", str(out)])
    return status, out


def block(lines, opener, closer):
    start = lines.index(opener)
    return lines[start:lines.index(closer, start) + 1]


# broken GDS
def test_missing_gds(tmp_path, capsys):
    gds = tmp_path / "absent.gds"
    status, out = run(tmp_path, gds)
    assert status == 1
    assert f"{gds}: no such GDS file" in capsys.readouterr().err
    assert not out.exists()


def test_random_bytes_gds(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(7).randbytes(4096))
    status, out = run(tmp_path, gds)
    assert status == 1
    assert f"{gds}: not a readable GDS file" in capsys.readouterr().err
    assert not out.exists()


def test_truncated_gds(tmp_path, capsys):
    whole = write_gds(tmp_path / "whole.gds").read_bytes()
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(whole[:len(whole) // 2])
    status, out = run(tmp_path, gds)
    assert status == 1
    assert f"{gds}: not a readable GDS file" in capsys.readouterr().err
    assert not out.exists()


# abstract
def test_abstract(tmp_path):
    status, out = run(tmp_path, write_gds(tmp_path / "probe.gds"))
    assert status == 0
    lines = out.read_text().splitlines()

    assert "  SIZE 0.96 BY 5.04 ;" in lines
    assert block(lines, "  PIN D", "  END D") == [
        "  PIN D",
        "    DIRECTION INPUT ;",
        "    USE SIGNAL ;",
        "    PORT",
        "      LAYER Metal1 ;",
        "        RECT 0.095 2.4 0.865 2.61 ;",
        "    END",
        "  END D",
    ]
    assert "        RECT 0 4.82 0.96 5.26 ;" in block(lines, "  PIN VDD", "  END VDD")
    assert "        RECT 0 -0.22 0.96 0.22 ;" in block(lines, "  PIN VSS", "  END VSS")
    assert block(lines, "  OBS", "  END") == [
        "  OBS",
        "    LAYER Metal1 ;",
        "      RECT 0.3 1 0.66 1.5 ;",
        "  END",
    ]
    assert [line for line in lines if line.startswith("  PIN ")] == ["  PIN D", "  PIN VDD", "  PIN VSS"]


# Verilog ports
@pytest.mark.parametrize("stray_label", [False, True])
def test_unlabelled_port(tmp_path, capsys, stray_label):
    gds = write_gds(tmp_path / "probe.gds", stray_label)
    status, out = run(tmp_path, gds, "probe_unlabelled.v")
    assert status == 1
    assert "probe: ports Q have no labelled pin shape" in capsys.readouterr().err
    assert not out.exists()
