"""skordel_dicelatchiso_1: DICE latch with MP1 and MP2 in one NWell and MP3 and MP4 in another."""

from .. import template as tpl
from ..layout import snap_up
from ..template import rules
from .dice import (
    D_LANE, GAP, GATE_ROW, JOIN, LANE, Layout, M1_HALF, N_LOW, P_CONT, VIA_REACH, nearest_track, nstrip,
    storage_ring,
)

CELL = "skordel_dicelatchiso_1"
STORE = ["c", "g", "c", "g", "c"]

# Each well keeps NW.b from the wells that neighbours bring 0.24 um into the cell, and ends below the
# well of the flipped row above, so every PMOS lies between 2.83 and 3.72 um and the wider ones fold.
WELL_SIDE = round(tpl.well_overhang_side + rules.well_space, 3)
WELL_TOP = round(tpl.height - tpl.well_overhang_top - rules.well_space, 3)
P_TOP = round(WELL_TOP - tpl.pmos_well_enclosure, 3)
PSD_TOP = round(P_TOP + rules.psd_pgate_enclosure, 3)
P_BAR = round(P_TOP + rules.poly_activ_space, 3)       # GatPoly joining two fingers above the diffusion
CK_ROW = 4.25                                           # contact on the Q inverter's gates above its fingers
NTAP = (round(P_TOP - 2 * rules.cont - rules.cont_space - 2 * rules.cont_activ_enclosure, 3), P_TOP)
NTAP_GAP = round(rules.psd_ntap_space + tpl.psd_pmos_enclosure[0], 3)   # ntap Activ to PMOS Activ
PITCH = tpl.metal2_pitch

# contact of a strip's region k from the strip's left end, every region contacted
END_CONTACT = round(rules.cont_activ_enclosure + rules.cont / 2, 3)
REGION_PITCH = round(rules.gate_length + rules.cont + 2 * rules.contact_gate_space, 3)

# finger widths, top-aligned; a finger over a gate contact on the top lane ends 0.14 um above it
DRIVE = 0.84
INPUT = (0.56, 0.56)
STORE_LANE = (0.59, 0.61)      # the first finger takes the contact on the top lane
STORE_PAIR = (0.6, 0.6)
MERGE = (0.75, 0.75)
OUT = (0.56, 0.56)


def items(gates):
    return ["c"] + ["g", "c"] * gates


def region(index):
    return round(END_CONTACT + index * REGION_PITCH, 3)


def pstrip(cell, left, widths):
    """PMOS fingers sharing one diffusion, every region contacted, aligned at the top of the well."""
    return cell.strip("p", left, None, list(widths), items(len(widths)), contacts=(P_CONT, P_TOP), top=P_TOP)


