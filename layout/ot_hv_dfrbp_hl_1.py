import math
import row  # noqa: E402
from row import METAL_PAD, WIRE, Cell, column_x, gate_x, main

SITES = 47

# DEVICE ROWS
N_LOW = 0.44
P_TOP = 4.38                     # under the clk_p line
CLK_P_LINE = (4.74, 4.94)

# Metal1 levels. LOW and HIGH carry the N and P halves of nets that change halves on a
# gate poly, RESET and CLK_D cross the middle of the cell.
LOW = 1.30
X_LOW = 1.90                     # above the X stack
RESET = 2.505
CLK_D = 2.845
HIGH = 3.49
STUB = 2.55

# Latch and output stage
LATCH = 2.13
OUT_LOW, OUT_HIGH = 1.45, 2.47

POLY_RUN = 0.16
ISLAND = 1.34                    # gate to gate across an Activ gap
COLUMN = 0.08                    # half width of a diffusion column


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def nmos(cell, x, w, ng=1):
    """NMOS whose first gate is centred at x."""
    return cell.nmos(round(x - 0.565, 3), N_LOW, w=w, ng=ng)


def pmos(cell, x, w, ng=1):
    return cell.pmos(round(x - 0.54, 3), round(P_TOP - w / ng, 3), w=w, ng=ng)


class Router(row.Router):
    def wire(self, y, x0, x1):
        """Horizontal Metal1 between two columns, exactly as long as given."""
        self.metal(min(x0, x1), y - WIRE / 2, max(x0, x1), y + WIRE / 2)

    def up(self, device, index, y):
        """NMOS column up to a level."""
        self.drop(column_x(device, index), device.top - 0.1, y)

    def down(self, device, index, y):
        """PMOS column down to a level."""
        self.drop(column_x(device, index), device.bottom + 0.1, y)

    def shared_gate(self, nmos, n_index, pmos, p_index):
        n_left, n_right = nmos.gates[n_index]
        p_left, p_right = pmos.gates[p_index]
        self.poly(max(n_left, p_left), nmos.top, min(n_right, p_right), pmos.bottom)
        return snap((max(n_left, p_left) + min(n_right, p_right)) / 2)

    def rise(self, nmos, index, y):
        """Gate poly of an NMOS up to y."""
        x = gate_x(nmos, index)
        self.poly(x - POLY_RUN / 2, nmos.top, x + POLY_RUN / 2, y)

    def fall(self, pmos, index, y):
        x = gate_x(pmos, index)
        self.poly(x - POLY_RUN / 2, y, x + POLY_RUN / 2, pmos.bottom)

    def to_line(self, device, index):
        x = gate_x(device, index)
        if device.model.endswith("pmos"):
            left, right = device.gates[index]
            self.poly(left, device.top, right, CLK_P_LINE[1])
        else:
            self.poly(x - POLY_RUN / 2, device.top, x + POLY_RUN / 2, CLK_P_LINE[1])

    def jumper(self, x, y0, y1):
        """Vertical poly with a contact at each end, carrying a net across Metal1 levels."""
        self.poly(x - POLY_RUN / 2, min(y0, y1), x + POLY_RUN / 2, max(y0, y1))
        self.contact(x, y0)
        self.contact(x, y1)


