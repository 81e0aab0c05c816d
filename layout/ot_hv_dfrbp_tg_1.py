import row
from row import WIRE, Cell, column_x, gate_x, main

# Both clocks run in GatPoly under the rails: clk_n along VSS, clk_p along VDD. Every
# other gate keeps its end cap 0.18 um clear of those lines, so the N devices start at
# 0.66 um and the P devices end at 4.38 um.
CLK_N_LINE = (0.10, 0.30)
CLK_P_LINE = (4.74, 4.94)
N_BOTTOM = 0.66
P_TOP = 4.38

# Metal1 levels in the channel. The N half carries master, master_b and slave at n1 and
# n2, the P half at p1 and p2, and RESET_B alone runs at mid, so that no strap between
# the master NAND and the slave reset crosses it. Nets change halves through gate poly.
N1, N2, MID, P2, P1 = 1.56, 1.92, 2.28, 2.64, 3.00
LINK = 3.60                      # under the narrow P devices

POLY_RUN = 0.16                  # clock poly through the channel and the other band


def nmos(cell, x, w, ng=1, l=0.45):
    """NMOS whose first gate is centred at x (for L = 0.45 um)."""
    return cell.nmos(round(x - 0.565, 3), N_BOTTOM, w=w, l=l, ng=ng)


def pmos(cell, x, w, ng=1):
    return cell.pmos(round(x - 0.54, 3), round(P_TOP - w / ng, 3), w=w, ng=ng)


class Router(row.Router):
    def shared_gate(self, nmos, n_index, pmos, p_index):
        """One poly from an N gate to the P gate above it."""
        n_left, n_right = nmos.gates[n_index]
        p_left, p_right = pmos.gates[p_index]
        left, right = max(n_left, p_left), min(n_right, p_right)
        self.poly(left, nmos.top, right, pmos.bottom)

    def to_clk_n(self, device, index):
        """Gate poly down to the clk_n line, through the N band if the device is a PMOS."""
        middle = gate_x(device, index)
        left, right = device.gates[index]
        if device.model.endswith("nmos"):
            self.poly(left, CLK_N_LINE[0], right, device.bottom)
        else:
            self.poly(middle - POLY_RUN / 2, CLK_N_LINE[0], middle + POLY_RUN / 2, device.bottom)

    def to_clk_p(self, device, index):
        middle = gate_x(device, index)
        left, right = device.gates[index]
        if device.model.endswith("pmos"):
            self.poly(left, device.top, right, CLK_P_LINE[1])
        else:
            self.poly(middle - POLY_RUN / 2, device.top, middle + POLY_RUN / 2, CLK_P_LINE[1])


