from row import Cell, main


def draw():
    cell = Cell("ot_hv_inv_1", sites=4)

    # DEVICES
    nmos = cell.nmos(0.395, 0.44, w=0.60)
    pmos = cell.pmos(0.42, 3.20, w=1.40)
    (n_source, n_drain), (p_source, p_drain) = nmos.columns, pmos.columns

    # SOURCES TO RAILS
    cell.box("Metal1", *n_source[:1], 0, n_source[1], nmos.bottom + 0.1)
    cell.box("Metal1", *p_source[:1], pmos.top - 0.1, p_source[1], cell.height)

    # GATE
    gate_left, gate_right = pmos.gates[0]
    cell.box("GatPoly", gate_left, nmos.top, gate_right, pmos.bottom)
    cell.poly_contact(0.49, 2.10)
    cell.box("GatPoly", 0.34, 1.95, gate_right, 2.25)
    cell.pin("A", 0.36, 1.40, 0.62, 2.98)

    # OUTPUT
    cell.pin("Y", 1.27, nmos.bottom, 1.55, pmos.top)
    return cell


main(draw)