def draw():
    cell = Cell("ot_hv_dfrbp_hl_1", sites=SITES)
    route = Router(cell)

    # CLOCK INVERTERS
    k1 = 0.96
    k2 = round(k1 + ISLAND, 3)
    clk_n = nmos(cell, k1, 0.45)                           # VSS [CLK] clk_n
    clk_n_p = pmos(cell, k1, 1.00)
    clk_p = nmos(cell, k2, 0.60)                           # VSS [clk_n] clk_p
    clk_p_p = pmos(cell, k2, 1.50)
    stub = round(clk_p_p.right + 0.07 + POLY_RUN / 2, 3)

    # RESET INVERTER
    r = 3.72
    rinv = nmos(cell, r, 0.30)                             # VSS [RESET_B] reset
    rinv_p = pmos(cell, r, 0.30)

    # WINDOW INVERTERS
    # Both share their VSS and VDD columns.
    w1 = round(r + ISLAND, 3)
    w2 = round(w1 + 0.83, 3)
    win = nmos(cell, w1, 0.60, ng=2)                       # window_1 [clk_p] VSS [window_1] window_2
    win_p = pmos(cell, round(w1 + 0.025, 3), 1.20, ng=2)

    # clk_d NOR
    # The P stack shares its diffusion, the N devices stand apart with the clk_d columns
    # facing, and the reset gate jogs from one to the other.
    c = round(w2 + ISLAND, 3)
    nor_p = pmos(cell, c, 2.40, ng=2)                      # VDD [window_2] window_stack [reset] clk_d
    nor_wc = nmos(cell, c, 0.45)                           # VSS [window_2] clk_d
    nor_wr = nmos(cell, round(c + ISLAND, 3), 0.30)        # clk_d [reset] VSS

    # TIES
    # The cell is wider than the latch-up reach from the taps of a row, so it ties its own
    # substrate and well after the NOR.
    # The substrate tie sits over the VSS column of the NOR's reset device.
    vss_x = column_x(nor_wr, 1)
    cell.ptap(round(vss_x - 0.15, 3), 1.18, 0.30, 0.45)
    # Its pSD reaches up into the band, because a separate island would lie closer to the band than pSD.b.
    cell.psd_islands.append((round(vss_x - 0.18, 3), 1.15, round(vss_x + 0.18, 3), cell.template.psd_edge_um))
    cell.box("Metal1", vss_x - COLUMN, nor_wr.top - 0.1, vss_x + COLUMN, 1.33)

    # X STAGE
    # The D gate sits on a site edge for its pin.
    g0 = round(gate_x(nor_wr) + ISLAND, 3)
    x_n = nmos(cell, g0, 3.60, ng=3)                       # VSS [clk_d] x_stack_2 [clk_p] x_stack_1 [D] x
    x_p = pmos(cell, round(g0 + 0.05, 3), 1.80, ng=3)      # VDD [clk_d] x [clk_p] VDD [D] x

    # LATCH STAGE
    x_jump = round(column_x(x_n, 3) + COLUMN + 0.18 + METAL_PAD, 3)
    g_reset = round(x_n.right + 0.21 + 0.565, 3)
    reset_n = nmos(cell, g_reset, 0.60)                    # VSS [reset] latch
    l0 = round(g_reset + ISLAND, 3)
    stack = nmos(cell, l0, 3.60, ng=3)                     # VSS [clk_d] latch_stack_2 [clk_p] latch_stack_1 [x] latch
    stack_jump = snap((g_reset + l0) / 2)                  # x jumper in the gap before the stack
    latch_p = pmos(cell, gate_x(stack, 2), 1.50)           # VDD [x] latch

    # NWELL TIE
    # above the clk_d gate of the latch stack
    ntap_x = snap(gate_x(stack, 0) - 0.125)
    cell.ntap(ntap_x - 0.025, P_TOP - 0.60, 0.30, 0.60)
    cell.box("Metal1", ntap_x + 0.045, P_TOP - 0.45, ntap_x + 0.205, cell.height)

    # The gap in the pSD band closes above the NWell tie. Open to the top edge, it would
    # meet the pSD gap of a tap in the flipped row above in a notch under pSD.b.
    gap_left, gap_right = cell.psd_gaps[-1]
    cell.psd_islands.append((gap_left, P_TOP + 0.03, gap_right, cell.height))

    # OUTPUT STAGE
    q_keep = round(gate_x(stack, 2) + ISLAND, 3)
    keep_n = nmos(cell, q_keep, 0.30)                      # latch [latch_b] VSS
    keep_p = pmos(cell, q_keep, 0.30)
    q_lb = round(q_keep + ISLAND, 3)
    lb_n = nmos(cell, q_lb, 0.45)                          # VSS [latch] latch_b
    lb_p = pmos(cell, q_lb, 0.90)
    q_q = round(q_lb + ISLAND, 3)
    q_n = nmos(cell, q_q, 0.70)                            # VSS [latch_b] Q
    q_p = pmos(cell, q_q, 1.50)
    q_jump = round(q_n.right + 0.07 + 0.15 + 0.02, 3)
    q_qn = round(q_jump + 0.15 + 0.18 + 0.225, 3)
    qn_n = nmos(cell, q_qn, 0.70)                          # VSS [latch] Q_N
    qn_p = pmos(cell, q_qn, 1.50)

    # RAILS
    for device, index in ((clk_n, 0), (clk_p, 0), (rinv, 0), (win, 1), (nor_wc, 0), (nor_wr, 1),
                          (x_n, 0), (reset_n, 0), (stack, 0), (keep_n, 1), (lb_n, 0), (q_n, 0), (qn_n, 0)):
        route.to_vss(device, index)
    for device, index in ((clk_n_p, 0), (clk_p_p, 0), (rinv_p, 0), (win_p, 1), (nor_p, 0),
                          (x_p, 0), (x_p, 2), (latch_p, 0), (keep_p, 1), (lb_p, 0), (q_p, 0), (qn_p, 0)):
        route.to_vdd(device, index)

    # CLK AND clk_n
    route.shared_gate(clk_n, 0, clk_n_p, 0)
    route.contact(k1, X_LOW)
    cell.pin("CLK", k1 - 0.13, 1.535, k1 + 0.13, 2.245)
    route.up(clk_n, 1, RESET)
    route.down(clk_n_p, 1, RESET)
    k2_x = route.shared_gate(clk_p, 0, clk_p_p, 0)
    route.contact(k2_x, RESET)
    route.wire(RESET, column_x(clk_n, 1) - COLUMN, k2_x + METAL_PAD)

    # clk_p LINE
    # clk_p runs in GatPoly under VDD, from a stub beside the clk_p inverter to the gates
    # of the window inverter, the X stage and the latch stack.
    route.up(clk_p, 1, STUB)
    route.down(clk_p_p, 1, STUB)
    route.contact(stub, STUB)
    route.wire(STUB, column_x(clk_p, 1) - COLUMN, stub + METAL_PAD)
    route.poly(stub - POLY_RUN / 2, STUB, stub + POLY_RUN / 2, CLK_P_LINE[1])
    route.poly(stub - POLY_RUN / 2, CLK_P_LINE[0], gate_x(stack, 1) + POLY_RUN / 2, CLK_P_LINE[1])

    # RESET_B AND reset
    route.shared_gate(rinv, 0, rinv_p, 0)
    route.contact(r, X_LOW)
    # The pin reaches left to a site edge, clear of the clk_p stub above it.
    reset_b_edge = math.floor((r - 0.13) / 0.48) * 0.48
    cell.pin("RESET_B", reset_b_edge - 0.105, 1.535, r + 0.115, 2.245)
    route.up(rinv, 1, RESET)
    route.down(rinv_p, 1, RESET)

    # window_1
    # Each window net reaches the next gate in two halves, so that reset passes between them.
    route.shared_gate(win, 0, win_p, 0)
    route.to_line(win_p, 0)
    route.up(win, 0, LOW)
    route.down(win_p, 0, HIGH)
    w2_x = route.shared_gate(win, 1, win_p, 1)
    route.contact(w2_x, LOW)
    route.contact(w2_x, HIGH)
    route.wire(LOW, column_x(win, 0) - COLUMN, w2_x + METAL_PAD)
    route.wire(HIGH, column_x(win_p, 0) - COLUMN, w2_x + METAL_PAD)

    # window_2
    wc_x = route.shared_gate(nor_wc, 0, nor_p, 0)
    route.up(win, 2, LOW)
    route.down(win_p, 2, CLK_D)
    route.contact(wc_x, LOW)
    route.contact(wc_x, CLK_D)
    route.wire(LOW, column_x(win, 2) - COLUMN, wc_x + METAL_PAD)
    route.wire(CLK_D, column_x(win_p, 2) - COLUMN, wc_x + METAL_PAD)

    # reset THROUGH THE NOR
    # The reset gate carries reset under the clk_d column to a contact beyond it.
    jog = 1.70
    wr_n, wr_p = gate_x(nor_wr), gate_x(nor_p, 1)
    route.rise(nor_wr, 0, jog + POLY_RUN / 2)
    route.poly(wr_p - POLY_RUN / 2, jog - POLY_RUN / 2, wr_n + POLY_RUN / 2, jog + POLY_RUN / 2)
    route.fall(nor_p, 1, jog - POLY_RUN / 2)
    route.contact(wr_p, RESET)
    route.wire(RESET, column_x(rinv, 1) - COLUMN, wr_p + METAL_PAD)
    reset_via = round(column_x(nor_p, 2) + COLUMN + 0.18 + METAL_PAD, 3)
    route.poly(wr_p, RESET - POLY_RUN / 2, reset_via, RESET + POLY_RUN / 2)
    route.contact(reset_via, RESET)
    route.rise(reset_n, 0, RESET)
    route.contact(g_reset, RESET)
    route.wire(RESET, reset_via - METAL_PAD, g_reset + METAL_PAD)

    # clk_d
    clk_d_x = column_x(nor_p, 2)
    route.up(nor_wc, 1, LOW)
    route.up(nor_wr, 0, LOW)
    route.down(nor_p, 2, LOW)
    route.wire(LOW, column_x(nor_wc, 1) - COLUMN, clk_d_x + COLUMN)
    xw_x = route.shared_gate(x_n, 0, x_p, 0)
    route.contact(xw_x, CLK_D)
    route.rise(stack, 0, CLK_D)
    route.contact(gate_x(stack, 0), CLK_D)
    route.wire(CLK_D, clk_d_x - COLUMN, gate_x(stack, 0) + METAL_PAD)

    # X STAGE GATES
    route.shared_gate(x_n, 1, x_p, 1)
    route.to_line(x_p, 1)
    # The D pin slides between the stack columns to the nearest site edge.
    d_x = route.shared_gate(x_n, 2, x_p, 2)
    route.contact(d_x, 2.00)
    d_edge = round(d_x / 0.48) * 0.48
    d_left = min(max(d_edge + 0.105, d_x - 0.13 + 0.26) - 0.26, d_edge - 0.105)
    d_left = max(d_left, column_x(x_n, 2) + COLUMN + 0.18)
    cell.pin("D", d_left, 1.535, max(d_left + 0.26, d_edge + 0.105), 2.245)

    # x
    # The N and P halves meet on a poly jumper beside the X stage. The P half goes on to the
    # latch stack and drops under clk_d on a second jumper before it.
    route.up(x_n, 3, X_LOW)
    route.wire(X_LOW, column_x(x_n, 3) - COLUMN, x_jump + METAL_PAD)
    route.down(x_p, 1, HIGH)
    route.down(x_p, 3, HIGH)
    route.jumper(x_jump, X_LOW, HIGH)
    route.wire(HIGH, column_x(x_p, 1) - COLUMN, stack_jump + METAL_PAD)
    route.jumper(stack_jump, RESET, HIGH)
    lx_x = route.shared_gate(stack, 2, latch_p, 0)
    route.contact(lx_x, RESET)
    route.wire(RESET, stack_jump - METAL_PAD, lx_x + METAL_PAD)

    # clk_p GATE OF THE LATCH STACK
    route.to_line(stack, 1)

    # latch
    route.up(reset_n, 1, LATCH)
    route.up(stack, 3, LATCH)
    route.down(latch_p, 1, LATCH)
    route.up(keep_n, 0, LATCH)
    route.down(keep_p, 0, LATCH)
    lb_x = route.shared_gate(lb_n, 0, lb_p, 0)
    route.contact(lb_x, LATCH)
    qn_x = route.shared_gate(qn_n, 0, qn_p, 0)
    qn_contact = round(qn_x - 0.03, 3)
    route.contact(qn_contact, LATCH)
    route.wire(LATCH, column_x(reset_n, 1) - COLUMN, qn_contact + METAL_PAD)

    # latch_b
    # The N and P halves meet on the keeper gate.
    keep_x = route.shared_gate(keep_n, 0, keep_p, 0)
    route.contact(keep_x, OUT_LOW)
    route.contact(keep_x, OUT_HIGH)
    route.up(lb_n, 1, OUT_LOW)
    route.down(lb_p, 1, OUT_HIGH)
    route.wire(OUT_LOW, keep_x - METAL_PAD, column_x(lb_n, 1) + COLUMN)
    q_x = route.shared_gate(q_n, 0, q_p, 0)
    route.contact(q_x, OUT_HIGH)
    route.wire(OUT_HIGH, keep_x - METAL_PAD, q_x + METAL_PAD)

    # Q
    # Q crosses the latch level in poly.
    q_drain = column_x(q_n, 1)
    q_edge = math.floor(q_drain / 0.48) * 0.48
    if q_edge - 0.105 < q_x - 0.115:
        q_edge += 0.48
        cell.pin("Q", q_drain - 0.13, q_n.bottom, q_edge + 0.105, OUT_LOW + WIRE / 2)
    else:
        cell.pin("Q", q_edge - 0.105, q_n.bottom, q_drain + 0.13, OUT_LOW + WIRE / 2)
    route.down(q_p, 1, OUT_HIGH)
    route.jumper(q_jump, OUT_LOW, OUT_HIGH)
    route.wire(OUT_LOW, q_drain - COLUMN, q_jump + METAL_PAD)
    route.wire(OUT_HIGH, column_x(q_p, 1) - COLUMN, q_jump + METAL_PAD)

    # Q_N
    qn_drain = column_x(qn_n, 1)
    qn_edge = math.ceil((qn_drain - 0.025) / 0.48) * 0.48
    cell.pin("Q_N", qn_drain - 0.105, qn_n.top - 0.1, max(qn_drain + 0.155, qn_edge + 0.105), qn_p.bottom + 0.1)
    return cell


main(draw)