def build():
    lay = Layout(CELL)
    cell = lay.cell
    lanes = LANE
    half_bar = tpl.pin_bar_height / 2

    # A: dn DN VSS NW1 w1
    a_n = nstrip(cell, tpl.nmos_side_margin, STORE, contacts={1: N_LOW})
    lay.rails(a_n, a_n, [1], [])
    dn_x = a_n.region_x(0)
    lay.m1v(dn_x, a_n.bottom + 0.2, lanes[0])
    nw1 = lay.gate_contact(a_n, 1, lanes[0], x=a_n.region_x(2) - 0.34, pad="v")
    lay.m1h(lanes[0], dn_x, nw1)
    lay.d_gate(a_n, 0)

    # ring L, one track further right than in the shared-well latch, so that its w4 drain lies under PW4's
    left = storage_ring(lay, a_n.right + GAP + PITCH, drivers=(False, True))
    lay.join(a_n.region_x(2), left.first.region_x(0))
    x1_riser = node_label(lay, "x1", left.first.region_x(1), left.store.region_x(0))
    x2_stub = lay.ring_gate(left.store, 0)
    x1_stub = lay.ring_gate(left.store, 1)
    x4_riser = node_label(lay, "x4", left.store.region_x(2), left.second.region_x(0),
                          track=nearest_track(left.second.region_x(0)))
    w4_track = nearest_track(left.second.region_x(1))

    # left well, first strip: w1 PW1(dn) VDD PDN(D) dn PDN(D) VDD MP1(x4) x1 MP1(x4) VDD MP2(x1) x2 MP2(x1)
    # VDD PW4(D) w4, w4 over ring L's w4 and x2 on a track of its own
    pa = pstrip(cell, w4_track - region(8), (DRIVE, *INPUT, *STORE_PAIR, *STORE_LANE, DRIVE))
    if pa.left - NTAP_GAP - tpl.tap_width - rules.well_ntap_enclosure < WELL_SIDE - 1e-9:
        raise ValueError("no room for the left well's ntap")
    lay.rails(pa, pa, [], [1, 3, 5, 7])
    for gate in (1, 2, 7):
        lay.d_gate(pa, gate)

    # w1: one column from the join to PW1's drain
    w1_x = pa.region_x(0)
    lay.m1v(w1_x, JOIN, P_CONT + 0.2)

    # dn: NW1's gate runs up and over on GatPoly under PDN to PW1's gate and a contact below PDN's drain
    dn_top = pa.region_x(2)
    jog = (lanes[3] - rules.poly_width / 2, lanes[3] + rules.poly_width / 2)
    x1, x2 = a_n.gates[1]
    lay.poly(x1, lanes[0], x2, jog[1])
    lay.poly(x1, jog[0], dn_top, jog[1])
    x1, x2 = pa.gates[0]
    lay.poly(x1, jog[0], x2, pa.bottoms[0])
    cell.poly_contact(dn_top, lanes[3])
    lay.m1v(dn_top, lanes[3], P_CONT + 0.2)

    # x1: PMOS drain down to the top lane, where the node's riser, MN4's stub and MP2's gate contact meet
    lay.m1v(pa.region_x(4), lanes[4], P_CONT + 0.2)
    lane_fill(lay, x1_riser, pa.region_x(4))
    cell.vline("Metal2", x1_riser, JOIN, lanes[4])
    lay.stub_via(x1_riser, lanes[4])
    cell.vline("Metal2", x1_stub, GATE_ROW, lanes[4])
    lay.stub_via(x1_stub, lanes[4])
    mp2 = lay.gate_contact(pa, 5, lanes[4])
    finger_bar(lay, pa, 5, 6)
    lay.m1h(lanes[4], x1_riser, mp2)

    # MP1's fingers on the x4 lane
    mp1 = [lay.gate_contact(pa, gate, lanes[2]) for gate in (3, 4)]

    # x2: MN1's stub up to the x2 lane, the PMOS drain down to it on a track of its own
    cell.vline("Metal2", x2_stub, GATE_ROW, lanes[3])
    lay.stub_via(x2_stub, lanes[3])
    x2_track = nearest_track(pa.region_x(6))
    if x2_track in (x2_stub, x1_stub, x4_riser):
        raise ValueError("the x2 drain of the left well has no free track")
    drain_via(lay, x2_track, pa.region_x(6))
    cell.vline("Metal2", x2_track, lanes[3], drain_y())
    lay.stub_via(x2_track, lanes[3])

    # x4 from its join up to the x4 lane
    cell.vline("Metal2", x4_riser, JOIN, lanes[2])
    lay.stub_via(x4_riser, lanes[2])

    # w4: straight up from the drain in ring L to PW4's drain
    if abs(pa.region_x(8) - w4_track) > VIA_REACH:
        raise ValueError("PW4's drain is off w4's track")
    cell.via1(w4_track, JOIN, pad1="v", alone=True)
    drain_via(lay, w4_track, pa.region_x(8))
    cell.vline("Metal2", w4_track, JOIN, drain_y())

    # left well, second strip: VDD C1(x4) c1 C2(x2) cn C2(x2) c1 C1(x4) VDD K(cn) ck K(cn) VDD Q(ck) Q Q(ck) VDD,
    # with ck and Q on tracks
    pb_left = pa.right + GAP
    while not (fits(pb_left + region(5)) and fits(pb_left + region(7))):
        pb_left = round(pb_left + rules.grid, 3)
        if pb_left > pa.right + GAP + PITCH:
            raise ValueError("no place for the C-element and output strip with ck and Q on tracks")
    pb = pstrip(cell, pb_left, (*MERGE, *MERGE, *OUT, *OUT))
    lay.rails(pb, pb, [], [0, 4, 6, 8])

    # M: cn C2(x2) c2 C1(x4) VSS, C2 under its PMOS twin
    end_region = rules.cont_activ_enclosure + rules.cont + rules.contact_gate_space
    m_n = nstrip(cell, round(pb.gates[2][0] - end_region, 3), ["c", "g", "n", "g", "c"], contacts=N_LOW)
    if m_n.left < left.right + GAP - 1e-9:
        raise ValueError("the C-element's NMOS runs into ring L")
    lay.rails(m_n, m_n, [2], [])
    lay.join_gates(m_n, pb, 0, 2)
    lay.gate_contact(pb, 2, lanes[3])
    lay.gate_contact(pb, 1, lanes[3])
    lay.gate_contact(pb, 0, lanes[2])
    # x4 contact shared by C1's two devices, clear of C2's contact on the x2 lane
    x4_c = round(pb.gate_x(3) - 0.04, 3)
    lay.gate_contact(m_n, 1, lanes[2], x=x4_c)
    lay.gate_contact(pb, 3, lanes[2], x=x4_c)

    # c1: the two inner regions meet over the cn drain
    c1_y = snap_up(drain_y() + rules.cont / 2 + rules.cont_metal_enclosure[1] + rules.metal1_space + M1_HALF)
    lay.m1v(pb.region_x(1), P_CONT + 0.2, c1_y)
    lay.m1v(pb.region_x(3), P_CONT + 0.2, c1_y)
    lay.m1h(c1_y, pb.region_x(1), pb.region_x(3))

    # cn: NMOS drain up on a track, PMOS drain down, both to the top lane and on to K's gates; the track lies
    # beyond a Via1 pad's reach of the NMOS drain, so Metal1 at the join height brings the drain to it
    cn_x = m_n.region_x(0)
    cn_track = nearest_track(cn_x, reach=0.24)
    cell.rect("Metal1", cn_x - M1_HALF, JOIN - 0.105, cn_track, JOIN + 0.105)
    cell.via1(cn_track, JOIN, pad1="h")
    cell.vline("Metal2", cn_track, JOIN, lanes[4])
    lay.stub_via(cn_track, lanes[4])
    lay.m1v(pb.region_x(2), lanes[4], P_CONT + 0.2)
    lane_fill(lay, cn_track, pb.region_x(2))

    # K and Q: ck K(cn) VSS Q(ck) Q, each gate under its PMOS twin
    k_n = nstrip(cell, pb.region_x(5) - rules.cont_activ_enclosure - rules.cont / 2, STORE, contacts=N_LOW)
    if k_n.left < m_n.right + GAP - 1e-9:
        raise ValueError("K runs into the C-element's NMOS")
    lay.rails(k_n, k_n, [1], [])
    lay.join_gates(k_n, pb, 0, 5)
    lay.join_gates(k_n, pb, 1, 6)
    k_contact = lay.gate_contact(pb, 5, lanes[4])
    lay.gate_contact(pb, 4, lanes[4], x=pb.gate_x(4) + 0.01)      # Cnt.e from the step before it
    lay.m1h(lanes[4], pb.region_x(2), k_contact)

    # ck: drain to drain on a track, and up to a contact on the GatPoly that joins the Q inverter's fingers
    ck_track = nearest_track(pb.region_x(5))
    cell.via1(ck_track, JOIN, pad1="v", alone=True)
    drain_via(lay, ck_track, pb.region_x(5), extend=False)
    cell.vline("Metal2", ck_track, JOIN, drain_y())
    ck_x = pb.region_x(5)
    lay.m1v(ck_x, P_CONT + 0.2, CK_ROW)
    bar = round(CK_ROW - rules.cont / 2 - rules.cont_poly_enclosure, 3)
    lay.poly(ck_x, bar, pb.gates[7][1], bar + rules.poly_width)
    for gate in (6, 7):
        x1, x2 = pb.gates[gate]
        lay.poly(x1, P_TOP, x2, bar + rules.poly_width)
    cell.poly_contact(ck_x, CK_ROW, pad="v")

    # Q: drain to drain on a track, which is part of the pin, and a bar on the top lane over two tracks
    q_track = nearest_track(pb.region_x(7))
    if abs(k_n.region_x(2) - q_track) > VIA_REACH:
        raise ValueError("Q's NMOS drain is off its track")
    cell.via1(q_track, JOIN, pad1="v", alone=True)
    drain_via(lay, q_track, pb.region_x(7))
    cell.vline("Metal2", q_track, JOIN, drain_y())
    cell.vline("Metal2.pin", q_track, JOIN, drain_y(), rules.metal2_width)
    lay.stub_via(q_track, lanes[4])
    cell.label("Q", q_track, (lanes[4] + drain_y()) / 2, "Metal2")
    cell.pin("Q", q_track - tpl.pin_via_end, lanes[4] - half_bar, q_track + PITCH + tpl.pin_via_end,
             lanes[4] + half_bar)

    # ntaps and wells: the left well ends past the output strip, the right one starts with its own ntap
    left_tap = round(pa.left - NTAP_GAP - tpl.tap_width, 3)
    left_well = (round(left_tap - rules.well_ntap_enclosure, 3), round(pb.right + tpl.pmos_well_enclosure, 3))
    right_tap = round(left_well[1] + rules.well_space + rules.well_ntap_enclosure, 3)

    # D comes down beside the output strip to the gate row, which carries it into both rings
    d_x = round(pb.right + rules.poly_activ_space + rules.poly_width / 2, 3)

    # ring R: VSS NW2 w2 MT2 x2 | x2 MN2(x3) VSS MN3(x4) x3 | x3 MT3 w3, where MN2 sits 0.365 to 0.46 um
    # past a track as in the shared-well latch, and its w2 drain under PW2's
    mn2_offset = tpl.tap_width + GAP + 3 * end_region + rules.cont + 2 * rules.contact_gate_space \
        + 2 * rules.gate_length + GAP + rules.gate_length / 2
    ring_left = round(max(d_x + rules.cont / 2 + rules.cont_poly_enclosure + GAP,
                          k_n.right + GAP), 3)
    phase = (ring_left + mn2_offset - tpl.metal2_track(0)) % PITCH
    if phase < 0.365:
        ring_left += 0.365 - phase
    elif phase > 0.46:
        ring_left += PITCH - phase + 0.365
    ring_left = round(ring_left, 3)
    pc_left = round(right_tap + tpl.tap_width + NTAP_GAP, 3)
    w2_offset = tpl.tap_width + GAP + region(1)
    while pc_left + region(0) > nearest_track(ring_left + w2_offset, reach=0.24) + VIA_REACH + 1e-9:
        ring_left = round(ring_left + PITCH, 3)
    right = storage_ring(lay, ring_left, drivers=(True, False))
    w2_track = nearest_track(right.first.region_x(1))
    pc_left = max(pc_left, round(w2_track - VIA_REACH - region(0), 3))

    # right well: w2 PW2(D) VDD MP4(x3) x4 MP4(x3) VDD MP3(x2) x3 MP3(x2) VDD PDM(D) dm PDM(D) VDD PW3(dm) w3
    pc = pstrip(cell, pc_left, (DRIVE, *reversed(STORE_LANE), *STORE_PAIR, *INPUT, DRIVE))
    lay.rails(pc, pc, [], [1, 3, 5, 7])
    for gate in (0, 5, 6):
        lay.d_gate(pc, gate)

    # D on the gate row from NW4 to NW2, and its drop from the D lane
    lay.poly(d_x - rules.poly_width / 2, lanes[0], d_x + rules.poly_width / 2, D_LANE[1])
    cell.poly_contact(d_x, lanes[0])
    lay.m1h(lanes[0], left.right + GAP, right.left - GAP)

    # w2 straight up from ring R
    if abs(pc.region_x(0) - w2_track) > VIA_REACH:
        raise ValueError("PW2's drain is off w2's track")
    cell.via1(w2_track, JOIN, pad1="v", alone=True)
    drain_via(lay, w2_track, pc.region_x(0))
    cell.vline("Metal2", w2_track, JOIN, drain_y())

    # x2 from its join to the x2 lane, on the track on its outer drain so that x4's PMOS drain keeps its own
    x2_riser = node_label(lay, "x2", right.first.region_x(2), right.store.region_x(0),
                          track=nearest_track(right.first.region_x(2)))
    cell.vline("Metal2", x2_riser, JOIN, lanes[3])
    lay.stub_via(x2_riser, lanes[3])
    x3_stub = lay.ring_gate(right.store, 0)
    x4_stub = lay.ring_gate(right.store, 1)
    x3_riser = node_label(lay, "x3", right.store.region_x(2), right.second.region_x(0))
    cell.vline("Metal2", x4_stub, GATE_ROW, lanes[2])
    lay.stub_via(x4_stub, lanes[2])

    # x4: PMOS drain down to the x4 lane on its own track
    x4_track = nearest_track(pc.region_x(2))
    if x4_track in (x2_riser, x3_stub, x4_stub, x3_riser):
        raise ValueError("the x4 drain of the right well has no free track")
    drain_via(lay, x4_track, pc.region_x(2))
    cell.vline("Metal2", x4_track, lanes[2], drain_y())
    lay.stub_via(x4_track, lanes[2])

    # x3: stub, riser, MP4's gate contact and the PMOS drain on the top lane
    cell.vline("Metal2", x3_stub, GATE_ROW, lanes[4])
    lay.stub_via(x3_stub, lanes[4])
    cell.vline("Metal2", x3_riser, JOIN, lanes[4])
    lay.stub_via(x3_riser, lanes[4])
    mp4 = lay.gate_contact(pc, 2, lanes[4])
    finger_bar(lay, pc, 1, 2)
    lay.m1v(pc.region_x(4), lanes[4], P_CONT + 0.2)
    lane_fill(lay, x3_riser, pc.region_x(4))
    lay.m1h(lanes[4], mp4, x3_riser)

    # MP3's fingers on the x2 lane
    mp3 = [lay.gate_contact(pc, gate, lanes[3]) for gate in (3, 4)]

    # B: w3 NW3 VSS DM dm
    b_n = nstrip(cell, right.right + GAP, STORE, contacts={1: N_LOW})
    lay.rails(b_n, b_n, [1], [])
    lay.join(right.second.region_x(1), b_n.region_x(0))
    w3_x = pc.region_x(8)
    lay.m1v(w3_x, JOIN, P_CONT + 0.2)
    dm_x = b_n.region_x(2)
    lay.m1v(dm_x, b_n.bottom + 0.2, lanes[0])
    nw3 = lay.gate_contact(b_n, 0, lanes[0], x=b_n.gate_x(0) + 0.1, pad="v")   # clear of w3 and of DM's gate
    lay.m1h(lanes[0], nw3, dm_x)
    lay.d_gate(b_n, 1)

    # dm: NW3's gate runs up and over on GatPoly to PW3's gate and a contact below PDM's drain
    dm_top = pc.region_x(6)
    x1, x2 = b_n.gates[0]
    lay.poly(x1, lanes[0], x2, jog[1])
    lay.poly(dm_top, jog[0], x2, jog[1])
    x1, x2 = pc.gates[7]
    lay.poly(x1, jog[0], x2, pc.bottoms[7])
    cell.poly_contact(dm_top, lanes[3])
    lay.m1v(dm_top, lanes[3], P_CONT + 0.2)

    # lanes across the cell
    lay.lane("LOAD", left.loads[0], right.loads[1])
    lay.m1h(lanes[2], mp1[0], max(x4_stub, x4_track))
    lay.m1h(lanes[3], x2_stub, mp3[1])

    # LOAD pin: the lane, with Via1 landings on the track over MT1's tap and the one before it
    tap = nearest_track(left.loads[0])
    load_tracks = (tap - PITCH, tap)
    lay.lane("LOAD", load_tracks[0], left.loads[0])
    for track in load_tracks:
        cell.pin("LOAD", track - tpl.pin_via_end, lanes[1] - half_bar, track + tpl.pin_via_end, lanes[1] + half_bar)
    cell.rect("Metal1.pin", load_tracks[0] - tpl.pin_via_end, lanes[1] - M1_HALF,
              load_tracks[1] + tpl.pin_via_end, lanes[1] + M1_HALF)

    # D pin: the gate row from NW4 over the wall of ring L, over two free tracks
    taken = {w4_track, cn_track}
    free = [track for track in (tpl.metal2_track(k) for k in range(60))
            if left.drives[1] <= track - tpl.pin_via_end and track not in taken and track < m_n.left]
    if len(free) < 2:
        raise ValueError("no two free tracks for the D pin")
    cell.pin("D", left.drives[1] - 0.13, lanes[0] - half_bar, free[1] + tpl.pin_via_end, lanes[0] + half_bar)

    # D on GatPoly above the wells
    lay.poly(a_n.gates[0][0], D_LANE[0], b_n.gates[1][1], D_LANE[1])

    # width and frame
    right_edge = max(b_n.right + tpl.nmos_side_margin, pc.right + tpl.pmos_well_enclosure + WELL_SIDE)
    sites = int(-(-round(right_edge / tpl.site_width, 6) // 1))
    cell.resize(sites)
    cell.frame(well=False, psd=False, ntap=False)
    right_well = (round(right_tap - rules.well_ntap_enclosure, 3), round(pc.right + tpl.pmos_well_enclosure, 3))
    if left_well[0] < WELL_SIDE - 1e-9 or right_well[1] > cell.width - WELL_SIDE + 1e-9:
        raise ValueError("a well comes within NW.b of a neighbour's")
    for (x1, x2), (strips, tap_x) in zip((left_well, right_well), (((pa, pb), left_tap), ((pc,), right_tap))):
        cell.rect("NWell", x1, tpl.well_bottom, x2, WELL_TOP)
        cell.rect("pSD", strips[0].left - tpl.psd_pmos_enclosure[0], tpl.psd_bottom,
                  strips[-1].right + tpl.psd_pmos_enclosure[0], PSD_TOP)
        ntap(lay, tap_x)

    # The template's well band along the top edge, with no PMOS: it joins the wells of the neighbours on both
    # sides and of the flipped row above, which would otherwise meet corner to corner 0.48 um apart where rows
    # are staggered. One tie under the rail keeps it on VDD, so that NW.b and not NW.b1 holds it from our wells.
    cell.rect("NWell", -tpl.well_overhang_side, tpl.height - tpl.well_overhang_top,
              cell.width + tpl.well_overhang_side, tpl.height + tpl.well_overhang_top)
    band_tie = tpl.metal2_track(sites // 2)
    cell.rect("Activ", band_tie - tpl.site_width / 2, tpl.ntap_bottom, band_tie + tpl.site_width / 2,
              tpl.height + tpl.tap_width / 2)
    cell.contact(band_tie, tpl.height)
    return cell


def fits(x):
    """Whether a drain at x lies within a Via1's reach of a Metal2 track."""
    try:
        nearest_track(x)
    except ValueError:
        return False
    return True


def drain_y():
    return round((P_CONT + P_TOP) / 2, 3)


def drain_via(lay, track, x, extend=True):
    """Via1 on a PMOS drain's contact, its Metal1 grown upward to the least area."""
    y = drain_y()
    lay.cell.via1(track, y, pad1="v")
    lay.cell.rect("Metal1", min(x, track) - M1_HALF, y - rules.cont / 2, max(x, track) + M1_HALF,
                  y + rules.cont / 2)
    if extend:
        half = rules.via1 / 2 + rules.via1_metal1_enclosure[0]
        lay.cell.rect("Metal1", track - half, y, track + half, round(y + rules.metal1_area / (2 * half), 2))


def lane_fill(lay, via, column):
    """Metal1 between a Via1 pad on the top lane and a drain column rising from it, so that no notch is left."""
    top = LANE[4] + rules.via1 / 2 + rules.via1_metal1_enclosure[0]
    lay.cell.rect("Metal1", min(via, column), LANE[4] - M1_HALF, max(via, column), top)


def finger_bar(lay, strip, first, second):
    """GatPoly over the diffusion joining two fingers' gates."""
    lay.poly(strip.gates[first][0], P_BAR, strip.gates[second][1], P_BAR + rules.poly_width)


def ntap(lay, x):
    """Contacted NWell tie of one contact column, joined to VDD."""
    cell = lay.cell
    cell.rect("Activ", x, NTAP[0], x + tpl.tap_width, NTAP[1])
    centre = round(x + tpl.tap_width / 2, 3)
    cell.contact_column(centre, *NTAP)
    lay.m1v(centre, NTAP[0] + 0.2, tpl.height)


def node_label(lay, node, first, second, track=None):
    """Label a storage node on the Metal1 that joins its two drain columns, with a Via1 on a track there."""
    lay.cell.label(node, (first + second) / 2, JOIN)
    track = nearest_track((first + second) / 2, reach=0.24) if track is None else track
    lay.cell.via1(track, JOIN, pad1="h")
    return track
