from row import TEMPLATE, Cell, main


def draw():
    # The tap has no pSD over its NWell tie, so the pSD band stops at both sides of the cell.
    cell = Cell("ot_hv_tap", sites=TEMPLATE.tap_sites, psd_band=False)
    left, right = TEMPLATE.tap_tie_um
    low, high = TEMPLATE.nmos_band_um
    cell.ptap(left, low, right - left, high - low)
    low, high = TEMPLATE.pmos_band_um
    cell.ntap(left, low, right - left, high - low)
    cell.psd_islands.append((0, high + 0.03, cell.width, cell.height))

    # TIES TO RAILS
    cell.box("Metal1", left + 0.14, 0, right - 0.14, TEMPLATE.nmos_band_um[1] - 0.09)
    cell.box("Metal1", left + 0.14, TEMPLATE.pmos_band_um[0] + 0.09, right - 0.14, cell.height)
    return cell


main(draw)
