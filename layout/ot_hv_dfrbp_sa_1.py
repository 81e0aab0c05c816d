import math

import row
from row import METAL_PAD, WIRE, Cell, column_x, gate_x, main

SITES = 52

# DEVICE ROWS
N_LOW = 0.44                     # output stage, widest NMOS
N_SENSE = 0.78                   # sense stage, clear of the wires under it
P_TOP = 4.60
P_LINE_TOP = 4.38                # under the clk_p line
CLK_P_LINE = (4.74, 4.94)

# Metal1 levels. UNDER runs below the sense NMOS, between the VSS rail and the devices.
UNDER = 0.52
Y1, Y2, Y3, Y4, Y5, Y6, Y7 = 1.64, 1.98, 2.32, 2.66, 3.00, 3.34, 3.68

# Latch nets to the output inverters, in poly through the channel
Q_RUN = 1.86                     # q_latch to the N half of its gate
QN_RUN = 2.27                    # qn_latch, through the gap of that gate
Q_JOIN = 2.68                    # contact on the P half

POLY_RUN = 0.16
N_PITCH = 0.83
ISLAND = 1.34                    # gate to gate across an Activ gap


def snap(value):
    # Half steps round down. round() sends them either way with the float error, and a
    # contact would then move by 5 nm more or less than the cell around it.
    return round(math.ceil(value / 0.005 - 0.5 - 1e-6) * 0.005, 3)


def nmos(cell, x, w, bottom, ng=1):
    """NMOS whose first gate is centred at x."""
    return cell.nmos(round(x - 0.565, 3), round(bottom, 3), w=w, ng=ng)


def pmos(cell, x, w, centre=None, top=P_TOP, ng=1):
    finger = w / ng
    bottom = top - finger if centre is None else centre - finger / 2
    return cell.pmos(round(x - 0.54, 3), round(bottom, 3), w=w, ng=ng)


class Router(row.Router):
    def up(self, device, index, y):
        """NMOS column up to a level."""
        self.drop(column_x(device, index), device.top - 0.1, y)

    def down(self, device, index, y):
        """PMOS column down to a level."""
        self.drop(column_x(device, index), device.bottom + 0.1, y)

    def shared_gate(self, nmos, pmos, index=0):
        """One poly from an N gate to the P gate above it."""
        n_left, n_right = nmos.gates[index]
        p_left, p_right = pmos.gates[index]
        self.poly(max(n_left, p_left), nmos.top, min(n_right, p_right), pmos.bottom)

    def rise(self, nmos, y):
        """Gate poly of an NMOS up into the channel, to a contact at y."""
        x = gate_x(nmos)
        self.poly(x - POLY_RUN / 2, nmos.top, x + POLY_RUN / 2, y)

    def to_line(self, pmos):
        left, right = pmos.gates[0]
        self.poly(left, pmos.top, right, CLK_P_LINE[1])


