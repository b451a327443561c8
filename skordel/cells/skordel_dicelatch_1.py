"""skordel_dicelatch_1: DICE latch with one NWell for all PMOS."""

from .. import template as tpl
from ..layout import Cell, snap_up
from ..template import rules

CELL = "skordel_dicelatch_1"

# device widths, as in the schematic
STORE_N, STORE_P = 0.74, 1.2
DRIVE_N, DRIVE_P = 0.74, 0.84
INPUT_N, INPUT_P = 0.74, 1.12
MERGE_N, MERGE_P = 0.74, 1.5
OUT_N, OUT_P = 0.74, 1.12

# heights
NB = tpl.nmos_bottom
PB = tpl.pmos_bottom
GATE_ROW = 1.44          # gate contacts inside the rings
RING_TOP = 1.96
LOCAL_N = 1.92           # Metal1 over the ring top, inside one ring's span
LOCAL_P = 2.31           # Metal1 to a PMOS gate of the same half
REMOTE_P = 2.54          # PMOS gate contact that takes a Metal2 crossing
HIGH_P = 2.61            # the other one, which climbs to its crossing
WIRE_N = 0.85            # Metal1 from a driver into a ring, over the wall
PIN_Y = 2.0
Q_Y = 1.6
CN_Y = 4.25            # cn over the top of the output PMOS
P_FLOOR = 2.98           # PMOS contacts start here, clear of the channel vias
N_LOW = (NB, 0.95)       # sources and driver nodes keep their Metal1 low in the rings

# Metal2, one level a net
M2 = {"x2": 1.03, "x4": 1.44, "LOAD": 1.85, "x3": 2.54, "x1": 2.95, "D": 3.36}

# w | T | x | MN | VSS | MN | x | T | w; the wide VSS keeps each NMOS drain 2 um from the PMOS drain
# of the neighbour node that it could flip together with
RING_STRIP = ["c", "g", "c:0.6", "g", "c:0.83", "g", "c:0.6", "g", "c"]
WALL = tpl.tap_width
GAP = rules.activ_space

HALF_CONT = rules.cont / 2
M1_HALF = rules.metal1_width / 2


class Layout:
    def __init__(self):
        self.cell = Cell(CELL)

    # wiring shorthands
    def m1v(self, x, y1, y2, width=None):
        self.cell.vline("Metal1", x, y1, y2, width)

    def m1h(self, y, x1, x2, width=None):
        self.cell.hline("Metal1", y, x1, x2, width)

    def m2h(self, y, x1, x2, pin=None):
        self.cell.hline("Metal2", y, x1, x2)
        if pin:
            self.cell.hline("Metal2.pin", y, x1, x2, rules.metal2_width)
            self.cell.label(pin, (x1 + x2) / 2, y, "Metal2")

    def m2v(self, x, y1, y2, pin=None):
        self.cell.vline("Metal2", x, y1, y2)
        if pin:
            self.cell.vline("Metal2.pin", x, y1, y2, rules.metal2_width)

    def poly(self, x1, y1, x2, y2):
        self.cell.rect("GatPoly", x1, y1, x2, y2)

    def contact_at(self, strip, gate, y, pad="h"):
        """Poly contact on a gate, outside its diffusion, at height y."""
        x1, x2 = strip.gates[gate]
        x = strip.gate_x(gate)
        if y > strip.top:
            self.poly(x1, strip.top, x2, y)
        else:
            self.poly(x1, y, x2, strip.bottom)
        self.cell.poly_contact(x, y, pad=pad)
        return x

    def join_gates(self, lower, upper, gate_lower, gate_upper=None):
        """One poly from an NMOS gate up to the PMOS gate above it."""
        gate_upper = gate_lower if gate_upper is None else gate_upper
        x1, x2 = lower.gates[gate_lower]
        u1, u2 = upper.gates[gate_upper]
        if (x1, x2) != (u1, u2):
            raise ValueError("gates to be joined are not aligned")
        self.poly(x1, lower.top, x2, upper.bottom)

    def rail_down(self, strip, region):
        x = strip.region_x(region)
        self.m1v(x, 0, strip.bottom + 0.3)

    def rail_up(self, strip, region):
        x = strip.region_x(region)
        self.m1v(x, strip.bottom + 0.3, tpl.height)

    def line(self, lower, lower_region, upper, upper_region):
        """Metal1 from an NMOS drain column to the PMOS drain column above it."""
        x = lower.region_x(lower_region)
        if abs(upper.region_x(upper_region) - x) > 1e-6:
            raise ValueError("drain columns to be joined are not aligned")
        self.m1v(x, lower.bottom + 0.2, upper.bottom + 0.3)
        return x

    def stage(self, x, widths, items, source, n_contacts=None, p_contacts=(P_FLOOR, 5)):
        """One inverting stage: NMOS and PMOS strips with one gate, sources to the rails, drains joined."""
        n = self.cell.strip("n", x, NB, widths[0], items, contacts=n_contacts)
        p = self.cell.strip("p", x, PB, widths[1], items, contacts=p_contacts)
        self.join_gates(n, p, 0)
        self.rail_down(n, source)
        self.rail_up(p, source)
        return n, p, self.line(n, 1 - source, p, 1 - source)

    def d_tap(self, strip):
        """D onto a PMOS gate above its strip, through a Via1 to the D riser on Metal2."""
        x = strip.gate_x(0)
        y = round(strip.top + rules.polycont_activ_space + HALF_CONT, 3)
        self.poly(strip.gates[0][0], strip.top, strip.gates[0][1], y)
        self.cell.poly_contact(x, y, pad="v")
        self.cell.via1(x, y, alone=True)
        self.m2v(x, M2["D"], y, pin="D")
        return x

    def ring(self, strip):
        left = strip.left - GAP - WALL
        right = strip.right + GAP + WALL
        self.cell.guard_ring(left, right, RING_TOP)
        return left, right


