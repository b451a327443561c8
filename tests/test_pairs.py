"""Tests of the pair spacing check."""

import math
import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from skordel import pairs
from skordel import storage
from skordel import template as tpl
from skordel.template import layer

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pairs"
CELL = "pairs_probe"
DICE = "skordel_dicelatch_1"

# transistor, um: source | gate | drain, each side contacted
SIDE = 0.34
GATE = 0.13
HIGH = 0.5
OVERHANG = 0.18
CUT = 0.16
PAD = 0.05
IMPLANT = 0.1
WELL = 0.3
PMOS_Y = 2.0
ROW = 3.0


@pytest.fixture(autouse=True)
def probe_storage(monkeypatch):
    monkeypatch.setitem(storage.CELLS, CELL, storage.Storage(
        cell=CELL,
        nodes={"x1": 1, "x2": 0, "x3": 1, "x4": 0},
        pairs=(("x1", "x3"), ("x2", "x4")),
    ))


class Sketch:
    """A synthetic storage cell, drawn in um."""

    def __init__(self, name=CELL):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer(name))).insert(kdb.DBox(x1, y1, x2, y2))

    def label(self, text, x, y, metal="Metal1"):
        self.cell.shapes(self.layout.layer(*layer(metal + ".text"))).insert(
            kdb.DText(text, kdb.DTrans(kdb.DVector(x, y))))

    def contact(self, x, y, net=None):
        half = CUT / 2
        self.box("Cont", x - half, y - half, x + half, y + half)
        self.box("Metal1", x - half - PAD, y - half - PAD, x + half + PAD, y + half + PAD)
        if net:
            self.label(net, x, y)

    def transistor(self, drain, x, y, drain_left=False, pmos=False, label=True):
        """Activ crossed by one gate; the drain box (x1, y1, x2, y2)."""
        right = x + 2 * SIDE + GATE
        self.box("Activ", x, y, right, y + HIGH)
        self.box("GatPoly", x + SIDE, y - OVERHANG, x + SIDE + GATE, y + HIGH + OVERHANG)
        if pmos:
            self.box("pSD", x - IMPLANT, y - IMPLANT, right + IMPLANT, y + HIGH + IMPLANT)
        near = (x, y, x + SIDE, y + HIGH)
        far = (right - SIDE, y, right, y + HIGH)
        drain_box, source_box = (near, far) if drain_left else (far, near)
        self.contact(*centre(drain_box), drain if label else None)
        self.contact(*centre(source_box), "VDD" if pmos else "VSS")
        return drain_box

    def facing(self, first, second, gap, y=0.0, x=0.0):
        """Two transistors whose drains face each other across gap."""
        ours = self.transistor(first, x, y)
        theirs = self.transistor(second, ours[2] + gap, y, drain_left=True)
        return ours, theirs

    def inverter(self, node, x, drain_left=False):
        """NMOS and PMOS of one node, drains joined on Metal1; the PMOS Activ box."""
        low = self.transistor(node, x, 0.0, drain_left)
        high = self.transistor(node, x, PMOS_Y, drain_left, pmos=True, label=False)
        column = centre(low)[0]
        half = CUT / 2 + PAD
        self.box("Metal1", column - half, centre(low)[1], column + half, centre(high)[1])
        return x, PMOS_Y, x + 2 * SIDE + GATE, PMOS_Y + HIGH

    def write(self, path):
        self.layout.write(str(path))
        return path


def centre(box):
    x1, y1, x2, y2 = box
    return round((x1 + x2) / 2, 3), round((y1 + y2) / 2, 3)


def box_distance(first, second):
    """Edge-to-edge distance of two rectangles, computed from the drawn coordinates."""
    dx = max(0.0, second[0] - first[2], first[0] - second[2])
    dy = max(0.0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)


def probe(path, spacings=(2.5, 3.0), reverse=False, skip_label=None):
    sketch = Sketch()
    rows = [(("x1", "x3"), spacings[0], 0.0), (("x2", "x4"), spacings[1], ROW)]
    for (first, second), gap, y in reversed(rows) if reverse else rows:
        ours = sketch.transistor(first, 0.0, y, label=first != skip_label)
        sketch.transistor(second, ours[2] + gap, y, drain_left=True, label=second != skip_label)
    return sketch.write(path)


