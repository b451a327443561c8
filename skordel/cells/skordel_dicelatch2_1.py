"""skordel_dicelatch2_1: two DICE latches sharing LOAD, each bit's rings apart with the other bit's between."""

import math
from types import SimpleNamespace as Parts

from .. import template as tpl
from ..template import rules
from .dice import (
    D_LANE, DRIVE_P, GAP, GATE_ROW, HALF_CONT, INPUT_P, JOIN, LANE, Layout, MERGE_P, M1_HALF, N_LOW, OUT_P,
    P_CONT, P_VIA, ROW, ROW_LANE, STORE_P, VIA_REACH, nearest_track, nstrip, pstrip, row_pstrip, storage_ring,
)
from .skordel_dicelatch_1 import node_riser

CELL = "skordel_dicelatch2_1"
STORE = ["c", "g", "c", "g", "c"]
BITS = [{node: f"xb{bit}_{node}" for node in ("x1", "x2", "x3", "x4")} for bit in (0, 1)]

# ring L's lanes: x1 with MP2's gate, MP1's gate with x4's riser, x2's landing
LATCH_LANES = {"x1": 4, "x4": 2, "x2": 3}
# ring L1 leaves 2.18 um to bit 0's x4
CROSSED_LANES = {"x1": 3, "x4": 4, "x2": 5}
X4_LANE, X2_LANE = 2, 3
PW4_OFFSET = 0.155       # PW4's gate from ring L's wall, as in the latch


