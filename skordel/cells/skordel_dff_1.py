"""skordel_dff_1: plain rising-edge flip-flop, the unhardened reference."""

from .. import template as tpl
from ..template import rules
from .dice import Layout, nearest_track

CELL = "skordel_dff_1"

# device widths, as in the schematic
N_WIDTH, P_WIDTH = 0.64, 1.0
OUT_N, OUT_P = 0.74, 1.12

# GatPoly lanes: cn under the NMOS, cp over the PMOS
CN_LINE = (round(tpl.tap_width / 2 + rules.poly_activ_space, 3),
           round(tpl.tap_width / 2 + rules.poly_activ_space + rules.poly_width, 3))
CP_LINE = (round(tpl.ntap_bottom - rules.poly_activ_space - rules.poly_width, 3),
           round(tpl.ntap_bottom - rules.poly_activ_space, 3))
NB = round(CN_LINE[1] + rules.poly_space + rules.gate_extension, 3)
P_TOP = round(CP_LINE[0] - rules.poly_space - rules.gate_extension, 3)

# Metal1 lanes between the rows, 0.365 um apart so that a Via1 pad on one clears a wire on the next
LANES = [round(1.62 + 0.365 * index, 3) for index in range(5)]
D_LANE, MB_LANE, CN_LANE, M_LANE, CLK_LANE = LANES
CP_LANE, SB_LANE, S_LANE, Q_LANE = LANES[0], LANES[1], LANES[3], LANES[3]

P_CONTACTS = (3.45, P_TOP)     # PMOS contacts stay clear of the top lane
N_VIA = 1.03                   # Via1 on an NMOS drain column
P_VIA = 3.89                   # Via1 on a PMOS drain column
SHIFT = 0.09                   # gate contact beside a gate 0.31 um from its neighbour
ROW = ["c", "g", "c", "g", "n", "g", "c", "g", "n", "g", "c", "g", "c"]
GAP = round(rules.poly_width + 2 * rules.poly_activ_space, 3)     # strip gap that passes a GatPoly line


