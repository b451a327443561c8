"""skordel_diceff_1: DICE flip-flop, a master latch and a slave latch side by side with the clock inverter between."""

from .. import template as tpl
from ..template import rules
from .dice import (
    D_LANE, DRIVE_P, GAP, JOIN, Layout, M1_HALF, P_CONT, P_VIA, ROW, ROW_LANE, nstrip, pstrip, row_pstrip,
)
from .skordel_dicelatch2_1 import (
    LATCH_LANES, input_a, input_b, output_stage, phase_after, ring_l, ring_r, ring_r_left, tracks_between,
)

CELL = "skordel_diceff_1"
STAGES = {stage: {node: f"x{stage}_{node}" for node in ("x1", "x2", "x3", "x4")} for stage in ("m", "s")}
CLOCK_P = 1.12


def build():
    lay = Layout(CELL)
    cell = lay.cell
    lanes = ROW_LANE
    half_bar = tpl.pin_bar_height / 2

    # master: the latch's A, ring L and output stage, with D as the latch's pin
    input_am = input_a(lay, tpl.nmos_side_margin, row=False)
    lay.d_gate(input_am.p, 0)
    ring_lm = ring_l(lay, input_am, STAGES["m"], LATCH_LANES, row=False)
    output_m = output_stage(lay, ring_lm.ring.right + 0.325, "mq", ring_before=ring_lm, pin=False)
    d_tracks = [track for track in tracks_between(ring_lm.ring.drives[1] + tpl.pin_via_end,
                                                  output_m.cn - 0.5 - tpl.pin_via_end)
                if track not in (ring_lm.x4_riser, ring_lm.w4)]
    cell.pin("D", ring_lm.ring.drives[1] - 0.13, lanes[0] - half_bar,
             max(output_m.pw4 + 0.13, d_tracks[1] + tpl.pin_via_end), lanes[0] + half_bar)

    # master's PW2, ring R and B with their PMOS contacts in the row, so that mq passes under them
    pw2_strip_m = row_pstrip(cell, output_m.right + 0.615 - rules.gate_length / 2 - 0.34, (DRIVE_P,),
                             ["c", "g", "c"])
    lay.m1v(pw2_strip_m.region_x(0), ROW, tpl.height)
    lay.d_gate(pw2_strip_m, 0)
    pw2_m = lay.gate_contact(pw2_strip_m, 0, lanes[0])
    ring_rm = ring_r(lay, ring_r_left(pw2_m), STAGES["m"], pw2_m, pw2_strip_m.region_x(1), row=True)
    input_bm = input_b(lay, ring_rm, row=True)
    lay.poly(input_am.p.gates[0][0], D_LANE[0], input_bm.p.gates[1][1], D_LANE[1])
    lay.m1h(lanes[2], ring_lm.mp1, ring_rm.x4_track)
    lay.m1h(lanes[3], ring_lm.x2_track, ring_rm.mp3)

    # clock inverter: clkb NCLK(CLK) VSS; clkb's contacts keep the Metal1 space from the pads of dm's riser
    dm_track = input_bm.tracks[-1]
    clock_left = max(input_bm.n.right + GAP, dm_track + rules.via1 / 2 + rules.via1_metal1_enclosure[1]
                     + rules.metal1_space - rules.cont_activ_enclosure)
    clock_n = nstrip(cell, clock_left, ["c", "g", "c"])
    clock_p = pstrip(cell, clock_n.left, (CLOCK_P,), ["c", "g", "c"])
    lay.rails(clock_n, clock_p, [1], [1])
    lay.join_gates(clock_n, clock_p, 0)
    clkb_track = lay.riser(clock_n.region_x(0), JOIN, P_VIA)
    clk_contact = lay.gate_contact(clock_n, 0, lanes[1])

    # slave: A with its drains on Metal2, so that CLK and mq pass, then the latch's ring L, output stage,
    # PW2, ring R and B
    input_as = input_a(lay, phase_after(clock_n.right + GAP, tpl.nmos_side_margin), row=True)
    lay.d_gate(input_as.p, 0)
    dn_s = lay.gate_contact(input_as.n, 0, lanes[4])
    ring_ls = ring_l(lay, input_as, STAGES["s"], LATCH_LANES, row=False)
    output_s = output_stage(lay, ring_ls.ring.right + 0.325, "Q", ring_before=ring_ls)
    lay.m1h(lanes[0], ring_ls.ring.drives[1], output_s.pw4)
    pw2_strip_s = pstrip(cell, output_s.right + 0.615 - rules.gate_length / 2 - 0.34, (DRIVE_P,), ["c", "g", "c"])
    lay.m1v(pw2_strip_s.region_x(0), P_CONT + 0.2, tpl.height)
    lay.d_gate(pw2_strip_s, 0)
    pw2_s = lay.gate_contact(pw2_strip_s, 0, lanes[0])
    ring_rs = ring_r(lay, ring_r_left(pw2_s), STAGES["s"], pw2_s, pw2_strip_s.region_x(1), row=False)
    input_bs = input_b(lay, ring_rs, row=False)
    lay.poly(input_as.p.gates[0][0], D_LANE[0], input_bs.p.gates[1][1], D_LANE[1])
    lay.m1h(lanes[2], ring_ls.mp1, ring_rs.x4_track)
    lay.m1h(lanes[3], ring_ls.x2_track, ring_rs.mp3)

    # mq: from the master's Q drain under the PMOS row, down to 2.91 um over B, on to DN of the slave
    mq_down = input_bm.free[-1]
    lay.m1h(lanes[6], output_m.q, mq_down)
    lay.jog(mq_down, lanes[6], lanes[4])
    lay.m1h(lanes[4], mq_down, dn_s)

    # clkb: the master's LOAD lane on to a free track over B, up to 2.545 um and on to the inverter's drain
    clkb_up = input_bm.free[0]
    lay.m1h(lanes[1], ring_lm.ring.loads[0], clkb_up)
    lay.jog(clkb_up, lanes[1], lanes[3])
    lay.m1h(lanes[3], clkb_up, clkb_track)
    lay.stub_via(clkb_track, lanes[3])

    # CLK: the slave's LOAD lane from the inverter's gate; the pin over two free tracks beside it
    lay.m1h(lanes[1], clk_contact, ring_rs.ring.loads[1])
    clk_tracks = [track for track in tracks_between(clk_contact, input_as.w1)
                  if track not in (clkb_track, input_as.dn_track)]
    for track in clk_tracks[:2]:
        cell.pin("CLK", track - tpl.pin_via_end, lanes[1] - half_bar, track + tpl.pin_via_end, lanes[1] + half_bar)
    cell.rect("Metal1.pin", clk_tracks[0] - tpl.pin_via_end, lanes[1] - M1_HALF,
              clk_tracks[1] + tpl.pin_via_end, lanes[1] + M1_HALF)

    # width and frame
    right_edge = input_bs.n.right + tpl.nmos_side_margin
    sites = int(-(-round(right_edge / tpl.site_width, 6) // 1))
    cell.resize(sites)
    cell.frame()
    return cell