def build():
    lay = Layout(CELL)
    cell = lay.cell
    lanes = ROW_LANE
    half_bar = tpl.pin_bar_height / 2

    # bit 0's first part, as in the latch
    input_a0 = input_a(lay, tpl.nmos_side_margin, row=False)
    lay.d_gate(input_a0.p, 0)
    ring_l0 = ring_l(lay, input_a0, BITS[0], LATCH_LANES, row=False)
    output0 = output_stage(lay, ring_l0.ring.right + 0.325, "Q0", ring_before=ring_l0)
    d0_tracks = [track for track in tracks_between(ring_l0.ring.drives[1] + tpl.pin_via_end,
                                                   output0.cn - 0.5 - tpl.pin_via_end)
                 if track not in (ring_l0.x4_riser, ring_l0.w4)]
    cell.pin("D0", ring_l0.ring.drives[1] - 0.13, lanes[0] - half_bar,
             max(output0.pw4 + 0.13, d0_tracks[1] + tpl.pin_via_end), lanes[0] + half_bar)

    # bit 1's A and ring L, on the tracks of the latch's
    input_a1 = input_a(lay, phase_after(output0.right + GAP, tpl.nmos_side_margin), row=True)
    ring_l1 = ring_l(lay, input_a1, BITS[1], CROSSED_LANES, row=True)

    # w4 PW4 VDD PW2 w2: PW4 of bit 1, PW2 of bit 0
    drivers = row_pstrip(cell, ring_l1.ring.right + PW4_OFFSET - rules.cont_activ_enclosure - rules.cont
                         - rules.contact_gate_space, (DRIVE_P, DRIVE_P), STORE)
    lay.m1v(drivers.region_x(1), ROW, tpl.height)
    pw4 = lay.gate_contact(drivers, 0, lanes[0])
    cell.via1(ring_l1.w4, ROW, pad1="h")
    lay.m1h(ROW, ring_l1.w4, drivers.region_x(0))
    lay.d_gate(drivers, 1)
    pw2 = lay.gate_contact(drivers, 1, lanes[0])
    d1_tracks = [track for track in tracks_between(ring_l1.ring.drives[1] + tpl.pin_via_end, pw4)
                 if track not in (ring_l1.x4_riser, ring_l1.w4)]
    cell.pin("D1", ring_l1.ring.drives[1] - 0.13, lanes[0] - half_bar,
             max(pw4 + 0.13, d1_tracks[1] + tpl.pin_via_end), lanes[0] + half_bar)

    ring_r0 = ring_r(lay, ring_r_left(pw2), BITS[0], pw2, drivers.region_x(2), row=True)
    input_b0 = input_b(lay, ring_r0, row=True)

    # bit 1's last part, as in the latch, after the GatPoly column that takes D1 up above the PMOS
    d1_column = input_b0.p.right + rules.poly_activ_space
    output1 = output_stage(lay, phase_after(max(input_b0.n.right + GAP, d1_column + rules.poly_width
                                                + rules.poly_activ_space), output0.left), "Q1")
    pw2_strip = pstrip(cell, output1.right + 0.615 - rules.gate_length / 2 - 0.34, (DRIVE_P,), ["c", "g", "c"])
    lay.m1v(pw2_strip.region_x(0), P_CONT + 0.2, tpl.height)
    lay.d_gate(pw2_strip, 0)
    pw2_bit1 = lay.gate_contact(pw2_strip, 0, lanes[0])
    ring_r1 = ring_r(lay, ring_r_left(pw2_bit1), BITS[1], pw2_bit1, pw2_strip.region_x(1), row=False)
    input_b1 = input_b(lay, ring_r1, row=False)

    # D1: DN1, ring L1's line on to PW4's gate, over PW2's gate, ring R0's line, over B0 to its column
    wall = ring_l1.ring.left + tpl.tap_width / 2
    dn1 = lay.gate_contact(input_a1.n, 0, lanes[4])
    lay.m1h(lanes[4], dn1, wall)
    lay.wall_contact(wall, lanes[4])
    lay.ring_line(wall - rules.poly_width / 2, drivers.gates[0][1])
    lay.gate_contact(drivers, 0, lanes[4])
    walls = (ring_r0.ring.left + tpl.tap_width / 2, ring_r0.ring.right - tpl.tap_width / 2)
    lay.m1h(lanes[4], pw4, walls[0])
    for x in walls:
        lay.wall_contact(x, lanes[4])
    lay.ring_line(walls[0] - rules.poly_width / 2, walls[1] + rules.poly_width / 2)
    d1_contact = d1_column + rules.poly_width / 2
    lay.m1h(lanes[4], walls[1], d1_contact)
    cell.poly_contact(d1_contact, lanes[4])
    lay.poly(d1_column, lanes[4], d1_column + rules.poly_width, D_LANE[1])

    # D0 and D1 on GatPoly above the PMOS
    lay.poly(input_a0.p.gates[0][0], D_LANE[0], input_b0.p.gates[1][1], D_LANE[1])
    lay.poly(d1_column, D_LANE[0], input_b1.p.gates[1][1], D_LANE[1])

    # bit 0's x4 and x2 to ring R0; x2 passes over MP1 and MP2 of bit 1 on the top lane
    lay.m1h(lanes[2], ring_l0.mp1, ring_r0.x4_track)
    bit0_x2_up = input_a1.dn_track + tpl.metal2_pitch
    bit0_x2_down = ring_l1.x4_riser + tpl.metal2_pitch
    lay.m1h(lanes[3], ring_l0.x2_track, bit0_x2_up)
    lay.jog(bit0_x2_up, lanes[3], lanes[6])
    lay.m1h(lanes[6], bit0_x2_up, bit0_x2_down)
    lay.jog(bit0_x2_down, lanes[6], lanes[3])
    lay.m1h(lanes[3], bit0_x2_down, ring_r0.mp3)

    # bit 1's x4 and x2 over ring R0 on the lanes under the PMOS, back to the latch's lanes in B0;
    # x4 leaves 2.91 um to D1 from PW4 on
    bit1_x4_up = ring_l1.w4 + tpl.metal2_pitch
    bit1_x2_down, bit1_x4_down = input_b0.free[:2]
    lay.m1h(lanes[4], ring_l1.mp1, bit1_x4_up)
    lay.jog(bit1_x4_up, lanes[4], lanes[6])
    lay.m1h(lanes[6], bit1_x4_up, bit1_x4_down)
    lay.jog(bit1_x4_down, lanes[6], lanes[2])
    lay.m1h(lanes[2], bit1_x4_down, ring_r1.x4_track)
    lay.m1h(lanes[5], ring_l1.x2_track, bit1_x2_down)
    lay.jog(bit1_x2_down, lanes[5], lanes[3])
    lay.m1h(lanes[3], bit1_x2_down, ring_r1.mp3)

    # LOAD across the cell, its pin at ring L0 as in the latch
    lay.m1h(lanes[1], ring_l0.ring.loads[0], ring_r1.ring.loads[1])
    tap = nearest_track(ring_l0.ring.loads[0])
    load_tracks = (tap - tpl.metal2_pitch, tap)
    lay.m1h(lanes[1], load_tracks[0], ring_l0.ring.loads[0])
    for track in load_tracks:
        cell.pin("LOAD", track - tpl.pin_via_end, lanes[1] - half_bar, track + tpl.pin_via_end, lanes[1] + half_bar)
    cell.rect("Metal1.pin", load_tracks[0] - tpl.pin_via_end, lanes[1] - M1_HALF,
              load_tracks[1] + tpl.pin_via_end, lanes[1] + M1_HALF)

    # width and frame
    right_edge = input_b1.n.right + tpl.nmos_side_margin
    sites = int(-(-round(right_edge / tpl.site_width, 6) // 1))
    cell.resize(sites)
    cell.frame()
    return cell


def tracks_between(x1, x2):
    first = math.ceil(round((x1 - tpl.metal2_track(0)) / tpl.metal2_pitch, 6))
    last = math.floor(round((x2 - tpl.metal2_track(0)) / tpl.metal2_pitch, 6))
    return [tpl.metal2_track(index) for index in range(first, last + 1)]


def phase_after(x, like):
    """Least position from x on that stands a whole number of sites from like."""
    steps = math.ceil(round((x - like) / tpl.site_width, 6))
    return round(like + steps * tpl.site_width, 3)


def ring_r_left(pw2):
    """Left edge of a ring R after PW2's gate contact, where MN2 sits 0.365 to 0.46 um past a track: MN2 and MN3
    then reach their tracks without their GatPoly pads crowding each other, and w2's riser reaches its track."""
    end_region = rules.cont_activ_enclosure + rules.cont + rules.contact_gate_space
    mn2_offset = tpl.tap_width + GAP + 3 * end_region + rules.cont + 2 * rules.contact_gate_space \
        + 2 * rules.gate_length + GAP + rules.gate_length / 2
    left = pw2 + 0.22
    phase = (left + mn2_offset - tpl.metal2_track(0)) % tpl.metal2_pitch
    if phase < 0.365:
        left += 0.365 - phase
    elif phase > 0.46:
        left += tpl.metal2_pitch - phase + 0.365
    return round(left, 3)


def pmos_via(lay, column, track, row):
    if row:
        lay.row_via(column, track)
    else:
        lay.cell.via1(track, P_VIA, pad1="v")


def input_a(lay, left, row):
    """A: dn DN VSS NW1 w1. In the row style dn and w1 rise on Metal2, so that the lanes pass."""
    cell = lay.cell
    n = nstrip(cell, left, STORE, contacts={1: N_LOW})
    if not row:
        p = pstrip(cell, n.left, (INPUT_P, DRIVE_P), STORE)
        lay.rails(n, p, [1], [1])
        dn = lay.column(n, 0, p, 0)
        w1 = lay.column(n, 2, p, 2)
        lay.join_gates(n, p, 0)
        lay.join_gates(n, p, 1)
        nw1 = lay.gate_contact(n, 1, GATE_ROW, x=w1 - 0.34, pad="v")
        lay.m1h(GATE_ROW, dn, nw1)
        return Parts(n=n, p=p, w1=w1)
    p = row_pstrip(cell, n.left, (INPUT_P, DRIVE_P), STORE)
    lay.rails(n, p, [1], [])
    lay.m1v(p.region_x(1), ROW, tpl.height)
    dn, w1 = n.region_x(0), n.region_x(2)
    lay.join_gates(n, p, 0)
    lay.join_gates(n, p, 1)
    nw1 = lay.gate_contact(n, 1, GATE_ROW, x=w1 - 0.34)
    lay.m1v(dn, n.bottom + 0.2, GATE_ROW)
    lay.m1h(GATE_ROW, dn, nw1)
    dn_track = nearest_track(dn)
    cell.via1(dn_track, JOIN, pad1="h")
    cell.vline("Metal2", dn_track, JOIN, ROW)
    lay.row_via(dn, dn_track)
    # w1 on the track past its column, clear of the VDD column
    w1_track = tracks_between(w1 + HALF_CONT, w1 + tpl.metal2_pitch)[0]
    cell.via1(w1_track, JOIN, pad1="h")
    cell.vline("Metal2", w1_track, JOIN, ROW)
    lay.row_via(w1, w1_track)
    return Parts(n=n, p=p, w1=w1, dn_track=dn_track)


def ring_l(lay, input_stage, names, lanes, row):
    """Ring L: w1 T1 x1 | x1 MN1(x2) VSS MN4(x1) x4 | x4 T4 w4 NW4 VSS, with MP1 and MP2 over it."""
    cell = lay.cell
    top = ROW if row else P_VIA
    ring = storage_ring(lay, input_stage.n.right + GAP, drivers=(False, True))
    lay.join(input_stage.w1, ring.first.region_x(0))
    x1_riser = node_riser(lay, names["x1"], ring.first.region_x(1), ring.store.region_x(0))
    x2_track = lay.ring_gate(ring.store, 0)
    x1_stub = lay.ring_gate(ring.store, 1)

    # storage PMOS: x1 MP1(x4) VDD MP2(x1) x2, x2 over MN1's stub
    strip = (row_pstrip if row else pstrip)(
        cell, x2_track - 1.02 - rules.cont_activ_enclosure - HALF_CONT + 0.06, (STORE_P, STORE_P), STORE)
    if abs(strip.region_x(2) - x2_track) > VIA_REACH:
        raise ValueError("the x2 drain over ring L is off its track")
    lay.m1v(strip.region_x(1), top if row else P_CONT + 0.2, tpl.height)

    # x1 riser, stub and PMOS drain
    x1_lane = ROW_LANE[lanes["x1"]]
    x1_top = nearest_track(strip.region_x(0))
    cell.vline("Metal2", x1_riser, JOIN, x1_lane)
    cell.vline("Metal2", x1_top, x1_lane, top)
    pmos_via(lay, strip.region_x(0), x1_top, row)
    cell.vline("Metal2", x1_stub, GATE_ROW, x1_lane)
    for track in (x1_top, x1_riser, x1_stub):
        lay.stub_via(track, x1_lane)
    lay.m1h(x1_lane, min(x1_riser, x1_top), x1_stub)

    # MN1's stub up to x2's PMOS drain
    pmos_via(lay, strip.region_x(2), x2_track, row)
    cell.vline("Metal2", x2_track, GATE_ROW, top)
    lay.stub_via(x2_track, ROW_LANE[lanes["x2"]])

    mp1 = lay.gate_contact(strip, 0, ROW_LANE[lanes["x4"]])
    lay.gate_contact(strip, 1, x1_lane)

    # x4 up to MP1's lane
    x4_riser = node_riser(lay, names["x4"], ring.store.region_x(2), ring.second.region_x(0))
    cell.vline("Metal2", x4_riser, JOIN, ROW_LANE[lanes["x4"]])
    lay.stub_via(x4_riser, ROW_LANE[lanes["x4"]])

    # w4 up to the PMOS contacts
    w4 = nearest_track(ring.second.region_x(1))
    cell.via1(w4, JOIN, pad1="v", alone=True)
    cell.vline("Metal2", w4, JOIN, top)
    if not row:
        cell.via1(w4, P_VIA, pad1="v")
    return Parts(ring=ring, strip=strip, x2_track=x2_track, x4_riser=x4_riser, mp1=mp1, w4=w4)


def output_stage(lay, left, q_name, ring_before=None, pin=True):
    """C-element, K and Q as in the latch: VSS C1(x4) n C2(x2) cn | ck K(cn) VSS MNQ(ck) Q. After ring L, given as
    ring_before, PW4 stands at the start of the C-element's PMOS strip and takes w4 from that ring. Without pin,
    Q is an inner net and gets no bar."""
    cell = lay.cell
    lanes = LANE
    half_bar = tpl.pin_bar_height / 2
    m_n = nstrip(cell, left, ["c", "g", "n", "g", "c"], contacts={0: N_LOW})
    parts = Parts(left=m_n.left, pw4=None)
    if ring_before:
        m_p = pstrip(cell, m_n.left - 0.51, (DRIVE_P, MERGE_P, MERGE_P), ["c", "g", "c", "g", "n", "g", "c"])
        lay.rails(m_n, m_p, [0], [1])
        lay.join_gates(m_n, m_p, 0, 1)
        lay.join_gates(m_n, m_p, 1, 2)
        lay.d_gate(m_p, 0)
        parts.pw4 = lay.gate_contact(m_p, 0, lanes[0])
        lay.m1h(P_VIA, ring_before.w4, m_p.region_x(0))
    else:
        m_p = pstrip(cell, m_n.left, (MERGE_P, MERGE_P), ["c", "g", "n", "g", "c"])
        lay.rails(m_n, m_p, [0], [0])
        lay.join_gates(m_n, m_p, 0, 0)
        lay.join_gates(m_n, m_p, 1, 1)
    lay.gate_contact(m_n, 0, lanes[X4_LANE], x=m_n.gate_x(0) - 0.1)
    lay.gate_contact(m_n, 1, lanes[X2_LANE], x=m_n.gate_x(1) + 0.1)

    # cn up to the top lane and on to K
    cn_x = m_n.region_x(2)
    lay.riser(cn_x, JOIN, lanes[4])
    lay.m1v(cn_x, lanes[4], P_CONT + 0.1)

    k_n = nstrip(cell, m_n.right + GAP, STORE, contacts={1: N_LOW})
    k_p = pstrip(cell, k_n.left, (OUT_P, OUT_P), STORE)
    lay.rails(k_n, k_p, [1], [1])
    for gate in range(2):
        lay.join_gates(k_n, k_p, gate)
    k_contact = lay.gate_contact(k_n, 0, lanes[4])
    lay.m1h(lanes[4], cn_x, k_contact)
    ck_x = k_n.region_x(0)
    lay.riser(ck_x, JOIN, P_VIA)
    q_gate = lay.gate_contact(k_n, 1, lanes[0], x=k_n.gate_x(1) - 0.07)
    lay.m1v(ck_x, k_n.bottom + 0.2, lanes[0])
    lay.m1h(lanes[0], ck_x, q_gate)
    q_track = lay.riser(k_n.region_x(2), JOIN, P_VIA, pin=q_name if pin else None)
    if pin:
        lay.stub_via(q_track, lanes[4])
        cell.label(q_name, q_track, (lanes[4] + P_VIA) / 2, "Metal2")
        cell.pin(q_name, q_track - tpl.pin_via_end, lanes[4] - half_bar,
                 q_track + tpl.metal2_pitch + tpl.pin_via_end, lanes[4] + half_bar)
    parts.cn = cn_x
    parts.q = k_n.region_x(2)
    parts.q_track = q_track
    parts.right = k_n.right
    return parts


def ring_r(lay, left, names, pw2, w2_drain, row):
    """Ring R: VSS NW2 w2 T2 x2 | x2 MN2(x3) VSS MN3(x4) x3 | x3 T3 w3, with MP4 and MP3 over it; PW2's gate
    contact at pw2 gives D to NW2, and w2 rises to PW2's drain at w2_drain."""
    cell = lay.cell
    lanes = LANE
    top = ROW if row else P_VIA
    ring = storage_ring(lay, left, drivers=(True, False))
    lay.m1h(lanes[0], pw2, ring.drives[0])
    w2 = nearest_track(ring.first.region_x(1))
    cell.via1(w2, JOIN, pad1="v", alone=True)
    cell.vline("Metal2", w2, JOIN, top)
    if row:
        cell.via1(w2, ROW, pad1="h")
        lay.m1h(ROW, w2_drain, w2)
    else:
        cell.via1(w2, P_VIA, pad1="v")
        lay.m1h(P_VIA, w2_drain, w2)

    x2_riser = node_riser(lay, names["x2"], ring.first.region_x(2), ring.store.region_x(0))
    cell.vline("Metal2", x2_riser, JOIN, lanes[X2_LANE])
    lay.stub_via(x2_riser, lanes[X2_LANE])
    x3_stub = lay.ring_gate(ring.store, 0)
    x4_track = lay.ring_gate(ring.store, 1)
    cell.vline("Metal2", x3_stub, GATE_ROW, lanes[4])
    lay.stub_via(x3_stub, lanes[4])
    x3_riser = node_riser(lay, names["x3"], ring.store.region_x(2), ring.second.region_x(0))

    # storage PMOS: x4 MP4(x3) VDD MP3(x2) x3, x4 over MN3's stub
    strip = (row_pstrip if row else pstrip)(cell, x4_track - rules.cont_activ_enclosure - HALF_CONT,
                                            (STORE_P, STORE_P), STORE)
    lay.m1v(strip.region_x(1), top if row else P_CONT + 0.2, tpl.height)
    pmos_via(lay, strip.region_x(0), x4_track, row)
    cell.vline("Metal2", x4_track, GATE_ROW, top)
    lay.stub_via(x4_track, lanes[X4_LANE])
    x3_top = nearest_track(strip.region_x(2))
    cell.vline("Metal2", x3_riser, JOIN, lanes[4])
    cell.vline("Metal2", x3_top, lanes[4], top)
    pmos_via(lay, strip.region_x(2), x3_top, row)
    for track in (x3_top, x3_riser):
        lay.stub_via(track, lanes[4])
    lay.gate_contact(strip, 0, lanes[4])
    mp3 = lay.gate_contact(strip, 1, lanes[X2_LANE])
    lay.m1h(lanes[4], x3_stub, max(x3_riser, x3_top))
    return Parts(ring=ring, strip=strip, x4_track=x4_track, mp3=mp3)


def input_b(lay, ring, row):
    """B: w3 NW3 VSS DM dm after ring R; DM's gate runs up to D on GatPoly. In the row style w3 and dm rise on
    Metal2, and free lists the tracks over B left for lane changes."""
    cell = lay.cell
    n = nstrip(cell, ring.ring.right + GAP, STORE, contacts={1: N_LOW})
    lay.join(ring.ring.second.region_x(1), n.region_x(0))
    if not row:
        p = pstrip(cell, n.left, (DRIVE_P, INPUT_P), STORE)
        lay.rails(n, p, [1], [1])
        w3 = lay.column(n, 0, p, 0)
        dm = lay.column(n, 2, p, 2)
        lay.join_gates(n, p, 0)
        lay.join_gates(n, p, 1)
        lay.d_gate(p, 1)
        nw3 = lay.gate_contact(n, 0, GATE_ROW, x=w3 + 0.34, pad="v")
        lay.m1h(GATE_ROW, nw3, dm)
        return Parts(n=n, p=p)
    p = row_pstrip(cell, n.left, (DRIVE_P, INPUT_P), STORE)
    lay.rails(n, p, [1], [])
    lay.m1v(p.region_x(1), ROW, tpl.height)
    w3, dm = n.region_x(0), n.region_x(2)
    lay.join_gates(n, p, 0)
    lay.join_gates(n, p, 1)
    lay.d_gate(p, 1)
    nw3 = lay.gate_contact(n, 0, GATE_ROW, x=w3 + 0.34)
    lay.m1v(dm, n.bottom + 0.2, GATE_ROW)
    lay.m1h(GATE_ROW, nw3, dm)
    # w3 on the track before its column, clear of the VDD column
    w3_track = tracks_between(w3 - tpl.metal2_pitch, w3 - HALF_CONT)[-1]
    cell.via1(w3_track, JOIN, pad1="h")
    cell.vline("Metal2", w3_track, JOIN, ROW)
    lay.row_via(w3, w3_track)
    dm_track = nearest_track(dm)
    cell.via1(dm_track, JOIN, pad1="h")
    cell.vline("Metal2", dm_track, JOIN, ROW)
    lay.row_via(dm, dm_track)
    free = [track for track in tracks_between(w3_track, dm_track) if track not in (w3_track, dm_track)]
    return Parts(n=n, p=p, free=free, tracks=(w3_track, dm_track))