def draw():
    cell = Cell("ot_hv_dfrbp_sa_1", sites=SITES)
    route = Router(cell)

    # OUTPUT INVERTERS
    # Both share their rail columns. The P pair sits 0.05 um right of the N pair, so that
    # each P gate lies within the longer N gate below it.
    out_x = 0.895
    out_n = nmos(cell, out_x, 1.80, N_LOW, ng=2)           # Q [qn_latch] VSS [q_latch] Q_N
    out_p = pmos(cell, out_x + 0.025, 3.00, ng=2)          # Q [qn_latch] VDD [q_latch] Q_N

    # LATCH NAND2, q_latch = NAND(s_b, qn_latch)
    # Devices of unequal width never share a diffusion, because the narrow gate's end cap
    # would sit 0.04 um from the wide Activ (Gat.d). The P devices are therefore drawn apart
    # and meet their NMOS gates through offset poly.
    g0, g1 = 3.48, 4.31
    q_qn = nmos(cell, g0, 1.20, N_LOW)                     # q_latch [qn_latch] q_stack
    q_s = nmos(cell, g1, 1.20, N_LOW)                      # q_stack [s_b] VSS
    q_qn_p = pmos(cell, g0 - 0.23, 0.60, centre=4.00)      # VDD [qn_latch] q_latch
    q_s_p = pmos(cell, g1 + 0.23, 1.20)                    # q_latch [s_b] VDD

    # LATCH NAND3, qn_latch = NAND(r_b, q_latch, RESET_B)
    h0, h1, h2 = 6.29, 7.12, 7.95
    qn_q = nmos(cell, h0, 0.90, N_LOW)                     # qn_latch [q_latch] qn_stack_q
    qn_r = nmos(cell, h1, 0.90, N_LOW)                     # qn_stack_q [r_b] qn_stack_r
    qn_reset = nmos(cell, h2, 0.90, N_LOW)                 # qn_stack_r [RESET_B] VSS
    qn_q_p = pmos(cell, h0 - 0.46, 0.60, centre=4.00)      # VDD [q_latch] qn_latch
    qn_r_p = pmos(cell, h1, 1.20)                          # qn_latch [r_b] VDD
    qn_reset_p = pmos(cell, h2 + 0.46, 0.60, centre=4.00)  # qn_latch [RESET_B] VDD

    # RESET INVERTER, RESET_S AND MP_PRE_S
    r_gate = 9.925
    rinv = nmos(cell, r_gate, 0.30, N_SENSE)               # VSS [RESET_B] reset
    rinv_p = pmos(cell, r_gate - 0.225, 0.30, centre=P_LINE_TOP - 0.225)    # reset [RESET_B] VDD
    reset_s = pmos(cell, 10.99, 0.45, top=P_LINE_TOP)      # VDD [RESET_B] s_b
    pre_s = pmos(cell, 11.77, 0.45, top=P_LINE_TOP)        # s_b [clk_p] VDD

    # RESET PATH AND MN_R
    h, g, f = 11.55, 12.38, 13.21
    reset_clk = nmos(cell, h, 0.60, N_SENSE)               # VSS [clk_p] reset_stack
    reset_r = nmos(cell, g, 0.60, N_SENSE)                 # reset_stack [reset] r_b
    sense_r = nmos(cell, f, 0.60, N_SENSE)                 # r_b [s_b] r_stack
    keep_r = pmos(cell, f, 0.30, top=P_LINE_TOP)           # VDD [s_b] r_b

    # SENSE CORE
    # MN_SHORT has an island of its own between MN_S and the input pair.
    a = round(f + ISLAND, 3)
    sh = round(a + ISLAND, 3)
    e = round(sh + ISLAND, 3)
    b = round(e + N_PITCH, 3)
    sense_s = nmos(cell, a, 0.60, N_SENSE)                 # s_b [r_b] s_stack
    short = nmos(cell, sh, 0.30, N_SENSE + 0.15)           # s_stack [VDD] r_stack
    input_db = nmos(cell, e, 0.60, N_SENSE)                # r_stack [d_b] tail
    input_d = nmos(cell, b, 0.60, N_SENSE)                 # tail [D] s_stack
    keep_s = pmos(cell, a, 0.30, top=P_LINE_TOP)           # VDD [r_b] s_b

    # TAIL
    t = round(b + ISLAND, 3)
    tail = nmos(cell, t, 1.20, N_SENSE - 0.30)             # tail [clk_p] VSS
    pre_r = pmos(cell, t, 0.45, top=P_LINE_TOP)            # r_b [clk_p] VDD

    # TIES
    # The cell is wider than the latch-up reach from the taps of a row, so it ties its own
    # substrate and well between MN_TAIL and the D inverter.
    tie_x = round(tail.right + 0.21, 3)
    cell.ptap(tie_x, N_SENSE, 0.30, 0.70)
    cell.ntap(tie_x - 0.025, P_LINE_TOP - 0.60, 0.30, 0.60)
    gap_left, gap_right = cell.psd_gaps[-1]
    cell.psd_islands.append((gap_left, P_LINE_TOP + 0.03, gap_right, cell.height))
    cell.box("Metal1", tie_x + 0.07, 0, tie_x + 0.23, N_SENSE + 0.50)
    cell.box("Metal1", tie_x + 0.045, P_LINE_TOP - 0.45, tie_x + 0.205, cell.height)

    # D INVERTER
    # Its gate keeps pSD.j1 from the substrate tie.
    d_gate = round(t + ISLAND + 0.51, 3)
    dinv = nmos(cell, d_gate, 0.30, N_SENSE)               # VSS [D] d_b
    dinv_p = pmos(cell, d_gate, 0.60, top=P_LINE_TOP)      # VDD [D] d_b

    # CLOCK INVERTERS
    k1 = round(d_gate + ISLAND, 3)
    k2 = round(k1 + ISLAND, 3)
    clk_n = nmos(cell, k1, 0.45, N_LOW)                    # VSS [CLK] clk_n
    clk_n_p = pmos(cell, k1, 1.00, top=P_LINE_TOP)
    clk_p = nmos(cell, k2, 0.60, N_LOW)                    # VSS [clk_n] clk_p
    clk_p_p = pmos(cell, k2, 1.50, top=P_LINE_TOP)

    # RAILS
    for device, index in ((out_n, 1), (q_s, 1), (qn_reset, 1), (rinv, 0), (reset_clk, 0), (tail, 1),
                          (dinv, 0), (clk_n, 0), (clk_p, 0)):
        route.to_vss(device, index)
    for device, index in ((out_p, 1), (q_qn_p, 0), (q_s_p, 1), (qn_q_p, 0), (qn_r_p, 1), (qn_reset_p, 1),
                          (rinv_p, 1), (reset_s, 0), (pre_s, 1), (keep_r, 0), (keep_s, 0), (pre_r, 1),
                          (dinv_p, 0), (clk_n_p, 0), (clk_p_p, 0)):
        route.to_vdd(device, index)

    # SHARED GATES
    for n_device, p_device in ((out_n, out_p), (q_qn, q_qn_p), (q_s, q_s_p), (qn_r, qn_r_p),
                               (rinv, rinv_p), (reset_clk, pre_s), (sense_r, keep_r), (sense_s, keep_s),
                               (tail, pre_r), (dinv, dinv_p), (clk_n, clk_n_p), (clk_p, clk_p_p)):
        route.shared_gate(n_device, p_device)
    g1_x = snap((max(q_s.gates[0][0], q_s_p.gates[0][0]) + min(q_s.gates[0][1], q_s_p.gates[0][1])) / 2)

    # The qn_latch contacts sit right of the offset gate poly, clear of the q_latch column.
    g0_x = 3.46
    route.poly(g0_x - 0.15, q_qn.top, g0_x + 0.15, Y2)

    # The outer NAND3 gates jog in the channel to their P devices.
    jog = 2.08
    for n_device, p_device in ((qn_q, qn_q_p), (qn_reset, qn_reset_p)):
        n_x, p_x = gate_x(n_device), gate_x(p_device)
        route.poly(n_x - POLY_RUN / 2, n_device.top, n_x + POLY_RUN / 2, jog + POLY_RUN / 2)
        route.poly(min(n_x, p_x) - POLY_RUN / 2, jog - POLY_RUN / 2, max(n_x, p_x) + POLY_RUN / 2, jog + POLY_RUN / 2)
        route.poly(p_x - POLY_RUN / 2, jog - POLY_RUN / 2, p_x + POLY_RUN / 2, p_device.bottom)

    # q_latch
    # The N drain runs up to the level where q_latch meets its P drains and the NAND3 gate.
    q_x = column_x(q_qn, 0)
    route.up(q_qn, 0, Y5)
    route.down(q_qn_p, 1, Y5)
    route.down(q_s_p, 0, Y5)
    q_gate = gate_x(qn_q_p)
    route.contact(q_gate, Y5)
    route.level(Y5, q_x, q_gate)

    # qn_latch
    q_n_x = column_x(qn_q, 0)
    route.up(qn_q, 0, Y2)
    route.contact(g0_x, Y2)
    route.level(Y2, g0_x, q_n_x)
    route.down(qn_q_p, 1, Y4)
    route.down(qn_r_p, 0, Y4)
    route.down(qn_reset_p, 0, Y4)
    route.contact(g0_x, Y4)
    route.level(Y4, g0_x, column_x(qn_reset_p, 0))

    # Q AND Q_N
    # The Q_N bar closes the channel between the inverter gates and the latch, so both latch
    # nets pass under it in poly. The q_latch gate is cut in the channel and its halves are
    # joined in Metal1, which lets qn_latch through the cut to the Q gate.
    cell.pin("Q", 0.35, out_n.bottom, 0.61, out_p.top)
    # Q_N reaches left over the site edge at 1.92 um.
    cell.pin("Q_N", 1.815, out_n.bottom, column_x(out_n, 2) + 0.08, out_p.top)

    # q_latch GATE
    join_x = round(out_n.gates[0][1] + 0.34, 3)
    n_left, n_right = out_n.gates[1]
    p_left, p_right = out_p.gates[1]
    route.poly(n_left, out_n.top, n_right, Q_RUN + POLY_RUN / 2)
    route.poly(p_left, Q_JOIN, p_right, out_p.bottom)
    route.contact(join_x, Q_RUN)
    route.contact(join_x, Q_JOIN)
    route.drop(join_x, Q_RUN, Q_JOIN)
    # The pad on the q_latch column keeps Gat.b from the NAND2 gate and Cnt.e from its Activ.
    q_pad = round(q_qn.gates[0][0] - 0.33, 3)
    route.poly(join_x, Q_RUN - POLY_RUN / 2, q_pad, Q_RUN + POLY_RUN / 2)
    route.contact(q_pad, Q_RUN)

    # qn_latch GATE
    route.poly(gate_x(out_n, 0), QN_RUN - POLY_RUN / 2, q_qn.gates[0][0] + POLY_RUN, QN_RUN + POLY_RUN / 2)

    # s_b
    # MN_S reaches the MN_R gate under the devices. The MN_R gate carries s_b up to the
    # latch NAND2 and to the P drains.
    route.contact(f, UNDER)
    route.drop(column_x(sense_s, 0), UNDER, sense_s.bottom + 0.1)
    route.level(UNDER, f, column_x(sense_s, 0))
    route.contact(g1_x, Y3)
    route.contact(f, Y3)
    route.level(Y3, g1_x, f)
    route.down(reset_s, 1, Y6)
    route.down(keep_s, 1, Y6)
    route.contact(f, Y6)
    route.level(Y6, column_x(reset_s, 1), column_x(keep_s, 1))

    # r_b
    route.up(reset_r, 1, Y2)
    route.contact(h1, Y2)
    route.contact(a, Y2)
    route.level(Y2, h1, a)
    route.down(keep_r, 1, Y7)
    route.contact(a, Y7)
    route.level(Y7, column_x(keep_r, 1), a)
    route.down(pre_r, 0, Y5)
    route.contact(a, Y5)
    route.level(Y5, a, column_x(pre_r, 0))

    # RESET_B
    # The RESET_S gate hangs on the inverter gate through poly below the P devices.
    reset_b_pin = 9.12
    cell.pin("RESET_B", reset_b_pin - 0.13, 0.695, reset_b_pin + 0.13, Y1 + WIRE / 2)
    r_poly = snap((max(rinv.gates[0][0], rinv_p.gates[0][0]) + min(rinv.gates[0][1], rinv_p.gates[0][1])) / 2)
    route.contact(h2, Y1)
    route.contact(r_poly, Y1)
    route.level(Y1, h2, r_poly)
    bridge_top = reset_s.bottom - 0.18
    route.poly(r_poly - 0.09, bridge_top - POLY_RUN, gate_x(reset_s) + POLY_RUN / 2, bridge_top)

    # reset
    # The N and P halves meet on the MN_RESET_R gate.
    route.up(rinv, 1, Y1)
    route.rise(reset_r, Y4)
    route.contact(g, Y1)
    route.level(Y1, column_x(rinv, 1), g)
    route.down(rinv_p, 0, Y4)
    route.contact(g, Y4)
    route.level(Y4, column_x(rinv_p, 0), g)

    # clk_p LINE
    # clk_p runs in GatPoly under VDD, from a stub beside the clk_p inverter to the
    # precharge gates, which carry it down to MN_RESET_CLK and MN_TAIL.
    stub = round(clk_p_p.right + 0.07 + POLY_RUN / 2, 3)
    route.poly(pre_s.gates[0][0], CLK_P_LINE[0], stub + POLY_RUN / 2, CLK_P_LINE[1])
    route.to_line(pre_s)
    route.to_line(pre_r)
    route.poly(stub - POLY_RUN / 2, Y3, stub + POLY_RUN / 2, CLK_P_LINE[1])
    route.contact(stub, Y3)
    clk_p_x = column_x(clk_p, 1)
    route.metal(clk_p_x - 0.08, clk_p.top - 0.1, clk_p_x + 0.08, clk_p_p.bottom + 0.1)
    route.metal(clk_p_x - WIRE / 2, Y3 - WIRE / 2, stub + METAL_PAD, Y3 + WIRE / 2)

    # STACK NODES
    route.up(sense_r, 1, Y1)
    route.up(short, 1, Y1)
    route.up(input_db, 0, Y1)
    route.level(Y1, column_x(sense_r, 1), column_x(input_db, 0))
    route.up(input_db, 1, Y1)
    route.level(Y1, column_x(input_db, 1), column_x(tail, 0))
    for device, index in ((sense_s, 1), (short, 0), (input_d, 1)):
        route.drop(column_x(device, index), UNDER, device.bottom + 0.1)
    # s_stack under the devices
    route.level(UNDER, column_x(sense_s, 1), column_x(input_d, 1))

    # MN_SHORT GATE TO VDD
    route.rise(short, 4.10)
    cell.poly_contact(sh, 4.10)
    route.metal(sh - METAL_PAD, 4.10, sh + METAL_PAD, cell.height)

    # d_b
    route.rise(input_db, Y2)
    route.contact(e, Y2)
    d_b_x = column_x(dinv, 1)
    route.metal(d_b_x - 0.08, dinv.top - 0.1, d_b_x + 0.08, dinv_p.bottom + 0.1)
    route.level(Y2, e, d_b_x)

    # D
    route.rise(input_d, Y3)
    route.contact(b, Y3)
    route.contact(d_gate, Y3)
    route.level(Y3, b, d_gate)
    d_pin = 20.16
    cell.pin("D", d_pin - 0.13, Y3 - WIRE / 2, d_pin + 0.13, 3.085)

    # CLK AND clk_n
    route.contact(k1, Y2)
    cell.pin("CLK", 22.43, 1.955, k1 + 0.13, 2.665)
    clk_n_x = column_x(clk_n, 1)
    route.metal(clk_n_x - 0.08, clk_n.top - 0.1, clk_n_x + 0.08, clk_n_p.bottom + 0.1)
    route.contact(k2, Y3)
    route.metal(clk_n_x - WIRE / 2, Y3 - WIRE / 2, k2 + METAL_PAD, Y3 + WIRE / 2)
    return cell


main(draw)