def build():
    lay = Layout(CELL)
    cell = lay.cell
    half_bar = tpl.pin_bar_height / 2

    # master and first clock inverter: mb M5(m) VSS M1(D) a1 M2(cn) m M4(cp) a2 M3(mb) VSS C1(CLK) cn
    left = tpl.nmos_side_margin
    n1 = cell.strip("n", left, NB, N_WIDTH, ROW)
    p1 = cell.strip("p", left, round(P_TOP - P_WIDTH, 3), P_WIDTH, ROW, contacts=P_CONTACTS)

    # clock inverter and slave: cp C2(cn) VSS S1(m) a3 S2(cp) s S4(cn) a4 S3(sb) VSS S5(s) sb
    left2 = round(n1.right + GAP, 3)
    n2 = cell.strip("n", left2, NB, N_WIDTH, ROW)
    p2 = cell.strip("p", left2, round(P_TOP - P_WIDTH, 3), P_WIDTH, ROW, contacts=P_CONTACTS)

    # output: VSS Q(sb) Q
    left3 = round(n2.right + rules.activ_space, 3)
    n3 = cell.strip("n", left3, NB, OUT_N, ["c", "g", "c"])
    p3 = cell.strip("p", left3, round(P_TOP - OUT_P, 3), OUT_P, ["c", "g", "c"], contacts=P_CONTACTS)

    # supplies
    for n, p, regions in ((n1, p1, (1, 5)), (n2, p2, (1, 5)), (n3, p3, (0,))):
        for region in regions:
            lay.m1v(n.region_x(region), 0, NB + 0.3)
            lay.m1v(p.region_x(region), P_CONTACTS[0] + 0.2, tpl.height)

    # gates shared by the NMOS and the PMOS
    for n, p, gates in ((n1, p1, (0, 1, 4, 5)), (n2, p2, (0, 1, 4, 5)), (n3, p3, (0,))):
        for gate in gates:
            lay.join_gates(n, p, gate)

    # M2 and S4: cn from the GatPoly line under the NMOS, cp from the one over the PMOS; C2's gate joins the cn line
    master, slave = n1.gates[2], n2.gates[3]
    for x1, x2 in (master, slave):
        lay.poly(x1, CN_LINE[0], x2, NB)
        lay.poly(x1, P_TOP, x2, CP_LINE[1])
    lay.poly(master[0], CN_LINE[0], slave[1], CN_LINE[1])
    lay.poly(master[0], CP_LINE[0], slave[1], CP_LINE[1])
    x1, x2 = n2.gates[0]
    lay.poly(x1, CN_LINE[0], x2, NB)

    # cp line down the gap between the strips to the cp lane
    gap_x = round((n1.right + left2) / 2, 3)
    half = rules.poly_width / 2
    lay.poly(gap_x - half, CP_LANE, gap_x + half, CP_LINE[1])
    cell.poly_contact(gap_x, CP_LANE)

    # M4 and S2: NMOS gate up to the cp lane, PMOS gate down to the cn lane above it, so that the two never
    # meet; the contacts move away from the shared gate beside them (M3, S1)
    my_x = lay.gate_contact(n1, 3, CP_LANE, x=n1.gate_x(3) - SHIFT)
    lay.gate_contact(p1, 3, CN_LANE, x=my_x)
    sy_x = lay.gate_contact(n2, 2, CP_LANE, x=n2.gate_x(2) + SHIFT)
    lay.gate_contact(p2, 2, CN_LANE, x=sy_x)
    lay.m1h(CP_LANE, my_x, sy_x)
    lay.m1h(CN_LANE, my_x, sy_x)

    # clock drains on Metal2, cn to its lane and to C2's gate, cp to its lane
    cn_track = lay.riser(n1.region_x(6), N_VIA, P_VIA)
    lay.stub_via(cn_track, CN_LANE)
    lay.gate_contact(n2, 0, CN_LANE, x=n2.gate_x(0) - SHIFT)
    cp_track = lay.riser(n2.region_x(0), N_VIA, P_VIA)
    lay.stub_via(cp_track, CP_LANE)

    # m: drains on Metal2, over to the gates of M5 and S1
    m_track = lay.riser(n1.region_x(3), N_VIA, P_VIA)
    cell.label("m", n1.region_x(3), N_VIA)
    lay.stub_via(m_track, M_LANE)
    m5 = lay.gate_contact(n1, 0, M_LANE)
    s1 = lay.gate_contact(n2, 1, M_LANE, x=n2.gate_x(1) - SHIFT)
    lay.m1h(M_LANE, m5, s1)

    # mb: drains on Metal2 at the left end, over to M3's gate
    mb_track = lay.riser(n1.region_x(0), N_VIA, P_VIA)
    cell.label("mb", n1.region_x(0), N_VIA)
    lay.stub_via(mb_track, MB_LANE)
    m3 = lay.gate_contact(n1, 4, MB_LANE, x=n1.gate_x(4) + SHIFT)
    lay.m1h(MB_LANE, mb_track, m3)

    # s: drains on Metal2, over to S5's gate, whose contact keeps its Metal1 clear of the sb column
    s_track = lay.riser(n2.region_x(3), N_VIA, P_VIA)
    cell.label("s", n2.region_x(3), N_VIA)
    lay.stub_via(s_track, S_LANE)
    s5 = lay.gate_contact(n2, 5, S_LANE, x=n2.gate_x(5) - SHIFT, pad="v")
    lay.m1h(S_LANE, s_track, s5)

    # sb: one Metal1 column from drain to drain, over to the gates of S3 and the output, whose contact keeps
    # clear of the Q column
    sb_x = n2.region_x(6)
    lay.m1v(sb_x, NB + 0.2, P_VIA)
    cell.label("sb", sb_x, N_VIA)
    s3 = lay.gate_contact(n2, 4, SB_LANE)
    q_gate = lay.gate_contact(n3, 0, SB_LANE, x=n3.gate_x(0) - SHIFT, pad="v")
    lay.m1h(SB_LANE, s3, q_gate)

    # D pin on the lowest lane, moved away from M2's gate extension
    d_contact = lay.gate_contact(n1, 1, D_LANE, x=n1.gate_x(1) - SHIFT)
    taken = {mb_track, m_track, cn_track, cp_track, s_track}
    d_tracks = pin_tracks(d_contact, taken)
    cell.pin("D", min(d_contact - 0.13, d_tracks[0] - tpl.pin_via_end), D_LANE - half_bar,
             max(d_contact + 0.13, d_tracks[1] + tpl.pin_via_end), D_LANE + half_bar)

    # CLK pin on the top lane
    clk_contact = lay.gate_contact(n1, 5, CLK_LANE)
    clk_tracks = pin_tracks(clk_contact, taken)
    cell.pin("CLK", min(clk_contact - 0.13, clk_tracks[0] - tpl.pin_via_end), CLK_LANE - half_bar,
             max(clk_contact + 0.13, clk_tracks[1] + tpl.pin_via_end), CLK_LANE + half_bar)

    # Q: one Metal1 column, with the pin bar over two free tracks beside it
    q_x = n3.region_x(1)
    lay.m1v(q_x, NB + 0.2, P_VIA)
    q_tracks = pin_tracks(q_x, taken)
    cell.pin("Q", min(q_x - rules.metal1_width / 2, q_tracks[0] - tpl.pin_via_end), Q_LANE - half_bar,
             max(q_x + rules.metal1_width / 2, q_tracks[1] + tpl.pin_via_end), Q_LANE + half_bar)

    # width and frame
    right_edge = n3.right + tpl.nmos_side_margin
    sites = int(-(-round(right_edge / tpl.site_width, 6) // 1))
    cell.resize(sites)
    cell.frame()
    return cell


def pin_tracks(x, taken):
    """The two neighbouring Metal2 tracks free of the cell's own Metal2 whose middle lies nearest x."""
    pairs = [(tpl.metal2_track(index), tpl.metal2_track(index + 1)) for index in range(40)]
    free = [pair for pair in pairs if not taken & set(pair)]
    return min(free, key=lambda pair: abs((pair[0] + pair[1]) / 2 - x))