def build():
    lay = Layout()
    cell = lay.cell
    via = cell.via1

    # left section: D pin and inverter DN, LOAD pin, driver W1
    x = tpl.nmos_side_margin
    dn_n, dn_p, dn_x = lay.stage(x, (INPUT_N, INPUT_P), ["c:0.62", "g", "c:0.45"], 0)
    gate = dn_n.gate_x(0)
    cell.poly_contact(gate, PIN_Y, pad="v")
    bar_left = tpl.metal2_track(0) - tpl.pin_via_end
    bar_right = tpl.metal2_track(1) + tpl.pin_via_end
    half_bar = tpl.pin_bar_height / 2
    cell.pin("D", bar_left, PIN_Y - half_bar, max(bar_right, gate + M1_HALF), PIN_Y + half_bar)
    # the riser stands on a track, so that a router's via fits on the other one
    d_via = tpl.metal2_track(0)
    via(d_via, PIN_Y)
    lay.m2v(d_via, PIN_Y, M2["D"], pin="D")

    x = dn_n.right + rules.activ_space
    w1_n, w1_p, w1_x = lay.stage(x, (DRIVE_N, DRIVE_P), ["c:0.63", "g", "c:0.45"], 0, p_contacts=(P_FLOOR, 3.45))
    gate = w1_n.gate_x(0)
    cell.poly_contact(gate, LOCAL_P, pad="v")
    lay.m1h(LOCAL_P, dn_x, gate)

    load_left = tpl.metal2_track(3) - tpl.pin_via_end
    load_right = tpl.metal2_track(4) + tpl.pin_via_end
    cell.pin("LOAD", load_left, M2["LOAD"] - half_bar, load_right, M2["LOAD"] + half_bar)
    load_via = tpl.metal2_track(3)
    via(load_via, M2["LOAD"], pad1="h", pad2="h")

    # ring L: w1 T1 x1 MN1 VSS MN4 x4 T4 w4
    left_ring, x1_p, x4_p = storage_half(lay, w1_n.right + GAP + WALL + GAP, w1_x, names=("x1", "x4"),
                                         remote_n="x2", crossing_n="x4", remote_p="x3", crossing_p="x1")

    # middle: W4 (D), DM (D), W3 (dm)
    m0 = left_ring.right + GAP + WALL + GAP
    w4_n, w4_p, w4_x = lay.stage(m0, (DRIVE_N, DRIVE_P), ["c", "g", "c:0.45"], 1, n_contacts={1: N_LOW},
                                 p_contacts=(P_FLOOR, 3.45))
    lay.m1h(WIRE_N, left_ring.region_x(4), w4_x)

    x = w4_n.right + rules.activ_space
    dm_n, dm_p, dm_x = lay.stage(x, (INPUT_N, INPUT_P), ["c:0.45", "g", "c:0.45"], 0)
    bridge = 2.0
    g1, g2 = w4_n.gates[0][0], dm_n.gates[0][1]
    lay.poly(g1, bridge - rules.poly_width / 2, g2, bridge + rules.poly_width / 2)
    lay.d_tap(dm_p)

    x = dm_n.right + rules.activ_space
    w3_n, w3_p, w3_x = lay.stage(x, (DRIVE_N, DRIVE_P), ["c", "g", "c:0.45"], 0, n_contacts={0: N_LOW},
                                 p_contacts=(P_FLOOR, 3.45))
    gate = w3_n.gate_x(0)
    cell.poly_contact(gate, LOCAL_P, pad="v")
    lay.m1h(LOCAL_P, dm_x, gate)

    # ring R: w3 T3 x3 MN3 VSS MN2 x2 T2 w2
    right_ring, x3_p, x2_p = storage_half(lay, w3_n.right + GAP + WALL + GAP, w3_x, names=("x3", "x2"),
                                          remote_n="x4", crossing_n="x2", remote_p="x1", crossing_p="x3")

    # crossings between the halves
    lay.m2h(M2["x2"], left_ring.gate_x(1), right_ring.region_x(3))
    lay.m2v(left_ring.gate_x(1), M2["x2"], GATE_ROW)
    lay.m2h(M2["x4"], left_ring.region_x(3), right_ring.gate_x(1))
    lay.m2h(M2["x3"], x4_p.gate_x(0), right_ring.region_x(1))
    lay.m2h(M2["x1"], left_ring.region_x(1), x2_p.gate_x(0))
    lay.m2h(M2["LOAD"], load_via, right_ring.gate_x(3), pin="LOAD")

    # right section: W2 (D), C-element, ck and output
    r0 = right_ring.right + GAP + WALL + GAP
    w2_n, w2_p, w2_x = lay.stage(r0, (DRIVE_N, DRIVE_P), ["c", "g", "c:0.45"], 1, n_contacts={1: N_LOW},
                                 p_contacts=(P_FLOOR, 3.45))
    lay.m1h(WIRE_N, right_ring.region_x(4), w2_x)
    gate = lay.d_tap(w2_p)
    lay.m2h(M2["D"], d_via, gate, pin="D")

    # C-element: VSS x4 n x2 cn
    c0 = w2_n.right + rules.activ_space
    items = ["c", "g", "n:0.4", "g", "c:0.6"]
    merge_n = cell.strip("n", c0, NB, MERGE_N, items, contacts={0: N_LOW})
    merge_p = cell.strip("p", c0, PB, MERGE_P, items, contacts=(P_FLOOR, 5))
    for gate in range(2):
        lay.join_gates(merge_n, merge_p, gate)
    lay.rail_down(merge_n, 0)
    lay.rail_up(merge_p, 0)
    cn_x = lay.line(merge_n, 2, merge_p, 2)
    gx4 = merge_n.gate_x(0)
    cell.poly_contact(gx4, M2["x4"], pad="v")
    via(gx4, M2["x4"], pad2="h", alone=True)
    lay.m2h(M2["x4"], right_ring.gate_x(1), gx4)
    gx2 = merge_n.gate_x(1)
    gx2_y = round(merge_n.top + rules.polycont_activ_space + HALF_CONT, 3)
    cell.poly_contact(gx2, gx2_y, pad="v")
    via(gx2, gx2_y, pad2="h", alone=True)
    lay.m2h(M2["x2"], right_ring.region_x(3), gx2)
    lay.m2v(gx2, M2["x2"], gx2_y)

    # output: ck K VSS Q q, ck = !cn and Q = !ck
    k0 = merge_n.right + rules.activ_space
    items = ["c", "g", "c:0.6", "g", "c:0.6"]
    out_n = cell.strip("n", k0, NB, OUT_N, items)
    out_p = cell.strip("p", k0, PB, OUT_P, items, contacts=(P_FLOOR, 5))
    for gate in range(2):
        lay.join_gates(out_n, out_p, gate)
    lay.rail_down(out_n, 1)
    lay.rail_up(out_p, 1)
    ck_x = lay.line(out_n, 0, out_p, 0)
    q_x = lay.line(out_n, 2, out_p, 2)
    # cn reaches the K gate above the PMOS, where the ck column has ended
    gk = lay.contact_at(out_p, 0, CN_Y, pad="v")
    lay.m1h(CN_Y, cn_x, gk)
    go = out_n.gate_x(1)
    cell.poly_contact(go, LOCAL_P, pad="v")
    lay.m1h(LOCAL_P, ck_x, go)

    # width and frame
    right = out_n.right + tpl.nmos_side_margin
    sites = int(-(-round(right / tpl.site_width, 6) // 1))
    cell.resize(sites)
    cell.frame()

    # Q pin on the two tracks that end nearest the Q column
    track = max(k for k in range(sites) if tpl.metal2_track(k) + tpl.pin_via_end <= q_x + M1_HALF + 1e-9)
    q_left = tpl.metal2_track(track - 1) - tpl.pin_via_end
    if q_left < ck_x + M1_HALF + rules.metal1_space - 1e-9:
        raise ValueError("the Q bar does not fit between the ck column and the Q column")
    cell.pin("Q", q_left, Q_Y - half_bar, q_x + M1_HALF, Q_Y + half_bar)
    return cell


def storage_half(lay, left, driver_x, names, **crossings):
    """One guard ring with its two storage nodes, the PMOS above them and the wire from the outer driver."""
    ring = lay.cell.strip("n", left, NB, STORE_N, RING_STRIP, contacts={0: N_LOW, 2: N_LOW, 4: N_LOW})
    lay.ring(ring)
    first_p = store_p(lay.cell, ring, 1)
    second_p = store_p(lay.cell, ring, 3)
    ring_half(lay, ring, first_p, second_p, names=names, **crossings)
    lay.m1h(WIRE_N, driver_x, ring.region_x(0))
    lay.rail_down(ring, 2)
    return ring, first_p, second_p


def store_p(cell, ring, region):
    """Storage PMOS whose drain column stands over the ring's drain column."""
    edge = rules.cont_activ_enclosure + rules.cont / 2
    return cell.strip("p", ring.region_x(region) - edge, PB, STORE_P, ["c:0.45", "g", "c:0.45"], contacts=(P_FLOOR, 5))


def ring_half(lay, ring, left_p, right_p, names, remote_n, crossing_n, remote_p, crossing_p):
    """Gates, contacts and local wiring of one ring and the two PMOS above it.

    ring: w | T | first | MN(remote_n) | VSS | MN(first) | second | T | w
    left_p: first | MP(second) | VDD, right_p: second | MP(remote_p) | VDD
    """
    cell = lay.cell
    via = cell.via1
    first, second = names

    for strip in (left_p, right_p):
        lay.rail_up(strip, 1)

    first_x = lay.line(ring, 1, left_p, 0)
    second_x = lay.line(ring, 3, right_p, 0)
    cell.label(first, first_x, (ring.top + left_p.bottom) / 2 - 0.3)
    cell.label(second, second_x, (ring.top + left_p.bottom) / 2 - 0.3)

    # pass gates: LOAD
    for gate in (0, 3):
        x = lay.contact_at(ring, gate, GATE_ROW, pad="v")
        lay.m1v(x, GATE_ROW, M2["LOAD"])
        via(x, M2["LOAD"], pad2="h")

    # storage NMOS gates
    x = lay.contact_at(ring, 1, GATE_ROW, pad="v")
    via(x, GATE_ROW, pad2="h", alone=True)
    x = lay.contact_at(ring, 2, GATE_ROW, pad="v")
    lay.m1v(x, GATE_ROW, LOCAL_N)
    lay.m1h(LOCAL_N, first_x, x)

    # second's node crossing to the other half on Metal2
    via(second_x, M2[crossing_n], pad2="h")

    # storage PMOS gates
    x = lay.contact_at(left_p, 0, LOCAL_P, pad="v")
    lay.m1h(LOCAL_P, x, second_x)
    x = right_p.gate_x(0)
    if crossing_p == "x1":
        lay.contact_at(right_p, 0, REMOTE_P, pad="v")
        via(x, REMOTE_P, pad2="h", alone=True)
    else:
        lay.contact_at(right_p, 0, HIGH_P, pad="v")
        lay.m1v(x, HIGH_P, M2[remote_p], width=rules.via1 + 2 * rules.via1_metal1_enclosure[0])
        via(x, M2[remote_p], pad2="h")
    via(first_x, M2[crossing_p], pad2="h")