def draw():
    cell = Cell("ot_hv_dfrbp_tg_1", sites=38)
    route = Router(cell)

    # CLOCK INVERTERS
    clk_n_inverter = nmos(cell, 0.875, 0.45)               # VSS [CLK] clk_n
    clk_n_inverter_p = pmos(cell, 0.875, 1.00)
    clk_p_inverter = nmos(cell, 2.215, 0.45)               # VSS [clk_n] clk_p
    clk_p_inverter_p = pmos(cell, 2.215, 1.00)

    # INPUT GATE
    input_n = nmos(cell, 3.75, 0.60)                       # D [clk_n] master
    input_p = pmos(cell, 3.75, 0.90)                       # D [clk_p] master

    # MASTER FEEDBACK
    # The P half is mirrored, so that its clock gate sits clear of the N devices and the
    # N clock gate clear of the P devices, and the master_b gates line up.
    keep_n = nmos(cell, 5.09, 0.60, ng=2)                  # master [clk_p] keep [master_b] VSS
    keep_p = pmos(cell, 5.92, 0.60, ng=2)                  # VDD [master_b] keep [clk_n] master

    # MASTER NAND AND PASS GATE
    # The reset device is drawn apart and meets the rest on the stack node, so that its
    # length can be moved alone.
    nand_reset = nmos(cell, 7.99, 0.60)                    # VSS [RESET_B] stack
    nand_pass_n = nmos(cell, 8.82, 1.20, ng=2)             # stack [master] master_b [clk_p] slave
    nand_p = pmos(cell, 7.99, 1.80, ng=2)                  # VDD [RESET_B] master_b [master] VDD
    pass_p = pmos(cell, 10.375, 0.90)                      # master_b [clk_n] slave

    # SLAVE FEEDBACK
    slave_keep_n = nmos(cell, 11.625, 0.90, ng=3)          # slave [clk_n] keep [slave_b] reset [RESET_B] VSS
    slave_keep_p = pmos(cell, 11.675, 0.90, ng=3)          # slave [clk_p] keep [slave_b] VDD [RESET_B] slave

    # SLAVE INVERTER AND OUTPUTS
    slave_n = nmos(cell, 14.625, 0.30)                     # VSS [slave] slave_b
    slave_p = pmos(cell, 14.625, 0.70)
    q_n = nmos(cell, 15.965, 0.70)                         # VSS [slave] Q
    q_p = pmos(cell, 15.965, 1.50)
    qn_n = nmos(cell, 17.365, 0.70)                        # VSS [slave_b] Q_N
    qn_p = pmos(cell, 17.365, 1.50)

    # RAILS
    for device, index in ((clk_n_inverter, 0), (clk_p_inverter, 0), (keep_n, 2), (nand_reset, 0),
                          (slave_keep_n, 3), (slave_n, 0), (q_n, 0), (qn_n, 0)):
        route.to_vss(device, index)
    for device, index in ((clk_n_inverter_p, 0), (clk_p_inverter_p, 0), (keep_p, 0), (nand_p, 0),
                          (nand_p, 2), (slave_keep_p, 2), (slave_p, 0), (q_p, 0), (qn_p, 0)):
        route.to_vdd(device, index)

    # INTERNAL NODES
    # The stack nodes of the narrow devices get more Metal1, to reach the least area.
    for device, index in ((keep_n, 1), (slave_keep_n, 1), (slave_keep_n, 2)):
        left, right = device.columns[index]
        route.metal(left, device.bottom, right, device.top + 0.30)
    for device, index in ((keep_p, 1), (slave_keep_p, 1)):
        middle = column_x(device, index)
        route.metal(middle - 0.13, device.bottom - 0.15, middle + 0.13, device.top)

    # CLOCK LINES
    route.poly(gate_x(clk_p_inverter, 0) - 0.2, CLK_N_LINE[0], gate_x(slave_keep_n, 0) + 0.2, CLK_N_LINE[1])
    clk_p_stub = 2.92
    route.poly(clk_p_stub - 0.2, CLK_P_LINE[0], gate_x(slave_keep_p, 0) + 0.2, CLK_P_LINE[1])
    for device, index in ((clk_p_inverter, 0), (input_n, 0), (keep_p, 1), (pass_p, 0), (slave_keep_n, 0)):
        route.to_clk_n(device, index)
    for device, index in ((input_p, 0), (keep_n, 0), (nand_pass_n, 1), (slave_keep_p, 0)):
        route.to_clk_p(device, index)

    # CLK AND clk_n
    route.shared_gate(clk_n_inverter, 0, clk_n_inverter_p, 0)
    route.contact(gate_x(clk_n_inverter, 0), MID)
    cell.pin("CLK", 0.35, 1.45, 0.61, 2.75)
    route.level(MID, 0.48, gate_x(clk_n_inverter, 0))
    clk_n_x = column_x(clk_n_inverter, 1)
    route.metal(clk_n_x - 0.09, clk_n_inverter.top - 0.1, clk_n_x + 0.09, clk_n_inverter_p.bottom + 0.1)
    route.shared_gate(clk_p_inverter, 0, clk_p_inverter_p, 0)
    route.contact(gate_x(clk_p_inverter, 0), N2)
    route.level(N2, clk_n_x, gate_x(clk_p_inverter, 0))

    # clk_p TO ITS LINE
    clk_p_x = column_x(clk_p_inverter, 1)
    route.metal(clk_p_x - 0.09, clk_p_inverter.top - 0.1, clk_p_x + 0.09, clk_p_inverter_p.bottom + 0.1)
    route.poly(clk_p_stub - 0.08, P1, clk_p_stub + 0.08, CLK_P_LINE[1])
    route.contact(clk_p_stub, P1)
    route.level(P1, clk_p_x, clk_p_stub)

    # D
    cell.pin("D", 3.23, input_n.top - 0.1, 3.49, input_p.bottom + 0.1)

    # master
    master_x = column_x(input_n, 1)
    route.metal(master_x - 0.09, input_n.top - 0.1, master_x + 0.09, input_p.bottom + 0.1)
    route.metal(master_x - 0.08, 0.70, column_x(keep_n, 0) + 0.08, 0.86)
    route.metal(column_x(input_p, 1) - 0.08, LINK - WIRE / 2, column_x(keep_p, 2) + 0.08, LINK + WIRE / 2)
    route.drop(column_x(keep_p, 2), LINK, keep_p.bottom)
    route.shared_gate(nand_pass_n, 0, nand_p, 1)
    route.contact(gate_x(nand_pass_n, 0), N1)
    route.level(N1, master_x, gate_x(nand_pass_n, 0))

    # master_b
    route.shared_gate(keep_n, 1, keep_p, 0)
    route.contact(gate_x(keep_n, 1), N2)
    route.drop(column_x(nand_pass_n, 1), nand_pass_n.top, N2)
    route.level(N2, gate_x(keep_n, 1), column_x(nand_pass_n, 1))
    route.contact(gate_x(keep_p, 0), P1)
    route.drop(column_x(nand_p, 1), nand_p.bottom, P1)
    route.drop(column_x(pass_p, 0), pass_p.bottom, P1)
    route.level(P1, gate_x(keep_p, 0), column_x(pass_p, 0))

    # RESET_B
    route.shared_gate(nand_reset, 0, nand_p, 0)
    route.contact(gate_x(nand_reset, 0), MID)
    route.shared_gate(slave_keep_n, 2, slave_keep_p, 2)
    route.contact(gate_x(slave_keep_n, 2), MID)
    route.level(MID, gate_x(nand_reset, 0), gate_x(slave_keep_n, 2))
    cell.pin("RESET_B", 9.95, 1.95, 10.21, 2.67)

    # slave
    route.drop(column_x(nand_pass_n, 2), nand_pass_n.top, N1)
    route.drop(column_x(slave_keep_n, 0), slave_keep_n.top, N1)
    route.shared_gate(slave_n, 0, slave_p, 0)
    route.contact(gate_x(slave_n, 0), N1)
    route.level(N1, column_x(nand_pass_n, 2), gate_x(slave_n, 0))
    route.metal(column_x(pass_p, 1) - 0.08, LINK - WIRE / 2, column_x(slave_keep_p, 3) + 0.08, LINK + WIRE / 2)
    route.drop(column_x(slave_keep_p, 0), LINK, slave_keep_p.bottom)
    route.drop(column_x(slave_keep_p, 3), LINK, slave_keep_p.bottom)
    route.drop(column_x(slave_keep_p, 3), LINK, P1)
    route.contact(gate_x(slave_n, 0), P1)
    route.level(P1, column_x(slave_keep_p, 3), gate_x(slave_n, 0))
    route.shared_gate(q_n, 0, q_p, 0)
    route.poly(gate_x(slave_n, 0), P2 - 0.1, gate_x(q_n, 0), P2 + 0.1)

    # slave_b
    slave_b_x = column_x(slave_n, 1)
    route.metal(slave_b_x - 0.09, slave_n.top - 0.1, slave_b_x + 0.09, slave_p.bottom + 0.1)
    route.shared_gate(slave_keep_n, 1, slave_keep_p, 1)
    route.contact(gate_x(slave_keep_n, 1), N2)
    route.level(N2, gate_x(slave_keep_n, 1), slave_b_x)
    route.shared_gate(qn_n, 0, qn_p, 0)
    # contact off centre, clear of the Q_N pin
    route.contact(gate_x(qn_n, 0) - 0.06, MID)
    route.level(MID, slave_b_x, gate_x(qn_n, 0) - 0.06)

    # Q
    # Q crosses the channel in poly, because slave_b passes over it to the Q_N inverter.
    q_x = column_x(q_n, 1)
    bridge_x = round(q_x + 0.415, 3)
    cell.pin("Q", 16.19, q_n.bottom, 16.46, 1.68)
    low, high = 1.62, 2.62
    route.poly(bridge_x - 0.08, low, bridge_x + 0.08, high)
    route.contact(bridge_x, low)
    route.level(low, q_x, bridge_x)
    route.contact(bridge_x, high)
    route.drop(column_x(q_p, 1), high, q_p.bottom)
    route.level(high, column_x(q_p, 1), bridge_x)

    # Q_N
    cell.pin("Q_N", 17.63, qn_n.top - 0.1, 17.91, qn_p.bottom + 0.1)
    return cell


main(draw)