def figures(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


@pytest.fixture
def judge(capsys):
    def run(gds, schematic="probe.spice", cell=CELL):
        schematic = schematic if isinstance(schematic, Path) else CASES / schematic
        status = pairs.main(["--cell", cell, "--gds", str(gds), "--schematic", str(schematic)])
        out, err = capsys.readouterr()
        return status, out, err
    return run


# spacing
@pytest.mark.parametrize("gap, passes", [(1.99, False), (2.01, True)])
def test_limit_sides(tmp_path, judge, gap, passes):
    status, out, _ = judge(probe(tmp_path / "probe.gds", spacings=(gap, 3.0)))
    assert status == 0
    found = figures(out)
    assert set(found) == {"min_spacing_um", "pmos_pairs_sharing_well", "nmos_pairs_sharing_ring"}
    assert found["min_spacing_um"] == gap
    assert (found["min_spacing_um"] >= tpl.pair_spacing) == passes
    assert all(line.startswith("#") for line in out.splitlines() if " = " not in line)


@pytest.mark.parametrize("spacings", [(2.5, 2.2), (2.2, 2.5)])
@pytest.mark.parametrize("reverse", [False, True])
def test_least_pair(tmp_path, judge, spacings, reverse):
    status, out, _ = judge(probe(tmp_path / "probe.gds", spacings, reverse))
    assert status == 0
    assert figures(out)["min_spacing_um"] == 2.2


def test_channel_splits_diffusion(tmp_path, judge):
    # x1 | gate | VSS | gate | x3 on one Activ (R12)
    sketch = Sketch()
    middle = 0.6
    right = 2 * SIDE + 2 * GATE + middle
    sketch.box("Activ", 0, 0, right, HIGH)
    for x in (SIDE, right - SIDE - GATE):
        sketch.box("GatPoly", x, -OVERHANG, x + GATE, HIGH + OVERHANG)
    first = (0, 0, SIDE, HIGH)
    second = (right - SIDE, 0, right, HIGH)
    sketch.contact(*centre(first), "x1")
    sketch.contact(right / 2, HIGH / 2, "VSS")
    sketch.contact(*centre(second), "x3")
    sketch.facing("x2", "x4", 3.0, y=ROW)

    status, out, _ = judge(sketch.write(tmp_path / "shared.gds"))
    assert status == 0
    spacing = figures(out)["min_spacing_um"]
    assert spacing != 0
    assert spacing == pytest.approx(box_distance(first, second), abs=1e-3)


def test_poly_jumper_traced(tmp_path, judge):
    # second drain of x1 joined only through GatPoly, 0.5 um from x3 (S3)
    sketch = Sketch()
    near = sketch.transistor("x1", 0.0, 0.0)
    partner = sketch.transistor("x3", near[2] + 3.0, 0.0, drain_left=True)
    second = sketch.transistor("x1", partner[0] - 0.5 - (2 * SIDE + GATE), 0.0, label=False)
    height = 1.2
    half = CUT / 2 + PAD
    ends = [centre(near)[0], centre(second)[0]]
    for x in ends:
        sketch.box("Metal1", x - half, HIGH / 2, x + half, height)
        sketch.contact(x, height)
    sketch.box("GatPoly", ends[0] - half, height - half, ends[1] + half, height + half)
    sketch.facing("x2", "x4", 3.0, y=ROW)

    status, out, err = judge(sketch.write(tmp_path / "jumper.gds"), "probe_jumper.spice")
    assert status == 0, err
    assert figures(out)["min_spacing_um"] == pytest.approx(box_distance(second, partner), abs=1e-3)
    assert figures(out)["min_spacing_um"] == 0.5


def test_hand_geometry(tmp_path, judge):
    sketch = Sketch()
    first = sketch.transistor("x1", 0.0, 0.0)
    second = sketch.transistor("x3", first[2] + 1.2, HIGH + 1.6, drain_left=True)
    sketch.facing("x2", "x4", 3.0, y=2 * ROW)
    status, out, _ = judge(sketch.write(tmp_path / "diagonal.gds"))
    assert status == 0
    assert abs(figures(out)["min_spacing_um"] - box_distance(first, second)) <= 0.001


# terminals against the schematic
def test_missing_drain_fails(tmp_path, judge):
    status, out, err = judge(probe(tmp_path / "probe.gds"), "probe_jumper.spice")
    assert status == 1
    assert "x1: 0.5 um of NMOS gate beside its sources and drains in the layout, 1 um in the schematic" in err
    assert "min_spacing_um" not in out


def test_extracted_netlist_read(tmp_path, capsys):
    gds = probe(tmp_path / "probe.gds")
    command = ["--cell", CELL, "--gds", str(gds), "--schematic", str(CASES / "probe.spice")]
    assert pairs.main(command + ["--netlist", str(CASES / "probe_extracted.spice")]) == 0
    assert figures(capsys.readouterr().out)["min_spacing_um"] == 2.5

    assert pairs.main(command + ["--netlist", str(CASES / "probe_jumper.spice")]) == 1
    out, err = capsys.readouterr()
    assert "x1: 0.5 um of NMOS gate beside its sources and drains in the layout, 1 um in the extracted netlist" \
        in err
    assert out == ""


# a device folded into parallel fingers
def folded(path, fingers):
    """x1 as source | gate | drain | gate | source on one Activ, each finger as wide as given; x2 to x4 as in
    the probe."""
    sketch = Sketch()
    first, second = fingers
    middle = SIDE + GATE
    right = 3 * SIDE + 2 * GATE
    sketch.box("Activ", 0.0, 0.0, middle + SIDE, first)
    sketch.box("Activ", middle, 0.0, right, second)
    sketch.box("GatPoly", SIDE, -OVERHANG, middle, first + OVERHANG)
    sketch.box("GatPoly", middle + SIDE, -OVERHANG, middle + SIDE + GATE, second + OVERHANG)
    low = min(fingers) / 2
    sketch.contact(middle + SIDE / 2, low, "x1")
    sketch.contact(SIDE / 2, low, "VSS")
    sketch.contact(right - SIDE / 2, low, "VSS")
    sketch.transistor("x3", right + 2.5, 0.0, drain_left=True)
    sketch.facing("x2", "x4", 3.0, y=ROW)
    return sketch.write(path)


@pytest.mark.parametrize("fingers, passes", [((0.25, 0.25), True), ((0.245, 0.25), False), ((0.25, 0.255), False)])
def test_folded_width(tmp_path, judge, fingers, passes):
    status, out, err = judge(folded(tmp_path / "folded.gds", fingers))
    assert (status == 0) == passes, err
    if not passes:
        assert f"x1: {sum(fingers):g} um of NMOS gate beside its sources and drains in the layout, 0.5 um in the " \
            "schematic" in err


@pytest.mark.parametrize("value, nanometres", [("0.74u", 740), ("7.4e-7", 740), ("740n", 740), ("1.2um", 1200),
                                               ("0.5", 500000000)])
def test_length_read(value, nanometres):
    assert pairs.length(value, "here") == nanometres


@pytest.mark.parametrize("value", ["", "u", "0.5x", "-0.5u", "0", "nan"])
def test_garbled_length_fails(value):
    with pytest.raises(pairs.PairError):
        pairs.length(value, "here")


def test_width_missing_fails(tmp_path, judge):
    schematic = tmp_path / "no_width.spice"
    schematic.write_text((CASES / "probe.spice").read_text().replace("XMN1 x1 g1 VSS VSS sg13_lv_nmos w=0.5u",
                                                                     "XMN1 x1 g1 VSS VSS sg13_lv_nmos"))
    status, out, err = judge(probe(tmp_path / "probe.gds"), schematic)
    assert status == 1
    assert "XMN1 has no width" in err
    assert out == ""


def test_unparsed_schematic_fails(tmp_path, judge):
    status, out, err = judge(probe(tmp_path / "probe.gds"), "unparsed.spice")
    assert status == 1
    assert "cannot read MN4" in err
    assert out == ""


# labels
def test_missing_label_fails(tmp_path, judge):
    status, out, err = judge(probe(tmp_path / "probe.gds", skip_label="x4"))
    assert status == 1
    assert "x4: no label" in err
    assert out == ""


def test_label_on_no_metal_fails(tmp_path, judge):
    sketch = Sketch()
    sketch.facing("x1", "x3", 3.0)
    sketch.facing("x2", "x4", 3.0, y=ROW)
    sketch.label("x2", 5.0, 5.0)
    status, out, err = judge(sketch.write(tmp_path / "stray.gds"))
    assert status == 1
    assert "x2: label at (5.000, 5.000) lies on no Metal1" in err
    assert out == ""


def test_label_on_two_nets_fails(tmp_path, judge):
    sketch = Sketch()
    sketch.facing("x1", "x3", 3.0)
    sketch.facing("x2", "x4", 3.0, y=ROW)
    sketch.contact(8.0, 0.0, "x3")
    status, out, err = judge(sketch.write(tmp_path / "twice.gds"))
    assert status == 1
    assert "x3: 2 separate nets carry the label" in err
    assert out == ""


# files that cannot be judged
def test_missing_gds_fails(tmp_path, judge):
    status, out, err = judge(tmp_path / "absent.gds")
    assert status == 1
    assert "no such GDS file" in err
    assert out == ""


def test_garbled_gds_fails(tmp_path, judge):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    status, out, err = judge(garbled)
    assert status == 1
    assert "not a readable GDS file" in err
    assert out == ""


def test_unknown_cell_fails(tmp_path, judge):
    status, out, err = judge(probe(tmp_path / "probe.gds"), cell="skordel_unknown_1")
    assert status == 1
    assert "no storage description" in err
    assert out == ""


# wells
@pytest.mark.parametrize("one_well, sharing", [(True, 1), (False, 0)])
def test_pmos_sharing_well(tmp_path, judge, one_well, sharing):
    sketch = Sketch()
    gap = 2.5
    first = sketch.inverter("x1", 0.0)
    second = sketch.inverter("x3", first[2] + gap, drain_left=True)
    wells = [(first, second)] if one_well else [(first, first), (second, second)]
    other = sketch.inverter("x2", 8.0)
    last = sketch.inverter("x4", other[2] + gap, drain_left=True)
    wells += [(other, other), (last, last)]
    for left, right in wells:
        sketch.box("NWell", left[0] - WELL, left[1] - WELL, right[2] + WELL, right[3] + WELL)

    status, out, err = judge(sketch.write(tmp_path / "wells.gds"), "probe_cmos.spice")
    assert status == 0, err
    found = figures(out)
    assert found["pmos_pairs_sharing_well"] == sharing
    assert found["min_spacing_um"] == gap


# guard rings
TIE = 0.3
RING_TOP = 1.6


def ringed(path, rings, outside=(), ties=True, contacted=True):
    """NMOS of the named nodes inside contacted substrate rings on a tie stripe, and those in outside in none."""
    sketch = Sketch()
    width = 2 * SIDE + GATE
    x = 0.0
    for nodes in rings:
        left = x
        inner = left + TIE + 0.3
        for node in nodes:
            sketch.transistor(node, inner, 0.5)
            inner += width + 0.3
        right = inner + TIE
        if ties:
            for box in ((left, 0.0, left + TIE, RING_TOP), (right - TIE, 0.0, right, RING_TOP),
                        (left, RING_TOP - TIE, right, RING_TOP)):
                sketch.box("Activ", *box)
                sketch.box("pSD", *box)
        x = right + 1.0
    for node in outside:
        sketch.transistor(node, x, 0.5)
        x += width + 1.0
    if ties:
        sketch.box("Activ", 0.0, -TIE, x, 0.0)
        sketch.box("pSD", 0.0, -TIE, x, 0.0)
        if contacted:
            sketch.contact(x / 2, -TIE / 2, "VSS")
    return sketch.write(path)


@pytest.mark.parametrize("rings, outside, sharing", [
    ((("x1", "x2"), ("x3", "x4")), (), 0),
    ((("x1", "x4"), ("x2", "x3")), (), 0),
    ((("x1", "x2", "x4"), ("x3",)), (), 1),
    ((("x3",), ("x1", "x2", "x4")), (), 1),
    ((("x1", "x3"), ("x2", "x4")), (), 2),
    ((("x2",), ("x3", "x4")), ("x1",), 1),
])
def test_nmos_sharing_ring(tmp_path, judge, rings, outside, sharing):
    status, out, err = judge(ringed(tmp_path / "rings.gds", rings, outside))
    assert status == 0, err
    assert figures(out)["nmos_pairs_sharing_ring"] == sharing
    marked = [line for line in out.splitlines() if "not in separate guard rings" in line]
    assert len(marked) == sharing


def test_uncontacted_ties_no_rings(tmp_path, judge):
    status, out, err = judge(ringed(tmp_path / "bare.gds", (("x1", "x2"), ("x3", "x4")), contacted=False))
    assert status == 0, err
    assert figures(out)["nmos_pairs_sharing_ring"] == 2


def test_no_ties_no_rings(tmp_path, judge):
    status, out, err = judge(ringed(tmp_path / "bare.gds", (("x1", "x2"), ("x3", "x4")), ties=False))
    assert status == 0, err
    assert figures(out)["nmos_pairs_sharing_ring"] == 2
    assert "x1 in none" in out


# the real latch
@pytest.fixture(scope="module")
def dice_gds(tmp_path_factory):
    from skordel.cells import skordel_dicelatch_1
    path = tmp_path_factory.mktemp("dice") / f"{DICE}.gds"
    skordel_dicelatch_1.build().write(path)
    return path


def test_dicelatch_passes(dice_gds, judge):
    status, out, err = judge(dice_gds, ROOT / "cells" / DICE / f"{DICE}.spice", cell=DICE)
    assert status == 0, err
    assert figures(out)["min_spacing_um"] >= tpl.pair_spacing
    assert figures(out)["nmos_pairs_sharing_ring"] == 0


def test_command_line(dice_gds, tmp_path):
    schematic = ROOT / "cells" / DICE / f"{DICE}.spice"
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "skordel.pairs", "--cell", DICE, "--schematic", str(schematic)]
    done = subprocess.run(command + ["--gds", str(dice_gds)], capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["min_spacing_um"] >= tpl.pair_spacing

    missing = subprocess.run(command + ["--gds", str(tmp_path / "absent.gds")], capture_output=True, text=True,
                             env=environment)
    assert missing.returncode != 0
    assert missing.stdout == ""


# a junction with no gate on a storage net (review case V4)
def test_gateless_junction_measured(tmp_path, judge):
    sketch = Sketch()
    ours = sketch.transistor("x1", 0.0, 0.0)
    theirs = sketch.transistor("x3", ours[2] + 3.0, 0.0, drain_left=True)
    island = (theirs[0] - 0.8, 0.1, theirs[0] - 0.5, 0.4)
    sketch.box("Activ", *island)
    sketch.contact(*centre(island))
    half = CUT / 2 + PAD
    sketch.box("Metal1", centre(ours)[0], centre(ours)[1] - half, centre(island)[0], centre(ours)[1] + half)
    sketch.facing("x2", "x4", 3.0, y=ROW)

    status, out, err = judge(sketch.write(tmp_path / "island.gds"))
    assert status == 0, err
    assert figures(out)["min_spacing_um"] == pytest.approx(box_distance(island, theirs), abs=1e-3)


# an NMOS drain beside the PMOS drain of the node it flips with (review case V3)
@pytest.mark.parametrize("gap, passes", [(1.99, False), (2.01, True)])
def test_mixed_pair(tmp_path, judge, monkeypatch, gap, passes):
    from dataclasses import replace
    monkeypatch.setitem(storage.CELLS, CELL, replace(storage.CELLS[CELL], mixed=(("x1", "x4"),)))
    sketch = Sketch()
    first = sketch.inverter("x1", 0.0)
    rise = PMOS_Y - HIGH
    across = math.sqrt(gap ** 2 - rise ** 2)
    nmos_drain = (first[0] + SIDE + GATE, 0.0, first[2], HIGH)
    start = round(nmos_drain[2] + across, 3)
    last = sketch.inverter("x4", start, drain_left=True)
    pmos_drain = (last[0], PMOS_Y, last[0] + SIDE, PMOS_Y + HIGH)
    others = [sketch.inverter("x3", 10.0), sketch.inverter("x2", 16.0)]
    for box in [first, last, *others]:
        sketch.box("NWell", box[0] - WELL, box[1] - WELL, box[2] + WELL, box[3] + WELL)

    status, out, err = judge(sketch.write(tmp_path / "mixed.gds"), "probe_cmos.spice")
    assert status == 0, err
    found = figures(out)
    assert found["mixed_spacing_um"] == pytest.approx(box_distance(nmos_drain, pmos_drain), abs=1e-3)
    assert (found["mixed_spacing_um"] >= tpl.pair_spacing) == passes


def test_dicelatch_mixed_pairs(dice_gds, judge):
    status, out, err = judge(dice_gds, ROOT / "cells" / DICE / f"{DICE}.spice", cell=DICE)
    assert status == 0, err
    assert figures(out)["mixed_spacing_um"] >= tpl.pair_spacing


# a cell of two bits, its schematic two instances from an included file
SLICE = "pairs_slice"


@pytest.fixture
def slice_storage(monkeypatch):
    bits = [storage.Bit(f"D{index}", f"Q{index}", {f"xb{index}_x{node}": node % 2 for node in (1, 2, 3, 4)},
                        ((f"xb{index}_x1", f"xb{index}_x3"), (f"xb{index}_x2", f"xb{index}_x4")))
            for index in (0, 1)]
    monkeypatch.setitem(storage.CELLS, SLICE, storage.several(SLICE, bits, ("D0", "D1", "LOAD", "Q0", "Q1")))


def slice_probe(path, gaps, skip_label=None):
    """Rows of facing drains, the bits taking turns: bit 0 x1 x3, bit 1 x1 x3, bit 0 x2 x4, bit 1 x2 x4."""
    sketch = Sketch(SLICE)
    rows = [("xb0_x1", "xb0_x3"), ("xb1_x1", "xb1_x3"), ("xb0_x2", "xb0_x4"), ("xb1_x2", "xb1_x4")]
    for row, ((first, second), gap) in enumerate(zip(rows, gaps)):
        ours = sketch.transistor(first, 0.0, row * ROW, label=first != skip_label)
        sketch.transistor(second, ours[2] + gap, row * ROW, drain_left=True, label=second != skip_label)
    return sketch.write(path)


@pytest.mark.parametrize("gap, passes", [(1.99, False), (2.01, True)])
@pytest.mark.parametrize("row", [1, 2])
def test_slice_least_pair(tmp_path, judge, slice_storage, gap, passes, row):
    gaps = [3.0, 2.5, 2.8, 2.6]
    gaps[row] = gap
    status, out, err = judge(slice_probe(tmp_path / "slice.gds", gaps), CASES.parent / "pairs_slice" / "slice.spice",
                             cell=SLICE)
    assert status == 0, err
    found = figures(out)
    assert found["min_spacing_um"] == gap
    assert (found["min_spacing_um"] >= tpl.pair_spacing) == passes
    for first, second in (("xb0_x1", "xb0_x3"), ("xb1_x1", "xb1_x3"), ("xb0_x2", "xb0_x4"), ("xb1_x2", "xb1_x4")):
        assert f"# {first} {second}: NMOS" in out


def test_slice_missing_bit_node(tmp_path, judge, slice_storage):
    status, out, err = judge(slice_probe(tmp_path / "slice.gds", [3.0] * 4, skip_label="xb1_x3"),
                             CASES.parent / "pairs_slice" / "slice.spice", cell=SLICE)
    assert status == 1
    assert "xb1_x3: no label" in err
    assert out == ""


def test_slice_missing_include(tmp_path, judge, slice_storage):
    status, out, err = judge(slice_probe(tmp_path / "slice.gds", [3.0] * 4),
                             CASES.parent / "pairs_slice" / "missing_include.spice", cell=SLICE)
    assert status == 1
    assert "absent.spice: no such schematic" in err
    assert out == ""


def test_slice_schematic_terminals():
    """Each bit of the slice's schematic has the latch's terminals on its own nets."""
    latch = pairs.terminals(ROOT / "cells" / DICE / f"{DICE}.spice", DICE)
    slice_cell = "skordel_dicelatch2_1"
    found = pairs.terminals(ROOT / "cells" / slice_cell / f"{slice_cell}.spice", slice_cell)
    for node in ("x1", "x2", "x3", "x4", "w1", "cn"):
        assert found[f"xb0_{node}"] == found[f"xb1_{node}"] == latch[node]
    for rail in ("vdd", "vss"):
        assert found[rail] == {kind: 2 * count for kind, count in latch[rail].items()}
    assert found["q0"] == found["q1"] == latch["q"]
    assert not any(net.startswith(("xb0_q", "xb1_vdd", "xb0_vss")) for net in found)


def test_flipflop_schematic_terminals():
    """Master and slave of the flip-flop each have the latch's storage terminals; the clock inverter adds to
    the rails only."""
    latch = pairs.terminals(ROOT / "cells" / DICE / f"{DICE}.spice", DICE)
    flop = "skordel_diceff_1"
    found = pairs.terminals(ROOT / "cells" / flop / f"{flop}.spice", flop)
    for node in ("x1", "x2", "x3", "x4", "w1", "cn"):
        assert found[f"xm_{node}"] == found[f"xs_{node}"] == latch[node]
    assert found["mq"] == latch["q"]
    assert found["q"] == latch["q"]
    assert found["clkb"] == {"NMOS": 740, "PMOS": 1120}
    assert found["vss"]["NMOS"] == 2 * latch["vss"]["NMOS"] + 740
    assert found["vdd"]["PMOS"] == 2 * latch["vdd"]["PMOS"] + 1120


def test_iso_schematic_copied():
    """The isolated-well latch's schematic and model are the generator's copies of the latch's."""
    import importlib.util
    source = ROOT / "tools" / "dicelatchiso_schematic.py"
    spec = importlib.util.spec_from_file_location("dicelatchiso_schematic", source)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    iso = "skordel_dicelatchiso_1"
    committed = ROOT / "cells" / iso / f"{iso}.spice"
    assert committed.read_text() == generator.schematic((ROOT / generator.SOURCE).read_text())
    # the copy carries its own specify block, which python -m skordel.views.specify writes
    from skordel.views.specify import with_specify
    copied = with_specify((ROOT / generator.MODEL_TARGET).read_text(), [], "")
    assert copied == generator.model((ROOT / generator.MODEL_SOURCE).read_text())
    with pytest.raises(ValueError):
        generator.model("module other (D);\nendmodule\n")
    assert pairs.terminals(committed, iso) == pairs.terminals(ROOT / "cells" / DICE / f"{DICE}.spice", DICE)


# the isolated-well latch: MP1 and MP2 in one NWell, MP3 and MP4 in another
@pytest.mark.parametrize("bridged, sharing", [(False, 0), (True, 2)])
def test_iso_wells(tmp_path, judge, bridged, sharing):
    iso = "skordel_dicelatchiso_1"
    sketch = Sketch(iso)
    gap = 2.5
    boxes = {}
    x = 0.0
    for node in ("x1", "x2", "x3", "x4"):
        boxes[node] = sketch.inverter(node, x)
        x = boxes[node][2] + gap + 2 * WELL
    for first, second in (("x1", "x2"), ("x3", "x4")):
        left, right = boxes[first], boxes[second]
        sketch.box("NWell", left[0] - WELL, left[1] - WELL, right[2] + WELL, right[3] + WELL)
    if bridged:
        sketch.box("NWell", boxes["x2"][2], boxes["x2"][1], boxes["x3"][0], boxes["x3"][3])

    status, out, err = judge(sketch.write(tmp_path / "iso.gds"), CASES.parent / "pairs_iso" / "iso_cmos.spice",
                             cell=iso)
    assert status == 0, err
    assert figures(out)["pmos_pairs_sharing_well"] == sharing
    wells = [line for line in out.splitlines() if line.startswith("# one NWell")]
    if bridged:
        assert wells == ["# one NWell holds the PMOS drains of x1 x2 x3 x4"]
    else:
        assert wells == ["# one NWell holds the PMOS drains of x1 x2", "# one NWell holds the PMOS drains of x3 x4"]
